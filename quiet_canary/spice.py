import os
import re
import subprocess
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .rules import PROJECT

LIMITS = PROJECT / "signoff" / "qu_hv.limits.toml"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
RESULT = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s|$)", re.I)
FAILED = re.compile(r"^\s*(?:error:\s*measure\s+|\.meas\w*\s+\w+\s+)([a-z_][a-z0-9_]*)", re.I)

# One ngspice process a core; every thread of the characteriser takes a slot.
SLOTS = threading.BoundedSemaphore(os.cpu_count() or 1)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """The locked corners of the specification."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    try:
        return [Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]))
                for row in table["corner"]]
    except KeyError as error:
        raise SpiceError(f"{path}: a corner lacks {error}") from None


def kit():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not root.is_dir():
        raise SpiceError(f"no ngspice folder of the kit at {root}")
    return root


def spiceinit():
    osdi = kit() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {osdi / name}" for name in OSDI]) + "\n"


def header(corner, netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"no extracted netlist {netlist}; run signoff extract first")
    models = kit() / "models" / "cornerMOShv.lib"
    return "\n".join([
        f".lib {models} mos_{corner.process}",
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


def parse(text, names):
    """Values of the measures named, from ngspice's output. Each must be printed once."""
    found, failed = {}, set()
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            name = match.group(1).lower()
            if name in found:
                raise SpiceError(f"measure {name} was printed twice")
            found[name] = float(match.group(2))
            continue
        match = FAILED.match(line)
        if match:
            failed.add(match.group(1).lower())
    missing = [name for name in names if name.lower() not in found]
    if missing:
        reason = "failed" if {name.lower() for name in missing} & failed else "were not printed"
        raise SpiceError(f"measures {', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''} {reason}")
    return {name: found[name.lower()] for name in names}


def run(deck, folder, names, binary="ngspice"):
    """Runs one deck in its own folder; returns the measures named and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    with SLOTS, open(folder / "run.log", "w") as log:
        try:
            process = subprocess.Popen([binary, "-b", "deck.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise SpiceError(f"{binary} is not installed") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / "run.log").read_text(errors="replace")
    errors = [line.strip() for line in output.splitlines()
              if (re.match(r"\s*error", line, re.I) and "measure" not in line.lower())
              or re.search(r"ignored", line, re.I)]
    if process.returncode or errors:
        first = errors[0] if errors else f"exit {process.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {first}")
    return parse(output, names), usage.ru_utime + usage.ru_stime
