import os
import shutil
import sys
from pathlib import Path

from ..rules import PROJECT

LEF_HEADER = ("VERSION", "BUSBITCHARS", "DIVIDERCHAR")
SITE_LEF = "qu_hv_site.lef"


class PlatformError(Exception):
    pass


def merge_lef(paths):
    """One library LEF from the site LEF and the cell LEFs, headers kept once."""
    paths = sorted(Path(p) for p in paths)
    sites = [p for p in paths if p.name == SITE_LEF]
    if not sites:
        raise PlatformError(f"no {SITE_LEF} among the LEF files")
    body, macros = [], set()
    for path in sites + [p for p in paths if p.name != SITE_LEF]:
        if not path.is_file():
            raise PlatformError(f"LEF {path} not found")
        lines = path.read_text().splitlines()
        if not lines or lines[-1].strip() != "END LIBRARY":
            raise PlatformError(f"{path.name}: does not end with END LIBRARY")
        for line in lines[:-1]:
            words = line.split()
            if not words or words[0].startswith("#") or words[0] in LEF_HEADER:
                continue
            if words[0] == "MACRO":
                if words[1] in macros:
                    raise PlatformError(f"{path.name}: macro {words[1]} given twice")
                macros.add(words[1])
            body.append(line)
        body.append("")
    if not macros:
        raise PlatformError("no MACRO in the cell LEF files")
    head = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    return "\n".join(head + body + ["END LIBRARY", ""])


def assemble(out, project=PROJECT, pdk_root=None, flow_home=None):
    """build/platform from platform/, the committed Liberty, the layouts and LEF of the
    last make drawn, the kit's technology LEF and KLayout technology, and the layer RC
    of the flow's ihp-sg13g2 platform."""
    project, out = Path(project), Path(out)
    kit = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    flow = Path(flow_home or os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    platform = out / "platform"
    layouts = sorted((out / "gds").glob("*.gds"))
    if not layouts:
        raise PlatformError(f"no layouts in {out / 'gds'}")
    abstracts = sorted((out / "lef").glob("*.lef"))
    unmatched = {path.stem for path in layouts} ^ {path.stem for path in abstracts if path.name != SITE_LEF}
    if unmatched:
        raise PlatformError(f"layout or LEF missing in {out} for {', '.join(sorted(unmatched))}")
    sources = sorted(path for pattern in ("*.mk", "*.tcl", "*.v") for path in (project / "platform").glob(pattern))
    outside = [("lef", kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"),
               (".", kit / "libs.tech/klayout/tech/sg13g2.lyt"),
               (".", flow / "platforms/ihp-sg13g2/setRC.tcl")]
    for path in [*sources, *(path for _, path in outside)]:
        if not path.is_file():
            raise PlatformError(f"{path} not found")

    for sub in ("lef", "lib", "gds"):
        shutil.rmtree(platform / sub, ignore_errors=True)
        (platform / sub).mkdir(parents=True)
    for path in sources:
        shutil.copy(path, platform / path.name)
    for sub, path in outside:
        shutil.copy(path, platform / sub / path.name)
    # The flow writes its own .lyt in another folder, so the layer map is named by its full path.
    lyt = platform / "sg13g2.lyt"
    layer_map = kit / "libs.tech/klayout/tech/sg13g2.map"
    if "<map-file>sg13g2.map</map-file>" not in lyt.read_text() or not layer_map.is_file():
        raise PlatformError(f"{lyt.name}: no layer map to point at {layer_map}")
    lyt.write_text(lyt.read_text().replace("<map-file>sg13g2.map</map-file>", f"<map-file>{layer_map}</map-file>"))
    (platform / "lef" / "qu_hv.lef").write_text(merge_lef(abstracts))
    for path in sorted((project / "lib").glob("*.lib")):
        shutil.copy(path, platform / "lib" / path.name)
    for path in layouts:
        shutil.copy(path, platform / "gds" / path.name)
    return platform


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else PROJECT / "build"
    try:
        platform = assemble(out)
    except PlatformError as error:
        print(f"platform: {error}", file=sys.stderr)
        return 1
    print(f"platform assembled in {platform}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
