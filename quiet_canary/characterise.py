import itertools
import json
import math
import os
import re
import sys
import threading
import time
from collections import deque
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import spice
from .cells import CELLS
from .rules import PROJECT
from .spice import SpiceError

SLEWS = (0.05, 0.15, 0.4, 1.0, 2.5)          # ns, 0 to 100 % of the swing
LOADS = (0.001, 0.004, 0.012, 0.03, 0.07)    # pF, for drive strength 1
CONSTRAINT = (0, 2, 4)                       # positions in SLEWS of the 3 x 3 tables
PUSHOUT = 1.1                                # clock-to-output limit of a constraint
TOLERANCE = 0.0005                           # ns, widest last bracket of a constraint search
ROUNDS = 12                                  # most rounds of one constraint search
OPENING = 2                                  # offsets between the bracket's ends in the first round
OFFSETS = 3                                  # offsets of each later round
NEAR = 16                                    # interpolation from a bracket this many times narrower than the first
EDGE = SLEWS[0]                              # edges that no table indexes
NARROWEST = EDGE / 5                         # ns, low end of the pulse-width brackets
SETTLE = 0.5                                 # ns after an edge that no measure reads
CALIBRATION = 30.0                           # ns window of the slowest table point
STEP_PS = 100                                # largest time step
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1"
SEARCH = "klu method=gear reltol=1e-3 chgtol=1e-16"   # constraint searches, at ngspice's trtol
MARGIN = 0.1                                 # ns past the last measure
STATE_WAIT = 10.0                            # ns after each edge of the states decks, unloaded
MIDDLE = 1                                   # slew position of the pin capacitance

HIGH, LOW = 0.9, 0.1                         # a settled output, as a share of VDD


@dataclass(frozen=True)
class Grid:
    """Table axes of one kind of cell."""

    slews: tuple
    loads: tuple
    constraint: tuple                        # positions in slews; one position gives scalar constraints
    capacitance: int                         # slew position of the pin capacitance
    energy: tuple                            # slew positions of the input pin energy


# Canaries are clocked only at full supply, so a corner of each axis and the middle serve them
GRIDS = {
    "full": Grid(SLEWS, LOADS, CONSTRAINT, MIDDLE, tuple(range(len(SLEWS)))),
    # the controller's own registers drive a canary, with short edges
    "reduced": Grid(SLEWS[::2], LOADS[::2], (0,), 1, (0,)),
}


class CharError(Exception):
    pass


# the constraint searches of every key, which start no jobs of their own
LEAVES = ThreadPoolExecutor(max_workers=256)


def scaled(grid, drive):
    """The grid with its loads in multiples of drive 1."""
    if not isinstance(drive, int) or isinstance(drive, bool) or drive < 1:
        raise CharError(f"drive {drive!r} is not a whole number of at least 1")
    return replace(grid, loads=tuple(round(load * drive, 9) for load in grid.loads))


# STIMULUS
class Wave:
    """A piecewise-linear input, in ns and shares of VDD."""

    def __init__(self, level):
        self.points = [(0.0, level)]
        self.level = level

    def to(self, start, level, slew):
        if start < self.points[-1][0]:
            raise CharError(f"wave steps back in time at {start} ns")
        if level == self.level:
            return
        self.points += [(start, self.level), (start + slew, level)]
        self.level = level

    def pwl(self, vdd):
        return "pwl(" + " ".join(f"{t:.6g}n {v * vdd:.6g}" for t, v in self.points) + ")"


class Deck:
    """One ngspice deck: one instance of the cell for each table point."""

    def __init__(self, cell, ports, corner, netlist, title):
        self.cell, self.ports, self.corner = cell, ports, corner
        self.head = [f"* {title}", spice.header(corner, netlist)]
        self.lines, self.names = [], []
        self.count = 0
        self.optional = []                   # measures that may fail, read as None
        self.analysis = "tran"
        self.options = OPTIONS

    def add(self, waves, loads=None, probes=(), start=None):
        """An instance driven by waves {pin: Wave}, its internal nodes set to start {node: volts}
        before the transient; returns its net names."""
        index = self.count
        self.count += 1
        nets = {port: f"{port.lower()}_{index}" for port in self.ports}
        nets["VDD"], nets["VSS"] = f"vdd_{index}", "0"
        self.lines.append(f"xdut{index} {' '.join(nets[port] for port in self.ports)} {self.cell}")
        self.lines.append(f"vvdd_{index} vdd_{index} 0 {self.corner.vdd:g}")
        for pin, wave in waves.items():
            self.lines.append(f"v{pin.lower()}_{index} {nets[pin]} 0 {wave.pwl(self.corner.vdd)}")
        for pin, load in (loads or {}).items():
            self.lines.append(f"c{pin.lower()}_{index} {nets[pin]} 0 {load:g}p")
        if start:
            # seeds only: the instance starts at the DC solution of its state, floating nodes included
            self.lines.append(".nodeset " + " ".join(f"v(xdut{index}.{node})={volts:.6g}"
                                                    for node, volts in start.items()))
        nets["index"] = index
        return nets

    def measure(self, name, text):
        self.names.append(name)
        self.lines.append(f".meas {self.analysis} {name} {text}")

    def delay(self, name, source, source_edge, target, target_edge, after):
        half = self.corner.vdd / 2
        self.measure(name, f"trig v({source}) val={half:g} td={after:.6g}n {source_edge}=1 "
                           f"targ v({target}) val={half:g} td={after:.6g}n {target_edge}=1")

    def slew(self, name, net, edge, after):
        low, high = 0.2 * self.corner.vdd, 0.8 * self.corner.vdd
        first, last = (low, high) if edge == "rise" else (high, low)
        self.measure(name, f"trig v({net}) val={first:g} td={after:.6g}n {edge}=1 "
                           f"targ v({net}) val={last:g} td={after:.6g}n {edge}=1")

    def text(self, stop):
        if stop <= 0:
            # a two-point sweep of a dummy source, because a measure cannot read a single point
            analysis = ["vdummy dummy 0 0", ".dc vdummy 0 1 1"]
        else:
            analysis = [f".tran 10p {stop:.6g}n 0 {STEP_PS}p"]
        return "\n".join(self.head + self.lines + [f".option {self.options}", *analysis, ".end", ""])


# RECORDS
@dataclass
class Record:
    """Runs, instance-ns and CPU time of one cell at one corner."""

    runs: int = 0
    instance_ns: float = 0.0
    cpu_s: float = 0.0
    kinds: dict = field(default_factory=dict)
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)

    def add(self, kind, instances, stop, cpu):
        with self.lock:
            self.runs += 1
            self.instance_ns += instances * stop
            self.cpu_s += cpu
            entry = self.kinds.setdefault(kind, [0, 0.0, 0.0])
            entry[0] += 1
            entry[1] += instances * stop
            entry[2] += cpu


class Runner:
    """Runs the decks of one cell at one corner, each in its own folder."""

    def __init__(self, spec, corner, netlist, folder):
        self.spec, self.corner, self.netlist = spec, corner, Path(netlist)
        if not self.netlist.is_file():
            raise CharError(f"no extracted netlist {self.netlist}; run signoff extract first")
        self.ports = ports(self.netlist, spec.name)
        self.grid = scaled(GRIDS[spec.tables], spec.drive)
        self.folder = Path(folder)
        self.record = Record()
        self.starts = {}                     # (state, levels) of a sequential cell: node voltages
        self.serial = itertools.count()
        self.lock = threading.Lock()

    def deck(self, title, kind):
        deck = Deck(self.spec.name, self.ports, self.corner, self.netlist, title)
        deck.kind = kind
        return deck

    def start(self, state, levels):
        """Node voltages of state at levels, from the states deck."""
        key = (tuple(sorted(state.items())), tuple(sorted(levels.items())))
        if key not in self.starts:
            raise CharError(f"{self.spec.name}: the states deck did not write {dict(state)} at {dict(levels)}")
        return self.starts[key]

    def run(self, deck, stop):
        with self.lock:
            number = next(self.serial)
        folder = self.folder / f"run{number:03d}"
        stop = stop + MARGIN if deck.analysis == "tran" else 0.0
        try:
            values, cpu = spice.run(deck.text(stop), folder, deck.names, optional=deck.optional)
        except SpiceError as error:
            raise CharError(f"{self.spec.name} at {self.corner.name}: {error}") from None
        self.record.add(deck.kind, deck.count, stop, cpu)
        return values


def ports(netlist, cell):
    """Port order of the extracted subcircuit."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharError(f"{netlist} has no subcircuit {cell}")


# LOGIC
def evaluate(function, values):
    """A Liberty function at one assignment of its names. Inversion binds first, then XOR,
    then AND (&, * or a space), then OR (| or +)."""
    tokens = re.findall(r"[A-Za-z_]\w*|[01]|[!&|*+^()]|\S", function)
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else None

    def take():
        nonlocal at
        at += 1
        return tokens[at - 1]

    def atom():
        token = take() if peek() is not None else None
        if token == "!":
            return not atom()
        if token == "(":
            value = either()
            if peek() != ")":
                raise CharError(f"function {function!r} has an unclosed parenthesis")
            take()
            return value
        if token in ("0", "1"):
            return token == "1"
        if token in values:
            return bool(values[token])
        raise CharError(f"function {function!r} names something unknown ({token})")

    def exclusive():
        value = atom()
        while peek() == "^":
            take()
            value = value != atom()
        return value

    def both():
        value = exclusive()
        while peek() is not None and (peek() in "&*" or peek() == "!" or peek() == "(" or
                                      re.fullmatch(r"[A-Za-z_]\w*|[01]", peek())):
            if peek() in "&*":
                take()
            value = exclusive() and value
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value = both() or value
        return value

    result = either()
    if at != len(tokens):
        raise CharError(f"function {function!r} has a stray {tokens[at]!r}")
    return result


def inputs(spec):
    return [pin for pin, direction in spec.directions.items() if direction == "input"]


def outputs(spec):
    return [pin for pin, direction in spec.directions.items() if direction == "output"]


def sides(spec, output, pin):
    """Side states of the other inputs under which pin steers output, with the sense."""
    others = [name for name in inputs(spec) if name != pin]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low = evaluate(spec.function[output], {**side, pin: 0})
        high = evaluate(spec.function[output], {**side, pin: 1})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def worst(values):
    """The largest of values; at least one must be there."""
    values = list(values)
    if not values:
        raise CharError("no value to pick the worst of")
    return max(values)


def least(values):
    values = list(values)
    if not values:
        raise CharError("no value to pick the least of")
    return min(values)


# COMBINATIONAL ARCS
def combinational(runner, output, pin, loads):
    """cell_rise, cell_fall, transitions and energy of one input to one output."""
    vdd = runner.corner.vdd
    side_states = sides(runner.spec, output, pin)
    if not side_states:
        raise CharError(f"{runner.spec.name}: {pin} does not steer {output}")
    sense = side_states[0][1]
    if any(state[1] != sense for state in side_states):
        raise CharError(f"{runner.spec.name}: {pin} to {output} is not unate")

    def place(deck, window, slew, load, side):
        start = 0.2
        rise = start
        fall = rise + slew + window
        stop = fall + slew + window
        waves = {pin: Wave(0)}
        waves[pin].to(rise, 1, slew)
        waves[pin].to(fall, 0, slew)
        for name, level in side.items():
            waves[name] = Wave(level)
        nets = deck.add(waves, {output: load})
        return nets, rise, fall, stop

    # window from the slowest point
    deck = runner.deck(f"{pin} to {output} calibration", "delay")
    slews = runner.grid.slews
    nets, rise, fall, stop = place(deck, CALIBRATION, slews[-1], loads[-1], side_states[0][0])
    out_first = "fall" if sense == "negative_unate" else "rise"
    out_second = "rise" if out_first == "fall" else "fall"
    deck.delay("d1", nets[pin], "rise", nets[output], out_first, rise)
    deck.delay("d2", nets[pin], "fall", nets[output], out_second, fall)
    deck.slew("t1", nets[output], out_first, rise)
    deck.slew("t2", nets[output], out_second, fall)
    values = runner.run(deck, stop)
    window = 1.5 * worst([values["d1"] + values["t1"], values["d2"] + values["t2"]]) * 1e9 + SETTLE

    # table deck
    deck = runner.deck(f"{pin} to {output}, {len(slews)} x {len(loads)} points, {len(side_states)} side states",
                       "delay")
    points = {}
    stop = 0.0
    for (s, slew), (c, load), (k, (side, _)) in itertools.product(
            enumerate(slews), enumerate(loads), enumerate(side_states)):
        nets, rise, fall, end = place(deck, window, slew, load, side)
        i = nets["index"]
        deck.delay(f"d1_{i}", nets[pin], "rise", nets[output], out_first, rise)
        deck.delay(f"d2_{i}", nets[pin], "fall", nets[output], out_second, fall)
        deck.slew(f"t1_{i}", nets[output], out_first, rise)
        deck.slew(f"t2_{i}", nets[output], out_second, fall)
        deck.measure(f"e1_{i}", f"integ i(vvdd_{i}) from={rise:.6g}n to={fall:.6g}n")
        deck.measure(f"e2_{i}", f"integ i(vvdd_{i}) from={fall:.6g}n to={end:.6g}n")
        points[(s, c, k)] = (i, load, fall - rise, end - fall)
        stop = max(stop, end)
    values = runner.run(deck, stop)

    result = {"first": out_first, "sense": sense, "points": {}}
    for (s, c, k), (i, load, first_window, second_window) in points.items():
        charged = load * 1e-12 * vdd * vdd
        energy_first = -values[f"e1_{i}"] * vdd - (charged if out_first == "rise" else 0.0)
        energy_second = -values[f"e2_{i}"] * vdd - (charged if out_second == "rise" else 0.0)
        result["points"][(s, c, k)] = {
            f"cell_{out_first}": values[f"d1_{i}"] * 1e9,
            f"cell_{out_second}": values[f"d2_{i}"] * 1e9,
            f"{out_first}_transition": values[f"t1_{i}"] * 1e9 / 0.6,
            f"{out_second}_transition": values[f"t2_{i}"] * 1e9 / 0.6,
            f"{out_first}_power": energy_first * 1e12,
            f"{out_second}_power": energy_second * 1e12,
        }
    return result


# SEQUENTIAL CELLS
class Model:
    """The ff groups of a cell, stepped as Liberty reads them."""

    def __init__(self, spec):
        self.spec = spec
        self.flops = spec.flip_flops
        clocks = {flop.clocked_on for flop in self.flops}
        clears = {flop.clear for flop in self.flops}
        if len(clocks) != 1 or len(clears) != 1 or not re.fullmatch(r"[A-Za-z_]\w*", next(iter(clocks))):
            raise CharError(f"{spec.name}: the characteriser needs one rising clock and one clear")
        self.clock = next(iter(clocks))
        clear = next(iter(clears))
        match = re.fullmatch(r"!([A-Za-z_]\w*)", clear)
        if not match:
            raise CharError(f"{spec.name}: clear {clear!r} is not an active-low pin")
        self.clear = match.group(1)
        data = [flop.next_state for flop in self.flops if flop.next_state in spec.directions]
        self.data = data[0] if data else None

    def names(self):
        return [flop.name for flop in self.flops]

    def outputs(self, state):
        return {pin: evaluate(self.spec.function[pin], state) for pin in outputs(self.spec)}

    def step(self, state, levels, previous_clock):
        """State after the inputs move to levels."""
        state = dict(state)
        if not levels[self.clear]:
            return {name: 0 for name in state}
        if levels[self.clock] and not previous_clock:
            known = {**levels, **state}
            state = {flop.name: int(evaluate(flop.next_state, known)) for flop in self.flops}
        return state

    def states(self):
        """States that the write sequence reaches: cleared, then one more per clock edge."""
        found, state = [], {name: 0 for name in self.names()}
        levels = {pin: 1 for pin in inputs(self.spec)}
        levels[self.clock] = 0
        for _ in range(len(self.flops) + 1):
            if state not in found:
                found.append(state)
            state = self.step(state, {**levels, self.clock: 1}, 0)
        return found


class Script:
    """Waves of one instance, laid out along a time cursor."""

    def __init__(self, model, window, spec=None):
        self.model, self.window = model, window
        self.waves = {pin: Wave(0) for pin in inputs(spec or model.spec)}
        self.time = 0.2

    def set(self, pin, level, slew=EDGE, wait=None):
        start = self.time
        self.waves[pin].to(start, level, slew)
        self.time = start + slew + (self.window if wait is None else wait)
        return start

    def pulse(self, pin, level, width):
        """A pulse to level and back, width long between its 50 % points. A pulse narrower than
        an edge is a triangle at the slope of a full edge, turning before it reaches the rail."""
        start, wave = self.time, self.waves[pin]
        back = wave.level
        if width >= EDGE:
            wave.to(start, level, EDGE)
            wave.to(start + width, back, EDGE)
        else:
            half = (EDGE + width) / 2
            wave.to(start, back + (level - back) * half / EDGE, half)
            wave.to(start + half, back, half)
        self.time = start + width + EDGE + self.window
        return start

    def begin(self, levels):
        """Inputs at levels from time 0, for an instance that starts in its state by .nodeset."""
        for pin, level in levels.items():
            if pin not in self.waves:
                raise CharError(f"{self.model.spec.name} has no input {pin}")
            self.waves[pin] = Wave(level)

    def write(self, state):
        """Cleared, then clocked on data high until the ff groups hold state."""
        model = self.model
        self.set(model.clear, 1, wait=SETTLE)
        current = {name: 0 for name in model.names()}
        if model.data and current != state:
            self.set(model.data, 1, wait=SETTLE)
        for _ in range(len(model.flops)):
            if current == state:
                break
            self.set(model.clock, 1)
            self.set(model.clock, 0)
            current = model.step(current, {pin: wave.level for pin, wave in self.waves.items()}
                                 | {model.clock: 1}, 0)
        if current != state:
            raise CharError(f"{model.spec.name}: the write sequence cannot reach {state}")


def output_edges(model, before, after):
    """Outputs that move between two states, with their edge."""
    first, second = model.outputs(before), model.outputs(after)
    return {pin: "rise" if second[pin] else "fall" for pin in first if first[pin] != second[pin]}


def loaded(model, load):
    return {pin: load for pin in outputs(model.spec)}


def ready(model):
    """Input levels before a measured clock edge: the clear released, data high, the clock low."""
    levels = {pin: 0 for pin in inputs(model.spec)}
    levels[model.clear] = 1
    if model.data:
        levels[model.data] = 1
    return levels


def written(model, state):
    """Input levels at the end of the write sequence of state: data is raised only when a clock
    edge is needed to reach it."""
    levels = {pin: 0 for pin in inputs(model.spec)}
    levels[model.clear] = 1
    if model.data and any(state.values()):
        levels[model.data] = 1
    return levels


def reach(model, state, levels):
    """A state of the write sequence and the input moves, one pin at a time, that take the cell
    from it to state at levels, the fewest moves first; None where no moves do."""
    pins = inputs(model.spec)

    def key(at, where):
        return tuple(sorted(at.items())), tuple(where[pin] for pin in pins)

    queue, seen = deque(), set()
    for first in model.states():
        queue.append((first, written(model, first), first, []))
        seen.add(key(first, written(model, first)))
    while queue:
        at, where, first, moves = queue.popleft()
        if at == state and where == levels:
            return first, moves
        for pin in pins:
            moved = {**where, pin: 1 - where[pin]}
            after = model.step(at, moved, where[model.clock])
            if key(after, moved) not in seen:
                seen.add(key(after, moved))
                queue.append((after, moved, first, moves + [(pin, moved[pin])]))
    return None


def write_states(runner, model):
    """Every state at every input level that reaches it, written once in a transient of its own
    with STATE_WAIT after each edge; the node voltages read back 2 ns later seed the DC solution
    (.nodeset) from which the other decks' instances start, in place of a write sequence of their own."""
    internal = nodes(runner.netlist, runner.spec.name, runner.ports)
    wanted = []
    for state in model.states():
        for levels in itertools.product((0, 1), repeat=len(inputs(model.spec))):
            levels = dict(zip(inputs(model.spec), levels))
            route = reach(model, state, levels)
            if route is not None:
                wanted.append((state, levels, route))

    def fill(deck, case):
        state, levels, (first, moves) = wanted[case]
        script = Script(model, STATE_WAIT)
        script.write(first)
        for pin, level in moves:
            script.set(pin, level)
        settled = script.time + LEAK_SETTLE
        nets = deck.add(script.waves)
        i = nets["index"]
        for k, node in enumerate(internal):
            deck.measure(f"n{k}_{i}", f"find v(xdut{i}.{node}) at={settled:.6g}n")
        return {case: i}, settled

    found = decks(runner, "state", "states", list(range(len(wanted))), fill)
    for case, (i, values) in sorted(found.items()):
        state, levels, _ = wanted[case]
        key = (tuple(sorted(state.items())), tuple(sorted(levels.items())))
        runner.starts[key] = {node: values[f"n{k}_{i}"] for k, node in enumerate(internal)}


def clock_table(runner, model, loads):
    """Clock-to-output tables, their energies and the clock pin's own energy."""
    vdd = runner.corner.vdd
    states = model.states()
    slews = runner.grid.slews

    def place(deck, window, slew, load, started=True):
        script = Script(model, window)
        levels = ready(model)
        if started:
            script.begin(levels)
        else:
            script.write(states[-2])
            for pin, level in levels.items():
                if script.waves[pin].level != level:
                    script.set(pin, level, wait=SETTLE)
        events = []
        start = script.set(model.clock, 1, slew)
        events.append(("up", start, script.time, output_edges(model, states[-2], states[-1])))
        script.set(model.clock, 0, slew)
        if model.data:
            script.set(model.data, 0, wait=SETTLE)
            start = script.set(model.clock, 1, slew)
            events.append(("down", start, script.time, output_edges(model, states[-1], states[0])))
        nets = deck.add(script.waves, loaded(model, load), start=runner.start(states[-2], levels) if started else None)
        return nets, events, script.time

    def measure(deck, nets, events, tag):
        i = nets["index"]
        for name, start, end, edges in events:
            for pin, edge in edges.items():
                deck.delay(f"d_{name}_{pin.lower()}_{tag}", nets[model.clock], "rise", nets[pin], edge, start)
                deck.slew(f"t_{name}_{pin.lower()}_{tag}", nets[pin], edge, start)
            deck.measure(f"e_{name}_{tag}", f"integ i(vvdd_{i}) from={start:.6g}n to={end:.6g}n")

    deck = runner.deck(f"{model.clock} calibration", "delay")
    nets, events, stop = place(deck, CALIBRATION, slews[-1], loads[-1], started=False)
    measure(deck, nets, events, "c")
    values = runner.run(deck, stop)
    slowest = worst(values[f"d_{name}_{pin.lower()}_c"] + values[f"t_{name}_{pin.lower()}_c"]
                  for name, _, _, edges in events for pin in edges)
    window = 1.5 * slowest * 1e9 + SETTLE
    write_states(runner, model)

    def fill(deck, key):
        s, c = key
        nets, events, end = place(deck, window, slews[s], loads[c])
        measure(deck, nets, events, str(nets["index"]))
        return {key: (nets["index"], events, loads[c])}, end

    found = decks(runner, f"{model.clock} to outputs", "delay",
                  list(itertools.product(range(len(slews)), range(len(loads)))), fill)
    result = {"window": window, "points": {}}
    for (s, c), ((i, events, load), values) in found.items():
        point = {}
        for name, start, end, edges in events:
            energy = -values[f"e_{name}_{i}"] * vdd
            energy -= sum(load * 1e-12 * vdd * vdd for edge in edges.values() if edge == "rise")
            point[f"energy_{name}"] = energy * 1e12
            for pin, edge in edges.items():
                point[(pin, f"cell_{edge}")] = values[f"d_{name}_{pin.lower()}_{i}"] * 1e9
                point[(pin, f"{edge}_transition")] = values[f"t_{name}_{pin.lower()}_{i}"] * 1e9 / 0.6
                point[(pin, f"{edge}_power")] = energy * 1e12
        result["points"][(s, c)] = point
    return result


def decks(runner, title, kind, keys, fill):
    """Table decks, one for each table point. fill(deck, key) adds the point's instances and
    returns ({entry key: entry}, stop); the result maps each entry key to (entry, values of its deck)."""

    def one(key):
        deck = runner.deck(f"{title} at {key}", kind)
        placed, stop = fill(deck, key)
        values = runner.run(deck, stop)
        return {name: (entry, values) for name, entry in placed.items()}

    found = {}
    for job in [LEAVES.submit(one, key) for key in keys]:
        found.update(job.result())
    return found


def clear_table(runner, model, loads, window):
    """Clear-to-output tables of every side state, each state's own delay, transition and energy."""
    vdd = runner.corner.vdd
    slews = runner.grid.slews
    full = model.states()[-1]
    sides = clear_sides(model)
    edges = output_edges(model, full, {name: 0 for name in full})

    def fill(deck, key):
        s, c = key
        slew, load = slews[s], loads[c]
        placed, stop = {}, 0.0
        for k, side in enumerate(sides):
            script = Script(model, window)
            levels = {**ready(model), **side}
            script.begin(levels)
            fall = script.set(model.clear, 0, slew)
            nets = deck.add(script.waves, loaded(model, load), start=runner.start(full, levels))
            i = nets["index"]
            for pin, edge in edges.items():
                deck.delay(f"d_{pin.lower()}_{i}", nets[model.clear], "fall", nets[pin], edge, fall)
                deck.slew(f"t_{pin.lower()}_{i}", nets[pin], edge, fall)
            deck.measure(f"e_fall_{i}", f"integ i(vvdd_{i}) from={fall:.6g}n to={script.time:.6g}n")
            placed[(s, c, k)] = i
            stop = max(stop, script.time)
        return placed, stop

    found = decks(runner, f"{model.clear} to outputs, {len(sides)} side states", "clear",
                  list(itertools.product(range(len(slews)), range(len(loads)))), fill)
    points = {}
    for (s, c, k), (i, values) in found.items():
        charged = sum(loads[c] * 1e-12 * vdd * vdd for edge in edges.values() if edge == "rise")
        point = {(model.clear, "energy_fall"): (-values[f"e_fall_{i}"] * vdd - charged) * 1e12}
        for pin, edge in edges.items():
            point[(pin, f"cell_{edge}")] = values[f"d_{pin.lower()}_{i}"] * 1e9
            point[(pin, f"{edge}_transition")] = values[f"t_{pin.lower()}_{i}"] * 1e9 / 0.6
        points[(s, c, k)] = point
    return {"edges": edges, "sides": sides, "points": points}


# CONSTRAINT SEARCH
class Bracket:
    """A search on a continuous figure of the offset. margin(offset) is the figure less its
    limit: above zero, or infinite where the output never moved, the cell fails; at or below
    zero it works; it falls as the offset grows. Each round narrows the bracket between the
    largest failing and the least working offset, and the result is read between its ends."""

    def __init__(self, where, low, high):
        if not high > low:
            raise CharError(f"{where}: the bracket {low:.4g} to {high:.4g} ns is empty")
        self.where = where
        self.low, self.high = low, high
        self.samples = {}
        self.guess = None
        self.opening = high - low
        self.narrowing = True                # the last round at least halved the bracket

    def first(self):
        """The bracket's ends and OPENING offsets evenly between them."""
        width = self.high - self.low
        return [self.low, *(self.low + width * k / (OPENING + 1) for k in range(1, OPENING + 1)), self.high]

    def take(self, offsets, margins):
        """Margins of simulated offsets. The first round must fail at the low end and work at the high end."""
        opening = not self.samples
        for offset, margin in zip(offsets, margins, strict=True):
            if margin is None or math.isnan(margin):
                raise CharError(f"{self.where}: no figure at {offset:.6g} ns")
            self.samples[offset] = margin
        if opening:
            low, high = self.samples.get(self.low), self.samples.get(self.high)
            if low is None or high is None or low <= 0 or high > 0:
                raise CharError(f"{self.where}: the bracket {self.low:.4g} to {self.high:.4g} ns does not "
                                f"change verdict (low end {'works' if low is not None and low <= 0 else 'fails'}, "
                                f"high end {'works' if high is not None and high <= 0 else 'fails'})")
        inside = sorted(offset for offset in self.samples if self.low <= offset <= self.high)
        high = next(offset for offset in inside if self.samples[offset] <= 0)
        low = max(offset for offset in inside if offset < high and self.samples[offset] > 0)
        self.narrowing = opening or (high - low) <= (self.high - self.low) / 2
        self.low, self.high = low, high

    @property
    def width(self):
        return self.high - self.low

    @property
    def done(self):
        return self.width < TOLERANCE

    def estimate(self):
        """Root of the margin: inverse quadratic through the bracket's ends and the nearest finite
        offset beside them, else the line through the ends."""
        low, high = self.samples[self.low], self.samples[self.high]
        line = self.low + self.width * low / (low - high)
        beside = [offset for offset in self.samples if not self.low <= offset <= self.high
                  and math.isfinite(self.samples[offset])]
        if not beside:
            return line
        third = min(beside, key=lambda offset: min(abs(offset - self.low), abs(offset - self.high)))
        points = [(self.samples[x], x) for x in (self.low, self.high, third)]
        if len({margin for margin, _ in points}) < 3:
            return line
        guess = sum(x * math.prod(-other / (margin - other) for other, _ in points if other != margin)
                    for margin, x in points)
        return guess if self.low < guess < self.high else line

    def next(self):
        """Offsets of the next round: OFFSETS evenly inside the bracket while its low end has no
        finite margin or the last round did not halve it, else a guess with one offset each side."""
        width = self.width
        if not math.isfinite(self.samples[self.low]) or not self.narrowing or width > self.opening / NEAR:
            offsets = [self.low + width * k / (OFFSETS + 1) for k in range(1, OFFSETS + 1)]
        else:
            guess = self.estimate()
            spread = width / 8 if self.guess is None else max(TOLERANCE / 4, 2 * abs(guess - self.guess))
            spread = min(spread, width / 4)
            self.guess = guess
            edge = width / 16
            offsets = [min(max(x, self.low + edge), self.high - edge) for x in (guess - spread, guess, guess + spread)]
        offsets = sorted({round(x, 9) for x in offsets} - set(self.samples))
        return offsets or [self.low + width / 2]

    def value(self):
        """The offset where the line between the bracket's ends crosses zero, or the working end
        where the failing end has no finite margin."""
        if not self.done:
            raise CharError(f"{self.where}: the bracket is {self.width * 1e3:.3g} ps wide, "
                            f"not under {TOLERANCE * 1e3:g} ps")
        low, high = self.samples[self.low], self.samples[self.high]
        if not math.isfinite(low):
            return self.high
        return self.low + self.width * low / (low - high)


def solve(where, low, high, simulate, rounds=ROUNDS):
    """Least working offset in low to high; simulate(number, offsets) gives their margins."""
    bracket = Bracket(where, low, high)
    offsets = bracket.first()
    for number in range(rounds):
        bracket.take(offsets, simulate(number, offsets))
        if bracket.done:
            return bracket.value()
        offsets = bracket.next()
    raise CharError(f"{where}: the bracket is still {bracket.width * 1e3:.3g} ps wide after {rounds} rounds")


def search(runner, title, brackets, place, kind="constraint"):
    """Least working offset at each key, each key in decks of its own, one a round.

    place(deck, key, offset) adds an instance and returns (margin, stop); margin(values) is its
    figure less the limit."""

    def one(key):
        low, high = brackets[key]

        def simulate(number, offsets):
            deck, margins, stop = runner.deck(f"{title} at {key}, round {number + 1}", kind), [], 0.0
            deck.options = SEARCH
            for offset in offsets:
                margin, end = place(deck, key, offset)
                margins.append(margin)
                stop = max(stop, end)
            values = runner.run(deck, stop)
            return [margin(values) for margin in margins]

        return solve(f"{runner.spec.name} at {runner.corner.name}: {title} at {key}", low, high, simulate)

    jobs = {key: LEAVES.submit(one, key) for key in brackets}
    return {key: job.result() for key, job in jobs.items()}


def pushed(deck, nets, pin, level, edge, limit, end):
    """A margin: the delay from edge to pin's half-swing crossing toward level, less limit.
    It is infinite where pin has not crossed, or has not settled within 10 % of the rail by end."""
    vdd = deck.corner.vdd
    i = nets["index"]
    deck.measure(f"cross_{i}", f"when v({nets[pin]})={vdd / 2:g} {'rise' if level else 'fall'}=1 td={edge:.6g}n")
    deck.optional.append(f"cross_{i}")
    deck.measure(f"end_{i}", f"find v({nets[pin]}) at={end:.6g}n")

    def margin(values):
        crossing, final = values[f"cross_{i}"], values[f"end_{i}"]
        settled = final > HIGH * vdd if level else final < LOW * vdd
        if crossing is None or not settled:
            return math.inf
        return crossing * 1e9 - edge - limit
    return margin


def peak(deck, nets, pin, start, end):
    """A margin: the highest level of pin from start to end, less 10 % of the swing, in volts."""
    vdd = deck.corner.vdd
    i = nets["index"]
    deck.measure(f"peak_{i}", f"max v({nets[pin]}) from={start:.6g}n to={end:.6g}n")
    return lambda values: values[f"peak_{i}"] - LOW * vdd


class Timing:
    """What the constraint decks take from the clock table."""

    def __init__(self, model, clock, window):
        self.model, self.window = model, window
        self.output = next(pin for pin in outputs(model.spec)
                           if evaluate(model.spec.function[pin], {name: 1 for name in model.names()}))
        self.clock = clock

    def delay(self, slew_index, level):
        edge = "cell_rise" if level else "cell_fall"
        return self.clock["points"][(slew_index, 0)][(self.output, edge)]


def setup_hold(runner, timing, kind):
    """setup_rising or hold_rising of the data pin, rise and fall constraints on the grid's points:
    the data offset at which clock-to-output delay has grown by PUSHOUT."""
    model = timing.model
    slews, positions = runner.grid.slews, runner.grid.constraint
    light = loaded(model, runner.grid.loads[0])
    brackets = {}
    for data, clock, new in itertools.product(positions, positions, (1, 0)):
        d = timing.delay(clock, new if kind == "setup" else 1 - new)
        brackets[(data, clock, new)] = (-d, 2 * d + slews[data] / 2)

    def place(deck, key, value):
        data, clock, new = key
        data_slew, clock_slew = slews[data], slews[clock]
        low, high = brackets[key]
        captured = new if kind == "setup" else 1 - new
        script = Script(model, timing.window)
        state, levels = {name: 1 - captured for name in model.names()}, {**ready(model), model.data: 1 - new}
        script.begin(levels)
        if kind == "setup":
            edge = script.time + high + data_slew / 2 + clock_slew / 2
            data_start = edge - value - data_slew / 2
        else:
            edge = script.time - low + data_slew / 2 + clock_slew / 2
            data_start = edge + value - data_slew / 2
        script.waves[model.data].to(data_start, new, data_slew)
        script.waves[model.clock].to(edge - clock_slew / 2, 1, clock_slew)
        d = timing.delay(clock, captured)
        end = max(edge + PUSHOUT * d, data_start + data_slew) + timing.window
        nets = deck.add(script.waves, light, start=runner.start(state, levels))
        return pushed(deck, nets, timing.output, captured, edge, PUSHOUT * d, end), end

    found = search(runner, f"{kind} of {model.data}", brackets, place)
    return {"rise_constraint": {(data, clock): found[(data, clock, 1)] for data, clock in
                                itertools.product(positions, positions)},
            "fall_constraint": {(data, clock): found[(data, clock, 0)] for data, clock in
                                itertools.product(positions, positions)}}


def recovery_removal(runner, timing, kind):
    """recovery_rising or removal_rising of the clear pin on the grid's points. A cell of n stages
    shows the edge that the release met on its output n edges later. Recovery is the release
    offset at which that edge's delay has grown by PUSHOUT; removal has no output edge on its
    working side, so it is the offset at which the output's peak after the edge falls to 10 %
    of the swing."""
    model = timing.model
    slews, positions = runner.grid.slews, runner.grid.constraint
    light = loaded(model, runner.grid.loads[0])
    stages = len(model.flops)
    brackets = {}
    for release, clock in itertools.product(positions, positions):
        d = timing.delay(clock, 1)
        brackets[(release, clock)] = (-d, 2 * d + slews[release] / 2)

    def place(deck, key, value):
        release, clock = key
        release_slew, clock_slew = slews[release], slews[clock]
        low, high = brackets[key]
        waves = {pin: Wave(0) for pin in inputs(model.spec)}
        start = 0.2
        if model.data:
            waves[model.data].to(start, 1, EDGE)
        ready = start + EDGE + SETTLE
        if kind == "recovery":
            edge = ready + high + release_slew / 2 + clock_slew / 2
            waves[model.clear].to(edge - value - release_slew / 2, 1, release_slew)
        else:
            edge = ready - low + release_slew / 2 + clock_slew / 2
            waves[model.clear].to(edge + value - release_slew / 2, 1, release_slew)
        period = high - low + release_slew + clock_slew + timing.window
        edges = [edge + n * period for n in range(stages)]
        for at in edges:
            waves[model.clock].to(at - clock_slew / 2, 1, clock_slew)
            waves[model.clock].to(at + period / 2 - clock_slew / 2, 0, clock_slew)
        d = timing.delay(clock, 1)
        end = edges[-1] + PUSHOUT * d + timing.window
        nets = deck.add(waves, light)
        if kind == "recovery":
            return pushed(deck, nets, timing.output, 1, edges[-1], PUSHOUT * d, end), end
        return peak(deck, nets, timing.output, edge, end), end

    found = search(runner, f"{kind} of {model.clear}", brackets, place)
    return {"rise_constraint": found}


def clear_sides(model):
    """Levels of the other inputs while a clear pulse is judged, the clock set first."""
    others = sorted((pin for pin in inputs(model.spec) if pin != model.clear), key=lambda pin: pin != model.clock)
    return [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def pulse_widths(runner, timing):
    """Least high and low clock pulse, at which the delay of the edge it ends has grown by
    PUSHOUT, and least clear pulse over the levels of the other inputs, after which the output
    stays within 10 % of ground, at the fastest edge."""
    model = timing.model
    light = loaded(model, runner.grid.loads[0])
    states = model.states()
    sides = clear_sides(model)
    d = timing.delay(0, 1)
    keys = ["clock_high", "clock_low"] + [("clear_low", k) for k in range(len(sides))]
    brackets = {key: (NARROWEST, 3 * d) for key in keys}
    first = states[-3] if len(states) > 2 else states[0]
    before_low = model.step(first, {**ready(model), model.clock: 1} | ({model.data: 0} if model.data else {}), 0)

    def place(deck, key, value):
        script = Script(model, timing.window)
        if key == "clock_high":
            levels = ready(model)
            script.begin(levels)
            start = script.pulse(model.clock, 1, value)
            nets = deck.add(script.waves, light, start=runner.start(states[-2], levels))
            edge = start + EDGE / 2
        elif key == "clock_low":
            # the clock rose on data 0, so the pulse's rising end moves the output
            levels = {**ready(model), model.clock: 1}
            script.begin(levels)
            edge = script.pulse(model.clock, 0, value) + EDGE / 2 + value
            nets = deck.add(script.waves, light, start=runner.start(before_low, levels))
        else:
            levels = {**ready(model), **sides[key[1]]}
            script.begin(levels)
            script.pulse(model.clear, 0, value)
            nets = deck.add(script.waves, light, start=runner.start(states[-1], levels))
            return peak(deck, nets, timing.output, script.time - timing.window / 2, script.time), script.time
        end = edge + PUSHOUT * d + timing.window
        return pushed(deck, nets, timing.output, 1, edge, PUSHOUT * d, end), end

    found = search(runner, "pulse widths", brackets, place, "width")
    return {"clock_high": found["clock_high"], "clock_low": found["clock_low"],
            "clear_low": worst(found[("clear_low", k)] for k in range(len(sides)))}


# PINS AND LEAKAGE
LEAK_SETTLE = 2.0                            # ns from the last edge to the node readback


def held(model, state, levels):
    """Whether moving the inputs to levels, clock last, keeps state and outputs."""
    current = {pin: 1 for pin in inputs(model.spec)}
    current[model.clock] = 0
    clock = 0
    for pin in sorted(levels, key=lambda pin: pin == model.clock):
        current[pin] = levels[pin]
        moved = model.step(state, current, clock)
        clock = current[model.clock]
        if moved != state:
            return False
    return True


def situations(model):
    """Reachable states with input levels that keep them."""
    found = []
    for state in model.states():
        for levels in itertools.product((0, 1), repeat=len(inputs(model.spec))):
            levels = dict(zip(inputs(model.spec), levels))
            if held(model, state, levels):
                found.append((state, levels))
    return found


def prepare(script, runner, model, state, levels):
    """Inputs at levels, a sequential cell started in state by .nodeset; returns the start."""
    if model is not None:
        script.begin(levels)
        return runner.start(state, levels)
    for pin in levels:
        script.set(pin, levels[pin], wait=SETTLE)
    return None


def when(spec, model, state, levels):
    """Liberty's when: input levels and the outputs they give."""
    missing = [pin for pin in inputs(spec) if pin not in levels]
    if missing:
        raise CharError(f"{spec.name}: no level for {', '.join(missing)}")
    values = dict(levels)
    if model is not None:
        values.update(model.outputs(state))
    else:
        values.update({pin: evaluate(spec.function[pin], levels) for pin in outputs(spec)})
    return "&".join(name if values[name] else f"!{name}" for name in values)


def nodes(netlist, cell, ports):
    """Internal nets of the extracted subcircuit."""
    found, inside, seen = [], False, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            seen = seen or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0][0] in "*+":
            continue
        kind = words[0][0].upper()
        terminals = words[1:5] if kind in "XM" else words[1:3] if kind in "CRDV" else []
        for net in terminals:
            if net not in ports and net != "0" and "=" not in net and net not in found:
                found.append(net)
    if not seen:
        raise CharError(f"{netlist} has no subcircuit {cell}")
    return found


def pins_and_leakage(runner, model, window):
    """Capacitance and energy of each input pin, and leakage of each state. Each state has a
    transient of its own, from which its node voltages are read back to seed a DC solution, and
    the leakage is read there, because currents in a transient take microseconds to settle."""
    spec, vdd = runner.spec, runner.corner.vdd
    if model is None:
        cases = [({}, dict(zip(inputs(spec), levels)))
                 for levels in itertools.product((0, 1), repeat=len(inputs(spec)))]
    else:
        cases = situations(model)
    internal = nodes(runner.netlist, spec.name, runner.ports)
    slews, capacitance, energy = runner.grid.slews, runner.grid.capacitance, runner.grid.energy
    toggled = sorted({capacitance, *energy})

    # start, read back, toggle: one deck for each state
    def fill(deck, case):
        state, levels = cases[case]
        script = Script(model, window, spec)
        start = prepare(script, runner, model, state, levels)
        settled = script.time + LEAK_SETTLE
        script.time = settled + SETTLE
        toggles = {}
        for pin in inputs(spec):
            if levels[pin]:
                continue
            if model is not None:
                if not held(model, state, {**levels, pin: 1}):
                    continue
                quiet = True
            else:
                quiet = all(evaluate(spec.function[out], levels) == evaluate(spec.function[out], {**levels, pin: 1})
                            for out in outputs(spec))
            edges = {}
            for index in toggled:
                rise = script.set(pin, 1, slews[index], wait=SETTLE)
                fall = script.set(pin, 0, slews[index], wait=SETTLE)
                edges[index] = (rise, fall, script.time)
            toggles[pin] = (edges, quiet)
        nets = deck.add(script.waves, start=start)
        i = nets["index"]
        for k, node in enumerate(internal):
            deck.measure(f"n{k}_{i}", f"find v(xdut{i}.{node}) at={settled:.6g}n")
        for pin, (edges, quiet) in toggles.items():
            source = f"v{pin.lower()}_{i}"
            rise, fall, end = edges[capacitance]
            deck.measure(f"qr_{pin.lower()}_{i}", f"integ i({source}) from={rise:.6g}n to={fall:.6g}n")
            deck.measure(f"qf_{pin.lower()}_{i}", f"integ i({source}) from={fall:.6g}n to={end:.6g}n")
            if not quiet:
                continue
            for index in energy:
                rise, fall, end = edges[index]
                deck.measure(f"er{index}_{pin.lower()}_{i}", f"integ i(vvdd_{i}) from={rise:.6g}n to={fall:.6g}n")
                deck.measure(f"ef{index}_{pin.lower()}_{i}", f"integ i(vvdd_{i}) from={fall:.6g}n to={end:.6g}n")
        return {case: (i, toggles)}, script.time

    found = decks(runner, "pin capacitance, pin energy and state", "pins", list(range(len(cases))), fill)
    placed = [(*cases[case], i, toggles, values) for case, ((i, toggles), values) in sorted(found.items())]

    # leakage from DC
    dc = runner.deck("leakage of each state", "pins")
    dc.analysis = "dc"
    instances = []
    for state, levels, i, _, values in placed:
        nets = dc.add({pin: Wave(level) for pin, level in levels.items()},
                      start={node: values[f"n{k}_{i}"] for k, node in enumerate(internal)})
        j = nets["index"]
        instances.append(j)
        dc.measure(f"leak_{j}", f"find i(vvdd_{j}) at=0")
        for pin, level in levels.items():
            if level:
                dc.measure(f"leak_{pin.lower()}_{j}", f"find i(v{pin.lower()}_{j}) at=0")
    found = runner.run(dc, 0.0)

    leakage, pins = {}, {pin: [] for pin in inputs(spec)}
    for (state, levels, i, toggles, values), j in zip(placed, instances):
        current = -found[f"leak_{j}"] - sum(found[f"leak_{pin.lower()}_{j}"] for pin, level in levels.items() if level)
        power = current * vdd * 1e12
        condition = when(spec, model, state, levels)
        leakage[condition] = worst([leakage.get(condition, power), power])
        for pin, (edges, quiet) in toggles.items():
            name = pin.lower()
            entry = {"rise_capacitance": -values[f"qr_{name}_{i}"] / vdd * 1e12,
                     "fall_capacitance": values[f"qf_{name}_{i}"] / vdd * 1e12}
            if quiet:
                entry["rise_power"] = [(-values[f"er{index}_{name}_{i}"] * vdd
                                        - current * vdd * (edges[index][1] - edges[index][0]) * 1e-9) * 1e12
                                       for index in energy]
                entry["fall_power"] = [(-values[f"ef{index}_{name}_{i}"] * vdd
                                        - current * vdd * (edges[index][2] - edges[index][1]) * 1e-9) * 1e12
                                       for index in energy]
            pins[pin].append(entry)
    for pin, entries in pins.items():
        if not entries:
            raise CharError(f"{spec.name}: no state lets {pin} toggle without moving an output")
        found = {name: worst(entry[name] for entry in entries)
                 for name in ("rise_capacitance", "fall_capacitance")}
        quiet = [entry for entry in entries if "rise_power" in entry]
        for name in ("rise_power", "fall_power") if quiet else ():
            found[name] = [worst(entry[name][index] for entry in quiet) for index in range(len(energy))]
        pins[pin] = found
    return {"leakage": leakage, "pins": pins}


# ONE CELL AT ONE CORNER
def grid(points, name, rows, columns, pick=worst):
    """A table from points keyed by (row, column, ...), the worst over the rest of the key."""
    return [[pick(value[name] for key, value in points.items() if key[:2] == (row, column))
             for column in range(columns)] for row in range(rows)]


def slowest_state(points, delay, name, rows, columns):
    """A table of name at each point's slowest side state: the one whose delay is the largest,
    the first of them on a tie. points are keyed by (row, column, state)."""
    table = []
    for row in range(rows):
        table.append([])
        for column in range(columns):
            states = sorted(key[2] for key in points if key[:2] == (row, column))
            if not states:
                raise CharError(f"no side state at point ({row}, {column})")
            k = max(states, key=lambda k: (points[(row, column, k)][delay], -k))
            table[-1].append(points[(row, column, k)][name])
    return table


def condition(side):
    """when and sdf_cond of one side state."""
    when = "&".join(pin if level else f"!{pin}" for pin, level in side.items())
    sdf = " && ".join(f"{pin} == 1'b{level}" for pin, level in side.items())
    return when, sdf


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
                for corner in spice.corners() for spec in specs}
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
