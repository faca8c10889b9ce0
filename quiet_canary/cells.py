from dataclasses import dataclass, field


@dataclass(frozen=True)
class CellSpec:
    name: str
    lef_class: str
    directions: dict = field(default_factory=dict)
    function: dict = field(default_factory=dict)


CELLS = [
    CellSpec("qu_hv_tap", "CORE WELLTAP"),
    CellSpec("qu_hv_inv_1", "CORE", {"A": "input", "Y": "output"}, {"Y": "!A"}),
]
