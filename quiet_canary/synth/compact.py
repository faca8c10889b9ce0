import math
from dataclasses import dataclass

from .netlist import SynthError

ORIGIN = "left"


def nm(value):
    """Micrometres to integer nanometres."""
    return int(round(value * 1000))


@dataclass(frozen=True)
class Edge:
    tail: str
    head: str
    weight: int
    rule: str


class Graph:
    """Difference constraints x[head] >= x[tail] + weight, in nanometres, solved by longest path."""

    def __init__(self, grid_nm, name="cell"):
        self.grid = grid_nm
        self.name = name
        self.nodes = [ORIGIN]
        self.edges = []

    def node(self, name):
        if name not in self.nodes:
            self.nodes.append(name)
        return name

    def snap(self, value):
        return math.ceil(value / self.grid) * self.grid

    def at_least(self, tail, head, weight, rule):
        self.node(tail)
        self.node(head)
        self.edges.append(Edge(tail, head, self.snap(weight), rule))

    def solve(self):
        position = {node: 0 for node in self.nodes}
        for _ in range(len(self.nodes) + 1):
            changed = False
            for edge in self.edges:
                candidate = position[edge.tail] + edge.weight
                if candidate > position[edge.head]:
                    position[edge.head] = candidate
                    changed = True
            if not changed:
                return position
        rules = sorted({edge.rule for edge in self.edges
                        if position[edge.tail] + edge.weight > position[edge.head]})
        raise SynthError(f"{self.name}: the spacing constraints contradict each other ({', '.join(rules)})")

    def violations(self, position):
        """Edges that a placement breaks, as (rule, tail, head, shortfall in nm)."""
        found = []
        for edge in self.edges:
            short = position[edge.tail] + edge.weight - position[edge.head]
            if short > 0:
                found.append((edge.rule, edge.tail, edge.head, short))
        if position.get(ORIGIN, 0) != 0:
            found.append(("origin", ORIGIN, ORIGIN, abs(position[ORIGIN])))
        return found
