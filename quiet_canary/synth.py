from . import layout, netlist, stick, strips


def stick_of(cell_netlist, t, directions):
    """Strips, order and channel of one cell."""
    netlist.check(cell_netlist, t.rules)
    fingers = strips.fold(cell_netlist, t)
    order = strips.order(strips.pair(fingers))
    return stick.build(cell_netlist, order, t, directions)


def layout_of(cell_stick, t):
    """Every layout is drawn from a stick checked for drivers here, whether built or read."""
    stick.check_drivers(cell_stick)
    return layout.synthesise(cell_stick, t)
