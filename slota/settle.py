"""Start-up settling time after a supply ramp, judged by a working pulse afterwards."""

from __future__ import annotations

import sys
import tomllib
from dataclasses import dataclass

import numpy as np

from slota.pulse import POLARITIES, measure
from slota.waveform import (InputError, Parser, Report, finite_float, normalize_name,
                            positive_float, read_table, read_text, read_values, run_cli)

GAIN_UNIT = "mV/fC"


@dataclass(frozen=True)
class Settling:
    column: int
    name: str
    time: float | None  # absolute settle time, s; None if still off at the pulse start


def settle_time(t, v, final: float, tolerance: float, ramp_end: float,
                pulse_start: float) -> float | None:
    """Last time in (ramp_end, pulse_start) at which |v - final| exceeds the tolerance.

    The window is bounded by the trace interpolated at the ramp end and at the
    pulse start; the returned time is where the error comes back within the
    tolerance after its last excess.  Returns ``ramp_end`` if it never
    exceeds and None if it still exceeds at the pulse start.
    """
    inside = (t > ramp_end) & (t < pulse_start)
    tw = np.concatenate(([ramp_end], t[inside], [pulse_start]))
    vw = np.concatenate(([np.interp(ramp_end, t, v)], v[inside], [np.interp(pulse_start, t, v)]))
    err = vw - final
    over = np.abs(err) > tolerance
    if over[-1]:
        return None
    if not over.any():
        return float(ramp_end)
    i = int(np.nonzero(over)[0][-1])
    target = np.sign(err[i]) * tolerance
    frac = (target - err[i]) / (err[i + 1] - err[i])
    return float(tw[i] + frac * (tw[i + 1] - tw[i]))


def gain_band(path, row: str) -> tuple[float, float]:
    """Lower and upper limit of a conversion-gain row of a sign-off limits file."""
    try:
        limits = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as exc:
        raise InputError(f"{path}: not TOML ({exc})") from None
    found = [spec for spec in limits.get("spec", []) if spec.get("name") == row]
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} rows named {row!r}, need exactly one")
    spec = found[0]
    if spec.get("unit") != GAIN_UNIT:
        raise InputError(f"{path}: row {row} is in {spec.get('unit')!r}, not {GAIN_UNIT}")
    low, high = spec.get("min"), spec.get("max")
    if not all(isinstance(value, (int, float)) for value in (low, high)) or not low < high:
        raise InputError(f"{path}: row {row} needs a min below its max, has {low!r} and {high!r}")
    return float(low), float(high)


def _final_for(finals: dict[str, float], name: str, path: str) -> float:
    if name in finals:
        return finals[name]
    hits = [key for key in finals if normalize_name(key) == normalize_name(name)]
    if len(hits) > 1:
        raise InputError(f"{path}: final value of {name!r} is ambiguous ({', '.join(hits)})")
    if not hits:
        raise InputError(f"{path}: no final value for column {name!r}")
    return finals[hits[0]]


def parser() -> Parser:
    p = Parser(prog="python -m slota.settle", description=__doc__.split("\n\n")[0])
    p.add_argument("tran", help="transient wrdata file: time, signal columns")
    p.add_argument("final", help="'name = value' lines: DC operating point of each signal")
    p.add_argument("--ramp-end", type=finite_float, required=True, help="end of the supply ramp, s")
    p.add_argument("--tolerance", type=positive_float, required=True, help="settling band, V")
    p.add_argument("--pulse-start", type=finite_float, required=True, help="check pulse start, s")
    p.add_argument("--charge", type=positive_float, required=True, help="check pulse charge, C")
    p.add_argument("--limits", required=True, help="sign-off limits file holding the gain row")
    p.add_argument("--gain-row", required=True,
                   help="row of the limits file whose band the pulse gain must meet, mV/fC")
    p.add_argument("--window-end", type=finite_float, required=True,
                   help="end of the settling window, s; an unsettled run scores the whole window")
    p.add_argument("--out-column", default="out", help="column of the pulse (default out)")
    p.add_argument("--polarity", choices=sorted(POLARITIES), default="negative",
                   help="expected direction of the pulse (default negative)")
    return p


def compute(args) -> Report:
    gain_min, gain_max = gain_band(args.limits, args.gain_row)
    if not args.ramp_end < args.pulse_start <= args.window_end:
        raise InputError("need --ramp-end < --pulse-start <= --window-end, got "
                         f"{args.ramp_end!r}, {args.pulse_start!r}, {args.window_end!r}")
    table = read_table(args.tran, min_rows=2)
    t = table.scale
    if args.ramp_end < t[0]:
        raise InputError(f"{args.tran}: ramp end {args.ramp_end!r} s is before the first "
                         f"sample at {float(t[0])!r} s")
    if args.pulse_start >= t[-1]:
        raise InputError(f"{args.tran}: pulse start {args.pulse_start!r} s is not before the "
                         f"last sample at {float(t[-1])!r} s")
    finals = read_values(args.final)
    out_index = table.index(args.out_column)

    results = []
    for column, name in enumerate(table.names[1:], start=1):
        final = _final_for(finals, name, args.final)
        when = settle_time(t, table.data[:, column], final, args.tolerance,
                           args.ramp_end, args.pulse_start)
        results.append(Settling(column, name, when))

    pulse = measure(t, table.data[:, out_index], args.pulse_start, args.charge, args.polarity)
    window_us = (args.window_end - args.ramp_end) * 1e6

    unsettled = [r for r in results if r.time is None]
    worst = unsettled[0] if unsettled else max(results, key=lambda r: r.time)
    report = Report()
    gain_ok = gain_min <= pulse.gain_mv_fc <= gain_max
    if unsettled:
        report.figure("settle_us", window_us)
    elif not gain_ok:
        report.figure("settle_us", window_us)
    else:
        report.figure("settle_us", (worst.time - args.ramp_end) * 1e6)
    report.figure("settled_by", worst.column)
    report.remark(f"settled_by counts columns from 0 at the scale: column {worst.column} "
                  f"is {worst.name}")
    if unsettled:
        names = ", ".join(r.name for r in unsettled)
        report.remark(f"still off by more than {args.tolerance:g} V at the pulse start: {names}; "
                      "settle_us is the whole window")
    elif worst.time == args.ramp_end:
        report.remark("every signal was within the tolerance from the ramp end on")
    if not gain_ok:
        report.remark(f"pulse gain {pulse.gain_mv_fc:.6g} mV/fC is out of band "
                      f"[{gain_min:g}, {gain_max:g}] of row {args.gain_row}; settle_us is the "
                      "whole window")
    else:
        report.remark(f"pulse gain {pulse.gain_mv_fc:.6g} mV/fC is in band of row {args.gain_row}")
    return report


def main(argv=None) -> int:
    return run_cli(parser(), compute, argv)


if __name__ == "__main__":
    sys.exit(main())
