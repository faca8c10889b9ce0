import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..bench import fo4
from ..cells import CELLS
from ..corner import specified
from ..rules import PROJECT
from ..views import liberty_read
from .logic import inputs, outputs, sides
from .stimulus import CONSTRAINT, EDGE, HIGH, LOADS, LOW, PUSHOUT, SLEWS, CharError, Runner, Wave
from .sequential import Model, write_states

GENERATOR = "python -m quiet_canary.char.crosscheck"
PENDING = PROJECT / "signoff" / "pending"
CELL = "qu_hv_rstsync_1"
POINT = 1                                    # middle of a 3 x 3 constraint table, the slew of a scalar one
SCAN = 21                                    # release offsets of the scan
SCAN_STEP = 0.001                            # ns between offsets
SETTLED = 3.0                                # ns after the last edge, where Q is read
MARGIN_NS = 0.05                             # how far the pushout limit may lie past the boundary
ENERGY_PCT = 10
FLOP = "qu_hv_dfrbp_1"
SETUP_SCAN = 21                              # data offsets of the setup and hold scans
SETUP_STEP = 0.001                           # ns between them
SETUP_PS = 2                                 # how far the Liberty value may lie from the crossing
GATE = "qu_hv_nand2_1"
FO4_START = 0.2                              # ns, first input edge
FO4_WINDOW = 1.5                             # ns from the end of one input edge to the next
FO4_PCT = 5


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


def middle(rows, what):
    """The value at the middle point of a 3 x 3 constraint table, or the one value of a scalar."""
    if len(rows) == 1 and len(rows[0]) == 1:
        return rows[0][0]
    if len(rows) == len(CONSTRAINT) and all(len(row) == len(CONSTRAINT) for row in rows):
        return rows[POINT][POINT]
    raise CharError(f"{what} is neither scalar nor {len(CONSTRAINT)} x {len(CONSTRAINT)}")


def boundary(passes, offsets):
    """The first offset from which every later offset passes; the scan must change state once."""
    if passes[0] or not passes[-1]:
        raise CharError("the scan does not change state between its ends")
    first = max(k for k, value in enumerate(passes) if not value) + 1
    return offsets[first]


def placed(limit, first):
    """A searched limit lies at or at most MARGIN_NS past the first offset from which every
    scanned offset passes."""
    return 0 <= limit - first <= MARGIN_NS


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


def pushout_scan(runner, model, kind, listed, slew, delay):
    """Data offsets in steps of SETUP_STEP around the listed setup or hold of D's rising edge, at
    slew on D and CLK, and the offset where clock-to-output delay crosses PUSHOUT times the light
    load delay, interpolated between the two offsets beside it. Each instance starts in its state
    from the characteriser's states decks, as the searched instances do."""
    deck = runner.deck(f"{kind} scan of {model.data}", "crosscheck")
    vdd = runner.corner.vdd
    offsets = [listed + (k - SETUP_SCAN // 2) * SETUP_STEP for k in range(SETUP_SCAN)]
    captured = 1 if kind == "setup" else 0
    state = {name: 1 - captured for name in model.names()}
    levels = {model.clear: 1, model.clock: 0, model.data: 0}
    edge = 0.2 + slew + abs(listed) + SETUP_SCAN * SETUP_STEP
    for k, offset in enumerate(offsets):
        waves = {pin: Wave(level) for pin, level in levels.items()}
        data = edge - offset if kind == "setup" else edge + offset
        waves[model.data].to(data - slew / 2, 1, slew)
        waves[model.clock].to(edge - slew / 2, 1, slew)
        nets = deck.add(waves, {"Q": LOADS[0], "Q_N": LOADS[0]}, start=runner.start(state, levels))
        deck.measure(f"q_{k}", f"when v({nets['Q']})={vdd / 2:g} {'rise' if captured else 'fall'}=1 td={edge:.6g}n")
        deck.optional.append(f"q_{k}")
    values = runner.run(deck, edge + 3 * delay + slew)
    delays = [math.inf if values[f"q_{k}"] is None else values[f"q_{k}"] * 1e9 - edge for k in range(SETUP_SCAN)]
    return crossing(offsets, delays, PUSHOUT * delay, kind)


def crossing(offsets, delays, limit, kind):
    """The offset where delay falls through limit, between the last offset above it and the
    next; an offset with no output edge has an infinite delay, and the crossing is then the next."""
    above = [k for k, delay in enumerate(delays) if delay > limit]
    if not above or above[-1] == len(delays) - 1 or delays[0] <= limit:
        raise CharError(f"{kind} scan: the delay does not cross {limit * 1e3:.1f} ps once between "
                        f"{offsets[0]:.4g} and {offsets[-1]:.4g} ns")
    k = above[-1]
    if not math.isfinite(delays[k]):
        return offsets[k + 1]
    return offsets[k] + (offsets[k + 1] - offsets[k]) * (delays[k] - limit) / (delays[k] - delays[k + 1])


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


def within(listed, found, percent):
    return abs(listed / found - 1) * 100 <= percent


# GATE AT THE FO4 POINT
def fo4_delays(runner, pins, slew, load):
    """50 % delays in ns of the output's rise and fall, each driven from pins[edge] with the
    other inputs in the side state that lets that pin through."""
    found = outputs(runner.spec)
    if len(found) != 1:
        raise CharError(f"{runner.spec.name} has {len(found)} outputs")
    output = found[0]
    deck = runner.deck(f"FO4 point of {runner.spec.name}", "crosscheck")
    instances = {}
    stop = 0.0

    for edge, pin in pins.items():
        if pin not in instances:
            side_states = sides(runner.spec, output, pin)
            if len(side_states) != 1:
                raise CharError(f"{runner.spec.name}: {pin} steers {output} in {len(side_states)} side states")
            side, sense = side_states[0]
            starts = {"rise": FO4_START, "fall": FO4_START + slew + FO4_WINDOW}
            waves = {name: Wave(level) for name, level in side.items()}
            waves[pin] = Wave(0)
            waves[pin].to(starts["rise"], 1, slew)
            waves[pin].to(starts["fall"], 0, slew)
            instances[pin] = deck.add(waves, {output: load}), sense, starts
            stop = max(stop, starts["fall"] + slew + FO4_WINDOW)
        nets, sense, starts = instances[pin]
        source = edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
        deck.delay(f"cell_{edge}", nets[pin], source, nets[output], edge, starts[source])

    values = runner.run(deck, stop)
    return {edge: values[f"cell_{edge}"] * 1e9 for edge in pins}


def fo4_rows(out, corner, library):
    """The worst rise and fall of GATE at the FO4 point, as fo4 interpolates them from Liberty,
    against one deck that drives the pin of each."""
    point = fo4.gates(library, (GATE,))
    row = next(row for row in point["rows"] if row["cell"] == GATE)
    listed = {edge: row[f"{edge}_ns"] for edge in ("rise", "fall")}
    pins = {edge: row[f"{edge}_pin"] for edge in listed}

    # a swapped edge passes unless the two figures lie further apart than the bound
    if (max(listed.values()) / min(listed.values()) - 1) * 100 <= FO4_PCT:
        raise CharError(f"{GATE} rise and fall at the FO4 point lie within {FO4_PCT} % of each other")

    spec = next(spec for spec in CELLS if spec.name == GATE)
    runner = Runner(spec, corner, Path(out) / "extracted" / f"{GATE}.spice",
                    Path(out) / "crosscheck" / corner.name / GATE)
    found = fo4_delays(runner, pins, point["slew_ns"], point["load_pf"])
    where = f"at {point['slew_ns'] * 1e3:.1f} ps slew, {point['load_pf'] * 1e3:.2f} fF"
    return [(f"FO4 {edge} of {GATE} from {pins[edge]} {where}", listed[edge] * 1e3, found[edge] * 1e3, "ps",
             within(listed[edge], found[edge], FO4_PCT), f"crosscheck:fo4_{edge}:{GATE}") for edge in listed]


def setup_hold_rows(out, corner, library):
    """Setup and hold of D's rising edge at the middle point of qu_hv_dfrbp_1's tables, against
    a scan of data offsets in 1 ps steps."""
    spec = next(spec for spec in CELLS if spec.name == FLOP)
    model = Model(spec)
    runner = Runner(spec, corner, Path(out) / "extracted" / f"{FLOP}.spice",
                    Path(out) / "crosscheck" / corner.name / FLOP)
    slew = SLEWS[CONSTRAINT[POINT]]
    write_states(runner, model)
    rows = []
    for kind, edge in (("setup", "cell_rise"), ("hold", "cell_fall")):
        listed = table(library, FLOP, "D", f"{kind}_rising", "rise_constraint")[POINT][POINT]
        delay = table(library, FLOP, "Q", "rising_edge", edge)[CONSTRAINT[POINT]][0]
        found = pushout_scan(runner, model, kind, listed, slew, delay)
        rows.append((f"{kind} of D rising to CLK, slews {slew:g} ns, at {PUSHOUT:g} x clock-to-Q", listed * 1e3,
                     found * 1e3, "ps", abs(listed - found) * 1e3 <= SETUP_PS, f"crosscheck:{kind}:{FLOP}"))
    return rows


def run(out, corner):
    spec = next(spec for spec in CELLS if spec.name == CELL)
    model = Model(spec)
    library = liberty_read.read(Path(out) / "lib" / f"qu_hv_{corner.name}.lib")
    runner = Runner(spec, corner, Path(out) / "extracted" / f"{CELL}.spice",
                    Path(out) / "crosscheck" / corner.name)
    slew = SLEWS[CONSTRAINT[POINT]]
    delay = table(library, CELL, "Q", "rising_edge", "cell_rise")[CONSTRAINT[POINT]][0]
    period = 2 * (delay + slew) + 2.0
    limits = {kind: middle(table(library, CELL, "RESET_N", f"{kind}_rising", "rise_constraint"),
                           f"{kind} of {CELL}") for kind in ("recovery", "removal")}
    load = LOADS[2]
    listed = table(library, CELL, "Q", "power", "rise_power")[2][2]
    with ThreadPoolExecutor() as pool:
        scans = {kind: pool.submit(scan, runner, model, kind, limit, slew, slew, period)
                 for kind, limit in limits.items()}
        spent = pool.submit(energy, runner, model, SLEWS[2], load, 2.0 + 4 * delay)
        gate = pool.submit(fo4_rows, out, corner, library)
        flop = pool.submit(setup_hold_rows, out, corner, library)
        rows = [(f"{kind} of RESET_N to CLK, slews {slew:g} ns", limits[kind], job.result(), "ns",
                 placed(limits[kind], job.result()), f"crosscheck:{kind}:{CELL}") for kind, job in scans.items()]
        found = spent.result()
        gate_rows = gate.result()
    rows.append((f"Q rise energy from CLK, slew {SLEWS[2]:g} ns, load {load * 1000:g} fF", listed, found, "pJ",
                 within(listed, found, ENERGY_PCT), f"crosscheck:energy:{CELL}"))
    return rows + flop.result() + gate_rows


def pending(path=None):
    """Keys of the crosscheck rows that signoff/pending lists as misses."""
    path = Path(path or PENDING)
    if not path.is_file():
        raise CharError(f"no list of open items at {path}")
    return {line.split()[0] for line in Path(path).read_text().splitlines()
            if line.startswith("crosscheck:")}


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else PROJECT / "build"
    corner = specified()[0]
    listed = pending()
    rows = run(out, corner)
    lines = [f"<!-- Generated by {GENERATOR} from build/lib and build/extracted -->",
             f"# Second simulation of {CELL}, {FLOP} and {GATE} at {corner.name}", "",
             "| figure | Liberty | second simulation | unit | agrees |", "|---|---|---|---|---|"]
    failed = []
    for name, value, found, unit, agrees, key in rows:
        word = "yes" if agrees else "no"
        if key in listed:
            word += f", listed in signoff/pending as {key}"
            if agrees:
                failed.append(f"{key} is listed in signoff/pending, but the figure agrees; remove the row")
        elif not agrees:
            failed.append(f"{key} disagrees and is not listed in signoff/pending")
        lines.append(f"| {name} | {value:.4g} | {found:.4g} | {unit} | {word} |")
    stale = listed - {row[-1] for row in rows}
    failed += [f"{key} is listed in signoff/pending, but no such figure is compared" for key in sorted(stale)]
    (out / "reports").mkdir(parents=True, exist_ok=True)
    (out / "reports" / "crosscheck.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines[3:] + failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
