# ----------------------------------------------------------------------------
# test_post.py   bench figures through the post command line
# ----------------------------------------------------------------------------

# The bench tables under cases are written by cases/make_cases.py, and the
# expected figures below are worked out by hand from the numbers in it.

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")

SINKS   = [f"sink{index}" for index in range(4)]
SOURCES = [f"source{index}" for index in range(4)]


def post(bench, case=None, *options, **parameters):
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    if case is not None:
        environment["SIGNOFF_DIR"] = str(CASES / case)
    environment.update({f"SIGNOFF_{name.upper()}": value for name, value in parameters.items()})
    return subprocess.run([sys.executable, "-m", "cinchbias.post", bench, *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = []
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        found.append((match[1], float(match[2])))
    return found


def values(found, name):
    return [value for key, value in found if key == name]


def failure(result):
    assert result.returncode != 0
    assert result.stdout == ""
    return result.stderr


# ----------------------------------------------------------------------------
# chain
# ----------------------------------------------------------------------------

def test_chain_worst_last():
    found = figures(post("chain", "chain", range="0"))
    assert values(found, "iout_norm") == pytest.approx(
        [1.004, 0.997, 1.002, 0.999, 1.001, 0.998, 1.003, 0.975])
    assert values(found, "iout_error_pct") == pytest.approx([2.5])
    assert values(found, "quiescent_uw") == pytest.approx([60.0])
    headroom = [0.27, 0.31, 0.35, 0.33, 0.35, 0.30, 0.33, 0.32]
    for name, value in zip(SINKS + SOURCES, headroom):
        assert values(found, f"headroom_{name}") == pytest.approx([value])
    assert values(found, "headroom_min") == pytest.approx([0.27])
    assert len(found) == 19


def test_chain_worst_first():
    # range 1 given on the command line wins over the environment
    found = figures(post("chain", "chain_first", "--range", "1", range="0"))
    assert values(found, "iout_norm") == pytest.approx(
        [1.030, 0.997, 1.002, 0.999, 1.001, 0.998, 1.003, 0.980])
    assert values(found, "iout_error_pct") == pytest.approx([3.0])
    assert values(found, "quiescent_uw") == pytest.approx([60.0])
    assert values(found, "headroom_sink1") == pytest.approx([0.28])
    assert values(found, "headroom_source3") == pytest.approx([0.26])
    assert values(found, "headroom_min") == pytest.approx([0.26])


def test_chain_wrong_range():
    found = figures(post("chain", "chain_first", range="0"))
    assert values(found, "iout_norm")[0] == pytest.approx(5 * 1.03)


# ----------------------------------------------------------------------------
# ratio, compliance, supply
# ----------------------------------------------------------------------------

def test_ratio_rows_in_any_order():
    # the table lists range 1 before range 0
    found = figures(post("ratio", "ratio"))
    assert [name for name, _ in found] == ["ratio"] * 8
    assert values(found, "ratio") == pytest.approx([5.0, 5.1, 4.9, 5.05, 4.95, 5.2, 4.8, 5.0])


def test_compliance():
    found = figures(post("compliance", "compliance"))
    assert values(found, "sink_pct") == pytest.approx([1.2, 2.0, 0.3, 0.0], abs=1e-9)
    assert values(found, "source_pct") == pytest.approx([1.2, 2.0, 0.3, 0.0], abs=1e-9)
    assert values(found, "vx_sink0") == pytest.approx([0.2])
    assert values(found, "vx_source0") == pytest.approx([0.3])


def test_supply():
    found = figures(post("supply", "supply"))
    assert values(found, "line_pct") == pytest.approx(
        [3.0, 1.8, 2.4, 0.0, 0.36, 2.4, 2.4, 3.6], abs=1e-9)


# ----------------------------------------------------------------------------
# ripple, startup, mismatch
# ----------------------------------------------------------------------------

def test_ripple():
    found = figures(post("ripple", "ripple"))
    assert values(found, "ripple_pct") == pytest.approx([1, 2, 3, 4, 0.5, 1, 1.5, 2])
    assert values(found, "gate_ripple_mv_vbn") == pytest.approx([2.0])
    assert values(found, "gate_ripple_mv_vbp") == pytest.approx([4.0])
    assert values(found, "gate_ripple_mv_vcn0") == pytest.approx([1.0])
    assert values(found, "gate_ripple_mv_vcp0") == pytest.approx([0.5])
    assert values(found, "node_ripple_mv_source0") == pytest.approx([8.0])

    # whole pattern periods in each half of the window
    assert values(found, "drift_pct") == pytest.approx([0.0] * 8, abs=1e-9)
    assert values(found, "held_ripple_pct") == []


def test_ripple_held():
    found = figures(post("ripple", "ripple_held", held="1"))
    square = [1, 2, 3, 4, 5, 6, 7, 8]
    drift = [0.016, 0.014, 0.012, 0.010, 0.008, 0.006, 0.004, 0.002]

    # square of 2a less the drift between the two sampled spans, 0.05 d
    assert values(found, "held_square_pct") == pytest.approx(
        [100 * (0.02 * a - 0.05 * d) for a, d in zip(square, drift)], abs=2e-3)

    # drift of d per 100 ns over 50 ns between the two halves
    assert values(found, "drift_pct") == pytest.approx([50 * d for d in drift], abs=1e-3)

    # spikes included: 2a + 0.4 of swing, plus the drift between the falling
    # spike at 405 ns and the rising one at 500 ns
    assert values(found, "held_ripple_pct") == pytest.approx(
        [100 * (0.02 * a + 0.4 + 0.95 * d) for a, d in zip(square, drift)], abs=0.01)
    assert values(found, "ripple_pct") == []


def test_startup():
    found = figures(post("startup", "startup", ramp="1e-06"))
    assert values(found, "settle_us") == pytest.approx([1.8])
    assert values(found, "iout_norm") == pytest.approx(
        [1.01, 0.99, 1.02, 0.98, 1.005, 0.995, 1.015, 0.985])

    # sink0 last leaves the band at 8 us and enters it two thirds of a step on
    assert values(found, "out_settle_us") == pytest.approx([8 + 1 / 3 - 1])


def test_startup_slowest_last():
    found = figures(post("startup", "startup_last", ramp="1e-06"))
    assert values(found, "out_settle_us") == pytest.approx([8 + 1 / 3 - 1])


def test_startup_constant_supply():
    found = figures(post("startup", "startup", "--ramp", "0"))
    assert values(found, "settle_us") == pytest.approx([2.8])


def test_mismatch_groups_apart():
    found = figures(post("mismatch", "mismatch"))
    expected = [1.0, -1.0, 2.0, -2.0, 0.0, 3.0, -3.0, 0.0]
    assert [name for name, _ in found] == [f"{name}_dev_pct" for name in SINKS + SOURCES]
    assert [value for _, value in found] == pytest.approx(expected, abs=1e-9)


# ----------------------------------------------------------------------------
# outcap, range_step, dip, supply_current
# ----------------------------------------------------------------------------

def test_outcap():
    # worst sink first, worst source last
    found = figures(post("outcap", "outcap"))
    expected = [0.40, 0.35, 0.33, 0.30, 4.1, 4.2, 4.3, 4.4]
    for name, value in zip(SINKS + SOURCES, expected):
        assert values(found, f"{name}_pf") == pytest.approx([value])
    assert values(found, "sink_pf") == pytest.approx([0.40])
    assert values(found, "source_pf") == pytest.approx([4.4])
    assert values(found, "flat_pct") == pytest.approx([6.0])


def test_outcap_not_flat():
    assert "sink2 capacitance moves 25% over 1e+07 to 1e+08 Hz" in \
        failure(post("outcap", "outcap_steep"))


def test_outcap_wrong_sign():
    assert "source2 is not capacitive" in failure(post("outcap", "broken"))


def test_range_step():
    # worst up edge last (source3), worst down edge first (sink0)
    found = figures(post("range_step", "range_step"))
    assert values(found, "settle_up_us") == pytest.approx([3.25])
    assert values(found, "settle_down_us") == pytest.approx([4.75])
    assert len(found) == 2


def test_range_step_inverted():
    assert "sink0 does not follow RANGE" in failure(post("range_step", "range_inverted"))


def test_range_step_cut_short():
    assert "sink0 not within 1%" in failure(post("range_step", "broken"))


def test_dip():
    # recovery worst first (sink0), deviations worst last (source3)
    found = figures(post("dip", "dip"))
    assert values(found, "recover_us") == pytest.approx([3.25])
    assert values(found, "dip_pct") == pytest.approx([30.0])
    assert values(found, "return_pct") == pytest.approx([5.0])


def test_dip_not_recovered():
    assert "source1 not within 1% of 0.0001005 by 2.002e-05" in failure(post("dip", "broken"))


def test_supply_current():
    found = figures(post("supply_current", "supply_current"))
    assert values(found, "idd_ua") == pytest.approx([469.2])
    assert values(found, "quiescent_ua") == pytest.approx([70.2])


def test_supply_current_wrong_sign():
    assert "must flow out of VDD" in failure(post("supply_current", "broken"))


@pytest.mark.parametrize("bench", ["outcap", "range_step", "dip", "supply_current"])
def test_datasheet_missing_file(bench):
    assert f"ratio/{bench}.dat: no such file" in failure(post(bench, "ratio"))


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_file():
    assert "mismatch/chain.dat: no such file" in failure(post("chain", "mismatch", range="0"))


def test_missing_directory():
    message = failure(post("ratio", None, "--dir", str(CASES / "absent")))
    assert "absent: no such directory" in message
    assert "SIGNOFF_DIR" in failure(post("ratio"))


def test_missing_column():
    assert "broken/chain.dat: no column 'vdd'" in failure(post("chain", "broken", range="0"))


def test_garbled_row():
    assert "broken/ripple.dat:4: '2.05000000e-O5' is not a number" in \
        failure(post("ripple", "broken"))


def test_duplicate_column():
    assert "broken/startup.dat:1: column 'sink0' appears more than once" in \
        failure(post("startup", "broken", ramp="1e-06"))


@pytest.mark.parametrize("bench, case, parameter", [
    ("chain", "chain", "SIGNOFF_RANGE"),
    ("startup", "startup", "SIGNOFF_RAMP"),
])
def test_missing_parameter(bench, case, parameter):
    message = failure(post(bench, case))
    assert "missing" in message and parameter in message


@pytest.mark.parametrize("bench, case, options, words", [
    ("chain", "chain", ["--range", "2"], "expected 0 or 1"),
    ("chain", "chain", ["--range", "low"], "not a number"),
    ("startup", "startup", ["--ramp=-1e-6"], "negative"),
])
def test_bad_parameter(bench, case, options, words):
    assert words in failure(post(bench, case, *options))


@pytest.mark.parametrize("bench, words", [
    ("ratio", "0 rows with range = 1"),
    ("mismatch", "2 rows, expected 1"),
    ("compliance", "does not cover 0.4 to 1.2"),
    ("supply", "does not cover 1.08 to 1.32"),
])
def test_short_tables(bench, words):
    message = failure(post(bench, "broken"))
    assert f"broken/{bench}.dat" in message and words in message


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------

def test_cases_match_their_script(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True)
    for written in tmp_path.rglob("*.dat"):
        kept = CASES / written.relative_to(tmp_path)
        assert kept.read_text() == written.read_text(), kept


# ----------------------------------------------------------------------------
# figures that are not numbers
# ----------------------------------------------------------------------------

def test_nan_figure_fails(tmp_path):
    header = "range " + " ".join(SINKS + SOURCES)
    rows = ["0 " + " ".join(["2e-05"] * 8), "1 nan " + " ".join(["1e-04"] * 7)]
    (tmp_path / "ratio.dat").write_text("\n".join([header, *rows]) + "\n")
    result = post("ratio", None, "--dir", str(tmp_path))
    assert "sink0" not in result.stdout
    assert "figure ratio is nan" in failure(result)


# ----------------------------------------------------------------------------
# step
# ----------------------------------------------------------------------------

def test_step_overshoot(tmp_path):
    # a rise of 20 mV at 2 us that peaks 5 mV over its final value: 25%
    times = [0, 1e-6, 2e-6, 2.5e-6, 3e-6, 4e-6, 5e-6, 6e-6]
    levels = [0.3, 0.3, 0.3, 0.325, 0.32, 0.32, 0.32, 0.32]
    rows = [f"{t:.6e} {v:.6e}" for t, v in zip(times, levels)]
    (tmp_path / "step.dat").write_text("\n".join(["time vbnr", *rows]) + "\n")
    found = figures(post("step", None, "--dir", str(tmp_path)))
    assert values(found, "overshoot_pct") == pytest.approx([25.0], abs=1e-6)


def test_step_side(tmp_path):
    # the PMOS line falls 10 mV and overshoots by 1 mV, the NMOS line is flat
    times = [0, 1e-6, 2e-6, 2.5e-6, 3e-6, 4e-6, 5e-6, 6e-6]
    falling = [0.8, 0.8, 0.8, 0.789, 0.79, 0.79, 0.79, 0.79]
    rows = [f"{t:.6e} 3.000000e-01 {v:.6e}" for t, v in zip(times, falling)]
    (tmp_path / "step.dat").write_text("\n".join(["time vbnr vbpr", *rows]) + "\n")
    found = figures(post("step", None, "--dir", str(tmp_path), side="1"))
    assert values(found, "overshoot_pct") == pytest.approx([10.0], abs=1e-6)
    assert "step moves nothing" in failure(post("step", None, "--dir", str(tmp_path)))


def test_boost_loop(tmp_path):
    # sink gate kicked up 4 mV, falls to 1 mV below its start and rings
    # 0.5 mV past it: 10 %. Source gate kicked down 4 mV, recovers without
    # passing its final value: 0 %.
    times = [0, 1e-6, 2e-6, 2.02e-6, 2.5e-6, 3e-6, 4e-6, 5e-6, 6e-6]
    sink = [0.4, 0.4, 0.4, 0.404, 0.3985, 0.399, 0.399, 0.399, 0.399]
    source = [0.7, 0.7, 0.7, 0.696, 0.6995, 0.6999, 0.7, 0.7, 0.7]
    rows = [f"{t:.6e} {a:.6e} {b:.6e}" for t, a, b in zip(times, sink, source)]
    (tmp_path / "boost_loop.dat").write_text("\n".join(["time vcn0 vcp0", *rows]) + "\n")
    found = figures(post("boost_loop", None, "--dir", str(tmp_path)))
    assert values(found, "rebound_pct") == pytest.approx([10.0, 0.0], abs=1e-6)

    # the same two gates in the other order
    rows = [f"{t:.6e} {b:.6e} {a:.6e}" for t, a, b in zip(times, sink, source)]
    (tmp_path / "boost_loop.dat").write_text("\n".join(["time vcn0 vcp0", *rows]) + "\n")
    found = figures(post("boost_loop", None, "--dir", str(tmp_path)))
    assert values(found, "rebound_pct") == pytest.approx([0.0, 10.0], abs=1e-6)


def test_boost_loop_missing_column(tmp_path):
    (tmp_path / "boost_loop.dat").write_text("time vcn0\n0 0.3\n1e-6 0.3\n")
    assert "vcp0" in failure(post("boost_loop", None, "--dir", str(tmp_path)))


def test_step_missing_column(tmp_path):
    (tmp_path / "step.dat").write_text("time vbn\n0 0.3\n1e-6 0.3\n")
    assert "vbnr" in failure(post("step", None, "--dir", str(tmp_path)))


# ----------------------------------------------------------------------------
# pd, wake, wake_cycle
# ----------------------------------------------------------------------------

def test_pd_larger_of_steady_and_after():
    found = figures(post("pd", "pd"))
    assert values(found, "supply_ua") == pytest.approx([0.5])
    assert values(found, "sink2_ua") == pytest.approx([0.08])
    assert values(found, "source3_ua") == pytest.approx([0.09])
    assert values(found, "sink_ua") == pytest.approx([0.08])
    assert values(found, "source_ua") == pytest.approx([0.09])
    assert values(found, "output_ua") == pytest.approx([0.09])
    assert len(found) == 12


def test_pd_without_steady_state_fails():
    assert "pd_op.dat" in failure(post("pd", "broken"))


def test_wake():
    found = figures(post("wake", "wake", range="1"))
    assert values(found, "ref_settle_us") == pytest.approx([2.97])
    assert values(found, "out_settle_us") == pytest.approx([7.92])
    assert values(found, "iout_norm") == pytest.approx([0.98])


def test_wake_unsettled_fails():
    assert "sink3" not in failure(post("wake", "broken", range="1"))
    assert "source3 not within 1%" in failure(post("wake", "broken", range="1"))


def test_wake_cycle_toggles_range():
    found = figures(post("wake_cycle", "wake_cycle", range="0"))
    assert values(found, "ramp_ref_us") == pytest.approx([1.98])
    assert values(found, "ramp_out_us") == pytest.approx([5.94])
    assert values(found, "ramp_norm") == pytest.approx([0.98])
    assert values(found, "range_ref_us") == pytest.approx([3.96])
    assert values(found, "range_out_us") == pytest.approx([8.91])
    assert values(found, "range_norm") == pytest.approx([0.98])
    assert values(found, "out_settle_us") == pytest.approx([8.91])
    assert values(found, "iout_norm") == pytest.approx([0.98])


def test_wake_cycle_range_must_be_a_level():
    assert "expected 0 or 1" in failure(post("wake_cycle", "wake_cycle", range="0.5"))
