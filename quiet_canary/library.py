import sys
import time
from functools import partial
from pathlib import Path

from . import template
from .cells import CELLS
from .rules import PROJECT, load
from .synth import fill, netlist, stick, synthesise, tap
from .views import lef

GENERATOR = "python -m quiet_canary.library"
DRAWN = {tap.NAME: tap.draw, **{fill.name(sites): partial(fill.draw, sites=sites) for sites in fill.SITES}}


def draw(spec, t, out):
    """Layout of one cell; transistor cells go through their stick file."""
    if spec.name in DRAWN:
        return DRAWN[spec.name](t.rules, t)
    cdl = out / "cdl" / f"{spec.name}.cdl"
    path = out / "sticks" / f"{spec.name}.stick"
    text = stick.write(synthesise.stick_of(netlist.read(cdl, spec.name), t, spec.directions),
                       f"{GENERATOR} from cdl/{spec.name}.cdl")
    path.write_text(text)
    _, canvas = synthesise.layout_of(stick.read(path), t)
    return canvas


def build(out, cells=None, channel_tracks=None):
    """Every view of the library. Another channel-track count gives a trial row, and then a
    cell that does not route is reported in place of stopping the build."""
    out = Path(out)
    for sub in ("gds", "lef", "sticks"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    if channel_tracks is None:
        t = template.build()
    else:
        t = template.compute(load(), dict(template.load_inputs(), channel_tracks=channel_tracks))
    template.write(t, out)

    times, failures = {}, {}
    for spec in CELLS:
        if cells and spec.name not in cells:
            continue
        start = time.process_time()
        try:
            canvas = draw(spec, t, out)
        except netlist.SynthError as error:
            if channel_tracks is None:
                raise
            failures[spec.name] = str(error)
            continue
        gds = out / "gds" / f"{spec.name}.gds"
        canvas.write(gds)
        ports = netlist.read(out / "cdl" / f"{spec.name}.cdl", spec.name).ports
        macro = lef.abstract(gds, t.rules, spec.name, spec.lef_class, spec.directions, template.SITE, ports)
        lef.write(out / "lef" / f"{spec.name}.lef", [macro], f"{GENERATOR} from build/gds/{spec.name}.gds")
        times[spec.name] = time.process_time() - start
    return t, times, failures


def main(argv):
    args = argv[1:]
    channel_tracks = None
    if "--channel-tracks" in args:
        at = args.index("--channel-tracks")
        channel_tracks = int(args[at + 1])
        del args[at:at + 2]
    out = Path(args[0]) if args else PROJECT / "build"
    t, times, failures = build(out, channel_tracks=channel_tracks)
    if channel_tracks is not None:
        print(f"trial row of {t.tracks} tracks, channel tracks {t.channel[0]} to {t.channel[-1]}")
    for name, seconds in times.items():
        print(f"{name}: {seconds:.3f} s")
    for name, error in failures.items():
        print(f"{name}: failed: {error}")
    print(f"whole library: {time.process_time():.3f} s of CPU, imports and template included")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
