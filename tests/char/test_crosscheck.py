import math
import os
import shutil

import pytest

from quiet_canary.cells import CELLS
from quiet_canary.char import crosscheck
from quiet_canary.char.stimulus import CharError, Runner
from quiet_canary.corner import specified
from quiet_canary.views import liberty_read

from conftest import CASES

CHAR = CASES / "characterise"
CROSS = CASES / "crosscheck"
TEXT = (CHAR / "crosscheck.lib").read_text()
LIBRARY = liberty_read.parse(TEXT)
CELL = "qu_hv_rstsync_1"
GATE = "qu_hv_nand2_1"
OFFSETS = [0.1, 0.2, 0.3, 0.4, 0.5]
RECOVERY, REMOVAL, ENERGY = 0.32, 0.15, 0.33     # the figures of crosscheck.lib that run compares
TYPICAL = (CROSS / "typical.lib").read_text()
RISE, FALL = 228.0, 129.0                        # ps, FO4 figures of qu_hv_nand2_1 in typical.lib
FLOP = "qu_hv_dfrbp_1"
SETUP, HOLD = 50.0, 170.0                        # ps, middle points of its tables in typical.lib
LOG = (CROSS / "fo4.txt").read_text()
LOGGED = {"rise": "2.273951e-10", "fall": "1.312146e-10"}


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


@pytest.mark.parametrize("rows, value", [
    ([[0.4]], 0.4),
    ([[0.21, 0.22, 0.23], [0.31, 0.32, 0.33], [0.41, 0.42, 0.43]], 0.32),
])
def test_middle_of_a_constraint(rows, value):
    assert crosscheck.middle(rows, "recovery") == value


@pytest.mark.parametrize("rows", [[[0.1, 0.2], [0.3, 0.4]], [[0.1, 0.2, 0.3]], [[0.1], [0.2], [0.3]], []])
def test_middle_of_another_shape(rows):
    with pytest.raises(CharError, match="recovery is neither scalar nor 3 x 3"):
        crosscheck.middle(rows, "recovery")


def test_run_reads_a_scalar_constraint(second_simulation, tmp_path):
    """qu_hv_rstsync_1 has scalar recovery and removal; the crosscheck reads their one value."""
    out, corner = second_simulation()
    path = out / "lib" / f"qu_hv_{corner.name}.lib"
    text = path.read_text()
    for kind, value in (("recovery", RECOVERY), ("removal", REMOVAL)):
        start = text.index(f"timing_type : {kind}_rising;")
        end = text.index("}", start)
        text = text[:start] + text[start:end].split("rise_constraint")[0] + \
            f'rise_constraint (scalar) {{\n          values ("{value + 0.001:g}");\n        ' + text[end:]
    path.write_text(text)
    rows = crosscheck.run(out, corner)
    assert [row[1] for row in rows[:2]] == pytest.approx([RECOVERY + 0.001, REMOVAL + 0.001])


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
    assert crosscheck.FO4_PCT == 5


def _logged(rise=RISE, fall=FALL):
    """The canned ngspice output with the FO4 delays in ps."""
    return LOG.replace(LOGGED["rise"], f"{rise * 1e-12:.7e}").replace(LOGGED["fall"], f"{fall * 1e-12:.7e}")


@pytest.fixture
def second_simulation(tmp_path, monkeypatch):
    """run with its scans and energy replaced and an ngspice that prints a canned log, so that
    no deck reaches the simulator."""
    corner = specified()[0]
    (tmp_path / "lib").mkdir()
    (tmp_path / "extracted").mkdir()
    (tmp_path / "bin").mkdir()
    shutil.copy(CHAR / f"{CELL}.spice", tmp_path / "extracted" / f"{CELL}.spice")
    shutil.copy(CHAR / f"{FLOP}.spice", tmp_path / "extracted" / f"{FLOP}.spice")
    shutil.copy(CROSS / f"{GATE}.spice", tmp_path / "extracted" / f"{GATE}.spice")
    ngspice = tmp_path / "bin" / "ngspice"
    ngspice.write_text(f"#!/bin/sh\ncat {tmp_path / 'ngspice.log'}\n")
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")

    def make(early=None, found=ENERGY, log=None, library=TYPICAL):
        early = early or {}
        monkeypatch.setattr(crosscheck, "scan",
                            lambda runner, model, kind, centre, *rest: centre - early.get(kind, 0.0))
        monkeypatch.setattr(crosscheck, "energy", lambda *args: found)
        monkeypatch.setattr(crosscheck, "write_states", lambda runner, model: None)
        (tmp_path / "empty_pending").write_text("# OPEN ITEMS\n")
        monkeypatch.setattr(crosscheck, "PENDING", tmp_path / "empty_pending")
        monkeypatch.setattr(crosscheck, "pushout_scan",
                            lambda runner, model, kind, listed, *rest: listed - early.get(kind, 0.0))
        (tmp_path / "ngspice.log").write_text(_logged() if log is None else log)
        (tmp_path / "lib" / f"qu_hv_{corner.name}.lib").write_text(library)
        return tmp_path, corner

    return make


def _deck(out, corner):
    return (out / "crosscheck" / corner.name / GATE / "run000" / "deck.sp").read_text().splitlines()


def test_run_reads_the_figures(second_simulation):
    rows = crosscheck.run(*second_simulation())
    assert [row[1] for row in rows] == pytest.approx([RECOVERY, REMOVAL, ENERGY, SETUP, HOLD, RISE, FALL])
    assert [row[2] for row in rows[5:]] == pytest.approx([RISE, FALL])
    assert [row[3] for row in rows] == ["ns", "ns", "pJ", "ps", "ps", "ps", "ps"]
    assert all(row[4] for row in rows)


# early is how far the scanned boundary lies before the Liberty limit
def _rows(second_simulation, kind, early, other):
    """Rows of run with one figure's scan moved by early, keyed by the figure's first word; the
    other figure of its pair still agrees."""
    rows = {row[0].split()[0]: row for row in crosscheck.run(*second_simulation({kind: early}))}
    assert rows[other][4] is True
    return rows


@pytest.mark.parametrize("early, agrees", [
    (0.0, True), (0.049, True), (0.051, False), (-0.001, False),
])
@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_run_margin_of_constraint(second_simulation, kind, early, agrees):
    rows = _rows(second_simulation, kind, early, "removal" if kind == "recovery" else "recovery")
    assert rows[kind][4] is agrees
    assert rows[kind][5] == f"crosscheck:{kind}:{CELL}"


@pytest.mark.parametrize("ratio, agrees", [
    (1.099, True), (1.101, False), (0.901, True), (0.899, False),
])
def test_run_energy_within_percent(second_simulation, ratio, agrees):
    rows = crosscheck.run(*second_simulation(found=ENERGY / ratio))
    assert next(row for row in rows if row[0].startswith("Q rise energy"))[4] is agrees


@pytest.mark.parametrize("early, status, word", [(0.049, 0, "yes"), (0.051, 1, "no")])
def test_main_status_and_report(second_simulation, early, status, word):
    out, corner = second_simulation({"recovery": early})
    assert crosscheck.main(["crosscheck", str(out)]) == status
    lines = (out / "reports" / "crosscheck.md").read_text().splitlines()
    assert lines[0].startswith("<!-- Generated by python -m quiet_canary.char.crosscheck")
    assert lines[1] == f"# Second simulation of {CELL}, {FLOP} and {GATE} at {corner.name}"
    assert lines[5].startswith("| recovery of RESET_N to CLK") and lines[5].endswith(f"| {word} |")


@pytest.mark.parametrize("rise, status, word", [(RISE / 1.049, 0, "yes"), (RISE / 1.051, 1, "no")])
def test_main_status_on_fo4(second_simulation, rise, status, word):
    out, _ = second_simulation(log=_logged(rise=rise))
    assert crosscheck.main(["crosscheck", str(out)]) == status
    lines = (out / "reports" / "crosscheck.md").read_text().splitlines()
    assert lines[10] == f"| FO4 rise of {GATE} from B at 260.0 ps slew, 16.00 fF | 228 | {rise:.4g} | ps | {word} |"
    assert lines[11].startswith(f"| FO4 fall of {GATE} from B") and lines[11].endswith("| yes |")


# FO4 POINT OF THE NAND
def _fo4(second_simulation, **changes):
    out, corner = second_simulation(**changes)
    library = liberty_read.read(out / "lib" / f"qu_hv_{corner.name}.lib")
    return {row[0].split()[1]: row for row in crosscheck.fo4_rows(out, corner, library)}, _deck(out, corner)


def _nand(old, new):
    assert TYPICAL.count(old) == 1, old
    return TYPICAL.replace(old, new)


def _flat(value):
    return ", ".join([f'"{value}, {value}, {value}"'] * 3)


def test_fo4_rows(second_simulation):
    rows, _ = _fo4(second_simulation)
    assert rows["rise"][0] == f"FO4 rise of {GATE} from B at 260.0 ps slew, 16.00 fF"
    assert rows["fall"][0] == f"FO4 fall of {GATE} from B at 260.0 ps slew, 16.00 fF"
    assert (rows["rise"][1], rows["fall"][1]) == pytest.approx((RISE, FALL))
    assert (rows["rise"][2], rows["fall"][2]) == pytest.approx((RISE, FALL))
    assert rows["rise"][4] and rows["fall"][4]


def test_fo4_deck(second_simulation):
    _, deck = _fo4(second_simulation)

    # B ramps from 0 to VDD in the FO4 slew while A is held high
    assert sum(line.startswith("xdut") for line in deck) == 1
    assert "va_0 a_0 0 pwl(0n 3.3)" in deck
    assert "vb_0 b_0 0 pwl(0n 0 0.2n 0 0.46n 3.3 1.96n 3.3 2.22n 0)" in deck
    assert "cy_0 y_0 0 0.016p" in deck

    # rise of Y on the fall of B, each edge from its own start
    assert ".meas tran cell_rise trig v(b_0) val=1.65 td=1.96n fall=1 targ v(y_0) val=1.65 td=1.96n rise=1" in deck
    assert ".meas tran cell_fall trig v(b_0) val=1.65 td=0.2n rise=1 targ v(y_0) val=1.65 td=0.2n fall=1" in deck
    stop = next(line for line in deck if line.startswith(".tran")).split()[2]
    assert float(stop.rstrip("n")) < 5


def test_fo4_pins_from_the_liberty(second_simulation):
    library = _nand(f"values ({_flat(0.22)});", f"values ({_flat(0.235)});")
    rows, deck = _fo4(second_simulation, library=library)
    assert rows["rise"][0].startswith(f"FO4 rise of {GATE} from A")
    assert rows["fall"][0].startswith(f"FO4 fall of {GATE} from B")
    assert rows["rise"][1] == pytest.approx(235)

    # one instance for each pin, the other input held high
    assert sum(line.startswith("xdut") for line in deck) == 2
    assert "vb_0 b_0 0 pwl(0n 3.3)" in deck and "va_1 a_1 0 pwl(0n 3.3)" in deck
    assert any(line.startswith(".meas tran cell_rise trig v(a_0) ") and "targ v(y_0) " in line for line in deck)
    assert any(line.startswith(".meas tran cell_fall trig v(b_1) ") and "targ v(y_1) " in line for line in deck)


# ratio is the Liberty figure over the simulated one
@pytest.mark.parametrize("ratio, agrees", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fo4_within_percent(second_simulation, edge, ratio, agrees):
    listed = {"rise": RISE, "fall": FALL}
    found = {**listed, edge: listed[edge] / ratio}
    rows, _ = _fo4(second_simulation, log=_logged(**found))
    other = "fall" if edge == "rise" else "rise"
    assert rows[edge][4] is agrees
    assert rows[other][4] is True


def test_fo4_swapped_edge(second_simulation):
    rows, _ = _fo4(second_simulation, log=_logged(rise=FALL, fall=RISE))
    assert rows["rise"][4] is False and rows["fall"][4] is False


def test_fo4_factor_of_two(second_simulation):
    rows, _ = _fo4(second_simulation, log=_logged(rise=RISE * 2, fall=FALL / 2))
    assert rows["rise"][4] is False and rows["fall"][4] is False


# fall is the NAND's worst fall, against a worst rise of 228 ps
@pytest.mark.parametrize("fall, apart", [
    (228 / 1.049, False), (228 / 1.051, True), (228, False), (228 * 1.049, False), (228 * 1.051, True),
])
def test_fo4_rise_and_fall_apart(second_simulation, fall, apart):
    library = _nand(f"values ({_flat(0.129)});", f"values ({_flat(round(fall / 1000, 6))});")
    out, corner = second_simulation(library=library)
    run = lambda: crosscheck.fo4_rows(out, corner, liberty_read.read(out / "lib" / f"qu_hv_{corner.name}.lib"))
    if apart:
        assert len(run()) == 2
    else:
        with pytest.raises(CharError, match="lie within 5 % of each other"):
            run()
        assert not (out / "crosscheck").exists()


@pytest.mark.parametrize("log", [
    pytest.param(LOG.replace(LOGGED["rise"], "2.27.3951e-10"), id="garbled"),
    pytest.param(LOG.replace(LOGGED["fall"], "nan"), id="nan"),
    pytest.param(LOG.replace(f"cell_rise           =  {LOGGED['rise']}", "cell_rise           ="), id="blank"),
    pytest.param("\n".join(line for line in LOG.splitlines() if not line.startswith("cell_fall")), id="missing"),
    pytest.param(LOG.replace("cell_fall", "Error: measure  cell_fall  trig(TRIG) : out of interval\n"
                                          " .meas tran cell_fall trig v(b_0) val=1.65 td=0.2n rise=1 failed!\ncell_fall", 1),
                 id="failed"),
    pytest.param(LOG + LOG, id="twice"),
    pytest.param("", id="empty"),
])
def test_fo4_measure_output_broken(second_simulation, log):
    with pytest.raises(CharError, match=f"{GATE} at typ_3p30V_25C: "):
        _fo4(second_simulation, log=log)


def test_fo4_missing_netlist(second_simulation):
    out, corner = second_simulation()
    (out / "extracted" / f"{GATE}.spice").unlink()
    with pytest.raises(CharError, match="no extracted netlist"):
        crosscheck.fo4_rows(out, corner, liberty_read.parse(TYPICAL))


def test_fo4_missing_gate(second_simulation):
    start = TYPICAL.index(f"  cell ({GATE})")
    library = TYPICAL[:start] + TYPICAL[TYPICAL.index(f"  cell ({CELL})"):]
    with pytest.raises(ValueError, match=f"0 cells named {GATE}"):
        _fo4(second_simulation, library=library)


def test_fo4_deck_in_ngspice(tmp_path):
    spec = next(spec for spec in CELLS if spec.name == GATE)
    runner = Runner(spec, specified()[0], CROSS / f"{GATE}.spice", tmp_path)
    found = crosscheck.fo4_delays(runner, {"rise": "B", "fall": "B"}, 0.26, 0.016)
    assert 0.02 < found["fall"] < found["rise"] < 1.0


# SETUP AND HOLD AGAINST A SCAN IN 1 PS STEPS
# early is how far the crossing of the scan lies before the Liberty value, in ns
@pytest.mark.parametrize("early, agrees", [(0.0, True), (0.0019, True), (-0.0019, True),
                                           (0.0021, False), (-0.0021, False)])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_run_setup_and_hold_within_2_ps(second_simulation, kind, early, agrees):
    rows = _rows(second_simulation, kind, early, "hold" if kind == "setup" else "setup")
    assert rows[kind][4] is agrees
    assert rows[kind][0].startswith(f"{kind} of D rising to CLK, slews 0.4 ns, at 1.1 x clock-to-Q")


# MISSES LISTED IN SIGNOFF/PENDING
@pytest.mark.parametrize("early, rows, status, word", [
    (0.0, [], 0, "yes"),
    (-0.001, [], 1, "no"),
    (-0.001, [f"crosscheck:removal:{CELL}  one step short"], 0, f"no, listed in signoff/pending as crosscheck:removal:{CELL}"),
    (0.0, [f"crosscheck:removal:{CELL}  one step short"], 1, f"yes, listed in signoff/pending as crosscheck:removal:{CELL}"),
    (0.0, ["crosscheck:removal:nokit_cell  no such figure"], 1, "yes"),
])
def test_main_with_misses_listed(second_simulation, monkeypatch, capsys, early, rows, status, word):
    out, _ = second_simulation({"removal": early})
    (out / "pending").write_text("\n".join(["# OPEN ITEMS", "library:cell:nokit  not drawn", *rows]) + "\n")
    monkeypatch.setattr(crosscheck, "PENDING", out / "pending")
    assert crosscheck.main(["crosscheck", str(out)]) == status
    line = next(line for line in (out / "reports" / "crosscheck.md").read_text().splitlines()
                if line.startswith("| removal"))
    assert line.endswith(f"| {word} |")


def test_main_without_the_list_of_open_items(second_simulation, monkeypatch):
    out, _ = second_simulation()
    monkeypatch.setattr(crosscheck, "PENDING", out / "nothing")
    with pytest.raises(CharError, match="no list of open items"):
        crosscheck.main(["crosscheck", str(out)])


SCANNED = [0.045 + 0.001 * k for k in range(11)]


def test_crossing_between_two_offsets():
    delays = [math.inf, math.inf, 0.9, 0.75, 0.7, 0.65, 0.62, 0.61, 0.6, 0.6, 0.6]
    assert crosscheck.crossing(SCANNED, delays, 0.66, "setup") == pytest.approx(0.049 + 0.001 * 0.04 / 0.05)


def test_crossing_right_after_an_offset_with_no_edge():
    delays = [math.inf] * 4 + [0.62] * 7
    assert crosscheck.crossing(SCANNED, delays, 0.66, "setup") == pytest.approx(0.049)


@pytest.mark.parametrize("delays", [[0.6] * 11, [0.9] * 11, [math.inf] * 11, [0.6] + [0.9] * 10])
def test_scan_without_one_crossing(delays):
    with pytest.raises(CharError, match="does not cross 660.0 ps once"):
        crosscheck.crossing(SCANNED, delays, 0.66, "hold")
