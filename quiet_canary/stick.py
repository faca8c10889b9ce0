from dataclasses import dataclass, field
from pathlib import Path

from .netlist import SynthError
from .strips import Finger, joins

SUPPLIES = ("VDD", "VSS")
DIRECTIONS = ("input", "output", "power", "ground")
KINDS = {"d": "diff", "g": "gate", "b": "break"}
EMPTY = "."


@dataclass
class Column:
    kind: str
    p: str | None = None
    n: str | None = None


@dataclass
class Stick:
    cell: str
    ports: dict
    fingers: dict
    columns: list
    tracks: dict = field(default_factory=dict)
    channel: list = field(default_factory=list)

    def gate_net(self, column):
        finger = self.fingers[column.p or column.n]
        return finger.gate

    def nets(self):
        """Every net, with the columns where it meets the channel."""
        places = {}
        for index, column in enumerate(self.columns):
            if column.kind == "diff":
                for net in (column.p, column.n):
                    if net:
                        places.setdefault(net, set()).add(index)
            elif column.kind == "gate":
                places.setdefault(self.gate_net(column), set()).add(index)
        return places

    def diff_count(self, net):
        return sum((c.p == net) + (c.n == net) for c in self.columns if c.kind == "diff")

    def contacted(self, net):
        """Whether a diffusion net needs contacts; an inner node of a stack does not."""
        if net in self.ports or net in self.tracks:
            return True
        gates = {f.gate for f in self.fingers.values()}
        return net in gates or self.diff_count(net) > 1


# COLUMNS FROM AN ORDER
def columns(order):
    result = []
    for index, item in enumerate(order):
        if index == 0:
            result.append(Column("diff", item.p and item.p.left, item.n and item.n.left))
        else:
            before = order[index - 1]
            if joins(before.p, item.p) and joins(before.n, item.n):
                result.append(Column("diff", (before.p and before.p.right) or (item.p and item.p.left),
                                     (before.n and before.n.right) or (item.n and item.n.left)))
            else:
                result.append(Column("diff", before.p and before.p.right, before.n and before.n.right))
                result.append(Column("break"))
                result.append(Column("diff", item.p and item.p.left, item.n and item.n.left))
        result.append(Column("gate", item.p and item.p.name, item.n and item.n.name))
    last = order[-1]
    result.append(Column("diff", last.p and last.p.right, last.n and last.n.right))
    return result


# CHANNEL
def channel_spans(stick):
    """Column span of each net that needs a track; pins reach one column further each way."""
    spans = {}
    last = len(stick.columns) - 1
    for net, places in stick.nets().items():
        if net in SUPPLIES:
            continue
        is_pin = net in stick.ports
        gates = any(stick.columns[i].kind == "gate" for i in places)
        if len(places) < 2 and not is_pin and not gates:
            continue
        low, high = min(places), max(places)
        if is_pin:
            low, high = max(0, low - 1), min(last, high + 1)
        spans[net] = (low, high)
    return spans


def left_edge(spans, channel):
    """Tracks by the left-edge method, filled from the middle of the channel outwards."""
    middle = (len(channel) - 1) / 2
    tracks = sorted(channel, key=lambda k: (abs(channel.index(k) - middle), k))
    ends = {}
    result = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[1][1], item[0])):
        for track in tracks:
            if ends.get(track, -1) < low:
                ends[track] = high
                result[net] = track
                break
        else:
            raise SynthError(f"channel: no free track for net {net}; {len(channel)} tracks are full")
    return result


def build(netlist, order, t, directions):
    fingers = {}
    for item in order:
        for finger in (item.p, item.n):
            if finger:
                fingers[finger.name] = finger
    ports = {}
    for port in netlist.ports:
        if port in SUPPLIES:
            ports[port] = "power" if port == "VDD" else "ground"
        elif port in directions:
            ports[port] = directions[port]
        else:
            raise SynthError(f"{netlist.name}: port {port} has no direction")
    stick = Stick(netlist.name, ports, fingers, columns(order), channel=list(t.channel))
    stick.tracks = left_edge(channel_spans(stick), stick.channel)
    return stick


# DRIVERS
def check_drivers(stick):
    """Every net reaches a diffusion or an input pin."""
    driven = {net for c in stick.columns if c.kind == "diff" for net in (c.p, c.n) if net}
    driven |= {port for port, direction in stick.ports.items() if direction != "output"}
    for name, finger in sorted(stick.fingers.items()):
        if finger.gate not in driven:
            raise SynthError(f"{stick.cell}: device {finger.device}: gate net {finger.gate} has no driver in the stick")
    for port, direction in stick.ports.items():
        if direction == "output" and port not in driven:
            raise SynthError(f"{stick.cell}: output {port} has no driver in the stick")
    return stick


# TEXT
def _number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def write(stick, generator):
    lines = [f"# Generated by {generator}", f"cell {stick.cell}"]
    for port, direction in stick.ports.items():
        lines.append(f"port {port} {direction}")
    for name, f in stick.fingers.items():
        lines.append(f"finger {name} {f.kind} device={f.device} left={f.left} gate={f.gate} right={f.right} "
                     f"w={_number(f.width)} l={_number(f.length)}")
    lines.append(f"channel {' '.join(str(k) for k in stick.channel)}")
    lines.append("")

    # DIAGRAM
    kind_letter = {v: k for k, v in KINDS.items()}
    spans = {}
    for net, places in stick.nets().items():
        if net in stick.tracks:
            spans[net] = (min(places), max(places))
    rows = [["column"] + [kind_letter[c.kind] for c in stick.columns],
            ["p"] + [c.p or EMPTY for c in stick.columns]]
    for track in reversed(stick.channel):
        row = [f"t{track}"]
        for index in range(len(stick.columns)):
            here = [net for net, k in stick.tracks.items() if k == track and spans[net][0] <= index <= spans[net][1]]
            row.append(here[0] if here else EMPTY)
        rows.append(row)
    rows.append(["n"] + [c.n or EMPTY for c in stick.columns])
    widths = [max(len(row[i]) for row in rows) + 2 for i in range(len(rows[0]))]
    for row in rows:
        lines.append("".join(token.ljust(widths[i]) for i, token in enumerate(row)).rstrip())
    return "\n".join(lines) + "\n"


def _fields(words, where):
    values = {}
    for word in words:
        key, sep, value = word.partition("=")
        if not sep:
            raise SynthError(f"{where}: {word!r} is not key=value")
        values[key] = value
    return values


def parse(text, source="stick"):
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or not lines[0].startswith("cell "):
        raise SynthError(f"{source}: no cell line")
    cell = lines[0].split()[1]
    ports, fingers, channel, rows = {}, {}, None, {}
    for line in lines[1:]:
        words = line.split()
        head = words[0]
        where = f"{cell}: {source}"
        if head == "port":
            if len(words) != 3 or words[2] not in DIRECTIONS:
                raise SynthError(f"{where}: bad port line {line!r}")
            ports[words[1]] = words[2]
        elif head == "finger":
            if len(words) < 3:
                raise SynthError(f"{where}: bad finger line {line!r}")
            values = _fields(words[3:], f"{where}: finger {words[1]}")
            try:
                fingers[words[1]] = Finger(words[1], values["device"], words[2], values["left"], values["gate"],
                                           values["right"], float(values["w"]), float(values["l"]))
            except (KeyError, ValueError) as error:
                raise SynthError(f"{cell}: device {words[1]}: bad finger line in {source} ({error})") from None
        elif head == "channel":
            if not all(word.isdigit() for word in words[1:]):
                raise SynthError(f"{where}: bad channel line {line!r}")
            channel = [int(word) for word in words[1:]]
        elif head in ("column", "p", "n") or (head.startswith("t") and head[1:].isdigit()):
            rows[head] = words[1:]
        else:
            raise SynthError(f"{where}: unknown line {line!r}")
    if channel is None or "column" not in rows or "p" not in rows or "n" not in rows:
        raise SynthError(f"{cell}: {source} lacks its channel, column, p or n line")

    count = len(rows["column"])
    for head, tokens in rows.items():
        if len(tokens) != count:
            raise SynthError(f"{cell}: {source} row {head} has {len(tokens)} columns, not {count}")
    columns_read = []
    for index, letter in enumerate(rows["column"]):
        if letter not in KINDS:
            raise SynthError(f"{cell}: {source} column {index} has unknown kind {letter!r}")
        p, n = (None if rows[s][index] == EMPTY else rows[s][index] for s in ("p", "n"))
        column = Column(KINDS[letter], p, n)
        if column.kind == "gate":
            for name in (p, n):
                if name and name not in fingers:
                    raise SynthError(f"{cell}: device {name} in column {index} has no finger line")
            if not (p or n):
                raise SynthError(f"{cell}: gate column {index} holds no device")
        columns_read.append(column)

    tracks = {}
    for head, tokens in rows.items():
        if head.startswith("t") and head[1:].isdigit():
            track = int(head[1:])
            if track not in channel:
                raise SynthError(f"{cell}: {source} row {head} is not a channel track")
            for token in tokens:
                if token != EMPTY:
                    if tracks.setdefault(token, track) != track:
                        raise SynthError(f"{cell}: net {token} lies on two tracks in {source}")
    return Stick(cell, ports, fingers, columns_read, tracks, channel)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SynthError(f"stick {path} not found")
    return parse(path.read_text(encoding="utf-8"), str(path))
