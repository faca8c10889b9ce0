import sys
from bisect import bisect_right
from pathlib import Path

from ..views import liberty_read

ITERATIONS = 50                              # fixed-point steps of the input slew
TOLERANCE = 1e-6                             # ns, largest change at the last step
REFERENCE = ("qu_hv_inv_1", "A", "Y")        # inverter that sets the FO4 point of the gates
GATES = ("qu_hv_nand2_1", "qu_hv_nor2_1")
SPREAD = 0.25                                # gate delay against the reference, either way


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


def table(library, arc, name, where):
    """One table of an arc with the template that holds its indices."""
    groups = arc.find(name)
    if len(groups) != 1:
        raise ValueError(f"{where} has no single {name} table")
    if not groups[0].args:
        raise ValueError(f"{where}: {name} names no template")
    template = library.find("lu_table_template", groups[0].args[0])
    return groups[0], template[0] if template else groups[0]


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
    tables = {name: table(library, arcs[0], name, f"{cell} arc")
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}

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
    rise, fall = lookup(*tables["cell_rise"], slew, load), lookup(*tables["cell_fall"], slew, load)
    return {"delay_ns": (rise + fall) / 2, "capacitance_pf": capacitance, "slew_ns": slew, "derate": derate,
            "rise_ns": rise, "fall_ns": fall}


# GATES AT THE INVERTER'S FO4 POINT
def worst(library, cell, slew, load):
    """Largest cell_rise and cell_fall over every input-to-output arc of a cell, each with the
    input pin that gives it."""
    found = library.find("cell", cell)
    if len(found) != 1:
        raise ValueError(f"library has {len(found)} cells named {cell}")
    delays = {"rise": [], "fall": []}
    for pin in found[0].find("pin"):
        for arc in pin.find("timing"):
            kind = arc.attributes.get("timing_type", "combinational")
            if kind != "combinational":
                raise ValueError(f"{cell} pin {pin.args[0]} has a {kind} arc, which has no FO4 delay")
            related = arc.attributes.get("related_pin", "").split()
            if not related:
                raise ValueError(f"{cell} pin {pin.args[0]} has an arc without related_pin")
            where = f"{cell} arc from {' '.join(related)} to {pin.args[0]}"
            for edge in delays:
                value = lookup(*table(library, arc, f"cell_{edge}", where), slew, load)
                delays[edge] += [(value, name) for name in related]
    if not delays["rise"]:
        raise ValueError(f"{cell} has no arc")
    silent = sorted(pin.args[0] for pin in found[0].find("pin") if pin.attributes.get("direction") == "input"
                    and all(name != pin.args[0] for _, name in delays["rise"]))
    if silent:
        raise ValueError(f"{cell} has no arc from {', '.join(silent)}")
    result = {}
    for edge, values in delays.items():
        value, pin = max(values, key=lambda item: item[0])
        result[f"{edge}_ns"], result[f"{edge}_pin"] = value, pin
    return result


def gates(library, cells=GATES, reference=REFERENCE):
    """Worst rise and fall of each cell at the FO4 point of the reference inverter (four of its
    inputs as load, its own FO4 slew at the input), and their ratios to the inverter's."""
    point = inverter(library, *reference)
    load, slew = 4 * point["capacitance_pf"], point["slew_ns"]
    rows = [{"cell": reference[0], "rise_ns": point["rise_ns"], "fall_ns": point["fall_ns"],
             "rise_pin": reference[1], "fall_pin": reference[1], "rise_ratio": 1.0, "fall_ratio": 1.0}]
    for cell in cells:
        delays = worst(library, cell, slew, load)
        rows.append({"cell": cell, **delays, "rise_ratio": delays["rise_ns"] / point["rise_ns"],
                     "fall_ratio": delays["fall_ns"] / point["fall_ns"]})
    return {"slew_ns": slew, "load_pf": load, "rows": rows}


def within(ratio, spread=SPREAD):
    return 1 - spread <= ratio <= 1 + spread


def table_text(found):
    lines = [f"FO4 point of {REFERENCE[0]}: input slew {found['slew_ns'] * 1e3:.1f} ps, "
             f"load {found['load_pf'] * 1e3:.2f} fF", "",
             "| cell | worst rise | from | worst fall | from | rise ratio | fall ratio |",
             "|---|---|---|---|---|---|---|"]
    for row in found["rows"]:
        lines.append(f"| {row['cell']} | {row['rise_ns'] * 1e3:.1f} ps | {row['rise_pin']} | "
                     f"{row['fall_ns'] * 1e3:.1f} ps | {row['fall_pin']} | "
                     f"{row['rise_ratio']:.3f} | {row['fall_ratio']:.3f} |")
    return "\n".join(lines)


def main_gates(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python -m quiet_canary.bench.fo4 gates LIBERTY [CELL ...]")
    found = gates(liberty_read.read(Path(argv[1])), tuple(argv[2:]) or GATES)
    print(table_text(found))
    missed = [f"{row['cell']} {edge}" for row in found["rows"] for edge in ("rise", "fall")
              if not within(row[f"{edge}_ratio"])]
    if missed:
        print(f"outside {1 - SPREAD:g} to {1 + SPREAD:g} of {REFERENCE[0]}: {', '.join(missed)}")
        return 1
    return 0


def main(argv):
    if len(argv) > 1 and argv[1] == "gates":
        return main_gates(argv[1:])
    if len(argv) != 5:
        raise SystemExit("usage: python -m quiet_canary.bench.fo4 LIBERTY CELL INPUT OUTPUT\n"
                         "       python -m quiet_canary.bench.fo4 gates LIBERTY [CELL ...]")
    result = inverter(liberty_read.read(Path(argv[1])), *argv[2:])
    print(" ".join(f"{name}={value:.6g}" for name, value in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
