import pytest

from quiet_canary.bench import ladder
from quiet_canary.rules import PROJECT
from quiet_canary.synth import netlist
from quiet_canary.synth.netlist import SynthError

from conftest import CASES

NETLISTS = CASES / "netlist"


def intended_sizes(family):
    """The SIZES table of a cell source, read without importing Hdl21."""
    return ladder.read(PROJECT / "cells" / f"{family}.py", "SIZES")


@pytest.mark.parametrize("family", ["inv", "gate", "tie", "dff"])
def test_exported_sizes_are_micrometres(family):
    for cell, devices in intended_sizes(family).items():
        text = (PROJECT / "cdl" / f"{cell}.cdl").read_text()
        exported = {d.name: d for d in netlist.parse(text, cell).devices}
        assert set(exported) == set(devices)
        for name, (width, length) in devices.items():
            line = text[text.index(f"x{name}\n"):].split("\n\n")[0]
            raw = dict(field.split("=") for field in line.split() if "=" in field)
            assert netlist.metres(raw["w"], name) == pytest.approx(width * 1e-6, rel=1e-9)
            assert netlist.metres(raw["l"], name) == pytest.approx(length * 1e-6, rel=1e-9)
            assert exported[name].width == pytest.approx(width)
            assert exported[name].length == pytest.approx(length)


@pytest.mark.parametrize("grade", [1, 5, 10])
def test_exported_canary_sizes_follow_the_sizing_table(grade):
    source = PROJECT / "cells" / "canary.py"
    row, roles, length = (ladder.read(source, name)[grade] if name == "H1" else ladder.read(source, name)
                          for name in ("H1", "ROLES", "LENGTH"))
    intended = {name: size for name, size in intended_sizes("dff")["qu_hv_dfrbp_1"].items()
                if not name.endswith("q_n")}
    for role, devices in roles.items():
        size = row[role] if isinstance(row[role], tuple) else (row[role], length)
        intended.update({device: size for device in devices})
    cell = f"qu_hv_canary_h1_g{grade:02d}"
    exported = {d.name: (d.width, d.length) for d in netlist.read(PROJECT / "cdl" / f"{cell}.cdl", cell).devices}
    assert set(exported) == set(intended)
    for name, size in intended.items():
        assert exported[name] == pytest.approx(size), name


def test_inverter_netlist():
    cell = netlist.read(PROJECT / "cdl" / "qu_hv_inv_1.cdl", "qu_hv_inv_1")
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    kinds = {d.name: (d.kind, d.drain, d.gate, d.source, d.bulk) for d in cell.devices}
    assert kinds == {"mp": ("pmos", "Y", "A", "VDD", "VDD"), "mn": ("nmos", "Y", "A", "VSS", "VSS")}


def test_suffixes():
    assert netlist.metres("0.74u", "x") == pytest.approx(0.74e-6)
    assert netlist.metres("740n", "x") == pytest.approx(0.74e-6)
    assert netlist.metres("7.4e-7", "x") == pytest.approx(0.74e-6)
    with pytest.raises(SynthError, match="not a size"):
        netlist.metres("1meg", "x")


# BAD INPUT
@pytest.mark.parametrize("case, message", [
    ("garbled.cdl", "qu_hv_inv_1: device mp: expected four nodes"),
    ("bad_width.cdl", "qu_hv_inv_1: device mp: 'wide' is not a number"),
    ("lv_device.cdl", "qu_hv_inv_1: device mn: model sg13_lv_nmos is not"),
    ("no_ends.cdl", "qu_hv_inv_1: no .ENDS"),
    ("empty.cdl", "qu_hv_inv_1: .*empty netlist"),
])
def test_bad_netlists(case, message):
    with pytest.raises(SynthError, match=message):
        netlist.read(NETLISTS / case, "qu_hv_inv_1")


def test_missing_netlist(tmp_path):
    with pytest.raises(SynthError, match="qu_hv_inv_1: .* not found"):
        netlist.read(tmp_path / "absent.cdl", "qu_hv_inv_1")


def test_wrong_subcircuit():
    with pytest.raises(SynthError, match="holds subcircuit qu_hv_test_nand2, not qu_hv_inv_1"):
        netlist.read(NETLISTS / "nand2.cdl", "qu_hv_inv_1")


def _inverter(width_n=0.74, length_n=0.45, width_p=1.12, length_p=0.45, bulk_n="VSS"):
    return netlist.parse(
        ".SUBCKT qu_hv_inv_1 A Y VDD VSS\n"
        f"xmp Y A VDD VDD sg13_hv_pmos w='{width_p}u' l='{length_p}u' ng='1' m='1'\n"
        f"xmn Y A VSS {bulk_n} sg13_hv_nmos w='{width_n}u' l='{length_n}u' ng='1' m='1'\n"
        ".ENDS\n")


def test_sizes_at_the_minima_pass(kit_rules):
    netlist.check(_inverter(width_n=kit_rules["activ_width"], length_n=kit_rules["gate_length_nmos"],
                            length_p=kit_rules["gate_length_pmos"]), kit_rules)


@pytest.mark.parametrize("change, message", [
    ({"width_n": "activ_width"}, "device mn: W = .* below the kit's minimum"),
    ({"length_n": "gate_length_nmos"}, "device mn: L = .* below the kit's minimum"),
    ({"length_p": "gate_length_pmos"}, "device mp: L = .* below the kit's minimum"),
])
def test_one_grid_step_below_a_minimum(kit_rules, change, message):
    (key, rule), = change.items()
    cell = _inverter(**{key: round(kit_rules[rule] - kit_rules.grid, 6)})
    with pytest.raises(SynthError, match=f"qu_hv_inv_1: {message}"):
        netlist.check(cell, kit_rules)


def test_bulk_off_its_rail(kit_rules):
    with pytest.raises(SynthError, match="qu_hv_inv_1: device mn: bulk on Y"):
        netlist.check(_inverter(bulk_n="Y"), kit_rules)


def test_fingers_in_the_netlist_are_refused():
    with pytest.raises(SynthError, match="device mn: ng=2 is not supported"):
        netlist.parse(".SUBCKT c A Y VDD VSS\nxmn Y A VSS VSS sg13_hv_nmos w='1u' l='0.45u' ng='2'\n.ENDS\n")
