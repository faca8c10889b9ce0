import itertools
import json
import math
import os
import re
import string
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import CANARY_NAME
from ..char import spice
from ..char.spice import SpiceError
from ..corner import CornerError, specified
from ..synth.netlist import SynthError, statements

GENERATOR = "python -m quiet_canary.bench.retention"
HERE = Path(__file__).resolve().parent
HOLD_DECK = HERE / "retention_hold.sp"
RAMP_DECK = HERE / "retention_ramp.sp"

# TIMING, seconds
DOWN_AT = 200e-9                 # start of the ramp down, after the write
RAMP = 1e-3                      # each ramp, down and back up
HOLD = 0.1
SETTLE = 20e-9                   # at full supply before Q is read
PACE = 0.1e-9                    # largest step while settling
WRITE_READ = 150e-9              # Q read after the write
EDGE = 0.1e-9
DECK_SLOTS = 1                   # most slots in one deck
HOLD_STEPS = 100                 # largest step of the hold deck, as a share of the hold
RAMP_STEPS = 1000                # largest step of the ramp deck, as a share of the ramp

# The ramp deck steps at a thousandth of the ramp, ten times finer than the bench needs. At a
# hundredth, latches that power up from a balanced state near 0.5 V stopped ngspice with a time
# step too small in every solver setting below.

# Every slot has a deck of its own. A slot alone takes its own time steps, so no DRV moves when
# cells join or leave the bench. Over the typical and slow corners one slot a deck cost about as
# much CPU as a deck for each cell, and a quarter less than eight slots a deck.

# A latch that resolves from near its metastable point can stop ngspice with a time step too
# small. Such a deck is run again with the next solver setting, always in this order.
SOLVERS = ("reltol=1e-4 xmu=0.4", "method=gear reltol=1e-4", "reltol=1e-4 xmu=0.3")

# BISECTION, microvolts
BRACKET = (20_000, 660_000)
STEPS = 7
LIMIT = 5_000

# VERDICTS
FLOOR = 0.010                    # V, least storage-node split that reads as kept
RAIL = 0.1                       # share of VDD around each rail that reads as a level

LADDER_CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")
REPORTS = {"extracted": "retention", "schematic": "sizing"}
TITLES = {"extracted": "Retention of the drawn flip-flops", "schematic": "Canary sizing scan on the schematic"}

STORAGE = re.compile(r"slave\d*$")


class BenchError(Exception):
    pass


# CELLS
@dataclass(frozen=True)
class Flop:
    name: str
    ports: tuple
    nets: tuple                  # inner nets, without the ports
    storage: tuple               # (node, node_n) of every slave latch
    bank: str = ""               # h1 or h0 for a canary
    grade: int = 0

    @property
    def canary(self):
        return bool(self.bank)

    def held(self):
        """The held values that are bisected: a canary only the one it is graded on."""
        return (int(self.bank[1]),) if self.canary else (1, 0)


def subcircuits(text, source="netlist"):
    """Ports and inner nets of each subcircuit of a SPICE or CDL netlist."""
    try:
        lines = statements(text)
    except SynthError as error:
        raise BenchError(f"{source}: {error}") from None
    found, current = {}, None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current or len(fields) < 2:
                raise BenchError(f"{source}: .subckt line out of place: {line!r}")
            current = (fields[1], tuple(fields[2:]), set())
        elif keyword == ".ends":
            if not current:
                raise BenchError(f"{source}: .ends with no .subckt")
            name, ports, nets = current
            found[name] = (ports, tuple(sorted(nets - set(ports) - {"0"})))
            current = None
        elif current:
            positional = [word for word in fields[1:] if "=" not in word]
            if keyword[0] == "x":
                positional = positional[:-1]
            elif keyword[0] in "rcl":
                positional = positional[:2]
            else:
                raise BenchError(f"{source}: element {fields[0]} of {current[0]} is not read by the bench")
            current[2].update(positional)
    if current:
        raise BenchError(f"{source}: subcircuit {current[0]} has no .ends")
    return found


def flops(text, source="netlist"):
    """Every sequential cell of a netlist: one with CLK and at least one slave latch."""
    result = []
    for name, (ports, nets) in subcircuits(text, source).items():
        every = set(ports) | set(nets)
        pairs = tuple((net, f"{net}_n") for net in sorted(every) if STORAGE.match(net) and f"{net}_n" in every)
        if "CLK" not in ports or not pairs:
            continue
        for pin in ("Q", "RESET_N", "VDD", "VSS"):
            if pin not in ports:
                raise BenchError(f"{name}: no {pin} port")
        match = CANARY_NAME.match(name)
        bank, grade = (match.group(1), int(match.group(2))) if match else ("", 0)
        result.append(Flop(name, tuple(ports), tuple(nets), pairs, bank, grade))
    if not result:
        raise BenchError(f"{source}: no sequential cell")
    return result


# STIMULUS
def write_levels(flop, held):
    """Levels of each input pin as (time, share of the supply) points: the write at full
    supply, then the standby levels that the supply ramp carries down."""
    clock = [(0, 0)]
    for start, stop in ((40e-9, 60e-9), (80e-9, 100e-9)):
        clock += [(start, 0), (start + EDGE, 1), (stop, 1), (stop + EDGE, 0)]
    release = 110e-9 if "D" not in flop.ports and held == 0 else 20e-9
    levels = {"CLK": clock, "RESET_N": [(0, 0), (release, 0), (release + EDGE, 1)]}
    if "D" in flop.ports:
        levels["D"] = [(0, held), (120e-9, held), (120e-9 + EDGE, 1 - held)]
    return levels


def standby_levels(flop, held):
    levels = {"CLK": 0, "RESET_N": 1}
    if "D" in flop.ports:
        levels["D"] = 1 - held
    return levels


@dataclass
class Slot:
    flop: Flop
    held: int
    vhold: float                 # V
    ramp: float = RAMP
    hold: float = HOLD
    index: int = 0

    @property
    def end(self):
        return DOWN_AT + self.ramp + self.hold

    def net(self, port):
        return "0" if port == "VSS" else f"{port.lower()}{self.index}"

    def instance(self):
        nodes = " ".join(self.net(port) for port in self.flop.ports)
        return f"x{self.index} {nodes} {self.flop.name}"

    def outputs(self):
        return [port for port in self.flop.ports if port not in ("CLK", "RESET_N", "D", "VDD", "VSS")]

    def nodes(self):
        """Every node of the instance that the ramp deck starts from."""
        return [f"x{self.index}.{net}" for net in self.flop.nets] + [self.net(port) for port in self.outputs()]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {level:.9g}" for time, level in points) + ")"


def hold_slot(slot, vdd):
    k, supply = slot.index, slot.net("VDD")
    lines = [f"* {slot.flop.name} holding {slot.held} at {slot.vhold * 1e3:.3f} mV",
             f"v{supply} {supply} 0 {pwl([(0, vdd), (DOWN_AT, vdd), (DOWN_AT + slot.ramp, slot.vhold)])}"]
    for pin, points in write_levels(slot.flop, slot.held).items():
        lines.append(f"vlevel_{pin.lower()}{k} level_{pin.lower()}{k} 0 {pwl(points)}")
        lines.append(f"b{slot.net(pin)} {slot.net(pin)} 0 v=v({supply})*v(level_{pin.lower()}{k})")
    lines.append(slot.instance())
    return lines


def ramp_slot(slot, vdd):
    supply = slot.net("VDD")
    lines = [f"* {slot.flop.name} held {slot.held} at {slot.vhold * 1e3:.3f} mV",
             f"v{supply} {supply} 0 {pwl([(0, slot.vhold), (slot.ramp, vdd)])}"]
    for pin, level in standby_levels(slot.flop, slot.held).items():
        lines.append(f"b{slot.net(pin)} {slot.net(pin)} 0 v=v({supply})*{level}")
    lines.append(slot.instance())
    return lines


def fill(path, **fields):
    try:
        return string.Template(Path(path).read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise BenchError(f"{path}: field {error} of the deck is not filled") from None


def hold_deck(slots, header, netlist, vdd):
    lines, names, measures = [], [], []
    for slot in slots:
        lines += hold_slot(slot, vdd)
        names.append(f"w{slot.index}")
        measures.append(f".meas tran w{slot.index} find v({slot.net('Q')}) at={WRITE_READ:.9g}")
        for n, node in enumerate(slot.nodes()):
            names.append(f"s{slot.index}_{n}")
            measures.append(f".meas tran s{slot.index}_{n} find v({node}) at={slot.end:.9g}")
    stop = max(slot.end for slot in slots)
    largest = min(slot.hold for slot in slots) / HOLD_STEPS
    return lambda options: fill(HOLD_DECK, header=header, netlist=netlist, slots="\n".join(lines),
                                measures="\n".join(measures), step=f"{largest / 10:.9g}", stop=f"{stop:.9g}",
                                largest=f"{largest:.9g}", options=options), names


def pace(ramps):
    """A source of breakpoints PACE apart through each settling window. Steps sized for the ramp
    are long against the latch's time constant at full supply, and an implicit step that long
    holds a latch on its metastable branch; short steps let it resolve before Q is read."""
    count = round(SETTLE / PACE)
    times = sorted({round(ramp + k * PACE, 15) for ramp in ramps for k in range(count + 1)})
    points = [(0, 0)] + [(time, (k % 2) * 1e-3) for k, time in enumerate(times)]
    return [f"vpace pace 0 {pwl(points)}", "rpace pace 0 1k"]


def ramp_deck(slots, state, header, netlist, vdd):
    lines, names, measures, ic = pace({slot.ramp for slot in slots}), [], [], []
    stop = max(slot.ramp for slot in slots) + SETTLE
    for slot in slots:
        lines += ramp_slot(slot, vdd)
        for n, node in enumerate(slot.nodes()):
            ic.append(f".ic v({node})={state[f's{slot.index}_{n}']:.9g}")
        names.append(f"q{slot.index}")
        measures.append(f".meas tran q{slot.index} find v({slot.net('Q')}) at={slot.ramp + SETTLE:.9g}")
    largest = min(slot.ramp for slot in slots) / RAMP_STEPS
    return lambda options: fill(RAMP_DECK, header=header, netlist=netlist, slots="\n".join(lines),
                                state="\n".join(ic), measures="\n".join(measures), step=f"{largest / 10:.9g}",
                                stop=f"{stop:.9g}", largest=f"{largest:.9g}", options=options), names


# VERDICTS
def level(value, vdd, what):
    """1 or 0 for a voltage within RAIL of a rail; anything between is an error."""
    if value >= (1 - RAIL) * vdd:
        return 1
    if value <= RAIL * vdd:
        return 0
    raise BenchError(f"{what} reads {value:.4g} V, within {RAIL:.0%} of neither rail of {vdd:g} V")


def node_kept(pairs, held, vhold):
    """The storage nodes keep the held sign, each pair split by at least half of Vhold
    and at least FLOOR."""
    least = max(vhold / 2, FLOOR)
    for node, inverse in pairs:
        split = node - inverse if held else inverse - node
        if split < least:
            return False
    return True


def read_kept(q, held, vdd, what="Q"):
    return level(q, vdd, what) == held


def decide(canary, by_nodes, by_read):
    """A core flip-flop keeps its state only when both verdicts say so; a canary loses it
    only when Q reads the flipped value."""
    return by_read if canary else by_nodes and by_read


@dataclass
class Outcome:
    slot: Slot
    by_nodes: bool
    by_read: bool

    @property
    def kept(self):
        return decide(self.slot.flop.canary, self.by_nodes, self.by_read)


# RUNS
@dataclass
class Setting:
    """One corner's simulation: where the decks run and what they include."""

    corner: str
    vdd: float
    header: str
    netlist: Path
    folder: Path
    records: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    retried: list = field(default_factory=list)
    split: list = field(default_factory=list)
    runs: int = 0
    failed_cpu: float = 0.0
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)

    def add(self, runs=0, cpu=0.0, retried=(), split=(), misses=(), cell=None, simulated=0.0, cell_cpu=0.0):
        with self.lock:
            self.runs += runs
            self.failed_cpu += cpu
            self.retried += retried
            self.split += split
            self.misses += misses
            if cell:
                record = self.records.setdefault(cell, {"slot_runs": 0, "instance_s": 0.0, "cpu_s": 0.0})
                record["slot_runs"] += 1
                record["instance_s"] += simulated
                record["cpu_s"] += cell_cpu


class Stalled(SpiceError):
    """Every solver setting stopped with a time step too small."""


def solve(setting, deck, folder, names):
    """Runs a deck with the first solver setting that finishes it; other errors stop at once."""
    spent = 0.0
    for n, options in enumerate(SOLVERS):
        try:
            values, cpu = spice.run(deck(options), folder / f"solver{n}", names)
        except SpiceError as error:
            setting.add(runs=1, cpu=getattr(error, "cpu", 0.0))
            if "timestep too small" not in str(error).lower():
                raise
            spent += getattr(error, "cpu", 0.0)
            continue
        setting.add(runs=1, retried=[str(folder)] if n else [])
        return values, spent + cpu
    raise Stalled(f"every solver setting stopped with a time step too small in {folder}")


def simulate(setting, slots, folder):
    """Both transients of a deck of slots; one Outcome per slot. A deck on which every solver
    setting stalls is run again one slot a deck."""
    try:
        return simulate_deck(setting, slots, folder)
    except Stalled:
        if len(slots) == 1:
            raise
        setting.add(split=[str(folder)])
        return [outcome for n, slot in enumerate(slots) for outcome in simulate(setting, [slot], folder / f"slot{n}")]


def simulate_deck(setting, slots, folder):
    for k, slot in enumerate(slots):
        slot.index = k
    deck, names = hold_deck(slots, setting.header, setting.netlist, setting.vdd)
    state, cpu_hold = solve(setting, deck, folder / "hold", names)
    for slot in slots:
        written = state[f"w{slot.index}"]
        if level(written, setting.vdd, f"{slot.flop.name} Q after the write") != slot.held:
            raise BenchError(f"{slot.flop.name} does not capture {slot.held} at {setting.vdd:g} V "
                             f"({setting.corner}): Q reads {written:.4g} V")
    deck, names = ramp_deck(slots, state, setting.header, setting.netlist, setting.vdd)
    read, cpu_ramp = solve(setting, deck, folder / "ramp", names)
    share = (cpu_hold + cpu_ramp) / len(slots)
    outcomes = []
    for slot in slots:
        values = {node: state[f"s{slot.index}_{n}"] for n, node in enumerate(slot.nodes())}
        pairs = [(values[f"x{slot.index}.{a}"], values[f"x{slot.index}.{b}"]) for a, b in slot.flop.storage]
        outcome = Outcome(slot, node_kept(pairs, slot.held, slot.vhold),
                          read_kept(read[f"q{slot.index}"], slot.held, setting.vdd,
                                    f"{slot.flop.name} Q after the ramp back from {slot.vhold * 1e3:.3f} mV"))
        miss = []
        if outcome.by_nodes != outcome.by_read:
            miss = [{"cell": slot.flop.name, "grade": slot.flop.grade or None, "corner": setting.corner,
                     "held": slot.held, "vhold_mv": round(slot.vhold * 1e3, 3), "nodes": outcome.by_nodes,
                     "read": outcome.by_read}]
        setting.add(cell=slot.flop.name, simulated=slot.end + slot.ramp + SETTLE, cell_cpu=share, misses=miss)
        outcomes.append(outcome)
    return outcomes


def cores():
    """ngspice processes at once: one for each core that this process may run on."""
    return max(1, len(os.sched_getaffinity(0)))


def decks(slots):
    """Decks of one step as [(name, [(position, slot)])]. Every ramp and cell has decks of its
    own, cut into decks of DECK_SLOTS in the order of the keys."""
    groups, ramps = {}, {}
    for position, slot in enumerate(slots):
        ramp = ramps.setdefault(slot.ramp, len(ramps))
        group = groups.setdefault((ramp, slot.flop.name), [[]])
        if len(group[-1]) == DECK_SLOTS:
            group.append([])
        group[-1].append((position, slot))
    return [(f"ramp{ramp}_{cell}_deck{m}", members) for (ramp, cell), group in groups.items()
            for m, members in enumerate(group)]


def evaluator(setting, make_slot, label):
    """A function that takes [(key, microvolts)] and returns whether each kept its state. The
    decks of a step run side by side, one ngspice process a core."""
    steps = itertools.count()

    def evaluate(trials):
        if not trials:
            return []
        step = next(steps)
        grouped = decks([make_slot(key, microvolts / 1e6) for key, microvolts in trials])
        kept = [None] * len(trials)
        with ThreadPoolExecutor(max_workers=min(len(grouped), cores())) as pool:
            futures = [pool.submit(simulate, setting, [slot for _, slot in members],
                                   setting.folder / label / f"step{step}" / name) for name, members in grouped]
            for (_, members), future in zip(grouped, futures):
                for (position, _), outcome in zip(members, future.result()):
                    kept[position] = outcome.kept
        return kept

    return evaluate


# BISECTION
def bisect_each(evaluate, keys, bracket=BRACKET, steps=STEPS, limit=LIMIT):
    """Final (lost, kept) brackets in microvolts, from one first bracket for all keys or one for
    each. Both ends of every first bracket are simulated first. A key whose ends are not each on
    their own side, or whose final bracket is too wide, is refused with the reason; the others
    go on."""
    first = bracket if isinstance(bracket, dict) else {key: bracket for key in keys}
    ends = evaluate([(key, first[key][0]) for key in keys] + [(key, first[key][1]) for key in keys])
    brackets, refused = {}, {}
    for n, key in enumerate(keys):
        low, high = first[key]
        if ends[n] or not ends[len(keys) + n]:
            refused[key] = (f"{name_of(key)}: the bracket {low / 1e3:g} to {high / 1e3:g} mV does not change state "
                            f"(kept at its low end: {ends[n]}, at its high end: {ends[len(keys) + n]})")
        else:
            brackets[key] = [low, high]
    for _ in range(steps if brackets else 0):
        trials = [(key, (lost + kept) // 2) for key, (lost, kept) in brackets.items()]
        for (key, middle), kept in zip(trials, evaluate(trials)):
            brackets[key][1 if kept else 0] = middle
    for key, (lost, kept) in list(brackets.items()):
        if kept - lost > limit:
            refused[key] = (f"{name_of(key)}: final bracket of {(kept - lost) / 1e3:g} mV is wider than "
                            f"{limit / 1e3:g} mV")
            del brackets[key]
    return {key: tuple(value) for key, value in brackets.items()}, refused


def bisect(evaluate, keys, bracket=BRACKET, steps=STEPS, limit=LIMIT):
    """As bisect_each, where a refused key stops the bench."""
    brackets, refused = bisect_each(evaluate, keys, bracket, steps, limit)
    if refused:
        raise BenchError(next(iter(refused.values())))
    return brackets


def name_of(key):
    return " ".join(str(part) for part in key) if isinstance(key, tuple) else str(key)


# FIGURES
def greatest(values):
    if not values:
        raise BenchError("no value to take the greatest of")
    return max(values)


def least(values):
    if not values:
        raise BenchError("no value to take the least of")
    return min(values)


def least_rise(drvs):
    """Least rise in DRV from one grade to the next, over {grade: mV}."""
    grades = sorted(drvs)
    if len(grades) < 2:
        raise BenchError("a ladder needs two grades")
    return least([drvs[upper] - drvs[lower] for lower, upper in zip(grades, grades[1:])])


def figures(flops_by_name, brackets, refused=()):
    """The printed figures, in mV, from the final brackets {(cell, held): (lost, kept)} in microvolts.
    A figure that needs a refused key is left out: the widest step when any key is refused, the
    core when a core flip-flop is, and a bank's figures when one of its grades is."""
    if not brackets:
        raise BenchError("no flip-flop has a DRV")
    drv = {key: kept / 1e3 for key, (_, kept) in brackets.items()}
    result = {f"drv_{cell}_h{held}_mv": value for (cell, held), value in drv.items()}
    if not any(not flops_by_name[cell].canary for cell, _ in refused):
        core = [value for (cell, _), value in drv.items() if not flops_by_name[cell].canary]
        result["core_mv"] = greatest(core)
    if not refused:
        result["step_mv"] = greatest([(kept - lost) / 1e3 for lost, kept in brackets.values()])
    for bank in ("h1", "h0"):
        held = int(bank[1])
        if any(flops_by_name[cell].bank == bank for cell, _ in refused):
            continue
        ladder = {flops_by_name[cell].grade: value for (cell, value_held), value in drv.items()
                  if flops_by_name[cell].bank == bank and value_held == held}
        if ladder and "core_mv" in result:
            result[f"{bank}_above_core_mv"] = least(ladder.values()) - result["core_mv"]
        if len(ladder) > 1:
            result[f"{bank}_order_mv"] = least_rise(ladder)
    return result


def retention(setting, cells):
    """Bisects every held value of every flip-flop; returns figures and final brackets."""
    by_name = {flop.name: flop for flop in cells}
    keys = [(flop.name, held) for flop in cells for held in flop.held()]
    evaluate = evaluator(setting, lambda key, vhold: Slot(by_name[key[0]], key[1], vhold), "retention")
    brackets, refused = bisect_each(evaluate, keys)
    for reason in refused.values():
        print(f"retention at {setting.corner}: {reason}", file=sys.stderr, flush=True)
    return figures(by_name, brackets, refused), brackets, refused


# SETTINGS
def joined(paths, folder):
    """One netlist file of every cell, in the run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "cells.spice"
    texts = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise BenchError(f"no netlist {path}")
        texts.append(path.read_text())
    target.write_text("\n".join(texts))
    return target


def signoff_environment():
    """Corner, supply, header line, netlist and run folder that signoff hands a bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        raise BenchError(f"signoff did not set {error}") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    if not corner or not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"signoff set SIGNOFF_CORNER {corner!r} and SIGNOFF_VDD {vdd!r}")
    for path in (netlist, header):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    return corner, vdd, f".include {header.resolve()}", netlist.resolve(), folder / "runs"


def from_signoff():
    return Setting(*signoff_environment())


def own(corner, paths, folder):
    folder = Path(folder) / corner.name
    return Setting(corner.name, corner.vdd, spice.conditions(corner), joined(paths, folder).resolve(), folder)


# REPORT
def record(setting, result, brackets, refused):
    return {
        "corner": setting.corner,
        "figures": result,
        "brackets_uv": {name_of(key): list(value) for key, value in brackets.items()},
        "refused": {name_of(key): reason for key, reason in refused.items()},
        "misses": setting.misses,
        "runs": setting.runs,
        "retried": setting.retried,
        "split": setting.split,
        "failed_cpu_s": setting.failed_cpu,
        "cells": setting.records,
    }


def report(records, title, source):
    """Markdown of the DRVs, misses and costs of a run over corners."""
    lines = [f"<!-- Generated by {GENERATOR} {title} from {source} -->", "", f"# {TITLES[title]}", ""]
    cells = sorted({key.rsplit(" ", 1)[0] for entry in records for key in entry["brackets_uv"]})
    corners = [entry["corner"] for entry in records]
    lines += ["| cell | held | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for cell in cells:
        for held in (1, 0):
            key = f"{cell} {held}"
            if not all(key in entry["brackets_uv"] for entry in records):
                continue
            row = [f"{entry['brackets_uv'][key][1] / 1e3:.1f}" for entry in records]
            lines.append(f"| {cell} | {held} | " + " | ".join(row) + " |")
    lines += ["", "DRV in mV, the upper end of each final bracket.", "",
              "| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    names = [name for entry in records for name in entry["figures"] if not name.startswith("drv_")]
    for name in dict.fromkeys(names):
        row = [f"{entry['figures'][name]:.1f}" if name in entry["figures"] else "none" for entry in records]
        lines.append(f"| {name} | " + " | ".join(row) + " |")
    refused = [(entry["corner"], reason) for entry in records for reason in entry["refused"].values()]
    if refused:
        lines += ["", "Flip-flops without a DRV, so that the figures that need them are none:", ""]
        lines += [f"- {corner}: {reason}" for corner, reason in refused]
    lines += ["", "## Cost", "", "| corner | cell | slot runs | simulated s | CPU s |", "|---|---|---|---|---|"]
    for entry in records:
        for cell, counts in sorted(entry["cells"].items()):
            lines.append(f"| {entry['corner']} | {cell} | {counts['slot_runs']} | {counts['instance_s']:.2f} "
                         f"| {counts['cpu_s']:.1f} |")
    lines += ["", f"ngspice runs: {sum(entry['runs'] for entry in records)}, of which "
              f"{sum(len(entry['retried']) for entry in records)} finished with a later solver setting. "
              f"Decks run again one slot a deck: {sum(len(entry['split']) for entry in records)}. "
              f"CPU of runs that stopped: {sum(entry['failed_cpu_s'] for entry in records):.1f} s.",
              "", "## Misses", ""]
    misses = [miss for entry in records for miss in entry["misses"]]
    if misses:
        lines += ["Runs in which the node verdict and the read verdict disagree.", "",
                  "| cell | grade | corner | held | Vhold mV | nodes | read |", "|---|---|---|---|---|---|---|"]
        for miss in misses:
            lines.append(f"| {miss['cell']} | {miss['grade'] or ''} | {miss['corner']} | {miss['held']} "
                         f"| {miss['vhold_mv']:.3f} | {'kept' if miss['nodes'] else 'lost'} "
                         f"| {'kept' if miss['read'] else 'lost'} |")
    else:
        lines.append("In no run did the node verdict and the read verdict disagree.")
    return "\n".join(lines) + "\n"


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value:.3f}")


def own_run(kind, build, paths, names):
    """The bench over the named corners outside signoff; writes its report into build/reports."""
    def one(corner):
        setting = own(corner, paths, build / "retention" / kind)
        cells = flops(setting.netlist.read_text(), str(setting.netlist))
        result, brackets, refused = retention(setting, cells)
        print(f"{corner.name}: " + ", ".join(f"{name} {value:.1f}" for name, value in result.items()), flush=True)
        return record(setting, result, brackets, refused)

    chosen = [corner for corner in specified() if corner.name in names]
    with ThreadPoolExecutor(max_workers=len(chosen) or 1) as pool:
        records = list(pool.map(one, chosen))
    if len(records) != len(names):
        raise BenchError(f"corners {', '.join(names)} are not all in the specification")
    folders = {Path(path).parent for path in paths}
    source = ", ".join(Path(path).name for path in paths)
    if len(folders) == 1:
        folder = folders.pop()
        source = f"{folder.relative_to(build.parent) if folder.is_relative_to(build.parent) else folder}: {source}"
    reports = build / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / f"{REPORTS[kind]}.json").write_text(json.dumps(records, indent=1))
    (reports / f"{REPORTS[kind]}.md").write_text(report(records, kind, source))


def sequential_cells():
    from ..cells import CELLS
    return [spec.name for spec in CELLS if spec.flip_flops]


def main(argv):
    args = argv[1:]
    try:
        if args == ["signoff"]:
            setting = from_signoff()
            cells = flops(setting.netlist.read_text(), str(setting.netlist))
            result, brackets, refused = retention(setting, cells)
            summary = record(setting, result, brackets, refused)
            (setting.folder.parent / "retention.json").write_text(json.dumps(summary, indent=1))
            print_figures(result)
            return 0
        if len(args) >= 2 and args[0] in REPORTS:
            kind, build, names = args[0], Path(args[1]).resolve(), args[2:] or list(LADDER_CORNERS)
            if kind == "extracted":
                paths = [build / "extracted" / f"{cell}.spice" for cell in sequential_cells()]
            else:
                paths = sorted((build / "sizing" / "cdl").glob("*.cdl"))
            own_run(kind, build, paths, names)
            return 0
    except (BenchError, CornerError, SpiceError) as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    print("usage: python -m quiet_canary.bench.retention signoff | extracted BUILD [CORNER...] | "
          "schematic BUILD [CORNER...]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
