import sys
import time
from pathlib import Path

from . import lef, netlist, stick, synth, tap, template, verilog
from .cells import CELLS
from .rules import PROJECT

GENERATOR = "python -m quiet_canary.library"
DRAWN = {"qu_hv_tap": tap.draw}


def draw(spec, t, out):
    """Layout of one cell; transistor cells go through their stick file."""
    if spec.name in DRAWN:
        return DRAWN[spec.name](t.rules, t)
    cdl = out / "cdl" / f"{spec.name}.cdl"
    path = out / "sticks" / f"{spec.name}.stick"
    text = stick.write(synth.stick_of(netlist.read(cdl, spec.name), t, spec.directions),
                       f"{GENERATOR} from cdl/{spec.name}.cdl")
    path.write_text(text)
    _, canvas = synth.layout_of(stick.read(path), t)
    return canvas


def build(out, cells=None):
    out = Path(out)
    for sub in ("gds", "lef", "verilog", "sticks"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    t = template.build()
    template.write(t, out)

    times = {}
    for spec in CELLS:
        if cells and spec.name not in cells:
            continue
        start = time.process_time()
        canvas = draw(spec, t, out)
        gds = out / "gds" / f"{spec.name}.gds"
        canvas.write(gds)
        macro = lef.abstract(gds, t.rules, spec.name, spec.lef_class, spec.directions, template.SITE)
        lef.write(out / "lef" / f"{spec.name}.lef", [macro], f"{GENERATOR} from build/gds/{spec.name}.gds")
        (out / "verilog" / f"{spec.name}.v").write_text(verilog.module(spec, GENERATOR))
        times[spec.name] = time.process_time() - start
    return t, times


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else PROJECT / "build"
    _, times = build(out)
    for name, seconds in times.items():
        print(f"{name}: {seconds:.3f} s")
    print(f"whole library: {time.process_time():.3f} s of CPU, imports and template included")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
