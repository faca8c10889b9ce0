from . import layout, netlist, stick, strips


def stick_of(cell_netlist, t, directions):
    """Strips, order and channel of one cell, checked for drivers."""
    netlist.check(cell_netlist, t.rules)
    fingers = strips.fold(cell_netlist, t)
    order = strips.order(strips.pair(fingers))
    return stick.check_drivers(stick.build(cell_netlist, order, t, directions))


def layout_of(cell_stick, t):
    stick.check_drivers(cell_stick)
    return layout.synthesise(cell_stick, t)
