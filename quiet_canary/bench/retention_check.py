import json
import math
import re
import sys
from pathlib import Path

import numpy

from ..char import spice
from ..char.spice import SpiceError
from . import retention
from .retention import BenchError, Slot, fill

HERE = Path(__file__).resolve().parent
DECK = HERE / "retention_check.sp"
CELL = "qu_hv_dfrbp_1"
OPTIONS = "reltol=1e-4"

# SWEEPS, volts and shares of the supply
COARSE = (0.050, 0.500, 0.010, 0.01)         # lowest, highest, supply step, share step
FINE = (0.001, 0.005)                        # supply step, share step

# BISECTION AROUND THE STATIC DRV, microvolts
AROUND = 40_000
AROUND_STEPS = 4

# CONVERGENCE VARIANTS: (name, ramp, hold)
VARIANTS = (("base", retention.RAMP, retention.HOLD),
            ("hold", retention.RAMP, 2 * retention.HOLD),
            ("ramp", 10 * retention.RAMP, retention.HOLD))


# PROBE
def probe(text, cell, pair):
    """The cell's subcircuit renamed, with both storage nodes added to its ports."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends\b[^\n]*", re.I | re.M | re.S)
    found = pattern.search(text)
    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    body = found.group(0)
    head, rest = body.split("\n", 1)
    ports, continued = head.split()[2:], []
    lines = rest.split("\n")
    while lines and lines[0].lstrip().startswith("+"):
        continued += lines.pop(0).lstrip()[1:].split()
    ports += continued
    if any(node in ports for node in pair):
        raise BenchError(f"{cell}: {pair[0]} or {pair[1]} is a port already")
    name = f"{cell}_probe"
    return name, ports, "\n".join([f".subckt {name} {' '.join(ports + list(pair))}", *lines])


def instance(label, ports, pair, forced, read):
    wiring = {"D": "d", "CLK": "clk", "RESET_N": "reset_n", "VDD": "vdd", "VSS": "0"}
    nodes = [wiring.get(port, f"{label}_{port.lower()}") for port in ports]
    return f"x{label} {' '.join(nodes)} {forced} {read}"


# CURVES
def read_curves(path, share_step):
    """Rows of (supply, forward output, backward output, share) from wrdata, grouped by supply."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no curves in {path}")
    groups = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: a value that is not finite: {line!r}")
        if len(values) != 4:
            raise BenchError(f"{path}:{number}: {len(values)} columns, not 4")
        share, supply, forward, backward = values
        groups.setdefault(round(supply, 6), []).append((share, forward, backward))
    if not groups:
        raise BenchError(f"{path} holds no rows")
    expected = round(1 / share_step) + 1
    for supply, rows in groups.items():
        if len(rows) != expected:
            raise BenchError(f"{path}: {len(rows)} points at {supply} V, not {expected}")
    return groups


def crossings(rows, supply):
    """Times the forward curve y = F(x) and the backward curve x = G(y) cross. The ends are
    taken on the sides that the rails give them, so a crossing at a rail is still counted."""
    share = numpy.array([row[0] for row in rows])
    forward = numpy.array([row[1] for row in rows])
    backward = numpy.array([row[2] for row in rows])
    if numpy.any(numpy.diff(share) <= 0):
        raise BenchError(f"shares out of order at {supply} V")
    grid = share * supply
    residue = numpy.interp(forward, grid, backward) - grid
    signs = [1] + [1 if value > 0 else -1 if value < 0 else 0 for value in residue[1:-1]] + [-1]
    count, last = 0, 1
    for sign in signs[1:]:
        if sign and sign != last:
            count += 1
            last = sign
    return count


def static_drv(groups):
    """The lowest supply from which every supply up the scan gives three crossings."""
    supplies = sorted(groups, reverse=True)
    counts = {supply: crossings(groups[supply], supply) for supply in supplies}
    if counts[supplies[0]] < 3:
        raise BenchError(f"the latch is not bistable at {supplies[0]} V, the top of the scan")
    lowest = supplies[0]
    for supply in supplies[1:]:
        if counts[supply] < 3:
            return lowest, counts
        lowest = supply
    raise BenchError(f"the latch is still bistable at {lowest} V, the bottom of the scan")


def sweep(setting, name, ports, pair, held, folder, lowest, highest, step, share_step):
    deck = fill(DECK, header=setting.header, netlist=(folder.parent / "probe.spice").resolve(),
                vdd=f"{setting.vdd:g}", data=f"{1 - held}", options=OPTIONS,
                forward=instance("forward", ports, pair, "forced", "forward_out") + f" {name}",
                backward=instance("backward", ports, pair, "backward_out", "forced") + f" {name}",
                share_step=f"{share_step:g}", lowest=f"{lowest:.6g}", highest=f"{highest:.6g}",
                supply_step=f"{step:.6g}")
    _, cpu = spice.run(deck, folder, [])
    setting.add(runs=1)
    return read_curves(folder / "curves.txt", share_step), cpu


def dc_method(setting, flop, held, folder):
    """Static DRV of the flip-flop's slave latch in the standby of one held value: a coarse
    scan of the supply, then a fine one below the lowest coarse supply that is bistable."""
    if len(flop.storage) != 1:
        raise BenchError(f"{flop.name} has {len(flop.storage)} slave latches; the DC method reads one")
    pair = flop.storage[0]
    text = Path(setting.netlist).read_text()
    name, ports, subcircuit = probe(text, flop.name, pair)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.spice").write_text(text + "\n" + subcircuit + "\n")
    lowest, highest, step, share_step = COARSE
    coarse, cpu_coarse = sweep(setting, name, ports, pair, held, folder / "coarse", lowest, highest, step, share_step)
    rough, _ = static_drv(coarse)
    fine, cpu_fine = sweep(setting, name, ports, pair, held, folder / "fine", rough - step, rough, *FINE)
    drv, counts = static_drv(fine)
    return drv, counts, cpu_coarse + cpu_fine


# BISECTION WITH CONVERGENCE VARIANTS
def worse(drvs):
    """The held value with the higher DRV, from {held: mV}; a tie takes the held 1."""
    if set(drvs) != {0, 1}:
        raise BenchError(f"DRVs of held values {sorted(drvs)}, not of 0 and 1")
    return 0 if drvs[0] > drvs[1] else 1


def shift(drv, variant):
    return retention.greatest([abs(drv[(held, variant)] - drv[(held, "base")]) for held in (1, 0)])


def static_both(setting, flop):
    """Static DRV in the standby of each held value."""
    return {held: dc_method(setting, flop, held, setting.folder / f"dc{held}") for held in (1, 0)}


def check(setting, flop):
    """Bisects both held values and the convergence variants in a bracket of 80 mV about each
    held value's static DRV. A transient DRV outside that bracket stops the bench, because its
    ends must change state, so the bracket cannot make the two methods agree."""
    statics = static_both(setting, flop)
    timing = {name: (ramp, hold) for name, ramp, hold in VARIANTS}
    keys = [(flop.name, held, variant) for held in (1, 0) for variant in timing]
    evaluate = retention.evaluator(setting, lambda key, vhold: Slot(flop, key[1], vhold, *timing[key[2]]), "check")
    centres = {key: round(statics[key[1]][0] * 1e6) for key in keys}
    brackets = retention.bisect(evaluate, keys, {key: (centre - AROUND, centre + AROUND)
                                                 for key, centre in centres.items()}, AROUND_STEPS)
    drv = {(held, variant): kept / 1e3 for (_, held, variant), (_, kept) in brackets.items()}
    base = {held: drv[(held, "base")] for held in (1, 0)}
    held = worse(base)
    static, counts, cpu = statics[held]
    figures = {
        "drv_h1_mv": base[1],
        "drv_h0_mv": base[0],
        "static_mv": static * 1e3,
        "disagreement_mv": abs(static * 1e3 - base[held]),
        "hold_shift_mv": shift(drv, "hold"),
        "ramp_shift_mv": shift(drv, "ramp"),
    }
    figures["static_h1_mv"], figures["static_h0_mv"] = statics[1][0] * 1e3, statics[0][0] * 1e3
    return figures, {"brackets_uv": {retention.name_of(key): list(value) for key, value in brackets.items()},
                     "dc_held": held, "dc_counts": {f"{supply:.3f}": count for supply, count in counts.items()},
                     "dc_cpu_s": statics[1][2] + statics[0][2], "misses": setting.misses, "runs": setting.runs,
                     "retried": setting.retried, "split": setting.split, "cells": setting.records}


def main(argv):
    args = argv[1:]
    try:
        if args != ["signoff"]:
            print("usage: python -m quiet_canary.bench.retention_check signoff", file=sys.stderr)
            return 2
        setting = retention.from_signoff()
        cells = {flop.name: flop for flop in retention.flops(setting.netlist.read_text(), str(setting.netlist))}
        if CELL not in cells:
            raise BenchError(f"{CELL} is not in {setting.netlist}")
        figures, details = check(setting, cells[CELL])
        (setting.folder.parent / "retention_check.json").write_text(
            json.dumps({"corner": setting.corner, "figures": figures, **details}, indent=1))
        retention.print_figures(figures)
        return 0
    except (BenchError, SpiceError) as error:
        print(f"retention_check: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
