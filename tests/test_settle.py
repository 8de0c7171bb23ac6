"""Start-up settling on signals that settle at known times."""

import math
from pathlib import Path

import numpy as np
import pytest

from slota import settle
from slota.settle import gain_band, settle_time
from slota.waveform import InputError

RAMP_END = 10e-6
PULSE = 520e-6
WINDOW_END = 520e-6
TOL = 5e-3
WINDOW_US = (WINDOW_END - RAMP_END) * 1e6

# name: (final V, initial error V, time constant s); settles tau ln(|error| / tol) after the ramp
SIGNALS = {
    "out": (0.9, -0.3, 20e-6),       # 81.9 us
    "in_v1r": (0.6, 0.2, 30e-6),     # 110.7 us
    "core_in": (0.7, 0.5, 50e-6),    # 230.3 us, the worst
    "vgf": (1.2, 0.004, 40e-6),      # never outside the band
}


def known(name):
    _, error, tau = SIGNALS[name]
    return 0.0 if abs(error) <= TOL else tau * math.log(abs(error) / TOL) * 1e6


@pytest.fixture
def grid():
    coarse = np.arange(0.0, 519.5e-6, 0.25e-6)
    fine = PULSE - 0.5e-6 + np.arange(0, 2000) * 2e-9
    return np.concatenate((coarse, fine))


def trace(t, name, signals=SIGNALS):
    final, error, tau = signals[name]
    x = np.clip(t - RAMP_END, 0.0, None)
    ramp = np.clip(t / RAMP_END, 0.0, 1.0)
    return np.where(t < RAMP_END, ramp * (final + error), final + error * np.exp(-x / tau))


def crrc(t, start, tau, amplitude):
    x = np.clip((t - start) / tau, 0.0, None)
    return amplitude * x * np.exp(1.0 - x)


@pytest.fixture
def bench(tmp_path, write_table, grid):
    """write(order, pulse_mv=100, signals=SIGNALS) -> (tran, final) for 20 fC at PULSE."""
    def write(order, pulse_mv=100.0, signals=SIGNALS):
        columns = []
        for name in order:
            v = trace(grid, name, signals)
            if name == "out":
                v = v - crrc(grid, PULSE, 250e-9, pulse_mv * 1e-3)
            columns.append(v)
        tran = write_table(tmp_path / "tran.txt", ["time", *order], grid, *columns)
        final = tmp_path / "final.txt"
        # the operating point prints node voltages as v(name)
        final.write_text("".join(f"v({n}) = {signals[n][0]:.6e}\n" for n in order))
        return tran, final
    return write


LIMITS = Path(__file__).resolve().parent / "cases" / "limits_gain.toml"


def args(tran, final, **over):
    options = {"ramp-end": RAMP_END, "tolerance": TOL, "pulse-start": PULSE, "charge": 20e-15,
               "limits": LIMITS, "gain-row": "gain", "window-end": WINDOW_END}
    options.update(over)
    out = [tran, final]
    for key, value in options.items():
        out += [f"--{key}", value]
    return out


@pytest.mark.parametrize("order, worst_column", [
    (["core_in", "out", "in_v1r", "vgf"], 1),
    (["out", "in_v1r", "vgf", "core_in"], 4),
])
def test_worst_signal_sets_the_time(cli, bench, order, worst_column):
    run = cli(settle.main, *args(*bench(order)))
    assert run.code == 0, run.err
    assert run.figures["settle_us"] == pytest.approx(known("core_in"), rel=0.005)
    assert run.figures["settled_by"] == worst_column
    assert f"column {worst_column} is core_in" in run.out
    assert "in band" in run.out


def test_each_signal_time():
    t = np.arange(0.0, 600e-6, 0.25e-6)
    for name in SIGNALS:
        when = settle_time(t, trace(t, name), SIGNALS[name][0], TOL, RAMP_END, PULSE)
        assert (when - RAMP_END) * 1e6 == pytest.approx(known(name), rel=0.005, abs=1e-9)


def test_last_excursion_counts_not_the_first():
    t = np.arange(0.0, 600e-6, 0.25e-6)
    v = trace(t, "out") + np.where((t > 300e-6) & (t < 301e-6), 0.01, 0.0)
    when = settle_time(t, v, 0.9, TOL, RAMP_END, PULSE)
    assert when == pytest.approx(301e-6, abs=0.3e-6)


def test_out_of_band_pulse_scores_the_whole_window(cli, bench):
    run = cli(settle.main, *args(*bench(["out", "in_v1r", "core_in", "vgf"], pulse_mv=30.0)))
    assert run.code == 0, run.err
    assert run.figures["settle_us"] == pytest.approx(WINDOW_US)
    assert "out of band" in run.out
    high = cli(settle.main, *args(*bench(["out", "in_v1r", "core_in", "vgf"], pulse_mv=140.0)))
    assert high.figures["settle_us"] == pytest.approx(WINDOW_US)


def test_wrong_polarity_pulse_scores_the_whole_window(cli, bench):
    run = cli(settle.main, *args(*bench(["out", "core_in"], pulse_mv=-100.0)))
    assert run.figures["settle_us"] == pytest.approx(WINDOW_US)


def test_unsettled_at_pulse_start_scores_the_whole_window(cli, bench):
    slow = dict(SIGNALS, vgf=(1.2, 0.5, 200e-6))  # needs 921 us
    run = cli(settle.main, *args(*bench(["out", "vgf", "core_in"], signals=slow)))
    assert run.code == 0, run.err
    assert run.figures["settle_us"] == pytest.approx(WINDOW_US)
    assert run.figures["settled_by"] == 2
    assert "still off" in run.out


def test_all_settled_at_ramp_end(cli, bench):
    quiet = {name: (final, 0.001, 1e-6) for name, (final, _, _) in SIGNALS.items()}
    run = cli(settle.main, *args(*bench(["out", "vgf"], signals=quiet)))
    assert run.figures["settle_us"] == 0.0


def test_gain_band_comes_from_the_named_row(cli, bench):
    assert gain_band(LIMITS, "gain") == (3.75, 6.25)
    assert gain_band(LIMITS, "gain_typical") == (4.5, 5.5)
    # 120 mV is 6 mV/fC, inside the band of gain and outside that of gain_typical
    files = bench(["out", "core_in"], pulse_mv=120.0)
    wide = cli(settle.main, *args(*files))
    assert wide.figures["settle_us"] == pytest.approx(known("core_in"), rel=0.005)
    narrow = cli(settle.main, *args(*files, **{"gain-row": "gain_typical"}))
    assert narrow.figures["settle_us"] == pytest.approx(WINDOW_US)
    assert "of row gain_typical" in narrow.out


def test_locked_gain_row_is_read():
    locked = Path(__file__).resolve().parents[1] / "signoff" / "slota.limits.toml"
    assert gain_band(locked, "gain") == (3.75, 6.25)


@pytest.mark.parametrize("limits, row, message", [
    ("limits_gain.toml", "gains", "0 rows named"),
    ("limits_gain.toml", "tpeak", "not mV/fC"),
    ("limits_gain.toml", "gain_open", "needs a min below its max"),
    ("limits_garbled.toml", "gain", "not TOML"),
    ("no_such_limits.toml", "gain", "no such file"),
])
def test_bad_gain_row_fails(cli, bench, limits, row, message):
    path = LIMITS.parent / limits
    run = cli(settle.main, *args(*bench(["out", "core_in"]), limits=path, **{"gain-row": row}))
    run.assert_failed()
    assert message in run.err
    with pytest.raises(InputError):
        gain_band(path, row)


def test_missing_final_fails(cli, bench, tmp_path):
    tran, final = bench(["out", "core_in"])
    final.write_text("v(out) = 0.9\n")
    run = cli(settle.main, *args(tran, final))
    run.assert_failed()
    assert "no final value for column 'core_in'" in run.err


@pytest.mark.parametrize("over", [
    {"ramp-end": 600e-6}, {"pulse-start": 5e-6}, {"window-end": 500e-6},
    {"pulse-start": 700e-6, "window-end": 800e-6}, {"ramp-end": -1e-6},
])
def test_inconsistent_times_fail(cli, bench, over):
    cli(settle.main, *args(*bench(["out", "core_in"]), **over)).assert_failed()


def test_missing_out_column_fails(cli, bench):
    tran, final = bench(["core_in", "vgf"])
    cli(settle.main, *args(tran, final)).assert_failed()


@pytest.mark.parametrize("kind", ["missing", "empty", "blank", "header_only", "no_header",
                                  "ragged", "text", "nan", "backwards", "directory"])
def test_bad_tran_fails(cli, bench, bad_inputs, kind):
    _, final = bench(["out", "core_in"])
    cli(settle.main, *args(bad_inputs[kind], final)).assert_failed()


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "no_values"])
def test_bad_final_fails(cli, bench, bad_inputs, cases, tmp_path, kind):
    tran, _ = bench(["out", "in_v1r"])
    no_values = tmp_path / "words.txt"
    no_values.write_text("operating point\n")
    path = {"missing": bad_inputs["missing"], "empty": bad_inputs["empty"],
            "garbled": cases / "settle_final_garbled.txt", "no_values": no_values}[kind]
    cli(settle.main, *args(tran, path)).assert_failed()


def test_module_runs(run_module, bench, bad_inputs):
    tran, final = bench(["out", "core_in"])
    done = run_module("slota.settle", *args(tran, final))
    assert done.code == 0, done.err
    assert set(done.figures) == {"settle_us", "settled_by"}
    run_module("slota.settle", *args(bad_inputs["ragged"], final)).assert_failed()
