import copy
import difflib
import statistics
import subprocess

import pytest

from quiet_canary.char.stimulus import CONSTRAINT, LOADS, SLEWS
from quiet_canary.corner import Corner
from quiet_canary.views import liberty, liberty_read

TYPICAL = Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
NAMES = ["qu_hv_inv_1", "qu_hv_dfrbp_1", "qu_hv_rstsync_1"]


# RECORDS
def _table(base):
    return [[base + 0.1 * row + 0.01 * column for column in range(len(LOADS))] for row in range(len(SLEWS))]


def _constraint(base):
    return [[base + 0.01 * row + 0.001 * column for column in CONSTRAINT] for row in CONSTRAINT]


def _pin(rise, fall):
    return {"rise_capacitance": rise, "fall_capacitance": fall,
            "rise_power": [0.011, 0.012, 0.013, 0.014, 0.015], "fall_power": [0.012, 0.013, 0.014, 0.015, 0.016]}


def _clock_arc(pin, sense, edges):
    return {"pin": pin, "related": "CLK", "type": "rising_edge", "sense": sense,
            "tables": {name: _table(0.4) for edge in edges for name in (f"cell_{edge}", f"{edge}_transition")},
            "power": {f"{edge}_power": _table(0.05) for edge in edges}}


def _clear_arc(pin, edge, power):
    return {"pin": pin, "related": "RESET_N", "type": "clear" if edge == "fall" else "preset",
            "sense": "positive_unate" if edge == "fall" else "negative_unate",
            "tables": {f"cell_{edge}": _table(0.3), f"{edge}_transition": _table(0.2)},
            "power": {"fall_power": _table(0.04)} if power else {}}


def _check(pin, kind, names):
    return {"pin": pin, "related": "CLK", "type": f"{kind}_rising",
            "tables": {name: _constraint(0.2) for name in names}}


def _record(**fields):
    return {"drive": 1, "slews": list(SLEWS), "loads": list(LOADS), "constraint_slews": [SLEWS[i] for i in CONSTRAINT],
            "energy_slews": list(SLEWS),
            "corner": TYPICAL.name, "record": {"runs": 3, "instance_ns": 120.0, "cpu_s": 4.0, "wall_s": 2.0,
                       "kinds": {"delay": {"runs": 3, "instance_ns": 120.0, "cpu_s": 4.0}}},
            "constraints": [], "widths": {}, **fields}


def _records():
    inverter = _record(
        cell="qu_hv_inv_1",
        arcs=[{"pin": "Y", "related": "A", "type": "combinational", "sense": "negative_unate",
               "tables": {"cell_fall": _table(0.1), "cell_rise": _table(0.15),
                          "fall_transition": _table(0.2), "rise_transition": _table(0.25)},
               "power": {"fall_power": _table(0.02), "rise_power": _table(0.03)}}],
        leakage={"!A&Y": 10.0, "A&!Y": 25.0},
        pins={"A": _pin(0.005, 0.004)})
    widths = {"CLK": {"rise_constraint": 0.3, "fall_constraint": 0.35}, "RESET_N": {"fall_constraint": 0.4}}
    clear_checks = [_check("RESET_N", "recovery", ["rise_constraint"]),
                    _check("RESET_N", "removal", ["rise_constraint"])]
    flip_flop = _record(
        cell="qu_hv_dfrbp_1",
        arcs=[_clock_arc("Q", "non_unate", ("rise", "fall")), _clock_arc("Q_N", "non_unate", ("rise", "fall")),
              _clear_arc("Q", "fall", True), _clear_arc("Q_N", "rise", False)],
        constraints=[_check("D", "setup", ["rise_constraint", "fall_constraint"]),
                     _check("D", "hold", ["rise_constraint", "fall_constraint"]), *clear_checks],
        widths=widths,
        leakage={"!D&!CLK&RESET_N&!Q&Q_N": 30.0, "D&!CLK&RESET_N&Q&!Q_N": 42.0, "!D&!CLK&!RESET_N&!Q&Q_N": 36.0},
        pins={"D": _pin(0.002, 0.006), "CLK": _pin(0.003, 0.003), "RESET_N": _pin(0.004, 0.0035)})
    synchroniser = _record(
        cell="qu_hv_rstsync_1",
        arcs=[_clock_arc("Q", "positive_unate", ("rise",)), _clear_arc("Q", "fall", True)],
        constraints=clear_checks, widths=widths,
        leakage={"!CLK&RESET_N&!Q": 50.0, "CLK&RESET_N&Q": 60.0},
        pins={"CLK": _pin(0.003, 0.003), "RESET_N": _pin(0.004, 0.004)})
    return {"qu_hv_inv_1": inverter, "qu_hv_dfrbp_1": flip_flop, "qu_hv_rstsync_1": synchroniser}


def _lef(folder, cells=NAMES, size="SIZE 1.44 BY 5.88 ;"):
    folder.mkdir(exist_ok=True)
    for name in cells:
        (folder / f"{name}.lef").write_text(f"MACRO {name}\n  CLASS CORE ;\n  {size}\nEND {name}\n")
    return folder


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("liberty")
    path = folder / "qu_hv_typ_3p30V_25C.lib"
    liberty.write(TYPICAL, _records(), _lef(folder / "lef"), path, "test records")
    return path


@pytest.fixture(scope="module")
def parsed(written):
    return liberty_read.parse(written.read_text(), str(written))


def _cell(parsed, name):
    found = parsed.find("cell", name)
    assert len(found) == 1
    return found[0]


# HEADER
def test_header(parsed):
    assert parsed.args == ["qu_hv_typ_3p30V_25C"]
    attributes = parsed.attributes
    for name in ("input", "output"):
        for edge in ("rise", "fall"):
            assert attributes[f"{name}_threshold_pct_{edge}"] == "50"
    for edge in ("rise", "fall"):
        assert attributes[f"slew_lower_threshold_pct_{edge}"] == "20"
        assert attributes[f"slew_upper_threshold_pct_{edge}"] == "80"
    assert attributes["slew_derate_from_library"] == "0.6"
    assert (attributes["nom_voltage"], attributes["nom_temperature"]) == ("3.3", "25")


def test_templates(parsed):
    delay = parsed.find("lu_table_template", "delay_5x5")[0]
    assert delay.complex["index_1"] == [[", ".join(f"{slew:g}" for slew in SLEWS)]]
    assert delay.complex["index_2"] == [[", ".join(f"{load:g}" for load in LOADS)]]
    constraint = parsed.find("lu_table_template", "constraint_3x3")[0]
    assert constraint.complex["index_1"] == [[", ".join(f"{SLEWS[i]:g}" for i in CONSTRAINT)]]


# CELLS
def test_dont_use_only_on_synchroniser(written, parsed):
    assert [name for name in NAMES if "dont_use" in _cell(parsed, name).attributes] == ["qu_hv_rstsync_1"]
    assert _cell(parsed, "qu_hv_rstsync_1").attributes["dont_use"] == "true"
    assert written.read_text().count("dont_use") == 1


def test_area_from_lef(parsed):
    assert _cell(parsed, "qu_hv_inv_1").attributes["area"] == "8.4672"


def test_ff_groups(parsed):
    def flops(name):
        return [(group.args, group.attributes) for group in _cell(parsed, name).find("ff")]

    assert flops("qu_hv_inv_1") == []
    assert flops("qu_hv_dfrbp_1") == [
        (["IQ", "IQN"], {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_N"})]
    assert flops("qu_hv_rstsync_1") == [
        (["IQ1", "IQ1N"], {"clocked_on": "CLK", "next_state": "1", "clear": "!RESET_N"}),
        (["IQ2", "IQ2N"], {"clocked_on": "CLK", "next_state": "IQ1", "clear": "!RESET_N"})]


@pytest.mark.parametrize("name", NAMES)
def test_leakage_when(parsed, name):
    leakage = _records()[name]["leakage"]
    cell = _cell(parsed, name)
    found = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.find("leakage_power")}
    assert found == leakage
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(statistics.fmean(leakage.values()))


@pytest.mark.parametrize("name, pin, capacitance", [
    ("qu_hv_inv_1", "A", "0.005"), ("qu_hv_dfrbp_1", "D", "0.006"), ("qu_hv_dfrbp_1", "RESET_N", "0.004")])
def test_capacitance_is_larger_of_rise_and_fall(parsed, name, pin, capacitance):
    assert _cell(parsed, name).find("pin", pin)[0].attributes["capacitance"] == capacitance


def test_clock_pin_and_pulse_widths(parsed):
    clock = _cell(parsed, "qu_hv_dfrbp_1").find("pin", "CLK")[0]
    assert clock.attributes["clock"] == "true"
    width = [timing for timing in clock.find("timing") if timing.attributes["timing_type"] == "min_pulse_width"]
    assert len(width) == 1
    assert width[0].find("rise_constraint")[0].complex["values"] == [["0.3"]]
    assert width[0].find("fall_constraint")[0].complex["values"] == [["0.35"]]


def test_arcs_of_flip_flop(parsed):
    q = _cell(parsed, "qu_hv_dfrbp_1").find("pin", "Q")[0]
    kinds = sorted((timing.attributes["related_pin"], timing.attributes["timing_type"],
                    timing.attributes["timing_sense"]) for timing in q.find("timing"))
    assert kinds == [("CLK", "rising_edge", "non_unate"), ("RESET_N", "clear", "positive_unate")]
    d = _cell(parsed, "qu_hv_dfrbp_1").find("pin", "D")[0]
    assert sorted(timing.attributes["timing_type"] for timing in d.find("timing")) == ["hold_rising", "setup_rising"]


def test_opensta_reads_without_warning(written):
    script = written.parent / "read.tcl"
    script.write_text(f"read_liberty {written}\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output


# A CELL ON THE REDUCED GRID
def _reduced(record):
    """The record on every other slew and load, with its constraints at the fastest edges."""
    reduced = copy.deepcopy(record)
    reduced.update(cell="qu_hv_canary_h1_g01", slews=list(SLEWS[::2]), loads=list(LOADS[::2]),
                   constraint_slews=[SLEWS[0]], energy_slews=[SLEWS[0]])
    for arc in reduced["arcs"]:
        for tables in (arc["tables"], arc["power"]):
            for name, table in tables.items():
                tables[name] = [row[::2] for row in table[::2]]
    for check in reduced["constraints"]:
        check["tables"] = {name: [[table[0][0]]] for name, table in check["tables"].items()}
    for pin in reduced["pins"].values():
        for name in ("rise_power", "fall_power"):
            pin[name] = pin[name][:1]
    reduced["arcs"] = [arc for arc in reduced["arcs"] if arc["pin"] != "Q_N"]
    reduced["leakage"] = {when.replace("&Q_N", "").replace("&!Q_N", ""): value
                          for when, value in reduced["leakage"].items()}
    return reduced


@pytest.fixture(scope="module")
def mixed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reduced")
    records = _records()
    records["qu_hv_canary_h1_g01"] = _reduced(records["qu_hv_dfrbp_1"])
    path = folder / "qu_hv_typ_3p30V_25C.lib"
    liberty.write(TYPICAL, records, _lef(folder / "lef", NAMES + ["qu_hv_canary_h1_g01"]), path, "test records")
    return path


def test_reduced_grid_has_its_own_templates(mixed):
    parsed = liberty_read.parse(mixed.read_text(), str(mixed))
    delay = parsed.find("lu_table_template", "delay_3x3")[0]
    assert delay.complex["index_1"] == [[", ".join(f"{slew:g}" for slew in SLEWS[::2])]]
    assert delay.complex["index_2"] == [[", ".join(f"{load:g}" for load in LOADS[::2])]]
    assert parsed.find("lu_table_template", "delay_5x5")
    energy = parsed.find("power_lut_template", "energy_1")[0]
    assert energy.complex["index_1"] == [[f"{SLEWS[0]:g}"]]
    assert not parsed.find("power_lut_template", "energy_3")
    assert not parsed.find("lu_table_template", "constraint_1x1")


def test_reduced_grid_writes_scalar_constraints(mixed):
    parsed = liberty_read.parse(mixed.read_text(), str(mixed))
    d = _cell(parsed, "qu_hv_canary_h1_g01").find("pin", "D")[0]
    setup = [t for t in d.find("timing") if t.attributes["timing_type"] == "setup_rising"][0]
    assert setup.find("rise_constraint")[0].args == ["scalar"]
    assert setup.find("rise_constraint")[0].complex["values"] == [["0.2"]]
    q = _cell(parsed, "qu_hv_canary_h1_g01").find("pin", "Q")[0]
    assert {group.args[0] for timing in q.find("timing") for group in timing.groups} == {"delay_3x3"}


def test_opensta_reads_the_reduced_grid_without_warning(mixed):
    test_opensta_reads_without_warning(mixed)


def test_two_grids_of_one_size_are_refused(tmp_path):
    records = _records()
    other = _reduced(records["qu_hv_dfrbp_1"])
    records["qu_hv_canary_h1_g01"] = other
    clash = copy.deepcopy(other)
    clash.update(cell="qu_hv_canary_h1_g05", slews=list(SLEWS[1:4]))
    records["qu_hv_canary_h1_g05"] = clash
    with pytest.raises(ValueError, match="qu_hv_canary_h1_g05 was characterised on other axes than delay_3x3"):
        liberty.write(TYPICAL, records, _lef(tmp_path / "lef", NAMES + ["qu_hv_canary_h1_g01", "qu_hv_canary_h1_g05"]),
                      tmp_path / "out.lib", "test records")


# BROKEN INPUTS
def test_lef_without_size(tmp_path):
    folder = _lef(tmp_path / "lef", size="SITE qu_hv_site ;")
    with pytest.raises(ValueError, match="qu_hv_inv_1.lef has no SIZE"):
        liberty.area("qu_hv_inv_1", folder)


def test_lef_with_garbled_size(tmp_path):
    folder = _lef(tmp_path / "lef", size="SIZE 1.44 BY five ;")
    with pytest.raises(ValueError, match="has no SIZE"):
        liberty.area("qu_hv_inv_1", folder)


def test_lef_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        liberty.area("qu_hv_inv_1", tmp_path)


def test_lef_with_two_sizes(tmp_path):
    folder = _lef(tmp_path / "lef", size="SIZE 1.44 BY 5.88 ;\n  SIZE 1.92 BY 5.88 ;")
    with pytest.raises(ValueError):
        liberty.area("qu_hv_inv_1", folder)


def test_record_without_leakage(tmp_path):
    records = _records()
    records["qu_hv_inv_1"]["leakage"] = {}
    with pytest.raises(statistics.StatisticsError):
        liberty.write(TYPICAL, records, _lef(tmp_path / "lef"), tmp_path / "out.lib", "test records")


def test_record_without_pin(tmp_path):
    records = _records()
    del records["qu_hv_dfrbp_1"]["pins"]["RESET_N"]
    with pytest.raises(KeyError, match="RESET_N"):
        liberty.write(TYPICAL, records, _lef(tmp_path / "lef"), tmp_path / "out.lib", "test records")


def test_records_on_other_slews(tmp_path):
    records = _records()
    stale = copy.deepcopy(records["qu_hv_dfrbp_1"])
    stale["slews"] = [2 * slew for slew in SLEWS]
    records["qu_hv_dfrbp_1"] = stale
    with pytest.raises(ValueError):
        liberty.write(TYPICAL, records, _lef(tmp_path / "lef"), tmp_path / "out.lib", "test records")


@pytest.mark.parametrize("power", [0.011, [0.011, 0.012, 0.013, 0.014]])
def test_pin_power_needs_one_value_for_each_slew(tmp_path, power):
    records = _records()
    records["qu_hv_dfrbp_1"]["pins"]["D"]["rise_power"] = power
    with pytest.raises(ValueError, match="one value for each slew"):
        liberty.write(TYPICAL, records, _lef(tmp_path / "lef"), tmp_path / "out.lib", "test records")


# LOADS SCALED TO DRIVE
DRIVE_4 = [round(4 * load, 9) for load in LOADS]


def _drive_4(records):
    stronger = copy.deepcopy(records["qu_hv_inv_1"])
    stronger.update(cell="qu_hv_inv_4", drive=4, loads=DRIVE_4)
    return stronger


def _tie(level, leakage=None):
    return _record(cell=f"qu_hv_tie{'hi' if level else 'lo'}", arcs=[], pins={},
                   leakage=leakage or {"Y" if level else "!Y": 0.002 + level * 0.001})


def _with_new_cells():
    records = _records()
    records["qu_hv_inv_4"] = _drive_4(records)
    records["qu_hv_tiehi"] = _tie(1)
    records["qu_hv_tielo"] = _tie(0)
    return records


NEW_CELLS = NAMES + ["qu_hv_inv_4", "qu_hv_tiehi", "qu_hv_tielo"]


@pytest.fixture(scope="module")
def grown(tmp_path_factory):
    folder = tmp_path_factory.mktemp("grown")
    path = folder / "qu_hv_typ_3p30V_25C.lib"
    liberty.write(TYPICAL, _with_new_cells(), _lef(folder / "lef", NEW_CELLS), path, "test records")
    return path


def test_drive_4_has_its_own_templates(grown):
    parsed = liberty_read.parse(grown.read_text(), str(grown))
    delay = parsed.find("lu_table_template", "delay_5x5_drive4")[0]
    assert delay.complex["index_1"] == [[", ".join(f"{slew:g}" for slew in SLEWS)]]
    assert delay.complex["index_2"] == [[", ".join(f"{load:g}" for load in DRIVE_4)]]
    assert [float(load) for load in delay.complex["index_2"][0][0].split(",")] == \
        pytest.approx([4 * load for load in LOADS])
    energy = parsed.find("power_lut_template", "energy_5x5_drive4")[0]
    assert energy.complex["index_2"] == delay.complex["index_2"]
    assert parsed.find("lu_table_template", "delay_5x5")[0].complex["index_2"] == \
        [[", ".join(f"{load:g}" for load in LOADS)]]
    assert not parsed.find("power_lut_template", "energy_5_drive4")


def test_drive_4_tables_name_their_templates(grown):
    parsed = liberty_read.parse(grown.read_text(), str(grown))
    cell = _cell(parsed, "qu_hv_inv_4")
    y = cell.find("pin", "Y")[0]
    assert {group.args[0] for timing in y.find("timing") for group in timing.groups} == {"delay_5x5_drive4"}
    assert {group.args[0] for power in y.find("internal_power") for group in power.groups} == {"energy_5x5_drive4"}
    assert y.attributes["max_capacitance"] == "0.28"
    assert _cell(parsed, "qu_hv_inv_1").find("pin", "Y")[0].attributes["max_capacitance"] == "0.07"


def test_existing_cells_unchanged_by_new_cells(written, grown):
    before, after = written.read_text(), grown.read_text()
    for name in NAMES:
        start = before.index(f"  cell ({name})")
        block = before[start:before.index("\n  }\n", start) + 5]
        assert block in after
    header, grown_header = (text[:text.index("  cell (")].splitlines() for text in (before, after))
    opcodes = difflib.SequenceMatcher(None, header, grown_header, autojunk=False).get_opcodes()
    assert {tag for tag, *_ in opcodes} == {"equal", "insert"}
    added = [line for tag, _, _, start, end in opcodes if tag == "insert" for line in grown_header[start:end]]
    assert [line for line in added if line.startswith("  ") and not line.startswith("   ")] == [
        "  lu_table_template (delay_5x5_drive4) {", "  }", "  power_lut_template (energy_5x5_drive4) {", "  }"]


def test_opensta_reads_new_cells_without_warning(grown):
    test_opensta_reads_without_warning(grown)


def test_record_of_another_drive_than_its_cell(tmp_path):
    records = _with_new_cells()
    records["qu_hv_inv_4"]["drive"] = 2
    with pytest.raises(ValueError, match="qu_hv_inv_4 has drive 4, but its record has 2"):
        liberty.write(TYPICAL, records, _lef(tmp_path / "lef", NEW_CELLS), tmp_path / "out.lib", "test records")


@pytest.mark.parametrize("drive", [None, 0, "4"])
def test_record_without_drive(tmp_path, drive):
    records = _with_new_cells()
    if drive is None:
        del records["qu_hv_inv_4"]["drive"]
    else:
        records["qu_hv_inv_4"]["drive"] = drive
    with pytest.raises(ValueError, match="record of qu_hv_inv_4 has no drive"):
        liberty.write(TYPICAL, records, _lef(tmp_path / "lef", NEW_CELLS), tmp_path / "out.lib", "test records")


def test_loads_that_differ_from_their_drive_template(tmp_path):
    records = _with_new_cells()
    records["qu_hv_buf_2"] = copy.deepcopy(records["qu_hv_inv_4"])
    records["qu_hv_buf_2"].update(cell="qu_hv_buf_2", loads=[2 * load for load in LOADS])
    with pytest.raises(ValueError, match="qu_hv_buf_2 was characterised on other axes than delay_5x5_drive4"):
        liberty.write(TYPICAL, records, _lef(tmp_path / "lef", NEW_CELLS + ["qu_hv_buf_2"]),
                      tmp_path / "out.lib", "test records")
    records["qu_hv_buf_2"]["drive"] = 2
    liberty.write(TYPICAL, records, _lef(tmp_path / "lef", NEW_CELLS + ["qu_hv_buf_2"]),
                  tmp_path / "out.lib", "test records")
    parsed = liberty_read.read(tmp_path / "out.lib")
    assert parsed.find("lu_table_template", "delay_5x5_drive2")


# TIE CELLS
@pytest.mark.parametrize("name, function, leakage", [("qu_hv_tiehi", "1", "0.003"), ("qu_hv_tielo", "0", "0.002")])
def test_tie_cell_group(grown, name, function, leakage):
    parsed = liberty_read.parse(grown.read_text(), str(grown))
    cell = _cell(parsed, name)
    assert cell.attributes["cell_leakage_power"] == leakage
    assert cell.find("leakage_power") == []
    assert [pin.args[0] for pin in cell.find("pin")] == ["Y"]
    y = cell.find("pin", "Y")[0]
    assert y.attributes["direction"] == "output"
    assert y.attributes["function"] == function
    assert y.find("timing") == [] and y.find("internal_power") == []
    assert "when" not in grown.read_text()[grown.read_text().index(f"cell ({name})"):].split("  cell (")[0]


def test_tie_cell_with_two_states(tmp_path):
    records = _with_new_cells()
    records["qu_hv_tiehi"] = _tie(1, {"Y": 0.003, "!Y": 0.004})
    with pytest.raises(ValueError, match="qu_hv_tiehi has no inputs but 2 leakage states"):
        liberty.write(TYPICAL, records, _lef(tmp_path / "lef", NEW_CELLS), tmp_path / "out.lib", "test records")


def test_leakage_state_without_condition(tmp_path):
    records = _records()
    records["qu_hv_inv_1"]["leakage"] = {"!A&Y": 10.0, "": 25.0}
    with pytest.raises(ValueError, match="qu_hv_inv_1: a leakage state has no condition"):
        liberty.write(TYPICAL, records, _lef(tmp_path / "lef"), tmp_path / "out.lib", "test records")


# CLEAR ARCS OF EACH SIDE STATE
def _with_states(states):
    records = _records()
    arcs = records["qu_hv_dfrbp_1"]["arcs"]
    for pin, edge in (("Q", "fall"), ("Q_N", "rise")):
        for when, sdf in states:
            arc = _clear_arc(pin, edge, False)
            arc.update(when=when, sdf_cond=sdf)
            arcs.append(arc)
    return records


@pytest.fixture(scope="module")
def conditional(tmp_path_factory):
    folder = tmp_path_factory.mktemp("conditional")
    path = folder / "qu_hv_typ_3p30V_25C.lib"
    states = [("!CLK&!D", "CLK == 1'b0 && D == 1'b0"), ("CLK&D", "CLK == 1'b1 && D == 1'b1")]
    liberty.write(TYPICAL, _with_states(states), _lef(folder / "lef"), path, "test records")
    return path


def test_state_arcs_carry_when_and_sdf_cond(conditional):
    parsed = liberty_read.parse(conditional.read_text(), str(conditional))
    q = _cell(parsed, "qu_hv_dfrbp_1").find("pin", "Q")[0]
    clears = [timing for timing in q.find("timing") if timing.attributes["timing_type"] == "clear"]
    assert [(timing.attributes.get("when"), timing.attributes.get("sdf_cond")) for timing in clears] == [
        (None, None), ("!CLK&!D", "CLK == 1'b0 && D == 1'b0"), ("CLK&D", "CLK == 1'b1 && D == 1'b1")]
    # the energy stays on the default arc alone
    assert [power.attributes["related_pin"] for power in q.find("internal_power")] == ["CLK", "RESET_N"]


def test_opensta_reads_state_arcs_without_warning(conditional):
    test_opensta_reads_without_warning(conditional)


@pytest.mark.parametrize("field", ["when", "sdf_cond"])
def test_state_arc_with_only_one_of_when_and_sdf_cond(tmp_path, field):
    records = _with_states([("!CLK&!D", "CLK == 1'b0 && D == 1'b0")])
    del records["qu_hv_dfrbp_1"]["arcs"][-1][field]
    with pytest.raises(ValueError, match="qu_hv_dfrbp_1 pin Q_N: an arc from RESET_N has only one of when and sdf_cond"):
        liberty.write(TYPICAL, records, _lef(tmp_path / "lef"), tmp_path / "out.lib", "test records")
