"""Integral non-linearity of the peak amplitude against the injected charge."""

from __future__ import annotations

import sys
from dataclasses import dataclass

import numpy as np

from slota.waveform import (InputError, Parser, Report, check_trace, positive_float,
                            read_table, run_cli)

FEMTO = 1e-15


@dataclass(frozen=True)
class Linearity:
    inl_pct: float
    gain_mv_fc: float
    worst_charge: float


def linearity(charge, amplitude, full_scale_charge: float) -> Linearity:
    q, a = check_trace(charge, amplitude, "linearity table")
    if q.size < 3:
        raise InputError(f"linearity table: {q.size} rows, need at least 3 for a fit to judge")
    if not (np.isfinite(full_scale_charge) and full_scale_charge > 0):
        raise InputError(f"full-scale charge {full_scale_charge!r} C must be positive")
    slope, intercept = np.polyfit(q, a, 1)
    full_scale = slope * full_scale_charge + intercept
    if full_scale == 0:
        raise InputError("the fitted amplitude at full scale is zero; INL undefined")
    deviation = a - (slope * q + intercept)
    k = int(np.argmax(np.abs(deviation)))
    return Linearity(inl_pct=float(abs(deviation[k]) / abs(full_scale) * 100.0),
                     gain_mv_fc=float(slope * 1e3 * FEMTO),
                     worst_charge=float(q[k]))


def parser() -> Parser:
    p = Parser(prog="python -m slota.inl", description=__doc__.split("\n\n")[0])
    p.add_argument("file", help="table: charge (C), peak amplitude (V)")
    p.add_argument("--full-scale-charge", type=positive_float, default=40e-15,
                   help="charge of full scale, C (default 40e-15)")
    return p


def compute(args) -> Report:
    table = read_table(args.file)
    if len(table.names) != 2:
        raise InputError(f"{args.file}: {len(table.names)} columns; expected 2 "
                         "(charge, peak amplitude)")
    if table.data.shape[0] < 3:
        raise InputError(f"{args.file}: {table.data.shape[0]} rows, need at least 3")
    result = linearity(table.scale, table.data[:, 1], args.full_scale_charge)
    report = Report()
    report.figure("inl_pct", result.inl_pct)
    report.figure("gain_mv_fc", result.gain_mv_fc)
    report.remark(f"worst deviation at {result.worst_charge / FEMTO:.6g} fC")
    return report


def main(argv=None) -> int:
    return run_cli(parser(), compute, argv)


if __name__ == "__main__":
    sys.exit(main())
