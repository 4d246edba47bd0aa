import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\\r?\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\n]*")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
""", re.VERBOSE | re.DOTALL)


class LibertyError(Exception):
    pass


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Group:
    kind: str
    names: tuple
    source: str
    line: int
    attributes: list = field(default_factory=list)
    complex_attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def __str__(self):
        names = ", ".join(f'"{name}"' for name in self.names)
        return f"{self.kind} ({names}) at {self.source}:{self.line}"

    def attribute(self, name):
        found = [value for key, value in self.attributes if key == name]
        if not found:
            raise LibertyError(f"{self} has no attribute {name}")
        if len(found) > 1:
            raise LibertyError(f"{self} sets {name} {len(found)} times")
        return found[0]

    def complex_attribute(self, name):
        found = [values for key, values in self.complex_attributes if key == name]
        if len(found) > 1:
            raise LibertyError(f"{self} sets {name} {len(found)} times")
        return found[0] if found else None

    def children(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple


# reading

def tokens(text, source):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind in ("string", "punctuation", "word"):
            found.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected):
        token = self.peek()
        if token is None:
            raise LibertyError(f"{self.source}: text ends where {expected} is expected")
        self.position += 1
        return token

    def fail(self, token, expected):
        raise LibertyError(f"{self.source}:{token.line}: expected {expected}, found {token.text!r}")

    def value(self, expected):
        token = self.take(expected)
        if token.kind == "string":
            return token.text[1:-1]
        if token.kind == "word":
            return token.text
        self.fail(token, expected)

    def punctuation(self, marks, expected):
        token = self.take(expected)
        if token.kind != "punctuation" or token.text not in marks:
            self.fail(token, expected)
        return token.text

    def arguments(self, name):
        values = []
        token = self.peek()
        if token is not None and token.text == ")":
            self.position += 1
            return tuple(values)
        while True:
            values.append(self.value(f"an argument of {name}"))
            if self.punctuation(",)", f"',' or ')' in the arguments of {name}") == ")":
                return tuple(values)

    def statement(self, parent):
        token = self.take("a statement")
        if token.kind != "word":
            self.fail(token, "an attribute or group name")
        name = token.text

        if self.punctuation(":(", f"':' or '(' after {name}") == ":":
            value = self.value(f"the value of {name}")
            self.punctuation(";", f"';' after the value of {name}")
            parent.attributes.append((name, value))
            return

        names = self.arguments(name)
        if self.punctuation(";{", f"';' or '{{' after {name} (...)") == ";":
            parent.complex_attributes.append((name, names))
            return

        group = Group(name, names, self.source, token.line)
        while True:
            following = self.peek()
            if following is None:
                raise LibertyError(f"{group} is not closed")
            if following.text == "}":
                self.position += 1
                break
            self.statement(group)
        parent.groups.append(group)

    def library(self):
        top = Group("file", (), self.source, 1)
        self.statement(top)
        if len(top.groups) != 1 or top.groups[0].kind != "library":
            raise LibertyError(f"{self.source}: the file does not begin with a library group")
        following = self.peek()
        if following is not None:
            raise LibertyError(f"{self.source}:{following.line}: {following.text!r} follows the closing brace of "
                               f"{top.groups[0]}")
        return top.groups[0]


def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read the Liberty file ({error.strerror})") from error
    return Parser(text, str(path)).library()


# lookup

def only(groups, description):
    if not groups:
        raise LibertyError(f"no {description}")
    if len(groups) > 1:
        places = ", ".join(f"{group.source}:{group.line}" for group in groups)
        raise LibertyError(f"{len(groups)} groups match {description} ({places})")
    return groups[0]


def cell_group(library, cell):
    return only(library.children("cell", cell), f'cell "{cell}" in {library}')


def numbers(text, what):
    try:
        values = tuple(float(entry) for entry in text.split(","))
    except ValueError:
        raise LibertyError(f"{what}: cannot read {text!r} as numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{what}: {text!r} holds a value that is not finite")
    return values


def index(library, table, name):
    found = table.complex_attribute(name)
    where = table
    if found is None and table.names:
        templates = library.children("lu_table_template", table.names[0])
        if templates:
            where = only(templates, f'lu_table_template "{table.names[0]}"')
            found = where.complex_attribute(name)
    if found is None:
        raise LibertyError(f"{table} has no {name}, nor has its template")
    if len(found) != 1:
        raise LibertyError(f"{where}: {name} must hold one quoted list")
    values = numbers(found[0], f"{name} of {where}")
    if any(after <= before for before, after in zip(values, values[1:])):
        raise LibertyError(f"{name} of {where} does not increase")
    return values


# an arc without timing_type is combinational, as Liberty defines
def arc_type(arc):
    found = [value for key, value in arc.attributes if key == "timing_type"]
    if len(found) > 1:
        raise LibertyError(f"{arc} sets timing_type {len(found)} times")
    return found[0] if found else "combinational"


def timing_table(library, cell, pin, related_pin, name, timing_type=None):
    output = only(cell_group(library, cell).children("pin", pin), f'pin "{pin}" of cell "{cell}"')
    arcs = [arc for arc in output.children("timing") if related_pin in arc.attribute("related_pin").split()]
    if not arcs:
        raise LibertyError(f"{output} has no timing arc from {related_pin}")
    if timing_type is not None:
        arcs = [arc for arc in arcs if arc_type(arc) == timing_type]
        if not arcs:
            raise LibertyError(f"{output} has no {timing_type} arc from {related_pin}")
    kind = "" if timing_type is None else f"{timing_type} "
    table = only([table for arc in arcs for table in arc.children(name)],
                 f"{name} table in the {kind}arcs from {related_pin} to {output}")

    index_1 = index(library, table, "index_1")
    index_2 = index(library, table, "index_2")
    rows = table.complex_attribute("values")
    if rows is None:
        raise LibertyError(f"{table} has no values")
    if len(rows) != len(index_1):
        raise LibertyError(f"{table} holds {len(rows)} rows of values, index_1 has {len(index_1)} entries")
    values = []
    for number, row in enumerate(rows, start=1):
        entries = numbers(row, f"row {number} of {table}")
        if len(entries) != len(index_2):
            raise LibertyError(f"row {number} of {table} holds {len(entries)} values, "
                               f"index_2 has {len(index_2)} entries")
        values.append(entries)
    return Table(index_1, index_2, tuple(values))


def leakage_power(library, cell, when):
    states = [group for group in cell_group(library, cell).children("leakage_power")
              if any(key == "when" and value == when for key, value in group.attributes)]
    state = only(states, f'leakage_power when "{when}" in cell "{cell}"')
    value = numbers(state.attribute("value"), f"value of {state}")
    if len(value) != 1:
        raise LibertyError(f"{state}: value must be one number")
    return value[0]
