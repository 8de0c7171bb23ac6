"""Arrival generator, detector current, peak finder and pile-up count of slota.rate."""

import numpy as np
import pytest

from slota import rate
from slota.rate import RateError, arrivals, classify, detector_current, find_peaks, measure

TAU = 250e-9


def test_charge_of_the_line():
    # 140 keV / 4.64 eV = 30172 pairs
    assert rate.CHARGE == pytest.approx(30172.4 * 1.602176634e-19, rel=1e-5)
    assert rate.CHARGE == pytest.approx(4.834e-15, rel=1e-3)


# arrivals

def test_arrivals_repeat_with_their_seed():
    first = arrivals(1e5, 500, seed=7)
    assert np.array_equal(first, arrivals(1e5, 500, seed=7))
    assert not np.array_equal(first, arrivals(1e5, 500, seed=8))


@pytest.mark.parametrize("value", [1e3, 1e6])
def test_arrivals_have_the_mean_rate(value):
    times = arrivals(value, 20000, seed=140, start=1e-3)
    assert times[0] > 1e-3 and np.all(np.diff(times) > 0)
    # 20000 gaps: the mean is within 1/sqrt(20000) = 0.7% at one sigma
    assert np.mean(np.diff(times)) == pytest.approx(1 / value, rel=0.02)
    assert (times.size - 1) / (times[-1] - times[0]) == pytest.approx(value, rel=0.02)


def test_arrival_gaps_are_exponential():
    gaps = np.diff(arrivals(1e4, 20000, seed=3))
    assert np.std(gaps) / np.mean(gaps) == pytest.approx(1.0, abs=0.03)
    # share of gaps under the mean: 1 - 1/e
    assert np.mean(gaps < np.mean(gaps)) == pytest.approx(1 - np.exp(-1), abs=0.015)


@pytest.mark.parametrize("value,count", [(0.0, 10), (-1e3, 10), (float("nan"), 10), (1e3, 0)])
def test_bad_arrival_requests_fail(value, count):
    with pytest.raises(RateError):
        arrivals(value, count, seed=1)


# detector current

def test_each_pulse_carries_its_charge():
    times = np.array([1e-6, 2e-6, 2.005e-6])   # the last two overlap
    t, current = detector_current(times, 5e-15, grid=20e-9, span=500e-9)
    assert np.all(np.diff(t) > 0)
    assert np.trapezoid(current, t) == pytest.approx(15e-15, rel=1e-9)
    height = 5e-15 / 10e-9
    assert current.max() == pytest.approx(2 * height * 1, rel=0.2)
    assert current.max() > 1.5 * height
    lone = (t >= 1e-6) & (t <= 1.1e-6)
    assert np.trapezoid(current[lone], t[lone]) == pytest.approx(5e-15, rel=1e-9)


def test_grid_adds_breakpoints_only():
    times = np.array([1e-6])
    t_plain, i_plain = detector_current(times, 5e-15)
    t_grid, i_grid = detector_current(times, 5e-15, grid=20e-9, span=500e-9)
    assert t_grid.size > t_plain.size + 20
    assert np.allclose(np.interp(t_grid, t_plain, i_plain), i_grid, rtol=0, atol=1e-12)


# peak finder

def crrc_train(t, starts, heights):
    out = np.zeros_like(t)
    for start, height in zip(starts, heights):
        x = np.clip((t - start) / TAU, 0.0, None)
        out += height * x * np.exp(1.0 - x)
    return out


@pytest.fixture
def grid():
    return np.arange(0.0, 40e-6, 5e-9)


def test_peaks_of_separate_pulses(grid):
    starts, heights = [2e-6, 10e-6, 20e-6], [0.024, 0.012, 0.048]
    times, found = find_peaks(grid, crrc_train(grid, starts, heights), 0.002, 0.001)
    assert found == pytest.approx(heights, rel=1e-4)
    assert times == pytest.approx(np.array(starts) + TAU, abs=5e-9)


def test_swapped_sign_gives_no_peak(grid):
    excursion = -crrc_train(grid, [2e-6, 10e-6], [0.024, 0.024])
    times, found = find_peaks(grid, excursion, 0.002, 0.001)
    assert times.size == 0 and found.size == 0


def test_close_pulses_make_one_peak(grid):
    # 50 ns apart: the sum has one maximum, near twice the height
    times, found = find_peaks(grid, crrc_train(grid, [2e-6, 2.05e-6], [0.024, 0.024]),
                              0.002, 0.001)
    assert times.size == 1
    assert 1.8 * 0.024 < found[0] < 2.0 * 0.024


def test_pulse_on_a_tail_is_resolved_and_high(grid):
    # the second starts 3 tau after the first, on its tail of 2 tau: 3 e^-2 of its height
    times, found = find_peaks(grid, crrc_train(grid, [2e-6, 2.75e-6], [0.024, 0.024]),
                              0.002, 0.001)
    assert times.size == 2
    assert found[0] == pytest.approx(0.024, rel=2e-3)
    assert found[1] > 0.024 * 1.05


def test_threshold_and_hysteresis(grid):
    excursion = crrc_train(grid, [2e-6, 10e-6], [0.024, 0.0015])
    _, found = find_peaks(grid, excursion, 0.002, 0.001)
    assert found == pytest.approx([0.024], rel=1e-4)
    ripple = excursion + 0.0002 * np.sin(2 * np.pi * grid / 300e-9)
    _, found = find_peaks(grid, ripple, 0.002, 0.001)
    assert found.size == 1


@pytest.mark.parametrize("case", ["nan", "backwards", "short", "ragged"])
def test_peak_finder_refuses_bad_traces(grid, case):
    y = crrc_train(grid, [2e-6], [0.024])
    t = grid
    if case == "nan":
        y[100] = np.nan
    elif case == "backwards":
        t = grid.copy()
        t[50] = t[49]
    elif case == "short":
        t, y = t[:2], y[:2]
    else:
        y = y[:-1]
    with pytest.raises(RateError):
        find_peaks(t, y, 0.002, 0.001)


# pile-up count

def test_classify_counts_by_hand():
    arrival_times = [1.0, 2.0, 2.1, 5.0, 7.0]
    peaks = [1.5, 2.6, 5.5, 7.5]
    heights = [1.00, 1.90, 1.06, 0.98]
    count = classify(arrival_times, peaks, heights, isolated=1.0, window=0.05)
    assert count.pulses == 5
    assert count.piled == 2          # the two in the peak at 2.6
    assert count.off == 1            # 1.06 is 6% high
    assert count.lost_pct == pytest.approx(60.0)
    assert count.peak_shift_pct == pytest.approx((1.00 + 1.06 + 0.98) / 3 * 100 - 100)


def test_arrival_with_no_peak_is_lost():
    count = classify([1.0, 2.0], [1.5], [1.0], isolated=1.0)
    assert count.piled == 1 and count.lost_pct == pytest.approx(50.0)


def test_peak_before_any_arrival_fails():
    with pytest.raises(RateError, match="follows no arrival"):
        classify([1.0, 2.0], [0.5, 1.5], [1.0, 1.0], isolated=1.0)


def test_no_resolved_pulse_has_no_shift():
    count = classify([1.0, 1.1], [1.6], [2.0], isolated=1.0)
    with pytest.raises(RateError):
        count.peak_shift_pct


def test_measure_on_a_synthetic_run():
    t = np.arange(0.0, rate.TRAIN_AT + 40e-6, 5e-9)
    train = rate.TRAIN_AT + np.array([5e-6, 15e-6, 15.05e-6, 25e-6, 25.75e-6])
    starts = np.concatenate(([rate.REFERENCE_AT], train))
    out = 1.25 - crrc_train(t, starts, np.full(starts.size, 0.024))
    isolated, count = measure(train, t, out, TAU)
    assert isolated == pytest.approx(0.024, rel=1e-4)
    assert count.pulses == 5
    assert count.piled == 2
    # the one on a tail is resolved but high, so it is lost as well
    assert count.off == 1
    assert count.lost_pct == pytest.approx(60.0)


def test_measure_fails_when_out_rises():
    t = np.arange(0.0, rate.TRAIN_AT + 20e-6, 5e-9)
    train = rate.TRAIN_AT + np.array([5e-6])
    out = 1.25 + crrc_train(t, np.concatenate(([rate.REFERENCE_AT], train)), [0.024, 0.024])
    with pytest.raises(RateError, match="does not fall"):
        measure(train, t, out, TAU)


def test_quiet_baseline_reads_out_before_quiet_arrivals_of_the_second_half():
    peaking = 1e-6
    train = np.array([10e-6, 20e-6, 30e-6, 31e-6, 40e-6, 41e-6, 50e-6, 60e-6])
    t = np.arange(0.0, 70e-6, 10e-9)
    out = 1.25 + 2e-3 * (t > 35e-6)
    shift = rate.quiet_baseline(train, t, out, 1.25, peaking)
    # 40 us and 50 us and 60 us qualify by their gaps, 41 us does not; 31 us is in the first half
    assert shift == pytest.approx([2e-3, 2e-3, 2e-3])
    count = rate.Count(pulses=8, resolved=np.ones(8), piled=0, off=0,
                       baseline=np.concatenate([shift, shift]))
    assert count.baseline_shift_mv == pytest.approx(2.0)


def test_a_run_that_steps_over_a_pulse_fails():
    train = np.array([10e-6, 20e-6, 30e-6])
    time = np.concatenate([np.arange(0.0, 25e-6, 20e-6), [20e-6, 20.006e-6, 40e-6]])
    time = np.sort(np.unique(np.concatenate([time, [10.004e-6]])))
    with pytest.raises(RateError, match="stepped over 1 of 3 pulses, the first at 3e-05"):
        rate.stepped_over(train, time)
    rate.stepped_over(train[:2], time)


def test_largest_step_is_a_hundredth_of_the_gap_up_to_20_us():
    assert rate.largest_step(1e6) == pytest.approx(10e-9)
    assert rate.largest_step(1e3) == pytest.approx(10e-6)
    assert rate.largest_step(10.0) == pytest.approx(20e-6)


def test_baseline_shift_needs_enough_quiet_arrivals():
    count = rate.Count(pulses=8, resolved=np.ones(8), piled=0, off=0, baseline=np.array([1e-3]))
    with pytest.raises(RateError, match="quiet arrivals"):
        count.baseline_shift_mv


# inputs

def test_params_read(cases):
    rows = rate.read_params(cases / "rate" / "params.csv")
    assert [row["parameter"] for row in rows] == ["vin", "gain_core", "tau_d_fast"]
    assert rows[1]["value"] == pytest.approx(5.0435e12)
    assert rows[2]["view"] == "schematic"


@pytest.mark.parametrize("name", ["params_garbled.csv", "params_short_row.csv", "no_such.csv"])
def test_bad_params_fail(cases, name):
    with pytest.raises(RateError):
        rate.read_params(cases / "rate" / name)


def test_deck_runs_one_thread():
    from slota import corners
    corner = corners.Corner("tt", "tt", 1.8, 27.0)
    t, current = detector_current([1e-6], rate.CHARGE)
    text = rate.deck(rate.ROOT / "card.spice", rate.OSDI, corner, 1, 0, t, current, 3e-6, "out.txt")
    assert "set num_threads=1" in text
    assert ".param range_slow=1 blh_on=0 q=0" in text
    assert ".option method=trap" in text
    assert text.count("\n+ ") == t.size + 1


def test_too_few_pulses_fail(capsys):
    with pytest.raises(SystemExit) as stop:
        rate.main(["--pulses", "10"])
    assert stop.value.code == 2
