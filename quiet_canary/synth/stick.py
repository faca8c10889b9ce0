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


@dataclass(frozen=True)
class Segment:
    net: str
    track: int
    low: int
    high: int


@dataclass
class Stick:
    cell: str
    ports: dict
    fingers: dict
    columns: list
    segments: list = field(default_factory=list)
    channel: list = field(default_factory=list)
    metal2: list = field(default_factory=list)

    def routed(self):
        return {segment.net for segment in self.segments}

    def over(self, net, index):
        """Segments of a net that reach a column."""
        return [s for s in self.segments if s.net == net and s.low <= index <= s.high]

    def gate_nets(self, column):
        """Gate net of each strip of a gate column; two nets in a split column."""
        return {side: self.fingers[name].gate for side in ("p", "n") if (name := getattr(column, side))}

    def splits(self):
        """Split columns as (P gate net, N gate net, column)."""
        found = []
        for index, column in enumerate(self.columns):
            if column.kind == "gate":
                nets = self.gate_nets(column)
                if len(set(nets.values())) == 2:
                    found.append((nets["p"], nets["n"], index))
        return found

    def nets(self):
        """Every net, with the columns where it meets the channel."""
        places = {}
        for index, column in enumerate(self.columns):
            if column.kind == "diff":
                for net in (column.p, column.n):
                    if net:
                        places.setdefault(net, set()).add(index)
            elif column.kind == "gate":
                for net in self.gate_nets(column).values():
                    places.setdefault(net, set()).add(index)
        return places

    def diff_count(self, net):
        return sum((c.p == net) + (c.n == net) for c in self.columns if c.kind == "diff")

    def contacted(self, net):
        """Whether a diffusion net needs contacts; an inner node of a stack does not."""
        if net in self.ports or net in self.routed():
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
    """Column span of each net that needs the channel; pins reach one column further each way."""
    spans, counts = {}, {}
    for column in stick.columns:
        if column.kind == "diff":
            for net in (column.p, column.n):
                counts[net] = counts.get(net, 0) + 1
    last = len(stick.columns) - 1
    for net, places in stick.nets().items():
        if net in SUPPLIES:
            continue
        is_pin = net in stick.ports
        gates = any(stick.columns[i].kind == "gate" for i in places)
        if counts.get(net, 0) < 2 and not is_pin and not gates:
            continue
        low, high = min(places), max(places)
        if is_pin:
            low, high = max(0, low - 1), min(last, high + 1)
        spans[net] = (low, high)
    return spans


def pieces(stick, spans):
    """Channel pieces before tracks. A pin stays whole; any other net is cut at each diffusion
    column that it reaches, so that its pieces may take different tracks (doglegs) joined by the
    strap there. A gate column never joins two pieces."""
    places = stick.nets()
    found = []
    for net in sorted(spans):
        here = sorted(places[net])
        cuts = [i for i in here if stick.columns[i].kind == "diff"]
        if net in stick.ports or len(cuts) < 2:
            found.append((net, here[0], here[-1], spans[net]))
            continue
        ends = [here[0]] + cuts[1:-1] + [here[-1]]
        found += [(net, low, high, (low, high)) for low, high in zip(ends, ends[1:])]
    return found


def straps(stick, spans):
    """Vertical Metal1 from a strip contact to its net's tracks, as (net, column, side)."""
    found = []
    for index, column in enumerate(stick.columns):
        if column.kind == "diff":
            for side in ("p", "n"):
                net = getattr(column, side)
                if net in spans:
                    found.append((net, index, side))
    return found


def above(parts, metal1, apart=()):
    """Vertical constraints between pieces: each piece with the pieces that must lie below it,
    and by how many tracks.

    A P-side strap comes down through every track of its own net's pieces at that column,
    so every other piece over the column lies lower; an N-side strap comes up, so they lie higher.
    Where both straps of a column take Metal2, or a split column holds two gates, the P net's
    pieces there lie the given number of tracks above the N net's."""
    below = {k: {} for k in range(len(parts))}

    def reach(net, index, mine):
        return [k for k, (name, low, high, _) in enumerate(parts) if (name == net) == mine and low <= index <= high]

    for net, index, side in metal1:
        for own in reach(net, index, True):
            for other in reach(net, index, False):
                upper, lower = (own, other) if side == "p" else (other, own)
                below[upper][lower] = max(below[upper].get(lower, 0), 1)
    for upper_net, lower_net, index, gap in apart:
        for upper in reach(upper_net, index, True):
            for lower in reach(lower_net, index, True):
                below[upper][lower] = max(below[upper].get(lower, 0), gap)
    return below


class Stuck(SynthError):
    def __init__(self, message, left):
        super().__init__(message)
        self.left = left


def _fits(part, placed):
    net, _, _, (low, high) = part
    for other_net, _, _, (other_low, other_high) in placed:
        if other_high < low or high < other_low:
            continue
        if other_net == net and (other_high == low or high == other_low):
            continue
        return False
    return True


def left_edge(parts, channel, below=None):
    """Tracks by the left-edge method from the top track down. A piece takes a track only once
    every piece that must lie above it has one high enough. Pieces at the head of the longest
    chain of constraints go first, then by left edge; the result is centred in the channel."""
    if not parts:
        return {}
    below = below or {k: {} for k in range(len(parts))}
    cyclic = _cyclic(below)
    if cyclic:
        nets = sorted({parts[k][0] for k in cyclic})
        raise Stuck(f"channel: nets {', '.join(nets)} must lie above one another in a cycle", cyclic)
    over = {k: {} for k in range(len(parts))}
    for upper, lowers in below.items():
        for lower, gap in lowers.items():
            over[lower][upper] = gap
    memo = {}

    def chain(node):
        if node not in memo:
            memo[node] = 1 + max((gap - 1 + chain(other) for other, gap in below[node].items()), default=0)
        return memo[node]

    tracks = sorted(channel, reverse=True)
    level = {}
    for here in range(len(tracks)):
        placed = []
        for k in sorted(range(len(parts)), key=lambda k: (-chain(k), parts[k][3], parts[k][0], parts[k][1])):
            if k in level or not _fits(parts[k], [parts[j] for j in placed]):
                continue
            if all(upper in level and level[upper] <= here - gap for upper, gap in over[k].items()):
                level[k] = here
                placed.append(k)
    left = sorted({parts[k][0] for k in range(len(parts)) if k not in level})
    if left:
        raise Stuck(f"channel: no track for net{'s' if len(left) > 1 else ''} {', '.join(left)}; "
                    f"{len(channel)} tracks", set(range(len(parts))) - set(level))
    shift = (len(channel) - max(level.values()) - 1 + 1) // 2
    return {k: tracks[here + shift] for k, here in level.items()}


def crowding(order, ports):
    """Channel density of the columns an order gives, before any routing."""
    fingers = {f.name: f for item in order for f in (item.p, item.n) if f}
    return density(channel_spans(Stick("", ports, fingers, columns(order))))


def density(spans):
    """Most spans over one column: the least number of tracks the channel needs."""
    events = sorted([(low, -1) for low, _ in spans.values()] + [(high, 1) for _, high in spans.values()])
    most = here = 0
    for _, change in events:
        here -= change
        most = max(most, here)
    return most


def _cyclic(below):
    """Pieces that lie on a cycle of the vertical constraints."""
    index, low, stack, on_stack, found = {}, {}, [], set(), set()

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for other in sorted(below[node]):
            if other not in index:
                visit(other)
                low[node] = min(low[node], low[other])
            elif other in on_stack:
                low[node] = min(low[node], index[other])
        if low[node] == index[node]:
            group = []
            while True:
                other = stack.pop()
                on_stack.discard(other)
                group.append(other)
                if other == node:
                    break
            if len(group) > 1:
                found.update(group)

    for node in sorted(below):
        if node not in index:
            visit(node)
    return found


def _depth(below):
    """Pieces on the longest chain of vertical constraints, the least number of tracks they need."""
    memo = {}

    def chain(node):
        if node not in memo:
            memo[node] = 1 + max((gap - 1 + chain(other) for other, gap in below[node].items()), default=0)
        return memo[node]

    return max((chain(node) for node in below), default=0)


def _merge(parts, tracks):
    """Segments, with touching pieces of one net on one track joined."""
    segments = sorted((Segment(parts[k][0], tracks[k], parts[k][1], parts[k][2]) for k in tracks),
                      key=lambda s: (s.net, s.track, s.low, s.high))
    merged = []
    for segment in segments:
        last = merged[-1] if merged else None
        if last and (last.net, last.track) == (segment.net, segment.track) and last.high >= segment.low:
            merged[-1] = Segment(last.net, last.track, last.low, max(last.high, segment.high))
        else:
            merged.append(segment)
    return sorted(merged, key=lambda s: (s.low, s.high, s.net, s.track))


def route(stick, spans, metal2=False, split_gap=2):
    """Segments by the constrained left-edge method. While pieces are left without a track, the
    strap column whose move to Metal2 best breaks the constraint cycles, and then best shortens
    the longest chain, is moved. Moves that routing turns out not to need are then undone,
    first column first. The gate contacts of a split column lie split_gap tracks apart."""
    if density(spans) > len(stick.channel):
        raise SynthError(f"{stick.cell}: channel needs {density(spans)} tracks and has {len(stick.channel)}")
    parts = pieces(stick, spans)
    candidates = straps(stick, spans)
    edges = {}
    for strap in candidates:
        below = above(parts, [strap])
        group = edges.setdefault((strap[0], strap[1]), {})
        for upper, lowers in below.items():
            for lower in lowers:
                group[(upper, lower)] = 1
    choices, sides = {}, {}
    for net, index, side in candidates:
        choices.setdefault(index, [frozenset()]).append(frozenset([(net, index)]))
        sides.setdefault(index, {})[side] = net
    for index, found in sides.items():
        if len(found) == 2 and found["p"] != found["n"]:
            choices[index].append(frozenset((net, index) for net in found.values()))
    choices = {index: sorted(set(options), key=lambda o: (len(o), sorted(o))) for index, options in choices.items()}

    def constraints(state):
        lifted = set().union(*state.values())
        below = {k: {} for k in range(len(parts))}
        for group, found in edges.items():
            if group not in lifted:
                for upper, lower in found:
                    below[upper][lower] = max(below[upper].get(lower, 0), 1)
        apart = [(sides[index]["p"], sides[index]["n"], index, 2) for index, option in state.items() if len(option) == 2]
        apart += [(p, n, index, split_gap) for p, n, index in stick.splits()]
        for upper, lowers in above(parts, [], apart).items():
            for lower, gap in lowers.items():
                below[upper][lower] = max(below[upper].get(lower, 0), gap)
        return below

    def cost(state):
        below = constraints(state)
        cyclic = _cyclic(below)
        lifted = sum(len(v) for v in state.values())
        return len(cyclic), 0 if cyclic else _depth(below), sum(len(v) for v in below.values()), lifted

    def attempt(state):
        try:
            return left_edge(parts, stick.channel, constraints(state)), None
        except Stuck as stuck:
            return None, stuck

    state = {index: frozenset() for index in choices}
    for _ in range(3 * len(choices) + 1):
        tracks, stuck = attempt(state)
        if tracks:
            break
        if not metal2:
            raise SynthError(f"{stick.cell}: {stuck}")
        now = cost(state)
        moves = []
        for index, options in choices.items():
            for rank, option in enumerate(options):
                if option != state[index]:
                    moves.append((cost({**state, index: option}), index, rank))
        better = [m for m in moves if m[0][:3] < now[:3]]
        if not better:
            raise SynthError(f"{stick.cell}: {stuck}; no move to Metal2 breaks a constraint")
        _, index, rank = min(better)
        state[index] = choices[index][rank]
    else:
        raise SynthError(f"{stick.cell}: channel not routed after {3 * len(choices) + 1} moves to Metal2")

    # UNDO SPARE MOVES
    for index in sorted(choices):
        for option in choices[index]:
            if len(option) < len(state[index]) and option <= state[index]:
                trial = {**state, index: option}
                found, _ = attempt(trial)
                if found:
                    state, tracks = trial, found
                    break
    lifted = set().union(*state.values())
    return _merge(parts, tracks), [s for s in candidates if (s[0], s[1]) in lifted]


def build(netlist, order, t, directions, metal2=False):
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
    stick.segments, stick.metal2 = route(stick, channel_spans(stick), metal2, split_gap(t))
    return stick


def split_gap(t):
    """Tracks between the two gate contacts of a split column, for Gat.b between their poly."""
    rules = t.rules
    pad = rules["cont_size"] + 2 * rules["poly_enclose_cont"]
    gap = 1
    while gap * t.track_pitch - pad < rules["poly_space"] - 1e-9:
        gap += 1
    return gap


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
    for net, index, side in stick.metal2:
        lines.append(f"metal2 {net} {index} {side}")
    lines.append("")

    # DIAGRAM
    kind_letter = {v: k for k, v in KINDS.items()}
    rows = [["column"] + [kind_letter[c.kind] for c in stick.columns],
            ["p"] + [c.p or EMPTY for c in stick.columns]]
    for track in reversed(stick.channel):
        row = [f"t{track}"] + [EMPTY] * len(stick.columns)
        for segment in stick.segments:
            if segment.track == track:
                for index in range(segment.low, segment.high + 1):
                    row[index + 1] = segment.net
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
    ports, fingers, channel, rows, metal2 = {}, {}, None, {}, []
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
        elif head == "metal2":
            if len(words) != 4 or not words[2].isdigit() or words[3] not in ("p", "n"):
                raise SynthError(f"{where}: bad metal2 line {line!r}")
            metal2.append((words[1], int(words[2]), words[3]))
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

    segments = []
    for head, tokens in rows.items():
        if head.startswith("t") and head[1:].isdigit():
            track = int(head[1:])
            if track not in channel:
                raise SynthError(f"{cell}: {source} row {head} is not a channel track")
            index = 0
            while index < count:
                net = tokens[index]
                if net == EMPTY:
                    index += 1
                    continue
                end = index
                while end + 1 < count and tokens[end + 1] == net:
                    end += 1
                segments.append(Segment(net, track, index, end))
                index = end + 1
    segments.sort(key=lambda s: (s.low, s.high, s.net, s.track))
    for net, index, side in metal2:
        reached = any(s.net == net and s.low <= index <= s.high for s in segments)
        if index >= count or getattr(columns_read[index], side) != net or not reached:
            raise SynthError(f"{cell}: {source} puts {net} on Metal2 in column {index} where it has no strap")
    return Stick(cell, ports, fingers, columns_read, segments, channel, metal2)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SynthError(f"stick {path} not found")
    return parse(path.read_text(encoding="utf-8"), str(path))
