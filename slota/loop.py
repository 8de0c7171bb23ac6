"""Phase margin and unity-gain frequency of a loop from its return ratio."""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass

import numpy as np

from slota.view import bound_figure
from slota.waveform import InputError, Parser, Report, check_trace, read_table, run_cli


@dataclass(frozen=True)
class Margin:
    pm_deg: float
    ugf_hz: float


def phase_margin(freq, t_re, t_im, what: str = "return ratio") -> Margin:
    """Phase margin at the first downward unity crossing of |T|."""
    f, re_t = check_trace(freq, t_re, what)
    _, im_t = check_trace(freq, t_im, what)
    if f[0] <= 0:
        raise InputError(f"{what}: frequencies must be positive, first is {float(f[0])!r}")
    t = re_t + 1j * im_t
    mag = np.abs(t)
    if np.any(mag == 0):
        raise InputError(f"{what}: |T| is zero at {float(f[np.argmax(mag == 0)])!r} Hz")
    if mag[0] <= 1:
        raise InputError(f"{what}: |T| is {mag[0]:.6g} <= 1 at the lowest frequency "
                         f"{f[0]:.6g} Hz; no loop gain to cross")
    if re_t[0] <= 0:
        raise InputError(f"{what}: T is not positive real at the lowest frequency "
                         f"({re_t[0]:.6g}{im_t[0]:+.6g}j); expected the return ratio "
                         "of a negative-feedback loop")
    below = np.nonzero(mag <= 1)[0]
    if below.size == 0:
        raise InputError(f"{what}: |T| never falls through 1 up to {f[-1]:.6g} Hz "
                         f"(last |T| {mag[-1]:.6g})")
    i = int(below[0])
    lf0, lf1 = math.log(f[i - 1]), math.log(f[i])
    lm0, lm1 = math.log(mag[i - 1]), math.log(mag[i])
    x = lm0 / (lm0 - lm1)  # fraction of the step where log|T| reaches 0
    lf = lf0 + x * (lf1 - lf0)
    phase = np.degrees(np.unwrap(np.angle(t)))
    ph = phase[i - 1] + x * (phase[i] - phase[i - 1])
    return Margin(pm_deg=180.0 + float(ph), ugf_hz=math.exp(lf))


def parser() -> Parser:
    p = Parser(prog="python -m slota.loop", description=__doc__.split("\n\n")[0])
    p.add_argument("file", help="AC wrdata file: frequency, re(T), im(T)")
    p.add_argument("--extracted", metavar="CELL",
                   help="pm_deg binds on this cell's extracted view (e.g. csa_core)")
    return p


def compute(args) -> Report:
    table = read_table(args.file, min_rows=2)
    if len(table.names) != 3:
        raise InputError(f"{args.file}: {len(table.names)} columns; expected 3 "
                         "(frequency, re and im of the return ratio)")
    margin = phase_margin(table.scale, table.data[:, 1], table.data[:, 2], args.file)
    report = Report()
    bound_figure(report, "pm_deg", margin.pm_deg, args.extracted)
    report.figure("ugf_mhz", margin.ugf_hz / 1e6)
    return report


def main(argv=None) -> int:
    return run_cli(parser(), compute, argv)


if __name__ == "__main__":
    sys.exit(main())
