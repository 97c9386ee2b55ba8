"""Shared test fixtures"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ovrail import cdl, place, synth

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BUILD = ROOT / "build"
LIBRARY = frozenset(path.stem for path in (ROOT / "cells").glob("*.cdl"))
SUFFIXES = {"gds": "gds", "lef": "lef", "reports": "json"}

# The router stops at 0.2 deterministic seconds on synth_gate, which gives the
# same route as the default limit of 2 s in a tenth of the time
GATE_SETTINGS = synth.Settings(routing_limit=0.2)


class LibrarySynthesisError(Exception):
    """A test that synthesises a library cell, which only the build stage may do."""


def pytest_configure(config):
    config.addinivalue_line("markers", "library_rebuild: the one test that may synthesise a library cell")


def built_file(kind, name):
    """A view of a cell from build/gds, build/lef or build/reports, as make cells writes it."""
    path = BUILD / kind / f"{name}.{SUFFIXES[kind]}"
    if not path.is_file():
        pytest.fail(f"{path} is missing, so {name} cannot be read; make cells builds it", pytrace=False)
    return path


def patched_tree(folder, patch):
    """A copy of the package and the schematics with one fault applied."""
    shutil.copytree(ROOT / "ovrail", folder / "ovrail", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", folder / "cells")
    done = subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / patch)], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder


def library_build_command(args):
    """True for a command line that runs ovrail.build on a library cell."""
    words = [args] if isinstance(args, (str, bytes, Path)) else list(args)
    words = [str(word) for word in words]
    text = " ".join(words).split()
    return "ovrail.build" in text and bool(LIBRARY & set(text))


@pytest.fixture(autouse=True)
def no_build_cache(monkeypatch):
    """Build without the cache that make passes on in OVRAIL_CACHE, so that a rebuild runs the solver."""
    monkeypatch.delenv("OVRAIL_CACHE", raising=False)
    monkeypatch.setattr(place.Solver, "cache", None)


@pytest.fixture(autouse=True)
def no_library_synthesis(request, monkeypatch):
    """Refuse synthesis of a library cell, in this process and in ovrail.build subprocesses."""
    if request.node.get_closest_marker("library_rebuild"):
        return
    real = synth.synthesise

    def guarded(circuit, *args, **kwargs):
        if circuit.name in LIBRARY:
            raise LibrarySynthesisError(f"{request.node.nodeid} synthesises library cell {circuit.name}; "
                                        f"read its views from build/ instead")
        return real(circuit, *args, **kwargs)

    class GuardedPopen(subprocess.Popen):
        def __init__(self, args, *rest, **kwargs):
            if library_build_command(args):
                raise LibrarySynthesisError(f"{request.node.nodeid} starts a library build: {args}")
            super().__init__(args, *rest, **kwargs)

    monkeypatch.setattr(synth, "synthesise", guarded)
    monkeypatch.setattr(subprocess, "Popen", GuardedPopen)


@pytest.fixture(scope="session")
def dxor2_extracted():
    """The netlist of ovr_dxor2_1 that signoff simulates, as signoff extract writes it now."""
    built_file("gds", "ovr_dxor2_1")
    done = subprocess.run(["signoff", "extract", "signoff/ovrail.toml", "ovr_dxor2_1"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, "signoff extract failed (make cells builds the GDS it reads)"
    written = re.search(r"^wrote (\S+)", done.stdout, re.MULTILINE)
    assert written, "signoff extract named no netlist"
    path = ROOT / written.group(1)
    assert path.is_file()
    return path


@pytest.fixture(scope="session")
def gate_circuit():
    return cdl.read(CASES / "synth_gate.cdl")


@pytest.fixture(scope="session")
def gate_plan(gate_circuit):
    """The plan of the small two-branch gate, synthesised once in this process."""
    print("synthesising synth_gate")
    return synth.synthesise(gate_circuit, GATE_SETTINGS, log=lambda text: None)
