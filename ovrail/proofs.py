"""Rail function proofs"""

import argparse
import re
import sys
import unicodedata
from dataclasses import dataclass, field
from pathlib import Path

import z3
from z3 import z3util

ROOT = Path(__file__).resolve().parent.parent

PROVED = "proved"
FAILED = "FAILED"
UNDECIDED = "UNDECIDED"
NOTHING = "no rail function to prove"

PROPERTIES = ("monotonic", "complementary", "complete")
BUDGET = 50_000_000

# Only the power pin macro is known, and it is taken as undefined, as in a logic simulation
POWER_MACRO = "USE_POWER_PINS"

_TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f\v]+)
  | (?P<newline>\n)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<directive>`[A-Za-z_]\w*)
  | (?P<constant>[0-9]*'[A-Za-z][0-9A-Za-z_]*|[0-9]+)
  | (?P<name>[A-Za-z_][\w$]*)
  | (?P<operator>&&|\|\||~&|~\||~\^|\^~|===|!==|==|!=|<=|>=|<<|>>|\S)
""", re.S | re.X)

_CONSTANTS = {"1'b0": False, "1'b1": True}
_DIRECTIONS = ("input", "output", "inout")
_STATEMENTS = {"module", "endmodule", "input", "output", "assign", "always", "reg", "initial"}


class ModelError(ValueError):
    """A Verilog model that cannot be read or paired into rails."""


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Model:
    name: str
    path: str
    inputs: list
    outputs: list
    rails: dict = field(default_factory=dict)

    @property
    def input_rails(self):
        return [f"{base}_{suffix}" for base in self.inputs for suffix in "TF"]


@dataclass
class Result:
    cell: str
    name: str
    status: str
    detail: str = ""
    counterexample: dict = None

    @property
    def passed(self):
        return self.status == PROVED

    @property
    def failed(self):
        return self.status in (FAILED, UNDECIDED, NOTHING)

    def __str__(self):
        if self.status == NOTHING:
            return f"{self.cell}: error: {NOTHING} ({self.detail})"
        text = f"{self.cell} {self.name}: {self.status}"
        if self.detail:
            text += f", {self.detail}"
        if self.counterexample:
            text += " at " + _assignment(self.counterexample)
        return text


def _assignment(values):
    return " ".join(f"{rail}={int(value)}" for rail, value in values.items())


# Tokens and preprocessing

def _tokens(text, path):
    found = []
    line = 1
    position = 0
    while position < len(text):
        if text.startswith("/*", position) and "*/" not in text[position:]:
            raise ModelError(f"{path}:{line}: unterminated comment")
        match = _TOKEN.match(text, position)
        kind = match.lastgroup
        word = match.group()
        position = match.end()

        # Skip the rest of the line for directives with free-form arguments
        if kind == "directive" and word in ("`timescale", "`default_nettype"):
            end = text.find("\n", position)
            position = len(text) if end < 0 else end
        elif kind in ("directive", "constant", "name", "operator"):
            found.append(Token(kind, word, line))
        line += word.count("\n")
    return found


def _preprocess(tokens, path):
    """Drop `ifdef USE_POWER_PINS blocks, which hold only the power pins."""
    kept = []
    stack = []
    index = 0
    while index < len(tokens):
        token = tokens[index]
        where = f"{path}:{token.line}"
        index += 1
        if token.kind != "directive":
            if all(stack):
                kept.append(token)
            elif token.text in _STATEMENTS or not (token.kind == "name" or token.text in ",;"):
                raise ModelError(f"{where}: only power pins may sit in a `{POWER_MACRO} block, "
                                 f"found {token.text!r}")
            continue

        # Conditional blocks
        if token.text in ("`ifdef", "`ifndef"):
            if stack:
                raise ModelError(f"{where}: nested {token.text} is not supported")
            if index >= len(tokens) or tokens[index].text != POWER_MACRO:
                raise ModelError(f"{where}: {token.text} of a macro other than {POWER_MACRO}")
            index += 1
            stack.append(token.text == "`ifndef")
        elif token.text == "`else":
            if not stack:
                raise ModelError(f"{where}: `else without `ifdef")
            stack[-1] = not stack[-1]
        elif token.text == "`endif":
            if not stack:
                raise ModelError(f"{where}: `endif without `ifdef")
            stack.pop()
        else:
            raise ModelError(f"{where}: unsupported directive {token.text}")
    if stack:
        raise ModelError(f"{path}: `ifdef {POWER_MACRO} without `endif")
    return kept


# Module parser

class _Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.index = 0
        self.ports = {}
        self.wires = {}
        self.assigns = {}

    def error(self, message, token=None):
        token = token or self.peek()
        line = token.line if token else (self.tokens[-1].line if self.tokens else 1)
        return ModelError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise self.error("unexpected end of file")
        self.index += 1
        return token

    def expect(self, text):
        token = self.peek()
        if token is None or token.text != text:
            # Name the line that lacks the ';', not the line of the next statement
            if text == ";" and self.index:
                raise self.error(f"missing ';' after {self.tokens[self.index - 1].text!r}",
                                 self.tokens[self.index - 1])
            raise self.error(f"expected {text!r}, found {token.text if token else 'end of file'!r}")
        return self.take()

    def name(self):
        token = self.take()
        if token.kind != "name" or token.text in _STATEMENTS or token.text in ("wire", "inout"):
            raise self.error(f"expected a name, found {token.text!r}", token)
        return token

    def module(self):
        self.expect("module")
        module = self.name()
        self.header()
        self.expect(";")
        while self.peek() is not None and self.peek().text != "endmodule":
            self.statement()
        self.expect("endmodule")
        if self.peek() is not None:
            raise self.error(f"unexpected {self.peek().text!r} after endmodule")
        return module

    def header(self):
        self.expect("(")
        direction = None
        while self.peek() is not None and self.peek().text != ")":
            if self.ports:
                self.expect(",")
            if self.peek() is not None and self.peek().text in _DIRECTIONS:
                direction = self.take().text
                if self.peek() is not None and self.peek().text == "wire":
                    self.take()
            self.declare(self.name(), direction)
        self.expect(")")

    def declare(self, token, direction):
        if token.text in self.ports:
            raise self.error(f"port {token.text} declared twice", token)
        self.ports[token.text] = [direction, token.line]

    def names(self):
        found = [self.name()]
        while self.peek() is not None and self.peek().text == ",":
            self.take()
            found.append(self.name())
        self.expect(";")
        return found

    def statement(self):
        token = self.take()
        word = token.text

        # Port directions of a non-ANSI header
        if word in _DIRECTIONS:
            if self.peek() is not None and self.peek().text == "wire":
                self.take()
            for name in self.names():
                port = self.ports.get(name.text)
                if port is None:
                    raise self.error(f"{name.text} is not in the module header", name)
                if port[0] is not None:
                    raise self.error(f"direction of {name.text} declared twice", name)
                port[0] = word

        # Internal nets and supply constants
        elif word in ("wire", "supply0", "supply1"):
            for name in self.names():
                if name.text in self.ports:
                    continue
                if name.text in self.wires:
                    raise self.error(f"net {name.text} declared twice", name)
                self.wires[name.text] = name.line
                if word != "wire":
                    self.assigns[name.text] = (("const", word == "supply1"), name.line)

        # Continuous assignments
        elif word == "assign":
            while True:
                target = self.name()
                self.expect("=")
                if target.text in self.assigns:
                    raise self.error(f"{target.text} is assigned twice", target)
                self.assigns[target.text] = (self.expression(), target.line)
                follow = self.peek()
                if follow is not None and follow.text == ",":
                    self.take()
                    continue
                if follow is not None and follow.text == ")":
                    raise self.error("unbalanced ')'", follow)
                if follow is not None and follow.kind == "operator" and follow.text != ";":
                    raise self.error(f"unsupported operator {follow.text!r}", follow)
                self.expect(";")
                break

        # Path delays, which do not change the function
        elif word == "specify":
            while True:
                inner = self.peek()
                if inner is None or inner.text == "endmodule":
                    raise self.error("specify without endspecify", token)
                self.take()
                if inner.text == "endspecify":
                    break
        else:
            raise self.error(f"unsupported statement {word!r}", token)

    def expression(self):
        terms = [self.product()]
        while self.peek() is not None and self.peek().text == "|":
            self.take()
            terms.append(self.product())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def product(self):
        factors = [self.factor()]
        while self.peek() is not None and self.peek().text == "&":
            self.take()
            factors.append(self.factor())
        return factors[0] if len(factors) == 1 else ("and", factors)

    def factor(self):
        token = self.take()
        if token.text == "~":
            return ("not", self.factor())
        if token.text == "(":
            inner = self.expression()
            follow = self.peek()
            closing = (")", ";", ",")
            if follow is not None and follow.kind == "operator" and follow.text not in closing:
                raise self.error(f"unsupported operator {follow.text!r}", follow)
            self.expect(")")
            return inner
        if token.kind == "constant":
            if token.text.lower() not in _CONSTANTS:
                raise self.error(f"unsupported constant {token.text!r} (only 1'b0 and 1'b1)", token)
            return ("const", _CONSTANTS[token.text.lower()])
        if token.kind == "name" and token.text not in _STATEMENTS:
            return ("name", token.text, token.line)
        if token.kind == "operator":
            raise self.error(f"unsupported operator {token.text!r}", token)
        raise self.error(f"expected an operand, found {token.text!r}", token)


# Expressions to z3

def _resolve(parser, path):
    solved = {}
    active = set()

    def build(node):
        kind = node[0]
        if kind == "const":
            return z3.BoolVal(node[1])
        if kind == "not":
            return z3.Not(build(node[1]))
        if kind == "and":
            return z3.And([build(part) for part in node[1]])
        if kind == "or":
            return z3.Or([build(part) for part in node[1]])
        return net(node[1], node[2])

    def net(name, line):
        port = parser.ports.get(name)
        if port is not None and port[0] == "input":
            return z3.Bool(name)
        if port is None and name not in parser.wires:
            raise ModelError(f"{path}:{line}: undeclared net {name}")
        if name not in parser.assigns:
            raise ModelError(f"{path}:{line}: {name} is never assigned")
        if name in active:
            raise ModelError(f"{path}:{line}: {name} depends on itself")
        if name not in solved:
            active.add(name)
            solved[name] = build(parser.assigns[name][0])
            active.discard(name)
        return solved[name]

    return net


def _pairs(ports, direction, path):
    bases = []
    for name, (port_direction, line) in ports.items():
        if port_direction != direction:
            continue
        if not re.search(r"_[TF]$", name):
            raise ModelError(f"{path}:{line}: port {name} is not a rail (no _T or _F suffix)")
        partner = name[:-1] + ("F" if name.endswith("T") else "T")
        if partner not in ports or ports[partner][0] != direction:
            raise ModelError(f"{path}:{line}: port {name} has no partner {direction} rail "
                             f"{partner}")
        if name[:-2] not in bases:
            bases.append(name[:-2])
    return bases


def parse(text, path="<text>"):
    """Read one module's rail functions from its Verilog text."""
    parser = _Parser(_preprocess(_tokens(text, path), path), path)
    if not parser.tokens:
        raise ModelError(f"{path}: no module")
    module = parser.module()

    # Check ports and assignment targets
    for name, (direction, line) in parser.ports.items():
        if direction is None:
            raise ModelError(f"{path}:{line}: port {name} has no direction")
        if direction == "inout":
            raise ModelError(f"{path}:{line}: inout {name} outside the `{POWER_MACRO} block")
    for name, (_, line) in parser.assigns.items():
        if name in parser.ports and parser.ports[name][0] != "output":
            raise ModelError(f"{path}:{line}: assignment to input {name}")
        if name not in parser.ports and name not in parser.wires:
            raise ModelError(f"{path}:{line}: assignment to undeclared net {name}")

    # Pair the rails and build each output rail
    inputs = _pairs(parser.ports, "input", path)
    outputs = _pairs(parser.ports, "output", path)
    if inputs and not outputs:
        raise ModelError(f"{path}: {module.text} has input rails but no output rails")
    net = _resolve(parser, path)
    model = Model(module.text, str(path), inputs, outputs)
    for base in outputs:
        for suffix in "TF":
            rail = f"{base}_{suffix}"
            model.rails[rail] = net(rail, parser.ports[rail][1])
    return model


def _text(path):
    """A model's text, which must be ASCII like any Verilog source."""
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise ModelError(f"{path}:{line}: byte 0x{data[error.start]:02x} is not UTF-8") from None
    for number, content in enumerate(text.splitlines(), start=1):
        for column, character in enumerate(content, start=1):
            if ord(character) > 127:
                name = unicodedata.name(character, "unnamed character")
                raise ModelError(f"{path}:{number}:{column}: U+{ord(character):04X} ({name}) is not ASCII")
    return text


def read(path):
    """Read a cell's model; the module must be named after the file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing model {path}")
    model = parse(_text(path), path)
    if model.name != path.stem:
        raise ModelError(f"{path}: module {model.name} is not named after the file")
    return model


# Proofs

def _search(model, condition, budget):
    """Look for an input assignment that meets condition: (status, assignment or None)."""
    # A resource limit, unlike a timeout, gives the same answer on any machine
    solver = z3.Solver()
    solver.set("rlimit", budget)
    solver.add(condition)
    answer = solver.check()
    if answer == z3.unsat:
        return PROVED, None
    if answer == z3.sat:
        found = solver.model()
        values = {rail: z3.is_true(found.eval(z3.Bool(rail), model_completion=True))
                  for rail in model.input_rails}
        return FAILED, values
    return UNDECIDED, None


def _property(model, name, checks, budget):
    """Run every (condition, description) check and keep the first failure."""
    undecided = None
    for condition, description in checks:
        status, values = _search(model, condition, budget)
        if status == FAILED:
            return Result(model.name, name, FAILED, description, values)
        if status == UNDECIDED and undecided is None:
            undecided = description
    if undecided is not None:
        return Result(model.name, name, UNDECIDED, f"z3 gave no answer for {undecided}")
    return Result(model.name, name, PROVED)


def prove(model, budget=BUDGET):
    """Prove the three rail properties of a model; a result each."""
    if not model.inputs or not model.outputs:
        missing = "no rail pairs" if not model.inputs and not model.outputs else \
            ("no input rail pair" if not model.inputs else "no output rail pair")
        return [Result(model.name, "rails", NOTHING, missing)]
    rails = {rail: z3.Bool(rail) for rail in model.input_rails}
    used = {str(variable) for function in model.rails.values() for variable in z3util.get_vars(function)}
    if not used & set(rails):
        return [Result(model.name, "rails", NOTHING, "no output rail depends on an input rail")]
    pairs = [(rails[f"{base}_T"], rails[f"{base}_F"]) for base in model.inputs]

    # Falling output when one input rail rises
    monotonic = []
    for output, function in model.rails.items():
        for rail, variable in rails.items():
            low = z3.substitute(function, (variable, z3.BoolVal(False)))
            high = z3.substitute(function, (variable, z3.BoolVal(True)))
            monotonic.append((z3.And(z3.Not(variable), low, z3.Not(high)),
                              f"{output} falls when {rail} rises"))

    # Both or neither output rail on a valid code
    valid = z3.And([z3.Xor(true, false) for true, false in pairs])
    complementary = []
    for base in model.outputs:
        true, false = model.rails[f"{base}_T"], model.rails[f"{base}_F"]
        complementary.append((z3.And(valid, true == false),
                              f"{base}_F is not the complement of {base}_T"))

    # Output rail raised while an input pair is still precharged
    complete = []
    for output, function in model.rails.items():
        for base, (true, false) in zip(model.inputs, pairs):
            complete.append((z3.And(function, z3.Not(true), z3.Not(false)),
                             f"{output} rises while {base} is precharged"))

    return [_property(model, "monotonic", monotonic, budget),
            _property(model, "complementary", complementary, budget),
            _property(model, "complete", complete, budget)]


def prove_cell(cell, cells_dir=ROOT / "cells", budget=BUDGET):
    """Prove a cell by name, or a model given by its .v path."""
    path = Path(cell) if cell.endswith(".v") else Path(cells_dir) / f"{cell}.v"
    return prove(read(path), budget)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prove the rail functions of Ovrail cells")
    parser.add_argument("cells", nargs="+", help="cell names, or paths to .v models")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--budget", type=int, default=BUDGET, help="z3 resource limit (rlimit) of each query")
    args = parser.parse_args(argv)

    failed = 0
    for cell in args.cells:
        try:
            results = prove_cell(cell, args.cells_dir, args.budget)
        except ModelError as error:
            print(f"{Path(cell).stem}: error: {error}")
            failed += 1
            continue
        for result in results:
            print(result)
            failed += result.failed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
