import re
import shutil

import pytest

from quiet_canary.block import platform
from quiet_canary.rules import PROJECT

LEF = sorted((PROJECT / "lef").glob("*.lef"))


def test_merged_lef_holds_every_macro_once():
    text = platform.merge_lef(LEF)
    assert text.count("VERSION 5.7 ;") == 1 and text.count("END LIBRARY") == 1
    assert text.index("SITE qu_hv_site") < text.index("MACRO ")
    for path in LEF:
        if path.name != platform.SITE_LEF:
            assert text.count(f"MACRO {path.stem}\n") == 1


def test_merged_lef_reads_back(tmp_path):
    from quiet_canary.block import report
    (tmp_path / "qu_hv.lef").write_text(platform.merge_lef(LEF))
    assert set(report.lef_sizes(tmp_path)) == set(report.lef_sizes(PROJECT / "lef"))


def test_macro_given_twice(tmp_path):
    copy = tmp_path / "qu_hv_inv_1_copy.lef"
    shutil.copy(PROJECT / "lef" / "qu_hv_inv_1.lef", copy)
    with pytest.raises(platform.PlatformError, match="macro qu_hv_inv_1 given twice"):
        platform.merge_lef([*LEF, copy])


def test_no_site_lef():
    with pytest.raises(platform.PlatformError, match="no qu_hv_site.lef"):
        platform.merge_lef([path for path in LEF if path.name != platform.SITE_LEF])


def test_cut_lef(tmp_path):
    cut = tmp_path / "qu_hv_inv_1.lef"
    cut.write_text((PROJECT / "lef" / "qu_hv_inv_1.lef").read_text().replace("END LIBRARY", ""))
    with pytest.raises(platform.PlatformError, match="does not end with END LIBRARY"):
        platform.merge_lef([PROJECT / "lef" / platform.SITE_LEF, cut])


def test_no_cell_lef():
    with pytest.raises(platform.PlatformError, match="no MACRO"):
        platform.merge_lef([PROJECT / "lef" / platform.SITE_LEF])


def test_assemble_without_layouts(tmp_path):
    with pytest.raises(platform.PlatformError, match="no layouts"):
        platform.assemble(tmp_path)


def drawn(folder, cells):
    (folder / "gds").mkdir()
    (folder / "lef").mkdir()
    shutil.copy(PROJECT / "lef" / platform.SITE_LEF, folder / "lef")
    for cell in cells:
        (folder / "gds" / f"{cell}.gds").write_bytes(b"")
        shutil.copy(PROJECT / "lef" / f"{cell}.lef", folder / "lef")


def test_assemble_without_kit(tmp_path):
    drawn(tmp_path, ["qu_hv_inv_1"])
    with pytest.raises(platform.PlatformError, match="sg13g2_tech.lef not found"):
        platform.assemble(tmp_path, pdk_root=tmp_path / "nokit")


def test_assemble_with_a_layout_and_no_lef(tmp_path):
    drawn(tmp_path, ["qu_hv_inv_1", "qu_hv_buf_2"])
    (tmp_path / "lef" / "qu_hv_buf_2.lef").unlink()
    with pytest.raises(platform.PlatformError, match="missing .* for qu_hv_buf_2$"):
        platform.assemble(tmp_path)


def test_assemble_with_a_lef_and_no_layout(tmp_path):
    drawn(tmp_path, ["qu_hv_inv_1", "qu_hv_tiehi"])
    (tmp_path / "gds" / "qu_hv_tiehi.gds").unlink()
    with pytest.raises(platform.PlatformError, match="missing .* for qu_hv_tiehi$"):
        platform.assemble(tmp_path)


def platform_setting(name):
    for line in (PROJECT / "platform" / "config.mk").read_text().splitlines():
        words = line.split()
        if words[:3] == ["export", name, "="]:
            return words[3:]
    raise AssertionError(f"platform/config.mk does not set {name}")


def lef_pins():
    return {path.stem: set(re.findall(r"^  PIN (\S+)", path.read_text(), re.MULTILINE)) for path in LEF}


@pytest.mark.parametrize("name", ["TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT", "MIN_BUF_CELL_AND_PORTS"])
def test_platform_cells_have_their_pins(name):
    cell, *pins = platform_setting(name)
    assert set(pins) <= lef_pins()[cell]


@pytest.mark.parametrize("name", ["ABC_DRIVER_CELL", "CTS_BUF_LIST"])
def test_platform_cells_are_drawn(name):
    assert set(platform_setting(name)) <= set(lef_pins())
