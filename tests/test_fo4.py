import pytest

from quiet_canary import fo4, liberty_read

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
