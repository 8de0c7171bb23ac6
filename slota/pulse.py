"""Pulse figures of the shaper output: peak, peaking time, conversion gain, undershoot."""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

from slota.view import bound_figure
from slota.waveform import (InputError, Parser, Report, check_trace, finite_float,
                            positive_float, read_table, run_cli)

FEMTO = 1e-15
POLARITIES = {"negative": -1.0, "positive": 1.0}
PREFIX = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)?\Z")


@dataclass(frozen=True)
class Pulse:
    """One measured pulse; volts, seconds and coulombs."""

    baseline: float     # output at the start, V
    excursion: float    # signed excursion of the main lobe from the baseline, V
    t_peak: float       # time of the main lobe's extreme after the start, s
    amplitude: float    # excursion in the expected direction, V (negative if wrong polarity)
    charge: float       # injected charge, C
    undershoot: float   # largest opposite excursion after the peak over |excursion|

    @property
    def peak_mv(self) -> float:
        return self.excursion * 1e3

    @property
    def tpeak_ns(self) -> float:
        return self.t_peak * 1e9

    @property
    def gain_mv_fc(self) -> float:
        return self.amplitude * 1e3 / (self.charge / FEMTO)

    @property
    def undershoot_pct(self) -> float:
        return self.undershoot * 100.0


def _vertex(t: np.ndarray, y: np.ndarray, k: int) -> tuple[float, float]:
    """Refine a local maximum of ``y`` at sample ``k`` by a parabola through k-1, k, k+1.

    Falls back to the sample when ``k`` is at an end of the data or the
    parabola is not concave with its vertex between the outer samples.
    """
    if k <= 0 or k >= len(t) - 1:
        return float(t[k]), float(y[k])
    x0, x1, x2 = t[k - 1], t[k], t[k + 1]
    y0, y1, y2 = y[k - 1], y[k], y[k + 1]
    d1 = (y1 - y0) / (x1 - x0)
    d2 = (y2 - y1) / (x2 - x1)
    a = (d2 - d1) / (x2 - x0)
    if not a < 0:
        return float(x1), float(y1)
    # y(x) = y0 + d1 (x - x0) + a (x - x0)(x - x1); dy/dx = 0 at the vertex.
    xv = (a * (x0 + x1) - d1) / (2.0 * a)
    if not x0 <= xv <= x2:
        return float(x1), float(y1)
    yv = y0 + d1 * (xv - x0) + a * (xv - x0) * (xv - x1)
    return float(xv), float(yv)


def measure(time, value, start: float, charge: float, polarity: str = "negative") -> Pulse:
    """Measure the pulse that starts at ``start`` in the trace (time, value)."""
    t, v = check_trace(time, value, "pulse trace")
    if polarity not in POLARITIES:
        raise InputError(f"polarity must be 'negative' or 'positive', not {polarity!r}")
    if not np.isfinite(start):
        raise InputError(f"pulse start {start!r} is not a finite time")
    if not (np.isfinite(charge) and charge > 0):
        raise InputError(f"charge {charge!r} C must be a positive number")
    if start < t[0]:
        raise InputError(f"pulse start {start!r} s is before the first sample "
                         f"at {float(t[0])!r} s")
    if start >= t[-1]:
        raise InputError(f"pulse start {start!r} s is not before the last sample "
                         f"at {float(t[-1])!r} s")
    expected = POLARITIES[polarity]
    baseline = float(np.interp(start, t, v))
    exc = v - baseline
    after = np.nonzero(t > start)[0]
    k = int(after[np.argmax(np.abs(exc[after]))])
    lobe = 1.0 if exc[k] >= 0 else -1.0
    t_ext, y_ext = _vertex(t, lobe * exc, k)
    if t_ext <= start:  # the parabola reached back over the start: keep the sample
        t_ext, y_ext = float(t[k]), float(lobe * exc[k])
    excursion = lobe * y_ext
    undershoot = 0.0
    later = np.arange(k + 1, len(t))
    if later.size and y_ext > 0:
        opposite = -lobe * exc
        j = int(later[np.argmax(opposite[later])])
        if opposite[j] > 0:
            _, depth = _vertex(t, opposite, j)
            undershoot = depth / y_ext
    # "+ 0.0" turns a flat trace's -0.0 into 0.0.
    return Pulse(baseline=baseline, excursion=excursion + 0.0, t_peak=t_ext - start,
                 amplitude=expected * excursion + 0.0, charge=float(charge), undershoot=undershoot)


def figure_prefix(text: str) -> str:
    if not PREFIX.match(text):
        raise argparse.ArgumentTypeError(f"not the start of a figure name: {text!r}")
    return text


def parser() -> Parser:
    p = Parser(prog="python -m slota.pulse", description=__doc__.split("\n\n")[0])
    p.add_argument("file", help="transient wrdata file: time, then the output column(s)")
    p.add_argument("--start", type=finite_float, required=True, help="pulse start, s")
    p.add_argument("--charge", type=positive_float, required=True, help="pulse charge, C")
    p.add_argument("--column", help="output column (default: out / v(out), or the only column)")
    p.add_argument("--polarity", choices=sorted(POLARITIES), default="negative",
                   help="expected direction of the output (default: negative, OUT falls)")
    p.add_argument("--extracted", metavar="CELL",
                   help="tpeak_ns binds on this cell's extracted view (e.g. csa_core)")
    p.add_argument("--prefix", type=figure_prefix, default="",
                   help="text in front of every figure name (e.g. fast_)")
    return p


def compute(args) -> Report:
    table = read_table(args.file, min_rows=2)
    name, value = table.pick(args.column, default="out")
    pulse = measure(table.scale, value, args.start, args.charge, args.polarity)
    prefix = args.prefix
    report = Report()
    report.figure(prefix + "peak_mv", pulse.peak_mv)
    bound_figure(report, prefix + "tpeak_ns", pulse.tpeak_ns, args.extracted)
    report.figure(prefix + "gain_mv_fc", pulse.gain_mv_fc)
    report.figure(prefix + "undershoot_pct", pulse.undershoot_pct)
    if pulse.amplitude <= 0:
        report.remark(f"column {name} never moves {args.polarity} from its baseline "
                      "more than it moves the other way: wrong polarity or no pulse")
    return report


def main(argv=None) -> int:
    return run_cli(parser(), compute, argv)


if __name__ == "__main__":
    sys.exit(main())
