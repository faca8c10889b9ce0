import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

TOKEN = re.compile(r'''
    (?P<space>[ \t\r\f]+|\\[ \t\r]*\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<word>(?:[^\s(){}:;,"\\/\[]|/(?!\*)|\[[^\]\n]*\])+)
  | (?P<mark>[(){}:;,])
''', re.VERBOSE | re.DOTALL)


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)  # name to a list of argument lists, one per occurrence
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == [name])]

    def numbers(self, name):
        """Rows of the first complex attribute name (values, index_1), as finite floats."""
        if name not in self.complex:
            raise ValueError(f"{self.kind} at line {self.line} has no {name}")
        rows = []
        for text in self.complex[name][0]:
            row = []
            for item in text.split(","):
                try:
                    value = float(item)
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise ValueError(f"{self.kind} at line {self.line}: {item.strip()!r} in {name} is not a number")
                row.append(value)
            rows.append(row)
        return rows


class Token(NamedTuple):
    line: int
    kind: str
    value: str
    fresh: bool  # first token of a line; a backslash continuation does not start one


def _tokens(text, source):
    tokens, line, at, fresh = [], 1, 0, True
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            what = {'"': "unterminated string", "/": "unterminated comment"}.get(text[at], f"stray {text[at]!r}")
            raise ValueError(f"{source} line {line}: {what}")
        kind, value = match.lastgroup, match.group()
        if kind == "string":
            tokens.append(Token(line, "word", value[1:-1].replace("\\\n", ""), fresh))
        elif kind in ("word", "mark"):
            tokens.append(Token(line, kind, value, fresh))
        if kind != "space":
            fresh = kind in ("newline", "comment") and (fresh or "\n" in value)
        line += value.count("\n")
        at = match.end()
    tokens.append(Token(line - text.endswith("\n"), "end", "", True))
    return tokens


def parse(text, source="liberty"):
    tokens = _tokens(text, source)
    root = Group("", [], 0)
    stack = [root]
    at = 0

    def fail(line, message):
        raise ValueError(f"{source} line {line}: {message}")

    def mark(value):
        return tokens[at].kind == "mark" and tokens[at].value == value

    def take(line, value):
        nonlocal at
        if not mark(value):
            fail(tokens[at].line, f"expected {value!r} after line {line}, found {tokens[at].value or 'end of file'!r}")
        at += 1

    while tokens[at].kind != "end":
        line, kind, name, _ = tokens[at]
        if mark("}"):
            if len(stack) == 1:
                fail(line, "'}' closes no group")
            stack.pop()
            at += 1
            continue
        if kind != "word":
            fail(line, f"expected a name, found {name!r}")
        at += 1

        # SIMPLE ATTRIBUTE
        if mark(":"):
            at += 1
            words = []
            while tokens[at].kind == "word" and not tokens[at].fresh:
                words.append(tokens[at].value)
                at += 1
            if not words:
                fail(line, f"attribute {name} has no value")

            # Vendor files often drop the semicolon at the end of a line, and Liberty compilers accept that
            if mark(";") or not tokens[at].fresh or tokens[at].kind == "end":
                take(line, ";")
            stack[-1].attributes[name] = " ".join(words)
            continue

        # GROUP OR COMPLEX ATTRIBUTE
        take(line, "(")
        args = []
        while not mark(")"):
            if tokens[at].kind == "word":
                args.append(tokens[at].value)
            elif not mark(","):
                fail(tokens[at].line, f"unexpected {tokens[at].value or 'end of file'!r} in the arguments of {name}")
            at += 1
        at += 1
        if mark("{"):
            at += 1
            group = Group(name, args, line)
            stack[-1].groups.append(group)
            stack.append(group)
        else:
            take(line, ";")
            stack[-1].complex.setdefault(name, []).append(args)

    if len(stack) > 1:
        group = stack[-1]
        fail(tokens[at].line, f"end of file inside {group.kind} ({', '.join(group.args)}), opened at line {group.line}")
    if len(root.groups) != 1 or root.attributes or root.complex:
        fail(1, "expected exactly one top-level group")
    return root.groups[0]


def read(path):
    path = Path(path)
    return parse(path.read_text(encoding="utf-8"), str(path))
