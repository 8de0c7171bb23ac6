"""Settling, excursion and peak error of the shaper output after a RANGE change."""

from __future__ import annotations

import sys
from dataclasses import dataclass

import numpy as np

from slota.pulse import measure
from slota.settle import settle_time
from slota.waveform import (InputError, Parser, Report, finite_float, positive_float,
                            read_table, run_cli)

RISING = "fast_to_slow"
FALLING = "slow_to_fast"


@dataclass(frozen=True)
class Run:
    """One transient: a static reference pulse, one RANGE change, then a pulse in the new range."""

    path: str
    direction: str
    time: np.ndarray
    out: np.ndarray
    change: float


@dataclass(frozen=True)
class Direction:
    settle_us: float
    settled: bool
    excursion_mv: float      # signed, largest distance from the new baseline
    peak_error_pct: float    # signed, against the static peak of the new range
    peak_mv: float
    static_peak_mv: float


def find_change(time, level, path: str, pin: str = "RANGE") -> tuple[str, float]:
    """Direction and time of the pin's one edge, taken where it crosses half its swing."""
    low, high = float(np.min(level)), float(np.max(level))
    swing = high - low
    if not swing > 0.5 * max(abs(low), abs(high)):
        raise InputError(f"{path}: {pin} never changes (it stays between {low:.4g} and "
                         f"{high:.4g} V)")
    middle = 0.5 * (low + high)
    above = level > middle
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if edges.size != 1:
        raise InputError(f"{path}: {pin} crosses half its swing {edges.size} times; "
                         "expected one change")
    i = int(edges[0])
    fraction = (middle - level[i]) / (level[i + 1] - level[i])
    when = float(time[i] + fraction * (time[i + 1] - time[i]))
    return (RISING if above[i + 1] else FALLING), when


def read_run(path, out_column: str, range_column: str) -> Run:
    table = read_table(path, min_rows=2)
    out = table.column(out_column)
    level = table.column(range_column)
    direction, change = find_change(table.scale, level, str(path))
    return Run(str(path), direction, table.scale, out, change)


def _window(run: Run, start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    keep = (run.time >= start) & (run.time < stop)
    return run.time[keep], run.out[keep]


def direction_figures(switched: Run, static: Run, reference_start: float, pulse_start: float,
                      charge: float, band: float) -> Direction:
    """Figures of the switched run, against the static run that starts in its new range."""
    t = switched.time
    if not t[0] <= reference_start < switched.change < pulse_start < t[-1]:
        raise InputError(f"{switched.path}: need reference start <= change < pulse start "
                         f"inside the trace, got {reference_start!r}, {switched.change!r}, "
                         f"{pulse_start!r} s in [{float(t[0])!r}, {float(t[-1])!r}]")

    reference = measure(*_window(static, static.time[0], static.change), reference_start,
                        charge, "negative")
    if reference.amplitude <= 0:
        raise InputError(f"{static.path}: the reference pulse does not go negative; "
                         "no peak to compare with")
    after = measure(*_window(switched, switched.change, np.inf), pulse_start, charge,
                    "negative")
    if after.amplitude <= 0:
        raise InputError(f"{switched.path}: the pulse after the change does not go negative")

    # the new baseline is the static run's, before its own reference pulse
    baseline = reference.baseline
    when = settle_time(t, switched.out, baseline, band, switched.change, pulse_start)
    settled = when is not None
    settle = (when if settled else pulse_start) - switched.change

    inside = (t > switched.change) & (t < pulse_start)
    edge = np.interp([switched.change, pulse_start], t, switched.out)
    span = np.concatenate((edge, switched.out[inside])) - baseline
    k = int(np.argmax(np.abs(span)))
    return Direction(settle_us=settle * 1e6, settled=settled, excursion_mv=float(span[k]) * 1e3,
                     peak_error_pct=(after.amplitude / reference.amplitude - 1.0) * 100.0,
                     peak_mv=after.amplitude * 1e3, static_peak_mv=reference.amplitude * 1e3)


FIGURES = (
    ("settle", "us", lambda result: result.settle_us),
    ("excursion", "mv", lambda result: abs(result.excursion_mv)),
    ("peak_error", "pct", lambda result: abs(result.peak_error_pct)),
)


def parser() -> Parser:
    p = Parser(prog="python -m slota.range_switch", description=__doc__.split("\n\n")[0])
    p.add_argument("runs", nargs=2, help="two transient wrdata files (time, out, range), one "
                   "starting in each range, in any order")
    p.add_argument("--reference-start", type=finite_float, required=True,
                   help="start of the static reference pulse, s")
    p.add_argument("--pulse-start", type=finite_float, required=True,
                   help="start of the pulse after the change, s")
    p.add_argument("--charge", type=positive_float, required=True, help="pulse charge, C")
    p.add_argument("--band", type=positive_float, required=True,
                   help="settling band around the new baseline, V")
    p.add_argument("--out-column", default="out", help="output column (default out)")
    p.add_argument("--range-column", default="range", help="RANGE column (default range)")
    return p


def compute(args) -> Report:
    runs = [read_run(path, args.out_column, args.range_column) for path in args.runs]
    by_direction = {run.direction: run for run in runs}
    if len(by_direction) != 2:
        raise InputError(f"both runs change RANGE {runs[0].direction.replace('_', ' ')}; "
                         "need one run in each direction")
    rising, falling = by_direction[RISING], by_direction[FALLING]
    results = {
        RISING: direction_figures(rising, falling, args.reference_start, args.pulse_start,
                                  args.charge, args.band),
        FALLING: direction_figures(falling, rising, args.reference_start, args.pulse_start,
                                   args.charge, args.band),
    }

    report = Report()
    for name, unit, pick in FIGURES:
        for direction in (RISING, FALLING):
            report.figure(f"{name}_{direction}_{unit}", pick(results[direction]))
        report.figure(f"{name}_{unit}", max(pick(result) for result in results.values()))

    for direction, result in results.items():
        words = direction.replace("_", " ")
        report.remark(f"{words}: peak {result.peak_mv:.4f} mV against {result.static_peak_mv:.4f} "
                      f"mV static, error {result.peak_error_pct:+.3f}%; largest excursion "
                      f"{result.excursion_mv:+.2f} mV from the new baseline")
        if not result.settled:
            report.remark(f"{words}: OUT is still more than {args.band * 1e3:g} mV from the new "
                          "baseline at the pulse, so the settling time is the whole wait")
    report.remark(f"settling band {args.band * 1e3:g} mV around the new range's static baseline")
    return report


def main(argv=None) -> int:
    return run_cli(parser(), compute, argv)


if __name__ == "__main__":
    sys.exit(main())
