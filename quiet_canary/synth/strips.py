import math
from dataclasses import dataclass, replace
from functools import lru_cache

from .netlist import SynthError

SEARCH_LIMIT = 20000
IMPROVE_LIMIT = 20000


@dataclass(frozen=True)
class Finger:
    name: str
    device: str
    kind: str
    left: str
    gate: str
    right: str
    width: float
    length: float

    def flipped(self):
        return replace(self, left=self.right, right=self.left)


@dataclass(frozen=True)
class Pair:
    p: Finger | None
    n: Finger | None

    @property
    def key(self):
        return tuple(f.name for f in (self.p, self.n) if f)


# FOLDING
def split(width, count, grid, where):
    """Widths of count fingers on the grid that add up to width, the wider ones first."""
    steps = round(width / grid)
    if abs(steps * grid - width) > 1e-6:
        raise SynthError(f"{where}: W = {width} um is not on the {grid} um grid")
    base, extra = divmod(steps, count)
    return [round((base + (index < extra)) * grid, 6) for index in range(count)]


def fold(netlist, t):
    """Fingers of every device, none wider than its strip."""
    limit = {"nmos": t.nmos_max, "pmos": t.pmos_max}
    fingers = []
    for device in netlist.devices:
        count = math.ceil(device.width / limit[device.kind] - 1e-9)
        widths = split(device.width, count, t.rules.grid, f"{netlist.name}: device {device.name}")
        for index, width in enumerate(widths):
            name = device.name if count == 1 else f"{device.name}_f{index}"
            finger = Finger(name, device.name, device.kind, device.drain, device.gate, device.source,
                            width, device.length)
            fingers.append(finger.flipped() if index % 2 else finger)
    return fingers


# PAIRING
def _shared(p, n):
    return len({p.left, p.right} & {n.left, n.right})


def _clash(p, n):
    """Whether a split column of these fingers would need its N gate above its P gate: a strap
    from the P strip comes down past the N gate's track, or one from the N strip comes up past
    the P gate's."""
    return n.gate in (p.left, p.right) or p.gate in (n.left, n.right)


def _match(ps, ns, split=False):
    """Pairs of the most shared diffusion nets first, then the rest of each kind alone."""
    matches = sorted(((p, n) for p in ps for n in ns if not (split and _clash(p, n))),
                     key=lambda m: (-_shared(*m), m[0].name, m[1].name))
    used, pairs = set(), []
    for p, n in matches:
        if p.name not in used and n.name not in used:
            used |= {p.name, n.name}
            pairs.append(Pair(p, n))
    return pairs, [p for p in ps if p.name not in used], [n for n in ns if n.name not in used]


def pair(fingers, split=False):
    """P and N fingers on one gate net share a column, those sharing most diffusion nets first.
    With split, a P finger and an N finger left alone on different gate nets share a column too,
    each gate reaching the channel from its own strip."""
    by_gate = {}
    for finger in sorted(fingers, key=lambda f: f.name):
        by_gate.setdefault(finger.gate, {"pmos": [], "nmos": []})[finger.kind].append(finger)
    pairs, lone_p, lone_n = [], [], []
    for gate in sorted(by_gate):
        matched, ps, ns = _match(by_gate[gate]["pmos"], by_gate[gate]["nmos"])
        pairs += matched
        lone_p += ps
        lone_n += ns
    if split:
        matched, lone_p, lone_n = _match(lone_p, lone_n, split=True)
        pairs += matched
    pairs += [Pair(p, None) for p in lone_p] + [Pair(None, n) for n in lone_n]
    return sorted(pairs, key=lambda p: p.key)


def is_split(item):
    return bool(item.p and item.n and item.p.gate != item.n.gate)


# ORDERING
def joins(left, right):
    """Whether two neighbouring fingers of one strip share their diffusion."""
    return left is None or right is None or left.right == right.left


def step(before, after):
    """A break between two neighbouring pairs cuts both strips, so it counts once."""
    return int(not (joins(before.p, after.p) and joins(before.n, after.n)))


def breaks(order):
    return sum(step(before, after) for before, after in zip(order, order[1:]))


@lru_cache(maxsize=None)
def _orientations(item):
    seen = []
    for flip_p in (False, True):
        for flip_n in (False, True):
            p = item.p.flipped() if item.p and flip_p else item.p
            n = item.n.flipped() if item.n and flip_n else item.n
            candidate = Pair(p, n)
            if candidate not in seen:
                seen.append(candidate)
    return seen


def order_exact(pairs, limit=SEARCH_LIMIT, seed=None):
    """Least-break order, that is the fewest shared Euler trails, by depth-first search
    bounded by the greedy order; None once the count limit is spent."""
    pairs = sorted(pairs, key=lambda p: p.key)
    seed = seed or order_greedy(pairs)
    best = [seed, breaks(seed)]
    visits = [0]

    def search(order, cost, left):
        visits[0] += 1
        if visits[0] > limit:
            raise StopIteration
        if cost >= best[1]:
            return
        if not left:
            best[0], best[1] = list(order), cost
            return
        for index, item in enumerate(left):
            rest = left[:index] + left[index + 1:]
            for oriented in _orientations(item):
                order.append(oriented)
                search(order, cost + (step(order[-2], oriented) if len(order) > 1 else 0), rest)
                order.pop()

    try:
        search([], 0, pairs)
    except StopIteration:
        return None
    return best[0]


def _nets(item):
    return {net for f in (item.p, item.n) if f for net in (f.left, f.gate, f.right)} - {"VDD", "VSS"}


def spread(order):
    """Sum of the column spans of every signal net, a measure of channel wire."""
    places = {}
    for index, item in enumerate(order):
        for net in _nets(item):
            places.setdefault(net, []).append(index)
    return sum(max(p) - min(p) for p in places.values())


def _greedy_from(first, rest):
    order, left = [first], list(rest)
    seen = _nets(first)
    while left:
        choices = []
        for index, item in enumerate(left):
            for rank, oriented in enumerate(_orientations(item)):
                choices.append((step(order[-1], oriented), -len(_nets(oriented) & seen), index, rank, oriented))
        *_, index, _, oriented = min(choices, key=lambda c: c[:4])
        order.append(oriented)
        seen |= _nets(oriented)
        left.pop(index)
    return order


def greedy_orders(pairs):
    """From every start, append the pair that breaks least and then shares most nets with those
    placed; fewest breaks and then least wire first, ties by name."""
    pairs = sorted(pairs, key=lambda p: p.key)
    found = []
    for index, item in enumerate(pairs):
        for oriented in _orientations(item):
            order = _greedy_from(oriented, pairs[:index] + pairs[index + 1:])
            if order not in [f[2] for f in found]:
                found.append((breaks(order), spread(order), order))
    return [order for _, _, order in sorted(found, key=lambda f: f[:2])]


def order_greedy(pairs):
    return greedy_orders(pairs)[0]


def improve(order, cost, limit=IMPROVE_LIMIT):
    """Moves one pair to another place, in any orientation, while that lowers the cost; the first
    lower move is taken, so the result is deterministic. Stops after a fixed count of trials."""
    best, best_cost = list(order), cost(order)
    trials = 0
    while True:
        for index, item in enumerate(best):
            rest = best[:index] + best[index + 1:]
            for place in range(len(best)):
                if place == index:
                    continue
                for oriented in _orientations(item):
                    trials += 1
                    if trials > limit:
                        return best
                    trial = rest[:place] + [oriented] + rest[place:]
                    trial_cost = cost(trial)
                    if trial_cost < best_cost:
                        best, best_cost = trial, trial_cost
                        break
                else:
                    continue
                break
            else:
                continue
            break
        else:
            return best


def orders(pairs, limit=SEARCH_LIMIT):
    """The exact order when the search ends within its limit, then every greedy order, best first."""
    if not pairs:
        raise SynthError("no transistor to order")
    greedy = greedy_orders(pairs)
    exact = order_exact(pairs, limit, greedy[0])
    return ([exact] if exact else []) + [o for o in greedy if o != exact]
