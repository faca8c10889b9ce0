import math
from dataclasses import dataclass, replace

from .netlist import SynthError

SEARCH_LIMIT = 20000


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
def fold(netlist, t):
    """Fingers of every device, none wider than its strip."""
    limit = {"nmos": t.nmos_max, "pmos": t.pmos_max}
    fingers = []
    for device in netlist.devices:
        count = math.ceil(device.width / limit[device.kind] - 1e-9)
        width = t.rules.down(device.width / count)
        for index in range(count):
            name = device.name if count == 1 else f"{device.name}_f{index}"
            finger = Finger(name, device.name, device.kind, device.drain, device.gate, device.source,
                            width, device.length)
            fingers.append(finger.flipped() if index % 2 else finger)
    return fingers


# PAIRING
def pair(fingers):
    """P and N fingers on one gate net share a column, in name order."""
    by_gate = {}
    for finger in sorted(fingers, key=lambda f: f.name):
        by_gate.setdefault(finger.gate, {"pmos": [], "nmos": []})[finger.kind].append(finger)
    pairs = []
    for gate in sorted(by_gate):
        ps, ns = by_gate[gate]["pmos"], by_gate[gate]["nmos"]
        for index in range(max(len(ps), len(ns))):
            pairs.append(Pair(ps[index] if index < len(ps) else None, ns[index] if index < len(ns) else None))
    return pairs


# ORDERING
def joins(left, right):
    """Whether two neighbouring fingers of one strip share their diffusion."""
    return left is None or right is None or left.right == right.left


def step(before, after):
    """Diffusion breaks between two neighbouring pairs, counted on both strips."""
    return (not joins(before.p, after.p)) + (not joins(before.n, after.n))


def breaks(order):
    return sum(step(before, after) for before, after in zip(order, order[1:]))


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


def order_exact(pairs, limit=SEARCH_LIMIT):
    """Least-break order by depth-first search; None once the count limit is spent."""
    pairs = sorted(pairs, key=lambda p: p.key)
    best = [None, math.inf]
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


def order_greedy(pairs):
    """Each step appends the pair that breaks least, ties by name."""
    left = sorted(pairs, key=lambda p: p.key)
    order = [left.pop(0)]
    while left:
        choices = []
        for index, item in enumerate(left):
            for rank, oriented in enumerate(_orientations(item)):
                choices.append((step(order[-1], oriented), index, rank, oriented))
        _, index, _, oriented = min(choices, key=lambda c: c[:3])
        order.append(oriented)
        left.pop(index)
    return order


def order(pairs, limit=SEARCH_LIMIT):
    if not pairs:
        raise SynthError("no transistor to order")
    return order_exact(pairs, limit) or order_greedy(pairs)
