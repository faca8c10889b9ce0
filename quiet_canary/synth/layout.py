import math
from dataclasses import dataclass, field

from . import row
from .compact import ORIGIN, Graph, nm
from .netlist import SynthError
from .stick import SUPPLIES

RIGHT = "right"
ALIGN_PASSES = 50


@dataclass
class Wire:
    """A Metal1 shape whose x comes from the graph: node plus offset at each side."""
    net: str
    left: tuple
    right: tuple
    y0: int
    y1: int
    span: tuple
    name: str

    def x(self, position):
        return position[self.left[0]] + self.left[1], position[self.right[0]] + self.right[1]


@dataclass
class Plan:
    stick: object
    graph: Graph
    wires: list
    bars: dict
    position: dict = field(default_factory=dict)
    width: int = 0
    sites: int = 0
    contacts: dict = field(default_factory=dict)
    actives: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)


def _strip(t, side, width):
    """Active y range of a device of this width on one strip, in nm."""
    if side == "n":
        return nm(t.nmos_bottom), nm(t.nmos_bottom + width)
    return nm(t.pmos_top - width), nm(t.pmos_top)


def _stack(rules, low, high, where):
    """Contacts that fit between low and high, centred, as a list of y0 in nm."""
    size, space, enclose = nm(rules["cont_size"]), nm(rules["cont_space"]), nm(rules["activ_enclose_cont"])
    count = max(1, (high - low - 2 * enclose + space) // (size + space))
    span = count * size + (count - 1) * space
    grid = nm(rules.grid)
    start = low + ((high - low - span) // 2) // grid * grid
    if start < low + enclose:
        raise SynthError(f"{where}: active of {(high - low) / 1000} um holds no contact")
    return [start + k * (size + space) for k in range(count)]


def contact_offset(rules, length):
    """Left edge of a gate's poly contact from the gate's left edge, on the grid, in nm."""
    return nm(rules.down((length - nm(rules["cont_size"])) / 2000))


def track_y(t, track):
    return nm(t.track_y(track))


def around(rules, size):
    """Offsets of the two edges of a box of size nm from its centre, on the grid, so that a box
    centred on a grid point keeps its whole size and lands on the grid."""
    low = -nm(rules.up(size / 2000))
    return low, low + size


def via_offset(rules):
    """A column's Via1 centre from its left edge, on the grid."""
    return nm(rules.down(rules["cont_size"] / 2))


def metal2_width(rules):
    return max(nm(rules["m2_width"]), nm(rules["via1_size"]) + 2 * nm(rules["m2_enclose_via1"]))


def metal2_span(rules, ys):
    """y range of a Metal2 strap through Via1s centred at ys, stretched to Mn.d where short."""
    low, high = around(rules, nm(rules["via1_size"]))
    end = nm(rules["m2_endcap_via1"])
    low, high = min(ys) + low - end, max(ys) + high + end
    least = nm(rules.up(rules["m2_area"] / (metal2_width(rules) / 1000)))
    if high - low < least:
        grow = least - (high - low)
        below = grow // 2 // nm(rules.grid) * nm(rules.grid)
        low, high = low - below, high + grow - below
    return low, high


def bar_height(rules, is_pin):
    """Pins take a Via1 with V1.c above and below; other wires are M1.a wide."""
    if is_pin:
        return nm(rules["via1_size"] + 2 * rules["m1_enclose_via1"])
    return nm(rules["m1_width"])


def plan(stick, t):
    rules = t.rules
    graph = Graph(nm(rules.grid), stick.cell)
    cont, cont_space_gate = nm(rules["cont_size"]), nm(rules["cont_space_gate"])
    enclose = nm(rules["activ_enclose_cont"])
    poly_space_activ, extension = nm(rules["poly_space_activ"]), nm(rules["activ_extension"])
    endcap = nm(rules["m1_endcap_cont"])
    result = Plan(stick, graph, [], {})
    columns = stick.columns
    graph.node(RIGHT)
    for index in range(len(columns)):
        graph.node(f"c{index}")

    def width_at(index, side):
        """Widest finger beside a diffusion column on one strip."""
        widths = [stick.fingers[getattr(columns[j], side)].width
                  for j in (index - 1, index + 1)
                  if 0 <= j < len(columns) and columns[j].kind == "gate" and getattr(columns[j], side)]
        return max(widths) if widths else None

    # STRIPS
    for side in ("p", "n"):
        before = None
        for index, column in enumerate(columns):
            here = f"c{index}"
            item = getattr(column, side)
            if column.kind == "break" or item is None:
                if before and before[0] in ("gate", "open"):
                    raise SynthError(f"{stick.cell}: the {side.upper()} strip ends without a contact at column {index}")
                if before and before[0] == "cont":
                    before = ("end", before[1])
                continue
            if column.kind == "gate":
                length = nm(stick.fingers[item].length)
                width = stick.fingers[item].width
                if before is None or before[0] == "end":
                    raise SynthError(f"{stick.cell}: device {item} in column {index} has no diffusion before it")
                if before[0] == "cont":
                    graph.at_least(f"c{before[1]}", here, cont + cont_space_gate, "Cnt.f")
                    if width < width_at(before[1], side):
                        graph.at_least(f"c{before[1]}", here, cont + enclose + poly_space_activ, "Gat.d")
                else:
                    graph.at_least(f"c{before[2]}", here, before[3] + nm(rules["gate_space"]), "Gat.b1")
                    graph.at_least(f"c{before[1]}", here, 0, "order")
                    if width > before[4]:
                        graph.at_least(f"c{before[1]}", here, extension, "Act.c")
                    elif width < before[4]:
                        graph.at_least(f"c{before[1]}", here, poly_space_activ, "Gat.d")
                result.gates[(index, side)] = length
                before = ("gate", index, length, width)
                continue
            width = width_at(index, side)
            if width is None:
                raise SynthError(f"{stick.cell}: diffusion {item} in column {index} has no gate beside it")
            low, high = _strip(t, side, width)
            if stick.contacted(item):
                result.contacts[(index, side)] = _stack(rules, low, high, f"{stick.cell}: column {index}")
                if before is None:
                    graph.at_least(ORIGIN, here, nm(t.strip_end) + enclose, "strip end")
                elif before[0] == "gate":
                    graph.at_least(f"c{before[1]}", here, before[2] + cont_space_gate, "Cnt.f")
                    if before[3] < width:
                        graph.at_least(f"c{before[1]}", here, before[2] + poly_space_activ + enclose, "Gat.d")
                else:
                    graph.at_least(f"c{before[1]}", here, cont + 2 * enclose + nm(rules["activ_space"]), "Act.b")
                result.actives[(index, side)] = (-enclose, cont + enclose, low, high)
                before = ("cont", index)
            else:
                if before is None or before[0] != "gate":
                    raise SynthError(f"{stick.cell}: uncontacted diffusion {item} in column {index} ends a strip")
                graph.at_least(f"c{before[1]}", here, before[2], "order")
                after = stick.fingers[getattr(columns[index + 1], side)].width if index + 1 < len(columns) \
                    and columns[index + 1].kind == "gate" and getattr(columns[index + 1], side) else None
                if after is not None and before[3] > after:
                    graph.at_least(f"c{before[1]}", here, before[2] + extension, "Act.c")
                elif after is not None and before[3] < after:
                    graph.at_least(f"c{before[1]}", here, before[2] + poly_space_activ, "Gat.d")
                result.actives[(index, side)] = (0, 0, low, high)
                before = ("open", index, before[1], before[2], before[3])
        if before and before[0] == "cont":
            graph.at_least(f"c{before[1]}", RIGHT, cont + enclose + nm(t.strip_end), "strip end")
        elif before and before[0] != "end":
            raise SynthError(f"{stick.cell}: the {side.upper()} strip ends without a contact")

    # METAL1 STRAPS
    pins = {net for net, direction in stick.ports.items() if direction in ("input", "output")}
    routed = stick.routed()
    for net in pins:
        if net not in routed:
            raise SynthError(f"{stick.cell}: pin {net} has no channel track")
    via, via_side = nm(rules["via1_size"]), nm(rules["m1_enclose_via1"])
    via_end = nm(rules["m1_endcap_via1"])
    middle_of = via_offset(rules)
    pad_x, pad_y = around(rules, via + 2 * via_side), around(rules, via + 2 * via_end)
    lifted = {(net, index) for net, index, _ in stick.metal2}
    landing = {(s.net, s.track) for s in stick.segments for net, index, _ in stick.metal2
               if s.net == net and s.low <= index <= s.high}
    for (index, side), stack in sorted(result.contacts.items()):
        net = getattr(columns[index], side)
        bottom, top = stack[0] - endcap, stack[-1] + cont + endcap
        other = "p" if side == "n" else "n"
        if net == "VSS" and side == "n":
            bottom = 0
        elif net == "VDD" and side == "p":
            top = nm(t.height)
        elif net in SUPPLIES:
            raise SynthError(f"{stick.cell}: {net} on the wrong strip in column {index}")
        elif (net, index) in lifted:
            centre = (stack[0] if side == "p" else stack[-1]) + middle_of
            y0, y1 = centre + pad_y[0], centre + pad_y[1]

            # A pad over a single contact is short of M1.d, so it grows towards the channel
            overlap = max(0, min(y1, top) - max(y0, bottom))
            pad_width = pad_x[1] - pad_x[0]
            area = pad_width * (y1 - y0) + cont * (top - bottom - overlap)
            if area < nm(rules["m1_area"]) * 1000:
                y0, y1 = min(y0, bottom), max(y1, top)
                least = nm(rules.up(rules["m1_area"] / (pad_width / 1000)))
                if side == "n":
                    y1 = max(y1, y0 + least)
                else:
                    y0 = min(y0, y1 - least)
            result.wires.append(Wire(net, (f"c{index}", middle_of + pad_x[0]), (f"c{index}", middle_of + pad_x[1]),
                                     y0, y1, (index, index), f"via pad {net} c{index}{side}"))
            result.vias.setdefault((net, index), []).append(centre)
        elif stick.over(net, index):
            for segment in stick.over(net, index):
                middle = track_y(t, segment.track)
                low, high = around(rules, bar_height(rules, net in pins or (net, segment.track) in landing))
                bottom, top = min(bottom, middle + low), max(top, middle + high)
            if getattr(columns[index], other) == net and (index, other) in result.contacts:
                far = result.contacts[(index, other)]
                bottom, top = min(bottom, far[0] - endcap), max(top, far[-1] + cont + endcap)
        else:
            far = result.contacts.get((index, other))
            if getattr(columns[index], other) != net or far is None:
                raise SynthError(f"{stick.cell}: net {net} in column {index} reaches neither a track nor a rail")
            bottom, top = min(bottom, far[0] - endcap), max(top, far[-1] + cont + endcap)
        result.wires.append(Wire(net, (f"c{index}", 0), (f"c{index}", cont), bottom, top, (index, index),
                                 f"strap {net} c{index}{side}"))
    merged = {}
    for wire in result.wires:
        apart = wire.name.startswith("via pad") or (wire.net, wire.span[0]) in lifted
        key = (wire.net, wire.span, wire.name) if apart else (wire.net, wire.span)
        if key in merged:
            old = merged[key]
            old.y0, old.y1 = min(old.y0, wire.y0), max(old.y1, wire.y1)
        else:
            merged[key] = wire
    result.wires = list(merged.values())

    # CHANNEL BARS
    places = stick.nets()
    pitch = nm(t.column_pitch)
    via_low, via_high = around(rules, via)
    access = via_end - via_low
    for number, segment in enumerate(stick.segments):
        net = segment.net
        is_pin = net in pins
        height = bar_height(rules, is_pin or (net, segment.track) in landing)
        middle, (low, high) = track_y(t, segment.track), around(rules, height)
        here = sorted(i for i in places[net] if segment.low <= i <= segment.high)
        left, right = f"{net}.{number}.left", f"{net}.{number}.right"
        bar = Wire(net, (left, 0), (right, 0), middle + low, middle + high, (here[0], here[-1]),
                   f"bar {net} t{segment.track}")
        if is_pin:
            result.bars[net] = bar
        least = nm(rules.up(rules["m1_area"] / (height / 1000)))
        if is_pin:
            least = max(least, pitch + 2 * access)
        graph.at_least(left, right, least, "pin access" if is_pin else "M1.d")
        for index in here:
            column = columns[index]
            if column.kind == "gate":
                length = min(nm(stick.fingers[f].length) for f in (column.p, column.n)
                             if f and stick.fingers[f].gate == net)
                offset = contact_offset(rules, length)
                graph.at_least(left, f"c{index}", endcap - offset, "M1.c1")
                graph.at_least(f"c{index}", right, offset + cont + endcap, "M1.c1")
            elif (net, index) in lifted:
                result.vias[(net, index)].append(middle)
                graph.at_least(left, f"c{index}", via_end - middle_of - via_low, "V1.c1")
                graph.at_least(f"c{index}", right, middle_of + via_high + via_end, "V1.c1")
            else:
                graph.at_least(left, f"c{index}", 0, "strap")
                graph.at_least(f"c{index}", right, cont, "strap")
        result.wires.append(bar)

    # METAL2
    columns_m2 = sorted({index for _, index in result.vias})
    for before, after in zip(columns_m2, columns_m2[1:]):
        graph.at_least(f"c{before}", f"c{after}", pitch, "Metal2 track")

    # METAL1 SPACING
    space = nm(rules["m1_space"])
    for a_index, a in enumerate(result.wires):
        for b in result.wires[a_index + 1:]:
            if a.net == b.net:
                continue
            gap = max(a.y0 - b.y1, b.y0 - a.y1)
            if gap >= space:
                continue
            need = space if gap <= 0 else math.sqrt(space ** 2 - gap ** 2)
            if a.span[1] < b.span[0]:
                graph.at_least(a.right[0], b.left[0], a.right[1] + need - b.left[1], "M1.b")
            elif b.span[1] < a.span[0]:
                graph.at_least(b.right[0], a.left[0], b.right[1] + need - a.left[1], "M1.b")
            else:
                raise SynthError(f"{stick.cell}: {a.name} and {b.name} cross in the channel")

    # CELL EDGES
    margin = nm(rules["m1_space"]) / 2
    for wire in result.wires:
        graph.at_least(ORIGIN, wire.left[0], margin - wire.left[1], "M1.b at the edge")
        graph.at_least(wire.right[0], RIGHT, wire.right[1] + margin, "M1.b at the edge")

    # PIN ACCESS
    first = nm(t.column_offset)
    if first % graph.grid or pitch % graph.grid:
        raise SynthError(f"{stick.cell}: the Metal2 tracks of the technology LEF ({first} + k x {pitch} nm) "
                         f"leave the {graph.grid} nm grid")
    clear = nm(rules["m2_space"]) + nm(rules["m2_endcap_via1"]) - via_low
    for _ in range(ALIGN_PASSES):
        position = graph.solve()
        moved = []
        for net in sorted(pins):
            bar = result.bars[net]
            left = position[bar.left[0]]
            track = max(0, math.ceil((left + access - first) / pitch))
            wanted = first + track * pitch - access
            if wanted > left:
                graph.at_least(ORIGIN, bar.left[0], wanted, "pin on the Metal2 grid")
                moved.append(f"pin {net}")
                continue

            # A Metal2 strap within a Via1 landing and M2.b of the pin takes its track from the pin
            x0, x1 = bar.x(position)
            taken = {position[f"c{index}"] + middle_of for (other, index), ys in result.vias.items()
                     if metal2_span(rules, ys)[0] < bar.y1 + clear and bar.y0 - clear < metal2_span(rules, ys)[1]}
            free = [x for x in range(wanted + access, x1 - via_high - via_end + 1, pitch) if x not in taken]
            if len(free) < 2:
                graph.at_least(bar.left[0], bar.right[0], x1 - x0 + pitch, "pin access past Metal2")
                moved.append(f"pin {net}")
        for index in columns_m2:
            centre = position[f"c{index}"] + middle_of
            track = max(0, math.ceil((centre - first) / pitch))
            wanted = first + track * pitch - middle_of
            if wanted > position[f"c{index}"]:
                graph.at_least(ORIGIN, f"c{index}", wanted, "Metal2 on its track")
                moved.append(f"column {index}")
        if not moved:
            break
    else:
        raise SynthError(f"{stick.cell}: pins and Metal2 did not settle on the Metal2 grid in {ALIGN_PASSES} passes; "
                         f"still moving: {', '.join(moved)}")

    site = nm(t.site_width)
    result.position = position
    result.sites = max(1, math.ceil(position[RIGHT] / site))
    result.width = result.sites * site
    return result


# DRAWING
def um(value):
    return value / 1000


def draw(placed, t):
    stick, rules, position = placed.stick, t.rules, placed.position
    width = um(placed.width)
    canvas = row.frame(rules, t, stick.cell, width)
    cont = nm(rules["cont_size"])
    columns = stick.columns

    # ACTIVE
    for side in ("p", "n"):
        segment = []
        for index, column in enumerate(columns + [None]):
            if column is not None and column.kind == "gate" and getattr(column, side):
                continue
            if column is not None and (index, side) in placed.actives:
                segment.append(index)
                continue
            for a, b in zip(segment, segment[1:]):
                x0 = position[f"c{a}"] + placed.actives[(a, side)][0]
                x1 = position[f"c{b}"] + placed.actives[(b, side)][1]
                gate = [j for j in range(a + 1, b) if (j, side) in placed.gates][0]
                low, high = _strip(t, side, stick.fingers[getattr(columns[gate], side)].width)
                canvas.box("activ", um(x0), um(low), um(x1), um(high))
            segment = []

    # CONTACTS ON DIFFUSION
    for (index, side), stack in placed.contacts.items():
        x = position[f"c{index}"]
        for y in stack:
            canvas.box("cont", um(x), um(y), um(x + cont), um(y + cont))

    # POLY
    endcap = nm(rules["poly_endcap"])
    pad = cont + 2 * nm(rules["poly_enclose_cont"])
    enclose = nm(rules["poly_enclose_cont"])
    for index, column in enumerate(columns):
        if column.kind != "gate":
            continue
        x = position[f"c{index}"]
        spans = []
        for side in ("p", "n"):
            name = getattr(column, side)
            if name:
                finger = stick.fingers[name]
                low, high = _strip(t, side, finger.width)
                spans.append((side, nm(finger.length), low - endcap, high + endcap, finger.gate))
        for side, length, low, high, _ in spans:
            canvas.box("gatpoly", um(x), um(low), um(x + length), um(high))
        joined = len({s[4] for s in spans}) == 1
        groups = [spans] if joined else [[s] for s in spans]
        middles = {}
        for group in groups:
            length = min(s[1] for s in group)
            net = group[0][4]
            over = stick.over(net, index)
            if len(over) != 1:
                raise SynthError(f"{stick.cell}: gate net {net} in column {index} lies on {len(over)} tracks")
            middle = track_y(t, over[0].track)
            middles[group[0][0]] = middle
            contact_left = x + contact_offset(rules, length)
            if len(group) == 2:
                canvas.box("gatpoly", um(x), um(group[1][3]), um(x + length), um(group[0][2]))
            else:
                side, _, s_low, s_high, _ = group[0]
                contact_low, contact_high = around(rules, cont)
                low, high = (middle + contact_low - enclose, s_low) if side == "p" else \
                    (s_high, middle + contact_high + enclose)
                canvas.box("gatpoly", um(x), um(low), um(x + length), um(high))
            low, high = around(rules, cont)
            canvas.box("cont", um(contact_left), um(middle + low), um(contact_left + cont), um(middle + high))
            canvas.box("gatpoly", um(contact_left - enclose), um(middle + low - enclose),
                       um(contact_left + cont + enclose), um(middle + high + enclose))
        if not joined and middles["p"] - middles["n"] - pad < nm(rules["poly_space"]):
            raise SynthError(f"{stick.cell}: the two gates of split column {index} lie closer than Gat.b")

    # METAL1
    for wire in placed.wires:
        x0, x1 = wire.x(position)
        canvas.box("metal1", um(x0), um(wire.y0), um(x1), um(wire.y1))

    # VIA1 AND METAL2
    middle_of = via_offset(rules)
    via_x = via_y = around(rules, nm(rules["via1_size"]))
    wire_x = around(rules, metal2_width(rules))
    for (net, index), ys in sorted(placed.vias.items()):
        centre = position[f"c{index}"] + middle_of
        for y in ys:
            canvas.box("via1", um(centre + via_x[0]), um(y + via_y[0]), um(centre + via_x[1]), um(y + via_y[1]))
        low, high = metal2_span(rules, ys)
        canvas.box("metal2", um(centre + wire_x[0]), um(low), um(centre + wire_x[1]), um(high))

    # PINS
    pitch, first = nm(t.column_pitch), nm(t.column_offset)
    for net, direction in stick.ports.items():
        if direction not in ("input", "output"):
            continue
        bar = placed.bars[net]
        x0, x1 = bar.x(position)
        canvas.box("metal1_pin", um(x0), um(bar.y0), um(x1), um(bar.y1))
        track = math.ceil((x0 - first) / pitch)
        canvas.label("metal1_text", net, um(first + track * pitch), um((bar.y0 + bar.y1) // 2))
    return canvas


def synthesise(stick, t):
    result = plan(stick, t)
    found = result.graph.violations(result.position)
    if found:
        raise SynthError(f"{stick.cell}: placement breaks {found[0][0]}")
    return result, draw(result, t)
