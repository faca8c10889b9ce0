import sys
import time
from pathlib import Path

from . import lef, tap, template, verilog
from .cells import CELLS
from .rules import PROJECT

GENERATOR = "python -m quiet_canary.library"
DRAWN = {"qu_hv_tap": tap.draw}


def build(out):
    out = Path(out)
    for sub in ("gds", "lef", "verilog"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    t = template.build()
    template.write(t, out)

    times = {}
    for spec in CELLS:
        start = time.process_time()
        canvas = DRAWN[spec.name](t.rules, t)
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
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
