import itertools
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import spice
from .spice import SpiceError

SLEWS = (0.05, 0.15, 0.4, 1.0, 2.5)          # ns, 0 to 100 % of the swing
LOADS = (0.001, 0.004, 0.012, 0.03, 0.07)    # pF, for drive strength 1
CONSTRAINT = (0, 2, 4)                       # positions in SLEWS of the 3 x 3 tables
PUSHOUT = 1.1                                # clock-to-output limit of a constraint
TOLERANCE = 0.0005                           # ns, widest last bracket of a constraint search
ROUNDS = 12                                  # most rounds of one constraint search
WIDENINGS = 2                                # most widenings of a first bracket whose ends agree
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
LEAK_SETTLE = 2.0                            # ns from the last edge to the node readback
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
    # an asynchronous input, timed once at the middle slew of both pins
    "scalar": Grid(SLEWS, LOADS, (CONSTRAINT[1],), MIDDLE, tuple(range(len(SLEWS)))),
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
