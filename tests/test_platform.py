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


def test_assemble_without_kit(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "qu_hv_inv_1.gds").write_bytes(b"")
    with pytest.raises(platform.PlatformError, match="sg13g2_tech.lef not found"):
        platform.assemble(tmp_path, pdk_root=tmp_path / "nokit")
