"""CDL schematic reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .tech import DEVICES


class SchematicError(ValueError):
    """A schematic line that cannot be read."""


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    nf: int = 1
    line: int = 0

    @property
    def kind(self):
        return DEVICES[self.model]

    @property
    def branch(self):
        """'t' or 'f' for a device of the true or false branch, else None."""
        match = re.search(r"_([tf])$", self.name)
        return match.group(1) if match else None


@dataclass
class Circuit:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)
    path: str = ""
    symmetry: list = field(default_factory=list)    # (left, right, line) of each *.SYMMETRY pair
    asymmetric: list = field(default_factory=list)  # device names, less _t/_f, whose gates may differ

    def nets(self):
        found = set(self.ports)
        for device in self.devices.values():
            found.update((device.drain, device.gate, device.source, device.body))
        return found

    def branch(self, suffix):
        return [d for d in self.devices.values() if d.branch == suffix]


_NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "u": 1.0, "um": 1.0, "n": 1e-3, "nm": 1e-3, "m": 1e3}


def _length(text, where):
    """A length in um; a bare number is taken as um, as in the kit's netlists."""
    match = _NUMBER.match(text)
    if not match or match.group(2).lower() not in _SCALE:
        raise SchematicError(f"{where}: bad length {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2).lower()]


def logical_lines(text, path, inline_comments=False, directives=()):
    """Join '+' continuations, keeping the number of each line's first physical line.

    With inline_comments, text after a '$' or ';' that follows white space is dropped,
    as in extracted netlists. Comment lines that start with one of the directives
    (such as '*.SYMMETRY') are kept.
    """
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if inline_comments:
            raw = re.sub(r"\s(\$|;).*", "", raw)
        stripped = raw.strip()
        if stripped and stripped.split()[0].upper() in directives:
            lines.append([number, stripped])
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SchematicError(f"{path}:{number}: continuation with nothing before it")
            lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([number, stripped])
    return lines


def parse(text, path="<text>"):
    """Read every .SUBCKT of a CDL or SPICE text."""
    circuits = {}
    current = None
    opened = 0
    for number, line in logical_lines(text, path, directives=("*.SYMMETRY", "*.ASYMMETRIC")):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()

        # Net map of the two branches
        if head == "*.symmetry":
            if current is None:
                raise SchematicError(f"{where}: *.SYMMETRY outside a .SUBCKT")
            if len(words) < 2:
                raise SchematicError(f"{where}: *.SYMMETRY names no pair")
            for word in words[1:]:
                left, colon, right = word.partition(":")
                if not colon or not left or not right or ":" in right:
                    raise SchematicError(f"{where}: malformed net pair {word!r} (write NET:IMAGE)")
                current.symmetry.append((left, right, number))
            continue

        # Devices whose gates are not the image of their counterparts' gates
        if head == "*.asymmetric":
            if current is None:
                raise SchematicError(f"{where}: *.ASYMMETRIC outside a .SUBCKT")
            if len(words) < 2:
                raise SchematicError(f"{where}: *.ASYMMETRIC names no device")
            current.asymmetric += [(word, number) for word in words[1:]]
            continue

        # Subcircuit boundaries
        if head == ".subckt":
            if current is not None:
                raise SchematicError(f"{where}: .SUBCKT inside {current.name}")
            if len(words) < 2:
                raise SchematicError(f"{where}: .SUBCKT without a name")
            ports = [w for w in words[2:] if "=" not in w]
            current = Circuit(words[1], ports, path=str(path))
            opened = number
            continue
        if head == ".ends":
            if current is None:
                raise SchematicError(f"{where}: .ENDS without .SUBCKT")
            circuits[current.name] = current
            current = None
            continue
        if head.startswith("."):
            if head in (".include", ".lib", ".param", ".global", ".end"):
                continue
            raise SchematicError(f"{where}: unknown statement {words[0]}")
        if current is None:
            raise SchematicError(f"{where}: device outside a .SUBCKT")
        if head[0] not in "mx":
            raise SchematicError(f"{where}: unknown element {words[0]} (only M and X devices)")

        # Device line
        positional = [w for w in words[1:] if "=" not in w]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise SchematicError(f"{where}: malformed parameter {word!r}")
                params[key.lower()] = value
        if len(positional) != 5:
            raise SchematicError(f"{where}: {words[0]} needs four nets and a model, found {positional}")
        drain, gate, source, body, model = positional
        if not model.startswith("sky130_fd_pr__"):
            model = "sky130_fd_pr__" + model
        if model not in DEVICES:
            raise SchematicError(f"{where}: unknown device type {positional[4]}")
        for key in ("w", "l"):
            if key not in params:
                raise SchematicError(f"{where}: {words[0]} has no {key.upper()}")
        nf = params.get("nf", "1")
        if not nf.isdigit() or int(nf) < 1:
            raise SchematicError(f"{where}: bad nf {nf!r}")
        name = words[0][1:] if head[0] == "x" else words[0]
        if name in current.devices:
            raise SchematicError(f"{where}: device {name} appears twice")
        current.devices[name] = Device(
            name, model, drain, gate, source, body,
            _length(params["w"], where), _length(params["l"], where), int(nf), number)
    if current is not None:
        raise SchematicError(f"{path}:{opened}: .SUBCKT {current.name} has no .ENDS")
    return circuits


def read(path, name=None):
    """Read one cell's schematic; the subcircuit is named after the file unless given."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"missing schematic {path}")
    circuits = parse(path.read_text(), path)
    name = name or path.stem
    if name not in circuits:
        raise SchematicError(f"{path}: no .SUBCKT {name}")
    return circuits[name]
