import itertools
import re
from collections import deque

from .logic import evaluate, inputs, outputs, worst
from .stimulus import CALIBRATION, EDGE, LEAK_SETTLE, LEAVES, SETTLE, STATE_WAIT, CharError, Wave, nodes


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
            # data 0 reaches the outputs of a cell of n stages on the n-th edge
            script.set(model.data, 0, wait=SETTLE)
            state, low = states[-1], {**levels, model.data: 0, model.clock: 1}
            for _ in model.flops:
                start = script.set(model.clock, 1, slew)
                after = model.step(state, low, 0)
                edges = output_edges(model, state, after)
                if edges:
                    events.append(("down", start, script.time, edges))
                    break
                state = after
                script.set(model.clock, 0, slew)
            else:
                raise CharError(f"{model.spec.name}: data 0 never reaches an output")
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


def clear_sides(model):
    """Levels of the other inputs while a clear pulse is judged, the clock set first."""
    others = sorted((pin for pin in inputs(model.spec) if pin != model.clear), key=lambda pin: pin != model.clock)
    return [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]
