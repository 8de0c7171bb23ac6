"""Model fit on waveforms with a known answer, and on broken input."""

from __future__ import annotations

import numpy as np
import pytest

from slota import model
from slota.fit import _core_tf, _trapezoid, fit_csa, fit_shaper, limit, respond
from slota.waveform import InputError

START = 2e-6
STEP = 0.08


def shaper_trace(gain=4.6, tau_d=110e-9, tau_i=130e-9, tau_o=60e-9, baseline=1.25, sign=-1.0):
    t = np.linspace(0.0, 8e-6, 8001)
    drive = np.clip((t - START) / 1e-9, 0.0, 1.0) * STEP
    num = [sign * gain * tau_d, 0.0]
    den = np.polymul(np.polymul([tau_d, 1.0], [tau_i, 1.0]), [tau_o, 1.0])
    return t, baseline + respond(num, den, t, drive)


def test_shaper_fit_finds_the_time_constants_and_gain():
    t, out = shaper_trace()
    fit = fit_shaper(t, out, start=START, step=STEP)
    # only the set of poles and the gain times tau_d are fixed by the response
    assert fit.tau_d == pytest.approx(130e-9, rel=0.03)
    assert fit.tau_i == pytest.approx(110e-9, rel=0.03)
    assert fit.tau_o == pytest.approx(60e-9, rel=0.05)
    assert fit.gain * fit.tau_d == pytest.approx(4.6 * 110e-9, rel=0.01)
    assert fit.baseline == pytest.approx(1.25, abs=1e-9)
    assert fit.rms < 1e-3


def test_shaper_fit_follows_a_doubled_gain():
    t, out = shaper_trace(gain=9.2)
    fit = fit_shaper(t, out, start=START, step=STEP)
    assert fit.gain * fit.tau_d == pytest.approx(9.2 * 110e-9, rel=0.01)


def test_shaper_fit_refuses_a_rising_output():
    t, out = shaper_trace(sign=1.0)
    with pytest.raises(InputError, match="does not fall"):
        fit_shaper(t, out, start=START, step=STEP)


def test_shaper_fit_refuses_a_short_trace():
    t, out = shaper_trace()
    keep = t < 2.5e-6
    with pytest.raises(InputError):
        fit_shaper(t[keep], out[keep], start=START, step=STEP)


# charge amplifier with made-up parameters
TRUE = dict(gain_core=5.0e12, tau_reset=6e-6, tau_rise=3e-9, tail=0.1, tau_tail=150e-9,
            gain_fol=0.86, residue=0.06, tau_copy=300e-9, vtop=0.6)
CD = 9.5e-12
LEAKAGE = 1e-9


def csa_traces(vtop=TRUE["vtop"], sign=1.0):
    t = np.linspace(0.0, 50e-6, 25001)
    current = _trapezoid(t, START, 20e-15) + _trapezoid(t, 42e-6, 45e-15)
    p = TRUE
    signal = respond(*_core_tf(p["gain_core"], p["tau_reset"], p["tau_rise"], p["tail"], p["tau_tail"]),
                     t, current)
    dc = LEAKAGE * p["tau_reset"] * p["gain_core"]
    core_signal = limit(dc + sign * signal, vtop) - limit(dc, vtop)
    lagged = respond([1.0], [p["tau_copy"], 1.0], t, core_signal)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (lagged[1:] + lagged[:-1]) * np.diff(t))])
    drive = p["gain_fol"] * (core_signal + (1 - p["residue"]) * integral / p["tau_reset"])
    ix = CD * np.gradient(drive, t) + 40e-9
    core = 1.3 + core_signal
    fol = 0.6 + p["gain_fol"] * core_signal
    vin = np.full_like(t, 1.25)
    return t, core, fol, ix, vin


def fit(traces):
    t, core, fol, ix, vin = traces
    return fit_csa(t, core, fol, ix, vin, start=START, charge=20e-15, second_start=42e-6,
                   second_charge=45e-15, cd=CD, leakage=LEAKAGE)


def test_csa_fit_finds_gain_decay_and_pole_zero():
    result = fit(csa_traces())
    assert result.gain_core == pytest.approx(TRUE["gain_core"], rel=0.03)
    assert result.tau_reset == pytest.approx(TRUE["tau_reset"], rel=0.03)
    assert result.gain_fol == pytest.approx(TRUE["gain_fol"], rel=0.02)
    assert result.residue == pytest.approx(TRUE["residue"], abs=0.02)
    assert result.tau_copy == pytest.approx(TRUE["tau_copy"], rel=0.3)
    assert result.vtop == pytest.approx(TRUE["vtop"], rel=0.1)
    assert result.vin == pytest.approx(1.25)


def test_csa_fit_sees_no_knee_in_a_linear_amplifier():
    assert fit(csa_traces(vtop=1e3)).vtop == 100.0


def test_csa_fit_refuses_a_falling_core():
    with pytest.raises(InputError, match="does not rise"):
        fit(csa_traces(sign=-1.0))


def test_csa_fit_refuses_a_garbled_time_scale():
    t, core, fol, ix, vin = csa_traces()
    t = t.copy()
    t[100] = t[99]
    with pytest.raises(InputError, match="increase"):
        fit((t, core, fol, ix, vin))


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
