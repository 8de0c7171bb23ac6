"""Settling after a RANGE or BLH change, on traces with known answers."""

import math

import numpy as np
import pytest

from slota import range_settle

CHANGE = 5e-6
END = 220e-6
TARGET = 1.25
BAND = 1e-3
# the RANGE edge runs from 5 us for 1 ns, and the 20 ns samples put its half swing at 5.01 us
EDGE = CHANGE + 10e-9


@pytest.fixture
def write_run(tmp_path, write_table):
    """write_run(rising, step_v, tau_s) -> (trace, final): OUT steps at the edge and decays."""
    def write(rising=True, step=20e-3, tau=10e-6, levels=None, target=TARGET, name="run",
              final_text=None, pin="range"):
        t = np.arange(0.0, END, 20e-9)
        old = TARGET - 2e-3
        out = np.where(t < EDGE, old, target + step * np.exp(-np.clip(t - EDGE, 0, None) / tau))
        if levels is None:
            low, high = (0.0, 1.8) if rising else (1.8, 0.0)
            levels = np.interp(t, [0, CHANGE, CHANGE + 1e-9, 1], [low, low, high, high])
        trace = write_table(tmp_path / f"{name}.txt", ["time", "out", pin], t, out, levels)
        final = tmp_path / f"{name}_final.txt"
        final.write_text(final_text if final_text is not None else f"out = {target!r}\n")
        return trace, final
    return write


def figures(cli, trace, final, band=BAND):
    run = cli(range_settle.main, trace, final, "--band", band)
    assert run.code == 0, run.err
    return run


# 20 mV decaying with 10 us comes within 1 mV after 10 us ln 20; -35 mV with 30 us after 30 us ln 35
@pytest.mark.parametrize("rising, step, tau, answer", [
    (True, 20e-3, 10e-6, 10 * math.log(20)),
    (False, 20e-3, 10e-6, 10 * math.log(20)),
    (True, -35e-3, 30e-6, 30 * math.log(35)),
    (False, -35e-3, 30e-6, 30 * math.log(35)),
])
def test_known_settling(cli, write_run, rising, step, tau, answer):
    run = figures(cli, *write_run(rising, step, tau))
    fig = run.figures
    assert fig["settle_us"] == pytest.approx(answer, rel=2e-3)
    assert fig["excursion_mv"] == pytest.approx(abs(step) * 1e3, rel=2e-3)
    tail = abs(step) * math.exp(-(END - 20e-9 - EDGE) / tau) * 1e3
    assert fig["end_error_mv"] == pytest.approx(tail, rel=1e-2, abs=1e-9)
    assert ("250 ns to 1 us" in run.out) == rising
    assert "whole window" not in run.out


def test_band_is_used(cli, write_run):
    # the same 20 mV step in a 2 mV band settles after 10 us ln 10
    run = figures(cli, *write_run(True, 20e-3, 10e-6), band=2e-3)
    assert run.figures["settle_us"] == pytest.approx(10 * math.log(10), rel=2e-3)


def test_target_is_the_final_value_not_the_trace_end(cli, write_run):
    # the trace ends on 1.25 V, but the operating point is 3 mV away: never settled
    trace, final = write_run(True, 20e-3, 10e-6, final_text=f"out = {TARGET + 3e-3!r}\n")
    run = figures(cli, trace, final)
    assert run.figures["settle_us"] == pytest.approx((END - 20e-9 - EDGE) * 1e6, abs=2e-3)
    assert run.figures["end_error_mv"] == pytest.approx(3.0, rel=1e-3)
    assert "whole window" in run.out


def test_unsettled_scores_the_whole_window(cli, write_run):
    # 50 mV with 100 us is still 5 mV off after 215 us
    run = figures(cli, *write_run(False, 50e-3, 100e-6))
    assert run.figures["settle_us"] == pytest.approx((END - 20e-9 - EDGE) * 1e6, abs=2e-3)
    assert "whole window" in run.out


def test_never_off_settles_at_the_edge(cli, write_run):
    run = figures(cli, *write_run(True, 0.5e-3, 10e-6))
    assert run.figures["settle_us"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("levels, message", [
    (lambda t: np.full_like(t, 1.8), "never changes"),
    (lambda t: np.where((t > 5e-6) & (t < 20e-6), 1.8, 0.0), "2 times"),
])
def test_range_must_change_once(cli, write_run, levels, message):
    t = np.arange(0.0, END, 20e-9)
    run = cli(range_settle.main, *write_run(levels=levels(t)), "--band", BAND)
    run.assert_failed()
    assert message in run.err


@pytest.mark.parametrize("text", ["", "vout = 1.25\n", "out = banana\n", "out = nan\n"])
def test_garbled_final_fails(cli, write_run, text):
    run = cli(range_settle.main, *write_run(final_text=text), "--band", BAND)
    run.assert_failed()


def test_bad_traces_fail(cli, bad_inputs, write_run):
    _, final = write_run()
    for name, path in bad_inputs.items():
        run = cli(range_settle.main, path, final, "--band", BAND)
        assert run.code != 0, name
        run.assert_failed()


def test_missing_column_fails(cli, tmp_path, write_table):
    t = np.arange(0.0, 10e-6, 20e-9)
    trace = write_table(tmp_path / "two.txt", ["time", "out"], t, np.full_like(t, 1.25))
    final = tmp_path / "final.txt"
    final.write_text("out = 1.25\n")
    cli(range_settle.main, trace, final, "--band", BAND).assert_failed()


def test_blh_pin_reads_its_own_column(cli, write_run):
    # a BLH trace has a blh column and no range column; the remark names the pin and the edge
    trace, final = write_run(True, -30e-3, 10e-6, pin="blh")
    run = cli(range_settle.main, trace, final, "--band", BAND, "--pin", "BLH")
    assert run.code == 0, run.err
    assert run.figures["settle_us"] == pytest.approx(10 * math.log(30), rel=2e-3)
    assert "BLH raised, holder on" in run.out and "250 ns" not in run.out
    # without --pin it looks for RANGE's column and fails
    cli(range_settle.main, trace, final, "--band", BAND).assert_failed()


def test_unknown_pin_is_refused(cli, write_run):
    run = cli(range_settle.main, *write_run(), "--band", BAND, "--pin", "CAL")
    assert run.code == 2


@pytest.mark.parametrize("band", ["0", "-1e-3", "x"])
def test_bad_band_fails(cli, write_run, band):
    run = cli(range_settle.main, *write_run(), "--band", band)
    assert run.code == 2
