import json
import shutil

import pytest

from quiet_canary.char import budget
from quiet_canary.corner import specified

from conftest import CASES

CORNERS = [corner.name for corner in specified()]
KINDS = {"delay": 25.0, "clear": 25.0, "constraint": 9.0, "width": 1.0, "pins": 1.0}
CANARY = 21.0                                # KINDS weighted by budget.CANARY
CPU = {"qu_hv_inv_1": 10.0, "qu_hv_dfrbp_1": sum(KINDS.values()), "qu_hv_rstsync_1": 20.0}
RUN = {"cores": 2, "wall_s": 600.0}


def _kinds(unit=1.0):
    return {kind: {"runs": 1, "instance_ns": 100.0, "cpu_s": cpu * unit} for kind, cpu in KINDS.items()}


def _records(unit):
    records = {}
    for corner in CORNERS:
        for cell, cpu in CPU.items():
            record = {"runs": 10, "instance_ns": 1000.0, "cpu_s": cpu * unit}
            if cell == "qu_hv_dfrbp_1":
                record["kinds"] = _kinds(unit)
            records[(cell, corner)] = record
    return records


def _cpu_minutes(unit):
    per_corner = sum(CPU.values()) + budget.CANARIES * CANARY
    per_corner += sum(factor * CPU[basis] for _, basis, factor, _ in budget.PLANNED)
    return len(CORNERS) * per_corner * unit / 60


def _wall_minutes(unit):
    return _cpu_minutes(unit) / budget.CORES


# CANARY
def test_canary_weighted_sum():
    assert budget.canary({"kinds": _kinds()}) == pytest.approx(CANARY)


@pytest.mark.parametrize("kind", sorted(KINDS))
def test_canary_weighs_every_kind(kind):
    kinds = _kinds()
    kinds[kind]["cpu_s"] += 1.0
    assert budget.canary({"kinds": kinds}) == pytest.approx(CANARY + budget.CANARY[kind])


@pytest.mark.parametrize("kind", sorted(KINDS))
def test_canary_missing_kind(kind):
    kinds = _kinds()
    del kinds[kind]
    with pytest.raises(ValueError, match=f"lacks {kind}"):
        budget.canary({"kinds": kinds})


def test_canary_ignores_other_kinds():
    assert budget.canary({"kinds": {**_kinds(), "crosscheck": {"cpu_s": 50.0}}}) == pytest.approx(CANARY)


# REPORT
def test_report_rows_and_total():
    text = budget.report(_records(1.0), RUN)
    lines = text.splitlines()
    assert "| qu_hv_dfrbp_1 | slow_3p00V_125C | 10 | 1000 | 61.0 | 0.0610 |" in lines
    assert f"The three corners took {3 * sum(CPU.values()) / 60:.1f} CPU minutes in all." in lines
    assert f"| qu_hv_inv_4 | 4 x qu_hv_inv_1 (one arc, four times the devices) | {3 * 40 / 60:.1f} |" in lines
    assert f"or {_wall_minutes(1.0):.1f} minutes on {budget.CORES} cores" in text


@pytest.mark.parametrize("share, over", [(1.001, True), (0.999, False)])
def test_report_against_aim(share, over):
    unit = share * budget.AIM_MIN / _cpu_minutes(1.0)
    text = budget.report(_records(unit), RUN)
    line = next(line for line in text.splitlines() if line.startswith("The whole library needs"))
    assert ("CPU minutes over it." in line) is over
    assert ("CPU minutes are left." in line) is not over
    assert f"The aim is {budget.AIM_MIN} CPU minutes" in line


@pytest.mark.parametrize("share, over", [(1.001, True), (0.999, False)])
def test_report_canaries_against_their_aim(share, over):
    unit = share * budget.CANARY_AIM_MIN / (len(CORNERS) * budget.CANARIES * CANARY / 60)
    text = budget.report(_records(unit), RUN)
    line = next(line for line in text.splitlines() if line.startswith(f"The {budget.CANARIES} canaries take"))
    assert f"{budget.CANARY_AIM_MIN * share:.1f} CPU minutes of it" in line
    assert ("CPU minutes over it." in line) is over
    assert ("CPU minutes are left." in line) is not over


def test_report_canaries_count_the_drawn_ones():
    records = _records(1.0)
    for corner in CORNERS:
        records[("qu_hv_canary_h1_g01", corner)] = {"runs": 5, "instance_ns": 500.0, "cpu_s": 60.0}
    text = budget.report(records, RUN)
    total = 3 * (60.0 + (budget.CANARIES - 1) * 60.0) / 60
    assert f"The {budget.CANARIES} canaries take {total:.1f} CPU minutes of it." in text


@pytest.mark.parametrize("cpu", [(30.0, 60.0), (60.0, 30.0)])
def test_drawn_canaries_give_the_rest_their_mean(cpu):
    records = _records(1.0)
    names = ["qu_hv_canary_h1_g01", "qu_hv_canary_h1_g10"]
    for name, value in zip(names, cpu):
        for corner in CORNERS:
            records[(name, corner)] = {"runs": 5, "instance_ns": 500.0, "cpu_s": value}
    text = budget.report(records, RUN)
    rest = budget.CANARIES - 2
    assert (f"| {rest} canaries not drawn | the mean of qu_hv_canary_h1_g01, qu_hv_canary_h1_g10 "
            f"| {rest * 3 * 45.0 / 60:.1f} |") in text
    per_corner = sum(CPU.values()) + sum(cpu) + rest * 45.0
    per_corner += sum(factor * CPU[basis] for _, basis, factor, _ in budget.PLANNED)
    assert f"or {3 * per_corner / budget.CORES / 60:.1f} minutes on {budget.CORES} cores" in text


def test_measured_cell_is_not_projected_again():
    records = _records(1.0)
    for corner in CORNERS:
        records[("qu_hv_inv_4", corner)] = {"runs": 4, "instance_ns": 400.0, "cpu_s": 7.0}
    text = budget.report(records, RUN)
    assert "4 x qu_hv_inv_1 (one arc, four times the devices)" not in text
    assert "| qu_hv_inv_4 | typ_3p30V_25C | 4 | 400 | 7.0 | 0.0175 |" in text.splitlines()
    per_corner = sum(CPU.values()) + 7.0 + budget.CANARIES * CANARY
    per_corner += sum(factor * CPU[basis] for name, basis, factor, _ in budget.PLANNED if name != "qu_hv_inv_4")
    assert f"or {3 * per_corner / budget.CORES / 60:.1f} minutes on {budget.CORES} cores" in text


@pytest.mark.parametrize("cell", sorted(CPU))
def test_report_missing_corner(cell):
    records = _records(1.0)
    del records[(cell, CORNERS[-1])]
    with pytest.raises(KeyError):
        budget.report(records, RUN)


def test_report_flip_flop_without_kinds():
    records = _records(1.0)
    del records[("qu_hv_dfrbp_1", CORNERS[0])]["kinds"]["width"]
    with pytest.raises(ValueError, match="lacks width"):
        budget.report(records, RUN)


def test_report_cpu_without_instance_ns():
    records = _records(1.0)
    records[("qu_hv_inv_1", CORNERS[0])]["instance_ns"] = 0.0
    with pytest.raises((ValueError, ZeroDivisionError)):
        budget.report(records, RUN)


# LOADING RECORDS
def _fill(out, corners):
    for corner in corners:
        folder = out / "char" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "budget" / "qu_hv_inv_1.json", folder)


def test_load_every_corner(tmp_path):
    _fill(tmp_path, CORNERS)
    records = budget.load(tmp_path)
    assert sorted(records) == sorted(("qu_hv_inv_1", corner) for corner in CORNERS)
    assert records[("qu_hv_inv_1", CORNERS[1])]["cpu_s"] == 3.1


def test_load_empty_folder(tmp_path):
    with pytest.raises(SystemExit, match="no characterisation records"):
        budget.load(tmp_path)


def test_load_corner_without_records(tmp_path):
    _fill(tmp_path, CORNERS[:-1])
    (tmp_path / "char" / CORNERS[-1]).mkdir()
    with pytest.raises(SystemExit, match=CORNERS[-1]):
        budget.load(tmp_path)


def test_load_garbled_record(tmp_path):
    _fill(tmp_path, CORNERS)
    (tmp_path / "char" / CORNERS[0] / "qu_hv_inv_1.json").write_text('{"cell": "qu_hv_inv_1", "rec')
    with pytest.raises(json.JSONDecodeError):
        budget.load(tmp_path)


def test_report_names_the_run():
    text = budget.report(_records(1.0), {"cores": 2, "wall_s": 750.0})
    assert "one run of the characteriser with 2 cores, and as many ngspice processes at a time, " \
           "which took 12.5 minutes." in text


def test_report_each_cell_against_the_flip_flop():
    lines = budget.report(_records(1.0), RUN).splitlines()
    assert f"| qu_hv_rstsync_1 | {3 * 20.0 / 60:.2f} | {20.0 / 61.0:.2f} |" in lines
    assert f"| qu_hv_dfrbp_1 | {3 * 61.0 / 60:.2f} | 1.00 |" in lines


@pytest.mark.parametrize("first, second", [(25.0, 9.0), (9.0, 25.0)])
def test_report_kinds_of_deck_largest_first(first, second):
    records = _records(1.0)
    for corner in CORNERS:
        kinds = records[("qu_hv_dfrbp_1", corner)]["kinds"]
        kinds["delay"]["cpu_s"], kinds["constraint"]["cpu_s"] = first, second
    lines = budget.report(records, RUN).splitlines()
    start = lines.index("| kind | runs | CPU min, 3 corners | share |")
    rows = [line.split(" | ")[0].strip("| ") for line in lines[start + 2:start + 7]]
    assert rows[:2] == (["delay", "clear"] if first > second else ["clear", "constraint"])
    total = 3 * (first + second + 25.0 + 1.0 + 1.0)
    assert f"| clear | 3 | {3 * 25.0 / 60:.1f} | {100 * 75.0 / total:.1f} % |" in lines


def test_load_run(tmp_path):
    (tmp_path / "char").mkdir()
    (tmp_path / "char" / "run.json").write_text('{"cores": 2, "wall_s": 612.5}')
    assert budget.load_run(tmp_path) == {"cores": 2, "wall_s": 612.5}


@pytest.mark.parametrize("text, message", [(None, "no record of the characterisation run"),
                                           ('{"cores": 2}', "lacks cores or wall_s"),
                                           ('{"cores": "2", "wall_s": 1}', "lacks cores or wall_s")])
def test_load_run_missing_or_garbled(tmp_path, text, message):
    (tmp_path / "char").mkdir()
    if text is not None:
        (tmp_path / "char" / "run.json").write_text(text)
    with pytest.raises(SystemExit, match=message):
        budget.load_run(tmp_path)
