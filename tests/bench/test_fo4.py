import pytest

from quiet_canary.bench import fo4
from quiet_canary.rules import PROJECT
from quiet_canary.views import liberty_read

from conftest import CASES

TEXT = (CASES / "characterise" / "fo4.lib").read_text()


def _library(text=TEXT):
    return liberty_read.parse(text, "fo4.lib")


def _tables(library):
    arc = library.find("cell", "qu_hv_inv_1")[0].find("pin", "Y")[0].find("timing")[0]
    return arc, library.find("lu_table_template", "delay_2x2")[0]


def _changed(old, new):
    assert old in TEXT
    return _library(TEXT.replace(old, new))


def _cell_rise(slew, load):
    return 0.1 + 0.5 * (slew - 0.1) + 2.5 * (load - 0.01)


# LOOKUP
@pytest.mark.parametrize("slew, load", [
    (0.1, 0.01), (0.5, 0.05), (0.1, 0.05),
    (0.3, 0.03), (0.2, 0.04),
    (0.5001, 0.05), (0.9, 0.09), (0.0, 0.0), (0.05, 0.03),
])
def test_lookup(slew, load):
    arc, template = _tables(_library())
    assert fo4.lookup(arc.find("cell_rise")[0], template, slew, load) == pytest.approx(_cell_rise(slew, load))


def test_lookup_bilinear_between_points():
    arc, template = _tables(_changed('values ("0.1, 0.2", "0.3, 0.4")', 'values ("0, 0", "0, 1")'))
    assert fo4.lookup(arc.find("cell_rise")[0], template, 0.3, 0.03) == pytest.approx(0.25)


def test_lookup_own_index_before_template():
    arc, template = _tables(_changed('values ("0.1, 0.2", "0.3, 0.4")',
                                     'index_1 ("0.1, 0.9"); values ("0.1, 0.2", "0.3, 0.4")'))
    assert fo4.lookup(arc.find("cell_rise")[0], template, 0.5, 0.01) == pytest.approx(0.2)


@pytest.mark.parametrize("values", ['values ("0.1, 0.2")', 'values ("0.1, 0.2", "0.3")',
                                    'values ("0.1, 0.2", "0.3, 0.4, 0.5")'])
def test_lookup_table_short_of_its_indices(values):
    arc, template = _tables(_changed('values ("0.1, 0.2", "0.3, 0.4")', values))
    with pytest.raises(ValueError, match="does not fill its indices"):
        fo4.lookup(arc.find("cell_rise")[0], template, 0.3, 0.03)


def test_lookup_garbled_value():
    arc, template = _tables(_changed('values ("0.1, 0.2", "0.3, 0.4")', 'values ("0.1, 0.2", "0.3, x")'))
    with pytest.raises(ValueError):
        fo4.lookup(arc.find("cell_rise")[0], template, 0.3, 0.03)


def test_lookup_without_index():
    library = _changed('    index_2 ("0.01, 0.05");\n', "")
    arc, template = _tables(library)
    with pytest.raises(ValueError, match="has no index_2"):
        fo4.lookup(arc.find("cell_rise")[0], template, 0.3, 0.03)


# FO4 OF THE INVERTER
def test_inverter():
    result = fo4.inverter(_library(), "qu_hv_inv_1", "A", "Y")

    # rise_transition is 0.5 + 0.5 (slew - 0.1) at 4 x 0.01 pF and fall_transition 0.25, so the
    # slew settles where slew = (0.7 + 0.5 slew) / 2
    slew = 0.35 / 0.75
    assert result["slew_ns"] == pytest.approx(slew, abs=1e-5)
    assert result["delay_ns"] == pytest.approx((_cell_rise(slew, 0.04) + 0.2) / 2, abs=1e-5)
    assert result["capacitance_pf"] == 0.01
    assert result["derate"] == 0.6


def test_inverter_missing_cell():
    with pytest.raises(ValueError, match="0 cells named qu_hv_nokit_1"):
        fo4.inverter(_library(), "qu_hv_nokit_1", "A", "Y")


def test_inverter_missing_pin():
    with pytest.raises(ValueError, match="lacks pin B or Y"):
        fo4.inverter(_library(), "qu_hv_inv_1", "B", "Y")


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_inverter_missing_table(table):
    with pytest.raises(ValueError, match=f"no single {table} table"):
        fo4.inverter(_changed(f"{table} (delay_2x2)", "ocv_nokit (delay_2x2)"), "qu_hv_inv_1", "A", "Y")


def test_inverter_missing_arc():
    with pytest.raises(ValueError, match="0 arcs from A to Y"):
        fo4.inverter(_changed('related_pin : "A";', 'related_pin : "B";'), "qu_hv_inv_1", "A", "Y")


def test_inverter_missing_capacitance():
    with pytest.raises(KeyError):
        fo4.inverter(_changed("capacitance : 0.01;", ""), "qu_hv_inv_1", "A", "Y")


def test_inverter_slew_that_cannot_settle():
    library = _changed('values ("0.2, 0.6", "0.4, 0.8")', 'values ("0.2, 0.6", "1.4, 1.8")')
    with pytest.raises(ValueError, match="did not settle"):
        fo4.inverter(library, "qu_hv_inv_1", "A", "Y")


# GATES AT THE INVERTER'S FO4 POINT
GATES = (CASES / "characterise" / "fo4_gates.lib").read_text()
TYPICAL = PROJECT / "lib" / "qu_hv_typ_3p30V_25C.lib"
NAND_A = 'values ("0.22, 0.22", "0.22, 0.22");'
NAND_B = 'values ("0.24, 0.24", "0.24, 0.24");'


def _changed_gates(*changes):
    """The gates case with each old text replaced, all at once, so that a new value never
    matches a later old one."""
    text = GATES
    for k, (old, _) in enumerate(changes):
        assert text.count(old) == 1, old
        text = text.replace(old, f"@{k}@")
    for k, (_, new) in enumerate(changes):
        text = text.replace(f"@{k}@", new)
    return text


def _gates(*changes):
    return liberty_read.parse(_changed_gates(*changes), "fo4_gates.lib")


def _flat(value):
    return f'values ("{value!r}, {value!r}", "{value!r}, {value!r}");'


def _row(found, cell):
    return next(row for row in found["rows"] if row["cell"] == cell)


def test_gates_point_is_the_inverters():
    found = fo4.gates(_gates())
    assert found["slew_ns"] == pytest.approx(0.35 / 0.75, abs=1e-5)
    assert found["load_pf"] == pytest.approx(0.04)
    inverter = _row(found, "qu_hv_inv_1")
    assert (inverter["rise_ns"], inverter["fall_ns"]) == pytest.approx((0.2, 0.1))


def test_gate_load_is_four_inverter_inputs():
    assert fo4.gates(_gates(("capacitance : 0.01;", "capacitance : 0.02;")))["load_pf"] == pytest.approx(0.08)


def test_worst_reads_between_and_past_points():
    library = _gates((NAND_A, 'values ("0.1, 0.2", "0.3, 0.4");'))
    found = fo4.worst(library, "qu_hv_nand2_1", 0.3, 0.08)
    assert found["rise_ns"] == pytest.approx(0.1 + 0.5 * 0.2 + 2.5 * 0.07)
    assert found["rise_pin"] == "A"


@pytest.mark.parametrize("first, second, pin", [(0.22, 0.24, "B"), (0.24, 0.22, "A")])
def test_worst_rise_in_both_orders(first, second, pin):
    found = _row(fo4.gates(_gates((NAND_A, _flat(first)), (NAND_B, _flat(second)))), "qu_hv_nand2_1")
    assert found["rise_ns"] == pytest.approx(0.24)
    assert found["rise_pin"] == pin
    assert found["rise_ratio"] == pytest.approx(1.2)


@pytest.mark.parametrize("first, second, pin", [(0.11, 0.105, "A"), (0.105, 0.11, "B")])
def test_worst_fall_in_both_orders(first, second, pin):
    found = _row(fo4.gates(_gates(('values ("0.11, 0.11", "0.11, 0.11");', _flat(first)),
                                  ('values ("0.105, 0.105", "0.105, 0.105");', _flat(second)))), "qu_hv_nand2_1")
    assert found["fall_ns"] == pytest.approx(0.11)
    assert found["fall_pin"] == pin
    assert found["fall_ratio"] == pytest.approx(1.1)


@pytest.mark.parametrize("ratio, inside", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_spread_just_inside_and_past(ratio, inside):
    library = _gates((NAND_A, _flat(round(0.2 * ratio, 6))), (NAND_B, _flat(round(0.2 * ratio, 6))))
    found = _row(fo4.gates(library), "qu_hv_nand2_1")
    assert fo4.within(found["rise_ratio"]) is inside
    assert fo4.within(found["fall_ratio"])


@pytest.mark.parametrize("ratio, code", [(1.2, 0), (1.2501, 1), (0.7499, 1)])
def test_gates_command_fails_on_a_miss(tmp_path, capsys, ratio, code):
    path = tmp_path / "gates.lib"
    slow = _flat(round(0.2 * ratio, 6))
    path.write_text(_changed_gates((NAND_A, slow), (NAND_B, slow)))
    assert fo4.main(["fo4", "gates", str(path)]) == code
    output = capsys.readouterr().out
    assert "| qu_hv_nand2_1 |" in output
    assert ("outside 0.75 to 1.25 of qu_hv_inv_1: qu_hv_nand2_1 rise" in output) is bool(code)


def test_gate_missing_arc():
    start = GATES.index('        related_pin : "B";') - len("      timing () {\n")
    end = GATES.index("\n      }\n", GATES.index('values ("0.105, 0.105"')) + len("\n      }\n")
    library = liberty_read.parse(GATES[:start] + GATES[end:], "fo4_gates.lib")
    with pytest.raises(ValueError, match="qu_hv_nand2_1 has no arc from B"):
        fo4.gates(library)


def test_gate_missing_cell():
    with pytest.raises(ValueError, match="0 cells named qu_hv_nokit_1"):
        fo4.gates(_gates(), ("qu_hv_nokit_1",))


def test_gate_without_arcs():
    cell = GATES[GATES.index("  cell (qu_hv_nand2_1)"):GATES.index("  cell (qu_hv_nor2_1)")]
    start = cell.index("      timing () {")
    bare = cell[:start] + cell[cell.rindex("    }\n  }\n"):]
    with pytest.raises(ValueError, match="qu_hv_nand2_1 has no arc$"):
        fo4.gates(liberty_read.parse(GATES.replace(cell, bare), "fo4_gates.lib"))


@pytest.mark.parametrize("table, values", [("cell_rise", NAND_B), ("cell_fall", 'values ("0.105')])
def test_gate_arc_missing_table(table, values):
    old = f"{table} (delay_2x2) {{\n          {values}"
    library = _gates((old, old.replace(table, "ocv_nokit")))
    with pytest.raises(ValueError, match=f"qu_hv_nand2_1 arc from B to Y has no single {table} table"):
        fo4.gates(library)


def test_gate_garbled_value():
    with pytest.raises(ValueError, match="not a number"):
        fo4.gates(_gates((NAND_A, 'values ("0.22, 0.22", "0.22, x");')))


def test_gate_garbled_text():
    with pytest.raises(ValueError, match="fo4_gates.lib line"):
        _gates(("timing_sense : negative_unate;\n        cell_rise (delay_2x2) {\n          " + NAND_B,
                "timing_sense : negative_unate;\n        cell_rise (delay_2x2) {\n          " + NAND_B[:-3]))


def test_gate_with_a_clocked_arc():
    with pytest.raises(ValueError, match="rising_edge arc, which has no FO4 delay"):
        fo4.gates(_gates(('related_pin : "B";\n        timing_sense : negative_unate;\n        cell_rise (delay_2x2) {\n'
                          '          ' + NAND_B,
                          'related_pin : "B";\n        timing_type : rising_edge;\n        cell_rise (delay_2x2) {\n'
                          '          ' + NAND_B)))


# THE COMMITTED TYPICAL LIBERTY
@pytest.fixture(scope="module")
def typical():
    return fo4.gates(liberty_read.read(TYPICAL))


@pytest.mark.parametrize("cell", fo4.GATES)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_gate_within_a_quarter_of_the_inverter(typical, cell, edge):
    ratio = _row(typical, cell)[f"{edge}_ratio"]
    assert 0.75 <= ratio <= 1.25, f"{cell} {edge} is {ratio:.3f} of qu_hv_inv_1's"
