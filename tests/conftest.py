"""Shared test fixtures"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ovrail import cdl, synth

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ovr_tap_2h", "ovr_dxor2_1", "ovr_dand2_1", "ovr_conv_1", "ovr_ddff_1")


def patched_tree(folder, patch):
    """A copy of the package and the schematics with one fault applied."""
    shutil.copytree(ROOT / "ovrail", folder / "ovrail", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", folder / "cells")
    done = subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / patch)], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder


@pytest.fixture(scope="session")
def builds(tmp_path_factory):
    """The library, and ovr_ddff_1 with its resized-branch fault, synthesised at once in two processes.

    Returns {name: (output folder, exit status, standard error)}.
    """
    library = tmp_path_factory.mktemp("built")
    resized = tmp_path_factory.mktemp("resized")
    tree = patched_tree(resized / "tree", "ddff_branch_resized.patch")
    print("building the library and the resized flip-flop")
    runs = {"library": (library, ROOT, ["--jobs", "4", *CELLS]),
            "resized": (resized / "out", tree, ["ovr_ddff_1"])}
    started = {name: subprocess.Popen([sys.executable, "-m", "ovrail.build", "--out", str(out), *cells], cwd=cwd,
                                      stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
               for name, (out, cwd, cells) in runs.items()}
    found = {}
    for name, job in started.items():
        _, error = job.communicate()
        found[name] = (runs[name][0], job.returncode, error)
    return found


@pytest.fixture(scope="session")
def built_cells(builds):
    """One synthesis of the library into a folder of its own, with the build's exit status."""
    out, status, _ = builds["library"]
    return out, status


@pytest.fixture(scope="session")
def dxor2_plan():
    circuit = cdl.read(ROOT / "cells" / "ovr_dxor2_1.cdl")
    return synth.synthesise(circuit)[0]
