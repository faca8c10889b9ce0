import re
from dataclasses import dataclass, field

from .synth import fill

CANARY_NAME = re.compile(r"qu_hv_canary_(h[01])_g(\d+)$")  # bank and grade


@dataclass(frozen=True)
class FlipFlop:
    """One state element, as a Liberty ff group."""

    name: str
    clocked_on: str
    next_state: str
    clear: str = ""


@dataclass(frozen=True)
class CellSpec:
    name: str
    lef_class: str
    directions: dict = field(default_factory=dict)
    function: dict = field(default_factory=dict)
    flip_flops: tuple = ()
    dont_use: bool = False                   # instantiated by name only
    tables: str = "full"                     # grid of the characteriser
    drive: int = 1                           # table loads in multiples of drive 1


CELLS = [
    CellSpec("qu_hv_tap", "CORE WELLTAP"),
    *(CellSpec(fill.name(sites), "CORE SPACER") for sites in fill.SITES),
    CellSpec("qu_hv_inv_1", "CORE", {"A": "input", "Y": "output"}, {"Y": "!A"}),
    CellSpec("qu_hv_inv_4", "CORE", {"A": "input", "Y": "output"}, {"Y": "!A"}, drive=4),
    CellSpec("qu_hv_buf_2", "CORE", {"A": "input", "Y": "output"}, {"Y": "A"}, drive=2),
    CellSpec("qu_hv_nand2_1", "CORE", {"A": "input", "B": "input", "Y": "output"}, {"Y": "!(A&B)"}),
    CellSpec("qu_hv_nor2_1", "CORE", {"A": "input", "B": "input", "Y": "output"}, {"Y": "!(A|B)"}),
    CellSpec("qu_hv_tiehi", "CORE TIEHIGH", {"Y": "output"}, {"Y": "1"}),
    CellSpec("qu_hv_tielo", "CORE TIELOW", {"Y": "output"}, {"Y": "0"}),
    CellSpec("qu_hv_dfrbp_1", "CORE",
             {"D": "input", "CLK": "input", "RESET_N": "input", "Q": "output", "Q_N": "output"},
             {"Q": "IQ", "Q_N": "!IQ"},
             (FlipFlop("IQ", "CLK", "D", "!RESET_N"),)),
    CellSpec("qu_hv_rstsync_1", "CORE",
             {"CLK": "input", "RESET_N": "input", "Q": "output"},
             {"Q": "IQ2"},
             (FlipFlop("IQ1", "CLK", "1", "!RESET_N"), FlipFlop("IQ2", "CLK", "IQ1", "!RESET_N")),
             dont_use=True, tables="scalar"),
    CellSpec("qu_hv_sync2_1", "CORE",
             {"D": "input", "CLK": "input", "RESET_N": "input", "Q": "output"},
             {"Q": "IQ2"},
             (FlipFlop("IQ1", "CLK", "D", "!RESET_N"), FlipFlop("IQ2", "CLK", "IQ1", "!RESET_N")),
             dont_use=True, tables="scalar"),
    *(CellSpec(f"qu_hv_canary_h1_g{grade:02d}", "CORE",
               {"D": "input", "CLK": "input", "RESET_N": "input", "Q": "output"},
               {"Q": "IQ"},
               (FlipFlop("IQ", "CLK", "D", "!RESET_N"),),
               dont_use=True, tables="reduced")
      for grade in (1, 5, 10)),
]
