import re
from dataclasses import dataclass
from pathlib import Path

MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
MINIMUM_LENGTH = {"nmos": "gate_length_nmos", "pmos": "gate_length_pmos"}
QUOTES = "'\""
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class SynthError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list


def metres(text, where):
    """A SPICE number with an optional scale suffix, in metres."""
    value = text.strip(QUOTES)
    match = NUMBER.match(value)
    if not match:
        raise SynthError(f"{where}: {value!r} is not a number")
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        raise SynthError(f"{where}: {value!r} is not a size in metres")
    if suffix[:1] not in SCALE:
        raise SynthError(f"{where}: {value!r} has an unknown scale")
    return float(match.group(1)) * SCALE[suffix[:1]]


def statements(text):
    """Logical lines, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SynthError(f"continuation line with nothing before it: {raw.strip()!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _device(cell, line):
    fields = line.split()
    name = fields[0][1:] if fields[0][:1] in "xX" else fields[0]
    where = f"{cell}: device {name}"
    if fields[0][:1] not in "xX":
        raise SynthError(f"{where}: not a subcircuit instance of a kit device")
    positional = [field for field in fields[1:] if "=" not in field]
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            params[key.lower()] = value
    if len(positional) != 5:
        raise SynthError(f"{where}: expected four nodes and a model, found {' '.join(positional)!r}")
    *nodes, model = positional
    if model not in MODELS:
        raise SynthError(f"{where}: model {model} is not sg13_hv_nmos or sg13_hv_pmos")
    for key in ("w", "l"):
        if key not in params:
            raise SynthError(f"{where}: no {key.upper()} given")
    for key in ("ng", "m"):
        if key in params and metres(params[key], where) != 1:
            raise SynthError(f"{where}: {key}={params[key].strip(QUOTES)} is not supported; "
                              "give each finger as a device")
    width = round(metres(params["w"], where) * 1e6, 6)
    length = round(metres(params["l"], where) * 1e6, 6)
    drain, gate, source, bulk = nodes
    return Device(name, MODELS[model], model, drain, gate, source, bulk, width, length)


def parse(text, source="netlist", cell=None):
    label = f"{cell}: {source}" if cell else source
    lines = statements(text)
    if not lines:
        raise SynthError(f"{label}: empty netlist")
    head = lines[0].split()
    if head[0].upper() != ".SUBCKT" or len(head) < 2:
        raise SynthError(f"{label}: no .SUBCKT line at the start")
    name, ports = head[1], head[2:]
    if cell and name != cell:
        raise SynthError(f"{label}: holds subcircuit {name}, not {cell}")
    if lines[-1].split()[0].upper() != ".ENDS":
        raise SynthError(f"{name}: no .ENDS line at the end of {source}")
    if len(lines) > 2 and any(s.split()[0].upper() == ".SUBCKT" for s in lines[1:]):
        raise SynthError(f"{name}: more than one subcircuit in {source}")
    devices = [_device(name, line) for line in lines[1:-1]]
    if not devices and ports and set(ports) - {"VDD", "VSS"}:
        raise SynthError(f"{name}: no device in {source}")
    names = [device.name for device in devices]
    for device in devices:
        if names.count(device.name) > 1:
            raise SynthError(f"{name}: device {device.name} appears twice")
    return Netlist(name, ports, devices)


def read(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise SynthError(f"{cell or 'netlist'}: {path} not found")
    return parse(path.read_text(encoding="utf-8"), str(path), cell)


def check(netlist, rules):
    """Sizes against the kit's minima, and the bulk of each device on its rail."""
    for device in netlist.devices:
        where = f"{netlist.name}: device {device.name}"
        least_width = rules["activ_width"]
        least_length = rules[MINIMUM_LENGTH[device.kind]]
        if device.width + 1e-9 < least_width:
            raise SynthError(f"{where}: W = {device.width} um is below the kit's minimum of {least_width} um (Act.a)")
        if device.length + 1e-9 < least_length:
            raise SynthError(f"{where}: L = {device.length} um is below the kit's minimum of {least_length} um")
        rail = "VSS" if device.kind == "nmos" else "VDD"
        if device.bulk != rail:
            raise SynthError(f"{where}: bulk on {device.bulk}, but a tapless row ties it to {rail}")
    return netlist
