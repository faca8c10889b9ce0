import itertools
import math

from .logic import evaluate, inputs, outputs, worst
from .stimulus import (EDGE, HIGH, LEAVES, LOW, NARROWEST, NEAR, OFFSETS, OPENING, PUSHOUT, ROUNDS, SEARCH,
                       SETTLE, TOLERANCE, WIDENINGS, CharError, Wave)
from .sequential import Script, clear_sides, loaded, ready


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


def solve(where, low, high, simulate, rounds=ROUNDS, widenings=WIDENINGS):
    """Least working offset in low to high; simulate(number, offsets) gives their margins. A first
    bracket whose ends agree is widened by its own width on the side that should have changed,
    because a slow input edge moves the boundary past a bracket set by the delay alone."""
    bracket = Bracket(where, low, high)
    offsets = bracket.first()
    for number in range(rounds):
        margins = simulate(number, offsets)
        if not bracket.samples and widenings:
            ends = dict(zip(offsets, margins))
            works = [ends[x] is not None and ends[x] <= 0 for x in (bracket.low, bracket.high)]
            fails = [ends[x] is not None and ends[x] > 0 for x in (bracket.low, bracket.high)]
            if all(works) or all(fails):
                widenings -= 1
                width = bracket.width
                bracket = Bracket(where, bracket.low - width, bracket.high) if all(works) else \
                    Bracket(where, bracket.low, bracket.high + width)
                offsets = bracket.first()
                continue
        bracket.take(offsets, margins)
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
    the data offset at which clock-to-output delay has grown by PUSHOUT. A cell of n stages shows
    the captured value on its output n edges later, and that edge is judged."""
    model = timing.model
    slews, positions = runner.grid.slews, runner.grid.constraint
    light = loaded(model, runner.grid.loads[0])
    stages = len(model.flops)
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
        period = high - low + data_slew + clock_slew + timing.window
        edges = [edge + n * period for n in range(stages)]
        for at in edges[:-1]:
            script.waves[model.clock].to(at - clock_slew / 2, 1, clock_slew)
            script.waves[model.clock].to(at + period / 2 - clock_slew / 2, 0, clock_slew)
        script.waves[model.clock].to(edges[-1] - clock_slew / 2, 1, clock_slew)
        d = timing.delay(clock, captured)
        end = max(edges[-1] + PUSHOUT * d, data_start + data_slew) + timing.window
        nets = deck.add(script.waves, light, start=runner.start(state, levels))
        return pushed(deck, nets, timing.output, captured, edges[-1], PUSHOUT * d, end), end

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
    # one edge short of the last state, so the rising end of a low pulse moves the output
    before_low = states[-2]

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
