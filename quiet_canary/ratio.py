import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .rules import PROJECT, RuleError, kit_root

GENERATOR = "python -m quiet_canary.ratio"
CELL = "qu_hv_inv_1"
KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models/cornerMOShv.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
CORNER = "mos_tt"
TEMPLATE = PROJECT / "template" / "qu_hv.toml"
REPORT = PROJECT / "reports" / "inverter_ratio.md"

WIDTHS = (0.74, 0.93, 1.12, 1.19, 1.48, 1.85, 2.22, 2.69)
VDD = 3.3
TEMPERATURE = 25
DC_STEP = 0.001
TRAN_STEP = 1e-12
CHAIN_STOP = 6e-9
RING_STAGES = 7
RING_CYCLE = 3
RING_STOP = 12e-9  # the last measured edge comes near 7.5 ns at the slowest width

# Mean delays within this fraction of the least count as equally fast.
TIE = 0.01

# The sweep and the .op agree within 0.01 mV. The nearest VMs of two swept widths lie 17 mV
# apart, so a swapped column or a misread node fails the bound.
VM_BOUND = 0.002

# Ring and chain agree to 0.2%. tpLH and tpHL differ by at least 4% at every swept width,
# so a swapped edge fails the bound, and a factor of two fails by far.
DELAY_BOUND = 0.02

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EPS = 1e-9


class BenchError(Exception):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    cards: list
    nmos_width: float
    pmos_width: float
    length: float


@dataclass
class Run:
    name: str
    deck: str
    data: str | None = None


@dataclass
class Point:
    width: float
    fingers: int
    vm: float = 0.0
    gain: float = 0.0
    tplh: float = 0.0
    tphl: float = 0.0
    vm_op: float = 0.0
    ring_period: float = 0.0
    ring_tplh: float = 0.0
    ring_tphl: float = 0.0

    @property
    def tag(self):
        return tag(self.width)

    @property
    def mean(self):
        return (self.tplh + self.tphl) / 2

    @property
    def ring_mean(self):
        return self.ring_period / (2 * RING_STAGES)


def tag(width):
    return f"wp{round(width * 100):03d}"


def fingers(width, strip):
    return math.ceil(width / strip - EPS)


# NETLIST
def _cards(lines, path):
    cards = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise BenchError(f"netlist: {path} opens with a continuation line")
            cards[-1].append(line)
        else:
            cards.append([line])
    return cards


def _words(card):
    return " ".join(line.lstrip("+") for line in card).split()


def _micron(card, key, path):
    found = re.findall(rf"\b{key}='({NUMBER})u'", " ".join(card))
    if len(found) != 1:
        raise BenchError(f"netlist: {path} has no single {key}='...u' on {card[0].strip()}")
    return float(found[0])


def read_cell(path, name=CELL):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"netlist: {path} not found, export the CDL first (cells/export.py)")
    lines = path.read_text(encoding="utf-8").splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.SUBCKT\s+{name}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise BenchError(f"netlist: {path} holds {len(starts)} subcircuits named {name}")
    end = next((i for i in range(starts[0], len(lines)) if re.match(r"\.ENDS\b", lines[i], re.I)), None)
    if end is None:
        raise BenchError(f"netlist: {name} in {path} has no .ENDS")
    cards = _cards(lines[starts[0]:end], path)
    ports = [port.upper() for port in _words(cards[0])[2:]]
    if sorted(ports) != ["A", "VDD", "VSS", "Y"]:
        raise BenchError(f"netlist: {name} in {path} has ports {ports}, not A, Y, VDD and VSS")

    devices = {}
    for card in cards[1:]:
        models = [word for word in _words(card) if word in ("sg13_hv_nmos", "sg13_hv_pmos")]
        if len(models) != 1 or models[0] in devices:
            raise BenchError(f"netlist: {name} in {path} is not one sg13_hv_nmos and one sg13_hv_pmos")
        devices[models[0]] = card
    if len(devices) != 2:
        raise BenchError(f"netlist: {name} in {path} is not one sg13_hv_nmos and one sg13_hv_pmos")

    nmos, pmos = devices["sg13_hv_nmos"], devices["sg13_hv_pmos"]
    length = _micron(pmos, "l", path)
    if abs(_micron(nmos, "l", path) - length) > EPS:
        raise BenchError(f"netlist: {name} in {path} has unequal N and P lengths")
    return Cell(name, ports, cards, _micron(nmos, "w", path), _micron(pmos, "w", path), length)


def variant(cell, width, count):
    """The cell's subcircuit, renamed, with only w and ng of its P device changed."""
    lines = []
    for card in cell.cards:
        text = "\n".join(card)
        if card is cell.cards[0]:
            text = re.sub(rf"(\.SUBCKT\s+){cell.name}\b", rf"\g<1>{cell.name}_{tag(width)}", text, count=1,
                          flags=re.I)
        elif "sg13_hv_pmos" in _words(card):
            text, widths = re.subn(r"\bw='[^']*'", f"w='{width:g}u'", text)
            text, folds = re.subn(r"\bng='[^']*'", f"ng='{count}'", text)
            if (widths, folds) != (1, 1):
                raise BenchError(f"netlist: the P device of {cell.name} lacks a single w= and ng=")
        lines.append(text)
    return "\n".join(lines + [".ENDS", ""])


def instance(cell, label, width, pins, multiplier=1):
    wiring = {"VDD": "vdd", "VSS": "0", **pins}
    nodes = " ".join(wiring[port] for port in cell.ports)
    scale = f" m={multiplier}" if multiplier != 1 else ""
    return f"x{label} {nodes} {cell.name}_{tag(width)}{scale}"


def read_strip(path=TEMPLATE):
    try:
        return float(tomllib.loads(Path(path).read_text(encoding="utf-8"))["strips"]["pmos_max_width"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"template: no strips.pmos_max_width in {path} ({error})") from error


# DECKS
def _header(title, cell, points):
    lines = [
        f"* Generated by {GENERATOR} from build/cdl/{cell.name}.cdl, {title}",
        f".lib cornerMOShv.lib {CORNER}",
        f".temp {TEMPERATURE}",
        ".options reltol=1e-4 itl1=500 itl2=500 itl4=100",
        "",
    ]
    lines += [variant(cell, point.width, point.fingers) for point in points]
    lines.append(f"vdd vdd 0 {VDD}")
    return lines


def _control(commands):
    return ["", ".control", "set num_threads=1", *commands, ".endc", ".end", ""]


def _fo4_side(cell, label, width, node):
    """Three more inverters on a node, each loaded by four, so that the node drives four loaded inputs."""
    return [
        instance(cell, f"{label}_side", width, {"A": node, "Y": f"{node}_side"}, 3),
        instance(cell, f"{label}_far", width, {"A": f"{node}_side", "Y": f"{node}_far"}, 12),
    ]


def dc_deck(cell, points):
    lines = _header("DC transfer", cell, points)
    lines.append("vin in 0 0")
    lines += [instance(cell, point.tag, point.width, {"A": "in", "Y": f"y_{point.tag}"}) for point in points]
    outputs = " ".join(f"v(y_{point.tag})" for point in points)
    lines += _control([
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"dc vin 0 {VDD} {DC_STEP}",
        f"wrdata dc.txt {outputs}",
    ])
    return "\n".join(lines)


def op_deck(cell, points):
    lines = _header("inverters with input tied to output", cell, points)
    lines += [instance(cell, point.tag, point.width, {"A": f"m_{point.tag}", "Y": f"m_{point.tag}"})
              for point in points]
    outputs = " ".join(f"v(m_{point.tag})" for point in points)
    lines += _control(["op", f"print {outputs}"])
    return "\n".join(lines)


def fo4_deck(cell, points):
    lines = _header("FO4 chains", cell, points)
    half = VDD / 2
    measures = []
    for point in points:
        t, w = point.tag, point.width
        lines += [
            "",
            f"vramp_{t} ramp_{t} 0 pwl(0 0 0.5n 0 0.6n {VDD} 3n {VDD} 3.1n 0)",
            instance(cell, f"shape1_{t}", w, {"A": f"ramp_{t}", "Y": f"s1_{t}"}),
            *_fo4_side(cell, f"shape1_{t}", w, f"s1_{t}"),
            instance(cell, f"shape2_{t}", w, {"A": f"s1_{t}", "Y": f"in_{t}"}),
            *_fo4_side(cell, f"shape2_{t}", w, f"in_{t}"),
            instance(cell, f"dut_{t}", w, {"A": f"in_{t}", "Y": f"out_{t}"}),
            instance(cell, f"load_{t}", w, {"A": f"out_{t}", "Y": f"load_{t}"}, 4),
            instance(cell, f"far_{t}", w, {"A": f"load_{t}", "Y": f"far_{t}"}, 16),
        ]
        measures += [
            f"meas tran tplh_{t} trig v(in_{t}) val={half} fall=1 targ v(out_{t}) val={half} rise=1",
            f"meas tran tphl_{t} trig v(in_{t}) val={half} rise=1 targ v(out_{t}) val={half} fall=1",
        ]
    lines += _control([f"tran {TRAN_STEP} {CHAIN_STOP} 0 {TRAN_STEP}", *measures])
    return "\n".join(lines)


def ring_deck(cell, point):
    lines = _header(f"FO4 ring of {RING_STAGES} stages", cell, [point])
    half = VDD / 2
    for k in range(RING_STAGES):
        node, following = f"r{k}", f"r{(k + 1) % RING_STAGES}"
        lines.append(instance(cell, f"stage{k}", point.width, {"A": node, "Y": following}))
        lines += _fo4_side(cell, f"stage{k}", point.width, following)

    # r0 is held low for the operating point only, so it rises first and every edge k of r0
    # is followed by edge k of r1 in the other direction.
    lines.append(".ic v(r0)=0")
    n = RING_CYCLE
    lines += _control([
        f"tran {TRAN_STEP} {RING_STOP} 0 {TRAN_STEP}",
        f"meas tran ring_period trig v(r0) val={half} rise={n} targ v(r0) val={half} rise={n + 1}",
        f"meas tran ring_tplh trig v(r0) val={half} fall={n} targ v(r1) val={half} rise={n}",
        f"meas tran ring_tphl trig v(r0) val={half} rise={n} targ v(r1) val={half} fall={n}",
    ])
    return "\n".join(lines)


def plan(cell, points):
    runs = [Run("fo4", fo4_deck(cell, points))]
    runs += [Run(f"ring_{point.tag}", ring_deck(cell, point)) for point in points]
    runs += [Run("dc", dc_deck(cell, points), "dc.txt"), Run("op", op_deck(cell, points))]
    return runs


# SIMULATION
def environment():
    try:
        root = kit_root(KIT)
    except RuleError as error:
        raise BenchError(str(error)) from error
    for relative in (MODELS, SPICEINIT):
        if not (root / relative).is_file():
            raise BenchError(f"kit: {root / relative} not found")
    return root, dict(os.environ, PDK_ROOT=str(root.parent), PDK=KIT, OMP_NUM_THREADS="1")


def _errors(text):
    # A failed measurement also prints an error line. It is reported by name when the figure is read.
    return [line.strip() for line in text.splitlines()
            if re.search(r"\berror\b", line, re.I) and not re.match(r"\s*Error: measure\b", line)]


def simulate(run, folder, root, variables):
    program = shutil.which("ngspice")
    if program is None:
        raise BenchError(f"{run.name}: ngspice not found on PATH")
    folder.mkdir(parents=True)
    shutil.copy(root / SPICEINIT, folder / ".spiceinit")
    (folder / "deck.cir").write_text(run.deck)

    # ngspice exits with 0 after some errors, such as an OSDI library that does not load.
    result = subprocess.run([program, "-b", "deck.cir"], cwd=folder, env=variables, capture_output=True,
                            text=True)
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)
    errors = _errors(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{run.name}: ngspice exited with {result.returncode}"
                         + (f" ({errors[0]})" if errors else ""))
    if errors:
        raise BenchError(f"{run.name}: ngspice reported {errors[0]}")

    data = None
    if run.data:
        path = folder / run.data
        if not path.is_file():
            raise BenchError(f"{run.name}: ngspice wrote no {run.data}")
        data = path.read_text()
    return result.stdout, data


def simulate_all(runs, folder):
    root, variables = environment()
    if folder.exists():
        shutil.rmtree(folder)
    workers = min(len(runs), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {run.name: pool.submit(simulate, run, folder / run.name, root, variables) for run in runs}
        return {name: future.result() for name, future in futures.items()}


# PARSERS
def measures(text, names, run):
    values = {}
    for name in names:
        quoted = re.escape(name)
        if re.search(rf"^\s*\.?meas\w*\s+\w+\s+{quoted}\s.*failed", text, re.M | re.I):
            raise BenchError(f"{run}: {name} failed in ngspice")
        found = re.findall(rf"^\s*{quoted}\s*=\s*(\S+)", text, re.M | re.I)
        if not found:
            raise BenchError(f"{run}: {name} not printed by ngspice")
        if len(found) > 1:
            raise BenchError(f"{run}: {name} printed {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]):
            raise BenchError(f"{run}: {name} printed as {found[0]!r}")
        values[name] = float(found[0])
    return values


def sweep(text, names, count, run):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0][1:]] != names:
        raise BenchError(f"{run}: sweep header is {lines[0] if lines else 'missing'}, not the input and {names}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names) + 1 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise BenchError(f"{run}: sweep line {number} is garbled: {' '.join(words)!r}")
        rows.append([float(word) for word in words])
    if len(rows) != count:
        raise BenchError(f"{run}: sweep holds {len(rows)} points, not {count}")
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise BenchError(f"{run}: sweep input does not rise from point to point")
    inputs = [row[0] for row in rows]
    return {name: (inputs, [row[i] for row in rows]) for i, name in enumerate(names, 1)}


def switching(inputs, outputs, run, figure):
    """VM where Vout = Vin, interpolated between sweep points, and the gain -dVout/dVin there."""
    excess = [output - value for value, output in zip(inputs, outputs)]
    crossings = [i for i in range(len(excess) - 1) if (excess[i] > 0) != (excess[i + 1] > 0)]
    if len(crossings) != 1:
        raise BenchError(f"{run}: {figure} crosses Vout = Vin {len(crossings)} times, not once")
    i = crossings[0]
    vm = inputs[i] + (inputs[i + 1] - inputs[i]) * excess[i] / (excess[i] - excess[i + 1])
    gain = -(outputs[i + 1] - outputs[i]) / (inputs[i + 1] - inputs[i])
    return vm, gain


# CHOICE AND CROSS-CHECKS
def choose(points, strip):
    """Least mean FO4 delay among the widths that fit the P strip unfolded. Widths within TIE
    of the least count as equally fast, and of those the VM nearest VDD/2 wins."""
    unfolded = [point for point in points if point.width <= strip + EPS]
    if not unfolded:
        raise BenchError(f"choice: no swept Wp fits the P strip of {strip:g} um")
    least = min(point.mean for point in unfolded)
    fast = [point for point in unfolded if point.mean <= least * (1 + TIE)]
    return min(fast, key=lambda point: (abs(point.vm - VDD / 2), point.width))


def check_vm(run, figure, held, swept):
    difference = abs(held - swept)
    if difference > VM_BOUND:
        raise BenchError(f"{run}: {figure} {held:.4f} V is {difference * 1e3:.2f} mV from the DC sweep's "
                         f"{swept:.4f} V, past {VM_BOUND * 1e3:g} mV")
    return difference


def check_delay(run, figure, ring, chain):
    difference = abs(ring - chain) / chain
    if difference > DELAY_BOUND:
        raise BenchError(f"{run}: {figure} {ring * 1e12:.1f} ps is {difference:.1%} from the FO4 chain's "
                         f"{chain * 1e12:.1f} ps, past {DELAY_BOUND:.0%}")
    return difference


def cross_check(point):
    run = f"ring_{point.tag}"
    return (check_vm("op", f"VM of {point.tag}", point.vm_op, point.vm),
            check_delay(run, "mean delay", point.ring_mean, point.mean),
            check_delay(run, "tpLH", point.ring_tplh, point.tplh),
            check_delay(run, "tpHL", point.ring_tphl, point.tphl))


# BENCH
def evaluate(points, outputs):
    names = [f"v(y_{point.tag})" for point in points]
    curves = sweep(outputs["dc"][1], names, round(VDD / DC_STEP) + 1, "dc")
    held = measures(outputs["op"][0], [f"v(m_{point.tag})" for point in points], "op")
    chain = measures(outputs["fo4"][0], [f"tp{edge}_{point.tag}" for point in points for edge in ("lh", "hl")],
                     "fo4")
    for point, name in zip(points, names):
        t = point.tag
        point.vm, point.gain = switching(*curves[name], "dc", f"VM of {t}")
        point.vm_op = held[f"v(m_{t})"]
        point.tplh, point.tphl = chain[f"tplh_{t}"], chain[f"tphl_{t}"]
        ring = measures(outputs[f"ring_{t}"][0], ["ring_period", "ring_tplh", "ring_tphl"], f"ring_{t}")
        point.ring_period, point.ring_tplh, point.ring_tphl = ring.values()
        for run, figure, value in (("fo4", "tpLH", point.tplh), ("fo4", "tpHL", point.tphl),
                                   (f"ring_{t}", "tpLH", point.ring_tplh), (f"ring_{t}", "tpHL", point.ring_tphl)):
            if value <= 0:
                raise BenchError(f"{run}: {figure} of {t} is {value:g} s")
    return points


# REPORT
def _ps(value):
    return f"{value * 1e12:.1f}"


def _least_alone(points, strip):
    unfolded = sorted((point for point in points if point.width <= strip + EPS), key=lambda point: point.mean)
    if len(unfolded) < 2:
        return ""
    fastest, runner = unfolded[:2]
    return (f" The least delay alone points at {fastest.width:g} um, "
            f"{(runner.mean - fastest.mean) * 1e15:.0f} fs ahead of {runner.width:g} um.")


def report(cell, strip, points, chosen, checks):
    def ratio(point):
        return f"{point.width / cell.nmos_width:.2f}"

    lines = [
        f"<!-- Generated by {GENERATOR} from build/cdl/{cell.name}.cdl -->",
        "",
        "# Inverter P to N ratio",
        "",
        f"The runs simulate the schematic of {cell.name} at tt, {VDD:g} V and {TEMPERATURE} C with the kit's "
        f"cornerMOShv.lib ({CORNER}). Wn is {cell.nmos_width:g} um and L is {cell.length:g} um. Only Wp is "
        f"swept, in copies of the exported subcircuit, which carries Wp = {cell.pmos_width:g} um. A Wp above the P strip's {strip:g} um is folded into the fewest fingers (ng) that fit the strip. "
        "Every ngspice run has its own folder under build/ratio/. Only the tt corner was run. The schematic has "
        "no wiring, and its diffusion areas are the kit's estimates from w and ng.",
        "",
        "## DC run",
        "",
        f"One DC sweep in build/ratio/dc drives every variant from 0 to {VDD:g} V in {DC_STEP * 1e3:g} mV "
        "steps. VM is the input where Vout = Vin, and the gain is -dVout/dVin at VM.",
        "",
        "| Wp (um) | ng | Wp/Wn | VM (V) | gain |",
        "|---|---|---|---|---|",
    ]
    for point in points:
        lines.append(f"| {point.width:g} | {point.fingers} | {ratio(point)} | {point.vm:.3f} | {point.gain:.1f} |")
    lines += [
        "",
        "## FO4 run",
        "",
        "One transient in build/ratio/fo4 holds a chain for every Wp. A ramp drives two shaping stages and "
        "the device under test, which drives an inverter of m=4 loaded by one of m=16. Each shaping stage "
        "drives the same four loaded inputs. Delays run from 50% of the input to 50% of the output.",
        "",
        "| Wp (um) | ng | Wp/Wn | VM (V) | tpLH (ps) | tpHL (ps) | mean (ps) |",
        "|---|---|---|---|---|---|---|",
    ]
    for point in points:
        lines.append(f"| {point.width:g} | {point.fingers} | {ratio(point)} | {point.vm:.3f} | "
                     f"{_ps(point.tplh)} | {_ps(point.tphl)} | {_ps(point.mean)} |")
    lines += [
        "",
        "## Cross-checks",
        "",
        f"In build/ratio/op every variant has its input tied to its output, and its .op voltage must lie "
        f"within {VM_BOUND * 1e3:g} mV of the VM from the sweep. In build/ratio/ring_wpNNN a ring of "
        f"{RING_STAGES} stages, each loaded like the device under test, gives the mean delay as its period "
        f"over {2 * RING_STAGES}, and tpLH and tpHL at one stage. Each must lie within {DELAY_BOUND:.0%} of "
        "the chain. The bounds are set from the agreement we measure and from the least gap between "
        "neighbouring VMs and between tpLH and tpHL, so a misread figure or a swapped edge fails.",
        "",
        "| Wp (um) | VM .op (V) | VM diff (mV) | ring mean (ps) | diff | ring tpLH (ps) | diff | "
        "ring tpHL (ps) | diff |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for point, (vm, mean, rise, fall) in zip(points, checks):
        lines.append(f"| {point.width:g} | {point.vm_op:.4f} | {vm * 1e3:.3f} | {_ps(point.ring_mean)} | "
                     f"{mean:.2%} | {_ps(point.ring_tplh)} | {rise:.2%} | {_ps(point.ring_tphl)} | {fall:.2%} |")
    lines += [
        "",
        "## Choice",
        "",
        f"Among the widths that fit the P strip unfolded (up to {strip:g} um), those within {TIE:.0%} of the "
        "least mean FO4 delay count as equally fast, and of these the one with VM nearest VDD/2 is chosen."
        + _least_alone(points, strip),
        "",
        f"Chosen: Wp = {chosen.width:g} um (Wp/Wn = {ratio(chosen)}), mean FO4 delay {_ps(chosen.mean)} ps, "
        f"VM {chosen.vm:.3f} V.",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    start = time.monotonic()
    build = Path(argv[1]) if len(argv) > 1 else PROJECT / "build"
    cell = read_cell(build / "cdl" / f"{CELL}.cdl")
    strip = read_strip()
    points = [Point(width, fingers(width, strip)) for width in WIDTHS]

    outputs = simulate_all(plan(cell, points), build / "ratio")
    evaluate(points, outputs)
    checks = [cross_check(point) for point in points]
    chosen = choose(points, strip)

    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(report(cell, strip, points, chosen, checks))
    for point in points:
        print(f"{point.tag}: VM {point.vm:.3f} V, tpLH {_ps(point.tplh)} ps, tpHL {_ps(point.tphl)} ps, "
              f"mean {_ps(point.mean)} ps")
    print(f"chosen Wp {chosen.width:g} um, wall time {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
