import tomllib
from dataclasses import dataclass

from .rules import PROJECT

LIMITS = PROJECT / "signoff" / "qu_hv.limits.toml"


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def specified(path=LIMITS):
    """The locked corners of the specification."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    try:
        return [Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]))
                for row in table["corner"]]
    except KeyError as error:
        raise CornerError(f"{path}: a corner lacks {error}") from None
