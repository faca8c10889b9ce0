import math
import os
import re
import threading
import time

import numpy
import pytest

from quiet_canary.bench import tau
from quiet_canary.bench.retention import BenchError
from quiet_canary.char import spice
from quiet_canary.char.spice import SpiceError

from conftest import CASES

TAU = CASES / "tau"
DFRBP = tau.STAGES["qu_hv_dfrbp_1"]
SYNC2 = tau.STAGES["qu_hv_sync2_1"]
PORTS = ("D", "CLK", "RESET_N", "Q", "Q_N", "VDD", "VSS")
VDD = 3.3
SIGNOFF = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER")
SHORT_VERDICT = 3_100_000_000    # verdict of the search run of qu_hv_sync2_1 kept in short.txt (slow corner)


def _delays(deltas, tau_s, threshold=1.0, gain=3e10):
    """Time for a deviation gain * delta * exp(t / tau) to reach the threshold."""
    return [tau_s * math.log(threshold / (gain * delta)) for delta in deltas]


def _seconds(femtoseconds):
    return [delta * 1e-15 for delta in femtoseconds]


# WINDOW FIT
@pytest.mark.parametrize("name, tau_s", [("1_10fs", 70e-12), ("10_100fs", 64e-12)])
def test_window_fit_returns_the_exponential_tau(name, tau_s):
    deltas = _seconds(tau.WINDOWS[name])
    window = tau.fit_window(deltas, _delays(deltas, tau_s))
    assert window.tau == pytest.approx(tau_s, rel=1e-9)
    assert window.residual < 1e-18
    assert window.points == 7
    assert window.a - window.tau * math.log(deltas[0]) == pytest.approx(_delays(deltas, tau_s)[0], rel=1e-9)


def test_window_fit_residual_of_a_bent_curve():
    deltas = _seconds(tau.WINDOWS["1_10fs"])
    bent = [value + 1e-12 * (k % 2) for k, value in enumerate(_delays(deltas, 70e-12))]
    window = tau.fit_window(deltas, bent)
    assert 0.3e-12 < window.residual < 0.6e-12


@pytest.mark.parametrize("count", [0, 1, 2])
def test_window_with_too_few_points(count):
    deltas = _seconds((1, 2)[:count])
    with pytest.raises(BenchError, match=f"{count} points, fewer than 3"):
        tau.fit_window(deltas, _delays(deltas, 70e-12))


def test_window_with_rising_delay():
    deltas = _seconds((1, 2, 5))
    with pytest.raises(BenchError, match="does not fall"):
        tau.fit_window(deltas, [1e-9, 1.1e-9, 1.2e-9])


def test_window_with_a_value_that_is_not_a_number():
    deltas = _seconds((1, 2, 5))
    with pytest.raises(BenchError, match="not a number"):
        tau.fit_window(deltas, [1.2e-9, float("nan"), 1.0e-9])


def test_falling():
    deltas = _seconds((1, 2, 5, 10))
    tau.falling(deltas, _delays(deltas, 70e-12))
    with pytest.raises(BenchError, match="at 5 fs is not shorter than at 2 fs"):
        tau.falling(deltas, [1.3e-9, 1.2e-9, 1.2e-9, 1.1e-9])


@pytest.mark.parametrize("a, b", [(70.0, 63.0), (63.0, 70.0)])
def test_agreement_either_order(a, b):
    assert tau.agreement(a, b) == pytest.approx(100 * 7 / 63)


# BISECTION
class _Stage:
    """Captures from a balance offset up, in attoseconds."""

    def __init__(self, balance, inverted=False):
        self.balance = balance
        self.inverted = inverted
        self.calls = []

    def __call__(self, offset, label):
        self.calls.append((offset, label))
        return (offset > self.balance) != self.inverted


@pytest.mark.parametrize("balance", [-60_336_420, 0, 999_999_999, -999_999_999])
def test_bisect_converges(balance):
    stage = _Stage(balance)
    low, high = tau.bisect(stage)
    assert low <= balance < high
    assert high - low < tau.TARGET
    assert stage.calls[:2] == [(tau.BRACKET[0], "low"), (tau.BRACKET[1], "high")]
    assert len(stage.calls) == 2 + tau.ROUNDS


def test_bisect_is_deterministic():
    assert tau.bisect(_Stage(-60_336_420)) == tau.bisect(_Stage(-60_336_420))


@pytest.mark.parametrize("balance, inverted, ends", [
    (-1_000_000_001, False, "captured at its low end: True, at its high end: True"),
    (1_000_000_000, False, "captured at its low end: False, at its high end: False"),
    (0, True, "captured at its low end: True, at its high end: False"),
])
def test_bisect_bracket_without_change(balance, inverted, ends):
    stage = _Stage(balance, inverted)
    with pytest.raises(BenchError, match=re.escape(ends)):
        tau.bisect(stage)
    assert len(stage.calls) == 2


def test_bisect_stopping_just_over_the_target():
    stage = _Stage(-60_336_420)
    with pytest.raises(BenchError, match=r"final bracket of 0\.119\d* fs after 24 rounds is not under 0\.1 fs"):
        tau.bisect(stage, rounds=tau.ROUNDS - 1)


def test_bisect_bracket_of_exactly_the_target_fails():
    with pytest.raises(BenchError, match="final bracket of 0.1 fs after 0 rounds"):
        tau.bisect(_Stage(50), (0, 100), rounds=0)


# NGSPICE OUTPUT
def _from_log(monkeypatch, text):
    def run(deck, folder, names, binary="ngspice", optional=()):
        return spice.parse(text, names, optional), 1.0
    monkeypatch.setattr(spice, "run", run)


def _setting(tmp_path):
    return tau.Setting("typ_3p30V_25C", VDD, "* header", tmp_path / "cells.spice", tmp_path)


@pytest.mark.parametrize("log, captured", [("captured.txt", True), ("missed.txt", False)])
def test_delay_run_reads_ngspice(monkeypatch, tmp_path, log, captured):
    _from_log(monkeypatch, (TAU / log).read_text())
    setting = _setting(tmp_path)
    run = tau.delay_run(setting, DFRBP, PORTS, 0, tmp_path / "run")
    assert run.captured is captured
    assert (run.delay is not None) is captured
    assert len(run.readings) == tau.READINGS
    assert setting.cells["qu_hv_dfrbp_1"] == {"runs": 1, "cpu_s": 1.0}


@pytest.mark.parametrize("change, error, message", [
    (lambda text: text.replace("out                 =  3.300000e+00", "out                 =  3.30000#e+00"),
     SpiceError, "out printed as"),
    (lambda text: text[:text.index("late_n")], SpiceError, "not printed by ngspice"),
    (lambda text: text[:len(text) // 3], SpiceError, "not printed by ngspice"),
    (lambda text: text.replace("delay               =  5.273233e-10", "delay               =  nan"),
     SpiceError, "delay printed as"),
    (lambda text: text + "out                 =  3.300000e+00\n", SpiceError, "out printed 2 times"),
    (lambda text: text.replace("out                 =  3.300000e+00", "out                 =  1.650000e+00"),
     BenchError, "within 10% of neither rail"),
    (lambda text: text.replace("late_n              =  4.223963e-06", "late_n              =  1.650000e+00"),
     BenchError, "still unresolved"),
])
def test_garbled_or_truncated_output(monkeypatch, tmp_path, change, error, message):
    _from_log(monkeypatch, change((TAU / "captured.txt").read_text()))
    with pytest.raises(error, match=message):
        tau.delay_run(_setting(tmp_path), DFRBP, PORTS, 0, tmp_path / "run")


def test_captured_run_without_delay(monkeypatch, tmp_path):
    text = (TAU / "captured.txt").read_text()
    _from_log(monkeypatch, re.sub(r"^delay .*$", "Error: measure  delay  trig(TARG) : out of interval", text,
                                  flags=re.M))
    with pytest.raises(BenchError, match="delay was not measured"):
        tau.delay_run(_setting(tmp_path), DFRBP, PORTS, 0, tmp_path / "run")


# GROWTH FIT
def _trace(tau_s, start=1e-3, sign=1, count=97, step=10e-12):
    times = [j * step for j in range(count)]
    return times, [sign * min(start * math.exp(time / tau_s), 3.0) for time in times]


@pytest.mark.parametrize("sign", [1, -1])
def test_growth_fit_returns_the_exponential_tau(sign):
    found, residual, points = tau.fit_growth(*_trace(78e-12, sign=sign), sign)
    assert found == pytest.approx(78e-12, rel=1e-9)
    assert residual < 1e-18
    assert points == 29


def test_growth_of_doubled_tau_misses():
    found, _, _ = tau.fit_growth(*_trace(140e-12), 1)
    assert tau.deviation(found, [70e-12, 68e-12]) > 90


def test_growth_on_a_settling_node_misses():
    times = [j * 10e-12 for j in range(97)]
    settling = [0.3 * (1 - math.exp(-time / 70e-12)) for time in times]
    found, _, _ = tau.fit_growth(times, settling, 1)
    assert tau.deviation(found, [70e-12, 68e-12]) > 30


def test_growth_fit_passes_the_matching_tau():
    found, _, _ = tau.fit_growth(*_trace(70e-12), 1)
    assert tau.deviation(found, [70e-12, 68e-12]) < 3


def test_growth_the_wrong_way():
    with pytest.raises(BenchError, match="away from the side it was started on"):
        tau.fit_growth(*_trace(70e-12, sign=-1), 1)


def test_growth_that_never_reaches_the_range():
    with pytest.raises(BenchError, match="0 samples from 5 to 200 mV"):
        tau.fit_growth(*_trace(70e-12, start=1e-6, count=20), 1)


def test_growth_that_comes_back():
    times, trace = _trace(70e-12)
    trace[20] = 0.0
    with pytest.raises(BenchError, match="comes back"):
        tau.fit_growth(times, trace, 1)


# MTBF
def test_mtbf_in_logarithms():
    window = tau.Window(70e-12, -2.0e-9, 0.0, 7)
    resolution, log_window, log_mtbf = tau.mtbf(window, 530e-12)
    assert resolution == pytest.approx(1e-6 - 530e-12)
    assert log_window == pytest.approx(math.log10(2) + (-2.0e-9 - resolution) / 70e-12 / math.log(10))
    assert log_mtbf == pytest.approx(-(6 + 5) - log_window)
    assert log_mtbf > 6000


def test_mtbf_window_at_the_delay_itself():
    window = tau.Window(70e-12, 0.0, 0.0, 7)
    delta = 1e-15
    delay = window.a - window.tau * math.log(delta)
    _, log_window, _ = tau.mtbf(window, 1e-6 - delay - 2e-12, setup=2e-12)
    assert 10 ** log_window == pytest.approx(2 * delta)


def test_mtbf_without_resolution_time():
    with pytest.raises(BenchError, match="no resolution time"):
        tau.mtbf(tau.Window(70e-12, 0.0, 0.0, 7), 0.6e-6, setup=0.5e-6)


# BALANCE
class _Run:
    def __init__(self, differences):
        self.readings = [(1.5 + difference / 2, 1.4 - difference / 2) for difference in differences]


def test_plateau_is_the_last_reading_that_agrees():
    low = _Run([0.0, 0.0001, 0.0005, 0.004, 0.05])
    high = _Run([0.0, 0.0002, 0.0012, 0.006, 0.06])
    index, (master, master_n) = tau.plateau(low, high)
    assert index == 2
    assert master - master_n == pytest.approx(0.1 + 0.00085)


def test_plateau_without_agreement():
    with pytest.raises(BenchError, match="disagree on the master latch at the first reading"):
        tau.plateau(_Run([0.0]), _Run([0.01]))


# STAGE, AGAINST A STAND-IN FOR NGSPICE
class _Latch:
    """Answers each deck of the bench as a stage with a known balance and known time constants."""

    def __init__(self, balance=-60_336_420, near=70e-12, far=66e-12, grows=75e-12):
        self.balance, self.near, self.far, self.grows = balance, near, far, grows
        self.saddle = (1.53, 1.41)
        self.balances = 1
        self.decks = []

    def delay(self, delta):
        if delta <= 10e-15:
            return 1.2e-9 - self.near * math.log(delta / 1e-15)
        return 1.2e-9 - self.near * math.log(10) - self.far * math.log(delta / 10e-15)

    def __call__(self, deck, folder, names, binary="ngspice", optional=()):
        self.decks.append(deck)
        if ".dc vforce" in deck:
            values = self.sweep(deck)
        elif ".ic" in deck:
            values = self.grow(deck)
        else:
            values = self.edge(deck)
        return {name: values[name] for name in names}, 2.0

    def edge(self, deck):
        start = float(re.search(r"^vd0 d0 0 pwl\(\S+ 0 (\S+) 0", deck, re.M).group(1))
        delta = round(tau.EDGE - start * 1e18) - self.balance
        captured = delta > 0
        high, low = (VDD, 0.0) if captured else (0.0, VDD)
        values = {"out": high, "late_m": high, "late_n": low, "half_m": high, "half_n": low,
                  "delay": self.delay(delta * 1e-18) if captured else None}
        for j in range(1, len(re.findall(r"^\.meas tran m\d+ ", deck, re.M)) + 1):
            split = math.copysign(min(abs(delta) * 1e-9 * math.exp(j), VDD), delta)
            values[f"m{j}"], values[f"n{j}"] = self.saddle[0] + split / 2, self.saddle[1] - split / 2
        return values

    def sweep(self, deck):
        nodes = {"master1": self.saddle[0], "master1_n": self.saddle[1]}
        values = {name: nodes.get(net, 1.0) for name, net in
                  re.findall(r"^\.meas dc (\w+) find v\((?:x0\.)?(\w+)\) when", deck, re.M)}
        return values | {"again": 2.0 if self.balances > 1 else None}

    def grow(self, deck):
        start = {(int(k), net): float(value) for k, net, value in
                 re.findall(r"^\.ic v\(x(\d+)\.(master1|master1_n)\)=(\S+)$", deck, re.M)}
        starts = {k: start[k, "master1"] - start[k, "master1_n"] - (self.saddle[0] - self.saddle[1]) for k in (0, 1)}
        values = {}
        for name, at in re.findall(r"^\.meas tran (\w+) find \S+ at=(\S+)", deck, re.M):
            start = starts[int(name[1:].split("_")[0])]
            split = math.copysign(min(abs(start) * math.exp(float(at) / self.grows), VDD), start)
            values[name] = self.saddle[0] + split / 2 if name[0] == "m" else self.saddle[1] - split / 2
        return values


@pytest.fixture
def latch(monkeypatch):
    made = _Latch()
    monkeypatch.setattr(spice, "run", made)
    return made


def _netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "tau" / "sync2.spice").read_text())
    return path


def test_measure_stage(latch, tmp_path):
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path / "runs")
    result = tau.measure(setting, SYNC2)
    low, high = result["bracket_as"]
    assert low <= latch.balance < high
    assert result["bracket_fs"] < 0.1
    assert result["windows"]["1_10fs"]["tau_ps"] == pytest.approx(70, rel=0.02)
    assert result["windows"]["10_100fs"]["tau_ps"] == pytest.approx(66, rel=0.01)
    assert result["windows"]["1_10fs"]["points"] == 7
    assert result["agreement_pct"] == pytest.approx(100 * 4 / 66, abs=1.5)
    assert result["growth_tau_ps"] == pytest.approx(75, rel=1e-3)
    assert result["growth_deviation_pct"] == pytest.approx(100 * 9 / 66, abs=2)
    assert result["balance"] == {"master_v": 1.53, "master_n_v": 1.41, "output_v": 1.0, "vdd": VDD}
    assert result["divergence"]["tau_ps"] == pytest.approx(tau.GRID / 1e6, rel=1e-3)
    searched = len(result["search"])
    assert searched < 2 + tau.ROUNDS
    assert result["runs"] == 1 + searched + 14 + 1
    assert result["cpu_s"] == pytest.approx(2.0 * result["runs"])
    assert result["mtbf"]["log10_mtbf_s"] > 1000
    delay = next(deck for deck in latch.decks if ".tran" in deck and ".ic" not in deck)
    assert "v(x0.q1)" in delay and "v(x0.master1)" in delay
    assert set(tau.figures(result)) == {
        "agreement_pct", "tau_1_10fs_ps", "tau_10_100fs_ps", "residual_1_10fs_ps", "residual_10_100fs_ps",
        "growth_tau_ps", "growth_deviation_pct", "balance_offset_ps", "bracket_fs"}


def test_measure_stage_with_doubled_growth(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", _Latch(grows=140e-12))
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path / "runs")
    assert tau.measure(setting, SYNC2)["growth_deviation_pct"] > 90


def test_measure_stage_with_two_balances(monkeypatch, tmp_path):
    made = _Latch()
    made.balances = 2
    monkeypatch.setattr(spice, "run", made)
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path / "runs")
    with pytest.raises(BenchError, match="more than one balance between 10% and 90% of VDD"):
        tau.measure(setting, SYNC2)


def test_balance_without_a_crossing(monkeypatch, tmp_path):
    def run(deck, folder, names, binary="ngspice", optional=()):
        return spice.parse("Error: measure  s0  when(WHEN) : out of interval\n", names, optional), 1.0
    monkeypatch.setattr(spice, "run", run)
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path)
    with pytest.raises(SpiceError, match="s0 failed in ngspice"):
        tau.balance(setting, SYNC2, *tau.ports_of(setting, SYNC2), tmp_path / "balance")


def test_balance_deck(latch, tmp_path):
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path)
    ports, nets = tau.ports_of(setting, SYNC2)
    assert nets == ["clkb", "clkp", "master1", "master1_n", "master2", "q1", "slave1", "slave1_n", "Q"]
    state = tau.balance(setting, SYNC2, ports, nets, tmp_path / "balance")
    assert state["master1"] == 1.53 and state["master1_n"] == 1.41 and state["q1"] == 1.0
    text = latch.decks[0]
    assert text.startswith("* Tau bench")
    assert "vforce x0.master1 0 1.65" in text
    assert ".meas dc s5 find v(x0.q1) when i(vforce)=0 cross=1" in text
    assert ".dc vforce 0.33 2.97 0.001" in text
    assert "$" not in text


def test_stage_without_its_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((TAU / "sync2.spice").read_text().replace("master1_n", "master1_b"))
    with pytest.raises(BenchError, match="qu_hv_sync2_1: no net master1_n"):
        tau.ports_of(tau.Setting("typ", VDD, "", path, tmp_path), SYNC2)


def test_deck_title_and_fields(tmp_path):
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path)
    text, names = tau.delay_deck(setting, SYNC2, ("D", "CLK", "RESET_N", "Q", "VDD", "VSS"), -60_336_420)
    assert text.startswith("* Tau bench")
    assert "x0 d0 clk0 reset_n0 q0 vdd0 0 qu_hv_sync2_1" in text
    assert "vd0 d0 0 pwl(0e-18 0 3.060336420e-9 0 3.160336420e-9 3.3)" in text
    assert "$" not in text
    assert len(names) == 6 + 2 * tau.READINGS


def test_growth_deck_ties_the_inputs_to_the_supply(latch, tmp_path):
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path)
    state = {"master1": 1.53, "master1_n": 1.41, "q1": 1.2, "Q": 0.0}
    tau.growth(setting, SYNC2, ("D", "CLK", "RESET_N", "Q", "VDD", "VSS"), state, 80e-12, tmp_path / "growth")
    text = latch.decks[0]
    assert "x1 vdd1 vdd1 vdd1 q1 vdd1 0 qu_hv_sync2_1" in text
    assert [line for line in text.splitlines() if line.startswith("v")] == ["vvdd0 vdd0 0 3.3", "vvdd1 vdd1 0 3.3"]
    assert [line for line in text.splitlines() if line.startswith(".ic")] == [
        ".ic v(x0.master1)=1.5305", ".ic v(x0.master1_n)=1.4095", ".ic v(x0.q1)=1.2", ".ic v(q0)=0",
        ".ic v(x1.master1)=1.5295", ".ic v(x1.master1_n)=1.4105", ".ic v(x1.q1)=1.2", ".ic v(q1)=0"]
    assert ".meas tran n1_2 find v(x1.master1_n) at=2e-11" in text
    assert ".tran 1e-12 9.61e-10 0 1e-12" in text


# COMMAND
def test_outside_signoff(monkeypatch, capsys):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    assert tau.main(["tau", "signoff"]) == 1
    assert "signoff did not set" in capsys.readouterr().err


@pytest.fixture
def signoff(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    values = {"SIGNOFF_DIR": str(tmp_path / "signoff"), "SIGNOFF_NETLIST": str(_netlist(tmp_path)),
              "SIGNOFF_HEADER": str(header), "SIGNOFF_VDD": "3.3", "SIGNOFF_CORNER": "typ_3p30V_25C"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


@pytest.mark.parametrize("name", SIGNOFF)
def test_signoff_without_a_variable(signoff, monkeypatch, capsys, name):
    monkeypatch.delenv(name)
    assert tau.main(["tau", "signoff"]) == 1
    assert f"signoff did not set '{name}'" in capsys.readouterr().err


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_VDD", "3.3V", "SIGNOFF_VDD is not a number"),
    ("SIGNOFF_VDD", "nan", "SIGNOFF_VDD"),
    ("SIGNOFF_CORNER", "", "SIGNOFF_CORNER"),
    ("SIGNOFF_HEADER", "/nonexistent/header.spice", "no file /nonexistent/header.spice"),
])
def test_signoff_with_a_garbled_variable(signoff, monkeypatch, capsys, name, value, message):
    monkeypatch.setenv(name, value)
    assert tau.main(["tau", "signoff"]) == 1
    assert message in capsys.readouterr().err


def test_signoff_prints_figures(signoff, latch, capsys):
    assert tau.main(["tau", "signoff"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["agreement_pct", "tau_1_10fs_ps", "tau_10_100fs_ps", "residual_1_10fs_ps",
                             "residual_10_100fs_ps", "growth_tau_ps", "growth_deviation_pct", "balance_offset_ps",
                             "bracket_fs"]
    assert all(numpy.isfinite(float(value)) for value in printed.values())
    assert float(printed["balance_offset_ps"]) == pytest.approx(-60.33642, abs=1e-4)


def test_signoff_fails_on_a_failed_run(signoff, monkeypatch, capsys):
    def run(deck, folder, names, binary="ngspice", optional=()):
        raise SpiceError("ngspice failed in folder: timestep too small")
    monkeypatch.setattr(spice, "run", run)
    assert tau.main(["tau", "signoff"]) == 1
    assert "timestep too small" in capsys.readouterr().err


def test_extracted_without_the_synchroniser(tmp_path, capsys):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "qu_hv_dfrbp_1.spice").write_text("* dfrbp\n")
    assert tau.main(["tau", "extracted", str(tmp_path), "typ_3p30V_25C"]) == 1
    assert "qu_hv_sync2_1.spice: qu_hv_sync2_1 is not extracted yet" in capsys.readouterr().err


@pytest.mark.parametrize("args", [["extracted", "build", "typ_9V"], ["extracted", "build", "--cells", "qu_hv_x"],
                                  ["extracted", "build", "--setup", "fast"], ["extracted", "build", "--cells"]])
def test_extracted_with_bad_arguments(args, capsys):
    assert tau.main(["tau", *args]) == 1
    assert capsys.readouterr().err.startswith("tau: ")


@pytest.mark.parametrize("args", [[], ["extracted"], ["signoff", "typ"]])
def test_usage(args, capsys):
    assert tau.main(["tau", *args]) == 2
    assert "usage" in capsys.readouterr().err


def test_report_first_line(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", _Latch(grows=68e-12))
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path / "runs")
    result = tau.measure(setting, SYNC2)
    text = tau.report([result], "build/extracted: qu_hv_sync2_1.spice", 0.0)
    assert text.splitlines()[0] == ("<!-- Generated by python -m quiet_canary.bench.tau extracted from "
                                    "build/extracted: qu_hv_sync2_1.spice -->")
    assert "| agreement_pct |" in text and "setup of 0 ps, since the setup is not known" in text
    assert "growth tau of qu_hv_sync2_1 is" not in text


def test_report_shows_a_growth_miss_at_the_typical_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", _Latch(grows=140e-12))
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path / "runs")
    text = tau.report([tau.measure(setting, SYNC2)], "build/extracted: qu_hv_sync2_1.spice", 0.0)
    assert re.search(r"the growth tau of qu_hv_sync2_1 is \d+\.\d% from a window tau, more than the 10%", text)


@pytest.mark.parametrize("share, fails", [(0.899, False), (0.9, True)])
def test_output_at_balance_against_the_delay_read(monkeypatch, tmp_path, share, fails):
    made = _Latch()
    sweep = made.sweep

    def at_share(deck):
        values = sweep(deck)
        names = dict(re.findall(r"^\.meas dc (\w+) find v\((?:x0\.)?(\w+)\) when", deck, re.M))
        return {name: share * VDD if names.get(name) == "q1" else value for name, value in values.items()}

    made.sweep = at_share
    monkeypatch.setattr(spice, "run", made)
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path / "runs")
    if fails:
        with pytest.raises(BenchError, match="at or above the 90% at which its delay is read"):
            tau.measure(setting, SYNC2)
    else:
        assert tau.measure(setting, SYNC2)["balance"]["output_v"] == pytest.approx(share * VDD)


# SEARCH BY OUTCOME, PROPOSED BY THE MASTER SPLIT
class _Split:
    """A stage with a known balance whose master split, less balance_split, grows as gain * delta *
    exp(t / tau) from balance and stays on the rails beyond, with a residue that decays from the edge."""

    def __init__(self, balance=-60_336_420, balance_split=0.05, residue=0.0, gain=2e-8, tau_s=70e-12,
                 railed=False):
        self.balance, self.balance_split, self.residue = balance, balance_split, residue
        self.gain, self.tau_s, self.railed = gain, tau_s, railed
        self.calls = []

    def splits(self, offset):
        found = []
        for j in range(1, tau.READINGS + 1):
            t = j * tau.GRID * 1e-18
            grown = self.gain * (offset - self.balance) * math.exp(t / self.tau_s)
            residue = self.residue * math.exp(-t / 100e-12)
            deviation = VDD if self.railed else max(-VDD, min(VDD, grown + residue))
            found.append(self.balance_split + deviation)
        return found

    def __call__(self, offset, label, estimate, width):
        self.calls.append((offset, label, estimate, width))
        return tau.Probe(offset > self.balance, self.splits(offset))


def _check(stage, low, high, target=tau.TARGET):
    assert low <= stage.balance < high
    assert high - low < target
    assert stage(low, "check", None, None).captured is False
    assert stage(high, "check", None, None).captured is True


def test_search_with_a_split_offset_by_50_mv_at_balance():
    stage = _Split(balance_split=0.05)
    log = []
    low, high = tau.search(stage, balance_split=0.05, log=log)
    _check(stage, low, high)
    assert any(kind == "proposal" for _, _, kind, _ in log)
    assert len(log) < 2 + tau.ROUNDS


def test_search_measured_from_zero_still_ends_by_outcome():
    """The raw split's zero lies 0.05 V / gain from balance; the search still ends on a bracket
    whose ends resolve opposite ways, at a cost."""
    measured = _Split(balance_split=0.05)
    low, high = tau.search(measured, balance_split=0.05)
    raw = _Split(balance_split=0.05)
    raw_low, raw_high = tau.search(raw, balance_split=0.0)
    _check(raw, raw_low, raw_high)
    assert len(raw.calls) > len(measured.calls)


def test_search_with_a_decaying_residue():
    stage = _Split(balance_split=0.05, residue=0.07)
    low, high = tau.search(stage, balance_split=0.05)
    _check(stage, low, high)


@pytest.mark.parametrize("balance", [-999_999_999, -251_254_710, 0, 999_999_999])
def test_search_converges_across_the_bracket(balance):
    stage = _Split(balance=balance)
    low, high = tau.search(stage, balance_split=0.05)
    _check(stage, low, high)


def test_proposal_that_does_not_halve_is_replaced_by_a_bisection(monkeypatch):
    """A proposal whose run would leave more than half of the bracket on the verdict expected."""
    assert tau.place(tau.Proposal(estimate=0, error=50, reading=20), -1000, 1000, safety=1) is None
    assert tau.place(tau.Proposal(estimate=-10, error=5, reading=20), -1000, 1000, safety=1) == -5
    assert tau.place(tau.Proposal(estimate=900, error=5, reading=20), -1000, 1000, safety=1) == 895
    assert tau.place(tau.Proposal(estimate=990, error=20, reading=20), -1000, 1000, safety=1) == 970
    assert tau.place(tau.Proposal(estimate=990, error=1500, reading=20), -1000, 1000, safety=1) is None
    assert tau.place(tau.Proposal(estimate=1500, error=5, reading=20), -1000, 1000, safety=1) is None
    assert tau.place(tau.Proposal(estimate=900, error=10, reading=20), -1000, 1000) == 900 - round(10 * tau.SAFETY)
    monkeypatch.setattr(tau, "propose", lambda probes, balance_split: tau.Proposal(0, 50, 20))
    stage = _Split(balance=-7)
    log = []
    tau.search(stage, (-1000, 1000), target=100, balance_split=0.05, log=log)
    assert log[2][1:3] == (0, "bisection")
    assert all(kind == "bisection" for _, _, kind, _ in log[2:])


def test_split_on_one_rail_bisects():
    stage = _Split(railed=True)
    log = []
    low, high = tau.search(stage, balance_split=0.05, rounds=tau.ROUNDS, log=log)
    assert low <= stage.balance < high and high - low < tau.TARGET
    assert [kind for _, _, kind, _ in log[2:]] == ["bisection"] * tau.ROUNDS
    assert [offset for offset, *_ in stage.calls] == [offset for offset, *_ in _bisection_calls(stage.balance)]


def _bisection_calls(balance):
    stage = _Stage(balance)
    tau.bisect(stage)
    return stage.calls


def test_proposal_ending_the_other_way_twice_forces_a_bisection(monkeypatch):
    """Proposals that keep landing on the unexpected side: after MISSES of them, a bisection."""
    def propose(probes, balance_split):
        return tau.Proposal(min(offset for offset, probe in probes if probe.captured) - 50, 1, 20)
    monkeypatch.setattr(tau, "propose", propose)
    stage = _Split(balance=-900)
    log = []
    tau.search(stage, (-1000, 1000), target=100, balance_split=0.05, log=log)
    kinds = [kind for _, _, kind, _ in log[2:]]
    assert kinds[:tau.MISSES + 1] == ["proposal"] * tau.MISSES + ["bisection"]


def test_search_ends_resolving_the_same_way():
    stage = _Split(balance=2_000_000_000)
    with pytest.raises(BenchError, match=re.escape("captured at its low end: False, at its high end: False")):
        tau.search(stage, balance_split=0.05)
    assert len(stage.calls) == 2


def test_search_known_ends_resolving_the_same_way():
    known = {-100: tau.Probe(True), 100: tau.Probe(True)}
    with pytest.raises(BenchError, match="does not change verdict"):
        tau.search(_Split(), (-100, 100), target=10, balance_split=0.05, known=known)


def test_search_stopping_just_over_the_target():
    stage = _Split(railed=True)
    with pytest.raises(BenchError, match=r"final bracket of 0\.119\d* fs after 24 rounds is not under 0\.1 fs"):
        tau.search(stage, balance_split=0.05, rounds=tau.ROUNDS - 1)


def test_search_narrowed_from_known_ends():
    stage = _Split()
    low, high = tau.search(stage, balance_split=0.05)
    known = {offset: stage(offset, "known", None, None) for offset in (low, high)}
    calls = len(stage.calls)
    narrow_low, narrow_high = tau.search(stage, (low, high), tau.STUDY_TARGET, balance_split=0.05, known=known)
    assert low <= narrow_low <= stage.balance < narrow_high <= high
    assert narrow_high - narrow_low < tau.STUDY_TARGET
    assert all(label != "low" and label != "high" for _, label, *_ in stage.calls[calls:])


def test_propose_takes_the_latest_reading_and_extrapolates():
    stage = _Split(balance=1000, balance_split=0.05, residue=0.02)
    probes = [(offset, stage(offset, "p", None, None)) for offset in (-4000, 9000)]
    proposal = tau.propose(probes, 0.05)
    assert proposal.pair == (-4000, 9000)
    raw = tau.zeros(-4000, probes[0][1], 9000, probes[1][1], 0.05, tau.BANDS[0])
    assert raw[0][0] == proposal.reading
    assert abs(proposal.estimate - 1000) < abs(raw[0][1] - 1000)
    assert abs(proposal.estimate - 1000) <= proposal.error


def test_propose_without_readings_clear_of_the_rails():
    stage = _Split(railed=True)
    assert tau.propose([(offset, stage(offset, "p", None, None)) for offset in (-10, 10)], 0.05) is None
    assert tau.propose([(0, tau.Probe(False)), (10, tau.Probe(True))], 0.05) is None


def test_extrapolate():
    assert tau.extrapolate([(5, 100.0)]) == (100.0, None)
    estimate, error = tau.extrapolate([(5, 100.0), (4, 90.0), (3, 70.0)])
    assert estimate == pytest.approx(110.0) and error == pytest.approx(10.0)
    assert tau.extrapolate([(5, 100.0), (4, 90.0), (3, 85.0)]) == (100.0, 10.0)


# SEARCH TRANSIENTS AND SOLVERS
def test_cheaper_solver_by_distance():
    assert tau.cheaper(tau.COARSE - 1) == (None, None)
    assert tau.cheaper(tau.COARSE) == (tau.COARSE_LARGEST, None)
    assert tau.cheaper(tau.MEDIUM) == (tau.COARSE_LARGEST, tau.MEDIUM_OPTIONS)
    assert tau.cheaper(tau.LOOSE) == (tau.COARSE_LARGEST, tau.LOOSE_OPTIONS)


def test_run_goes_at_least_a_share_of_the_target_past_the_proposal():
    proposal = tau.Proposal(estimate=70, error=2, reading=30)
    assert tau.place(proposal, -100, 150, least=25) == 45
    assert tau.place(proposal, -100, 150) == 70 - round(2 * tau.SAFETY)


def _resolved(offset, captured, at_reading, grows=70e-12, readings=40):
    """A run whose master split grows by exp(t / grows) and passes LATE at at_reading, with an output
    that settles 0.5 ns after CLK when it captures."""
    sign = 1 if captured else -1
    values = []
    for j in range(1, readings + 1):
        split = sign * min(2.9, 2.9 * math.exp((j - at_reading) * tau.GRID * 1e-18 / grows))
        values.append((1.5 + split / 2, 1.5 - split / 2))
    return tau.Run(offset, captured, 0.5e-9 if captured else None, values, 3.0, 2_000_000_000)


def test_plan_without_an_estimate():
    assert tau.plan({}, 0, None, VDD, 0.0) == (tau.FIRST_VERDICT, tau.COARSE_LARGEST, tau.LOOSE_OPTIONS)


def test_plan_near_balance_from_the_nearest_run():
    runs = {1000: _resolved(1000, True, 25)}
    verdict, largest, options = tau.plan(runs, 100, 0, VDD, 0.0)
    assert largest is None and options is None
    # resolved at reading 25, ten times nearer: tau ln 10 later, plus MARGIN taus
    expected = 25 * tau.GRID + 70e-12 * 1e18 * (math.log(10) + tau.MARGIN)
    assert expected <= verdict < expected + tau.GRID + 1e6


def test_plan_of_a_run_beyond_the_full_verdict():
    runs = {10**9: _resolved(10**9, True, 39, grows=200e-12)}
    assert tau.plan(runs, 1, 0, VDD, 0.0) == (tau.VERDICT, None, None)


def test_plan_waits_for_the_output_far_from_balance():
    runs = {10**9: _resolved(10**9, True, 2)}
    verdict, largest, options = tau.plan(runs, 9 * 10**8, 0, VDD, 0.0)
    assert verdict == -(-round(tau.OUTPUT_FACTOR * (tau.RAMP // 2 + 500_000_000)) // tau.GRID) * tau.GRID
    assert (largest, options) == (tau.COARSE_LARGEST, tau.LOOSE_OPTIONS)
    assert tau.plan({}, 10**8, None, VDD, 0.0, 10**9)[0] == tau.FIRST_VERDICT


# DELAY RUNS CUT SHORT
def test_short_run_reads_ngspice(monkeypatch, tmp_path):
    _from_log(monkeypatch, (TAU / "short.txt").read_text())
    setting = _setting(tmp_path)
    run = tau.delay_run(setting, SYNC2, ("D", "CLK", "RESET_N", "Q", "VDD", "VSS"), 0, tmp_path / "run",
                        SHORT_VERDICT, None)
    assert run.captured is True and run.delay is not None
    assert len(run.readings) == SHORT_VERDICT // tau.GRID


def test_short_run_still_undecided(monkeypatch, tmp_path):
    text = (TAU / "short.txt").read_text()
    _from_log(monkeypatch, re.sub(r"^out .*$", "out                 =  1.650000e+00", text, flags=re.M))
    run = tau.delay_run(_setting(tmp_path), SYNC2, ("D", "CLK", "RESET_N", "Q", "VDD", "VSS"), 0, tmp_path / "run",
                        SHORT_VERDICT, None)
    assert run.captured is None


@pytest.mark.parametrize("change, error, message", [
    (lambda text: text[:text.index("m30 ")], SpiceError, "not printed by ngspice"),
    (lambda text: text[:len(text) // 2], SpiceError, "not printed by ngspice"),
    (lambda text: re.sub(r"^late_m .*$", "late_m              =  3.2#9e+00", text, flags=re.M), SpiceError,
     "late_m printed as"),
    (lambda text: re.sub(r"^m12 .*$", "m12                 =  nan", text, flags=re.M), SpiceError, "m12 printed as"),
    (lambda text: text + "late_n              =  1.0e-06\n", SpiceError, "late_n printed 2 times"),
])
def test_garbled_or_truncated_short_output(monkeypatch, tmp_path, change, error, message):
    _from_log(monkeypatch, change((TAU / "short.txt").read_text()))
    with pytest.raises(error, match=message):
        tau.delay_run(_setting(tmp_path), SYNC2, ("D", "CLK", "RESET_N", "Q", "VDD", "VSS"), 0, tmp_path / "run",
                      SHORT_VERDICT, None)


def test_full_run_whose_output_and_master_disagree(monkeypatch, tmp_path):
    text = (TAU / "captured.txt").read_text()
    text = re.sub(r"^late_m .*$", "late_m              =  1.000000e-06", text, flags=re.M)
    _from_log(monkeypatch, re.sub(r"^late_n .*$", "late_n              =  3.299000e+00", text, flags=re.M))
    with pytest.raises(BenchError, match="resolved the other way"):
        tau.delay_run(_setting(tmp_path), DFRBP, PORTS, 0, tmp_path / "run")


def test_short_deck_keeps_the_sources(tmp_path):
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path)
    ports = ("D", "CLK", "RESET_N", "Q", "VDD", "VSS")
    full, _ = tau.delay_deck(setting, SYNC2, ports, -60_336_420)
    short, names = tau.delay_deck(setting, SYNC2, ports, -60_336_420, 1_000_000_000, tau.COARSE_LARGEST, 20,
                                  tau.LOOSE_OPTIONS)
    sources = [line for line in full.splitlines() if line.startswith(("v", "x"))]
    assert sources == [line for line in short.splitlines() if line.startswith(("v", "x"))]
    assert ".tran 1e-11 4.050000000e-9 0 1e-11" in short
    assert f".option {tau.LOOSE_OPTIONS}" in short
    assert len(names) == 6 + 2 * 20


# MEASUREMENT OF THE STAGE
def test_final_bracket_ends_run_with_the_samples_solver(latch, tmp_path):
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path / "runs")
    result = tau.measure(setting, SYNC2)
    low, high = result["bracket_as"]
    last = {step["offset_as"]: step for step in result["search"]}
    for end in (low, high):
        deck = next(deck for deck in reversed(latch.decks)
                    if f"vd0 d0 0 pwl(0e-18 0 {tau.seconds(tau.EDGE - end)} 0" in deck)
        assert f".option {tau.OPTIONS}" in deck and ".tran 1e-12 " in deck
    assert any(step["solver"] == "loose" for step in result["search"])
    assert set(last) >= {low, high}


class _Shifted(_Latch):
    """A stage whose balance lies shift attoseconds later in a deck with the coarse step."""

    def __init__(self, shift, **kwargs):
        super().__init__(**kwargs)
        self.shift = shift

    def edge(self, deck):
        if f".tran {tau.COARSE_LARGEST:.9g} " not in deck:
            return super().edge(deck)
        self.balance += self.shift
        try:
            return super().edge(deck)
        finally:
            self.balance -= self.shift


def test_final_end_that_flips_with_the_samples_solver_stops_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", _Shifted(3 * tau.TARGET))
    monkeypatch.setattr(tau, "cheaper", lambda distance: (tau.COARSE_LARGEST, None))
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path / "runs")
    with pytest.raises(BenchError, match="resolve the same way once run with the samples' step"):
        tau.measure(setting, SYNC2)


def test_coarse_ends_run_again_with_the_samples_solver(monkeypatch, tmp_path):
    made = _Shifted(0)
    monkeypatch.setattr(spice, "run", made)
    monkeypatch.setattr(tau, "cheaper", lambda distance: (tau.COARSE_LARGEST, None))
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path / "runs")
    result = tau.measure(setting, SYNC2)
    low, high = result["bracket_as"]
    assert low <= made.balance < high
    for end in (low, high):
        decks = [deck for deck in made.decks if f"vd0 d0 0 pwl(0e-18 0 {tau.seconds(tau.EDGE - end)} 0" in deck]
        assert [".tran 1e-11 " in deck for deck in decks] == [True, False]


# STUDY WINDOW AND MTBF
class _Bent(_Latch):
    """Delays below 1 fs from balance follow a tau of their own."""

    def __init__(self, study_tau, **kwargs):
        super().__init__(**kwargs)
        self.study_tau = study_tau

    def delay(self, delta):
        if delta < 1e-15:
            return super().delay(1e-15) - self.study_tau * math.log(delta / 1e-15)
        return super().delay(delta)


@pytest.mark.parametrize("study_tau", [70e-12, 200e-12])
def test_study_window_from_both_ends(monkeypatch, tmp_path, study_tau):
    monkeypatch.setattr(spice, "run", _Bent(study_tau))
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path / "runs")
    result = tau.measure(setting, SYNC2, study=True)
    study = result["study"]
    assert result["bracket_fs"] < tau.STUDY_TARGET / 1e3 and study["narrowed"]
    low, high = result["bracket_as"]
    assert study["from_low"]["deltas_fs"][0] == pytest.approx(0.1 + (low + high) // 2 / 1e3 - low / 1e3, abs=1e-9)
    assert study["from_high"]["deltas_fs"][0] < 0.1 < study["from_low"]["deltas_fs"][0]
    for name in ("from_low", "from_high"):
        assert study[name]["tau_ps"] == pytest.approx(study_tau * 1e12, rel=0.05)
        assert study[name]["points"] == len(tau.STUDY)
    assert study["runs"] >= len(tau.STUDY) - 1 and study["cpu_s"] == pytest.approx(2.0 * study["runs"])
    assert result["runs"] == 1 + len(result["search"]) - (study["runs"] - (len(tau.STUDY) - 1)) + 14 + 1


def test_mtbf_is_never_set_by_a_study_fit(monkeypatch, tmp_path):
    results = []
    for study_tau in (70e-12, 200e-12):
        monkeypatch.setattr(spice, "run", _Bent(study_tau, grows=68e-12))
        (tmp_path / f"{study_tau:g}").mkdir()
        setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path / f"{study_tau:g}"),
                              tmp_path / f"runs{study_tau:g}")
        results.append(tau.measure(setting, SYNC2, study=True))
    for result in results:
        window = result["windows"]["1_10fs"]
        mtbf = result["mtbf"]
        assert mtbf["tau_ps"] == pytest.approx(result["growth_tau_ps"])
        assert mtbf["tau_ps"] != pytest.approx(result["study"]["from_low"]["tau_ps"], rel=0.01)
        anchored = tau.anchor([delta * 1e-15 for delta in window["deltas_fs"]],
                              [delay * 1e-12 for delay in window["delays_ps"]], result["growth_tau_ps"] * 1e-12)
        assert mtbf["a_ps"] == pytest.approx(anchored.a * 1e12)
        assert mtbf["anchor_points"] == 7
    assert results[0]["study"]["from_low"]["tau_ps"] != pytest.approx(results[1]["study"]["from_low"]["tau_ps"])
    assert results[0]["mtbf"] == results[1]["mtbf"]


def test_anchor_of_the_growth_tau():
    deltas = _seconds(tau.WINDOWS["1_10fs"])
    line = tau.anchor(deltas, _delays(deltas, 70e-12), 70e-12)
    assert line.tau == 70e-12 and line.residual < 1e-18 and line.points == 7
    assert line.a - 70e-12 * math.log(deltas[0]) == pytest.approx(_delays(deltas, 70e-12)[0])
    bent = tau.anchor(deltas, _delays(deltas, 60e-12), 70e-12)
    assert bent.residual > 1e-12


def test_study_that_does_not_narrow_is_recorded(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", _Latch())
    monkeypatch.setattr(tau, "STUDY_TARGET", 1)
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path / "runs")
    result = tau.measure(setting, SYNC2, study=True)
    assert result["study"]["narrowed"] is False
    assert "is not under 0.001 fs" in result["study"]["error"]
    assert result["bracket_fs"] < tau.TARGET / 1e3


# PROCESSES
def test_processes_from_the_affinity(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 3, 5})
    assert tau.processes() == 3
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set())
    assert tau.processes() == 1


def _counting(pause):
    """A stand-in for spice.run on the latch that counts the runs at once; most[0] is the peak."""
    made = _Latch()
    busy, most = [0], [0]
    lock = threading.Lock()

    def run(deck, folder, names, binary="ngspice", optional=()):
        with lock:
            busy[0] += 1
            most[0] = max(most[0], busy[0])
        try:
            time.sleep(pause)
            return made(deck, folder, names, binary, optional)
        finally:
            with lock:
                busy[0] -= 1

    return run, most


def test_affinity_of_one_core_still_runs(monkeypatch, tmp_path):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0})
    run, most = _counting(0.001)
    monkeypatch.setattr(spice, "run", run)
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path / "runs")
    result = tau.measure(setting, SYNC2)
    assert result["windows"]["1_10fs"]["points"] == 7
    assert most[0] == 1


def test_samples_run_together(monkeypatch, tmp_path):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2, 3})
    run, most = _counting(0.02)
    monkeypatch.setattr(spice, "run", run)
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path / "runs")
    tau.measure(setting, SYNC2)
    assert most[0] == 4


def test_moved_tau_of_the_windows():
    assert tau.moved_tau(tau.WINDOWS["1_10fs"], 0.0) == pytest.approx(1.0)
    assert tau.moved_tau(tau.WINDOWS["1_10fs"], 0.03) == pytest.approx(1 - 0.0109, abs=2e-4)
    assert tau.moved_tau(tau.WINDOWS["10_100fs"], 0.03) == pytest.approx(1 - 0.0011, abs=1e-4)
    deltas = [delta * 1e-15 for delta in tau.WINDOWS["1_10fs"]]
    shifted = [70e-12 * -math.log(delta + 0.03e-15) for delta in deltas]
    assert tau.fit_window(deltas, shifted).tau / 70e-12 == pytest.approx(tau.moved_tau(tau.WINDOWS["1_10fs"], 0.03))


def test_report_against_the_bench_before(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", _Latch(grows=68e-12))
    setting = tau.Setting("typ_3p30V_25C", VDD, "* header", _netlist(tmp_path), tmp_path / "runs")
    result = tau.measure(setting, SYNC2, study=True)
    text = tau.report([result], "build/extracted: qu_hv_sync2_1.spice", 0.0)
    assert "### Third window at typ_3p30V_25C, a study" in text
    assert "| 0.1 to 1 fs, delta from the low end |" in text and "| 0.1 to 1 fs, delta from the high end |" in text
    assert "| typ_3p30V_25C | 43 | 672.7 | 15.6 |" in text
    assert "60.95 to " in text and "| change of tau 1 to 10 fs from that move alone |" in text
