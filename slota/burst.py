"""OUT baseline through a periodic pulse train, against the settled baseline before it.

Each baseline is the time-weighted mean of OUT over the window that ends at a pulse, and one
more window ends a period after the last pulse. shift_mv is the largest move from the settled
baseline over the last four windows (before the last three pulses and after the last), so
that a baseline still ringing at the end of the train is caught.
"""

from __future__ import annotations

import sys

import numpy as np

from slota.waveform import (InputError, Parser, Report, check_trace, finite_float,
                            positive_float, read_table, run_cli)

LAST_WINDOWS = 4
MIN_SAMPLES = 3


def window_mean(t: np.ndarray, v: np.ndarray, begin: float, end: float) -> float:
    """Time-weighted mean of v over [begin, end), the ends interpolated."""
    inside = (t > begin) & (t < end)
    if np.count_nonzero(inside) < MIN_SAMPLES:
        raise InputError(f"window {begin!r} to {end!r} s holds fewer than {MIN_SAMPLES} "
                         "samples; the trace is too coarse")
    times = np.concatenate(([begin], t[inside], [end]))
    values = np.concatenate(([np.interp(begin, t, v)], v[inside], [np.interp(end, t, v)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (end - begin))


def baselines(time, value, first: float, period: float, count: int, before: float) -> np.ndarray:
    """Baselines before every pulse and after the last, count + 1 values in volts."""
    t, v = check_trace(time, value, "burst trace")
    if count < 1:
        raise InputError(f"count {count} must be at least 1")
    if not 0 < before < period:
        raise InputError(f"window {before!r} s must be positive and shorter than the "
                         f"period {period!r} s")
    ends = first + period * np.arange(count + 1)
    if ends[0] - before < t[0]:
        raise InputError(f"the first window starts at {ends[0] - before!r} s, before the "
                         f"trace at {float(t[0])!r} s")
    if ends[-1] > t[-1]:
        raise InputError(f"the trace ends at {float(t[-1])!r} s, before the last window "
                         f"ends at {float(ends[-1])!r} s")
    return np.array([window_mean(t, v, end - before, end) for end in ends])


def parser() -> Parser:
    p = Parser(prog="python -m slota.burst", description=__doc__.split("\n\n")[0])
    p.add_argument("file", help="transient wrdata file: time, then the output column(s)")
    p.add_argument("--first", type=finite_float, required=True, help="first pulse, s")
    p.add_argument("--period", type=positive_float, required=True, help="pulse period, s")
    p.add_argument("--count", type=int, required=True, help="number of pulses")
    p.add_argument("--before", type=positive_float, required=True,
                   help="length of the window before each pulse, s")
    p.add_argument("--column", help="output column (default: out / v(out), or the only column)")
    return p


def compute(args) -> Report:
    table = read_table(args.file, min_rows=2)
    _, value = table.pick(args.column, default="out")
    levels = baselines(table.scale, value, args.first, args.period, args.count, args.before)
    settled = levels[0]
    moves = np.abs(levels[1:] - settled)
    worst = int(np.argmax(moves)) + 1

    report = Report()
    report.figure("settled_mv", settled * 1e3)
    report.figure("shift_mv", float(np.max(moves[-LAST_WINDOWS:])) * 1e3)
    report.figure("worst_shift_mv", float(moves[worst - 1]) * 1e3)
    if worst == len(levels) - 1:
        report.remark("largest move in the window after the last pulse")
    else:
        report.remark(f"largest move in the window before pulse {worst} (from 0)")
    report.remark(f"baseline after the last pulse {levels[-1] * 1e3:.4f} mV")
    return report


def main(argv=None) -> int:
    return run_cli(parser(), compute, argv)


if __name__ == "__main__":
    sys.exit(main())
