"""Rail-pair capacitance bench"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..cdl import SchematicError, logical_lines

SUPPLIES = {"VPWR", "VGND", "VPB", "VNB"}
TWIN = {"_T": "_F", "_t": "_f"}

_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)
_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NODES = {"m": 4, "r": 2, "d": 2}


class PairsError(ValueError):
    """A netlist that the bench cannot measure."""


@dataclass
class Netlist:
    name: str
    ports: list
    nets: set = field(default_factory=set)
    farads: dict = field(default_factory=dict)
    capacitors: int = 0

    def add(self, net, value=0.0):
        # Fold the pieces of a net that resistance extraction splits (NET__n1) into NET
        net = net.split("__")[0] or net
        self.nets.add(net)
        self.farads[net] = self.farads.get(net, 0.0) + value


@dataclass
class Pair:
    true: str
    false: str
    true_farads: float
    false_farads: float

    @property
    def mismatch_pct(self):
        return 100 * abs(self.true_farads - self.false_farads) / ((self.true_farads + self.false_farads) / 2)


def value(text, where=""):
    """A SPICE number with an optional scale suffix (1.5f, 20a, 3e-17), in SI units."""
    match = _NUMBER.fullmatch(text)
    if not match:
        raise PairsError(f"{where}cannot read the value {text!r}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * _SCALE[suffix]


def _logical_lines(text, path):
    try:
        return logical_lines(text, path, inline_comments=True)
    except SchematicError as error:
        raise PairsError(str(error)) from error


def read(path):
    """The one flat subcircuit of an extracted netlist, with each net's total capacitance."""
    path = Path(path)
    if not path.is_file():
        raise PairsError(f"{path}: no such netlist")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise PairsError(f"{path}: the netlist is empty")

    netlist = None
    done = []
    for number, line in _logical_lines(text, path):
        where = f"{path}:{number}: "
        words = line.split()
        keyword = words[0].lower()

        # Open and close the subcircuit
        if keyword == ".subckt":
            if netlist is not None:
                raise PairsError(f"{where}.subckt inside {netlist.name}; the bench reads flat netlists")
            if len(words) < 2:
                raise PairsError(f"{where}.subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.endswith(":"):
                    break
                ports.append(word)
            netlist = Netlist(words[1], ports)
            for port in netlist.ports:
                netlist.add(port)
            continue
        if keyword == ".ends":
            if netlist is None:
                raise PairsError(f"{where}.ends without .subckt")
            done.append(netlist)
            netlist = None
            continue
        if keyword in (".global", ".end"):
            continue
        if netlist is None:
            raise PairsError(f"{where}{words[0]} outside a subcircuit; the bench reads one flat .subckt")
        if keyword.startswith("."):
            raise PairsError(f"{where}{words[0]} inside {netlist.name} is not read by the bench")

        # Sum capacitors onto both of their nodes
        kind = keyword[0]
        if kind == "c":
            if len(words) != 4:
                raise PairsError(f"{where}capacitor line needs exactly a name, two nodes and a value: {line!r}")
            farads = value(words[3], where)
            netlist.add(words[1], farads)
            netlist.add(words[2], farads)
            netlist.capacitors += 1
        elif kind == "x":
            nodes = [w for w in words[1:] if "=" not in w][:-1]
            if not nodes:
                raise PairsError(f"{where}subcircuit call without nodes: {line!r}")
            for node in nodes:
                netlist.add(node)
        elif kind in _NODES:
            if len(words) < _NODES[kind] + 2:
                raise PairsError(f"{where}too few fields: {line!r}")
            for node in words[1:_NODES[kind] + 1]:
                netlist.add(node)
        else:
            raise PairsError(f"{where}element {words[0]} is of a kind the bench does not read")

    if netlist is not None:
        raise PairsError(f"{path}: {netlist.name} has no .ends")
    if not done:
        raise PairsError(f"{path}: no .subckt in the netlist")
    if len(done) > 1:
        raise PairsError(f"{path}: {len(done)} subcircuits ({', '.join(n.name for n in done)}); the bench reads one")
    if not done[0].capacitors:
        raise PairsError(f"{path}: {done[0].name} has no capacitors, so it was not extracted with parasitics")
    return done[0]


def pairs(netlist):
    """Every rail pair (ports X_T/X_F, internal x_t/x_f), ports first."""
    found, lonely = [], []
    for net in sorted(netlist.nets - SUPPLIES):
        for true, false in TWIN.items():
            if net.endswith(true):
                twin = net[:-2] + false
                if twin in netlist.nets:
                    found.append(Pair(net, twin, netlist.farads[net], netlist.farads[twin]))
                else:
                    lonely.append(f"{net} (no {twin})")
            elif net.endswith(false) and net[:-2] + true not in netlist.nets:
                lonely.append(f"{net} (no {net[:-2] + true})")
    if lonely:
        raise PairsError(f"{netlist.name}: rails without a counterpart: {', '.join(lonely)}")
    if not found:
        raise PairsError(f"{netlist.name}: no rail pair (X_T/X_F or x_t/x_f) in the netlist")
    for pair in found:
        if pair.true_farads + pair.false_farads <= 0:
            raise PairsError(f"{netlist.name}: pair {pair.true}/{pair.false} has no capacitance, so it has no mismatch")
    return sorted(found, key=lambda pair: (pair.true not in netlist.ports, pair.true))


def measure(path):
    netlist = read(path)
    found = pairs(netlist)
    print(f"netlist {path}: subcircuit {netlist.name}, {len(netlist.nets)} nets, {netlist.capacitors} capacitors")
    for pair in found:
        print(f"pair {pair.true}/{pair.false} {pair.true_farads * 1e15:.4f} fF {pair.false_farads * 1e15:.4f} fF "
              f"{pair.mismatch_pct:.3f} %")
    worst = max(found, key=lambda pair: pair.mismatch_pct)
    print(f"worst pair {worst.true}/{worst.false}")
    print(f"mismatch_pct = {worst.mismatch_pct:.4f}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovrail.benches.pairs",
                                     description="Print the extracted capacitance mismatch of every rail pair.")
    parser.add_argument("netlist", nargs="?", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("pairs: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        measure(path)
    except PairsError as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
