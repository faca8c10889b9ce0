import re
import sys
from pathlib import Path

from ..cells import CELLS

REGISTER = "qu_hv_dfrbp_1"
SEQUENTIAL = {spec.name for spec in CELLS if spec.flip_flops}
LIBRARY = {spec.name for spec in CELLS}
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", re.MULTILINE)


class MasterError(Exception):
    pass


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise MasterError(f"{what} {path} not found")
    return path.read_text()


def named(rtl_text, top):
    """Library cells that the RTL instantiates by name, as {instance: master}."""
    body = _module(rtl_text, top, "RTL")
    found = {}
    for master, instance in INSTANCE.findall(body):
        if master not in LIBRARY:
            raise MasterError(f"RTL instance {instance} is of {master}, which is not a library cell "
                              "(a block with submodules is not read)")
        found[instance] = master
    return found


def routed(netlist_text, top):
    """Instances of the routed netlist, as {instance: master}; escaped names lose the backslash."""
    body = _module(netlist_text, top, "netlist")
    found = {}
    for master, instance in INSTANCE.findall(body):
        if master not in LIBRARY:
            raise MasterError(f"instance {instance} of unknown master {master}")
        found[instance.removeprefix("\\")] = master
    if not found:
        raise MasterError(f"netlist module {top} has no instance")
    return found


def _module(text, top, what):
    match = re.search(rf"^\s*module\s+{re.escape(top)}\b(.*?)^\s*endmodule\b", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MasterError(f"{what}: no whole module {top}")
    return match.group(1)


def check(rtl_text, netlist_text, top):
    """Problems with the masters after routing, and the count of inferred registers."""
    expected = named(rtl_text, top)
    if not expected:
        raise MasterError(f"RTL module {top} instantiates no library cell by name")
    actual = routed(netlist_text, top)
    problems = []
    for instance, master in sorted(expected.items()):
        if instance not in actual:
            problems.append(f"named instance {instance} ({master}) is missing after routing")
        elif actual[instance] != master:
            problems.append(f"named instance {instance} is {actual[instance]}, not {master}")
    inferred = {name: master for name, master in actual.items()
                if name not in expected and master in SEQUENTIAL}
    for instance, master in sorted(inferred.items()):
        if master != REGISTER:
            problems.append(f"inferred register {instance} is {master}, not {REGISTER}")
    if not inferred:
        problems.append("no inferred register in the routed netlist")
    return problems, len(inferred)


def main(argv):
    if len(argv) != 4:
        print("usage: python -m quiet_canary.block.masters RTL NETLIST TOP", file=sys.stderr)
        return 2
    try:
        problems, count = check(_read(argv[1], "RTL"), _read(argv[2], "netlist"), argv[3])
    except MasterError as error:
        print(f"masters: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"masters: {problem}")
    if problems:
        return 1
    print(f"masters: {count} inferred registers are {REGISTER}, every named instance keeps its master")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
