import copy
import shutil
import subprocess

import pytest

from quiet_canary.cells import CELLS
from quiet_canary.views import liberty_read, specify, verilog

from conftest import CASES

LIBERTY = CASES / "liberty"
SPECS = {spec.name: spec for spec in CELLS}

EXPECTED = {
    "qu_hv_inv_1": [
        "  specify",
        "    (A => Y) = (0.1830, 0.1460);",
        "  endspecify",
    ],
    "qu_hv_dfrbp_1": [
        "  specify",
        "    (posedge CLK => (Q +: D)) = (0.4120, 0.4470);",
        "    (negedge RESET_N => (Q : 1'b0)) = 0.3350;",
        "    (posedge CLK => (Q_N -: D)) = (0.5230, 0.4880);",
        "    (negedge RESET_N => (Q_N : 1'b1)) = 0.3960;",
        "    $setuphold(posedge CLK, D, 0.1750, -0.0380);",
        "    $recrem(posedge RESET_N, posedge CLK, 0.2150, 0.0870);",
        "`ifndef YOSYS",
        "    $width(posedge CLK, 0.2800);",
        "    $width(negedge CLK, 0.3300);",
        "    $width(negedge RESET_N, 0.3100);",
        "`endif",
        "  endspecify",
    ],
    "qu_hv_rstsync_1": [
        "  specify",
        "    (posedge CLK => (Q : 1'b1)) = 0.4350;",
        "    (negedge RESET_N => (Q : 1'b0)) = 0.3420;",
        "    $recrem(posedge RESET_N, posedge CLK, 0.2270, -0.0290);",
        "`ifndef YOSYS",
        "    $width(posedge CLK, 0.2900);",
        "    $width(negedge CLK, 0.3400);",
        "    $width(negedge RESET_N, 0.3200);",
        "`endif",
        "  endspecify",
    ],
}


@pytest.fixture
def typical():
    return liberty_read.read(LIBERTY / "typical.lib")


def _pin(library, cell, pin):
    [found] = library.find("cell", cell)[0].find("pin", pin)
    return found


def _arc(library, cell, pin, kind):
    [timing] = [timing for timing in _pin(library, cell, pin).find("timing")
                if timing.attributes["timing_type"] == kind]
    return timing


def _drop(timing, *tables):
    timing.groups = [group for group in timing.groups if group.kind not in tables]


def _fill(timing, table, value):
    """Every entry of a 3x3 constraint table set to one value."""
    timing.find(table)[0].complex["values"] = [[", ".join([f"{value}"] * 3)] * 3]


def _model(cell, lines):
    text = verilog.module(SPECS[cell], "test").splitlines()
    end = text.index("endmodule")
    return "\n".join(text[:1] + ["`timescale 1ns/1ps"] + text[1:end] + lines + text[end:]) + "\n"


# BLOCKS FROM THE TYPICAL LIBERTY
@pytest.mark.parametrize("cell", EXPECTED)
def test_block(typical, cell):
    assert specify.block(typical, cell) == EXPECTED[cell]


def test_cell_without_timing_has_no_block(typical):
    assert specify.block(typical, "qu_hv_tap") == []


def test_delay_is_the_cell_table_at_the_point(typical):
    table = _arc(typical, "qu_hv_inv_1", "Y", "combinational").find("cell_rise")[0]
    row, column = specify.POINT
    value = float(table.complex["values"][0][row].split(",")[column])
    assert specify.block(typical, "qu_hv_inv_1")[1] == f"    (A => Y) = ({value:.4f}, 0.1460);"


def test_time_unit_scales_values(typical):
    typical.attributes["time_unit"] = "10ps"
    assert specify.block(typical, "qu_hv_inv_1")[1] == "    (A => Y) = (0.0018, 0.0015);"


@pytest.mark.parametrize("function, polarity", [("!IQ", "-"), ("IQN", "-"), ("IQ", "+"), ("!IQN", "+")])
def test_edge_path_polarity_follows_the_function(typical, function, polarity):
    _pin(typical, "qu_hv_dfrbp_1", "Q_N").attributes["function"] = function
    assert f"    (posedge CLK => (Q_N {polarity}: D)) = (0.5230, 0.4880);" in specify.block(typical, "qu_hv_dfrbp_1")


# CONSTRAINTS
@pytest.mark.parametrize("setup, hold", [(0.12, 0.05), (-0.03, 0.2), (0.1, -0.04), (-0.02, -0.01)])
def test_setup_and_hold_of_either_sign(typical, setup, hold):
    for kind, value in (("setup_rising", setup), ("hold_rising", hold)):
        for table in ("rise_constraint", "fall_constraint"):
            _fill(_arc(typical, "qu_hv_dfrbp_1", "D", kind), table, value)
    assert f"    $setuphold(posedge CLK, D, {setup:.4f}, {hold:.4f});" in specify.block(typical, "qu_hv_dfrbp_1")


@pytest.mark.parametrize("recovery, removal", [(0.2, 0.05), (0.2, -0.06), (-0.01, 0.3)])
def test_recovery_and_removal_of_either_sign(typical, recovery, removal):
    _fill(_arc(typical, "qu_hv_rstsync_1", "RESET_N", "recovery_rising"), "rise_constraint", recovery)
    _fill(_arc(typical, "qu_hv_rstsync_1", "RESET_N", "removal_rising"), "rise_constraint", removal)
    expected = f"    $recrem(posedge RESET_N, posedge CLK, {recovery:.4f}, {removal:.4f});"
    assert expected in specify.block(typical, "qu_hv_rstsync_1")


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("rise, fall", [(0.11, 0.23), (0.23, 0.11), (-0.07, -0.02), (-0.02, -0.07)])
def test_larger_constraint_is_taken(typical, kind, rise, fall):
    timing = _arc(typical, "qu_hv_dfrbp_1", "D", kind)
    _fill(timing, "rise_constraint", rise)
    _fill(timing, "fall_constraint", fall)
    limits = {"setup_rising": "0.1750", "hold_rising": "-0.0380"} | {kind: f"{max(rise, fall):.4f}"}
    expected = f"    $setuphold(posedge CLK, D, {limits['setup_rising']}, {limits['hold_rising']});"
    assert expected in specify.block(typical, "qu_hv_dfrbp_1")


def test_one_sided_constraints_name_the_data_edge(typical):
    for kind in ("setup_rising", "hold_rising"):
        _drop(_arc(typical, "qu_hv_dfrbp_1", "D", kind), "rise_constraint")
    assert "    $setuphold(posedge CLK, negedge D, 0.1750, -0.0380);" in specify.block(typical, "qu_hv_dfrbp_1")


def test_setup_without_hold(typical):
    pin = _pin(typical, "qu_hv_dfrbp_1", "D")
    pin.groups.remove(_arc(typical, "qu_hv_dfrbp_1", "D", "hold_rising"))
    with pytest.raises(ValueError, match="qu_hv_dfrbp_1 pin D: setup arc to CLK has no hold arc"):
        specify.block(typical, "qu_hv_dfrbp_1")


# MISSING AND SHORT TABLES
@pytest.mark.parametrize("cell, pin, kind, tables", [
    ("qu_hv_inv_1", "Y", "combinational", ["cell_rise"]),
    ("qu_hv_dfrbp_1", "Q", "rising_edge", ["cell_fall"]),
    ("qu_hv_dfrbp_1", "Q", "clear", ["cell_fall"]),
    ("qu_hv_dfrbp_1", "Q_N", "preset", ["cell_rise"]),
    ("qu_hv_rstsync_1", "Q", "rising_edge", ["cell_rise"]),
    ("qu_hv_dfrbp_1", "D", "hold_rising", ["rise_constraint", "fall_constraint"]),
    ("qu_hv_rstsync_1", "RESET_N", "recovery_rising", ["rise_constraint"]),
    ("qu_hv_dfrbp_1", "CLK", "min_pulse_width", ["rise_constraint", "fall_constraint"]),
])
def test_missing_table(typical, cell, pin, kind, tables):
    _drop(_arc(typical, cell, pin, kind), *tables)
    with pytest.raises(ValueError, match=rf"{cell} pin {pin}, {kind} arc .*(no|exactly one)"):
        specify.block(typical, cell)


def test_second_edge_on_a_pin_without_data(typical):
    timing = _arc(typical, "qu_hv_rstsync_1", "Q", "rising_edge")
    timing.groups.append(_arc(typical, "qu_hv_rstsync_1", "Q", "clear").find("cell_fall")[0])
    with pytest.raises(ValueError, match="qu_hv_rstsync_1 pin Q, rising_edge arc .* exactly one of cell_rise"):
        specify.block(typical, "qu_hv_rstsync_1")


def test_point_outside_the_table(typical):
    table = _arc(typical, "qu_hv_dfrbp_1", "Q", "rising_edge").find("cell_rise")[0]
    table.complex["index_1"] = [["0.05"]]
    table.complex["values"] = [table.complex["values"][0][:1]]
    with pytest.raises(ValueError, match=r"qu_hv_dfrbp_1 pin Q, rising_edge arc from CLK, cell_rise: point \(1, 1\) "
                                         r"is outside the 1x5 table"):
        specify.block(typical, "qu_hv_dfrbp_1")


def test_values_short_of_the_indices(typical):
    table = _arc(typical, "qu_hv_inv_1", "Y", "combinational").find("cell_fall")[0]
    table.complex["values"] = [table.complex["values"][0][:4]]
    with pytest.raises(ValueError, match="qu_hv_inv_1 pin Y, .*cell_fall: values do not fill the 5x5 table"):
        specify.block(typical, "qu_hv_inv_1")


def test_unknown_timing_type(typical):
    _arc(typical, "qu_hv_inv_1", "Y", "combinational").attributes["timing_type"] = "three_state_enable"
    with pytest.raises(ValueError, match="qu_hv_inv_1 pin Y, three_state_enable arc"):
        specify.block(typical, "qu_hv_inv_1")


# READER
def test_reader_groups_and_attributes():
    library = liberty_read.parse('library (nokit) {\n'
                                 '  /* comment */ time_unit : "1ns";\n'
                                 '  define (a, cell, string);\n'
                                 '  define (b, pin, float);\n'
                                 '  cell ("x") { area : 2.5; table (t) { values ("1, 2", \\\n "3, 4"); } }\n'
                                 '}\n')
    assert (library.kind, library.args, library.attributes) == ("library", ["nokit"], {"time_unit": "1ns"})
    assert library.complex["define"] == [["a", "cell", "string"], ["b", "pin", "float"]]
    [cell] = library.find("cell", "x")
    assert (cell.attributes, cell.line) == ({"area": "2.5"}, 5)
    assert cell.find("table")[0].complex["values"] == [["1, 2", "3, 4"]]


@pytest.mark.parametrize("name, message", [
    ("unclosed.lib", r"line 9: end of file inside library \(qu_hv_typ_3p30V_25C\), opened at line 1"),
    ("no_value.lib", "line 9: attribute timing_sense has no value"),
    ("open_string.lib", "line 8: unterminated string"),
])
def test_garbled_liberty(name, message):
    with pytest.raises(ValueError, match=message):
        liberty_read.read(LIBERTY / name)


def test_extra_brace():
    with pytest.raises(ValueError, match="line 3: '}' closes no group"):
        liberty_read.parse("library (nokit) {\n}\n}\n")


# TOOLS
@pytest.mark.parametrize("cell", EXPECTED)
def test_model_reads_in_icarus_and_yosys(typical, cell, tmp_path):
    for tool in ("iverilog", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    lines = specify.block(typical, cell)
    path = tmp_path / f"{cell}.v"
    path.write_text(_model(cell, lines))

    icarus = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "/dev/null", str(path)],
                            capture_output=True, text=True)
    assert icarus.returncode == 0, icarus.stderr

    # Yosys must see every path and every paired check, which also shows that only $width is hidden
    paths = sum("=>" in line for line in lines)
    checks = sum(line.lstrip().startswith(("$setuphold", "$recrem")) for line in lines)
    script = (f"read_verilog -specify {path}; select -assert-count {paths} t:$specify2 t:$specify3; "
              f"select -assert-count {checks} t:$specrule")
    yosys = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert yosys.returncode == 0, yosys.stdout + yosys.stderr


@pytest.mark.parametrize("values, message", [
    ('values ("1, 2", "3, x");', "'x' in values is not a number"),
    ('values ("1, nan");', "'nan' in values is not a number"),
    ('index_1 ("1, 2");', "has no values"),
])
def test_numbers_of_a_garbled_table(values, message):
    table = liberty_read.parse(f"library (nokit) {{ table (t) {{ {values} }} }}\n").find("table")[0]
    with pytest.raises(ValueError, match=message):
        table.numbers("values")


def test_numbers_of_a_table():
    table = liberty_read.parse('library (nokit) { table (t) { values ("1, 2", "3, 4e-1"); } }\n').find("table")[0]
    assert table.numbers("values") == [[1.0, 2.0], [3.0, 0.4]]


# LOADS SCALED TO DRIVE
def _drive_4():
    def rows(unit):
        return ", ".join('"' + ", ".join(f"{unit}.{row}{column}" for column in range(1, 6)) + '"' for row in range(1, 6))

    return liberty_read.parse(f"""\
library (qu_hv_drive) {{
  time_unit : "1ns";
  lu_table_template (delay_5x5_drive4) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.4, 1, 2.5");
    index_2 ("0.004, 0.016, 0.048, 0.12, 0.28");
  }}
  cell (qu_hv_inv_4) {{
    pin (A) {{
      direction : input;
    }}
    pin (Y) {{
      direction : output;
      function : "!A";
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_5x5_drive4) {{
          values ({rows(0)});
        }}
        cell_fall (delay_5x5_drive4) {{
          values ({rows(1)});
        }}
      }}
    }}
  }}
}}
""", "drive.lib")


def test_drive_4_delay_at_the_same_position():
    # position 1 of index_2 is 16 fF here, four times the 4 fF of a drive-1 cell
    assert specify.block(_drive_4(), "qu_hv_inv_4") == ["  specify", "    (A => Y) = (0.2200, 1.2200);",
                                                        "  endspecify"]


# CONDITIONAL ARCS
def _conditional(typical, when):
    """A copy of the clear arc of Q with a when of its own, placed beside the default arc."""
    pin = _pin(typical, "qu_hv_dfrbp_1", "Q")
    timing = copy.deepcopy(_arc(typical, "qu_hv_dfrbp_1", "Q", "clear"))
    timing.attributes["when"] = when
    timing.find("cell_fall")[0].complex["values"] = [["9, 9, 9, 9, 9"] * 5]
    pin.groups.append(timing)
    return pin


def test_a_state_arc_beside_the_default_is_left_out(typical):
    _conditional(typical, '"D&!CLK"')
    assert specify.block(typical, "qu_hv_dfrbp_1") == EXPECTED["qu_hv_dfrbp_1"]


def test_state_arcs_without_a_default_are_refused(typical):
    pin = _conditional(typical, '"D&!CLK"')
    pin.groups.remove(_arc_default(pin))
    with pytest.raises(ValueError, match="qu_hv_dfrbp_1 pin Q: clear arcs from RESET_N have a when each and no default"):
        specify.block(typical, "qu_hv_dfrbp_1")


def _arc_default(pin):
    [timing] = [timing for timing in pin.find("timing")
                if timing.attributes["timing_type"] == "clear" and "when" not in timing.attributes]
    return timing


# A CHAIN OF STAGES
@pytest.mark.parametrize("first, second, polarity", [
    (("IQ1", "IQ1N"), "IQ1", "+"), (("IQ1", "IQ1N"), "!IQ1", "-"), (("IQ1", "IQ1N"), "IQ1N", "-")])
def test_edge_path_follows_a_chain_of_stages_to_its_input(typical, first, second, polarity):
    cell = typical.find("cell", "qu_hv_dfrbp_1")[0]
    [stage] = cell.find("ff")
    head = copy.deepcopy(stage)
    head.args = list(first)
    stage.attributes["next_state"] = second
    cell.groups.append(head)
    found = specify.block(typical, "qu_hv_dfrbp_1")
    assert f"    (posedge CLK => (Q {polarity}: D)) = (0.4120, 0.4470);" in found


def test_edge_path_of_a_chain_that_loops_has_no_input(typical):
    cell = typical.find("cell", "qu_hv_dfrbp_1")[0]
    [stage] = cell.find("ff")
    stage.attributes["next_state"] = "IQ"
    with pytest.raises(ValueError, match="follows no input pin"):
        specify.block(typical, "qu_hv_dfrbp_1")
