import re

POINT = (1, 1)  # index_1 and index_2 positions (0-based) read from every table
SCALE = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}
EDGES = {"rising": "posedge", "falling": "negedge"}
PAIRS = {"setup": "hold", "recovery": "removal"}
PAIR_OF = {"setup": "setup", "hold": "setup", "recovery": "recovery", "removal": "recovery"}
VARIABLE = re.compile(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*")


def _ns(value):
    return f"{value:.4f}"


def _size(table, key):
    return len(table.numbers(key)[0]) if key in table.complex else None


def _table(timing, kind, where, scale, required=True):
    """The value of one table at POINT, or the single value of a scalar table."""
    tables = timing.find(kind)
    if not tables:
        if required:
            raise ValueError(f"{where}: no {kind} table")
        return None
    where = f"{where}, {kind}"
    values = tables[0].complex.get("values")
    if len(tables) > 1 or not values or len(values) > 1:
        raise ValueError(f"{where}: expected one table with one values attribute")
    try:
        rows = tables[0].numbers("values")
    except ValueError as error:
        raise ValueError(f"{where}: {error}") from None

    if len(rows) == 1 and len(rows[0]) == 1 and "index_1" not in tables[0].complex:
        return rows[0][0] * scale
    point = POINT
    if len(rows) == 1 and "index_2" not in tables[0].complex:
        rows, point = [[value] for value in rows[0]], (POINT[0], 0)

    shape = (_size(tables[0], "index_1") or len(rows), _size(tables[0], "index_2") or len(rows[0]))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise ValueError(f"{where}: values do not fill the {shape[0]}x{shape[1]} table of its indices")
    if point[0] >= shape[0] or point[1] >= shape[1]:
        raise ValueError(f"{where}: point {POINT} is outside the {shape[0]}x{shape[1]} table")
    return rows[point[0]][point[1]] * scale


def _data(cell, pin):
    """The input pin that a register output follows on a clock edge, through a chain of ff
    groups where one stage samples the next, and the path polarity."""
    output = VARIABLE.fullmatch(pin.attributes.get("function", ""))
    if not output:
        return None
    directions = {other.args[0]: other.attributes.get("direction") for other in cell.find("pin")}
    flops = cell.find("ff")
    name, inverted, seen = output.group(2), output.group(1) == "!", set()
    while name not in seen:
        seen.add(name)
        flop = next((flop for flop in flops if name in flop.args[:2]), None)
        if flop is None:
            return None
        source = VARIABLE.fullmatch(flop.attributes.get("next_state", ""))
        if not source:
            return None
        inverted ^= (flop.args.index(name) == 1) ^ (source.group(1) == "!")
        name = source.group(2)
        if directions.get(name) == "input":
            return name, "-" if inverted else "+"
    return None


def _path(cell, pin, related, timing, where, scale):
    kind = timing.attributes.get("timing_type", "combinational")
    name = pin.args[0]
    if kind == "combinational":
        rise, fall = (_table(timing, table, where, scale) for table in ("cell_rise", "cell_fall"))
        return f"    ({related} => {name}) = ({_ns(rise)}, {_ns(fall)});"

    if kind in ("clear", "preset"):
        sense = timing.attributes.get("timing_sense")
        if sense not in ("positive_unate", "negative_unate"):
            raise ValueError(f"{where}: a {kind} arc needs timing_sense positive_unate or negative_unate")
        table, level = ("cell_fall", "1'b0") if kind == "clear" else ("cell_rise", "1'b1")
        falling = (kind == "clear") == (sense == "positive_unate")
        edge = "negedge" if falling else "posedge"
        return f"    ({edge} {related} => ({name} : {level})) = {_ns(_table(timing, table, where, scale))};"

    edge = EDGES[kind.removesuffix("_edge")]
    data = _data(cell, pin)
    if data:
        rise, fall = (_table(timing, table, where, scale) for table in ("cell_rise", "cell_fall"))
        return f"    ({edge} {related} => ({name} {data[1]}: {data[0]})) = ({_ns(rise)}, {_ns(fall)});"

    # With no input pin behind the state, the output moves one way on the clock edge (Q of
    # qu_hv_rstsync_1 only rises). The path takes that edge's constant as its data source.
    rise, fall = (_table(timing, table, where, scale, required=False) for table in ("cell_rise", "cell_fall"))
    if (rise is None) == (fall is None):
        raise ValueError(f"{where}: {name} follows no input pin, so its {kind} arc must have "
                         "exactly one of cell_rise and cell_fall")
    level, value = ("1'b1", rise) if fall is None else ("1'b0", fall)
    return f"    ({edge} {related} => ({name} : {level})) = {_ns(value)};"


def _constraints(timing, where, scale):
    """The rise and fall constraints that are present, by the constrained pin's edge."""
    found = {}
    for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
        value = _table(timing, table, where, scale, required=False)
        if value is not None:
            found[edge] = value
    if not found:
        raise ValueError(f"{where}: no rise_constraint or fall_constraint table")
    return found


def _limit(timing, where, scale):
    """The larger constraint and the edge it applies to, which is either edge when both are given."""
    found = _constraints(timing, where, scale)
    return max(found.values()), f"{next(iter(found))} " if len(found) == 1 else ""


def _checks(cell, checks):
    # Setup with hold and recovery with removal always go out as $setuphold and $recrem, which take negative limits
    lines = []
    for (first, name, related, edge), limits in checks.items():
        second = PAIRS[first]
        if set(limits) != {first, second}:
            have, missing = (first, second) if first in limits else (second, first)
            raise ValueError(f"{cell} pin {name}: {have} arc to {related} has no {missing} arc")
        data_edge = limits[first][1] if limits[first][1] == limits[second][1] else ""
        values = f"{_ns(limits[first][0])}, {_ns(limits[second][0])}"
        if first == "setup":
            lines.append(f"    $setuphold({edge} {related}, {data_edge}{name}, {values});")
        else:
            lines.append(f"    $recrem({data_edge}{name}, {edge} {related}, {values});")
    return lines


def block(library, cell):
    """Specify block of one cell, with values at POINT of the library's tables."""
    matches = library.find("cell", cell)
    if len(matches) != 1:
        raise ValueError(f"{cell}: found {len(matches)} times in library {' '.join(library.args)}")
    unit = library.attributes.get("time_unit", "1ns")
    if unit not in SCALE:
        raise ValueError(f"{cell}: time_unit {unit!r} is not one of {', '.join(SCALE)}")
    scale = SCALE[unit]

    paths, checks, widths = [], {}, []
    conditional, default = set(), set()
    for pin in matches[0].find("pin"):
        name = pin.args[0]
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if "when" in timing.attributes:
                # a state's own arc; the default arc beside it is written
                conditional.add((name, timing.attributes.get("related_pin", ""), kind))
                continue
            default.add((name, timing.attributes.get("related_pin", ""), kind))
            related_pins = timing.attributes.get("related_pin", "").split()
            if not related_pins:
                raise ValueError(f"{cell} pin {name}: {kind} arc has no related_pin")
            for related in related_pins:
                where = f"{cell} pin {name}, {kind} arc from {related}"
                check, _, clock = kind.partition("_")
                if kind in ("combinational", "clear", "preset", "rising_edge", "falling_edge"):
                    paths.append(_path(matches[0], pin, related, timing, where, scale))
                elif kind == "min_pulse_width":
                    for edge, value in _constraints(timing, where, scale).items():
                        widths.append(f"    $width({edge} {name}, {_ns(value)});")
                elif check in PAIR_OF and clock in EDGES:
                    key = (PAIR_OF[check], name, related, EDGES[clock])
                    checks.setdefault(key, {})[check] = _limit(timing, where, scale)
                else:
                    raise ValueError(f"{where}: timing_type {kind} is not written to specify")

    for name, related, kind in sorted(conditional - default):
        raise ValueError(f"{cell} pin {name}: {kind} arcs from {related} have a when each and no default arc")
    lines = paths + _checks(cell, checks)
    # Yosys stops at $width ("Unsupported specify rule type"), so the widths are hidden from it
    if widths:
        lines += ["`ifndef YOSYS", *widths, "`endif"]
    return ["  specify", *lines, "  endspecify"] if lines else []
