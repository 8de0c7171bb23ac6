"""Fit of the channel model's parameters to block waveforms: the charge amplifier and the shaper."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Sequence

import numpy as np
from scipy import linalg, optimize, signal

from slota.waveform import InputError, check_trace

# the model's soft limit bends as v / (1 + (v / vtop)^knee)^(1 / knee)
KNEE = 4.0             # the knee's sharpness where no large pulse bends it
KNEE_RANGE = (1.0, 20.0)
NO_LIMIT = 100.0       # V, a knee far out of the window
DRIVE_SPAN = 10e-6     # s, span of the pole-zero fit
TAIL_FROM = 4e-6       # s after the pulse, where the pole-zero's tail is judged
LIMIT_FLOOR = 2e-4     # compression below this share is taken as none
FALL = 100e-9          # s, the holder's fast-direction control following OUT down
HOLDER_SWING = (0.5, 40.0)        # e-folds
HOLDER_WIDTH = (0.2e-3, 20e-3)    # V
HOLDER_DEPTH = (0.5e-3, 100e-3)   # V
HOLDER_RATE = (100.0, 1e6)        # V/s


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
    knee: float         # sharpness of the soft limit
    rms: float          # fit residual over the peak


@dataclass(frozen=True)
class FrontFit:
    """Follower, pole-zero and differentiator for one range, from the current into SUM."""

    gain_fol: float
    residue: float      # share of the reset's decay that the pole-zero leaves
    tau_copy: float     # lag of the pole-zero's copy of the reset current
    tau_d: float        # the differentiator's time constant, loaded as in the channel
    rms: float          # fit residual over the peak


@dataclass(frozen=True)
class BackFit:
    """The shaper amplifier for one range, from a current pulse into SUM."""

    ri: float           # OUT per current into SUM, Ohm
    tau_i: float
    tau_o: float
    baseline: float     # OUT before the pulse
    rms: float          # fit residual over the peak


def limit(v, vtop: float, knee: float = KNEE):
    v = np.asarray(v, dtype=float)
    return v / (1.0 + (np.maximum(v, 0.0) / vtop) ** knee) ** (1.0 / knee)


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


def fit_csa(time, core, vin, *, start: float, charge: float,
            large: Sequence[tuple[float, float]], leakage: float) -> CsaFit:
    """Fit the charge amplifier to CORE after three pulses.

    The first pulse sets the small-signal parameters, and the two ``large`` ones, (start,
    charge) in time order with the larger charge last, the knee and the sharpness of the soft
    limit at the top of the window.
    """
    t, core = check_trace(time, core, "CORE")
    _, vin = check_trace(time, vin, "IN")
    if len(large) != 2:
        raise InputError("the knee needs exactly two large pulses")
    (start1, charge1), (start2, charge2) = large
    if not (charge > 0 and charge2 > charge1 > charge and leakage >= 0):
        raise InputError("the charges must be positive, each large charge above the one before")
    if not start < start1 < start2:
        raise InputError("the pulses must come in time order")
    span = start1 - start - 2e-6
    if span < DRIVE_SPAN:
        raise InputError("the first large pulse must come at least 12 us after the small one")
    core0 = _window(t, core, start, span)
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

    # soft limit from the two large pulses, each from the level that the pulses before left
    dc = leakage * tau * gain
    unlimited = float(fitted.max())
    pulses = []
    for big_start, big_charge in large:
        before = _window(t, core, big_start, 2e-6)
        later = (t > big_start) & (t < big_start + 2e-6)
        pulses.append((before - core0, big_charge / charge, float(core[later].max() - before)))
    vtop, knee, scale = NO_LIMIT, KNEE, 1.0
    if any(big / (factor * peak) < 1.0 - LIMIT_FLOOR for _, factor, big in pulses):
        vtop, knee, scale = _solve_limit(dc, unlimited, peak, pulses)
    gain *= scale
    dc *= scale
    core_dc = core0 - float(limit(dc, vtop, knee))
    return CsaFit(vin=float(vin0), core_dc=core_dc, gain_core=float(gain), tau_reset=float(tau),
                  tau_rise=float(rise), tail=float(tail), tau_tail=float(slow), vtop=float(vtop),
                  knee=float(knee), rms=rms)


def _integral(t, v):
    return np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])


def fit_front(time, current, csa: CsaFit, *, start: float, charge: float, cd: float) -> FrontFit:
    """Fit the follower, the pole-zero and the differentiator to the current into a held SUM.

    The current carries Cd's share of FOL's step through Rd and the pole-zero's copy of the
    reset's decay, with the follower loaded by the differentiator as in the channel. Its charge
    over Cd is matched over the first 10 us, where the shapers take their peaks.
    """
    t, current = check_trace(time, current, "SUM current")
    if not (cd > 0 and charge > 0):
        raise InputError("Cd and the charge must be positive")
    current0 = _window(t, current, start, DRIVE_SPAN)
    # 1 ns steps through the pulse's edge and 5 ns after it, each sample weighed by its step
    samples = np.concatenate([np.linspace(0.0, 200e-9, 201),
                           np.linspace(205e-9, DRIVE_SPAN, int(round((DRIVE_SPAN - 200e-9) / 5e-9)))])
    weight = np.sqrt(np.gradient(samples) / 5e-9)
    core = respond(*_core_tf(csa.gain_core, csa.tau_reset, csa.tau_rise, csa.tail, csa.tau_tail),
                   samples, _trapezoid(samples, 0.0, charge))
    # integrated on the run's own steps, which resolve the pulse's edges, then sampled
    charge_in = _integral(t, current - current0)
    measured = (np.interp(start + samples, t, charge_in) - np.interp(start, t, charge_in)) / cd
    scale = float(np.abs(measured).max())
    if not scale > 0:
        raise InputError("no current reaches SUM after the pulse")

    def drive(p):
        lagged = respond([1.0], [np.exp(p[2]), 1.0], samples, core)
        source = p[0] * (core + (1.0 - p[1]) * _integral(samples, lagged) / csa.tau_reset)
        return respond([1.0], [np.exp(p[3]), 1.0], samples, source)

    # The drift of the charge over the tail, where the holder's recovery and the baseline under
    # a pulse train are read, is matched as one more residual that weighs as much as the whole
    # curve. Without it the fit traded the tail for the first 0.5 us, and the model's OUT came
    # back 0.17 mV low at 10 us after 40 fC in the 1 us range, where the transistors' was flat.
    tail = samples >= TAIL_FROM
    drift = float(np.polyfit(samples[tail], measured[tail], 1)[0])
    tail_weight = np.sqrt(samples.size) * (samples[-1] - TAIL_FROM) / scale

    def residual(p):
        model = drive(p)
        slope = float(np.polyfit(samples[tail], model[tail], 1)[0])
        return np.append((model - measured) * weight / scale, (slope - drift) * tail_weight)

    best = None
    for tau_d in (100e-9, 500e-9):
        result = optimize.least_squares(residual, [0.85, 0.0, np.log(300e-9), np.log(tau_d)],
                                        max_nfev=400)
        if best is None or result.cost < best.cost:
            best = result
    return FrontFit(gain_fol=float(best.x[0]), residue=float(np.clip(best.x[1], -0.99, 0.99)),
                    tau_copy=float(np.exp(best.x[2])), tau_d=float(np.exp(best.x[3])),
                    rms=float(np.sqrt(np.mean(best.fun[:-1] ** 2))))


def fit_back(time, out, current, *, start: float) -> BackFit:
    """Fit the shaper amplifier's two poles and its gain to OUT after a current into SUM.

    ``current`` is the current pushed into SUM on the same time scale; OUT falls.
    """
    t, out = check_trace(time, out, "OUT")
    _, current = check_trace(time, current, "SUM drive")
    if not t[0] < start < t[-1]:
        raise InputError("the drive does not start inside the trace")
    baseline = float(np.interp(start, t, out))
    excursion = out[t > start] - baseline
    k = int(np.argmin(excursion))
    peak = float(excursion[k])
    t_peak = float(t[t > start][k] - start)
    if not peak < 0 or excursion.max() > abs(peak):
        raise InputError("OUT does not fall after the current into SUM")
    span = 12.0 * t_peak
    if start + span > t[-1]:
        raise InputError(f"the trace ends before 12 peaking times ({span:.3g} s) after the drive")
    grid = np.linspace(0.0, span, 3001)
    measured = np.interp(start + grid, t, out) - baseline
    drive = np.interp(start + grid, t, current) - float(np.interp(start, t, current))
    charge = float(_integral(grid, drive)[np.argmin(measured)])
    if not charge > 0:
        raise InputError("no charge enters SUM before OUT's peak")

    def amplifier(p):
        ri, ti, to = np.exp(p)
        return -ri * respond([1.0], np.polymul([ti, 1.0], [to, 1.0]), grid, drive)

    best = None
    for share in (0.5, 0.3, 0.1):
        guess = np.log([abs(peak) * t_peak / charge, share * t_peak, share * t_peak / 2])
        result = optimize.least_squares(lambda p: (amplifier(p) - measured) / abs(peak), guess,
                                        max_nfev=400)
        if best is None or result.cost < best.cost:
            best = result
    ri, ti, to = np.exp(best.x)
    return BackFit(ri=float(ri), tau_i=float(max(ti, to)), tau_o=float(min(ti, to)),
                   baseline=baseline, rms=float(np.sqrt(np.mean(best.fun ** 2))))


def _share(p):
    return 1.0 / (1.0 + np.exp(-p))


def _solve_limit(dc, unlimited, small, pulses) -> tuple[float, float, float]:
    """Knee, sharpness and gain scale that give the measured peaks of all three pulses.

    ``pulses`` holds (start level above the zero-charge level, charge over the small one's,
    measured peak) for each large pulse. The small pulse fixes the scale for any knee, so the
    two large ones fix the knee and its sharpness.
    """

    def scale_for(vtop, knee):
        def small_error(s):
            return float(limit(dc * s + unlimited * s, vtop, knee) - limit(dc * s, vtop, knee)) - small
        return optimize.brentq(small_error, 0.5, 4.0)

    def errors(p):
        vtop, knee = np.exp(p)
        s = scale_for(vtop, knee)
        return [(float(limit(dc * s + level + factor * unlimited * s, vtop, knee)
                       - limit(dc * s + level, vtop, knee)) - big) / big
                for level, factor, big in pulses]

    biggest = max(big + level for level, _, big in pulses)
    low = np.log([1.05 * (biggest + dc), KNEE_RANGE[0]])
    high = np.log([NO_LIMIT, KNEE_RANGE[1]])
    best = None
    for vtop0 in (1.5 * (biggest + dc), 3.0 * (biggest + dc)):
        guess = np.clip(np.log([vtop0, KNEE]), low + 1e-6, high - 1e-6)
        result = optimize.least_squares(errors, guess, bounds=(low, high), xtol=1e-10, max_nfev=200)
        if best is None or result.cost < best.cost:
            best = result
    worst = float(np.max(np.abs(best.fun)))
    if worst > 0.02:
        raise InputError(f"no knee matches both large pulses (worst peak off by {worst * 100:.2f}%)")
    vtop, knee = np.exp(best.x)
    return float(vtop), float(knee), scale_for(vtop, knee)


@dataclass(frozen=True)
class HolderFit:
    """The holder's net current into its hold node against OUT, for one range."""

    sink: float         # slow direction's constant sink, A
    cap: float          # the fast direction's limit, A
    held: float         # OUT where the two directions balance, V
    swing: float        # e-folds of the fast direction's current over the transconductor's range
    width: float        # OUT over which the transconductor's output swings, V
    depth: float        # how far below the held level the fast direction's control goes, V
    rate: float         # how fast that control comes back, V/s
    rms: float          # fit residual of the static curve, relative to the current plus the sink


def holder_current(v, sink: float, cap: float, held: float, swing: float, width: float):
    """The fast direction, exponential in the transconductor's output and limited by its cap,
    less the sink; zero at the held level. The model adds a slope of a hundredth of its own
    where this is flat, for its operating point, which the fit leaves out."""
    base = 1.0 / (1.0 / sink - 1.0 / cap)
    rising = base * np.exp(swing * np.tanh((np.asarray(v, dtype=float) - held) / width))
    return 1.0 / (1.0 / rising + 1.0 / cap) - sink


def holder_control(time, out, held: float, width: float, depth: float, rate: float):
    """The fast direction's control: OUT less the held level, no lower than ``-depth``. It falls
    with OUT within FALL but comes back up at no more than ``rate``, as the transconductor's
    output rails while OUT lies below the held level and takes microseconds to return."""
    t = np.asarray(time, dtype=float)
    target = np.maximum(np.asarray(out, dtype=float) - held, -depth)
    control = np.empty_like(t)
    control[0] = target[0]
    for k in range(1, t.size):
        step = t[k] - t[k - 1]
        gap = target[k] - control[k - 1]
        move = step * (rate * np.tanh(gap / width) + min(gap, 0.0) / FALL)
        # clamped at the target, so a coarse step never overshoots it
        control[k] = control[k - 1] + (move if abs(move) < abs(gap) else gap)
    return control


def fit_holder(out, current, time, stepped, stepped_current) -> HolderFit:
    """Fit the net current into the hold node: statically from a sweep of OUT with the hold
    node held, and the fast direction's recovery from OUT stepped down and back.

    The sink is the current's floor below the held level and the held level its zero. The cap,
    swing and width are fitted to the current relative to itself, so that the steep rise near
    the held level weighs as much as the top. The sweep must reach the floor and the top.
    """
    v, i = check_trace(out, current, "hold node current")
    crossing = np.nonzero((i[:-1] < 0) & (i[1:] >= 0))[0]
    if not (i.min() < 0 < i.max()) or crossing.size == 0:
        raise InputError("the hold node current does not change sign over the sweep of OUT")
    if crossing.size != 1:
        raise InputError(f"the hold node current crosses zero {crossing.size} times upward")
    k = int(crossing[0])
    held = float(v[k] - i[k] * (v[k + 1] - v[k]) / (i[k + 1] - i[k]))
    floor = v < held - 10e-3
    if not floor.any() or v[-1] < held + 10e-3:
        raise InputError("the sweep of OUT must reach 10 mV either side of the held level")
    sink = -float(np.mean(i[floor]))
    if not (sink > 0 and i.max() > sink):
        raise InputError("the hold node current has no floor below or no rise above the held level")
    weight = 1.0 / (np.abs(i) + sink)

    def static(p):
        return (holder_current(v, sink, sink + np.exp(p[0]), held, np.exp(p[1]), np.exp(p[2])) - i) * weight

    # bounds keep the curve's shape physical: a pure exponential is reached as a large swing over
    # a wide range, which the model cannot evaluate in double precision
    low = np.log([0.1 * i.max(), HOLDER_SWING[0], HOLDER_WIDTH[0]])
    high = np.log([100.0 * i.max(), HOLDER_SWING[1], HOLDER_WIDTH[1]])
    best = None
    for width in (1e-3, 5e-3):
        guess = np.clip(np.log([2.0 * i.max(), 8.0, width]), low + 1e-9, high - 1e-9)
        result = optimize.least_squares(static, guess, bounds=(low, high), max_nfev=400)
        if best is None or result.cost < best.cost:
            best = result
    cap = sink + float(np.exp(best.x[0]))
    swing, width = (float(x) for x in np.exp(best.x[1:]))
    rms = float(np.sqrt(np.mean(best.fun ** 2)))

    # recovery, on an even grid through the step
    t, stepped = check_trace(time, stepped, "stepped OUT")
    _, stepped_current = check_trace(time, stepped_current, "hold node current after the step")
    grid = np.arange(t[0], t[-1], 10e-9)
    drive = np.interp(grid, t, stepped)
    measured = np.interp(grid, t, stepped_current)
    if not measured.max() > 0.5 * sink:
        raise InputError("the fast direction never comes back after OUT's step")
    scale = float(np.abs(measured).max())

    def residual(p):
        control = holder_control(grid, drive, held, width, *np.exp(p))
        return (holder_current(control + held, sink, cap, held, swing, width) - measured) / scale

    low, high = np.log([HOLDER_DEPTH[0], HOLDER_RATE[0]]), np.log([HOLDER_DEPTH[1], HOLDER_RATE[1]])
    best = None
    for depth in (5e-3, 20e-3):
        result = optimize.least_squares(residual, np.log([depth, 4e3]), bounds=(low, high),
                                        max_nfev=200)
        if best is None or result.cost < best.cost:
            best = result
    depth, rate = np.exp(best.x)
    return HolderFit(sink=sink, cap=cap, held=held, swing=swing, width=width, depth=float(depth),
                     rate=float(rate), rms=rms)
