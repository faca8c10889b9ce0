import itertools
import re

from .stimulus import CALIBRATION, SETTLE, CharError, Wave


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


# TABLES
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
