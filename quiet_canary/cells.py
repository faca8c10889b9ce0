from dataclasses import dataclass, field


@dataclass(frozen=True)
class CellSpec:
    name: str
    lef_class: str
    directions: dict = field(default_factory=dict)


CELLS = [
    CellSpec("qu_hv_tap", "CORE WELLTAP"),
]
