"""Rail arrival order bench"""

import os
import re
import subprocess
import sys
from dataclasses import replace
from itertools import product
from pathlib import Path

import numpy as np
import pytest

from ovrail import char
from ovrail.benches import order

from conftest import built_file

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)", re.MULTILINE)
VDD = 1.0

# The hand-written cases hold one vector, A = B = 1 with B 100 ps ahead, or two of them 4 ns apart
VECTOR = order.Vector(a=1, b=1, skew=-100e-12, expected=1, evaluate=1e-9, precharge=3e-9, end=4e-9)
LATER = replace(VECTOR, evaluate=5e-9, precharge=7e-9, end=8e-9)


def judge(case, vectors=(VECTOR,)):
    waves = order.read_data(CASES / case)
    report = order.judge(waves, list(vectors), VDD)
    for decoded in report.decoded:
        print(case, decoded.vector.label(), decoded.value, decoded.gap, decoded.problems)
    return report


def only_problems(report):
    (decoded,) = report.decoded
    return decoded.problems


def run_bench(*args, env=None):
    done = subprocess.run([sys.executable, "-m", "ovrail.benches.order", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr)
    return done


def figures(stdout):
    return dict(FIGURE.findall(stdout))


# Decoding hand-made waveforms
def test_correct_vector_decodes_with_its_gap_and_delay():
    report = judge("order_correct.dat")
    (decoded,) = report.decoded
    assert decoded.problems == []
    assert decoded.value == 1
    assert decoded.gap == pytest.approx(600e-12, abs=1e-15)
    assert report.errors == 0
    assert report.min_gap == pytest.approx(600e-12, abs=1e-15)
    assert report.delay == pytest.approx(200e-12, abs=1e-15)


def test_swapped_order_is_an_error():
    report = judge("order_swapped.dat")
    assert report.decoded[0].value == 0
    assert only_problems(report) == ["decoded 0, expected 1"]
    assert report.errors == 1
    assert report.delay is None


def test_no_crossing_is_an_error():
    report = judge("order_no_crossing.dat")
    problems = only_problems(report)
    assert report.decoded[0].value is None
    assert "neither Y_T nor Y_F crossed vdd/2" in problems
    assert any("Y_T at 0.490 V at the end of post-charge" in problem for problem in problems)
    assert report.errors == 1
    assert report.min_gap is None


def test_simultaneous_crossing_is_an_error():
    report = judge("order_tie.dat")
    assert only_problems(report) == ["Y_T and Y_F crossed vdd/2 at the same time"]
    assert report.errors == 1


def test_rail_that_falls_during_evaluation_is_an_error():
    report = judge("order_falls.dat")
    assert report.decoded[0].value == 1
    assert only_problems(report) == ["Y_T fell by 1.000 V during evaluation or post-charge"]
    assert report.errors == 1


# Each use of the settling limit, 10% of vdd, just inside and just past it
@pytest.mark.parametrize("case, problem", [
    ("order_fall_0p09.dat", None),
    ("order_fall_0p11.dat", "Y_T fell by 0.110 V during evaluation or post-charge"),
    ("order_precharge_0p09.dat", None),
    ("order_precharge_0p11.dat", "Y_F at 0.110 V at the end of precharge, not below 0.100 V"),
    ("order_post_0p91.dat", None),
    ("order_post_0p89.dat", "Y_F at 0.890 V at the end of post-charge, not above 0.900 V"),
])
def test_settling_limit(case, problem):
    report = judge(case)
    assert only_problems(report) == ([problem] if problem else [])
    assert report.errors == (1 if problem else 0)
    assert report.decoded[0].value == 1


# The smallest gap, whichever vector holds it
@pytest.mark.parametrize("case, gaps", [
    ("order_gaps_150_250.dat", (150e-12, 250e-12)),
    ("order_gaps_250_150.dat", (250e-12, 150e-12)),
])
def test_least_gap_is_found_in_either_order(case, gaps):
    report = judge(case, (VECTOR, LATER))
    assert report.errors == 0
    assert [decoded.gap for decoded in report.decoded] == pytest.approx(gaps, abs=1e-15)
    assert report.min_gap == pytest.approx(150e-12, abs=1e-15)


# Data files that cannot be read
@pytest.mark.parametrize("case, words", [
    ("order_garbled.dat", ["order_garbled.dat:7", "O.5"]),
    ("order_short_row.dat", ["order_short_row.dat:8", "expected 7 finite numbers"]),
    ("order_bad_columns.dat", ["order_bad_columns.dat:1", "v(y_f) v(y_t)"]),
    ("order_empty.dat", ["empty"]),
])
def test_unreadable_data_fails(case, words):
    with pytest.raises(order.OrderError) as caught:
        order.read_data(CASES / case)
    print(caught.value)
    for word in words:
        assert word in str(caught.value)


def test_missing_data_fails(tmp_path):
    with pytest.raises(order.OrderError, match="no such data file"):
        order.read_data(tmp_path / "order.dat")


def test_data_that_stop_early_fail():
    with pytest.raises(order.OrderError, match="before the stop time"):
        order.read_data(CASES / "order_correct.dat", stop=5e-9)


# Runs that must fail before or inside ngspice
def test_missing_netlist_fails(tmp_path):
    done = run_bench("--netlist", tmp_path / "absent.spice", "--header", CASES / "order_header_no_models.spice",
                     "--dir", tmp_path, "--vdd", "1.8")
    assert done.returncode != 0
    assert "absent.spice: no such netlist" in done.stderr
    assert not figures(done.stdout)


def test_missing_header_fails(tmp_path):
    done = run_bench("--netlist", CASES / "order_dand2_stub.spice", "--header", tmp_path / "absent.spice",
                     "--dir", tmp_path, "--vdd", "1.8")
    assert done.returncode != 0
    assert "absent.spice: no such model header" in done.stderr
    assert not figures(done.stdout)


def test_no_header_at_all_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_HEADER"}
    env |= {"SIGNOFF_NETLIST": str(CASES / "order_dand2_stub.spice"), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_VDD": "1.8"}
    done = run_bench(env=env)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


def test_ngspice_error_fails(tmp_path):
    done = run_bench("--netlist", CASES / "order_dand2_stub.spice", "--header", CASES / "order_header_no_models.spice",
                     "--dir", tmp_path, "--vdd", "1.8")
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert not figures(done.stdout)


# The extracted ovr_dand2_1 at tt
@pytest.fixture(scope="module")
def dand2_netlist():
    path = ROOT / "build" / "extracted" / "ovr_dand2_1.spice"
    if not path.is_file():
        built_file("gds", "ovr_dand2_1")
        done = subprocess.run(["signoff", "extract", "signoff/ovrail.toml", "ovr_dand2_1"],
                              cwd=ROOT, capture_output=True, text=True, timeout=600)
        print(done.stdout + done.stderr)
        assert done.returncode == 0, "signoff extract failed (make cells builds the GDS it reads)"
    assert path.is_file()
    return path


@pytest.fixture(scope="module")
def dand2_run(dand2_netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("order")
    header = folder / "header.spice"
    header.write_text("* tt_025C_1v80\n" + char.header(char.corners()[0]))
    env = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    env |= {"SIGNOFF_NETLIST": str(dand2_netlist), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt_025C_1v80"}
    return run_bench(env=env)


def test_dand2_decodes_every_vector_at_tt(dand2_run):
    done = dand2_run
    assert done.returncode == 0
    found = figures(done.stdout)
    assert list(found) == ["errors", "min_gap_ps"]
    assert int(found["errors"]) == 0
    assert float(found["min_gap_ps"]) > 0
    assert len(re.findall(r"^vector \d+ .*, ok$", done.stdout, re.MULTILINE)) == 20
    assert re.search(r"^delay A_T->Y_T rise: \d+\.\d ps at slew 50 ps, load 5 fF$", done.stdout, re.MULTILINE)


# Second calculation of the bench's timing: the Liberty table at the same slew and load
def test_bench_delay_agrees_with_liberty(dand2_run):
    found = re.search(r"^delay A_T->Y_T rise: (\S+) ps at slew (\S+) ps, load (\S+) fF$", dand2_run.stdout, re.MULTILINE)
    assert found, "the bench printed no delay line"
    bench_ps, slew_ps, load_ff = map(float, found.groups())
    text = (ROOT / "lib" / "ovrail__tt_025C_1v80.lib").read_text()
    rows = char.timing_tables(text, "ovr_dand2_1")["A_T", "Y_T"]["cell_rise"]
    table_ps = 1e3 * char.lookup(rows, slew_ps * 1e-3, load_ff * 1e-3)
    print(f"A_T->Y_T rise: bench {bench_ps} ps, Liberty {table_ps:.1f} ps")
    assert abs(bench_ps - table_ps) <= 0.10 * table_ps


# The converter: D latched while CK is low, and a D that moves after CK rises (design review R4)
def test_converter_schedule_moves_d_only_after_ck_rise():
    vectors = order.converter_schedule()
    points = order.converter_stimulus(vectors, VDD)
    assert [(v.a, v.b) for v in vectors] == [(0, 0), (1, 0), (0, 1), (1, 1), (1, 1), (0, 1), (1, 0), (0, 0)]
    for vector in vectors:
        settled = [level for time, level in points["D"] if vector.evaluate - order.PRECHARGE / 2 + order.RAMP
                   <= time <= vector.evaluate]
        assert all(level == vector.a * VDD for level in settled)
        moves = [time for time, _ in points["D"] if vector.evaluate < time < vector.precharge]
        assert moves == ([vector.evaluate + order.CLOCK_TO_OUTPUT, vector.evaluate + order.CLOCK_TO_OUTPUT
                          + order.RAMP] if vector.b else [])


@pytest.fixture(scope="module")
def conv_netlist():
    path = ROOT / "build" / "extracted" / "ovr_conv_1.spice"
    if not path.is_file():
        built_file("gds", "ovr_conv_1")
        done = subprocess.run(["signoff", "extract", "signoff/ovrail.toml", "ovr_conv_1"],
                              cwd=ROOT, capture_output=True, text=True, timeout=600)
        print(done.stdout + done.stderr)
        assert done.returncode == 0, "signoff extract failed (make cells builds the GDS it reads)"
    return path


def test_converter_decodes_every_vector_at_tt(conv_netlist, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt_025C_1v80\n" + char.header(char.corners()[0]))
    env = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    env |= {"SIGNOFF_NETLIST": str(conv_netlist), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt_025C_1v80"}
    done = run_bench(env=env)
    assert done.returncode == 0
    found = figures(done.stdout)
    assert int(found["errors"]) == 0
    assert len(re.findall(r"^vector \d+ D=\d (held|moving after CK rise): .*, ok$", done.stdout, re.MULTILINE)) == 8
    assert re.search(r"^delay CK->Y_T rise: \d+\.\d ps", done.stdout, re.MULTILINE)


# The flip-flop: hand-made waveforms, CK crossing 50% at 1.05 ns and CKD at 1.65 ns
SHOWS_ONE = order.FlopVector(a=1, b=0, skew=0.0, expected=1, evaluate=1e-9, precharge=3e-9, end=4e-9,
                             shown=order.CODES[1])
SHOWS_BOTH = replace(SHOWS_ONE, expected=None, shown=order.INVALID)


def judge_flop(case, vectors):
    waves = order.read_data(CASES / case, rails=order.FLOP_RAILS)
    report = order.judge(waves, list(vectors), VDD)
    for decoded in report.decoded:
        print(case, decoded.vector.label(), decoded.value, decoded.delays, decoded.gap, decoded.problems)
    return report


def later(vector):
    return replace(vector, evaluate=5e-9, precharge=7e-9, end=8e-9)


@pytest.mark.parametrize("case, problems", [
    ("order_ddff_both.dat", []),
    ("order_ddff_true_late.dat", ["Q_T crossed vdd/2 100.0 ps after CKD, not in evaluation"]),
    ("order_ddff_false_late.dat", ["Q_F crossed vdd/2 100.0 ps after CKD, not in evaluation"]),
    ("order_ddff_before_ckd.dat", []),
    ("order_ddff_after_ckd.dat", ["Q_F crossed vdd/2 1.0 ps after CKD, not in evaluation"]),
    ("order_ddff_before_ck.dat", ["Q_T crossed vdd/2 1.0 ps before CK"]),
    ("order_ddff_no_rise.dat", ["Q_F did not cross vdd/2",
                                "Q_F at 0.000 V at the end of post-charge, not above 0.900 V"]),
])
def test_invalid_code_needs_both_rails_in_evaluation(case, problems):
    report = judge_flop(case, [SHOWS_BOTH])
    (decoded,) = report.invalid
    assert decoded.problems == problems
    assert report.invalid_errors == (1 if problems else 0)
    assert report.errors == 0
    if case == "order_ddff_both.dat":
        assert decoded.delays == pytest.approx({"Q_T": 150e-12, "Q_F": 150e-12}, abs=1e-15)
        assert decoded.gap == pytest.approx(0.0, abs=1e-15)


def test_flop_data_vector_decodes_from_q():
    report = judge_flop("order_ddff_data.dat", [SHOWS_ONE])
    (decoded,) = report.decoded
    assert decoded.value == 1 and decoded.problems == []
    assert decoded.gap == pytest.approx(550e-12, abs=1e-15)
    assert report.delay == pytest.approx(150e-12, abs=1e-15)
    assert report.invalid == []


def test_flop_data_vector_with_the_wrong_value_is_an_error():
    report = judge_flop("order_ddff_data.dat", [replace(SHOWS_ONE, expected=0, shown=order.CODES[0])])
    assert report.decoded[0].problems == ["decoded 1, expected 0"]
    assert report.errors == 1


# Q = (1, 1) is counted apart and never gives the smallest gap, before or after a data vector
@pytest.mark.parametrize("case, vectors", [
    ("order_ddff_data_invalid.dat", (SHOWS_ONE, later(SHOWS_BOTH))),
    ("order_ddff_invalid_data.dat", (SHOWS_BOTH, later(replace(SHOWS_ONE, expected=0, shown=order.CODES[0])))),
])
def test_invalid_code_is_no_data_value(case, vectors):
    report = judge_flop(case, vectors)
    assert report.errors == 0 and report.invalid_errors == 0
    assert len(report.invalid) == 1 and report.invalid[0].gap == pytest.approx(0.0, abs=1e-15)
    assert report.min_gap == pytest.approx(550e-12, abs=1e-15)


def test_wrong_invalid_result_is_reported_not_counted():
    report = judge_flop("order_ddff_data_wrong_invalid.dat", (SHOWS_ONE, later(SHOWS_BOTH)))
    assert report.errors == 0
    assert report.invalid_errors == 1
    assert report.invalid[0].problems == ["Q_T crossed vdd/2 100.0 ps after CKD, not in evaluation"]


def test_garbled_flop_data_fail():
    with pytest.raises(order.OrderError, match="order_ddff_garbled.dat:6"):
        order.read_data(CASES / "order_ddff_garbled.dat", rails=order.FLOP_RAILS)


def test_flop_data_with_combinational_columns_fail():
    with pytest.raises(order.OrderError, match="columns"):
        order.read_data(CASES / "order_ddff_both.dat")


# The flip-flop's vectors and stimulus
def level_at(points, when):
    times, levels = zip(*points)
    return float(np.interp(when, times, levels))


def test_flop_schedule_captures_every_value_and_checks_it_next():
    vectors = order.flop_schedule()
    assert len(vectors) == 21
    assert vectors[0].shown == order.CODES[0]
    previous = None
    for vector in vectors:
        if previous is not None:
            wanted = order.CODES[0] if previous.reset is not None else (previous.a, previous.b)
            assert vector.shown == wanted
        assert vector.expected == {order.CODES[0]: 0, order.CODES[1]: 1}.get(vector.shown)
        previous = vector

    # Every value at every arrival, over a stored 0 and over a stored 1
    captured = {((v.a, v.b), v.skew, v.shown) for v in vectors}
    for value, arrival, stored in product((0, 1), order.ARRIVALS, (0, 1)):
        assert (order.CODES[value], arrival * order.TEVAL, order.CODES[stored]) in captured
    assert order.ARRIVALS == (0.0, 0.25, 0.5)

    # RESET_B at both levels while a 1 is held, and the invalid code over 0 and over 1
    resets = [v for v in vectors if v.reset is not None]
    assert sorted(v.reset for v in resets) == [0, 1]
    assert all(v.shown == (v.a, v.b) == order.CODES[1] for v in resets)
    invalid = [v for v in vectors if (v.a, v.b) == order.INVALID]
    assert sorted(v.shown for v in invalid) == [order.CODES[0], order.CODES[1]]
    assert sum(v.invalid for v in vectors) == 2


def test_flop_stimulus_holds_the_code_at_ckd_rise_and_resets_at_rest():
    vectors = order.flop_schedule()
    points = order.flop_stimulus(vectors, VDD)
    assert list(points) == ["D_T", "D_F", "RESET_B", "CK", "CKD"]
    for vector in vectors:
        sample = vector.evaluate + order.TEVAL
        assert (level_at(points["D_T"], sample), level_at(points["D_F"], sample)) == (vector.a, vector.b)
        assert level_at(points["CKD"], sample) == 0.0
        # The other rail rises as late after CKD as the first one after CK
        for rail, level in zip(("D_T", "D_F"), (vector.a, vector.b)):
            if not level:
                assert level_at(points[rail], sample + vector.skew) == 0.0
                assert level_at(points[rail], sample + vector.skew + order.RAMP) == VDD
        # The pair is back in precharge before the next CK rise
        assert level_at(points["D_T"], vector.end) == level_at(points["D_F"], vector.end) == 0.0

    # RESET_B is low at power-up and then only at a stopped clock, with D at rest
    reset = points["RESET_B"]
    assert level_at(reset, 0.0) == 0.0 and level_at(reset, order.PRECHARGE) == 1.0
    for vector in vectors:
        if vector.reset is None:
            continue
        start = (vector.evaluate if vector.reset else vector.precharge) + 2 * order.TEVAL
        for when in np.linspace(start + order.RAMP, start + order.PULSE, 5):
            assert level_at(reset, when) == 0.0
            levels = {rail: level_at(points[rail], when) for rail in ("CK", "CKD", "D_T", "D_F")}
            assert set(levels.values()) == {float(vector.reset)}
    lows = [time for time, level in reset if level == 0.0]
    assert len(lows) == 2 + 2 * 2


# The schematic of ovr_ddff_1 at tt; the sign-off runs the bench on the extracted netlist
CDL = ROOT / "cells" / "ovr_ddff_1.cdl"


@pytest.fixture(scope="module")
def ddff_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("order_ddff")
    header = folder / "header.spice"
    header.write_text("* tt_025C_1v80\n" + char.header(char.corners()[0]))
    env = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    env |= {"SIGNOFF_NETLIST": str(CDL), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt_025C_1v80"}
    return run_bench(env=env)


def test_ddff_decodes_every_vector_at_tt(ddff_run):
    done = ddff_run
    assert done.returncode == 0
    found = figures(done.stdout)
    assert list(found) == ["errors", "min_gap_ps", "invalid_errors"]
    assert int(found["errors"]) == 0 and int(found["invalid_errors"]) == 0
    assert float(found["min_gap_ps"]) > order.TEVAL * 1e12 / 2
    assert len(re.findall(r"^vector \d+ D=.*, ok$", done.stdout, re.MULTILINE)) == 21
    assert len(re.findall(r"^invalid code \(1,1\) at D in vector \d+, next evaluation: Q=\(1,1\)", done.stdout,
                          re.MULTILINE)) == 2


# Second simulation: the output stage of the true branch alone, S_T = 1 and CKD low, driven by CK
STAGE = ("XMPK_t", "XMNK_t", "XMPYA_t", "XMPYB_t", "XMNYA_t", "XMNYB_t", "XMPQA_t", "XMPQB_t", "XMNQA_t", "XMNQB_t")


def test_output_stage_alone_gives_the_bench_delays(ddff_run, tmp_path):
    devices = [line for line in CDL.read_text().splitlines() if line.split()[:1] and line.split()[0] in STAGE]
    assert len(devices) == len(STAGE)
    ramp = order.RAMP * 1e12
    deck = ["* ddff output stage", char.header(char.corners()[0]).rstrip(),
            ".subckt stage CK CKD y_t Q_T VPWR VGND VPB VNB", *devices, ".ends",
            "vpwr vpwr 0 1.8", "vck ck 0 pwl(0 0 1n 0 {:.3f}p 1.8)".format(1000 + ramp),
            "xstage ck 0 vpwr q_t vpwr 0 vpwr 0 stage", f"cq q_t 0 {order.LOAD * 1e15:g}f",
            ".control", "set num_threads=1", f"tran 1p 3n 0 {order.STEP * 1e12:g}p",
            "meas tran delay trig v(ck) val=0.9 rise=1 targ v(q_t) val=0.9 rise=1",
            'echo "STAGE $&delay"', ".endc", ".end"]
    (tmp_path / "stage.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "stage.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = [line.split()[1] for line in done.stdout.splitlines() if line.startswith("STAGE ")]
    assert done.returncode == 0 and len(values) == 1, done.stdout[-2000:]
    stage_ps = float(values[0]) * 1e12

    # The valid 1 and both rails after the invalid code take this path from CK
    bench_ps = float(re.search(r"^delay CK->Q_T rise: (\S+) ps", ddff_run.stdout, re.MULTILINE).group(1))
    invalid = re.findall(r"Q_T and Q_F rise (\S+) ps and (\S+) ps after CK", ddff_run.stdout)
    print(f"CK->Q_T: stage alone {stage_ps:.1f} ps, bench {bench_ps} ps, invalid code {invalid}")
    assert len(invalid) == 2
    for value in [bench_ps, *(float(number) for pair in invalid for number in pair)]:
        assert abs(value - stage_ps) <= 0.05 * stage_ps
