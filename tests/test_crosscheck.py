import shutil

import pytest

from quiet_canary import crosscheck, liberty_read, spice
from quiet_canary.characterise import CharError

from conftest import CASES

CHAR = CASES / "characterise"
TEXT = (CHAR / "crosscheck.lib").read_text()
LIBRARY = liberty_read.parse(TEXT)
CELL = "qu_hv_rstsync_1"
OFFSETS = [0.1, 0.2, 0.3, 0.4, 0.5]
RECOVERY, REMOVAL, ENERGY = 0.32, 0.15, 0.33     # the figures of crosscheck.lib that run compares


# BOUNDARY OF A SCAN
@pytest.mark.parametrize("passes, first", [
    ([False, True, True, True, True], 0.2),
    ([False, False, False, False, True], 0.5),
    ([False, False, True, True, True], 0.3),
])
def test_boundary_single_change(passes, first):
    assert crosscheck.boundary(passes, OFFSETS) == first


def test_boundary_after_late_failure():
    assert crosscheck.boundary([False, True, False, True, True], OFFSETS) == 0.4


@pytest.mark.parametrize("passes", [
    [True, True, False, False, False],
    [True, False, False, True, True],
    [False, False, True, True, False],
    [True, True, True, True, True],
    [False, False, False, False, False],
])
def test_boundary_without_one_change(passes):
    with pytest.raises(CharError, match="does not change state"):
        crosscheck.boundary(passes, OFFSETS)


# LIBERTY TABLES
@pytest.mark.parametrize("pin, kind, name, row, column, value", [
    ("RESET_N", "recovery_rising", "rise_constraint", 1, 1, RECOVERY),
    ("RESET_N", "removal_rising", "rise_constraint", 1, 1, REMOVAL),
    ("RESET_N", "power", "rise_power", 0, 0, 0.03),
    ("Q", "rising_edge", "cell_rise", 2, 0, 1.1),
    ("Q", "clear", "cell_fall", 0, 0, 0.6),
    ("Q", "power", "rise_power", 2, 2, ENERGY),
])
def test_table_value(pin, kind, name, row, column, value):
    assert crosscheck.table(LIBRARY, CELL, pin, kind, name)[row][column] == pytest.approx(value)


def test_table_is_of_its_cell():
    assert crosscheck.table(LIBRARY, "qu_hv_inv_1", "Y", "", "cell_rise")[2] == pytest.approx([0.7, 0.8, 0.9])


@pytest.mark.parametrize("cell, pin, kind, name, message", [
    ("qu_hv_nand2_1", "Y", "", "cell_rise", "qu_hv_nand2_1 is not in the Liberty"),
    (CELL, "D", "setup_rising", "rise_constraint", "has no pin D"),
    ("qu_hv_inv_1", "Q", "", "cell_rise", "has no pin Q"),
    (CELL, "Q", "rising_edge", "cell_fall", "has no rising_edge cell_fall table"),
    (CELL, "RESET_N", "setup_rising", "rise_constraint", "has no setup_rising"),
    (CELL, "RESET_N", "power", "fall_power", "has no power fall_power"),
])
def test_table_missing(cell, pin, kind, name, message):
    with pytest.raises(CharError, match=message):
        crosscheck.table(LIBRARY, cell, pin, kind, name)


def test_table_duplicate_cell():
    start = TEXT.index("  cell (qu_hv_inv_1)")
    end = TEXT.index("  cell (qu_hv_rstsync_1)")
    doubled = liberty_read.parse(TEXT[:end] + TEXT[start:end] + TEXT[end:])
    with pytest.raises(CharError, match="qu_hv_inv_1 is not in the Liberty"):
        crosscheck.table(doubled, "qu_hv_inv_1", "Y", "", "cell_rise")


def test_table_garbled_value():
    library = liberty_read.parse(TEXT.replace('"0.31, 0.32, 0.33"', '"0.31, -, 0.33"'))
    with pytest.raises(ValueError):
        crosscheck.table(library, CELL, "RESET_N", "recovery_rising", "rise_constraint")


# AGREEMENT
def test_agreement_limits():
    assert crosscheck.MARGIN_NS == 0.05
    assert crosscheck.ENERGY_PCT == 10


@pytest.fixture
def second_simulation(tmp_path, monkeypatch):
    """run with its scans and energy replaced, so that no deck reaches ngspice."""
    corner = spice.corners()[0]
    (tmp_path / "lib").mkdir()
    (tmp_path / "extracted").mkdir()
    shutil.copy(CHAR / "crosscheck.lib", tmp_path / "lib" / f"qu_hv_{corner.name}.lib")
    shutil.copy(CHAR / f"{CELL}.spice", tmp_path / "extracted" / f"{CELL}.spice")

    def make(early=None, found=ENERGY):
        early = early or {}
        monkeypatch.setattr(crosscheck, "scan",
                            lambda runner, model, kind, centre, *rest: centre - early.get(kind, 0.0))
        monkeypatch.setattr(crosscheck, "energy", lambda *args: found)
        return tmp_path, corner

    return make


def test_run_reads_the_figures(second_simulation):
    rows = crosscheck.run(*second_simulation())
    assert [row[1] for row in rows] == pytest.approx([RECOVERY, REMOVAL, ENERGY])
    assert [row[3] for row in rows] == ["ns", "ns", "pJ"]
    assert all(row[4] for row in rows)


# early is how far the scanned boundary lies before the Liberty limit
@pytest.mark.parametrize("early, agrees", [
    (0.0, True), (0.049, True), (0.051, False), (-0.001, False),
])
@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_run_margin_of_constraint(second_simulation, kind, early, agrees):
    rows = {row[0].split()[0]: row for row in crosscheck.run(*second_simulation({kind: early}))}
    other = "removal" if kind == "recovery" else "recovery"
    assert rows[kind][4] is agrees
    assert rows[other][4] is True


@pytest.mark.parametrize("ratio, agrees", [
    (1.099, True), (1.101, False), (0.901, True), (0.899, False),
])
def test_run_energy_within_percent(second_simulation, ratio, agrees):
    rows = crosscheck.run(*second_simulation(found=ENERGY / ratio))
    assert rows[-1][4] is agrees


@pytest.mark.parametrize("early, status, word", [(0.049, 0, "yes"), (0.051, 1, "no")])
def test_main_status_and_report(second_simulation, early, status, word):
    out, corner = second_simulation({"recovery": early})
    assert crosscheck.main(["crosscheck", str(out)]) == status
    lines = (out / "reports" / "crosscheck.md").read_text().splitlines()
    assert lines[1] == f"# Second simulation of {CELL} at {corner.name}"
    assert lines[5].startswith("| recovery of RESET_N to CLK") and lines[5].endswith(f"| {word} |")
