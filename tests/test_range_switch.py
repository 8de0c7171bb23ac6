"""RANGE change: settling, excursion and peak error on traces with known answers."""

import math
import re

import numpy as np
import pytest

from slota import range_switch

REFERENCE = 2e-6
CHANGE = 15e-6
PULSE = 35e-6
BAND = 1e-3
BASELINE = {"fast": 1.20, "slow": 1.19}
TAU = {"fast": 250e-9, "slow": 1e-6}
# the RANGE edge runs from 15 us for 1 ns, so it crosses half its swing 0.5 ns later
EDGE = CHANGE + 0.5e-9


def crrc(t, start, tau, amplitude):
    x = np.clip((t - start) / tau, 0.0, None)
    return amplitude * x * np.exp(1.0 - x)


@pytest.fixture
def write_run(tmp_path, write_table):
    """write_run(first, static_v, step_v, tau_s, after_v) -> a run starting in range FIRST."""
    def write(first, static, step, tau, after, name=None, polarity=1.0, levels=None):
        second = "slow" if first == "fast" else "fast"
        t = np.arange(0.0, 42e-6, 2e-9)
        out = np.where(t < EDGE, BASELINE[first] - crrc(t, REFERENCE, TAU[first], static),
                       BASELINE[second] + step * np.exp(-np.clip(t - EDGE, 0, None) / tau)
                       - polarity * crrc(t, PULSE, TAU[second], after))
        if levels is None:
            high = 1.8 if first == "fast" else 0.0
            levels = np.interp(t, [0, CHANGE, CHANGE + 1e-9, 1], [1.8 - high, 1.8 - high,
                                                                   high, high])
        path = tmp_path / f"{name or first}.txt"
        return write_table(path, ["time", "out", "range"], t, out, levels)
    return write


def arguments(*runs, **over):
    options = {"reference-start": REFERENCE, "pulse-start": PULSE, "charge": 20e-15,
               "band": BAND}
    options.update(over)
    out = list(runs)
    for key, value in options.items():
        out += [f"--{key}", value]
    return out


# fast_to_slow: settles 2 us ln 25 after a +25 mV step, peak 93.1 mV against 95 mV static (-2%)
# slow_to_fast: settles 1 us ln 30 after a -30 mV step, peak 101 mV against 100 mV static (+1%)
FIRST = {"fast": (0.100, 25e-3, 2e-6, 0.0931), "slow": (0.095, -30e-3, 1e-6, 0.101)}
FIRST_ANSWER = {"settle": (2 * math.log(25), math.log(30)), "excursion": (25.0, 30.0),
                "peak_error": (2.0, 1.0)}
# the same, with the larger value in the other direction
SECOND = {"fast": (0.100, 30e-3, 1e-6, 0.09595), "slow": (0.095, -25e-3, 2e-6, 0.098)}
SECOND_ANSWER = {"settle": (math.log(30), 2 * math.log(25)), "excursion": (30.0, 25.0),
                 "peak_error": (1.0, 2.0)}
UNITS = {"settle": "us", "excursion": "mv", "peak_error": "pct"}


@pytest.mark.parametrize("values, answer", [(FIRST, FIRST_ANSWER), (SECOND, SECOND_ANSWER)])
@pytest.mark.parametrize("order", ["fast_first", "slow_first"])
def test_known_answers_in_both_orders(cli, write_run, values, answer, order):
    fast = write_run("fast", *values["fast"])
    slow = write_run("slow", *values["slow"])
    runs = (fast, slow) if order == "fast_first" else (slow, fast)
    run = cli(range_switch.main, *arguments(*runs))
    assert run.code == 0, run.err
    fig = run.figures
    for name, (rising, falling) in answer.items():
        unit = UNITS[name]
        tolerance = {"rel": 5e-3} if name != "peak_error" else {"abs": 0.01}
        assert fig[f"{name}_fast_to_slow_{unit}"] == pytest.approx(rising, **tolerance)
        assert fig[f"{name}_slow_to_fast_{unit}"] == pytest.approx(falling, **tolerance)
        assert fig[f"{name}_{unit}"] == pytest.approx(max(rising, falling), **tolerance)
    assert "still more than" not in run.out


def test_signs_are_remarked(cli, write_run):
    run = cli(range_switch.main, *arguments(write_run("fast", *FIRST["fast"]),
                                            write_run("slow", *FIRST["slow"])))
    assert "fast to slow: peak 93.1" in run.out and "error -2.000%" in run.out
    excursions = [float(x) for x in re.findall(r"excursion ([-+][0-9.]+) mV", run.out)]
    assert excursions == [pytest.approx(25.0, rel=5e-3), pytest.approx(-30.0, rel=5e-3)]
    assert "slow to fast: peak 101.0" in run.out and "error +1.000%" in run.out


def test_unsettled_scores_the_whole_wait(cli, write_run):
    # 25 mV decaying over 20 us is still 9 mV off at the pulse
    slow_settling = write_run("fast", 0.100, 25e-3, 20e-6, 0.095)
    run = cli(range_switch.main, *arguments(slow_settling, write_run("slow", *FIRST["slow"])))
    assert run.code == 0, run.err
    # the 2 ns samples put the RANGE edge up to 1 ns late
    assert run.figures["settle_fast_to_slow_us"] == pytest.approx((PULSE - EDGE) * 1e6, abs=2e-3)
    assert "still more than 1 mV" in run.out


def test_same_direction_twice_fails(cli, write_run):
    one = write_run("fast", *FIRST["fast"], name="one")
    two = write_run("fast", *FIRST["fast"], name="two")
    run = cli(range_switch.main, *arguments(one, two))
    run.assert_failed()
    assert "one run in each direction" in run.err


@pytest.mark.parametrize("levels, message", [
    (lambda t: np.full_like(t, 1.8), "never changes"),
    (lambda t: np.where((t > 15e-6) & (t < 20e-6), 1.8, 0.0), "2 times"),
])
def test_range_must_change_once(cli, write_run, levels, message):
    t = np.arange(0.0, 42e-6, 2e-9)
    bad = write_run("fast", *FIRST["fast"], name="bad", levels=levels(t))
    run = cli(range_switch.main, *arguments(bad, write_run("slow", *FIRST["slow"])))
    run.assert_failed()
    assert message in run.err


@pytest.mark.parametrize("over", [
    {"pulse-start": 10e-6}, {"pulse-start": 50e-6}, {"reference-start": 20e-6},
    {"reference-start": -1e-6}, {"band": 0},
])
def test_inconsistent_times_fail(cli, write_run, over):
    runs = write_run("fast", *FIRST["fast"]), write_run("slow", *FIRST["slow"])
    cli(range_switch.main, *arguments(*runs, **over)).assert_failed()


def test_positive_pulse_fails(cli, write_run):
    up = write_run("fast", 0.100, 25e-3, 2e-6, 0.0931, polarity=-1.0)
    run = cli(range_switch.main, *arguments(up, write_run("slow", *FIRST["slow"])))
    run.assert_failed()
    assert "does not go negative" in run.err


def test_missing_column_fails(cli, write_run, tmp_path, write_table):
    t = np.arange(0.0, 42e-6, 2e-9)
    only_out = write_table(tmp_path / "only_out.txt", ["time", "out"], t, np.full_like(t, 1.2))
    run = cli(range_switch.main, *arguments(only_out, write_run("slow", *FIRST["slow"])))
    run.assert_failed()
    assert "no column 'range'" in run.err


@pytest.mark.parametrize("kind", ["missing", "empty", "blank", "header_only", "no_header",
                                  "ragged", "text", "nan", "backwards", "directory"])
def test_bad_files_fail(cli, write_run, bad_inputs, kind):
    good = write_run("slow", *FIRST["slow"])
    cli(range_switch.main, *arguments(bad_inputs[kind], good)).assert_failed()
    cli(range_switch.main, *arguments(good, bad_inputs[kind])).assert_failed()


def test_module_runs(run_module, write_run, bad_inputs):
    fast, slow = write_run("fast", *FIRST["fast"]), write_run("slow", *FIRST["slow"])
    done = run_module("slota.range_switch", *arguments(fast, slow))
    assert done.code == 0, done.err
    assert len(done.figures) == 9
    run_module("slota.range_switch", *arguments(fast, bad_inputs["ragged"])).assert_failed()
