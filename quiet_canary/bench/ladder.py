import ast
import sys
from pathlib import Path

from ..rules import PROJECT

SOURCE = PROJECT / "cells" / "canary.py"
GRADES = range(1, 11)
ROLES = {"weak_pmos": "pmos", "weak_nmos": "nmos", "strong_nmos": "nmos", "strong_pmos": "pmos"}
LENGTH = 0.45                    # of a role given by W alone
PMOS_LEAST_WIDTH = 0.3           # narrower sg13_hv_pmos leaks more, not less
NMOS_LENGTH_GAP = (1.0, 2.0)     # sg13_hv_nmos leaks more at 2 um than at 1 um


class LadderError(Exception):
    pass


def read(path=SOURCE, name="H1"):
    """A literal table of a cell source, by default the h1 sizing table, read without importing Hdl21."""
    path = Path(path)
    if not path.is_file():
        raise LadderError(f"no sizing table source {path}")
    try:
        tree = ast.parse(path.read_text())
    except SyntaxError as error:
        raise LadderError(f"{path}: {error}") from None
    for statement in tree.body:
        if isinstance(statement, ast.Assign) and getattr(statement.targets[0], "id", None) == name:
            try:
                return ast.literal_eval(statement.value)
            except ValueError:
                raise LadderError(f"{path}: {name} is not a literal table") from None
    raise LadderError(f"{path} has no table {name}")


def sizes(row, role, grade):
    value = row.get(role)
    if isinstance(value, (int, float)):
        value = (value, LENGTH)
    if (not isinstance(value, tuple) or len(value) != 2
            or not all(isinstance(number, (int, float)) and number > 0 for number in value)):
        raise LadderError(f"grade {grade}: {role} is {value!r}, not a W or a (W, L) in micrometres")
    return float(value[0]), float(value[1])


def monotonic(values):
    pairs = list(zip(values, values[1:]))
    return all(b >= a for a, b in pairs) or all(b <= a for a, b in pairs)


def check(table):
    """The rules of the canary sizing table; returns the problems found, in words."""
    if not isinstance(table, dict) or sorted(table) != list(GRADES):
        raise LadderError(f"the table holds grades {sorted(table) if isinstance(table, dict) else table!r}, "
                          f"not 1 to 10")
    problems = []
    for role, kind in ROLES.items():
        rows = [sizes(table[grade], role, grade) for grade in GRADES]
        widths, lengths = [width for width, _ in rows], [length for _, length in rows]
        for what, values in (("W", widths), ("L", lengths)):
            if not monotonic(values):
                problems.append(f"{role} {what} is not monotonic with the grade: {values}")
        if kind == "pmos" and min(widths) < PMOS_LEAST_WIDTH:
            problems.append(f"{role} W of {min(widths)} um is under {PMOS_LEAST_WIDTH} um")
        if kind == "nmos":
            low, high = NMOS_LENGTH_GAP
            if any(low < length < high for length in lengths) or (min(lengths) <= low and max(lengths) >= high):
                problems.append(f"{role} L steps across {low} to {high} um: {lengths}")
    first, last = table[GRADES[0]], table[GRADES[-1]]
    if all(sizes(first, role, 1)[0] == sizes(last, role, 10)[0] for role in ROLES):
        problems.append("grades 01 and 10 have the same widths")
    return problems


def main(argv):
    try:
        problems = check(read(*argv[1:2]))
    except LadderError as error:
        print(f"ladder: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"ladder: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
