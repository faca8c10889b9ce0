import os
import re
import subprocess
import threading
from pathlib import Path

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*error:\s*measure\s+([^\s=]+)|^\s*\.?meas\w*\s+\w+\s+([^\s=]+)\s.*failed", re.I)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# One ngspice process a core; every thread of the characteriser takes a slot.
SLOTS = threading.BoundedSemaphore(len(os.sched_getaffinity(0)) or 1)


class SpiceError(Exception):
    pass


def kit():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not root.is_dir():
        raise SpiceError(f"no ngspice folder of the kit at {root}")
    return root


def spiceinit():
    osdi = kit() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {osdi / name}" for name in OSDI]) + "\n"


def conditions(corner):
    """Models, temperature and supply of a corner."""
    models = kit() / "models" / "cornerMOShv.lib"
    return "\n".join([
        f".lib {models} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


def header(corner, netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"no extracted netlist {netlist}; run signoff extract first")
    return conditions(corner) + f"\n.include {netlist.resolve()}"


def parse(text, names, optional=()):
    """Values of the measures and prints named, from ngspice's output. Each must be printed
    once, as a number, and must not have failed; one named in optional may have failed, and
    is then None."""
    optional = {name.lower() for name in optional}
    printed, failed = {}, set()
    for line in text.splitlines():
        match = FAILED.match(line)
        if match:
            failed.add((match.group(1) or match.group(2)).lower())
            continue
        match = VALUE.match(line)
        if match:
            printed.setdefault(match.group(1).lower(), []).append(match.group(2))
    values = {}
    for name in names:
        key = name.lower()
        if key in failed:
            if key in optional and key not in printed:
                values[name] = None
                continue
            raise SpiceError(f"{name} failed in ngspice")
        found = printed.get(key, [])
        if not found:
            raise SpiceError(f"{name} not printed by ngspice")
        if len(found) > 1:
            raise SpiceError(f"{name} printed {len(found)} times")
        if not NUMBER.fullmatch(found[0]):
            raise SpiceError(f"{name} printed as {found[0]!r}")
        values[name] = float(found[0])
    return values


def run(deck, folder, names, binary="ngspice", optional=()):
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
    cpu = usage.ru_utime + usage.ru_stime
    stalled = [line.strip() for line in output.splitlines() if "timestep too small" in line.lower()]
    if process.returncode or errors:
        first = (errors or stalled or [f"exit {process.returncode}"])[0]
        error = SpiceError(f"ngspice failed in {folder}: {first}")
        error.cpu = cpu
        raise error
    return parse(output, names, optional), cpu
