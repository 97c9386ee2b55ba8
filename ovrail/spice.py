"""ngspice deck and netlist helpers"""

import os
import re
from pathlib import Path

from .cdl import SchematicError, logical_lines

# Lines of an ngspice log that void a run
ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|cannot open|"
    r"could not find|no such command|too (few|many) parameters|undefined parameter|singular matrix",
    re.IGNORECASE | re.MULTILINE)


class NetlistError(ValueError):
    """An extracted netlist that cannot be read."""


def subcircuits(path):
    """Each .subckt of a netlist file: {name: (ports, internal nets)}."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    try:
        lines = logical_lines(path.read_text(errors="replace"), path, inline_comments=True)
    except SchematicError as error:
        raise NetlistError(str(error)) from error
    found, current = {}, None
    for _, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], set())
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xmc":
            count = 4 if head[0] in "xm" else 2
            found[current][1].update(word for word in words[1:1 + count] if "=" not in word)
    return {name: (ports, sorted(nets - set(ports))) for name, (ports, nets) in found.items()}


def environment(folder):
    """The sign-off's ngspice start-up file where it gives one, else the kit's compatibility settings."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return dict(os.environ, OMP_NUM_THREADS="1")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
