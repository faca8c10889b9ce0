import json
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

from ..cells import CELLS
from ..rules import PROJECT

GENERATOR = "python -m quiet_canary.block.report"
DECK = Path(__file__).with_name("slack.tcl")
TOP = "qu_hv_central"
CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C", "fast_3p60V_m40C")
AREA_AGREEMENT = 0.005                   # relative, ours against the flow's
SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
VIOLATOR = re.compile(r"(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \(VIOLATED\)")
ELAPSED = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)")


class ReportError(Exception):
    pass


def parse_sta(text):
    """Worst setup and hold slack in ns, and the pins over a slew or capacitance limit."""
    if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise ReportError("OpenSTA reported an error")
    found = {}
    for sense, value in SLACK.findall(text):
        if sense in found:
            raise ReportError(f"worst {sense} slack given twice")
        try:
            found[sense] = float(value)
        except ValueError:
            raise ReportError(f"worst {sense} slack {value!r} is not a number") from None
    for sense in ("max", "min"):
        if sense not in found:
            raise ReportError(f"no worst {sense} slack in the OpenSTA output")
    if not all(abs(value) < 1e6 for value in found.values()):
        raise ReportError("a worst slack is unbounded: some path is not timed")
    sections = {}
    for name in ("max slew", "max capacitance"):
        match = re.search(rf"^{name}\n(.*?)(?=^max |\Z)", text, re.MULTILINE | re.DOTALL)
        sections[name] = _violators(name, match.group(1)) if match else []
    return {"setup": found["max"], "hold": found["min"], "violators": sections}


def _violators(name, body):
    found = []
    for line in body.splitlines():
        if not line.strip() or line.startswith("Pin ") or set(line.strip()) == {"-"}:
            continue
        match = VIOLATOR.fullmatch(line.strip())
        if not match:
            raise ReportError(f"unread line in the {name} section: {line.strip()!r}")
        pin, limit, value, _ = match.groups()
        try:
            found.append((pin, float(limit), float(value)))
        except ValueError:
            raise ReportError(f"unread figure in the {name} section: {line.strip()!r}") from None
    return found


def run_sta(corner, results, project=PROJECT):
    lib = Path(project) / "lib" / f"qu_hv_{corner}.lib"
    files = {"SLACK_LIB": lib, "SLACK_NETLIST": results / "6_final.v",
             "SLACK_SDC": results / "6_final.sdc", "SLACK_SPEF": results / "6_final.spef"}
    for path in files.values():
        if not Path(path).is_file():
            raise ReportError(f"{path} not found")
    env = dict(os.environ, SLACK_TOP=TOP, **{key: str(value) for key, value in files.items()})
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(DECK)], env=env,
                              capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReportError(f"OpenSTA did not run: {error}") from None
    if done.returncode != 0:
        raise ReportError(f"OpenSTA exited {done.returncode}: {done.stderr.strip()[-300:]}")
    return parse_sta(done.stdout + done.stderr)


def agree(ours, flow):
    return abs(ours - flow) <= AREA_AGREEMENT * abs(flow)


def worst_over(pins):
    """The (pin, limit, value) furthest over its limit, or None."""
    return max(pins, key=lambda item: item[2] - item[1], default=None)


def components(def_text):
    """Instance count by master from a DEF's COMPONENTS section."""
    match = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", def_text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError("DEF has no COMPONENTS section")
    counts = Counter(re.findall(r"^\s*- \S+ (\S+)", match.group(2), re.MULTILINE))
    if sum(counts.values()) != int(match.group(1)):
        raise ReportError(f"DEF declares {match.group(1)} components and lists {sum(counts.values())}")
    return counts


def lef_sizes(folder):
    """(width, height, class) of every macro in the LEF files of a folder."""
    sizes = {}
    for path in sorted(Path(folder).glob("*.lef")):
        for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", path.read_text(), re.MULTILINE | re.DOTALL):
            size = re.search(r"SIZE (\S+) BY (\S+) ;", body)
            kind = re.search(r"CLASS ([^;]+);", body)
            if not size or not kind:
                raise ReportError(f"{path.name}: macro {name} has no SIZE or CLASS")
            sizes[name] = (float(size.group(1)), float(size.group(2)), kind.group(1).strip())
    return sizes


def utilisation(counts, sizes, core_area):
    """Area of every instance but fillers over the core, from LEF sizes."""
    missing = sorted(set(counts) - set(sizes))
    if missing:
        raise ReportError(f"no LEF size for {', '.join(missing)}")
    area = sum(count * sizes[name][0] * sizes[name][1] for name, count in counts.items()
               if sizes[name][2] != "CORE SPACER")
    return area, area / core_area


def flow_seconds(logs):
    total, steps = 0.0, 0
    for path in sorted(Path(logs).glob("*.log")):
        match = ELAPSED.search(path.read_text(errors="replace"))
        if not match:
            raise ReportError(f"{path.name}: no elapsed time")
        hours, minutes, seconds = match.groups()
        total += int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
        steps += 1
    if not steps:
        raise ReportError(f"no flow logs in {logs}")
    return total


def write(out, project=PROJECT):
    work = Path(out) / "block"
    results = work / "results/qu_hv/central/base"
    metrics_path = work / "logs/qu_hv/central/base/6_report.json"
    for path in (results / "6_final.def", metrics_path):
        if not path.is_file():
            raise ReportError(f"{path} not found")
    metrics = json.loads(metrics_path.read_text())
    try:
        die, core = metrics["finish__design__die__area"], metrics["finish__design__core__area"]
        flow_area = metrics["finish__design__instance__area__stdcell"]
        flow_util = metrics["finish__design__instance__utilization__stdcell"]
    except KeyError as error:
        raise ReportError(f"6_report.json has no {error}") from None

    counts = components((results / "6_final.def").read_text())
    sizes = lef_sizes(Path(out) / "platform" / "lef")
    for kind, metric in (("CORE WELLTAP", "tap_cell"), ("CORE SPACER", "fill_cell")):
        ours = sum(count for name, count in counts.items() if sizes.get(name, (0, 0, ""))[2] == kind)
        theirs = metrics.get(f"finish__design__instance__count__class:{metric}")
        if ours != theirs:
            raise ReportError(f"the DEF holds {ours} {metric} instances and the flow counts {theirs}")
    area, util = utilisation(counts, sizes, core)
    if not (agree(area, flow_area) and agree(util, flow_util)):
        raise ReportError(f"cell area {area:.2f} um2 ({util:.4f}) disagrees with the flow's "
                          f"{flow_area:.2f} um2 ({flow_util:.4f})")
    timing = {corner: run_sta(corner, results, project) for corner in CORNERS}
    seconds = flow_seconds(work / "logs/qu_hv/central/base")

    row = {spec.name: spec for spec in CELLS}
    lines = [
        f"<!-- Generated by {GENERATOR} from build/block -->",
        "# Central block",
        "",
        f"Run: `make block` with {os.environ.get('NUM_CORES') or os.cpu_count()} cores, "
        f"on the tree of commit {_commit(project)}.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| die area | {die:.1f} um2 |",
        f"| core area | {core:.1f} um2 |",
        f"| cell area, fillers left out | {area:.1f} um2 |",
        f"| utilisation | {100 * util:.1f} % |",
        f"| flow time, sum of the steps | {seconds / 60:.1f} min |",
        "",
        "| master | instances |",
        "|---|---|",
    ]
    for name in sorted(counts, key=lambda n: (n not in row, n)):
        lines.append(f"| {name} | {counts[name]} |")
    lines += ["", "| corner | worst setup slack | worst hold slack | worst slew over its limit | capacitance over its limit |",
              "|---|---|---|---|---|"]
    for corner, found in timing.items():
        slew, cap = found["violators"]["max slew"], found["violators"]["max capacitance"]
        worst = worst_over(slew)
        slew_text = f"{len(slew)} pins, worst {worst[0]} {worst[2]:g} ns over {worst[1]:g}" if worst else "none"
        cap_text = ", ".join(f"{pin} {value:g} pF over {limit:g}" for pin, limit, value in cap) or "none"
        lines.append(f"| {corner} | {found['setup']:.3f} ns | {found['hold']:.3f} ns | {slew_text} | {cap_text} |")
    lines.append("")
    path = Path(out) / "reports" / "block.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path, timing


def _commit(project):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=project, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=project,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return f"{head} with local changes" if dirty else head


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else PROJECT / "build"
    try:
        path, timing = write(out)
    except ReportError as error:
        print(f"block report: {error}", file=sys.stderr)
        return 1
    for corner, found in timing.items():
        print(f"{corner}: setup {found['setup']:.3f} ns, hold {found['hold']:.3f} ns")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
