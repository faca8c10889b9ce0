import math

import pytest

from quiet_canary.bench import retention, retention_check
from quiet_canary.bench.retention import BenchError

from conftest import CASES

RETENTION = CASES / "retention"
SHARE_STEP = retention_check.FINE[1]
POINTS = round(1 / SHARE_STEP) + 1
STEEP, LINEAR = 20.0, 0.5                    # gain of each inverter at its switching point


def _rows(supply, gain):
    """Both transfer curves of a latch of two equal tanh inverters."""
    rows = []
    for n in range(POINTS):
        share = n * SHARE_STEP
        out = supply / 2 * (1 - math.tanh(gain * (share - 0.5)))
        rows.append((share, out, out))
    return rows


def _write(path, gains):
    """A wrdata file of share, supply, forward and backward columns, one block a supply."""
    lines = []
    for supply, gain in gains.items():
        for share, forward, backward in _rows(supply, gain):
            lines.append(f" {share:.10e}  {supply:.10e}  {forward:.10e}  {backward:.10e} ")
    path.write_text("\n".join(lines) + "\n")
    return path


# CURVE FILES
def test_read_curves(tmp_path):
    groups = retention_check.read_curves(_write(tmp_path / "curves.txt", {0.2: STEEP, 0.1: LINEAR}), SHARE_STEP)
    assert sorted(groups) == [0.1, 0.2]
    assert all(len(rows) == POINTS for rows in groups.values())
    assert groups[0.2][0] == pytest.approx((0.0, 0.2, 0.2), abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no curves in"),
    ("columns.txt", ":2: 3 columns, not 4"),
    ("garbled_curves.txt", ":2: not a row of numbers"),
    ("short.txt", f"3 points at 0.1 V, not {POINTS}"),
])
def test_read_broken_curves(case, message):
    with pytest.raises(BenchError, match=message):
        retention_check.read_curves(RETENTION / case, SHARE_STEP)


def test_read_empty_curves(tmp_path):
    (tmp_path / "curves.txt").write_text("\n")
    with pytest.raises(BenchError, match="holds no rows"):
        retention_check.read_curves(tmp_path / "curves.txt", SHARE_STEP)


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_read_curves_with_nan(tmp_path, word):
    path = _write(tmp_path / "curves.txt", {0.2: STEEP})
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    lines[100] = " ".join(fields[:2] + [word, fields[3]])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="not finite"):
        retention_check.read_curves(path, SHARE_STEP)


# CROSSINGS
@pytest.mark.parametrize("supply", [0.05, 0.3])
@pytest.mark.parametrize("gain, count", [(STEEP, 3), (4.0, 3), (LINEAR, 1), (1.5, 1)])
def test_crossings(supply, gain, count):
    assert retention_check.crossings(_rows(supply, gain), supply) == count


def test_crossings_shares_out_of_order():
    rows = _rows(0.2, STEEP)
    rows[10], rows[11] = rows[11], rows[10]
    with pytest.raises(BenchError, match="shares out of order"):
        retention_check.crossings(rows, 0.2)


# STATIC DRV
def _groups(gains):
    return {supply: _rows(supply, gain) for supply, gain in gains.items()}


def test_static_drv_contiguous_from_top():
    drv, counts = retention_check.static_drv(_groups({0.3: STEEP, 0.2: STEEP, 0.15: STEEP, 0.1: LINEAR,
                                                      0.05: STEEP}))
    assert drv == 0.15
    assert counts[0.1] == 1 and counts[0.15] == 3


def test_static_drv_top_not_bistable():
    with pytest.raises(BenchError, match="not bistable at 0.3 V, the top of the scan"):
        retention_check.static_drv(_groups({0.3: LINEAR, 0.2: STEEP, 0.1: STEEP}))


def test_static_drv_bistable_to_bottom():
    with pytest.raises(BenchError, match="still bistable at 0.1 V, the bottom of the scan"):
        retention_check.static_drv(_groups({0.3: STEEP, 0.2: STEEP, 0.1: STEEP}))


# WORSE HELD VALUE
@pytest.mark.parametrize("drvs, held", [
    ({0: 130.0, 1: 120.0}, 0), ({1: 120.0, 0: 130.0}, 0),
    ({0: 120.0, 1: 130.0}, 1), ({1: 130.0, 0: 120.0}, 1),
    ({0: 125.0, 1: 125.0}, 1),
])
def test_worse(drvs, held):
    assert retention_check.worse(drvs) == held


@pytest.mark.parametrize("drvs", [{1: 120.0}, {0: 120.0}, {0: 120.0, 1: 130.0, 2: 140.0}, {}])
def test_worse_needs_both_held_values(drvs):
    with pytest.raises(BenchError, match="not of 0 and 1"):
        retention_check.worse(drvs)


# COMMAND
@pytest.mark.parametrize("args", [[], ["extracted"], ["signoff", "typ"]])
def test_usage(args, capsys):
    assert retention_check.main(["retention_check", *args]) == 2
    assert "usage" in capsys.readouterr().err


def test_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert retention_check.main(["retention_check", "signoff"]) == 1
    assert "signoff did not set" in capsys.readouterr().err


# DECKS OF THE CHECK
def test_check_runs_one_slot_a_deck(tmp_path, monkeypatch):
    flop = retention.Flop("qu_hv_x_dff", ("D", "CLK", "RESET_N", "Q", "VDD", "VSS"), ("slave", "slave_n"),
                          (("slave", "slave_n"),))
    thresholds = {1: 0.12, 0: 0.11}
    decks = []

    def simulate(setting, slots, folder):
        decks.append([(slot.held, slot.ramp, slot.hold) for slot in slots])
        return [retention.Outcome(slot, True, slot.vhold >= thresholds[slot.held] - 1e-9) for slot in slots]

    monkeypatch.setattr(retention, "simulate", simulate)
    monkeypatch.setattr(retention_check, "static_both", lambda setting, flop: {
        held: (drv, {drv: 3}, 1.0) for held, drv in thresholds.items()})
    monkeypatch.setattr(retention.os, "sched_getaffinity", lambda pid: {0})
    setting = retention.Setting("typ_3p30V_25C", 3.3, "* header", tmp_path / "cells.spice", tmp_path)
    figures, details = retention_check.check(setting, flop)
    assert figures["drv_h1_mv"] == pytest.approx(120.0) and figures["drv_h0_mv"] == pytest.approx(110.0)
    assert figures["disagreement_mv"] == pytest.approx(0.0)
    assert figures["hold_shift_mv"] == figures["ramp_shift_mv"] == pytest.approx(0.0)
    assert all(len(members) == 1 for members in decks)
    assert len(decks) == 12 + retention_check.AROUND_STEPS * 6
    variants = {(ramp, hold) for members in decks for _, ramp, hold in members}
    assert variants == {(ramp, hold) for _, ramp, hold in retention_check.VARIANTS}


def test_check_stops_when_a_deck_fails(tmp_path, monkeypatch):
    flop = retention.Flop("qu_hv_x_dff", ("D", "CLK", "RESET_N", "Q", "VDD", "VSS"), ("slave", "slave_n"),
                          (("slave", "slave_n"),))

    def simulate(setting, slots, folder):
        if slots[0].ramp > retention.RAMP:
            raise BenchError(f"qu_hv_x_dff does not capture 1 at 3.3 V in {folder}")
        return [retention.Outcome(slot, True, slot.vhold >= 0.12) for slot in slots]

    monkeypatch.setattr(retention, "simulate", simulate)
    monkeypatch.setattr(retention_check, "static_both", lambda setting, flop: {
        held: (0.12, {0.12: 3}, 1.0) for held in (1, 0)})
    setting = retention.Setting("typ_3p30V_25C", 3.3, "* header", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(BenchError, match="does not capture 1"):
        retention_check.check(setting, flop)
