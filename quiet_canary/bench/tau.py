import json
import math
import sys
import threading
from itertools import combinations
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import numpy

from ..char import spice
from ..char.spice import SpiceError
from ..corner import CornerError, specified
from .retention import RAIL, BenchError, fill, joined, level, signoff_environment, subcircuits
from .retention import cores as processes

GENERATOR = "python -m quiet_canary.bench.tau"
HERE = Path(__file__).resolve().parent
DELAY_DECK = HERE / "tau_delay.sp"
GROWTH_DECK = HERE / "tau_growth.sp"


# STAGES
@dataclass(frozen=True)
class Stage:
    cell: str
    master: str
    master_n: str
    output: str                  # the net that the next stage samples


STAGES = {
    "qu_hv_sync2_1": Stage("qu_hv_sync2_1", "master1", "master1_n", "q1"),
    "qu_hv_dfrbp_1": Stage("qu_hv_dfrbp_1", "master", "master_n", "Q"),
}
SIGNOFF_CELL = "qu_hv_sync2_1"
PINS = ("D", "CLK", "RESET_N", "VDD", "VSS")

# TIMING, attoseconds
RELEASE = 1_000_000_000          # RESET_N starts to rise
EDGE = 3_000_000_000             # CLK starts to rise
RAMP = 100_000_000               # every input edge
VERDICT = 6_000_000_000          # output read this long after EDGE
GRID = 50_000_000                # master latch read this often after EDGE
READINGS = 40
NOMINAL = 200_000_000            # data ahead of balance for the nominal delay
# The nominal run lies far from balance, so it is read 2 ns after the edge, when the stage output
# has settled at every corner, with the COARSE_LARGEST step, which moved a delay 10 ps from balance
# by 0.01 ps.
NOMINAL_VERDICT = 2_000_000_000

# SOLVER
# One femtosecond of data offset moves the master latch by about 30 uV as it closes, so the
# tolerances sit far below ngspice's defaults. At abstol = 1e-13 the local slope of delay against
# ln(delta) scattered by up to 3 ps between neighbouring samples, and reltol = 3e-7 stopped ngspice
# with a time step too small on the current of the D source. Every run is one instance in its own
# deck, so that the samples see the same step control as the runs of the final bracket.
OPTIONS = "method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18"
LARGEST = 1e-12                  # s, largest step of every sample and of every search run near balance

# SEARCH, attoseconds of D ahead of CLK
BRACKET = (-1_000_000_000, 1_000_000_000)
TARGET = 100
ROUNDS = 25                      # bisection rounds, which take BRACKET under TARGET
STEPS = 2 * ROUNDS               # search runs after the ends, proposals and bisections together
LATE = 0.8                       # share of VDD between master and master_n once resolved
# A proposal is the zero of the master split, less its value at the DC balance, on the line through
# two runs at their latest common reading where both splits lie within a band of that value: the
# narrow band first, and the wide one only for a pair on either side of balance while the latch
# is still closing. The split of the balanced latch approaches the DC balance split only as the
# latch settles, so the zero moves towards balance from reading to reading; over three readings
# whose moves shrink by a ratio under RATIO the proposal is their limit (Aitken's). Its error is
# the larger of the last move and the step to the limit, and at least ERROR_FLOOR of the pair's
# spread. A run then goes SAFETY errors past the proposal, on the side that replaces the bracket
# end farther from it. On qu_hv_sync2_1 at the typical corner, for runs 100 fs below and 1 fs above
# balance, the latest zero lay 1.8 fs from balance and the limit 0.02 fs.
BANDS = (1.0, 2.0)               # V
ERROR_FLOOR = 0.02
RATIO = 0.6
SAFETY = 0.5
# A proposal that ends on the unexpected side still leaves the bracket's new end near balance, so a
# bisection is forced only after MISSES such proposals in a row.
MISSES = 2
# Within a few hundredths of a femtosecond the zero of the split and the balance by outcome part by
# up to 0.01 fs (qu_hv_sync2_1 at the typical corner), so a run goes at least PAST_FLOOR of the target
# width past the proposal.
PAST_FLOOR = 0.25
LEAST_SPLIT = 1e-4               # V, least difference between the pair's splits at that reading

# SEARCH TRANSIENTS
# A search run stops once its master latch has resolved past LATE and its output sits at a rail,
# and a run cut short ends exactly as the full run would up to that time, since every deck has
# the same sources, options and largest step. The verdict time comes from the nearest resolved run
# of the search: its resolution time, moved by its growth tau times ln of the ratio of the two
# distances from the estimated balance, plus MARGIN growth taus. A run still undecided at its
# verdict is run again, with the same solver, at twice the verdict time up to the full VERDICT.
# Far from balance the verdict waits for the stage output instead: a captured run's output reaches
# SETTLED some 0.7 to 1.2 ns after the edge, however early its master latch resolved. So no search
# run is read before OUTPUT_FACTOR times the earliest that a captured run's output settled, nor
# before FIRST_VERDICT until some run has captured.
FIRST_VERDICT = 2_000_000_000    # verdict of a search run while no run has captured yet
SHORTEST = 800_000_000           # least verdict time of a search run
OUTPUT_FACTOR = 1.5
MARGIN = 4                       # growth taus after the predicted resolution
OTHER_SIDE = 4                   # more growth taus when the nearest run resolved the other way
RESOLUTION_RANGE = (0.02, 0.5)   # V of split deviation in a run's own growth fit

# SEARCH SOLVERS
# A search run far from the estimated balance takes a cheaper solver, whose balance lies elsewhere
# by far less than the run's distance from it. On qu_hv_sync2_1 a largest step of 10 ps moved the
# balance by 0.7 fs at the typical corner and 1.5 fs at the slow one, MEDIUM_OPTIONS with that step
# by 5, 9 and under 1 fs at the typical, slow and fast corners, and LOOSE_OPTIONS with it by 9, 16
# and 22 fs, at about 5.5, 3.3 and 1.7 CPU s a run to 1 ns after the edge against 11 s for the
# samples' solver to 2 ns. The final bracket's ends always run with the samples' solver.
COARSE = 15_000                  # as from the estimate at and beyond which the step is COARSE_LARGEST
MEDIUM = 300_000                 # as from the estimate at and beyond which reltol is MEDIUM_OPTIONS's
LOOSE = 1_000_000                # as from the estimate at and beyond which the options are loose
COARSE_LARGEST = 10e-12          # s
MEDIUM_OPTIONS = "method=gear reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-18"
LOOSE_OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16"
TAU_GUESS = 150e-12              # s, growth tau of a reference run whose own growth does not fit

# STUDY, typical corner of the bench's own run only
STUDY_TARGET = 10                # as, final bracket before the study window
STUDY = (0.1, 0.15, 0.2, 0.3, 0.5, 0.7, 1)      # fs from balance
# The stage output sits at 55 to 63 % of VDD while the latch balances, so a read at 50 % would
# end the delay before the latch resolves and flatten delay against ln(delta).
SETTLED = 0.9                    # share of VDD at which the stage output is read

# DELAY WINDOWS, femtoseconds from balance
WINDOWS = {"1_10fs": (1, 1.5, 2, 3, 5, 7, 10), "10_100fs": (10, 15, 20, 30, 50, 70, 100)}
LEAST_POINTS = 3

# GROWTH
SPLIT = 1e-3                     # V between master and master_n, either way from balance
GROWTH_RANGE = (5e-3, 0.2)       # V of deviation in the fit
AGREE = 1e-3                     # V, ends of the final bracket still agree on the master latch
GROWTH_STEPS = 8                 # samples a window tau
GROWTH_SPAN = 12                 # window taus
DIVERGENCE_RANGE = (1e-4, 0.1)   # V between the ends of the final bracket
SWEEP = 1e-3                     # V, step of the master node in the search for balance

# MTBF
F_CLOCK = 1e6
F_DATA = 1e5


# RUNS
@dataclass
class Setting:
    """One corner's simulation: where the decks run and what they include."""

    corner: str
    vdd: float
    header: str
    netlist: Path
    folder: Path
    options: str = OPTIONS
    largest: float = LARGEST     # s
    cells: dict = field(default_factory=dict)
    study: dict = field(default_factory=dict)
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)
    slots: threading.BoundedSemaphore = field(default_factory=lambda: threading.BoundedSemaphore(processes()),
                                              repr=False)

    def add(self, cell, cpu, part="bench"):
        with self.lock:
            counts = (self.study if part == "study" else self.cells).setdefault(cell, {"runs": 0, "cpu_s": 0.0})
            counts["runs"] += 1
            counts["cpu_s"] += cpu


def simulate(setting, cell, deck, folder, names, optional=(), part="bench", cpu=None):
    """The measures of one ngspice run, counted against the cell and the part of the bench; cpu, a
    list, receives the run's CPU seconds."""
    with setting.slots:
        try:
            values, spent = spice.run(deck, folder, names, optional=optional)
        except SpiceError as error:
            setting.add(cell, getattr(error, "cpu", 0.0), part)
            raise
    setting.add(cell, spent, part)
    if cpu is not None:
        cpu.append(spent)
    return values


def seconds(attoseconds):
    return format(Decimal(attoseconds).scaleb(-18), "e")


def pwl(points):
    return "pwl(" + " ".join(f"{seconds(time)} {value:.9g}" for time, value in points) + ")"


def ports_of(setting, stage):
    """Ports of the stage's cell in the netlist's order, and every net that no source drives,
    after checking the nets that the bench probes."""
    found = subcircuits(setting.netlist.read_text(), str(setting.netlist))
    if stage.cell not in found:
        raise BenchError(f"no subcircuit {stage.cell} in {setting.netlist}")
    ports, nets = found[stage.cell]
    for pin in PINS:
        if pin not in ports:
            raise BenchError(f"{stage.cell}: no {pin} port")
    for net in (stage.master, stage.master_n, stage.output):
        if net not in nets and net not in ports:
            raise BenchError(f"{stage.cell}: no net {net}")
    return ports, list(nets) + [port for port in ports if port not in PINS]


def node(ports, net, instance):
    return f"{net.lower()}{instance}" if net in ports else f"x{instance}.{net}"


def wiring(cell, ports, levels, instance, tied=()):
    """Sources and the instance line; levels maps each input pin to its source value, and the
    tied pins go to the instance's VDD."""
    lines = [f"v{pin.lower()}{instance} {pin.lower()}{instance} 0 {value}" for pin, value in levels.items()]
    nets = ["0" if port == "VSS" else f"vdd{instance}" if port in tied else f"{port.lower()}{instance}"
            for port in ports]
    return lines + [f"x{instance} {' '.join(nets)} {cell}"]


# DELAY RUNS
@dataclass
class Run:
    offset: int                  # attoseconds of D ahead of CLK
    captured: bool | None        # None: a search run cut short before its master latch resolved
    delay: float | None          # s, CLK at 50% to the stage output at SETTLED
    readings: list               # (master, master_n) every GRID after EDGE
    half: float                  # V between master and master_n halfway to the verdict
    verdict: int = VERDICT       # attoseconds after EDGE at which the output is read
    largest: float | None = None  # s, largest step, when not the setting's
    options: str | None = None   # .option line, when not the setting's
    cpu: float = 0.0             # s

    @property
    def splits(self):
        return [master - master_n for master, master_n in self.readings]

    @property
    def full(self):
        """A run with the samples' transient, options and step."""
        return self.verdict == VERDICT and self.largest is None and self.options is None

    @property
    def exact(self):
        """A run with the samples' options and step, whatever its verdict time."""
        return self.largest is None and self.options is None


def delay_deck(setting, stage, ports, offset, verdict=VERDICT, largest=None, readings=READINGS, options=None):
    """Deck of one delay run; a search run may read its verdict earlier (verdict, attoseconds
    after EDGE) and take a longer largest step and other options, with one master reading every GRID
    to the verdict."""
    start = EDGE - offset
    if start < RELEASE + RAMP:
        raise BenchError(f"offset {offset / 1e6:g} ps puts D ahead of the reset release")
    vdd = setting.vdd
    step = setting.largest if largest is None else largest
    levels = {
        "VDD": f"{vdd:g}",
        "RESET_N": pwl([(0, 0), (RELEASE, 0), (RELEASE + RAMP, vdd)]),
        "CLK": pwl([(0, 0), (EDGE, 0), (EDGE + RAMP, vdd)]),
        "D": pwl([(0, 0), (start, 0), (start + RAMP, vdd)]),
    }
    lines = wiring(stage.cell, ports, levels, 0)
    master, master_n = (node(ports, net, 0) for net in (stage.master, stage.master_n))
    output = node(ports, stage.output, 0)
    late, half = EDGE + verdict, EDGE + verdict // 2
    measures = [
        f".meas tran out find v({output}) at={seconds(late)}",
        f".meas tran late_m find v({master}) at={seconds(late)}",
        f".meas tran late_n find v({master_n}) at={seconds(late)}",
        f".meas tran half_m find v({master}) at={seconds(half)}",
        f".meas tran half_n find v({master_n}) at={seconds(half)}",
        f".meas tran delay trig v(clk0) val={vdd / 2:.9g} rise=1 targ v({output}) val={SETTLED * vdd:.9g} rise=1",
    ]
    names = ["out", "late_m", "late_n", "half_m", "half_n"]
    for j in range(1, readings + 1):
        at = seconds(EDGE + j * GRID)
        measures += [f".meas tran m{j} find v({master}) at={at}", f".meas tran n{j} find v({master_n}) at={at}"]
        names += [f"m{j}", f"n{j}"]
    text = fill(DELAY_DECK, header=setting.header, netlist=setting.netlist, instance="\n".join(lines),
                measures="\n".join(measures), options=options or setting.options, step=f"{step:.9g}",
                stop=seconds(late + GRID), largest=f"{step:.9g}")
    return text, names + ["delay"]


def delay_run(setting, stage, ports, offset, folder, verdict=VERDICT, largest=None, part="bench", options=None):
    """One delay run. A run with the full VERDICT must resolve; a search run read earlier comes back
    with captured None when its master latch or its output has not reached a rail yet."""
    short = verdict < VERDICT
    count = verdict // GRID if short else READINGS
    text, names = delay_deck(setting, stage, ports, offset, verdict, largest, count, options)
    spent = []
    values = simulate(setting, stage.cell, text, folder, names, optional=["delay"], part=part, cpu=spent)
    what = f"{stage.cell} {stage.output} at {setting.corner}, D {offset / 1e6:.6f} ps ahead of CLK"
    split = values["late_m"] - values["late_n"]
    resolved = abs(split) >= LATE * setting.vdd
    between = RAIL * setting.vdd < values["out"] < (1 - RAIL) * setting.vdd
    readings = [(values[f"m{j}"], values[f"n{j}"]) for j in range(1, count + 1)]
    half = abs(values["half_m"] - values["half_n"])
    if short and (between or not resolved or (values["out"] > setting.vdd / 2) != (split > 0)):
        return Run(offset, None, None, readings, half, verdict, largest, options, spent[0])
    captured = level(values["out"], setting.vdd, what) == 1
    if not resolved:
        raise BenchError(f"{what}: the master latch is still unresolved {verdict / 1e9:g} ns after the edge")
    if captured != (split > 0):
        raise BenchError(f"{what}: the output reads {'high' if captured else 'low'} but the master latch "
                         f"resolved the other way")
    if captured and values["delay"] is None:
        raise BenchError(f"{what}: the output is high but its delay was not measured")
    return Run(offset, captured, values["delay"] if captured else None, readings, half, verdict, largest, options,
               spent[0])


# SEARCH
@dataclass
class Probe:
    """What the search needs of a run: its verdict, and the split v(master) - v(master_n) at each
    reading after the edge."""
    captured: bool
    splits: list = field(default_factory=list)


@dataclass
class Proposal:
    estimate: int                # attoseconds, where the split less the balance split crosses zero
    error: int                   # attoseconds, its likely error
    reading: int                 # index of the reading that proposed it
    pair: tuple = ()             # offsets of the two runs


def zeros(first, a, second, b, balance_split, band):
    """Zeros of the line through two probes at their latest common readings with both splits within
    band of balance_split, up to three consecutive ones, latest first."""
    found = []
    for j in reversed(range(min(len(a.splits), len(b.splits)))):
        low, high = a.splits[j] - balance_split, b.splits[j] - balance_split
        if abs(low) < band and abs(high) < band and high - low >= LEAST_SPLIT:
            found.append((j, first + (-low * (second - first) / (high - low))))
            if len(found) == 3:
                break
        elif found:
            break
    return found


def extrapolate(found):
    """Balance estimate and its likely error from consecutive zeros, latest first. The split of the
    balanced latch approaches the DC balance split as the latch settles, so the zero moves towards
    balance by about the same ratio from one reading to the next; with three zeros whose moves
    shrink by a ratio under RATIO, the estimate is their limit (Aitken's), else the latest zero.
    The error is the larger of the last move and the step to the limit."""
    latest = found[0][1]
    if len(found) < 2:
        return latest, None
    move = latest - found[1][1]
    estimate = latest
    if len(found) == 3 and found[1][1] != found[2][1]:
        ratio = move / (found[1][1] - found[2][1])
        if 0 < ratio < RATIO:
            estimate = latest + move * ratio / (1 - ratio)
    return estimate, max(abs(move), abs(estimate - latest))


def propose(probes, balance_split, bands=None):
    """The next balance estimate from the splits of the probes, (offset, probe) pairs, from the pair
    whose common reading within the first band that any pair reaches is latest, then the pair whose
    zero lies nearer to both. A wider band takes only pairs on either side of balance. None when no
    pair has such a reading with a split that rises with the offset."""
    chosen = sorted(probes, key=lambda item: item[0])
    for index, band in enumerate(BANDS if bands is None else bands):
        best, key = None, None
        for (first, a), (second, b) in combinations(chosen, 2):
            if first == second or (index and (a.captured or not b.captured)):
                continue
            found = zeros(first, a, second, b, balance_split, band)
            if not found:
                continue
            estimate, error = extrapolate(found)
            spread = max(abs(first - estimate), abs(second - estimate))
            error = max(spread if error is None else error, ERROR_FLOOR * spread, 1)
            rank = (found[0][0], -spread)
            if key is None or rank > key:
                best, key = Proposal(round(estimate), round(error), found[0][0], (first, second)), rank
        if best is not None:
            return best
    return None


def place(proposal, low, high, safety=None, least=1):
    """Offset of the next run from a proposal, SAFETY errors (and at least least attoseconds) past its
    zero on the side that replaces the bracket end farther from the zero; None when the zero or that
    run falls outside the bracket or the run would not halve it on the verdict expected."""
    if proposal is None or not low < proposal.estimate < high:
        return None
    past = max(1, least, round((SAFETY if safety is None else safety) * proposal.error))
    if proposal.estimate - low > high - proposal.estimate:
        offset, width = proposal.estimate - past, high - (proposal.estimate - past)
    else:
        offset, width = proposal.estimate + past, proposal.estimate + past - low
    if not low < offset < high or 2 * width > high - low:
        return None
    return offset


def search(probe, bracket=BRACKET, target=TARGET, rounds=STEPS, balance_split=None, known=None, log=None,
           prefix="round"):
    """Final (missed, captured) bracket of the offset in attoseconds. probe(offset, label, estimate,
    width) runs the stage and returns an object with .captured and .splits; estimate is the balance
    that the step expects, or None, and width that of the bracket before the step (None for an end).
    Both ends are run first (or taken from known, a dict by offset) and must differ. With a
    balance_split, the splits propose each next offset; a bisection is taken instead whenever the
    proposal falls outside the bracket, no two runs have splits clear of the rails at a common
    reading, the run would not halve the bracket on the verdict expected, or the last MISSES
    proposals ended the other way and so did not halve it. log, a list, receives (label, offset,
    kind, captured) of each run."""
    results = dict(known or {})
    low, high = bracket
    for offset, label in ((low, "low"), (high, "high")):
        if offset not in results:
            results[offset] = probe(offset, label, None, None)
            if log is not None:
                log.append((label, offset, "end", results[offset].captured))
    ends = results[low].captured, results[high].captured
    if ends != (False, True):
        raise BenchError(f"the bracket {low / 1e6:g} to {high / 1e6:g} ps does not change verdict "
                         f"(captured at its low end: {ends[0]}, at its high end: {ends[1]})")
    forced, missed, count = False, 0, 0
    while high - low >= target and count < rounds:
        width = high - low
        proposal = None if balance_split is None else propose(results.items(), balance_split)
        offset = None if forced else place(proposal, low, high, least=round(PAST_FLOOR * target))
        kind = "bisection" if offset is None else "proposal"
        if offset is None:
            offset = (low + high) // 2
        estimate = proposal.estimate if proposal is not None and low < proposal.estimate < high else None
        label = f"{prefix}{count:02d}"
        results[offset] = probe(offset, label, estimate, width)
        if log is not None:
            log.append((label, offset, kind, results[offset].captured))
        if results[offset].captured:
            high = offset
        else:
            low = offset
        missed = missed + 1 if kind == "proposal" and 2 * (high - low) > width else 0
        forced = missed >= MISSES
        count += 1
    if high - low >= target:
        raise BenchError(f"final bracket of {(high - low) / 1e3:g} fs after {count} rounds is not under "
                         f"{target / 1e3:g} fs")
    return low, high


def bisect(verdict, bracket=BRACKET, target=TARGET, rounds=ROUNDS):
    """Final (missed, captured) bracket of the offset in attoseconds by bisection alone. verdict(offset,
    label) is True when the stage captures; both ends are simulated first and must differ."""
    return search(lambda offset, label, estimate, width: Probe(verdict(offset, label)), bracket, target, rounds)


# FITS
@dataclass
class Window:
    tau: float                   # s
    a: float                     # s, for delta in seconds
    residual: float              # s, RMS of the fit
    points: int


def finite(values, what):
    values = numpy.asarray(values, dtype=float)
    if values.size and not numpy.all(numpy.isfinite(values)):
        raise BenchError(f"{what} holds a value that is not a number")
    return values


def fit_window(deltas, delays, name="window"):
    """delay = a - tau ln(delta) by least squares, delta and delay in seconds."""
    if len(deltas) != len(delays):
        raise BenchError(f"{name}: {len(deltas)} offsets against {len(delays)} delays")
    if len(deltas) < LEAST_POINTS:
        raise BenchError(f"{name}: {len(deltas)} points, fewer than {LEAST_POINTS}")
    x = numpy.log(finite(deltas, name))
    y = finite(delays, name)
    slope, intercept = numpy.polyfit(x, y, 1)
    if slope >= 0:
        raise BenchError(f"{name}: the delay does not fall as the offset from balance grows")
    residual = math.sqrt(numpy.mean((y - (intercept + slope * x)) ** 2))
    return Window(-float(slope), float(intercept), residual, len(deltas))


def falling(deltas, delays, name="delay"):
    """Every delay shorter than the one before it, in order of offset."""
    order = sorted(zip(deltas, delays))
    for (first, before), (second, after) in zip(order, order[1:]):
        if after >= before:
            raise BenchError(f"{name} at {second * 1e15:g} fs is not shorter than at {first * 1e15:g} fs")


def agreement(tau_a, tau_b):
    return abs(tau_a - tau_b) / min(tau_a, tau_b) * 100


def fit_growth(times, deviations, sign, bounds=GROWTH_RANGE, name="growth"):
    """tau and its RMS residual in seconds from ln|deviation| against time, over the samples
    whose deviation lies within bounds."""
    times, deviations = finite(times, name), finite(deviations, name)
    low, high = bounds
    chosen = [k for k, value in enumerate(deviations) if low <= abs(value) <= high]
    if len(chosen) < LEAST_POINTS:
        raise BenchError(f"{name}: {len(chosen)} samples from {low * 1e3:g} to {high * 1e3:g} mV, "
                         f"fewer than {LEAST_POINTS}")
    if chosen != list(range(chosen[0], chosen[-1] + 1)):
        raise BenchError(f"{name}: the deviation leaves {low * 1e3:g} to {high * 1e3:g} mV and comes back")
    if any(deviations[k] * sign <= 0 for k in chosen):
        raise BenchError(f"{name}: the deviation grows away from the side it was started on")
    x, y = times[chosen], numpy.log(numpy.abs(deviations[chosen]))
    slope, intercept = numpy.polyfit(x, y, 1)
    if slope <= 0:
        raise BenchError(f"{name}: the deviation does not grow")
    residual = math.sqrt(numpy.mean((y - (intercept + slope * x)) ** 2)) / slope
    return 1 / float(slope), float(residual), len(chosen)


def deviation(growth, windows):
    return max(abs(growth - window) / window * 100 for window in windows)


def anchor(deltas, delays, tau):
    """The line delay = a - tau ln(delta) with a given tau, anchored at the points given: a is the mean
    of delay + tau ln(delta), and the residual the RMS of the points about that line."""
    if len(deltas) != len(delays) or len(deltas) < LEAST_POINTS:
        raise BenchError(f"anchor: {len(deltas)} offsets against {len(delays)} delays")
    x, y = numpy.log(finite(deltas, "anchor")), finite(delays, "anchor")
    a = float(numpy.mean(y + tau * x))
    return Window(tau, a, math.sqrt(numpy.mean((y - (a - tau * x)) ** 2)), len(deltas))


def mtbf(window, nominal, setup=0.0, f_clock=F_CLOCK, f_data=F_DATA):
    """log10 of the failure window and of the MTBF in seconds, for a resolution time of one
    clock period less the nominal delay and the setup."""
    resolution = 1 / f_clock - nominal - setup
    if resolution <= 0:
        raise BenchError(f"no resolution time is left at {f_clock:g} Hz")
    log_window = math.log10(2) + (window.a - resolution) / window.tau / math.log(10)
    return resolution, log_window, -(math.log10(f_clock) + math.log10(f_data) + log_window)


# BALANCE
def plateau(low, high):
    """Index and mean (master, master_n) of the last reading at which both ends of the final
    bracket still agree within AGREE, counting from the edge."""
    last = None
    for j, ((m_low, n_low), (m_high, n_high)) in enumerate(zip(low.readings, high.readings)):
        if abs((m_high - n_high) - (m_low - n_low)) > AGREE:
            break
        last = j
    if last is None:
        raise BenchError("the ends of the final bracket disagree on the master latch at the first reading")
    (m_low, n_low), (m_high, n_high) = low.readings[last], high.readings[last]
    return last, ((m_low + m_high) / 2, (n_low + n_high) / 2)


def divergence(low, high):
    """tau at which the master latches of the two ends of the final bracket part, with its
    residual and point count, from the readings after the edge."""
    times = [(j + 1) * GRID * 1e-18 for j in range(len(low.readings))]
    apart = [(m_high - n_high) - (m_low - n_low)
             for (m_low, n_low), (m_high, n_high) in zip(low.readings, high.readings)]
    return fit_growth(times, apart, 1, DIVERGENCE_RANGE, "parting of the final bracket ends")


def held(setting, stage, ports, instances):
    """Source and instance lines of instances whose CLK, D and RESET_N are high."""
    lines = []
    for instance in instances:
        # Tie the inputs to the supply. With a source of its own, D stopped ngspice at the first
        # time point at the slow and fast corners, on the leakage current of the D switch.
        lines += wiring(stage.cell, ports, {"VDD": f"{setting.vdd:g}"}, instance, tied=("D", "CLK", "RESET_N"))
    return lines


def held_deck(setting, lines, start, measures, analysis):
    return fill(GROWTH_DECK, header=setting.header, netlist=setting.netlist, instances="\n".join(lines),
                start="\n".join(start), measures="\n".join(measures), options=setting.options, analysis=analysis)


def balance(setting, stage, ports, nets, folder):
    """Voltage of every net at the held master latch's unstable operating point: the one master
    voltage between the rails at which a source forcing the master node carries no current."""
    vdd = setting.vdd
    lines = held(setting, stage, ports, [0]) + [f"vforce {node(ports, stage.master, 0)} 0 {vdd / 2:.9g}"]
    measures = [f".meas dc s{k} find v({node(ports, net, 0)}) when i(vforce)=0 cross=1"
                for k, net in enumerate(nets)]
    measures.append(".meas dc again when i(vforce)=0 cross=2")
    analysis = f".dc vforce {RAIL * vdd:.9g} {(1 - RAIL) * vdd:.9g} {SWEEP:.9g}"
    names = [f"s{k}" for k in range(len(nets))]
    values = simulate(setting, stage.cell, held_deck(setting, lines, [], measures, analysis), folder,
                      names + ["again"], optional=["again"])
    if values["again"] is not None:
        raise BenchError(f"{stage.cell} at {setting.corner}: the held master latch has more than one "
                         f"balance between {RAIL:.0%} and {1 - RAIL:.0%} of VDD")
    return {net: values[name] for net, name in zip(nets, names)}


def growth(setting, stage, ports, state, tau_near, folder):
    """tau from two instances started SPLIT either way from the balance state. Every net is set
    by .ic, because the second stage of the synchroniser holds a latch of its own, and with only
    the master latch set the operating point failed at the fast corner."""
    step = tau_near / GROWTH_STEPS
    count = GROWTH_STEPS * GROWTH_SPAN + 1
    start = {}
    for instance, sign in ((0, 1), (1, -1)):
        split = {stage.master: sign * SPLIT / 2, stage.master_n: -sign * SPLIT / 2}
        start[instance] = [f".ic v({node(ports, net, instance)})={value + split.get(net, 0.0):.9g}"
                           for net, value in state.items()]
    measures, names = [], []
    for instance in start:
        for j in range(count):
            for label, net in (("m", stage.master), ("n", stage.master_n)):
                measures.append(f".meas tran {label}{instance}_{j} find v({node(ports, net, instance)}) "
                                f"at={j * step:.9g}")
                names.append(f"{label}{instance}_{j}")
    stop = (count - 1) * step + setting.largest
    analysis = f".tran {setting.largest:.9g} {stop:.9g} 0 {setting.largest:.9g}"
    text = held_deck(setting, held(setting, stage, ports, start), [line for group in start.values() for line in group],
                     measures, analysis)
    values = simulate(setting, stage.cell, text, folder, names)
    times = [j * step for j in range(count)]
    sides = []
    middle = state[stage.master] - state[stage.master_n]
    for instance, sign in ((0, 1), (1, -1)):
        trace = [values[f"m{instance}_{j}"] - values[f"n{instance}_{j}"] - middle for j in range(count)]
        tau, residual, points = fit_growth(times, trace, sign,
                                           name=f"{stage.cell} growth split {sign * SPLIT * 1e3:+g} mV")
        sides.append({"split_mv": sign * SPLIT * 1e3, "tau_ps": tau * 1e12, "residual_ps": residual * 1e12,
                      "points": points})
    return sum(side["tau_ps"] for side in sides) / len(sides) / 1e12, sides


# MEASUREMENT
def resolved_at(run, vdd):
    """Attoseconds after EDGE from which the master latch of a run stays resolved past LATE through its
    last reading, or None."""
    at = None
    for j in range(len(run.readings) - 1, -1, -1):
        if abs(run.splits[j]) < LATE * vdd:
            break
        at = (j + 1) * GRID
    return at


def run_growth(run, balance_split):
    """Growth tau in seconds of one run's master split, from its own readings, or None."""
    times = [(j + 1) * GRID * 1e-18 for j in range(len(run.readings))]
    try:
        found, _, _ = fit_growth(times, [split - balance_split for split in run.splits], 1 if run.captured else -1,
                                 RESOLUTION_RANGE, "resolution")
    except BenchError:
        return None
    return found


def solver_name(run):
    """Which of the search's solvers a run took."""
    return {LOOSE_OPTIONS: "loose", MEDIUM_OPTIONS: "medium"}.get(run.options,
                                                                  "exact" if run.largest is None else "coarse")


def cheaper(distance):
    """Largest step and options of a search run at a distance from the estimated balance (None for
    the setting's own)."""
    if distance >= LOOSE:
        return COARSE_LARGEST, LOOSE_OPTIONS
    if distance >= MEDIUM:
        return COARSE_LARGEST, MEDIUM_OPTIONS
    if distance >= COARSE:
        return COARSE_LARGEST, None
    return None, None


def plan(runs, offset, estimate, vdd, balance_split, width=None):
    """Verdict time (attoseconds after EDGE), largest step and options (None for the setting's) of a
    search run at offset, from the resolved runs so far and the balance estimate; without an
    estimate, a bisection of a bracket of width is taken to lie a quarter of it from balance."""
    settled = [RAMP // 2 + round(run.delay * 1e18) for run in runs.values() if run.captured and run.delay]
    floor = max(SHORTEST, round(OUTPUT_FACTOR * min(settled))) if settled else FIRST_VERDICT
    floor = -(-floor // GRID) * GRID
    if estimate is None and width is None:
        return (floor,) + cheaper(LOOSE)
    if estimate is None:
        estimate = offset - width // 4
    distance = max(abs(offset - estimate), 1)
    side = offset > estimate
    best = None
    for run in runs.values():
        apart = abs(run.offset - estimate)
        at = resolved_at(run, vdd)
        if run.captured is None or apart < 1 or at is None:
            continue
        rank = (run.captured != side, apart)
        if best is None or rank < best[0]:
            best = (rank, run, apart, at)
    if best is None:
        return (floor if distance >= LOOSE else VERDICT,) + cheaper(distance)
    (other, _), run, apart, at = best
    tau = run_growth(run, balance_split) or TAU_GUESS
    taus = MARGIN + (OTHER_SIDE if other else 0)
    verdict = at + round(tau * 1e18 * (math.log(apart / distance) + taus))
    verdict = max(floor, -(-verdict // GRID) * GRID)
    return (VERDICT, None, None) if verdict >= VERDICT else (verdict,) + cheaper(distance)


def measure(setting, stage, setup=0.0, study=False):
    """Every figure of one stage at one corner; with study, the third window as well."""
    ports, nets = ports_of(setting, stage)
    folder = setting.folder / stage.cell
    state = balance(setting, stage, ports, nets, folder / "balance")
    if state[stage.output] >= SETTLED * setting.vdd:
        raise BenchError(f"{stage.cell} at {setting.corner}: {stage.output} sits at {state[stage.output]:.3f} V "
                         f"at balance, at or above the {SETTLED:.0%} at which its delay is read")
    balance_split = state[stage.master] - state[stage.master_n]
    runs, log, again = {}, [], []
    part = "bench"

    def probe(offset, label, estimate, width):
        verdict, largest, options = plan(runs, offset, estimate, setting.vdd, balance_split, width)
        return attempt(offset, label, verdict, largest, options)

    def attempt(offset, label, verdict, largest, options):
        """A search run, read again at twice its verdict time while it is undecided."""
        run = delay_run(setting, stage, ports, offset, folder / "search" / label, verdict, largest, part, options)
        while run.captured is None:
            verdict = min(2 * verdict, VERDICT)
            if part == "bench":
                again.append(label)
            run = delay_run(setting, stage, ports, offset, folder / "search" / f"{label}_{verdict // GRID}",
                            verdict, largest, part, options)
        runs[offset] = run
        return run

    low, high = search(probe, balance_split=balance_split, log=log)
    narrowed = None
    if study:
        part = "study"
        try:
            low, high = search(probe, (low, high), STUDY_TARGET, balance_split=balance_split, known=runs, log=log,
                               prefix="narrow")
            narrowed = True
        except BenchError as error:
            narrowed = str(error)
        part = "bench"
    for end in (low, high):
        if not runs[end].exact:
            again.append(f"exact {end}")
            captured = runs[end].captured
            verdict, _, _ = plan(runs, end, (low + high) // 2, setting.vdd, balance_split)
            run = attempt(end, f"exact{'low' if end == low else 'high'}", verdict, None, None)
            if run.captured != captured:
                raise BenchError(f"{stage.cell} at {setting.corner}: the ends of the final bracket resolve the same "
                                 "way once run with the samples' step")
            runs[end] = run
    middle = (low + high) // 2
    for run in (runs[low], runs[high]):
        if run.verdict == VERDICT and run.half < LATE * setting.vdd:
            raise BenchError(f"{stage.cell} at {setting.corner}: an end of the final bracket is unresolved "
                             f"{VERDICT / 2e9:g} ns after the edge, so the verdict time is too short")

    deltas = sorted({delta for window in WINDOWS.values() for delta in window})
    jobs = {f"{delta:g}fs": (middle + round(delta * 1000), VERDICT, None, "bench") for delta in deltas}
    jobs["nominal"] = (middle + NOMINAL, NOMINAL_VERDICT, COARSE_LARGEST, "bench")
    if study:
        jobs |= {f"{delta:g}fs": (middle + round(delta * 1000), VERDICT, None, "study")
                 for delta in STUDY if f"{delta:g}fs" not in jobs}
    with ThreadPoolExecutor(max_workers=processes()) as pool:
        futures = {label: pool.submit(delay_run, setting, stage, ports, offset, folder / "samples" / label, verdict,
                                      largest, kind)
                   for label, (offset, verdict, largest, kind) in jobs.items()}
        samples = {label: future.result() for label, future in futures.items()}
    if samples["nominal"].captured is None:
        samples["nominal"] = delay_run(setting, stage, ports, middle + NOMINAL, folder / "samples" / "nominal_full")
    for label, run in samples.items():
        if not run.captured:
            raise BenchError(f"{stage.cell} at {setting.corner}: the sample {label} from balance is not captured")
    delay = {delta: samples[f"{delta:g}fs"].delay for delta in deltas}
    falling([delta * 1e-15 for delta in deltas], [delay[delta] for delta in deltas], f"{stage.cell} delay")

    windows = {name: fit_window([delta * 1e-15 for delta in chosen], [delay[delta] for delta in chosen],
                                f"{stage.cell} window {name}") for name, chosen in WINDOWS.items()}
    near = windows[next(iter(WINDOWS))]
    reading, guess = plateau(runs[low], runs[high])
    parting = divergence(runs[low], runs[high])
    tau_growth, sides = growth(setting, stage, ports, state, near.tau, folder / "growth")
    nominal = samples["nominal"].delay
    first = WINDOWS[next(iter(WINDOWS))]
    anchored = anchor([delta * 1e-15 for delta in first], [delay[delta] for delta in first], tau_growth)
    resolution, log_window, log_mtbf = mtbf(anchored, nominal, setup)

    result = {
        "cell": stage.cell,
        "corner": setting.corner,
        "output": stage.output,
        "options": setting.options,
        "largest_ps": setting.largest * 1e12,
        "balance_offset_ps": middle / 1e6,
        "bracket_as": [low, high],
        "bracket_fs": (high - low) / 1e3,
        "windows": {name: {"tau_ps": window.tau * 1e12, "a_ps": window.a * 1e12,
                           "residual_ps": window.residual * 1e12, "points": window.points,
                           "deltas_fs": list(WINDOWS[name]),
                           "delays_ps": [delay[delta] * 1e12 for delta in WINDOWS[name]]}
                    for name, window in windows.items()},
        "agreement_pct": agreement(*(window.tau for window in windows.values())),
        "plateau": {"after_edge_ps": (reading + 1) * GRID / 1e6, "master_v": guess[0], "master_n_v": guess[1]},
        "balance": {"master_v": state[stage.master], "master_n_v": state[stage.master_n],
                    "output_v": state[stage.output], "vdd": setting.vdd},
        "growth_tau_ps": tau_growth * 1e12,
        "growth_sides": sides,
        "growth_deviation_pct": deviation(tau_growth, [window.tau for window in windows.values()]),
        "divergence": {"tau_ps": parting[0] * 1e12, "residual_ps": parting[1] * 1e12, "points": parting[2]},
        "nominal_delay_ps": nominal * 1e12,
        "mtbf": {"a_ps": anchored.a * 1e12, "tau_ps": anchored.tau * 1e12,
                 "anchor_residual_ps": anchored.residual * 1e12, "anchor_points": anchored.points,
                 "setup_ps": setup * 1e12,
                 "f_clock_hz": F_CLOCK, "f_data_hz": F_DATA, "resolution_ns": resolution * 1e9,
                 "log10_window_s": log_window, "log10_mtbf_s": log_mtbf},
        "search": [{"label": label, "offset_as": offset, "kind": kind, "captured": captured,
                    "verdict_ns": runs[offset].verdict / 1e9 if offset in runs else None,
                    "largest_ps": (runs[offset].largest or setting.largest) * 1e12 if offset in runs else None,
                    "solver": solver_name(runs[offset]) if offset in runs else None}
                   for label, offset, kind, captured in log],
        "search_again": len(again),
        "runs": setting.cells[stage.cell]["runs"],
        "cpu_s": setting.cells[stage.cell]["cpu_s"],
        "sample_cpu_s": float(numpy.mean([samples[f"{delta:g}fs"].cpu for delta in deltas])),
    }
    if study:
        result["study"] = study_fit(samples, low, high, narrowed)
        counts = setting.study.get(stage.cell, {"runs": 0, "cpu_s": 0.0})
        result["study"] |= {"runs": counts["runs"], "cpu_s": counts["cpu_s"]}
    return result


def study_fit(samples, low, high, narrowed):
    """The third window from both ends of the final bracket; it gates nothing, so a failure is recorded."""
    found = {"deltas_fs": list(STUDY), "bracket_fs": (high - low) / 1e3, "narrowed": narrowed is True}
    if narrowed is not True:
        found["error"] = narrowed
        return found
    offsets = {delta: samples[f"{delta:g}fs"].offset for delta in STUDY}
    delays = [samples[f"{delta:g}fs"].delay for delta in STUDY]
    found["delays_ps"] = [delay * 1e12 for delay in delays]
    for name, end in (("from_low", low), ("from_high", high)):
        deltas = [(offsets[delta] - end) * 1e-18 for delta in STUDY]
        try:
            falling(deltas, delays, f"study delay {name.replace('_', ' ')}")
            window = fit_window(deltas, delays, f"study window {name.replace('_', ' ')}")
            found[name] = {"tau_ps": window.tau * 1e12, "a_ps": window.a * 1e12,
                           "residual_ps": window.residual * 1e12, "points": window.points,
                           "deltas_fs": [delta * 1e15 for delta in deltas]}
        except BenchError as error:
            found[name] = {"error": str(error), "deltas_fs": [delta * 1e15 for delta in deltas]}
    return found


def figures(result):
    windows = result["windows"]
    return {
        "agreement_pct": result["agreement_pct"],
        "tau_1_10fs_ps": windows["1_10fs"]["tau_ps"],
        "tau_10_100fs_ps": windows["10_100fs"]["tau_ps"],
        "residual_1_10fs_ps": windows["1_10fs"]["residual_ps"],
        "residual_10_100fs_ps": windows["10_100fs"]["residual_ps"],
        "growth_tau_ps": result["growth_tau_ps"],
        "growth_deviation_pct": result["growth_deviation_pct"],
        "balance_offset_ps": result["balance_offset_ps"],
        "bracket_fs": result["bracket_fs"],
    }


# SETTINGS
def from_signoff():
    return Setting(*signoff_environment())


def own(corner, paths, folder):
    folder = Path(folder) / corner.name
    return Setting(corner.name, corner.vdd, spice.conditions(corner), joined(paths, folder).resolve(), folder)


# REPORT
def _search_counts(record):
    kinds = [step["kind"] for step in record["search"] if not step["label"].startswith("narrow")]
    return f"{kinds.count('proposal')} / {kinds.count('bisection')}"


def _solvers(record):
    steps = [step["solver"] for step in record["search"] if not step["label"].startswith("narrow")]
    return " / ".join(str(steps.count(name)) for name in ("loose", "medium", "coarse", "exact"))


ROWS = (
    ("balance offset, ps", lambda r: f"{r['balance_offset_ps']:.6f}"),
    ("final bracket, fs", lambda r: f"{r['bracket_fs']:.3f}"),
    ("tau 1 to 10 fs, ps", lambda r: f"{r['windows']['1_10fs']['tau_ps']:.2f}"),
    ("residual 1 to 10 fs, ps", lambda r: f"{r['windows']['1_10fs']['residual_ps']:.3f}"),
    ("points 1 to 10 fs", lambda r: f"{r['windows']['1_10fs']['points']}"),
    ("tau 10 to 100 fs, ps", lambda r: f"{r['windows']['10_100fs']['tau_ps']:.2f}"),
    ("residual 10 to 100 fs, ps", lambda r: f"{r['windows']['10_100fs']['residual_ps']:.3f}"),
    ("points 10 to 100 fs", lambda r: f"{r['windows']['10_100fs']['points']}"),
    ("agreement_pct", lambda r: f"{r['agreement_pct']:.2f}"),
    ("growth tau, ps", lambda r: f"{r['growth_tau_ps']:.2f}"),
    ("growth tau of each side, ps", lambda r: " / ".join(f"{side['tau_ps']:.2f}" for side in r["growth_sides"])),
    ("growth_deviation_pct", lambda r: f"{r['growth_deviation_pct']:.2f}"),
    ("tau of the parting bracket ends, ps", lambda r: f"{r['divergence']['tau_ps']:.2f}"),
    ("plateau master / master_n, V", lambda r: f"{r['plateau']['master_v']:.4f} / {r['plateau']['master_n_v']:.4f}"),
    ("plateau read after the edge, ps", lambda r: f"{r['plateau']['after_edge_ps']:.0f}"),
    ("balance master / master_n, V", lambda r: f"{r['balance']['master_v']:.4f} / {r['balance']['master_n_v']:.4f}"),
    ("stage output at balance, % of VDD", lambda r: f"{100 * r['balance']['output_v'] / r['balance']['vdd']:.1f}"),
    ("nominal delay, ps", lambda r: f"{r['nominal_delay_ps']:.1f}"),
    ("MTBF tau (the growth tau), ps", lambda r: f"{r['mtbf']['tau_ps']:.2f}"),
    ("a at the 1 to 10 fs points, ps", lambda r: f"{r['mtbf']['a_ps']:.1f}"),
    ("RMS of those points about it, ps", lambda r: f"{r['mtbf']['anchor_residual_ps']:.1f}"),
    ("resolution time, ns", lambda r: f"{r['mtbf']['resolution_ns']:.3f}"),
    ("log10 window, s", lambda r: f"{r['mtbf']['log10_window_s']:.1f}"),
    ("log10 MTBF, s", lambda r: f"{r['mtbf']['log10_mtbf_s']:.1f}"),
    ("search runs", lambda r: f"{sum(1 for step in r['search'] if not step['label'].startswith('narrow'))}"),
    ("search proposals / bisections", _search_counts),
    ("search runs loose / medium / coarse / with the samples' solver", _solvers),
    ("search runs read again", lambda r: f"{r['search_again']}"),
    ("ngspice runs", lambda r: f"{r['runs']}"),
    ("CPU, s", lambda r: f"{r['cpu_s']:.1f}"),
)
TYPICAL = "typ_3p30V_25C"
GROWTH_LIMIT = 10                # %, growth tau against each window tau at TYPICAL
# Figures of qu_hv_sync2_1 before the cheaper balance search, 43 full-length runs a corner, from
# reports/tau.md of `python -m quiet_canary.bench.tau extracted build` at 08ecc43
BEFORE_COMMAND = "python -m quiet_canary.bench.tau extracted build"
BEFORE_COMMIT = "08ecc43"
BEFORE = {
    "typ_3p30V_25C": {"runs": 43, "cpu_s": 672.7, "tau_1_10fs_ps": 60.95, "tau_10_100fs_ps": 56.53,
                      "agreement_pct": 7.83, "balance_offset_ps": -172.659072, "bracket_fs": 0.060},
    "slow_3p00V_125C": {"runs": 43, "cpu_s": 686.6, "tau_1_10fs_ps": 91.67, "tau_10_100fs_ps": 84.88,
                        "agreement_pct": 8.01, "balance_offset_ps": -251.254710, "bracket_fs": 0.060},
    "fast_3p60V_m40C": {"runs": 43, "cpu_s": 697.8, "tau_1_10fs_ps": 45.27, "tau_10_100fs_ps": 42.99,
                        "agreement_pct": 5.31, "balance_offset_ps": -127.255592, "bracket_fs": 0.060},
}
MOVED = 1                        # %, the change of a window tau beyond which the report gives its cause


def method(setup):
    """The paragraphs of the report that describe the bench."""
    low, high = GROWTH_RANGE
    return [
        "We measure the resolution time constant of the first stage of qu_hv_sync2_1, and of qu_hv_dfrbp_1 "
        "used as a first stage for comparison. The cell starts from reset with D and CLK low. D rises a set "
        f"offset ahead of CLK, both with {RAMP / 1e6:g} ps ramps, and the stage output is read once the "
        "master latch has resolved.",
        "",
        "The balance offset is found to a final bracket under "
        f"{TARGET / 1e3:g} fs, and the balance is the middle of that bracket. The bracket is defined by "
        f"outcome: it starts at {BRACKET[0] / 1e6:g} and {BRACKET[1] / 1e6:g} ps, whose runs must resolve "
        "opposite ways, and every run replaces the end that resolved its way. The split of the master latch, "
        f"v(master) - v(master_n) read every {GRID / 1e6:g} ps after the edge, only proposes the next offset. "
        "It is measured from its value at the held latch's DC balance point (below), which is not zero when "
        "the two gates of the latch loop differ. A proposal is the zero of that measured split on the line "
        "through two runs, at their latest common reading where both lie within "
        f"{BANDS[0]:g} V of the balance split ({BANDS[1]:g} V for a pair on either side of "
        "balance while the latch is still closing). The split of the balanced latch itself settles towards "
        "the DC value only as the latch settles, so the zero moves towards balance from one reading to the "
        "next by a steady ratio; from three readings the proposal is the limit of those zeros (Aitken's), "
        "and its error the larger of its last move and the step to the limit. The next run goes "
        f"{SAFETY:g} of that error past the proposal, and at least {PAST_FLOOR:g} of the target width, on the "
        "side that replaces the bracket end farther from it. A "
        "bisection step is taken instead whenever the proposal or that run falls outside the bracket, the "
        "run would not halve the bracket on the verdict expected, no two runs have splits clear of the rails "
        f"at a common reading, or the last {MISSES} proposals resolved the unexpected way.",
        "",
        "A search run stops early: its verdict is read once its master latch has resolved past "
        f"{LATE:.0%} of VDD and its output sits at a rail, at a time planned from the nearest resolved run "
        "(its resolution time, moved by its growth tau times ln of the ratio of the two distances from the "
        f"estimated balance, plus {MARGIN} growth taus), and no earlier than {OUTPUT_FACTOR:g} times the "
        "earliest that a captured run's output settled. A run read too early is run again at twice the time, "
        "up to the full verdict. A run cut short ends exactly as a longer one would up to its end, since the "
        "sources, options and step are the same. Runs far from the estimated balance also take a cheaper "
        f"solver: from {COARSE / 1e3:g} fs a largest step of {COARSE_LARGEST * 1e12:g} ps, from "
        f"{MEDIUM / 1e3:g} fs reltol = 1e-5 as well (medium), and from {LOOSE / 1e6:g} ps "
        f"`.option {LOOSE_OPTIONS}` with that step (loose). Their balance lies elsewhere by far less than "
        "their distance from it (below). Both ends of the final bracket are always runs with the samples' "
        "solver; an end found with a cheaper one is run again with it, and must resolve the same way.",
        "",
        "The clock-to-output delay is sampled on the captured side, at 1 to 100 fs from balance, one run a "
        f"sample with the full transient: the output is read {VERDICT / 1e9:g} ns after the clock edge, and "
        f"must have resolved the master latch {VERDICT / 2e9:g} ns after it. The tau of a window is minus the "
        "least-squares slope of delay against ln(delta) over its samples, and the residual is the RMS of "
        "the fit. The delay is read from CLK at 50% to the stage output at "
        f"{SETTLED:.0%} (q1 of qu_hv_sync2_1, Q of qu_hv_dfrbp_1). That is the node that the second stage "
        "samples, so its delay is the resolution time that counts for a failure. It is read at "
        f"{SETTLED:.0%} and not at 50%, because the output sits above 50% while the latch balances.",
        "",
        "The growth run fits no delays. CLK, D and RESET_N are held high, and the master latch is started "
        f"by .ic {SPLIT * 1e3:g} mV either way of its balance (half on each storage node). The growth tau is "
        "the mean over both sides of 1/slope of ln|deviation| against time, where the deviation is "
        f"v(master) - v(master_n) less its balance value, fitted from {low * 1e3:g} to {high * 1e3:g} mV.",
        "",
        "The balance is the unstable operating point of the held latch. A DC sweep of a source that forces "
        f"the master node, from {RAIL:.0%} to {1 - RAIL:.0%} of VDD in {SWEEP * 1e3:g} mV steps, finds the "
        "one voltage at which the source carries no current, and master_n is read there. It runs first, "
        "since the search measures the split from it. The plateau of the delay runs (both ends of the final "
        f"bracket, at the last reading where they agree within {AGREE * 1e3:g} mV) is listed for comparison "
        "only. At that time the latch is still settling along its stable direction, tens of millivolts away "
        "from balance, and a nodeset there led ngspice to a stored state of qu_hv_sync2_1.",
        "",
        "As a check inside the delay runs, the difference between the master latches of the two ends of the "
        f"final bracket (read every {GRID / 1e6:g} ps) is fitted the same way from "
        f"{DIVERGENCE_RANGE[0] * 1e3:g} to {DIVERGENCE_RANGE[1] * 1e3:g} mV. It shows how fast the latch "
        "regenerates on the path that the delay samples take, without the delay on to the output.",
        "",
        "The table also gives the stage output at balance. An output that hangs near balance drifts up "
        "towards that level, so a read below it would end before the latch has resolved and cut the "
        f"longest delays short. The read at {SETTLED:.0%} lies above it at every corner.",
        "",
        "The failure window for an available resolution time t is 2 exp((a - t) / tau) with delta in seconds. "
        "Its tau is the growth tau, because a synchroniser fails after a long resolution time, where the "
        "latch sits nearer balance than any window reaches, and the window taus fall as delta grows. Its a "
        "is anchored at the points of the 1 to 10 fs window: the mean over them of delay + tau ln(delta). "
        "A study fit never sets either. Only the captured side of balance was measured, and the window "
        f"assumes that the missed side is alike. For the MTBF, f_clk is {F_CLOCK / 1e6:g} MHz and f_data is "
        f"{F_DATA / 1e3:g} kHz, and t is one clock period less the nominal delay (data {NOMINAL / 1e6:g} ps "
        f"ahead of balance, read {NOMINAL_VERDICT / 1e9:g} ns after the edge with the "
        f"{COARSE_LARGEST * 1e12:g} ps step) and a setup of {setup * 1e12:g} ps"
        + (", since the setup is not known." if setup == 0 else "."),
    ]


def solver(records):
    options = sorted({(record["options"], record["largest_ps"]) for record in records})
    text = " and ".join(f"`.option {value}` with a largest step of {largest:g} ps" for value, largest in options)
    return [
        f"Every sample and both ends of every final bracket run with {text}. One femtosecond of offset moves "
        "the master latch by about 30 uV as it closes, far below ngspice's default tolerances. We chose the "
        "settings on qu_hv_dfrbp_1 at the typical corner, in development runs that read the delay at 50% of "
        "the output, each with a bisection of its own:",
        "",
        "- With these settings the local slope of delay against ln(delta) between neighbouring samples falls "
        "steadily through both windows, from 72.1 to 65.8 ps.",
        "- With abstol = 1e-13 the same slope scattered by up to 3 ps from one pair of samples to the next.",
        "- Halving the largest step to 0.5 ps moved each tau by 0.2% at most.",
        "- reltol = 3e-7 stopped ngspice with a time step too small on the current of the D source, and so "
        "did a first step of 0.1 ps.",
        "",
        "Each run holds one instance in its own deck, so that every sample sees the same step control as the "
        "runs of the final bracket that found its balance.",
        "",
        "The cheaper solvers of the search were measured on qu_hv_sync2_1 by the delay of runs 10 fs to 1 ps "
        "from balance. A largest step of 10 ps (and of 2 or 5 ps alike) moved the balance by 0.7 fs at the "
        f"typical corner and 1.5 fs at the slow one, so its runs stay {COARSE / 1e3:g} fs away. With that "
        "step, reltol = 1e-5 moved it by 5, 9 and under 1 fs at the typical, slow and fast corners, so those "
        f"runs stay {MEDIUM / 1e3:g} fs away, and `.option {LOOSE_OPTIONS}` by 9, 16 and 22 fs, so those "
        f"stay {LOOSE / 1e6:g} ps away. To 1 ns after the edge they cost about 5.5, 3.3 and 1.7 CPU s a "
        "run, against about 11 s for the samples' solver to 2 ns.",
    ]


def _study(record):
    study = record["study"]
    lines = ["", f"### Third window at {record['corner']}, a study", "",
             f"The bench's own run (`make tau`) narrows the final bracket of {record['cell']} at "
             f"{record['corner']} to under {STUDY_TARGET / 1e3:g} fs and samples "
             f"{', '.join(f'{delta:g}' for delta in STUDY)} fs from its middle. The window is fitted twice, "
             "with delta measured from the bracket's low end and from its high end. It gates nothing, and "
             "the signoff run leaves it out to keep the cost of CI down."]
    if not study["narrowed"]:
        return lines + ["", f"The bracket did not narrow, so there is no third window: {study['error']}"]
    fits = [study[name] for name in ("from_low", "from_high")]

    def shown(fit):
        return f"{fit['tau_ps']:.2f}" if "tau_ps" in fit else "none"

    lines += ["", "| window | tau, ps | residual, ps |", "|---|---|---|",
              f"| 0.1 to 1 fs, delta from the low end | {shown(fits[0])} | "
              f"{fits[0].get('residual_ps', float('nan')):.3f} |",
              f"| 0.1 to 1 fs, delta from the high end | {shown(fits[1])} | "
              f"{fits[1].get('residual_ps', float('nan')):.3f} |"]
    for name in ("1_10fs", "10_100fs"):
        window = record["windows"][name]
        lines.append(f"| {name.replace('_', ' to ').replace('fs', ' fs')} | {window['tau_ps']:.2f} | "
                     f"{window['residual_ps']:.3f} |")
    lines += [f"| growth | {record['growth_tau_ps']:.2f} | |", "",
              f"Final bracket {study['bracket_fs']:.3f} fs; the study took {study['runs']} more ngspice runs "
              f"and {study['cpu_s']:.1f} CPU s, beyond the bench's own.", "",
              "| delta from the middle, fs | from the low end, fs | from the high end, fs | delay, ps |",
              "|---|---|---|---|"]
    for delta, low, high, delay in zip(study["deltas_fs"], fits[0]["deltas_fs"], fits[1]["deltas_fs"],
                                       study["delays_ps"]):
        lines.append(f"| {delta:g} | {low:.4f} | {high:.4f} | {delay:.3f} |")
    for name, fit in zip(("low", "high"), fits):
        if "error" in fit:
            lines += ["", f"From the {name} end the fit stops: {fit['error']}."]
    return lines


def _against_before(chosen, corners):
    lines = ["", f"### Against the bench before its cheaper balance search", "",
             f"Figures of `{BEFORE_COMMAND}` at {BEFORE_COMMIT}, whose final brackets were "
             f"{BEFORE[TYPICAL]['bracket_fs']:.3f} fs wide.", "",
             "| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    rows = (("tau 1 to 10 fs, ps", "tau_1_10fs_ps", lambda r: r["windows"]["1_10fs"]["tau_ps"]),
            ("tau 10 to 100 fs, ps", "tau_10_100fs_ps", lambda r: r["windows"]["10_100fs"]["tau_ps"]),
            ("agreement_pct", "agreement_pct", lambda r: r["agreement_pct"]))
    moved = []
    for label, key, value in rows:
        cells = []
        for corner in corners:
            if corner not in chosen or corner not in BEFORE:
                cells.append("none")
                continue
            before, now = BEFORE[corner][key], value(chosen[corner])
            change = 100 * (now - before) / before
            cells.append(f"{before:.2f} to {now:.2f} ({change:+.1f}%)")
            if key != "agreement_pct" and abs(change) > MOVED:
                moved.append(f"{label.split(',')[0]} at {corner}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    cells, expected = [], {name: [] for name in WINDOWS}
    for corner in corners:
        if corner in chosen and corner in BEFORE:
            move = 1e3 * (chosen[corner]["balance_offset_ps"] - BEFORE[corner]["balance_offset_ps"])
            cells.append(f"{move:+.3f}")
            for name, chosen_deltas in WINDOWS.items():
                expected[name].append(f"{100 * (moved_tau(chosen_deltas, move) - 1):+.1f}%")
        else:
            cells.append("none")
            for name in WINDOWS:
                expected[name].append("none")
    lines.append("| middle of the final bracket against the old one, fs | " + " | ".join(cells) + " |")
    for name in WINDOWS:
        lines.append(f"| change of tau {name.replace('_', ' to ').replace('fs', ' fs')} from that move alone | "
                     + " | ".join(expected[name]) + " |")
    lines += ["", "The samples sit at fixed offsets from the middle of the final bracket, and balance may lie "
              "anywhere in it, so a bracket 0.06 fs wide leaves the 1 fs sample up to 3% off its delta. On a "
              "delay that falls as exactly tau ln(delta), moving every sample by a share of a femtosecond "
              "changes the fitted tau of the 1 to 10 fs window by about 0.37% per 0.01 fs and that of the 10 "
              "to 100 fs window by about 0.04%, since the move is a larger share of the smaller deltas; the "
              "rows above give that change for the move of each middle. The search ends on whichever bracket "
              "its runs give, so its middle moves against the old one by up to half of the two widths, and "
              "the window taus with it."]
    if moved:
        lines += ["", f"Beyond {MOVED:g}%: {', '.join(moved)}. Each follows the move of the bracket's middle "
                  "in the row above, by the change given for it."]
    return lines


def moved_tau(deltas_fs, move_fs):
    """Ratio of the tau fitted on a delay of exactly tau ln(delta) when every sample lies move_fs
    farther from balance, to the true tau."""
    x = numpy.log(numpy.asarray(deltas_fs, dtype=float))
    y = numpy.log(numpy.asarray(deltas_fs, dtype=float) + move_fs)
    return float(numpy.polyfit(x, y, 1)[0])


def report(records, source, setup):
    lines = [f"<!-- Generated by {GENERATOR} extracted from {source} -->", "",
             "# Resolution time constant of the synchroniser stage", ""]
    lines += method(setup) + ["", "## Solver settings", ""] + solver(records)
    corners = list(dict.fromkeys(record["corner"] for record in records))
    for cell in dict.fromkeys(record["cell"] for record in records):
        chosen = {record["corner"]: record for record in records if record["cell"] == cell}
        lines += ["", f"## {cell}", "", "| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for label, show in ROWS:
            lines.append(f"| {label} | " + " | ".join(show(chosen[corner]) if corner in chosen else "none"
                                                      for corner in corners) + " |")
        lines += ["", "| delta, fs | " + " | ".join(f"delay at {corner}, ps" for corner in corners) + " |",
                  "|---|" + "---|" * len(corners)]
        for delta in sorted({delta for window in WINDOWS.values() for delta in window}):
            row = []
            for corner in corners:
                samples = {} if corner not in chosen else {
                    value: delay for window in chosen[corner]["windows"].values()
                    for value, delay in zip(window["deltas_fs"], window["delays_ps"])}
                row.append(f"{samples[delta]:.3f}" if delta in samples else "none")
            lines.append(f"| {delta:g} | " + " | ".join(row) + " |")
        misses = [record for record in chosen.values() if record["corner"] == TYPICAL
                  and record["growth_deviation_pct"] > GROWTH_LIMIT]
        for record in misses:
            output = 100 * record["balance"]["output_v"] / record["balance"]["vdd"]
            lines += ["", f"At {TYPICAL} the growth tau of {cell} is {record['growth_deviation_pct']:.1f}% from a "
                      f"window tau, more than the {GROWTH_LIMIT:g}% within which the two methods must agree. "
                      f"Its stage output sits at {output:.0f}% of VDD at balance."]
        for record in chosen.values():
            if "study" in record:
                lines += _study(record)
        if cell == SIGNOFF_CELL:
            lines += _against_before(chosen, corners)
    lines += cost(records, corners)
    return "\n".join(lines) + "\n"


def cost(records, corners):
    """The cost section: runs and CPU of each corner, the study apart, against the bench before."""
    lines = ["", "## Cost", "",
             f"This run: `{GENERATOR} extracted BUILD` (the command of `make tau`). The study's runs are counted "
             "apart; the signoff run (`signoff ... tau`) makes the bench's runs of qu_hv_sync2_1 alone. A window "
             "sample is the same deck before and after, so its mean CPU shows how fast the machine ran.", "",
             "| corner | cell | ngspice runs | CPU s | study runs | study CPU s | mean CPU s of a window sample |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        for record in records:
            if record["corner"] != corner:
                continue
            study = record.get("study", {})
            lines.append(f"| {corner} | {record['cell']} | {record['runs']} | {record['cpu_s']:.1f} | "
                         f"{study.get('runs', 0)} | {study.get('cpu_s', 0.0):.1f} | "
                         f"{record.get('sample_cpu_s', float('nan')):.1f} |")
    lines += ["", f"Before, `{BEFORE_COMMAND}` at {BEFORE_COMMIT} made 43 full-length runs of qu_hv_sync2_1 a "
              "corner, each like a window sample. The last column counts the bench's CPU in window samples of "
              "the same run, so that a machine that ran slower or faster does not move it:", "",
              "| corner | runs before | CPU s before | CPU s a run before | runs now | CPU s now | share | "
              "share in window samples |", "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        chosen = [record for record in records if record["corner"] == corner and record["cell"] == SIGNOFF_CELL]
        if not chosen or corner not in BEFORE:
            continue
        record, before = chosen[0], BEFORE[corner]
        samples = record.get("sample_cpu_s", float("nan"))
        lines.append(f"| {corner} | {before['runs']} | {before['cpu_s']:.1f} | {before['cpu_s'] / before['runs']:.1f} "
                     f"| {record['runs']} | {record['cpu_s']:.1f} | {100 * record['cpu_s'] / before['cpu_s']:.0f}% | "
                     f"{100 * record['cpu_s'] / samples / before['runs']:.0f}% |")
    return lines


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def own_run(build, cells, names, setup=0.0):
    """The bench over the named corners outside signoff; writes its report into build/reports."""
    chosen = [corner for corner in specified() if corner.name in names]
    if len(chosen) != len(names):
        raise BenchError(f"corners {', '.join(names)} are not all in the specification")
    for cell in cells:
        if cell not in STAGES:
            raise BenchError(f"no stage record for {cell}")
    paths = [build / "extracted" / f"{cell}.spice" for cell in cells]
    for cell, path in zip(cells, paths):
        if not path.is_file():
            raise BenchError(f"no netlist {path}: {cell} is not extracted yet")

    slots = threading.BoundedSemaphore(processes())

    def one(corner):
        setting = own(corner, paths, build / "tau")
        setting.slots = slots
        results = []
        for cell in cells:
            result = measure(setting, STAGES[cell], setup, study=corner.name == TYPICAL and cell == SIGNOFF_CELL)
            print(f"{corner.name} {cell}: " + ", ".join(f"{name} {value:.3f}"
                                                         for name, value in figures(result).items()), flush=True)
            results.append(result)
        return results

    with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
        records = [result for results in pool.map(one, chosen) for result in results]
    source = "build/extracted: " + ", ".join(path.name for path in paths)
    reports = build / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "tau.json").write_text(json.dumps(records, indent=1))
    (reports / "tau.md").write_text(report(records, source, setup))


def options(args):
    """BUILD, cells, corner names and setup in seconds from the arguments after extracted."""
    build, rest = Path(args[0]).resolve(), list(args[1:])
    cells, setup, names = list(STAGES), 0.0, []
    while rest:
        word = rest.pop(0)
        if word in ("--cells", "--setup") and not rest:
            raise BenchError(f"{word} needs a value")
        if word == "--cells":
            cells = [cell for cell in rest.pop(0).split(",") if cell]
        elif word == "--setup":
            value = rest.pop(0)
            try:
                setup = float(value) * 1e-12
            except ValueError:
                raise BenchError(f"--setup is not a number of ps: {value!r}") from None
        else:
            names.append(word)
    return build, cells, names or [corner.name for corner in specified()], setup


def main(argv):
    args = argv[1:]
    try:
        if args == ["signoff"]:
            setting = from_signoff()
            result = measure(setting, STAGES[SIGNOFF_CELL])
            setting.folder.parent.mkdir(parents=True, exist_ok=True)
            (setting.folder.parent / "tau.json").write_text(json.dumps(result, indent=1))
            print_figures(figures(result))
            return 0
        if len(args) >= 2 and args[0] == "extracted":
            own_run(*options(args[1:]))
            return 0
    except (BenchError, CornerError, SpiceError) as error:
        print(f"tau: {error}", file=sys.stderr)
        return 1
    print("usage: python -m quiet_canary.bench.tau signoff | extracted BUILD [--cells CELL,...] [--setup PS] "
          "[CORNER...]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
