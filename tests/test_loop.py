"""Phase margin of analytic loop gains."""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from slota import loop
from slota.loop import phase_margin

F = np.logspace(0, 9, 181)  # 1 Hz to 1 GHz, 20 points per decade


def two_pole_answer(a0, f1, f2):
    """Exact unity crossing and phase margin of a0 / ((1 + jf/f1)(1 + jf/f2))."""
    # (1 + u/f1^2)(1 + u/f2^2) = a0^2 with u = f^2
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - a0 ** 2
    u = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    fu = math.sqrt(u)
    pm = 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2))
    return fu, pm


def write_loop(write_table, path, t):
    return write_table(path, ["frequency", "t", "t"], F, t.real, t.imag)


@pytest.mark.parametrize("a0, f1, f2", [(1e3, 1e3, 1.5e6), (1e4, 10.0, 3e5), (300.0, 1e4, 2e7)])
def test_two_pole_loop(tmp_path, cli, write_table, a0, f1, f2):
    t = a0 / ((1 + 1j * F / f1) * (1 + 1j * F / f2))
    path = write_loop(write_table, tmp_path / "loop.txt", t)
    run = cli(loop.main, path)
    assert run.code == 0, run.err
    fu, pm = two_pole_answer(a0, f1, f2)
    assert set(run.figures) == {"pm_deg", "ugf_mhz"}
    assert run.figures["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert run.figures["ugf_mhz"] == pytest.approx(fu / 1e6, rel=0.01)


def test_phase_is_unwrapped_past_minus_180():
    # three equal poles: the phase passes -180 before |T| reaches 1, so PM < 0
    a0, fp = 1e3, 1e4
    t = a0 / (1 + 1j * F / fp) ** 3
    fu = fp * math.sqrt(a0 ** (2 / 3) - 1)
    pm = 180 - 3 * math.degrees(math.atan(fu / fp))
    margin = phase_margin(F, t.real, t.imag)
    assert pm < -40
    assert margin.pm_deg == pytest.approx(pm, abs=0.1)
    assert margin.ugf_hz == pytest.approx(fu, rel=0.01)


def test_first_crossing_is_used():
    # |T| falls through 1 near 500 kHz, then three zeros lift it above 1 again past ~45 MHz
    def gain(f):
        return 500 / (1 + 1j * f / 1e3) * (1 + 1j * f / 1e7) ** 3

    fu = brentq(lambda f: abs(gain(f)) - 1, 1e5, 1e6)
    pm = 180 + math.degrees(np.angle(gain(fu)))
    t = gain(F)
    assert abs(t[-1]) > 1
    margin = phase_margin(F, t.real, t.imag)
    assert margin.ugf_hz == pytest.approx(fu, rel=0.01)
    assert margin.pm_deg == pytest.approx(pm, abs=0.1)


def test_never_crossing_fails(tmp_path, cli, write_table):
    t = 1e3 / (1 + 1j * F / 1e3) * (1 + 1j * F / 1e5)  # levels off at |T| = 10
    path = write_loop(write_table, tmp_path / "flat.txt", t)
    run = cli(loop.main, path)
    run.assert_failed()
    assert "never falls through 1" in run.err


def test_below_one_at_the_start_fails(tmp_path, cli, write_table):
    t = 0.5 / (1 + 1j * F / 1e3)
    run = cli(loop.main, write_loop(write_table, tmp_path / "small.txt", t))
    run.assert_failed()
    assert "<= 1 at the lowest frequency" in run.err


def test_negative_return_ratio_fails(tmp_path, cli, write_table):
    t = -1e3 / (1 + 1j * F / 1e3)
    run = cli(loop.main, write_loop(write_table, tmp_path / "neg.txt", t))
    run.assert_failed()
    assert "positive real" in run.err


def test_wrong_column_count_fails(tmp_path, cli, write_table):
    path = write_table(tmp_path / "mag.txt", ["frequency", "mag"], F, 1e3 / F)
    cli(loop.main, path).assert_failed()


@pytest.mark.parametrize("kind", ["missing", "empty", "blank", "header_only", "no_header",
                                  "ragged", "text", "nan", "backwards", "directory"])
def test_bad_files_fail(cli, bad_inputs, kind):
    cli(loop.main, bad_inputs[kind]).assert_failed()


def test_module_runs(tmp_path, run_module, write_table, bad_inputs):
    t = 1e3 / ((1 + 1j * F / 1e3) * (1 + 1j * F / 1.5e6))
    done = run_module("slota.loop", write_loop(write_table, tmp_path / "l.txt", t))
    assert done.code == 0, done.err
    assert done.figures["pm_deg"] == pytest.approx(two_pole_answer(1e3, 1e3, 1.5e6)[1], abs=0.5)
    run_module("slota.loop", bad_inputs["text"]).assert_failed()
