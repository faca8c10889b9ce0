import json
import math
import os
import re
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
TABLE = PROJECT / "rules" / "sg13g2_hv.toml"

DECK_OUTPUT = re.compile(r'\.output\(\s*"([^"]+)"\s*,\s*"([^"]*)"\s*\)')
DECK_VALUE = re.compile(r"=\s*([-+]?\d+(?:\.\d+)?)\s*$")


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    key: str | None
    deck: str | None
    cite: str


@dataclass(frozen=True)
class Pitch:
    layer: str
    direction: str
    pitch: float
    offset: float


class RuleTable:
    def __init__(self, kit, kit_root, rules, layers, pitches):
        self.kit = kit
        self.kit_root = kit_root
        self.rules = rules
        self.layers = layers
        self.pitches = pitches
        if "grid" not in rules:
            raise RuleError("rule.grid: missing in the rule table")
        self.grid = rules["grid"].value

    def __getitem__(self, name):
        if name not in self.rules:
            raise RuleError(f"rule {name}: not in the rule table")
        return self.rules[name].value

    def cite(self, name):
        return self.rules[name].cite

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"layer {name}: not in the rule table")
        return self.layers[name]

    def up(self, value):
        """Snap up to the manufacturing grid."""
        return round(math.ceil(round(value / self.grid, 6)) * self.grid, 6)

    def down(self, value):
        return round(math.floor(round(value / self.grid, 6)) * self.grid, 6)


def kit_root(kit, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("kit: PDK_ROOT is not set")
    return Path(root) / kit


def _read(path, key, table):
    if not path.is_file():
        raise RuleError(f"{key}: kit file {path} not found (named in {table})")
    return path.read_text(encoding="utf-8")


def _number(value, key, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"{key}: value {value!r} in {path} is not a number")
    return float(value)


def read_values(path, table):
    text = _read(path, "source.values", table)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise RuleError(f"source.values: {path} is not JSON ({error})") from None
    values = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(values, dict):
        raise RuleError(f"source.values: {path} has no drc_rules object")
    return values


def read_deck(path, table):
    """Rule name to value, from the descriptions of the deck's outputs."""
    text = _read(path, "source.deck", table)
    values = {}
    for name, description in DECK_OUTPUT.findall(text):
        match = DECK_VALUE.search(description)
        value = float(match.group(1)) if match else None
        if name in values and values[name] != value:
            raise RuleError(f"{name}: two values in {path} ({values[name]} and {value})")
        values[name] = value
    return values


def read_layers(path, table):
    text = _read(path, "source.layers", table)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise RuleError(f"source.layers: {path} is not a layer properties file ({error})") from None
    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        match = re.match(r"\s*(\d+)/(\d+)", source or "")
        if name and match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    return layers


def read_pitches(path, table):
    text = _read(path, "source.tech_lef", table)
    pitches = {}
    for name, body in re.findall(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        fields = dict(re.findall(r"^\s*(DIRECTION|PITCH|OFFSET)\s+(\S+)\s*;", body, re.M))
        if "PITCH" in fields:
            pitches[name] = fields
    return pitches


def load(table=TABLE, pdk_root=None):
    table = Path(table)
    if not table.is_file():
        raise RuleError(f"rule table {table} not found")
    try:
        spec = tomllib.loads(table.read_text(encoding="utf-8"))
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"rule table {table}: {error}") from None

    kit = spec.get("kit")
    if not isinstance(kit, str) or not kit:
        raise RuleError(f"kit: missing in {table}")
    root = kit_root(kit, pdk_root)
    sources = spec.get("source", {})
    for key in ("values", "deck", "layers", "tech_lef"):
        if key not in sources:
            raise RuleError(f"source.{key}: missing in {table}")

    values_path = root / sources["values"]
    deck_path = root / sources["deck"]
    values = read_values(values_path, table)
    deck = read_deck(deck_path, table)

    # RULES
    rules = {}
    for name, entry in spec.get("rule", {}).items():
        key, deck_name, cite = entry.get("key"), entry.get("deck"), entry.get("cite")
        if not cite:
            raise RuleError(f"rule.{name}: no citation in {table}")
        if not key and not deck_name:
            raise RuleError(f"rule.{name}: neither key nor deck in {table}")
        found = []
        if key:
            if key not in values:
                raise RuleError(f"{key}: missing in {values_path} (rule.{name} of {table})")
            found.append((_number(values[key], key, values_path), values_path))
        if deck_name:
            if deck_name not in deck:
                raise RuleError(f"{deck_name}: missing in {deck_path} (rule.{name} of {table})")
            if deck[deck_name] is None:
                raise RuleError(f"{deck_name}: value in {deck_path} is not a number")
            found.append((deck[deck_name], deck_path))
        if len(found) == 2 and not math.isclose(found[0][0], found[1][0], abs_tol=1e-9):
            raise RuleError(
                f"rule.{name}: {key} = {found[0][0]} in {values_path} but "
                f"{deck_name} = {found[1][0]} in {deck_path}")
        rules[name] = Rule(name, found[0][0], key, deck_name, cite)

    # LAYERS
    layers_path = root / sources["layers"]
    kit_layers = read_layers(layers_path, table)
    layers = {}
    for name, kit_name in spec.get("layer", {}).items():
        if kit_name not in kit_layers:
            raise RuleError(f"{kit_name}: missing in {layers_path} (layer.{name} of {table})")
        layers[name] = kit_layers[kit_name]

    # PITCHES
    lef_path = root / sources["tech_lef"]
    kit_pitches = read_pitches(lef_path, table)
    pitches = {}
    for name, kit_name in spec.get("pitch", {}).items():
        if kit_name not in kit_pitches:
            raise RuleError(f"{kit_name}: no PITCH in {lef_path} (pitch.{name} of {table})")
        fields = kit_pitches[kit_name]
        try:
            pitch = float(fields["PITCH"])
            offset = float(fields.get("OFFSET", "0"))
        except ValueError:
            raise RuleError(f"{kit_name}: PITCH or OFFSET in {lef_path} is not a number") from None
        pitches[name] = Pitch(kit_name, fields.get("DIRECTION", ""), pitch, offset)

    return RuleTable(kit, root, rules, layers, pitches)
