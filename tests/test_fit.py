"""Model fit on waveforms with a known answer, and on broken input."""

from __future__ import annotations

import numpy as np
import pytest

from slota import model
from slota.fit import (_core_tf, _trapezoid, fit_back, fit_csa, fit_front, fit_holder,
                        holder_control, holder_current, limit, respond)
from slota.waveform import InputError

START = 2e-6
LARGE = ((42e-6, 30e-15), (72e-6, 45e-15))


# charge amplifier, follower and differentiator with made-up parameters
TRUE = dict(gain_core=5.0e12, tau_reset=6e-6, tau_rise=3e-9, tail=0.1, tau_tail=150e-9,
            gain_fol=0.86, residue=0.06, tau_copy=300e-9, tau_d=480e-9, vtop=0.6, knee=3.0)
CD = 9.5e-12
LEAKAGE = 1e-9


def core_trace(vtop=TRUE["vtop"], knee=TRUE["knee"], sign=1.0):
    t = np.linspace(0.0, 78e-6, 39001)
    current = _trapezoid(t, START, 20e-15) + sum(_trapezoid(t, s, q) for s, q in LARGE)
    p = TRUE
    signal = respond(*_core_tf(p["gain_core"], p["tau_reset"], p["tau_rise"], p["tail"], p["tau_tail"]),
                     t, current)
    dc = LEAKAGE * p["tau_reset"] * p["gain_core"]
    core = 1.3 + limit(dc + sign * signal, vtop, knee) - limit(dc, vtop, knee)
    return t, core, np.full_like(t, 1.25)


def fit(traces):
    t, core, vin = traces
    return fit_csa(t, core, vin, start=START, charge=20e-15, large=LARGE, leakage=LEAKAGE)


def test_csa_fit_finds_gain_decay_and_knee():
    result = fit(core_trace())
    assert result.gain_core == pytest.approx(TRUE["gain_core"], rel=0.03)
    assert result.tau_reset == pytest.approx(TRUE["tau_reset"], rel=0.03)
    assert result.vtop == pytest.approx(TRUE["vtop"], rel=0.1)
    assert result.knee == pytest.approx(TRUE["knee"], rel=0.15)
    assert result.vin == pytest.approx(1.25)


def test_csa_fit_sees_no_knee_in_a_linear_amplifier():
    assert fit(core_trace(vtop=1e3)).vtop == 100.0


def test_csa_fit_refuses_a_falling_core():
    with pytest.raises(InputError, match="does not rise"):
        fit(core_trace(sign=-1.0))


def test_csa_fit_refuses_a_garbled_time_scale():
    t, core, vin = core_trace()
    t = t.copy()
    t[100] = t[99]
    with pytest.raises(InputError, match="increase"):
        fit((t, core, vin))


def test_csa_fit_wants_two_large_pulses():
    t, core, vin = core_trace()
    with pytest.raises(InputError, match="two large"):
        fit_csa(t, core, vin, start=START, charge=20e-15, large=LARGE[:1], leakage=LEAKAGE)


def front_trace(csa):
    p = TRUE
    t = np.linspace(0.0, 14e-6, 14001)
    core = respond(*_core_tf(csa.gain_core, csa.tau_reset, csa.tau_rise, csa.tail, csa.tau_tail),
                   t, _trapezoid(t, START, 20e-15))
    lagged = respond([1.0], [p["tau_copy"], 1.0], t, core)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (lagged[1:] + lagged[:-1]) * np.diff(t))])
    source = p["gain_fol"] * (core + (1 - p["residue"]) * integral / csa.tau_reset)
    charge = respond([1.0], [p["tau_d"], 1.0], t, source) * CD
    return t, np.gradient(charge, t) + 40e-9


def test_front_fit_finds_follower_pole_zero_and_differentiator():
    csa = fit(core_trace())
    result = fit_front(*front_trace(csa), csa, start=START, charge=20e-15, cd=CD)
    assert result.gain_fol == pytest.approx(TRUE["gain_fol"], rel=0.02)
    assert result.residue == pytest.approx(TRUE["residue"], abs=0.02)
    assert result.tau_copy == pytest.approx(TRUE["tau_copy"], rel=0.3)
    assert result.tau_d == pytest.approx(TRUE["tau_d"], rel=0.02)


def test_front_fit_refuses_no_current():
    csa = fit(core_trace())
    t, _ = front_trace(csa)
    with pytest.raises(InputError, match="no current"):
        fit_front(t, np.full_like(t, 40e-9), csa, start=START, charge=20e-15, cd=CD)


def back_trace(ri=238e3, tau_i=480e-9, tau_o=300e-9, sign=1.0):
    t = np.linspace(0.0, 16e-6, 16001)
    drive = np.where(t > START, 1.6e-6 * np.exp(-(t - START) / 480e-9), 0.0)
    out = 1.25 - sign * ri * respond([1.0], np.polymul([tau_i, 1.0], [tau_o, 1.0]), t, drive)
    return t, out, drive


def test_back_fit_finds_gain_and_poles():
    t, out, drive = back_trace()
    result = fit_back(t, out, drive, start=START)
    assert result.ri == pytest.approx(238e3, rel=0.01)
    assert result.tau_i == pytest.approx(480e-9, rel=0.03)
    assert result.tau_o == pytest.approx(300e-9, rel=0.05)
    assert result.baseline == pytest.approx(1.25, abs=1e-9)


def test_back_fit_refuses_a_rising_output():
    t, out, drive = back_trace(sign=-1.0)
    with pytest.raises(InputError, match="does not fall"):
        fit_back(t, out, drive, start=START)


def test_back_fit_refuses_a_short_trace():
    t, out, drive = back_trace()
    keep = t < 3e-6
    with pytest.raises(InputError, match="ends before"):
        fit_back(t[keep], out[keep], drive[keep], start=START)


def holder_traces(depth=12e-3, rate=4e3):
    sink, cap, held, swing, width = 3.4e-9, 340e-9, 1.2501, 4.7, 2.8e-3
    v = np.arange(1.23, 1.28, 0.1e-3)
    t = np.linspace(0.0, 20e-6, 2001)
    stepped = held + np.interp(t, [0, 1e-6, 1.01e-6, 4e-6, 4.01e-6, 20e-6], [0, 0, -0.2, -0.2, 2e-3, 2e-3])
    control = holder_control(t, stepped, held, width, depth, rate)
    return (v, holder_current(v, sink, cap, held, swing, width), t, stepped,
            holder_current(control + held, sink, cap, held, swing, width))


def test_holder_fit_finds_the_static_curve_and_the_recovery():
    v, static, *recovery = holder_traces()
    result = fit_holder(v, static, *recovery)
    assert result.sink == pytest.approx(3.4e-9, rel=0.01)
    assert result.held == pytest.approx(1.2501, abs=1e-5)
    # over a sweep that stops short of the cap, cap and swing trade against each other, so the
    # curve is checked and not the two
    fitted = holder_current(v, result.sink, result.cap, result.held, result.swing, result.width)
    assert np.max(np.abs(fitted - static) / (np.abs(static) + 3.4e-9)) < 0.02
    assert result.depth == pytest.approx(12e-3, rel=0.1)
    assert result.rate == pytest.approx(4e3, rel=0.1)


def test_holder_fit_refuses_a_sweep_that_never_crosses():
    v, _, t, stepped, current = holder_traces()
    with pytest.raises(InputError, match="does not change sign"):
        fit_holder(v, np.full_like(v, -3e-9), t, stepped, current)


def test_holder_fit_refuses_a_fast_direction_that_never_returns():
    v, static, t, stepped, _ = holder_traces()
    with pytest.raises(InputError, match="never comes back"):
        fit_holder(v, static, t, stepped, np.full_like(t, -3.4e-9))


def test_operating_point_file_must_parse(tmp_path):
    good = tmp_path / "dc.txt"
    good.write_text("fol_dc 0.61\ncd 9.7E-12\n")
    assert model.read_values(good) == {"fol_dc": 0.61, "cd": 9.7e-12}
    bad = tmp_path / "bad.txt"
    bad.write_text("fol_dc 0.61\ncd = nothing here\n")
    with pytest.raises(InputError, match="unparsed"):
        model.read_values(bad)
    with pytest.raises(OSError):
        model.read_values(tmp_path / "missing.txt")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_RANGE_SLOW"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench"]) == 1
    assert "sign-off environment" in capsys.readouterr().err
