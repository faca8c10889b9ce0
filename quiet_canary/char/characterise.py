import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..cells import CELLS
from ..corner import specified
from ..rules import PROJECT
from .constraint import Timing, pulse_widths, recovery_removal, setup_hold
from .logic import combinational, condition, grid, inputs, outputs, sides, slowest_state, worst
from .pins import pins_and_leakage
from .stimulus import SETTLE, CharError, Runner
from .sequential import Model, clear_table, clock_table
from .spice import SpiceError


def combinational_cell(runner):
    spec = runner.spec
    slews, loads = runner.grid.slews, runner.grid.loads
    arcs, window = [], SETTLE
    for output in outputs(spec):
        for pin in inputs(spec):
            if not sides(spec, output, pin):
                continue
            found = combinational(runner, output, pin, loads)
            names = [name for name in next(iter(found["points"].values()))]
            tables = {name: grid(found["points"], name, len(slews), len(loads)) if name.startswith("cell_") else
                      slowest_state(found["points"], "cell_" + name.split("_")[0], name, len(slews), len(loads))
                      for name in names if not name.endswith("_power")}
            power = {name: grid(found["points"], name, len(slews), len(loads))
                     for name in names if name.endswith("_power")}
            arcs.append({"pin": output, "related": pin, "type": "combinational", "sense": found["sense"],
                         "tables": tables, "power": power})
            window = worst([window, 1.5 * worst(value for name in ("cell_rise", "cell_fall")
                                                for row in tables[name] for value in row) + SETTLE])
    return {"arcs": arcs, "constraints": [], "widths": {}, **pins_and_leakage(runner, None, window)}


def sequential_cell(runner, pool):
    spec = runner.spec
    slews, loads, positions = runner.grid.slews, runner.grid.loads, runner.grid.constraint
    model = Model(spec)
    clock = clock_table(runner, model, loads)
    points = clock["points"]
    # the constraint decks' window, from the light load at the slews that they clock with
    light = [points[(s, 0)] for s in positions]
    window = 1.5 * worst(value for point in light for key, value in point.items()
                       if isinstance(key, tuple) and key[1].startswith(("cell_", "rise_t", "fall_t"))) + SETTLE
    timing = Timing(model, clock, window)

    jobs = {"clear": pool.submit(clear_table, runner, model, loads, clock["window"]),
            "recovery": pool.submit(recovery_removal, runner, timing, "recovery"),
            "removal": pool.submit(recovery_removal, runner, timing, "removal"),
            "widths": pool.submit(pulse_widths, runner, timing),
            "pins": pool.submit(pins_and_leakage, runner, model, window)}
    if model.data:
        jobs["setup"] = pool.submit(setup_hold, runner, timing, "setup")
        jobs["hold"] = pool.submit(setup_hold, runner, timing, "hold")
    done = {name: job.result() for name, job in jobs.items()}

    arcs = []
    for pin in outputs(spec):
        tables = {}
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if (pin, name) in points[(0, 0)]:
                tables[name] = grid(points, (pin, name), len(slews), len(loads))
        power = {}
        if pin == timing.output:
            for name in ("rise_power", "fall_power"):
                if (pin, name) in points[(0, 0)]:
                    power[name] = grid(points, (pin, name), len(slews), len(loads))
        arcs.append({"pin": pin, "related": model.clock, "type": "rising_edge", "sense": "non_unate",
                     "tables": tables, "power": power})
    clear = done["clear"]
    for pin, edge in clear["edges"].items():
        names = (f"cell_{edge}", f"{edge}_transition")
        shape = (len(slews), len(loads))
        kind = {"type": "clear" if edge == "fall" else "preset",
                "sense": "positive_unate" if edge == "fall" else "negative_unate"}
        tables = {name: slowest_state(clear["points"], (pin, f"cell_{edge}"), (pin, name), *shape) for name in names}
        power = {"fall_power": slowest_state(clear["points"], (pin, f"cell_{edge}"), (model.clear, "energy_fall"),
                                             *shape)} if pin == timing.output else {}
        arcs.append({"pin": pin, "related": model.clear, **kind, "tables": tables, "power": power})
        for k, side in enumerate(clear["sides"]):
            when, sdf = condition(side)
            tables = {name: [[clear["points"][(s, c, k)][(pin, name)] for c in range(shape[1])]
                             for s in range(shape[0])] for name in names}
            arcs.append({"pin": pin, "related": model.clear, **kind, "when": when, "sdf_cond": sdf,
                         "tables": tables, "power": {}})

    def constraint_grid(found):
        return [[found[(row, column)] for column in positions] for row in positions]

    constraints = []
    if model.data:
        for kind in ("setup", "hold"):
            constraints.append({"pin": model.data, "related": model.clock, "type": f"{kind}_rising",
                                "tables": {name: constraint_grid(found) for name, found in done[kind].items()}})
    for kind in ("recovery", "removal"):
        constraints.append({"pin": model.clear, "related": model.clock, "type": f"{kind}_rising",
                            "tables": {name: constraint_grid(found) for name, found in done[kind].items()}})
    widths = done["widths"]
    return {"arcs": arcs, "constraints": constraints,
            "widths": {model.clock: {"rise_constraint": widths["clock_high"],
                                     "fall_constraint": widths["clock_low"]},
                       model.clear: {"fall_constraint": widths["clear_low"]}},
            **done["pins"]}


def characterise(spec, corner, netlist, folder, pool):
    runner = Runner(spec, corner, netlist, folder)
    start = time.time()
    result = sequential_cell(runner, pool) if spec.flip_flops else combinational_cell(runner)
    record = runner.record
    grid_used = runner.grid
    result.update(cell=spec.name, corner=corner.name, drive=spec.drive,
                  slews=list(grid_used.slews), loads=list(grid_used.loads),
                  constraint_slews=[grid_used.slews[i] for i in grid_used.constraint],
                  energy_slews=[grid_used.slews[i] for i in grid_used.energy],
                  record={"runs": record.runs, "instance_ns": round(record.instance_ns, 1),
                          "cpu_s": round(record.cpu_s, 1), "wall_s": round(time.time() - start, 1),
                          "kinds": {kind: {"runs": runs, "instance_ns": round(ns, 1), "cpu_s": round(cpu, 2)}
                                    for kind, (runs, ns, cpu) in sorted(record.kinds.items())}})
    return result


# LIBRARY
def encode(value):
    """JSON keys of tables are strings; tuples of the records are lists."""
    if isinstance(value, dict):
        return {str(key): encode(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [encode(item) for item in value]
    return value


def main(argv):
    args = argv[1:]
    out = Path(args[0]) if args else PROJECT / "build"
    names = args[1:]
    specs = [spec for spec in CELLS if spec.function and (not names or spec.name in names)]
    if names and len(specs) != len(names):
        raise SystemExit(f"unknown cells among {names}")
    begun = time.time()
    with ThreadPoolExecutor(max_workers=64) as pool:
        jobs = {(spec.name, corner.name): pool.submit(
                    characterise, spec, corner, out / "extracted" / f"{spec.name}.spice",
                    out / "char" / corner.name / spec.name, pool)
                for corner in specified() for spec in specs}
        failed = 0
        for (cell, corner), job in jobs.items():
            try:
                result = job.result()
            except (CharError, SpiceError) as error:
                print(f"{cell} at {corner}: {error}")
                failed += 1
                continue
            path = out / "char" / corner / f"{cell}.json"
            path.write_text(json.dumps(encode(result), indent=1) + "\n")
            record = result["record"]
            print(f"{cell} at {corner}: {record['runs']} runs, {record['instance_ns']} instance-ns, "
                  f"{record['cpu_s']} s of CPU")
    (out / "char" / "run.json").write_text(json.dumps(
        {"cores": len(os.sched_getaffinity(0)), "wall_s": round(time.time() - begun, 1),
         "cells": [spec.name for spec in specs]}) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
