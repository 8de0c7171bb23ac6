"""Test-charge ratios against the detector and the isolation of CAL with CAL_EN low."""

from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from slota.pulse import Pulse, measure
from slota.waveform import (InputError, Parser, Report, finite_float, positive_float,
                            read_table, run_cli)

FEMTO = 1e-15
CHARGES = "charges.txt"
ISOLATION = "isolation.txt"
REFERENCE = "reference.txt"
_STEP_TEXT = re.compile(r"(\d+\.?\d*|\.\d+)\Z")
# the deck echoes its charges with six significant digits
CHARGE_TOLERANCE = 1e-5


@dataclass(frozen=True)
class Step:
    text: str       # as the deck names its files, e.g. 0.05
    volts: float
    tag: str        # for figure names, e.g. 005

    @property
    def cal_file(self) -> str:
        return f"cal_{self.text}.txt"

    @property
    def detector_file(self) -> str:
        return f"det_{self.text}.txt"


def parse_steps(text: str) -> list[Step]:
    steps: list[Step] = []
    tags: set[str] = set()
    for part in text.split(","):
        part = part.strip()
        if not _STEP_TEXT.match(part):
            raise InputError(f"step {part!r} is not a plain decimal number of volts (e.g. 0.2)")
        volts = float(part)
        if not volts > 0:
            raise InputError(f"step {part!r} V must be positive")
        tag = part.replace(".", "")
        if tag in tags:
            raise InputError(f"step {part!r} gives the tag {tag!r} a second time")
        tags.add(tag)
        steps.append(Step(part, volts, tag))
    return steps


def read_out(path: Path) -> tuple[np.ndarray, np.ndarray]:
    table = read_table(path, min_rows=2)
    _, out = table.pick(None, default="out")
    return table.scale, out


def negative_pulse(path: Path, start: float, charge: float) -> Pulse:
    pulse = measure(*read_out(path), start, charge, "negative")
    if pulse.amplitude <= 0:
        raise InputError(f"{path}: OUT does not fall from its baseline after {start!r} s "
                         f"(main lobe {pulse.peak_mv:+.4g} mV); wrong polarity or no pulse")
    return pulse


def check_charges(path: Path, steps: list[Step], cinj: float) -> None:
    """The deck's own record of each twin's charge must be Cinj times its step."""
    table = read_table(path)
    if len(table.names) != 2:
        raise InputError(f"{path}: {len(table.names)} columns; expected 2 (step, charge)")
    recorded = dict(zip(table.scale.tolist(), table.data[:, 1].tolist()))
    if len(recorded) != len(steps) or any(step.volts not in recorded for step in steps):
        have = ", ".join(f"{volts:g}" for volts in recorded)
        want = ", ".join(step.text for step in steps)
        raise InputError(f"{path}: the deck ran steps {have} V, but {want} V were asked for")
    for step in steps:
        charge = recorded[step.volts]
        expected = cinj * step.volts
        if not math.isclose(charge, expected, rel_tol=CHARGE_TOLERANCE):
            raise InputError(f"{path}: the detector twin of {step.text} V carries "
                             f"{charge / FEMTO:.6g} fC, not Cinj times the step "
                             f"({expected / FEMTO:.6g} fC)")


def isolation(folder: Path, start: float, reference_charge: float) -> tuple[float, Pulse, float]:
    """Largest move of OUT after the start, in % of the reference peak, and the move itself."""
    time, out = read_out(folder / ISOLATION)
    if not time[0] <= start < time[-1]:
        raise InputError(f"{folder / ISOLATION}: start {start!r} s is outside the trace "
                         f"[{float(time[0])!r}, {float(time[-1])!r}] s")
    baseline = float(np.interp(start, time, out))
    move = out[time > start] - baseline
    worst = float(move[np.argmax(np.abs(move))])
    reference = negative_pulse(folder / REFERENCE, start, reference_charge)
    return 100.0 * abs(worst) / reference.amplitude, reference, worst


def worst_ratio(ratios: list[float]) -> float:
    return max(ratios, key=lambda ratio: abs(ratio - 1.0))


def parser() -> Parser:
    p = Parser(prog="python -m slota.calibration", description=__doc__.split("\n\n")[0])
    p.add_argument("folder", help="run folder with charges.txt, cal_<step>.txt and det_<step>.txt")
    p.add_argument("--start", type=finite_float, required=True,
                   help="time of the CAL edge and of the detector pulse, s")
    p.add_argument("--cinj", type=positive_float, required=True, help="injection capacitor, F")
    p.add_argument("--steps", required=True, help="CAL steps, V, comma-separated (e.g. 0.05,0.2)")
    p.add_argument("--isolation", action="store_true",
                   help="also judge isolation.txt against reference.txt")
    p.add_argument("--reference-charge", type=positive_float, default=20e-15,
                   help="charge of the reference pulse, C (default 20e-15)")
    return p


def compute(args) -> Report:
    folder = Path(args.folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no such run folder")
    steps = parse_steps(args.steps)
    check_charges(folder / CHARGES, steps, args.cinj)

    report = Report()
    ratios = []
    notes = []
    for step in steps:
        charge = args.cinj * step.volts
        cal = negative_pulse(folder / step.cal_file, args.start, charge)
        detector = negative_pulse(folder / step.detector_file, args.start, charge)
        ratio = cal.amplitude / detector.amplitude
        ratios.append(ratio)
        report.figure(f"ratio_{step.tag}", ratio)
        notes.append(f"{step.text} V step: {charge / FEMTO:.4g} fC, CAL peak "
                     f"{cal.amplitude * 1e3:.4f} mV against {detector.amplitude * 1e3:.4f} mV "
                     f"from the detector ({detector.gain_mv_fc:.4f} mV/fC)")
    report.figure("ratio_worst", worst_ratio(ratios))

    if args.isolation:
        pct, reference, worst = isolation(folder, args.start, args.reference_charge)
        report.figure("isolation_pct", pct)
        notes.append(f"CAL_EN low: OUT moves at most {worst * 1e3:+.4f} mV against a "
                     f"{args.reference_charge / FEMTO:.4g} fC peak of "
                     f"{reference.amplitude * 1e3:.4f} mV")

    for note in notes:
        report.remark(note)
    return report


def main(argv=None) -> int:
    return run_cli(parser(), compute, argv)


if __name__ == "__main__":
    sys.exit(main())
