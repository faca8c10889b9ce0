import json
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import numpy

from ..char import spice
from ..char.spice import SpiceError
from ..corner import CornerError, specified
from .retention import RAIL, BenchError, fill, joined, level, signoff_environment, subcircuits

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

# SOLVER
# One femtosecond of data offset moves the master latch by about 30 uV as it closes, so the
# tolerances sit far below ngspice's defaults. At abstol = 1e-13 the local slope of delay against
# ln(delta) scattered by up to 3 ps between neighbouring samples, and reltol = 3e-7 stopped ngspice
# with a time step too small on the current of the D source. Every run is one instance in its own
# deck, so that the samples see the same step control as the bisection.
OPTIONS = "method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18"
LARGEST = 1e-12                  # s, largest step of every deck
CORES = threading.BoundedSemaphore(4)    # ngspice runs at once, on a shared machine

# BISECTION, attoseconds of D ahead of CLK
BRACKET = (-1_000_000_000, 1_000_000_000)
TARGET = 100
ROUNDS = 25
LATE = 0.8                       # share of VDD between master and master_n once resolved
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
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)

    def add(self, cell, cpu):
        with self.lock:
            counts = self.cells.setdefault(cell, {"runs": 0, "cpu_s": 0.0})
            counts["runs"] += 1
            counts["cpu_s"] += cpu


def simulate(setting, cell, deck, folder, names, optional=()):
    with CORES:
        try:
            values, cpu = spice.run(deck, folder, names, optional=optional)
        except SpiceError as error:
            setting.add(cell, getattr(error, "cpu", 0.0))
            raise
    setting.add(cell, cpu)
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
    captured: bool
    delay: float | None          # s, CLK at 50% to the stage output at SETTLED
    readings: list               # (master, master_n) every GRID after EDGE
    half: float                  # V between master and master_n halfway to the verdict


def delay_deck(setting, stage, ports, offset):
    start = EDGE - offset
    if start < RELEASE + RAMP:
        raise BenchError(f"offset {offset / 1e6:g} ps puts D ahead of the reset release")
    vdd = setting.vdd
    levels = {
        "VDD": f"{vdd:g}",
        "RESET_N": pwl([(0, 0), (RELEASE, 0), (RELEASE + RAMP, vdd)]),
        "CLK": pwl([(0, 0), (EDGE, 0), (EDGE + RAMP, vdd)]),
        "D": pwl([(0, 0), (start, 0), (start + RAMP, vdd)]),
    }
    lines = wiring(stage.cell, ports, levels, 0)
    master, master_n = (node(ports, net, 0) for net in (stage.master, stage.master_n))
    output = node(ports, stage.output, 0)
    late, half = EDGE + VERDICT, EDGE + VERDICT // 2
    measures = [
        f".meas tran out find v({output}) at={seconds(late)}",
        f".meas tran late_m find v({master}) at={seconds(late)}",
        f".meas tran late_n find v({master_n}) at={seconds(late)}",
        f".meas tran half_m find v({master}) at={seconds(half)}",
        f".meas tran half_n find v({master_n}) at={seconds(half)}",
        f".meas tran delay trig v(clk0) val={vdd / 2:.9g} rise=1 targ v({output}) val={SETTLED * vdd:.9g} rise=1",
    ]
    names = ["out", "late_m", "late_n", "half_m", "half_n"]
    for j in range(1, READINGS + 1):
        at = seconds(EDGE + j * GRID)
        measures += [f".meas tran m{j} find v({master}) at={at}", f".meas tran n{j} find v({master_n}) at={at}"]
        names += [f"m{j}", f"n{j}"]
    text = fill(DELAY_DECK, header=setting.header, netlist=setting.netlist, instance="\n".join(lines),
                measures="\n".join(measures), options=setting.options, step=f"{setting.largest:.9g}",
                stop=seconds(late + GRID), largest=f"{setting.largest:.9g}")
    return text, names + ["delay"]


def delay_run(setting, stage, ports, offset, folder):
    text, names = delay_deck(setting, stage, ports, offset)
    values = simulate(setting, stage.cell, text, folder, names, optional=["delay"])
    what = f"{stage.cell} {stage.output} at {setting.corner}, D {offset / 1e6:.6f} ps ahead of CLK"
    captured = level(values["out"], setting.vdd, what) == 1
    if abs(values["late_m"] - values["late_n"]) < LATE * setting.vdd:
        raise BenchError(f"{what}: the master latch is still unresolved {VERDICT / 1e9:g} ns after the edge")
    if captured and values["delay"] is None:
        raise BenchError(f"{what}: the output is high but its delay was not measured")
    readings = [(values[f"m{j}"], values[f"n{j}"]) for j in range(1, READINGS + 1)]
    return Run(offset, captured, values["delay"] if captured else None, readings,
               abs(values["half_m"] - values["half_n"]))


# BISECTION
def bisect(verdict, bracket=BRACKET, target=TARGET, rounds=ROUNDS):
    """Final (missed, captured) bracket of the offset in attoseconds. verdict(offset, label) is
    True when the stage captures; both ends are simulated first and must differ."""
    low, high = bracket
    ends = verdict(low, "low"), verdict(high, "high")
    if ends != (False, True):
        raise BenchError(f"the bracket {low / 1e6:g} to {high / 1e6:g} ps does not change verdict "
                         f"(captured at its low end: {ends[0]}, at its high end: {ends[1]})")
    for count in range(rounds):
        if high - low < target:
            break
        middle = (low + high) // 2
        if verdict(middle, f"round{count:02d}"):
            high = middle
        else:
            low = middle
    if high - low >= target:
        raise BenchError(f"final bracket of {(high - low) / 1e3:g} fs after {rounds} rounds is not under "
                         f"{target / 1e3:g} fs")
    return low, high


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
def measure(setting, stage, setup=0.0):
    """Every figure of one stage at one corner."""
    ports, nets = ports_of(setting, stage)
    folder = setting.folder / stage.cell
    runs = {}

    def verdict(offset, label):
        runs[offset] = delay_run(setting, stage, ports, offset, folder / "bisect" / label)
        return runs[offset].captured

    low, high = bisect(verdict)
    middle = (low + high) // 2
    for run in (runs[low], runs[high]):
        if run.half < LATE * setting.vdd:
            raise BenchError(f"{stage.cell} at {setting.corner}: an end of the final bracket is unresolved "
                             f"{VERDICT / 2e9:g} ns after the edge, so the verdict time is too short")

    deltas = sorted({delta for window in WINDOWS.values() for delta in window})
    offsets = {f"{delta:g}fs": middle + round(delta * 1000) for delta in deltas}
    offsets["nominal"] = middle + NOMINAL
    with ThreadPoolExecutor(max_workers=len(offsets)) as pool:
        futures = {label: pool.submit(delay_run, setting, stage, ports, offset, folder / "samples" / label)
                   for label, offset in offsets.items()}
        samples = {label: future.result() for label, future in futures.items()}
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
    state = balance(setting, stage, ports, nets, folder / "balance")
    if state[stage.output] >= SETTLED * setting.vdd:
        raise BenchError(f"{stage.cell} at {setting.corner}: {stage.output} sits at {state[stage.output]:.3f} V "
                         f"at balance, at or above the {SETTLED:.0%} at which its delay is read")
    tau_growth, sides = growth(setting, stage, ports, state, near.tau, folder / "growth")
    nominal = samples["nominal"].delay
    resolution, log_window, log_mtbf = mtbf(near, nominal, setup)

    return {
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
        "mtbf": {"a_ps": near.a * 1e12, "tau_ps": near.tau * 1e12, "setup_ps": setup * 1e12,
                 "f_clock_hz": F_CLOCK, "f_data_hz": F_DATA, "resolution_ns": resolution * 1e9,
                 "log10_window_s": log_window, "log10_mtbf_s": log_mtbf},
        "runs": setting.cells[stage.cell]["runs"],
        "cpu_s": setting.cells[stage.cell]["cpu_s"],
    }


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
    ("a, ps", lambda r: f"{r['mtbf']['a_ps']:.1f}"),
    ("resolution time, ns", lambda r: f"{r['mtbf']['resolution_ns']:.3f}"),
    ("log10 window, s", lambda r: f"{r['mtbf']['log10_window_s']:.1f}"),
    ("log10 MTBF, s", lambda r: f"{r['mtbf']['log10_mtbf_s']:.1f}"),
    ("ngspice runs", lambda r: f"{r['runs']}"),
    ("CPU, s", lambda r: f"{r['cpu_s']:.1f}"),
)
TYPICAL = "typ_3p30V_25C"
GROWTH_LIMIT = 10                # %, growth tau against each window tau at TYPICAL


def method(setup):
    """The paragraphs of the report that describe the bench."""
    low, high = GROWTH_RANGE
    return [
        "We measure the resolution time constant of the first stage of qu_hv_sync2_1, and of qu_hv_dfrbp_1 "
        "used as a first stage for comparison. The cell starts from reset with D and CLK low. D rises a set "
        f"offset ahead of CLK, both with {RAMP / 1e6:g} ps ramps, and the stage output is read "
        f"{VERDICT / 1e9:g} ns after the clock edge. The offset is bisected until the final bracket is under "
        f"{TARGET / 1e3:g} fs, and the balance is the middle of that bracket. Both ends of the final bracket "
        f"must have resolved the master latch {VERDICT / 2e9:g} ns after the edge, so the verdict time has "
        "a margin of two.",
        "",
        "The clock-to-output delay is sampled on the captured side, at 1 to 100 fs from balance, one run a "
        "sample. The tau of a window is minus the least-squares slope of delay against ln(delta) over its "
        "samples, and the residual is the RMS of the fit. The delay is read from CLK at 50% to the stage "
        f"output at {SETTLED:.0%} (q1 of qu_hv_sync2_1, Q of qu_hv_dfrbp_1). That is the node that the second "
        "stage samples, so its delay is the resolution time that counts for a failure. It is read at "
        f"{SETTLED:.0%} and not at 50%, because the output sits above 50% while the latch balances.",
        "",
        "The growth run fits no delays. CLK, D and RESET_N are held high, and the master latch is started "
        f"by .ic {SPLIT * 1e3:g} mV either way of its balance (half on each storage node). The growth tau is "
        "the mean over both sides of 1/slope of ln|deviation| against time, where the deviation is "
        f"v(master) - v(master_n) less its balance value, fitted from {low * 1e3:g} to {high * 1e3:g} mV.",
        "",
        "The balance is the unstable operating point of the held latch. A DC sweep of a source that forces "
        f"the master node, from {RAIL:.0%} to {1 - RAIL:.0%} of VDD in {SWEEP * 1e3:g} mV steps, finds the "
        "one voltage at which the source carries no current, and master_n is read there. The plateau of the "
        "delay runs (both ends of the final bracket, at the last reading where they agree within "
        f"{AGREE * 1e3:g} mV) is listed for comparison only. At that time the latch is still settling along "
        "its stable direction, tens of millivolts away from balance, and a nodeset there led ngspice to a "
        "stored state of qu_hv_sync2_1.",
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
        "The failure window for an available resolution time t is 2 exp((a - t) / tau), with a and tau from "
        "the 1 to 10 fs window and delta in seconds. Only the captured side of balance was measured, and the "
        f"window assumes that the missed side is alike. For the MTBF, f_clk is {F_CLOCK / 1e6:g} MHz and "
        f"f_data is {F_DATA / 1e3:g} kHz, and t is one clock period less the nominal delay (data "
        f"{NOMINAL / 1e6:g} ps ahead of balance) and a setup of {setup * 1e12:g} ps"
        + (", since the setup is not known." if setup == 0 else "."),
    ]


def solver(records):
    options = sorted({(record["options"], record["largest_ps"]) for record in records})
    text = " and ".join(f"`.option {value}` with a largest step of {largest:g} ps" for value, largest in options)
    return [
        f"Every deck runs with {text}. One femtosecond of offset moves the master latch by about 30 uV as it "
        "closes, far below ngspice's default tolerances. We chose the settings on qu_hv_dfrbp_1 at the "
        "typical corner, in development runs that read the delay at 50% of the output, each with a bisection "
        "of its own:",
        "",
        "- With these settings the local slope of delay against ln(delta) between neighbouring samples falls "
        "steadily through both windows, from 72.1 to 65.8 ps.",
        "- With abstol = 1e-13 the same slope scattered by up to 3 ps from one pair of samples to the next.",
        "- Halving the largest step to 0.5 ps moved each tau by 0.2% at most.",
        "- reltol = 3e-7 stopped ngspice with a time step too small on the current of the D source, and so "
        "did a first step of 0.1 ps.",
        "",
        "Each run holds one instance in its own deck, so that every sample sees the same step control as the "
        "bisection that found its balance.",
    ]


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
    lines += ["", "## Cost", "", "| corner | ngspice runs | CPU s |", "|---|---|---|"]
    for corner in corners:
        chosen = [record for record in records if record["corner"] == corner]
        lines.append(f"| {corner} | {sum(record['runs'] for record in chosen)} "
                     f"| {sum(record['cpu_s'] for record in chosen):.1f} |")
    return "\n".join(lines) + "\n"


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

    def one(corner):
        setting = own(corner, paths, build / "tau")
        results = []
        for cell in cells:
            result = measure(setting, STAGES[cell], setup)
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
