import copy

import pytest

from quiet_canary.bench import ladder
from quiet_canary.bench.ladder import LadderError

from conftest import CASES

LADDER = CASES / "ladder"


def _table():
    return {grade: {"weak_pmos": (0.3, 0.45 + 0.01 * grade), "weak_nmos": (0.3, 0.45 + 0.01 * grade),
                    "strong_nmos": 0.74 * 1.2 ** grade, "strong_pmos": 1.19 * 1.2 ** grade}
            for grade in range(1, 11)}


# THE PROJECT'S TABLE
def test_committed_table_keeps_the_rules():
    assert ladder.check(ladder.read()) == []


def test_grade_swap_breaks_monotonic_widths():
    table = ladder.read()
    for role in ladder.ROLES:
        first, last = table[1][role], table[10][role]
        if isinstance(first, tuple):
            table[1][role], table[10][role] = (last[0], first[1]), (first[0], last[1])
        else:
            table[1][role], table[10][role] = last, first
    assert any("W is not monotonic" in problem for problem in ladder.check(table))


# LIMITS
def test_rules_of_a_clean_table():
    assert ladder.check(_table()) == []


@pytest.mark.parametrize("width, passes", [(0.3, True), (0.295, False)])
def test_pmos_least_width(width, passes):
    table = _table()
    for grade in table:
        table[grade]["weak_pmos"] = (width, 0.5)
    assert (ladder.check(table) == []) == passes


@pytest.mark.parametrize("lengths, passes", [
    ((0.45, 1.0), True),
    ((2.0, 4.0), True),
    ((0.45, 1.005), False),
    ((1.995, 4.0), False),
    ((1.0, 2.0), False),
])
def test_nmos_length_gap(lengths, passes):
    table = _table()
    for grade in table:
        share = (grade - 1) / 9
        table[grade]["weak_nmos"] = (0.3, lengths[0] + share * (lengths[1] - lengths[0]))
    assert (ladder.check(table) == []) == passes


@pytest.mark.parametrize("direction", [1, -1])
def test_monotonic_either_way(direction):
    table = _table()
    for grade in table:
        table[grade]["strong_nmos"] = 3.0 + direction * 0.1 * grade
    assert ladder.check(table) == []


@pytest.mark.parametrize("bump", [0.01, -0.01])
def test_one_step_against_the_rest(bump):
    table = _table()
    table[5]["strong_pmos"] = table[4]["strong_pmos"] - 0.01 if bump < 0 else table[6]["strong_pmos"] + 0.01
    problems = ladder.check(table)
    assert problems and "strong_pmos W is not monotonic" in problems[0]


def test_length_not_monotonic():
    table = _table()
    table[7]["weak_pmos"] = (0.3, 0.45)
    assert any("weak_pmos L is not monotonic" in problem for problem in ladder.check(table))


def test_equal_widths_at_both_ends():
    table = _table()
    for grade in table:
        for role in ladder.ROLES:
            table[grade][role] = copy.deepcopy(table[1][role])
    assert "grades 01 and 10 have the same widths" in ladder.check(table)


# BROKEN INPUT
@pytest.mark.parametrize("grades", [range(1, 10), range(0, 10), range(1, 12)])
def test_wrong_grades(grades):
    table = _table()
    with pytest.raises(LadderError, match="not 1 to 10"):
        ladder.check({grade: table.get(grade, table[1]) for grade in grades})


@pytest.mark.parametrize("value", [None, (0.3,), (0.3, -0.45), "wide", (0.3, "long")])
def test_garbled_row(value):
    table = _table()
    table[3]["weak_nmos"] = value
    with pytest.raises(LadderError, match="grade 3: weak_nmos"):
        ladder.check(table)


@pytest.mark.parametrize("case, message", [
    ("not_literal.py", "not a literal table"),
    ("no_table.py", "has no table H1"),
    ("garbled.py", "garbled.py"),
    ("missing.py", "no sizing table source"),
])
def test_unreadable_source(case, message):
    with pytest.raises(LadderError, match=message):
        ladder.read(LADDER / case)
