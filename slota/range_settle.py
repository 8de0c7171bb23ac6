"""Settling of the shaper output after a RANGE or BLH change, against the new operating point."""

from __future__ import annotations

import sys

import numpy as np

from slota.range_switch import RISING, find_change
from slota.settle import settle_time
from slota.waveform import (InputError, Parser, Report, positive_float, read_table, read_values,
                            run_cli)


# what each pin's rising and falling edges do
PINS = {"RANGE": ("from 250 ns to 1 us", "from 1 us to 250 ns"),
        "BLH": ("raised, holder on", "lowered, holder off")}


def parser() -> Parser:
    p = Parser(prog="python -m slota.range_settle", description=__doc__.split("\n\n")[0])
    p.add_argument("tran", help="transient wrdata file: time, out and the pin, with one change of "
                   "the pin")
    p.add_argument("final", help="'out = value' line: the operating point after the change")
    p.add_argument("--band", type=positive_float, required=True,
                   help="settling band around the new operating point, V")
    p.add_argument("--out-column", default="out", help="output column (default out)")
    p.add_argument("--pin", choices=PINS, default="RANGE",
                   help="the pin that changes, RANGE or BLH, read from the column of its name in "
                   "lower case (default RANGE)")
    return p


def compute(args) -> Report:
    table = read_table(args.tran, min_rows=2)
    t = table.scale
    out = table.column(args.out_column)
    direction, change = find_change(t, table.column(args.pin.lower()), str(args.tran), args.pin)
    finals = read_values(args.final)
    if args.out_column not in finals:
        raise InputError(f"{args.final}: no value of {args.out_column!r}")
    target = finals[args.out_column]

    # the trace must watch OUT for longer than it takes to settle, so an unsettled run scores
    # its whole window and never less
    end = float(t[-1])
    when = settle_time(t, out, target, args.band, change, end)
    settled = when is not None
    after = t > change
    error = out[after] - target
    k = int(np.argmax(np.abs(error)))

    report = Report()
    report.figure("settle_us", ((when if settled else end) - change) * 1e6)
    report.figure("excursion_mv", abs(error[k]) * 1e3)
    report.figure("end_error_mv", abs(out[-1] - target) * 1e3)
    report.remark(f"{args.pin} {PINS[args.pin][direction != RISING]} at {change * 1e6:.3f} us; "
                  f"band {args.band * 1e3:g} mV around the new operating point {target:.6f} V; "
                  "largest excursion "
                  f"{error[k] * 1e3:+.2f} mV")
    if not settled:
        report.remark(f"OUT is still more than {args.band * 1e3:g} mV from the new operating "
                      "point at the end of the run, so the settling time is the whole window")
    return report


def main(argv=None) -> int:
    return run_cli(parser(), compute, argv)


if __name__ == "__main__":
    sys.exit(main())
