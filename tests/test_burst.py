"""Baseline through a pulse train: traces with a known level in every window."""

import numpy as np
import pytest

from slota import burst
from slota.burst import baselines, window_mean
from slota.waveform import InputError

FIRST = 20e-6
PERIOD = 10e-6
COUNT = 10
BEFORE = 0.5e-6
SETTLED = 1.25
# short pulses, gone long before the next window opens
TAU = 25e-9
AMP = 0.0243


def pulse_times(count=COUNT):
    return FIRST + PERIOD * np.arange(count)


@pytest.fixture
def write_train(tmp_path, write_table, crrc_pulse):
    """write_train(moves_mv) -> a trace whose baseline sits moves_mv[k - 1] from the settled
    level in the window before pulse k (k = 1 .. COUNT) and after the last pulse (k = COUNT)."""
    def write(moves_mv, end=None, step=10e-9, name="burst.txt"):
        moves = np.asarray(moves_mv, dtype=float) * 1e-3
        assert moves.size == COUNT
        stop = end if end is not None else FIRST + COUNT * PERIOD + 1e-6
        t = np.arange(0.0, stop, step)
        out = np.full_like(t, SETTLED)
        # each level steps 1 us after its pulse, well clear of the windows
        for k, start in enumerate(pulse_times()):
            out[t >= start + 1e-6] = SETTLED + moves[k]
        for start in pulse_times():
            out -= crrc_pulse(t, start, TAU, AMP)
        return write_table(tmp_path / name, ["time", "out"], t, out)
    return write


def args(path, count=COUNT, **over):
    options = {"first": FIRST, "period": PERIOD, "count": count, "before": BEFORE}
    options.update(over)
    out = [path]
    for key, value in options.items():
        out += [f"--{key}", value]
    return out


# a large early move (window before pulse 3), then -0.3 mV as the largest of the last four
MOVES = [0.0, 0.5, -2.0, 0.4, 0.2, 0.1, 0.1, -0.3, 0.2, 0.05]


def test_known_answer(cli, write_train):
    run = cli(burst.main, *args(write_train(MOVES)))
    assert run.code == 0, run.err
    fig = run.figures
    assert set(fig) == {"settled_mv", "shift_mv", "worst_shift_mv"}
    assert fig["settled_mv"] == pytest.approx(1250.0, abs=1e-6)
    assert fig["shift_mv"] == pytest.approx(0.3, abs=1e-6)
    assert fig["worst_shift_mv"] == pytest.approx(2.0, abs=1e-6)
    assert "before pulse 3" in run.out


def test_worst_in_the_other_order(cli, write_train):
    # largest early move now small and positive, the worst of the train the last window
    moves = [0.0, 0.3, 0.1, 0.0, 0.0, 0.0, -0.2, 0.1, 0.0, 0.9]
    run = cli(burst.main, *args(write_train(moves)))
    fig = run.figures
    assert fig["shift_mv"] == pytest.approx(0.9, abs=1e-6)
    assert fig["worst_shift_mv"] == pytest.approx(0.9, abs=1e-6)
    assert "after the last pulse" in run.out


def test_shift_reads_the_last_four_windows_only(cli, write_train):
    # 1.5 mV in the fifth window from the end is outside, 0.25 mV in the fourth inside
    moves = [0.0, 0.0, 0.0, 0.0, 0.0, -1.5, 0.25, 0.0, 0.0, 0.0]
    fig = cli(burst.main, *args(write_train(moves))).figures
    assert fig["shift_mv"] == pytest.approx(0.25, abs=1e-6)
    assert fig["worst_shift_mv"] == pytest.approx(1.5, abs=1e-6)


def test_a_fall_counts_as_much_as_a_rise(cli, write_train):
    rise = cli(burst.main, *args(write_train([0.0] * 9 + [0.6], name="rise.txt"))).figures
    fall = cli(burst.main, *args(write_train([0.0] * 9 + [-0.6], name="fall.txt"))).figures
    assert rise["shift_mv"] == pytest.approx(0.6, abs=1e-6)
    assert fall["shift_mv"] == pytest.approx(0.6, abs=1e-6)


def test_the_mean_is_weighted_by_time():
    # a ramp from 0 to 1 V, sampled densely near its start: the mean is 0.5 V
    t = np.concatenate((np.linspace(0.0, 0.1, 200, endpoint=False), np.linspace(0.1, 1.0, 10)))
    assert window_mean(t, t, 0.0, 1.0) == pytest.approx(0.5, rel=1e-9)
    assert window_mean(t, t, 0.2, 0.8) == pytest.approx(0.5, rel=1e-9)


def test_baselines_one_a_window(crrc_pulse):
    t = np.arange(0.0, 60e-6, 10e-9)
    out = SETTLED - sum(crrc_pulse(t, start, TAU, AMP) for start in pulse_times(3))
    levels = baselines(t, out, FIRST, PERIOD, 3, BEFORE)
    assert levels.shape == (4,)
    assert levels == pytest.approx(SETTLED, abs=1e-9)


def test_a_trace_short_of_the_last_window_fails(cli, write_train):
    last = FIRST + COUNT * PERIOD
    short = write_train(MOVES, end=last - 0.2e-6)
    cli(burst.main, *args(short)).assert_failed()
    reaching = write_train(MOVES, end=last + 10e-9, name="reaching.txt")
    assert cli(burst.main, *args(reaching)).code == 0


def test_a_longer_count_than_the_trace_fails(cli, write_train):
    cli(burst.main, *args(write_train(MOVES), count=COUNT + 1)).assert_failed()


def test_a_first_window_before_the_trace_fails(cli, write_train):
    cli(burst.main, *args(write_train(MOVES), first=0.2e-6)).assert_failed()


def test_a_coarse_trace_fails(cli, write_train):
    coarse = write_train(MOVES, step=0.25e-6)
    cli(burst.main, *args(coarse)).assert_failed()


@pytest.mark.parametrize("over", [{"count": 0}, {"count": -3}, {"count": 2.5},
                                  {"before": PERIOD}, {"before": 0}, {"period": 0},
                                  {"first": "nan"}])
def test_bad_arguments_fail(cli, write_train, over):
    cli(burst.main, *args(write_train(MOVES), **over)).assert_failed()


def test_direct_call_checks_the_window():
    t = np.linspace(0.0, 1e-3, 1000)
    with pytest.raises(InputError):
        baselines(t, t, FIRST, PERIOD, 3, 2 * PERIOD)


@pytest.mark.parametrize("kind", ["missing", "empty", "blank", "header_only", "no_header",
                                  "ragged", "text", "nan", "backwards", "directory"])
def test_bad_files_fail(cli, bad_inputs, kind):
    cli(burst.main, *args(bad_inputs[kind])).assert_failed()


def test_a_lost_column_fails(cli, cases):
    # wrdata of a vector that was never made leaves the time column alone
    cli(burst.main, *args(cases / "burst" / "time_only.txt")).assert_failed()


def test_module_runs(run_module, write_train, bad_inputs):
    done = run_module("slota.burst", *args(write_train(MOVES)))
    assert done.code == 0, done.err
    assert done.figures["shift_mv"] == pytest.approx(0.3, abs=1e-6)
    run_module("slota.burst", *args(bad_inputs["missing"])).assert_failed()
