"""Rail-pair capacitance bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ovrail.benches import pairs

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)", re.MULTILINE)
PAIR = re.compile(r"^pair (\S+)/(\S+) (\S+) fF (\S+) fF (\S+) %$", re.MULTILINE)


def run_bench(*args, env=None):
    done = subprocess.run([sys.executable, "-m", "ovrail.benches.pairs", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    return done


def figures(stdout):
    """Every line that the sign-off would read as a figure, 'name = number'."""
    return [(name, value) for name, value in FIGURE.findall(stdout)]


def mismatch(stdout):
    found = figures(stdout)
    assert [name for name, _ in found] == ["mismatch_pct"], found
    return float(found[0][1])


def reported(stdout):
    return {(true, false): (float(ct), float(cf), float(pct)) for true, false, ct, cf, pct in PAIR.findall(stdout)}


# Values and their suffixes
@pytest.mark.parametrize("text, farads", [
    ("1f", 1e-15), ("20a", 20e-18), ("0.5p", 0.5e-12), ("3n", 3e-9), ("2u", 2e-6), ("4m", 4e-3),
    ("3.281e-17", 3.281e-17), ("1.5F", 1.5e-15), ("7", 7.0), ("2meg", 2e6), ("1.2ff", 1.2e-15),
])
def test_value_suffixes(text, farads):
    assert pairs.value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["0.97q", "f", "1..2f", "1e-15x", ""])
def test_value_rejects_garbage(text):
    with pytest.raises(pairs.PairsError):
        pairs.value(text)


# Figures near the 2 % limit
def test_just_past_two_percent_is_printed_as_such():
    done = run_bench(CASES / "pairs_2p01.spice")
    assert done.returncode == 0
    value = mismatch(done.stdout)
    assert value > 2.0
    assert value == pytest.approx(2.01, abs=1e-4)


def test_just_below_two_percent_is_printed_as_such():
    done = run_bench(CASES / "pairs_1p99.spice")
    assert done.returncode == 0
    value = mismatch(done.stdout)
    assert value < 2.0
    assert value == pytest.approx(1.99, abs=1e-4)


def test_every_pair_gets_an_informational_line():
    done = run_bench(CASES / "pairs_2p01.spice")
    found = reported(done.stdout)
    assert set(found) == {("A_T", "A_F"), ("Y_T", "Y_F")}
    assert found["A_T", "A_F"][:2] == pytest.approx((1.01005, 0.98995), abs=1e-4)
    assert found["Y_T", "Y_F"][2] == 0


# The worst pair, whichever comes first
@pytest.mark.parametrize("case, worst, other", [
    ("pairs_port_worst.spice", ("A_T", "A_F"), ("n1_t", "n1_f")),
    ("pairs_internal_worst.spice", ("n1_t", "n1_f"), ("A_T", "A_F")),
])
def test_worst_pair_is_found_in_either_order(case, worst, other):
    done = run_bench(CASES / case)
    assert done.returncode == 0
    found = reported(done.stdout)
    assert found[worst] == pytest.approx((1.03, 0.97, 6.0), abs=1e-4)
    assert found[other] == pytest.approx((1.015, 0.985, 3.0), abs=1e-4)
    assert mismatch(done.stdout) == pytest.approx(6.0, abs=1e-4)
    assert f"worst pair {worst[0]}/{worst[1]}" in done.stdout


# Netlists the bench must refuse
@pytest.mark.parametrize("case, words", [
    ("pairs_bad_value.spice", ["pairs_bad_value.spice:4", "0.97q"]),
    ("pairs_short_line.spice", ["pairs_short_line.spice:4", "C1 A_F 0.97f"]),
    ("pairs_missing_counterpart.spice", ["n1_t", "n1_f"]),
    ("pairs_empty.spice", ["empty"]),
    ("pairs_no_subckt.spice", [".subckt"]),
    ("pairs_no_pairs.spice", ["no rail pair"]),
])
def test_unreadable_netlist_fails(case, words):
    done = run_bench(CASES / case)
    assert done.returncode != 0
    assert "mismatch_pct" not in done.stdout
    for word in words:
        assert word in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = run_bench(tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "absent.spice" in done.stderr
    assert not figures(done.stdout)


def test_netlist_comes_from_the_environment():
    env = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "pairs_2p01.spice"))
    done = run_bench(env=env)
    assert done.returncode == 0
    assert mismatch(done.stdout) == pytest.approx(2.01, abs=1e-4)


def test_no_netlist_at_all_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    done = run_bench(env=env)
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST" in done.stderr


# The extracted ovr_dxor2_1
def test_dxor2_reports_every_pair(dxor2_extracted):
    done = run_bench(dxor2_extracted)
    assert done.returncode == 0
    found = reported(done.stdout)
    expected = {("A_T", "A_F"), ("B_T", "B_F"), ("Y_T", "Y_F"), ("n1_t", "n1_f"), ("n2_t", "n2_f")}
    assert expected <= set(found)
    for true_farads, false_farads, _ in found.values():
        assert true_farads > 0 and false_farads > 0
    worst = max(value[2] for value in found.values())
    assert mismatch(done.stdout) == pytest.approx(worst, abs=1e-3)
