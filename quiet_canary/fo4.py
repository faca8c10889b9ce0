import sys
from bisect import bisect_right
from pathlib import Path

from . import liberty_read

ITERATIONS = 50                              # fixed-point steps of the input slew
TOLERANCE = 1e-6                             # ns, largest change at the last step


def axis(table, name, template):
    source = table if name in table.complex else template
    if name not in source.complex:
        raise ValueError(f"table {table.kind} has no {name}")
    return source.numbers(name)[0]


def lookup(table, template, slew, load):
    """Bilinear value of a 2-D delay table, extrapolated linearly past its edges."""
    rows = table.numbers("values")
    slews, loads = axis(table, "index_1", template), axis(table, "index_2", template)
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise ValueError(f"table {table.kind} does not fill its indices")

    def span(points, value):
        k = min(max(bisect_right(points, value) - 1, 0), len(points) - 2)
        return k, (value - points[k]) / (points[k + 1] - points[k])

    i, u = span(slews, slew)
    j, v = span(loads, load)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def inverter(library, cell, input_pin, output_pin):
    """FO4 delay (mean of rise and fall, ns) and input capacitance (pF) of an inverter, with the
    input slew equal to the slew that the inverter gives into four copies of itself."""
    found = library.find("cell", cell)
    if len(found) != 1:
        raise ValueError(f"library has {len(found)} cells named {cell}")
    pins = {pin.args[0]: pin for pin in found[0].find("pin")}
    if input_pin not in pins or output_pin not in pins:
        raise ValueError(f"{cell} lacks pin {input_pin} or {output_pin}")
    capacitance = float(pins[input_pin].attributes["capacitance"])
    arcs = [timing for timing in pins[output_pin].find("timing")
            if timing.attributes.get("related_pin") == input_pin]
    if len(arcs) != 1:
        raise ValueError(f"{cell} has {len(arcs)} arcs from {input_pin} to {output_pin}")
    tables = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        groups = arcs[0].find(name)
        if len(groups) != 1:
            raise ValueError(f"{cell} arc has no single {name} table")
        template = library.find("lu_table_template", groups[0].args[0])
        tables[name] = (groups[0], template[0] if template else groups[0])

    load = 4 * capacitance
    derate = float(library.attributes.get("slew_derate_from_library", 1))
    slew = 0.0
    for _ in range(ITERATIONS):
        # an output table slew feeds the next stage's input index as it is
        rise = lookup(*tables["rise_transition"], slew, load)
        fall = lookup(*tables["fall_transition"], slew, load)
        moved = (rise + fall) / 2 - slew
        slew += moved
        if abs(moved) < TOLERANCE:
            break
    else:
        raise ValueError(f"{cell}: the FO4 slew did not settle")
    delay = (lookup(*tables["cell_rise"], slew, load) + lookup(*tables["cell_fall"], slew, load)) / 2
    return {"delay_ns": delay, "capacitance_pf": capacitance, "slew_ns": slew, "derate": derate}


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: python -m quiet_canary.fo4 LIBERTY CELL INPUT OUTPUT")
    result = inverter(liberty_read.read(Path(argv[1])), *argv[2:])
    print(" ".join(f"{name}={value:.6g}" for name, value in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
