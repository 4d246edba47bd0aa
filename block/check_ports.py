#!/usr/bin/env python3
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# port, bit, master, pin
PORTS = [
    *[("line", bit, "fostr__schmitt_buf_1", "A") for bit in range(8)],
    ("rst_n", None, "fostr__schmitt_inv_1", "A"),
]

# every Fostr instance of block/frontend.v, which the flow must keep
INSTANCES = [
    *[(f"g_line[{bit}].u_line_buf", "fostr__schmitt_buf_1") for bit in range(8)],
    ("u_rst_inv", "fostr__schmitt_inv_1"),
    ("u_rst_buf", "fostr__schmitt_buf_1"),
]

PASS, FAIL, UNJUDGED = 0, 1, 2

TOKEN = re.compile(r"""
    (?P<newline>\n)
  | (?P<space>[ \t\r\f\v]+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}:;,.=])
""", re.VERBOSE | re.DOTALL)

DIRECTIONS = ("input", "output", "inout")

# verilog words that a gate-level netlist from the flow never holds, and that would otherwise read as a master name
RESERVED = frozenset("""
    always and buf bufif0 bufif1 case cmos deassign default defparam disable else end endcase endfunction
    endgenerate endprimitive endspecify endtable endtask event for force forever fork function generate genvar
    highz0 highz1 if initial integer join large localparam macromodule medium module nand negedge nmos nor not
    notif0 notif1 or parameter pmos posedge primitive pull0 pull1 pulldown pullup rcmos real realtime reg release
    repeat rnmos rpmos rtran rtranif0 rtranif1 scalared signed small specify specparam strong0 strong1 supply0
    supply1 table task time tran tranif0 tranif1 tri tri0 tri1 triand trior trireg unsigned vectored wait wand
    weak0 weak1 while wor xnor xor
""".split())
KEYWORDS = RESERVED | {"assign", "endmodule", "wire", *DIRECTIONS}


class NetlistError(Exception):
    def __init__(self, message, line=None):
        super().__init__(message)
        self.line = line


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int
    escaped: bool = False


@dataclass
class Declaration:
    name: str
    bits: range | None
    line: int
    direction: str | None = None
    wire: bool = False


@dataclass
class Pin:
    instance: str
    master: str
    pin: str
    net: tuple


@dataclass
class Netlist:
    header: list = field(default_factory=list)
    declarations: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    instances: dict = field(default_factory=dict)
    aliases: list = field(default_factory=list)
    ties: list = field(default_factory=list)


def identifier(name):
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) and name not in KEYWORDS:
        return name
    return f"\\{name} "


def net_name(net):
    name, bit = net
    return identifier(name) if bit is None else f"{identifier(name)}[{bit}]"


def tokenize(text):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise NetlistError("comment is not closed", line)
            raise NetlistError(f"unexpected character {text[position]!r}", line)
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(Token("name", value[1:], line, escaped=True))
        elif kind not in ("newline", "space", "comment"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    tokens.append(Token("end", "", line))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0
        self.netlist = Netlist()
        self.instances = set()

    @property
    def token(self):
        return self.tokens[self.position]

    def advance(self):
        token = self.token
        if token.kind != "end":
            self.position += 1
        return token

    def keyword(self, word):
        token = self.token
        return token.kind == "name" and not token.escaped and token.text == word

    def fail(self, expected):
        token = self.token
        found = "the end of the file" if token.kind == "end" else repr(token.text)
        raise NetlistError(f"cannot parse: expected {expected}, found {found}", token.line)

    def symbol(self, text):
        if self.token.kind != "symbol" or self.token.text != text:
            self.fail(repr(text))
        return self.advance()

    def at_symbol(self, text):
        return self.token.kind == "symbol" and self.token.text == text

    def name(self, what):
        if self.token.kind != "name" or (not self.token.escaped and self.token.text in KEYWORDS):
            self.fail(what)
        return self.advance().text

    def number(self):
        if self.token.kind != "number":
            self.fail("a number")
        return int(self.advance().text)

    def parse(self):
        if not self.keyword("module"):
            if self.token.kind == "end":
                raise NetlistError("no module")
            self.fail("'module'")
        self.module()
        if self.keyword("module"):
            raise NetlistError("a second module, and the check reads only one", self.token.line)
        if self.token.kind != "end":
            self.fail("the end of the file after 'endmodule'")
        return self.netlist

    def module(self):
        self.advance()
        self.name("a module name")
        self.symbol("(")
        if not self.at_symbol(")"):
            while True:
                token = self.token
                self.netlist.header.append((self.name("a port name"), token.line))
                if not self.at_symbol(","):
                    break
                self.advance()
        self.symbol(")")
        self.symbol(";")

        while not self.keyword("endmodule"):
            if self.token.kind == "end":
                raise NetlistError("module is not closed by 'endmodule'", self.token.line)
            if any(self.keyword(word) for word in (*DIRECTIONS, "wire")):
                self.declaration()
            elif self.keyword("assign"):
                self.assignment()
            else:
                self.instance()
        self.advance()
        self.check_header()

    def declaration(self):
        start = self.advance()
        bits = None
        if self.at_symbol("["):
            self.advance()
            msb = self.number()
            self.symbol(":")
            lsb = self.number()
            self.symbol("]")
            bits = range(min(msb, lsb), max(msb, lsb) + 1)
        while True:
            token = self.token
            self.declare(self.name("a net name"), bits, start.text, token.line)
            if not self.at_symbol(","):
                break
            self.advance()
        self.symbol(";")

    def declare(self, name, bits, kind, line):
        declarations = self.netlist.declarations
        known = declarations.get(name)
        if known is None:
            known = declarations[name] = Declaration(name, bits, line)
        elif known.bits != bits:
            raise NetlistError(f"{identifier(name)} is declared again with another width (first on line {known.line})",
                               line)
        if kind == "wire":
            if known.wire:
                raise NetlistError(f"wire {identifier(name)} is declared twice", line)
            known.wire = True
        else:
            if known.direction is not None:
                raise NetlistError(f"port {identifier(name)} is declared twice", line)
            known.direction = kind

    def reference(self):
        token = self.token
        name = self.name("a net name")
        bit = None
        if self.at_symbol("["):
            self.advance()
            bit = self.number()
            if self.at_symbol(":"):
                raise NetlistError(f"part select of {identifier(name)} is not supported", token.line)
            self.symbol("]")
        return self.resolve(name, bit, token.line)

    def resolve(self, name, bit, line):
        declaration = self.netlist.declarations.get(name)
        if declaration is None:
            raise NetlistError(f"net {identifier(name)} is not declared", line)
        if bit is None and declaration.bits is not None:
            raise NetlistError(f"bus {identifier(name)} is connected whole, not bit by bit", line)
        if bit is not None and declaration.bits is None:
            raise NetlistError(f"{identifier(name)} is a scalar, so it has no bit {bit}", line)
        if bit is not None and bit not in declaration.bits:
            raise NetlistError(f"bit {bit} is outside {identifier(name)}", line)
        return (name, bit)

    def assignment(self):
        self.advance()
        target = self.reference()
        self.symbol("=")
        if self.token.kind == "constant":
            self.netlist.ties.append((target, self.advance().text))
        else:
            self.netlist.aliases.append((target, self.reference()))
        self.symbol(";")

    def instance(self):
        start = self.token
        master = self.name("a declaration, an assign or a cell instance")
        instance = self.name("an instance name")
        if instance in self.instances:
            raise NetlistError(f"instance {identifier(instance)} appears twice", start.line)
        self.instances.add(instance)
        self.netlist.instances[instance] = master
        self.symbol("(")
        pins = set()
        if not self.at_symbol(")"):
            while True:
                self.connection(master, instance, pins)
                if not self.at_symbol(","):
                    break
                self.advance()
        self.symbol(")")
        self.symbol(";")

    def connection(self, master, instance, pins):
        if not self.at_symbol("."):
            raise NetlistError(f"positional connection on {identifier(instance)}, where only .PIN(net) is read",
                               self.token.line)
        self.advance()
        token = self.token
        pin = self.name("a pin name")
        if pin in pins:
            raise NetlistError(f"pin {pin} of {identifier(instance)} is connected twice", token.line)
        pins.add(pin)
        self.symbol("(")
        if self.at_symbol("{"):
            raise NetlistError(f"concatenation on pin {pin} of {identifier(instance)} is not supported",
                               self.token.line)
        if self.token.kind == "constant":
            self.advance()
        elif not self.at_symbol(")"):
            net = self.reference()
            self.netlist.pins.append(Pin(instance, master, pin, net))
        self.symbol(")")

    def check_header(self):
        listed = set()
        for name, line in self.netlist.header:
            if name in listed:
                raise NetlistError(f"port {identifier(name)} is listed twice in the module header", line)
            listed.add(name)
            declaration = self.netlist.declarations.get(name)
            if declaration is None or declaration.direction is None:
                raise NetlistError(f"port {identifier(name)} has no input, output or inout declaration", line)
        for declaration in self.netlist.declarations.values():
            if declaration.direction is not None and declaration.name not in listed:
                raise NetlistError(f"{declaration.direction} {identifier(declaration.name)} is not in the module "
                                   "header", declaration.line)


class Groups:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def missing_ports(netlist):
    missing = []
    for name, bit, _, _ in PORTS:
        declaration = netlist.declarations.get(name)
        port = net_name((name, bit))
        if declaration is None or declaration.direction is None:
            missing.append(f"{port} is not a port")
        elif declaration.direction != "input":
            missing.append(f"{port} is an {declaration.direction}, not an input")
        elif bit is None and declaration.bits is not None:
            missing.append(f"{port} is a bus, not a scalar")
        elif bit is not None and (declaration.bits is None or bit not in declaration.bits):
            missing.append(f"{port} is not a bit of the input {identifier(name)}")
    return missing


def describe(pin):
    return f"{identifier(pin.instance)} {pin.master} {pin.pin}"


def judge(netlist):
    groups = Groups()
    for first, second in netlist.aliases:
        groups.join(first, second)
    nets = {net for pair in netlist.aliases for net in pair}
    nets.update(pin.net for pin in netlist.pins)
    nets.update(net for net, _ in netlist.ties)
    nets.update((name, bit) for name, bit, _, _ in PORTS)
    members = {}
    for net in nets:
        members.setdefault(groups.find(net), []).append(net)

    lines = []
    passed = True
    for name, bit, master, pin_name in PORTS:
        port = (name, bit)
        root = groups.find(port)
        others = [net for net in members[root] if net != port]
        aliases = sorted(net_name(net) for net in others if netlist.declarations[net[0]].direction is None)
        shorted = sorted(net_name(net) for net in others if netlist.declarations[net[0]].direction is not None)
        loads = [pin for pin in netlist.pins if groups.find(pin.net) == root]
        ties = [constant for net, constant in netlist.ties if groups.find(net) == root]

        problems = []
        if not loads:
            problems.append("no load")
        elif len(loads) > 1:
            problems.append(f"{len(loads)} loads: " + ", ".join(describe(load) for load in loads))
        elif (loads[0].master, loads[0].pin) != (master, pin_name):
            problems.append(describe(loads[0]))
        if shorted:
            problems.append("shorted to port " + ", ".join(shorted))
        if ties:
            problems.append("tied to " + ", ".join(ties))

        through = f" through {', '.join(aliases)}" if aliases else ""
        if problems:
            passed = False
            lines.append(f"{net_name(port):<8} FAIL  {'; '.join(problems)}{through}, "
                         f"expected one load {master} {pin_name}")
        else:
            lines.append(f"{net_name(port):<8} pass  {describe(loads[0])}{through}")
    return passed, lines


def judge_instances(netlist):
    lines = []
    passed = True
    for name, master in INSTANCES:
        found = netlist.instances.get(name)
        if found == master:
            lines.append(f"instance {identifier(name)} pass  {master}")
            continue
        passed = False
        problem = "missing" if found is None else found
        lines.append(f"instance {identifier(name)} FAIL  {problem}, expected {master}")
    return passed, lines


def read(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read the netlist: {error}") from error
    return Parser(tokenize(text)).parse()


def main(arguments):
    if len(arguments) != 1:
        print("usage: check_ports.py NETLIST.v", file=sys.stderr)
        return UNJUDGED
    path = arguments[0]

    try:
        netlist = read(path)
    except NetlistError as error:
        where = f"{path}:{error.line}" if error.line is not None else path
        print(f"check_ports: {where}: {error}", file=sys.stderr)
        return UNJUDGED

    missing = missing_ports(netlist)
    if missing:
        for problem in missing:
            print(f"check_ports: {path}: {problem}", file=sys.stderr)
        return UNJUDGED

    ports_passed, port_lines = judge(netlist)
    instances_passed, instance_lines = judge_instances(netlist)
    print("\n".join(port_lines + instance_lines))
    return PASS if ports_passed and instances_passed else FAIL


if __name__ == "__main__":
    # a crash must not read as a port failure, so it exits as an unjudged netlist
    try:
        status = main(sys.argv[1:])
    except Exception as error:
        print(f"check_ports: internal error: {error!r}", file=sys.stderr)
        status = UNJUDGED
    sys.exit(status)
