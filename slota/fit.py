"""Fit of the channel model's parameters to block waveforms: the charge amplifier and the shaper."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize, signal

from slota.waveform import InputError, check_trace

# the model's soft limit bends as v / (1 + (v / vtop)^KNEE)^(1 / KNEE)
KNEE = 4.0
NO_LIMIT = 100.0       # V, a knee far out of the window
DRIVE_SPAN = 10e-6     # s, span of the pole-zero fit
LIMIT_FLOOR = 2e-4     # compression below this share is taken as none


@dataclass(frozen=True)
class CsaFit:
    """Charge amplifier on its bias tree; volts, seconds, farads."""

    vin: float          # IN before the pulse
    core_dc: float      # CORE with no charge and no leakage
    gain_core: float    # V/C, CORE step per charge
    tau_reset: float
    tau_rise: float
    tail: float         # share of the step that settles with tau_tail
    tau_tail: float
    vtop: float
    gain_fol: float
    residue: float      # share of the reset's decay that the pole-zero leaves
    tau_copy: float     # lag of the pole-zero's copy of the reset current
    cd: float           # differentiator capacitance seen from FOL
    rms: float          # fit residual over the peak


@dataclass(frozen=True)
class ShaperFit:
    """Shaper for one range, from a step on FOL."""

    tau_d: float
    tau_i: float
    tau_o: float
    gain: float         # AMP over the differentiator's output
    baseline: float     # OUT before the step
    peak: float         # measured excursion for the step, V (negative: OUT falls)
    t_peak: float
    rms: float


def limit(v, vtop: float):
    v = np.asarray(v, dtype=float)
    return v / (1.0 + (np.maximum(v, 0.0) / vtop) ** KNEE) ** (1.0 / KNEE)


def respond(num, den, t, u, x0=None) -> np.ndarray:
    """Output of the transfer function num/den driven by u(t), held between samples.

    The grid may be uneven; each distinct step gets its own exact discretisation, so a grid made
    of a few even stretches costs a few matrix exponentials.
    """
    a, b, c, d = signal.tf2ss(num, den)
    n = a.shape[0]
    x = np.zeros(n) if x0 is None else np.asarray(x0, dtype=float)
    y = np.empty(len(t))
    cache: dict[float, tuple[np.ndarray, np.ndarray]] = {}
    block = np.zeros((n + 1, n + 1))
    block[:n, :n] = a
    block[:n, n:] = b
    y[0] = (c @ x)[0] + d[0, 0] * u[0]
    for k in range(1, len(t)):
        step = round(float(t[k] - t[k - 1]), 15)
        if step not in cache:
            full = linalg.expm(block * step)
            cache[step] = (full[:n, :n], full[:n, n:])
        ad, bd = cache[step]
        x = ad @ x + bd[:, 0] * u[k - 1]
        y[k] = (c @ x)[0] + d[0, 0] * u[k]
    return y


def _trapezoid(t, start: float, charge: float, rise=2e-9, width=8e-9) -> np.ndarray:
    """The fixture's charge pulse as a current: 2 ns edges, 8 ns flat, charge over 10 ns."""
    level = charge / (rise + width)
    edges = [start, start + rise, start + rise + width, start + 2 * rise + width]
    return np.interp(t, edges, [0.0, level, level, 0.0], left=0.0, right=0.0)


def _core_tf(gain_core, tau_reset, tau_rise, tail, tau_tail):
    """Current into IN to CORE: integrator with decay, then the rise and the slow tail."""
    integrator = ([gain_core * tau_reset], [tau_reset, 1.0])
    rise = [tau_rise, 1.0]
    # (1 - tail) / (1 + s tau_rise) + tail / ((1 + s tau_rise)(1 + s tau_tail))
    num = np.polyadd(np.polymul([1.0 - tail], [tau_tail, 1.0]), [tail])
    den = np.polymul(rise, [tau_tail, 1.0])
    return np.polymul(integrator[0], num), np.polymul(integrator[1], den)


def _grid(span: float) -> np.ndarray:
    fine = np.linspace(0.0, 1e-6, 1001)
    coarse = np.linspace(1e-6, span, int(round((span - 1e-6) / 20e-9)) + 1)[1:]
    return np.concatenate([fine, coarse])


def _window(t, v, start, span):
    if start < t[0] or start + span > t[-1]:
        raise InputError(f"the trace from {t[0]:.3g} to {t[-1]:.3g} s does not cover "
                         f"{start:.3g} to {start + span:.3g} s")
    return np.interp(start, t, v)


def fit_csa(time, core, fol, ix, vin, *, start: float, charge: float, second_start: float,
            second_charge: float, cd: float, leakage: float) -> CsaFit:
    """Fit the charge amplifier to CORE, FOL and the current into X (held) after two pulses.

    ``ix`` is the current into the held X node, which carries Cd's current and the pole-zero
    copy of the reset's current. The first pulse sets the small-signal parameters, the second,
    larger one the soft limit at the top of the window.
    """
    t, core = check_trace(time, core, "CORE")
    _, fol = check_trace(time, fol, "FOL")
    _, ix = check_trace(time, ix, "X current")
    _, vin = check_trace(time, vin, "IN")
    if not (cd > 0 and charge > 0 and second_charge > charge and leakage >= 0):
        raise InputError("Cd and the charges must be positive, the second charge the larger")
    span = second_start - start - 2e-6
    if span < DRIVE_SPAN:
        raise InputError("the second pulse must come at least 12 us after the first")
    core0 = _window(t, core, start, span)
    fol0 = _window(t, fol, start, span)
    ix0 = _window(t, ix, start, span)
    vin0 = _window(t, vin, start, span)

    grid = _grid(span)
    measured = np.interp(start + grid, t, core) - core0
    peak = float(measured.max())
    if not peak > 0:
        raise InputError("CORE does not rise after the first pulse: wrong polarity or no pulse")
    drive = _trapezoid(grid, 0.0, charge)

    # decay: time to fall to 1/e of the peak after it
    k_peak = int(np.argmax(measured))
    below = np.nonzero(measured[k_peak:] < peak / np.e)[0]
    tau0 = float(grid[k_peak + below[0]] - grid[k_peak]) if below.size else span
    guess = np.array([np.log(peak / charge), np.log(tau0), np.log(5e-9), -3.0, np.log(100e-9)])

    def core_model(p):
        gain, tau, rise, tail, slow = np.exp(p[0]), np.exp(p[1]), np.exp(p[2]), _share(p[3]), np.exp(p[4])
        return respond(*_core_tf(gain, tau, rise, tail, slow), grid, drive)

    def residual(p):
        return (core_model(p) - measured) / peak

    best = None
    for tail_start in (-3.0, -1.5):
        guess[3] = tail_start
        result = optimize.least_squares(residual, guess, x_scale=1.0, max_nfev=400)
        if best is None or result.cost < best.cost:
            best = result
    p = best.x
    gain, tau, rise, tail, slow = np.exp(p[0]), np.exp(p[1]), np.exp(p[2]), _share(p[3]), np.exp(p[4])
    fitted = core_model(p)
    rms = float(np.sqrt(np.mean(best.fun ** 2)))

    # follower and pole-zero, from the charge into X over Cd: the follower's step and the copy
    # of the reset's decay, which reaches X through the copy's own lag
    follower = np.interp(start + grid, t, fol) - fol0
    settled = (grid > 0.2e-6) & (grid < 10e-6)
    gain_fol = float(np.dot(follower[settled], measured[settled]) / np.dot(measured[settled], measured[settled]))
    # an even grid over the first 10 us, where the shapers take their peaks, weighs every part
    # of the drive alike
    even = np.linspace(0.0, DRIVE_SPAN, int(round(DRIVE_SPAN / 5e-9)) + 1)
    core_even = respond(*_core_tf(gain, tau, rise, tail, slow), even, _trapezoid(even, 0.0, charge))
    current = np.interp(start + even, t, ix) - ix0

    def integral(v):
        return np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(even))])

    drive_x = integral(current) / cd

    def drive(p):
        lagged = respond([1.0], [np.exp(p[2]), 1.0], even, core_even)
        return p[0] * (core_even + (1.0 - p[1]) * integral(lagged) / tau)

    result = optimize.least_squares(lambda p: (drive(p) - drive_x) / peak,
                                    [gain_fol, 0.0, np.log(100e-9)], max_nfev=300)
    gain_x = float(result.x[0])
    residue = float(np.clip(result.x[1], -0.99, 0.99))
    tau_copy = float(np.exp(result.x[2]))

    # soft limit from the second pulse
    core1 = _window(t, core, second_start, 2e-6)
    later = (t > second_start) & (t < second_start + 2e-6)
    big = float(core[later].max() - core1)
    small = peak
    ratio = big / small * charge / second_charge
    dc = leakage * tau * gain
    unlimited = float(fitted.max())
    vtop = NO_LIMIT
    scale = 1.0
    if ratio < 1.0 - LIMIT_FLOOR:
        vtop, scale = _solve_limit(dc, unlimited, second_charge / charge, small, big)
    gain *= scale
    dc *= scale
    core_dc = core0 - float(limit(dc, vtop))
    return CsaFit(vin=float(vin0), core_dc=core_dc, gain_core=float(gain), tau_reset=float(tau),
                  tau_rise=float(rise), tail=float(tail), tau_tail=float(slow), vtop=float(vtop),
                  gain_fol=gain_x, residue=residue, tau_copy=tau_copy, cd=float(cd), rms=rms)


def _share(p):
    return 1.0 / (1.0 + np.exp(-p))


def _solve_limit(dc, unlimited, factor, small, big) -> tuple[float, float]:
    """Knee and gain scale so that the limited peaks of both pulses are the measured ones."""

    def scale_for(vtop):
        def small_error(s):
            return float(limit(dc * s + unlimited * s, vtop) - limit(dc * s, vtop)) - small
        return optimize.brentq(small_error, 0.5, 4.0)

    def big_error(vtop):
        s = scale_for(vtop)
        return float(limit(dc * s + factor * unlimited * s, vtop) - limit(dc * s, vtop)) - big

    low, high = 1.5 * (big + dc), NO_LIMIT
    if not big_error(low) < 0 < big_error(high):
        raise InputError(f"no knee matches the second pulse ({big * 1e3:.1f} mV against "
                         f"{factor * small * 1e3:.1f} mV linear)")
    vtop = optimize.brentq(big_error, low, high, xtol=1e-6)
    return vtop, scale_for(vtop)


def fit_shaper(time, out, *, start: float, step: float, rise: float = 1e-9) -> ShaperFit:
    """Fit the CR with the integrator and output pole to OUT after a step of ``step`` volts on FOL.

    The shape comes from a least-squares fit, the gain then from the measured peak, so the
    peak of the fit is exactly that of the transistors.
    """
    t, out = check_trace(time, out, "OUT")
    if not step > 0:
        raise InputError("the step must be positive")
    if start <= t[0] or start >= t[-1]:
        raise InputError("the step does not lie inside the trace")
    baseline = float(np.interp(start, t, out))
    after = t > start
    excursion = out[after] - baseline
    k = int(np.argmin(excursion))
    peak = float(excursion[k])
    t_peak = float(t[after][k] - start)
    if not peak < 0 or excursion.max() > abs(peak):
        raise InputError("OUT does not fall after the step: wrong polarity or no pulse")
    span = 12.0 * t_peak
    if start + span > t[-1]:
        raise InputError(f"the trace ends before 12 peaking times ({span:.3g} s) after the step")
    grid = np.linspace(0.0, span, 3001)
    measured = np.interp(start + grid, t, out) - baseline
    drive = np.clip(grid / rise, 0.0, 1.0) * step

    def shaper(p):
        gain, td, ti, to = np.exp(p)
        num = [-gain * td, 0.0]
        den = np.polymul(np.polymul([td, 1.0], [ti, 1.0]), [to, 1.0])
        return respond(num, den, grid, drive)

    def residual(p):
        return (shaper(p) - measured) / abs(peak)

    gain0 = abs(peak) / step / 0.27
    best = None
    for a, b, c in ((1.0, 1.2, 0.8), (1.5, 1.0, 0.3), (0.7, 1.5, 0.5)):
        guess = np.log([gain0, a * t_peak / 2, b * t_peak / 2, c * t_peak / 2])
        result = optimize.least_squares(residual, guess, max_nfev=400)
        if best is None or result.cost < best.cost:
            best = result
    gain, *poles = np.exp(best.x)
    gain *= peak / float(shaper(best.x).min())

    # The response fixes the three poles and the product of gain and tau_d, not which pole is the
    # differentiator's, so the slowest is named tau_d and the fastest the output pole.
    product = gain * poles[0]
    td, ti, to = sorted(poles, reverse=True)
    gain = product / td
    return ShaperFit(tau_d=float(td), tau_i=float(ti), tau_o=float(to), gain=float(gain),
                     baseline=baseline, peak=peak, t_peak=t_peak,
                     rms=float(np.sqrt(np.mean(best.fun ** 2))))
