import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import liberty_read, spice
from .cells import CELLS
from .characterise import (CONSTRAINT, EDGE, HIGH, LOADS, LOW, SLEWS, CharError, Model, Runner, Wave,
                           inputs)
from .rules import PROJECT

GENERATOR = "python -m quiet_canary.crosscheck"
CELL = "qu_hv_rstsync_1"
POINT = 1                                    # middle of the 3 x 3 constraint table
SCAN = 21                                    # release offsets of the scan
SCAN_STEP = 0.005                            # ns between offsets
SETTLED = 3.0                                # ns after the last edge, where Q is read
MARGIN_NS = 0.05                             # how far the pushout limit may lie past the boundary
ENERGY_PCT = 10


def table(library, cell, pin, kind, name):
    """One Liberty table of a pin's timing or power group, as rows of floats."""
    found = library.find("cell", cell)
    if len(found) != 1:
        raise CharError(f"{cell} is not in the Liberty")
    pins = [group for group in found[0].find("pin") if group.args[0] == pin]
    if not pins:
        raise CharError(f"{cell} has no pin {pin}")
    groups = pins[0].find("timing") + pins[0].find("internal_power")
    for group in groups:
        if group.attributes.get("timing_type", "") == kind or (kind == "power" and group.kind == "internal_power"):
            tables = group.find(name)
            if tables:
                return tables[0].numbers("values")
    raise CharError(f"{cell} pin {pin} has no {kind} {name} table")


def boundary(passes, offsets):
    """The first offset from which every later offset passes; the scan must change state once."""
    if passes[0] or not passes[-1]:
        raise CharError("the scan does not change state between its ends")
    first = max(k for k, value in enumerate(passes) if not value) + 1
    return offsets[first]


def scan(runner, model, kind, centre, clock_slew, release_slew, period):
    """Release offsets around centre, Q read long after the edge that shows the release."""
    deck = runner.deck(f"{kind} scan of {model.clear}", "crosscheck")
    offsets = [centre + (k - SCAN // 2) * SCAN_STEP for k in range(SCAN)]
    edge = 1.0 + abs(centre) + SCAN * SCAN_STEP + release_slew
    last = edge + (len(model.flops) - 1) * period
    read = last + SETTLED
    for k, offset in enumerate(offsets):
        waves = {pin: Wave(0) for pin in inputs(model.spec)}
        release = edge - offset if kind == "recovery" else edge + offset
        waves[model.clear].to(release - release_slew / 2, 1, release_slew)
        for n in range(len(model.flops)):
            at = edge + n * period
            waves[model.clock].to(at - clock_slew / 2, 1, clock_slew)
            waves[model.clock].to(at + period / 2 - clock_slew / 2, 0, clock_slew)
        nets = deck.add(waves, {"Q": LOADS[0]})
        deck.measure(f"q_{k}", f"find v({nets['Q']}) at={read:.6g}n")
    values = runner.run(deck, read)
    vdd = runner.corner.vdd
    for k in range(SCAN):
        if LOW * vdd < values[f"q_{k}"] < HIGH * vdd:
            raise CharError(f"{kind} scan: Q is {values[f'q_{k}']:.3g} V at offset {offsets[k]:.4g} ns")
    high = [values[f"q_{k}"] > HIGH * vdd for k in range(SCAN)]
    passes = high if kind == "recovery" else [not value for value in high]
    return boundary(passes, offsets)


def energy(runner, model, slew, load, window):
    """Supply energy of the clock edge that raises Q, less the load's CV2, in pJ."""
    deck = runner.deck("Q rise energy", "crosscheck")
    vdd = runner.corner.vdd
    waves = {pin: Wave(0) for pin in inputs(model.spec)}
    waves[model.clear].to(0.2, 1, EDGE)
    start = 1.0
    for n in range(len(model.flops)):
        start = 1.0 + n * (window + 2 * slew) * 2
        waves[model.clock].to(start, 1, slew)
        waves[model.clock].to(start + slew + window, 0, slew)
    nets = deck.add(waves, {"Q": load})
    end = start + slew + window
    deck.measure("e", f"integ i(vvdd_{nets['index']}) from={start:.6g}n to={end:.6g}n")
    deck.measure("q", f"find v({nets['Q']}) at={end:.6g}n")
    values = runner.run(deck, end + 2 * window + slew)
    if values["q"] < HIGH * vdd:
        raise CharError("Q did not rise on the second edge")
    return (-values["e"] * vdd - load * 1e-12 * vdd * vdd) * 1e12


def run(out, corner):
    spec = next(spec for spec in CELLS if spec.name == CELL)
    model = Model(spec)
    library = liberty_read.read(Path(out) / "lib" / f"qu_hv_{corner.name}.lib")
    runner = Runner(spec, corner, Path(out) / "extracted" / f"{CELL}.spice",
                    Path(out) / "crosscheck" / corner.name)
    slew = SLEWS[CONSTRAINT[POINT]]
    delay = table(library, CELL, "Q", "rising_edge", "cell_rise")[CONSTRAINT[POINT]][0]
    period = 2 * (delay + slew) + 2.0
    limits = {kind: table(library, CELL, "RESET_N", f"{kind}_rising", "rise_constraint")[POINT][POINT]
              for kind in ("recovery", "removal")}
    load = LOADS[2]
    listed = table(library, CELL, "Q", "power", "rise_power")[2][2]
    with ThreadPoolExecutor() as pool:
        scans = {kind: pool.submit(scan, runner, model, kind, limit, slew, slew, period)
                 for kind, limit in limits.items()}
        spent = pool.submit(energy, runner, model, SLEWS[2], load, 2.0 + 4 * delay)
        rows = [(f"{kind} of RESET_N to CLK, slews {slew:g} ns", limits[kind], job.result(), "ns",
                 0 <= limits[kind] - job.result() <= MARGIN_NS) for kind, job in scans.items()]
        found = spent.result()
    rows.append((f"Q rise energy from CLK, slew {SLEWS[2]:g} ns, load {load * 1000:g} fF", listed, found, "pJ",
                 abs(listed / found - 1) * 100 <= ENERGY_PCT))
    return rows


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else PROJECT / "build"
    corner = spice.corners()[0]
    rows = run(out, corner)
    lines = [f"<!-- Generated by {GENERATOR} from build/lib and build/extracted -->",
             f"# Second simulation of {CELL} at {corner.name}", "",
             "| figure | Liberty | second simulation | unit | agrees |", "|---|---|---|---|---|"]
    for name, listed, found, unit, agrees in rows:
        lines.append(f"| {name} | {listed:.4g} | {found:.4g} | {unit} | {'yes' if agrees else 'no'} |")
    (out / "reports").mkdir(parents=True, exist_ok=True)
    (out / "reports" / "crosscheck.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines[3:]))
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
