import re

import pytest

from quiet_canary.bench import retention
from quiet_canary.bench.retention import FLOOR, BenchError, Flop, Outcome, Slot
from quiet_canary.char import spice
from quiet_canary.char.spice import SpiceError
from quiet_canary.corner import Corner
from quiet_canary.rules import PROJECT

from conftest import CASES

RETENTION = CASES / "retention"
CHAR = CASES / "characterise"
TYPICAL = Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
VDD = 3.3
PORTS = ("D", "CLK", "RESET_N", "Q", "Q_N", "VDD", "VSS")


def _flop(name, bank="", grade=0, ports=PORTS):
    return Flop(name, ports, ("slave", "slave_n"), (("slave", "slave_n"),), bank, grade)


def _pair(held, split):
    return (0.02 + split, 0.02) if held else (0.02, 0.02 + split)


# NODE VERDICT
@pytest.mark.parametrize("held", [1, 0])
@pytest.mark.parametrize("vhold, split, kept", [
    (0.1, 0.0501, True), (0.1, 0.0499, False),
    (0.3, 0.1501, True), (0.3, 0.1499, False),
    (0.0, FLOOR + 1e-4, True), (0.0, FLOOR - 1e-4, False),
    (0.015, FLOOR + 1e-4, True), (0.015, FLOOR - 1e-4, False),
])
def test_node_kept_limit(held, vhold, split, kept):
    assert retention.node_kept([_pair(held, split)], held, vhold) is kept


@pytest.mark.parametrize("held", [1, 0])
def test_node_kept_wrong_sign(held):
    assert not retention.node_kept([_pair(1 - held, 0.2)], held, 0.3)


@pytest.mark.parametrize("held", [1, 0])
def test_node_kept_needs_every_pair(held):
    good, bad = _pair(held, 0.2), _pair(held, 0.1)
    assert retention.node_kept([good, good], held, 0.3)
    assert not retention.node_kept([good, bad], held, 0.3)
    assert not retention.node_kept([bad, good], held, 0.3)


# READ VERDICT
@pytest.mark.parametrize("q, found", [
    (VDD, 1), (0.9 * VDD + 1e-3, 1), (0.0, 0), (-1e-3, 0), (0.1 * VDD - 1e-3, 0),
])
def test_level_near_rails(q, found):
    assert retention.level(q, VDD, "Q") == found


@pytest.mark.parametrize("q", [0.9 * VDD - 1e-3, 0.1 * VDD + 1e-3, VDD / 2])
def test_level_between_rails(q):
    with pytest.raises(BenchError, match="within 10% of neither rail"):
        retention.level(q, VDD, "Q")
    with pytest.raises(BenchError, match="Q after the ramp"):
        retention.read_kept(q, 1, VDD, "Q after the ramp")


@pytest.mark.parametrize("q, held, kept", [(VDD, 1, True), (VDD, 0, False), (0.0, 0, True), (0.0, 1, False)])
def test_read_kept(q, held, kept):
    assert retention.read_kept(q, held, VDD) is kept


# DECISION
@pytest.mark.parametrize("canary, by_nodes, by_read, kept", [
    (False, True, True, True), (False, True, False, False), (False, False, True, False), (False, False, False, False),
    (True, True, True, True), (True, True, False, False), (True, False, True, True), (True, False, False, False),
])
def test_decide(canary, by_nodes, by_read, kept):
    assert retention.decide(canary, by_nodes, by_read) is kept


def test_drooping_canary_that_reads_held_value_is_kept():
    canary = _flop("qu_hv_canary_h1_g05", "h1", 5)
    slot = Slot(canary, 1, 0.1)
    by_nodes = retention.node_kept([_pair(1, 0.03)], 1, 0.1)
    outcome = Outcome(slot, by_nodes, retention.read_kept(VDD, 1, VDD))
    assert not outcome.by_nodes
    assert outcome.kept
    assert not Outcome(Slot(_flop("qu_hv_x_dff"), 1, 0.1), by_nodes, True).kept


# BISECTION
class _Latch:
    """Keeps its state from the threshold of its key up, in microvolts."""

    def __init__(self, thresholds, inverted=False):
        self.thresholds = thresholds
        self.inverted = inverted
        self.calls = []

    def __call__(self, trials):
        self.calls.append(list(trials))
        return [(microvolts >= self.thresholds[key]) != self.inverted for key, microvolts in trials]


@pytest.mark.parametrize("threshold", [20_001, 123_456, 660_000])
def test_bisect_converges(threshold):
    latch = _Latch({"a": threshold})
    found = retention.bisect(latch, ["a"])
    lost, kept = found["a"]
    assert lost < threshold <= kept
    assert kept - lost <= retention.LIMIT
    assert len(latch.calls) == 1 + retention.STEPS


def test_bisect_simulates_both_ends_first():
    keys = [("qu_hv_x_dff", 1), ("qu_hv_x_dff", 0)]
    latch = _Latch({key: 100_000 for key in keys})
    retention.bisect(latch, keys)
    low, high = retention.BRACKET
    assert latch.calls[0] == [(key, low) for key in keys] + [(key, high) for key in keys]
    assert all(len(call) == len(keys) for call in latch.calls[1:])


def test_bisect_keys_independent():
    thresholds = {("qu_hv_x_dff", 1): 120_000, ("qu_hv_x_dff", 0): 600_000, ("qu_hv_canary_h1_g05", 1): 21_000}
    found = retention.bisect(_Latch(thresholds), list(thresholds))
    assert set(found) == set(thresholds)
    for key, threshold in thresholds.items():
        lost, kept = found[key]
        assert lost < threshold <= kept
        assert kept - lost <= retention.LIMIT


@pytest.mark.parametrize("threshold, inverted, ends", [
    (20_000, False, "kept at its low end: True, at its high end: True"),
    (660_001, False, "kept at its low end: False, at its high end: False"),
    (100_000, True, "kept at its low end: True, at its high end: False"),
])
def test_bisect_bracket_without_change(threshold, inverted, ends):
    latch = _Latch({"a": threshold}, inverted)
    with pytest.raises(BenchError, match=re.escape(ends)):
        retention.bisect(latch, ["a"])
    assert len(latch.calls) == 1


@pytest.mark.parametrize("bracket, passes", [((20_000, 1_300_000), True), ((20_000, 1_310_000), False)])
def test_bisect_final_limit(bracket, passes):
    latch = _Latch({"a": 333_333})
    if passes:
        lost, kept = retention.bisect(latch, ["a"], bracket, 8, 5_000)["a"]
        assert kept - lost == 5_000
    else:
        with pytest.raises(BenchError, match=r"final bracket of 5\.0[34]\d* mV is wider than 5 mV"):
            retention.bisect(latch, ["a"], bracket, 8, 5_000)


def test_default_bracket_ends_at_the_limit():
    lost, kept = retention.bisect(_Latch({"a": 333_333}), ["a"])["a"]
    assert kept - lost == retention.LIMIT


def test_bisect_bracket_of_each_key():
    first = {"a": (100_000, 180_000), "b": (60_000, 140_000)}
    latch = _Latch({"a": 123_456, "b": 77_000})
    found = retention.bisect(latch, ["a", "b"], first, 4)
    assert latch.calls[0] == [("a", 100_000), ("b", 60_000), ("a", 180_000), ("b", 140_000)]
    assert found == {"a": (120_000, 125_000), "b": (75_000, 80_000)}


def test_bisect_bracket_of_each_key_without_change():
    with pytest.raises(BenchError, match="b: the bracket 60 to 140 mV does not change state"):
        retention.bisect(_Latch({"a": 123_456, "b": 150_000}), ["a", "b"],
                         {"a": (100_000, 180_000), "b": (60_000, 140_000)}, 4)


@pytest.mark.parametrize("keys", [["a", "b"], ["b", "a"]])
def test_bisect_each_goes_on_past_a_refused_key(keys):
    latch = _Latch({"a": 123_456, "b": 10_000})
    found, refused = retention.bisect_each(latch, keys)
    assert set(found) == {"a"}
    assert found["a"][0] < 123_456 <= found["a"][1]
    assert list(refused) == ["b"]
    assert "b: the bracket 20 to 660 mV does not change state (kept at its low end: True" in refused["b"]
    assert len(latch.calls) == 1 + retention.STEPS


def test_bisect_each_refuses_a_wide_final_bracket_and_keeps_the_rest():
    latch = _Latch({"a": 333_333, "b": 333_333})
    found, refused = retention.bisect_each(latch, ["a", "b"], {"a": (20_000, 1_300_000), "b": (20_000, 1_310_000)},
                                           8, 5_000)
    assert list(found) == ["a"] and list(refused) == ["b"]


def test_bisect_each_with_every_key_refused_simulates_only_the_ends():
    latch = _Latch({"a": 10_000})
    found, refused = retention.bisect_each(latch, ["a"])
    assert found == {} and list(refused) == ["a"]
    assert len(latch.calls) == 1


# PICKS
@pytest.mark.parametrize("values", [[1.5, -2.0], [-2.0, 1.5]])
def test_greatest_and_least(values):
    assert retention.greatest(values) == 1.5
    assert retention.least(values) == -2.0


@pytest.mark.parametrize("pick", [retention.greatest, retention.least])
def test_pick_of_nothing(pick):
    with pytest.raises(BenchError, match="no value"):
        pick([])


@pytest.mark.parametrize("drvs, rise", [
    ({5: 130.0, 10: 150.0, 15: 185.0}, 20.0),
    ({15: 185.0, 10: 150.0, 5: 130.0}, 20.0),
    ({5: 150.0, 10: 130.0}, -20.0),
    ({10: 150.0, 9: 140.0}, 10.0),
])
def test_least_rise(drvs, rise):
    assert retention.least_rise(drvs) == pytest.approx(rise)


def test_least_rise_needs_two_grades():
    with pytest.raises(BenchError, match="two grades"):
        retention.least_rise({5: 130.0})


FLOPS = {flop.name: flop for flop in [
    _flop("qu_hv_x_dff"), _flop("qu_hv_x_sync"),
    _flop("qu_hv_canary_h1_g05", "h1", 5), _flop("qu_hv_canary_h1_g10", "h1", 10),
    _flop("qu_hv_canary_h0_g05", "h0", 5),
]}
BRACKETS = {
    ("qu_hv_x_dff", 1): (115_000, 120_000), ("qu_hv_x_dff", 0): (105_000, 110_000),
    ("qu_hv_x_sync", 1): (125_000, 130_000), ("qu_hv_x_sync", 0): (135_000, 140_000),
    ("qu_hv_canary_h1_g05", 1): (155_000, 160_000), ("qu_hv_canary_h1_g10", 1): (170_000, 177_500),
    ("qu_hv_canary_h0_g05", 0): (145_000, 150_000),
}


@pytest.mark.parametrize("order", [1, -1])
def test_figures(order):
    found = retention.figures(FLOPS, dict(list(BRACKETS.items())[::order]))
    assert found["drv_qu_hv_x_sync_h0_mv"] == pytest.approx(140.0)
    assert found["drv_qu_hv_canary_h1_g10_h1_mv"] == pytest.approx(177.5)
    assert found["core_mv"] == pytest.approx(140.0)
    assert found["step_mv"] == pytest.approx(7.5)
    assert found["h1_above_core_mv"] == pytest.approx(20.0)
    assert found["h1_order_mv"] == pytest.approx(17.5)
    assert found["h0_above_core_mv"] == pytest.approx(10.0)
    assert "h0_order_mv" not in found


def test_figures_of_descending_ladder():
    brackets = {**BRACKETS, ("qu_hv_canary_h1_g05", 1): (175_000, 180_000)}
    found = retention.figures(FLOPS, brackets)
    assert found["h1_order_mv"] == pytest.approx(-2.5)
    assert found["h1_above_core_mv"] == pytest.approx(37.5)


@pytest.mark.parametrize("brackets, message", [({}, "no flip-flop has a DRV"),
                                               ({("qu_hv_canary_h1_g05", 1): (155_000, 160_000)}, "no value")])
def test_figures_without_core(brackets, message):
    with pytest.raises(BenchError, match=message):
        retention.figures(FLOPS, brackets)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_without_a_core_drv_keep_the_ladders(order):
    key = ("qu_hv_x_sync", 0)
    brackets = dict([item for item in BRACKETS.items() if item[0] != key][::order])
    found = retention.figures(FLOPS, brackets, {key: "kept at 20 mV"})
    assert found["h1_order_mv"] == pytest.approx(17.5)
    assert found["drv_qu_hv_x_dff_h1_mv"] == pytest.approx(120.0)
    for name in ("core_mv", "step_mv", "h1_above_core_mv", "h0_above_core_mv"):
        assert name not in found


def test_figures_without_a_grade_drop_its_bank_only():
    key = ("qu_hv_canary_h1_g10", 1)
    brackets = {k: v for k, v in BRACKETS.items() if k != key}
    found = retention.figures(FLOPS, brackets, {key: "kept at 20 mV"})
    assert found["core_mv"] == pytest.approx(140.0)
    assert found["h0_above_core_mv"] == pytest.approx(10.0)
    for name in ("step_mv", "h1_above_core_mv", "h1_order_mv"):
        assert name not in found


# NETLIST READING
def test_subcircuits_of_cases():
    found = retention.subcircuits((RETENTION / "cells.cdl").read_text())
    assert found["qu_hv_x_dff"] == (PORTS, ("slave", "slave_n"))
    assert found["qu_hv_canary_h1_g05"] == (("D", "CLK", "RESET_N", "Q", "VDD", "VSS"), ("slave", "slave_n"))
    assert found["qu_hv_x_inv"] == (("A", "Y", "VDD", "VSS"), ())


def test_flops_of_cases():
    found = {flop.name: flop for flop in retention.flops((RETENTION / "cells.cdl").read_text())}
    assert sorted(found) == ["qu_hv_canary_h1_g05", "qu_hv_x_dff"]
    dff, canary = found["qu_hv_x_dff"], found["qu_hv_canary_h1_g05"]
    assert dff.storage == (("slave", "slave_n"),)
    assert (dff.canary, dff.held()) == (False, (1, 0))
    assert (canary.bank, canary.grade, canary.held()) == ("h1", 5, (1,))


@pytest.mark.parametrize("cell, storage", [
    ("qu_hv_dfrbp_1", (("slave", "slave_n"),)),
    ("qu_hv_rstsync_1", (("slave1", "slave1_n"), ("slave2", "slave2_n"))),
])
def test_flops_of_committed_netlists(cell, storage):
    flop, = retention.flops((PROJECT / "cdl" / f"{cell}.cdl").read_text())
    assert flop.name == cell
    assert flop.storage == storage
    assert not flop.canary


# The characteriser's cases hold the ports and one resistor, so no latch is found in them.
@pytest.mark.parametrize("path", [CHAR / "qu_hv_dfrbp_1.spice", CHAR / "qu_hv_rstsync_1.spice",
                                  CASES / "netlist" / "nand2.cdl"])
def test_flops_without_sequential_cell(path):
    with pytest.raises(BenchError, match="no sequential cell"):
        retention.flops(path.read_text(), str(path))


@pytest.mark.parametrize("case, message", [
    ("no_ends.cdl", "subcircuit qu_hv_x_dff has no .ends"),
    ("mosfet.cdl", "element m_hold of qu_hv_x_dff is not read by the bench"),
    ("no_q.cdl", "qu_hv_x_dff: no Q port"),
])
def test_flops_of_broken_netlist(case, message):
    with pytest.raises(BenchError, match=message):
        retention.flops((RETENTION / case).read_text(), case)


# DECKS
def _slots():
    dff = _flop("qu_hv_x_dff")
    sync = Flop("qu_hv_x_sync", ("CLK", "RESET_N", "Q", "VDD", "VSS"), ("slave1", "slave1_n", "slave2", "slave2_n"),
                (("slave1", "slave1_n"), ("slave2", "slave2_n")))
    return [Slot(dff, 1, 0.12, index=0), Slot(sync, 0, 0.2, ramp=10 * retention.RAMP, index=1)]


def _lines(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


def _sources(text, k):
    """Names of the B-sources of slot k."""
    return {line.split()[0] for line in text.splitlines() if line.startswith("b") and line.split()[0].endswith(str(k))}


def _inputs(slot):
    return {f"b{pin.lower()}{slot.index}" for pin in ("D", "CLK", "RESET_N") if pin in slot.flop.ports}


def test_hold_deck():
    slots = _slots()
    deck, names = retention.hold_deck(slots, "* header", "/tmp/cells.spice", VDD)
    text = deck("reltol=1e-3 xmu=0.4")
    assert ".option reltol=1e-3 xmu=0.4" in text
    assert deck("method=gear") != text
    assert "$" not in text
    for slot in slots:
        k = slot.index
        supply, = _lines(text, f"vvdd{k} ")
        assert supply.endswith(f" {slot.vhold:g})")
        assert _sources(text, k) == _inputs(slot)
        for name in _inputs(slot):
            source, = _lines(text, f"{name} ")
            assert f" v=v(vdd{k})*v(level_" in source
        assert f"w{k}" in names
        assert len([name for name in names if name.startswith(f"s{k}_")]) == len(slot.nodes())
    assert len(_lines(text, "vvdd")) == len(slots)


def test_ramp_deck():
    slots = _slots()
    _, names = retention.hold_deck(slots, "* header", "/tmp/cells.spice", VDD)
    state = {name: 1e-3 * n for n, name in enumerate(names)}
    deck, read = retention.ramp_deck(slots, state, "* header", "/tmp/cells.spice", VDD)
    text = deck("reltol=1e-3 xmu=0.4")
    assert read == ["q0", "q1"]
    assert {line.split()[1].split("=")[0] for line in _lines(text, ".ic ")} == \
        {f"v({node})" for slot in slots for node in slot.nodes()}
    assert len(_lines(text, ".ic ")) == sum(len(slot.nodes()) for slot in slots)
    assert ".ic v(x0.slave_n)=0.002" in text
    for slot in slots:
        k = slot.index
        supply, = _lines(text, f"vvdd{k} ")
        assert supply.startswith(f"vvdd{k} vdd{k} 0 pwl(0 {slot.vhold:g} ")
        assert _sources(text, k) == _inputs(slot)
        for name in _inputs(slot):
            source, = _lines(text, f"{name} ")
            assert f" v=v(vdd{k})*" in source
    _, step, stop, _, largest = _lines(text, ".tran ")[0].split()
    assert float(largest) <= min(slot.ramp for slot in slots) / 100
    assert float(stop) > max(slot.ramp for slot in slots)


@pytest.mark.parametrize("template, field", [("${header}\n${missing}\n", "missing"), ("${header}\n$5\n", "")])
def test_fill_unfilled_field(tmp_path, template, field):
    path = tmp_path / "deck.sp"
    path.write_text(template)
    with pytest.raises(BenchError, match=f"field .*{field}.* is not filled"):
        retention.fill(path, header="* header")


# NGSPICE OUTPUT
def _hold_names():
    flop, = retention.flops((PROJECT / "cdl" / "qu_hv_dfrbp_1.cdl").read_text())
    _, names = retention.hold_deck([Slot(flop, 1, 0.03)], "* header", "/tmp/cells.spice", VDD)
    return names


def test_parse_hold_output():
    names = [name for name in _hold_names() if name not in ("s0_3", "s0_6", "s0_13")]
    values = spice.parse((RETENTION / "hold.txt").read_text(), names)
    assert values["w0"] == pytest.approx(3.300001)
    assert values["s0_12"] == pytest.approx(2.051024e-02)


@pytest.mark.parametrize("name, message", [
    ("s0_3", "s0_3 printed as '3.89.2294e-03'"),
    ("s0_6", "s0_6 not printed"),
    ("s0_13", "s0_13 printed as 'nan'"),
])
def test_parse_garbled_hold_output(name, message):
    assert name in _hold_names()
    with pytest.raises(SpiceError, match=re.escape(message)):
        spice.parse((RETENTION / "hold.txt").read_text(), ["w0", name])


def test_parse_truncated_hold_output():
    text = (RETENTION / "hold.txt").read_text().split("Measurements")[0]
    with pytest.raises(SpiceError, match="w0 not printed"):
        spice.parse(text, _hold_names())


def test_parse_failed_ramp_measure():
    text = (RETENTION / "ramp.txt").read_text()
    assert spice.parse(text, ["q0"]) == {"q0": pytest.approx(3.3)}
    with pytest.raises(SpiceError, match="q1 failed"):
        spice.parse(text, ["q0", "q1"])


# NGSPICE RUNS
def _simulate(tmp_path, vhold):
    setting = retention.own(TYPICAL, [PROJECT / "cdl" / "qu_hv_dfrbp_1.cdl"], tmp_path)
    flop, = retention.flops(setting.netlist.read_text(), str(setting.netlist))
    outcome, = retention.simulate(setting, [Slot(flop, 1, vhold)], tmp_path / "run")
    return outcome


def test_held_one_well_above_drv(tmp_path):
    outcome = _simulate(tmp_path, 0.3)
    assert outcome.by_nodes and outcome.by_read and outcome.kept


def test_held_one_far_below_drv(tmp_path):
    outcome = _simulate(tmp_path, 0.03)
    assert not outcome.by_nodes
    assert not outcome.kept


# SOLVER SETTINGS AND DECKS
def _stall(folder):
    error = SpiceError(f"ngspice failed in {folder}: doAnalyses: TRAN:  Timestep too small; time = 1e-4")
    error.cpu = 2.0
    return error


def _setting(tmp_path):
    return retention.Setting("typ_3p30V_25C", VDD, "* header", tmp_path / "cells.spice", tmp_path)


def test_solve_takes_the_next_setting_after_a_stall(tmp_path, monkeypatch):
    tried = []

    def run(text, folder, names):
        tried.append(text)
        if len(tried) == 1:
            raise _stall(folder)
        return {"q0": 3.3}, 1.0

    monkeypatch.setattr(retention.spice, "run", run)
    setting = _setting(tmp_path)
    values, cpu = retention.solve(setting, lambda options: options, tmp_path / "deck", ["q0"])
    assert values == {"q0": 3.3} and cpu == 3.0
    assert tried == list(retention.SOLVERS[:2])
    assert setting.runs == 2 and setting.retried == [str(tmp_path / "deck")]


def test_solve_stops_at_another_error(tmp_path, monkeypatch):
    def run(text, folder, names):
        raise SpiceError(f"ngspice failed in {folder}: Error: unknown subckt")

    monkeypatch.setattr(retention.spice, "run", run)
    setting = _setting(tmp_path)
    with pytest.raises(SpiceError, match="unknown subckt"):
        retention.solve(setting, lambda options: options, tmp_path / "deck", ["q0"])
    assert setting.runs == 1


def test_solve_stalled_in_every_setting(tmp_path, monkeypatch):
    monkeypatch.setattr(retention.spice, "run", lambda text, folder, names: (_ for _ in ()).throw(_stall(folder)))
    setting = _setting(tmp_path)
    with pytest.raises(retention.Stalled):
        retention.solve(setting, lambda options: options, tmp_path / "deck", ["q0"])
    assert setting.runs == len(retention.SOLVERS)
    assert setting.failed_cpu == 2.0 * len(retention.SOLVERS)


def test_stalled_deck_runs_one_slot_a_deck(tmp_path, monkeypatch):
    decks = []

    def deck(setting, slots, folder):
        decks.append(len(slots))
        if len(slots) > 1:
            raise retention.Stalled("stalled")
        return [Outcome(slots[0], True, slots[0].vhold > 0.1)]

    monkeypatch.setattr(retention, "simulate_deck", deck)
    setting = _setting(tmp_path)
    flop = _flop("qu_hv_x_dff")
    slots = [Slot(flop, 1, vhold) for vhold in (0.05, 0.2, 0.15)]
    outcomes = retention.simulate(setting, slots, tmp_path / "deck")
    assert [outcome.slot for outcome in outcomes] == slots
    assert [outcome.by_read for outcome in outcomes] == [False, True, True]
    assert decks == [3, 1, 1, 1] and setting.split == [str(tmp_path / "deck")]


def test_single_stalled_slot_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(retention, "simulate_deck",
                        lambda setting, slots, folder: (_ for _ in ()).throw(retention.Stalled("stalled")))
    with pytest.raises(retention.Stalled):
        retention.simulate(_setting(tmp_path), [Slot(_flop("qu_hv_x_dff"), 1, 0.1)], tmp_path / "deck")


# DECKS OF A STEP
def _recorder(decks, outcome=True):
    """A stand-in for simulate that records each deck by folder name, from any thread."""
    def simulate(setting, slots, folder):
        decks[folder.name] = [(slot.flop.name, slot.held, round(slot.vhold * 1e6)) for slot in slots]
        return [Outcome(slot, True, outcome) for slot in slots]
    return simulate


def _bench(tmp_path, cells):
    by_name = {flop.name: flop for flop in cells}
    keys = [(flop.name, held) for flop in cells for held in flop.held()]
    evaluate = retention.evaluator(_setting(tmp_path), lambda key, vhold: Slot(by_name[key[0]], key[1], vhold),
                                   "retention")
    return keys, evaluate


def test_one_slot_a_deck(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(retention, "simulate", _recorder(decks))
    keys, evaluate = _bench(tmp_path, list(FLOPS.values()))
    low, high = retention.BRACKET
    trials = [(key, low) for key in keys] + [(key, high) for key in keys]
    assert evaluate(trials) == [True] * len(trials)
    assert len(decks) == len(trials)
    assert all(len(members) == 1 for members in decks.values())
    assert decks["ramp0_qu_hv_x_dff_deck0"] == [("qu_hv_x_dff", 1, low)]
    assert decks["ramp0_qu_hv_x_dff_deck3"] == [("qu_hv_x_dff", 0, high)]
    assert decks["ramp0_qu_hv_canary_h0_g05_deck1"] == [("qu_hv_canary_h0_g05", 0, high)]
    assert sorted(member for members in decks.values() for member in members) == \
        sorted((cell, held, microvolts) for (cell, held), microvolts in trials)


@pytest.mark.parametrize("count, sizes", [(8, [8]), (9, [8, 1]), (19, [8, 8, 3])])
def test_decks_of_at_most_deck_slots(tmp_path, monkeypatch, count, sizes):
    decks = {}
    monkeypatch.setattr(retention, "simulate", _recorder(decks))
    monkeypatch.setattr(retention, "DECK_SLOTS", 8)
    flop = _flop("qu_hv_x_dff")
    evaluate = retention.evaluator(_setting(tmp_path), lambda key, vhold: Slot(flop, 1, vhold), "retention")
    trials = [(("qu_hv_x_dff", n), 1000 * (n + 1)) for n in range(count)]
    assert evaluate(trials) == [True] * count
    assert sorted(decks) == [f"ramp0_qu_hv_x_dff_deck{m}" for m in range(len(sizes))]
    assert [len(decks[name]) for name in sorted(decks)] == sizes
    assert [vhold for name in sorted(decks) for _, _, vhold in decks[name]] == [microvolts for _, microvolts in trials]


def test_decks_split_by_ramp(tmp_path, monkeypatch):
    decks = []

    def simulate(setting, slots, folder):
        decks.append({slot.ramp for slot in slots})
        return [Outcome(slot, True, True) for slot in slots]

    monkeypatch.setattr(retention, "simulate", simulate)
    monkeypatch.setattr(retention, "DECK_SLOTS", 8)
    flop = _flop("qu_hv_x_dff")
    ramps = {"fast": retention.RAMP, "slow": 10 * retention.RAMP}
    evaluate = retention.evaluator(_setting(tmp_path), lambda key, vhold: Slot(flop, 1, vhold, ramps[key]),
                                   "retention")
    evaluate([("fast", 100_000), ("slow", 100_000), ("fast", 200_000)])
    assert sorted(decks, key=min) == [{retention.RAMP}, {10 * retention.RAMP}]


@pytest.mark.parametrize("order", [1, -1])
def test_decks_split_by_cell(tmp_path, monkeypatch, order):
    decks = {}
    monkeypatch.setattr(retention, "simulate", _recorder(decks))
    monkeypatch.setattr(retention, "DECK_SLOTS", 8)
    keys, evaluate = _bench(tmp_path, list(FLOPS.values())[::order])
    low, high = retention.BRACKET
    evaluate([(key, low) for key in keys] + [(key, high) for key in keys])
    assert decks == {
        "ramp0_qu_hv_x_dff_deck0": [("qu_hv_x_dff", 1, low), ("qu_hv_x_dff", 0, low),
                                    ("qu_hv_x_dff", 1, high), ("qu_hv_x_dff", 0, high)],
        "ramp0_qu_hv_x_sync_deck0": [("qu_hv_x_sync", 1, low), ("qu_hv_x_sync", 0, low),
                                     ("qu_hv_x_sync", 1, high), ("qu_hv_x_sync", 0, high)],
        "ramp0_qu_hv_canary_h1_g05_deck0": [("qu_hv_canary_h1_g05", 1, low), ("qu_hv_canary_h1_g05", 1, high)],
        "ramp0_qu_hv_canary_h1_g10_deck0": [("qu_hv_canary_h1_g10", 1, low), ("qu_hv_canary_h1_g10", 1, high)],
        "ramp0_qu_hv_canary_h0_g05_deck0": [("qu_hv_canary_h0_g05", 0, low), ("qu_hv_canary_h0_g05", 0, high)],
    }


# PROCESSES AT ONCE
class _Pool(retention.ThreadPoolExecutor):
    sizes = []

    def __init__(self, max_workers):
        self.sizes.append(max_workers)
        super().__init__(max_workers=max_workers)


@pytest.mark.parametrize("affinity, count", [({0}, 1), (set(), 1), ({2, 5, 7}, 3), (set(range(64)), 64)])
def test_cores_from_affinity(monkeypatch, affinity, count):
    monkeypatch.setattr(retention.os, "sched_getaffinity", lambda pid: affinity)
    assert retention.cores() == count


@pytest.mark.parametrize("affinity, workers", [({0}, 1), ({0, 1, 2}, 3), (set(range(16)), 7)])
def test_step_runs_one_process_a_core(tmp_path, monkeypatch, affinity, workers):
    decks = {}
    monkeypatch.setattr(retention.os, "sched_getaffinity", lambda pid: affinity)
    monkeypatch.setattr(retention, "simulate", _recorder(decks, outcome=False))
    monkeypatch.setattr(retention, "ThreadPoolExecutor", _Pool)
    monkeypatch.setattr(_Pool, "sizes", [])
    keys, evaluate = _bench(tmp_path, list(FLOPS.values()))
    assert len(keys) == 7
    assert evaluate([(key, 100_000) for key in keys]) == [False] * len(keys)
    assert _Pool.sizes == [workers]
    assert len(decks) == len(keys)


def test_step_stops_when_one_deck_fails(tmp_path, monkeypatch):
    def simulate(setting, slots, folder):
        if slots[0].flop.name == "qu_hv_x_sync":
            raise SpiceError(f"ngspice failed in {folder}: Error: unknown subckt")
        return [Outcome(slot, True, True) for slot in slots]

    monkeypatch.setattr(retention, "simulate", simulate)
    keys, evaluate = _bench(tmp_path, list(FLOPS.values()))
    with pytest.raises(SpiceError, match="ramp0_qu_hv_x_sync_deck0: Error: unknown subckt"):
        evaluate([(key, 100_000) for key in keys])


def test_step_of_no_trials(tmp_path):
    _, evaluate = _bench(tmp_path, list(FLOPS.values()))
    assert evaluate([]) == []


def test_pace_breakpoints_after_each_ramp():
    source, resistor = retention.pace({1e-3, 1e-2})
    values = source.split("pwl(")[1].rstrip(")").split()
    times = [float(value) for value in values[0::2]]
    assert times == sorted(times)
    count = round(retention.SETTLE / retention.PACE) + 1
    for ramp in (1e-3, 1e-2):
        window = [time for time in times if ramp <= time <= ramp + retention.SETTLE + 1e-15]
        assert len(window) == count
        assert max(b - a for a, b in zip(window, window[1:])) == pytest.approx(retention.PACE, rel=1e-3)
    assert resistor.startswith("rpace pace 0")


# REPORT
def _record(corner, misses=()):
    return {"corner": corner, "figures": {"drv_qu_hv_x_dff_h1_mv": 120.0, "core_mv": 120.0, "step_mv": 5.0},
            "brackets_uv": {"qu_hv_x_dff 1": [115000, 120000], "qu_hv_x_dff 0": [105000, 110000]},
            "refused": {}, "misses": list(misses), "runs": 18, "retried": [], "split": [], "failed_cpu_s": 0.0,
            "cells": {"qu_hv_x_dff": {"slot_runs": 20, "instance_s": 2.04, "cpu_s": 50.0}}}


def test_report_of_two_corners():
    miss = {"cell": "qu_hv_x_dff", "grade": None, "corner": "slow", "held": 0, "vhold_mv": 100.0,
            "nodes": False, "read": True}
    text = retention.report([_record("typ"), _record("slow", [miss])], "extracted", "build/extracted")
    assert text.startswith("<!-- Generated by python -m quiet_canary.bench.retention extracted from build/extracted")
    assert "| qu_hv_x_dff | 1 | 120.0 | 120.0 |" in text
    assert "| qu_hv_x_dff | 0 | 110.0 | 110.0 |" in text
    assert "| qu_hv_x_dff |  | slow | 0 | 100.000 | lost | kept |" in text
    assert "ngspice runs: 36" in text


def test_report_names_the_flip_flops_without_a_drv():
    entry = _record("fast")
    entry["refused"] = {"qu_hv_x_dff 1": "qu_hv_x_dff 1: the bracket 20 to 660 mV does not change state"}
    del entry["figures"]["core_mv"]
    text = retention.report([_record("typ"), entry], "extracted", "build/extracted")
    assert "| core_mv | 120.0 | none |" in text
    assert "- fast: qu_hv_x_dff 1: the bracket 20 to 660 mV does not change state" in text


def test_report_without_misses():
    text = retention.report([_record("typ")], "schematic", "build/sizing/cdl")
    assert "# Canary sizing scan on the schematic" in text
    assert "In no run did the node verdict and the read verdict disagree." in text
