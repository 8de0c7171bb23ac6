"""Baseline holder against leakage: OUT baseline and 20 fC peak at 0, 1 and 3 nA."""

from __future__ import annotations

import sys
from pathlib import Path

from slota.pulse import measure
from slota.waveform import (InputError, Parser, Report, finite_float, positive_float,
                            read_table, run_cli)

# leakage in nA, and the run that the peaks are compared with
LEAKAGES = (0, 1, 3)
REFERENCE = 1


def parser() -> Parser:
    p = Parser(prog="python -m slota.baseline", description=__doc__.split("\n\n")[0])
    p.add_argument("folder", help="run folder holding leak_0.txt, leak_1.txt and leak_3.txt")
    p.add_argument("--start", type=finite_float, required=True, help="pulse start, s")
    p.add_argument("--charge", type=positive_float, required=True, help="pulse charge, C")
    return p


def compute(args) -> Report:
    folder = Path(args.folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no such folder")

    peaks: dict[int, float] = {}
    baselines: dict[int, float] = {}
    for leak in LEAKAGES:
        path = folder / f"leak_{leak}.txt"
        table = read_table(path, min_rows=2)
        name, value = table.pick(None, default="out")
        pulse = measure(table.scale, value, args.start, args.charge)
        if pulse.amplitude <= 0:
            raise InputError(f"{path}: column {name} does not fall from its baseline "
                             "more than it rises, so there is no negative pulse to measure")
        peaks[leak] = pulse.peak_mv
        baselines[leak] = pulse.baseline * 1e3

    reference = peaks[REFERENCE]
    shift = max(abs(peaks[leak] / reference - 1.0) for leak in LEAKAGES if leak != REFERENCE)

    report = Report()
    for leak in LEAKAGES:
        report.figure(f"peak_{leak}_mv", peaks[leak])
    for leak in LEAKAGES:
        report.figure(f"baseline_{leak}_mv", baselines[leak])
    report.figure("peak_shift_pct", shift * 100.0)
    report.figure("baseline_move_mv", max(baselines.values()) - min(baselines.values()))
    return report


def main(argv=None) -> int:
    return run_cli(parser(), compute, argv)


if __name__ == "__main__":
    sys.exit(main())
