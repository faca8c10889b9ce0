from . import layout, netlist, stick, strips
from .netlist import SynthError


ROUTE_LIMIT = 10


def stick_of(cell_netlist, t, directions, limit=ROUTE_LIMIT):
    """Strips, order and channel of one cell. Each order, best first, is improved against the
    channel's density, breaks and wire, and the first whose channel routes is kept. Orders with
    split columns go first; those without follow when none of them routes."""
    netlist.check(cell_netlist, t.rules)
    fingers = strips.fold(cell_netlist, t)
    ports = {port: "signal" for port in cell_netlist.ports}

    def cost(order):
        return max(0, stick.crowding(order, ports) - len(t.channel)), strips.breaks(order), strips.spread(order)

    failures = []
    split, plain = strips.pair(fingers, split=True), strips.pair(fingers)
    for pairs in [split] + ([plain] if plain != split else []):
        for order in strips.orders(pairs)[:limit]:
            try:
                return stick.build(cell_netlist, strips.improve(order, cost), t, directions, metal2=True)
            except SynthError as error:
                failures.append(str(error))
    raise SynthError(f"no channel routes in the first {limit} orders; the best failed with: {failures[0]}")


def layout_of(cell_stick, t):
    """Every layout is drawn from a stick checked for drivers here, whether built or read."""
    stick.check_drivers(cell_stick)
    return layout.synthesise(cell_stick, t)
