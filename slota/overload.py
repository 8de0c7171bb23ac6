"""Recovery of OUT after a large charge: settling to its baseline, overshoot and time at a rail."""

from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from slota.enc_cdet import signoff_sim
from slota.records import ROOT, RecordError, core_view_of_run, provenance, write_record
from slota.waveform import (InputError, Parser, Report, check_trace, positive_float, read_table,
                            run_cli)

CONFIG = "benches/records.toml"
BENCH = "overload"
CORNERS = ("tt", "slow_cold", "fast_hot")
CHARGES = {"400f": 400e-15, "2p": 2e-12}
RANGES = {"fast": (0, "250 ns"), "slow": (1, "1 us")}

START = 5e-6
BAND = 1e-3
# A node counts as railed while it lies within this much of VSS or VDD.
RAIL_MARGIN = 50e-3
# OUT must then stay in the band for as long as it took to get there, and at least this long.
MIN_HOLD = 100e-6

COLUMNS = ("corner", "range", "charge_fc", "baseline_v", "peak_mv", "recovery_us", "overshoot_mv",
           "out_rail_us", "core_rail_us", "in_min_v", "view")


@dataclass(frozen=True)
class Recovery:
    baseline: float     # OUT just before the pulse, V
    peak: float         # main lobe's extreme less the baseline, V
    recovery: float     # from the pulse until OUT stays within the band, s
    hold: float         # time in the band after that until the end of the run, s
    overshoot: float    # largest excursion above the baseline after the main lobe, V
    out_rail: float     # OUT within RAIL_MARGIN of VSS or VDD, s
    core_rail: float    # CORE within RAIL_MARGIN of VSS or VDD, s
    in_min: float       # lowest IN, V


def time_inside(t, v, low: float, high: float) -> float:
    """Time that the piecewise-linear trace spends between ``low`` and ``high``."""
    t0, t1, v0, v1 = t[:-1], t[1:], v[:-1], v[1:]
    bottom, top = np.minimum(v0, v1), np.maximum(v0, v1)
    overlap = np.clip(np.minimum(top, high) - np.maximum(bottom, low), 0.0, None)
    flat = top == bottom
    share = np.where(flat, ((bottom >= low) & (bottom <= high)).astype(float),
                     overlap / np.where(flat, 1.0, top - bottom))
    return float(np.sum(share * (t1 - t0)))


def rail_time(t, v, vdd: np.ndarray, margin: float = RAIL_MARGIN) -> float:
    return (time_inside(t, v, -np.inf, margin)
            + time_inside(t, v - vdd, -margin, np.inf))


def recover(t, out, vdd, core, vin, start: float = START, band: float = BAND,
            min_hold: float = MIN_HOLD) -> Recovery:
    """Measure OUT's return to its baseline after a negative pulse at ``start``."""
    t, out = check_trace(t, out, "overload trace")
    vdd, core, vin = (check_trace(t, node, "overload trace")[1] for node in (vdd, core, vin))
    if not t[0] < start < t[-1]:
        raise InputError(f"pulse start {start:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    before = t <= start
    if np.count_nonzero(before) < 2:
        raise InputError("overload trace: fewer than two samples before the pulse")
    drift = float(np.ptp(out[before]))
    if drift > band / 10:
        raise InputError(f"overload trace: OUT moves {drift * 1e3:.3g} mV before the pulse, so its "
                         "baseline has not settled")
    baseline = float(np.interp(start, t, out))
    error = out - baseline

    after = np.nonzero(t > start)[0]
    k = int(after[np.argmin(error[after])])
    if error[k] >= -band:
        raise InputError(f"overload trace: OUT never falls more than {band * 1e3:g} mV below its "
                         "baseline, so there is no pulse to recover from")
    outside = np.nonzero(np.abs(error) > band)[0]
    last = int(outside[-1])
    if last == t.size - 1:
        raise InputError(f"overload trace: OUT is still {error[-1] * 1e3:+.3g} mV from its baseline "
                         f"at the end of the run ({(t[-1] - start) * 1e6:.4g} us after the pulse), "
                         "so it has not settled")
    edge = np.sign(error[last]) * band
    share = (edge - error[last]) / (error[last + 1] - error[last])
    settled = float(t[last] + share * (t[last + 1] - t[last]))
    recovery, hold = settled - start, float(t[-1]) - settled
    if hold < max(recovery, min_hold):
        raise InputError(f"overload trace: OUT is back within {band * 1e3:g} mV "
                         f"{recovery * 1e6:.4g} us after the pulse but is watched for only "
                         f"{hold * 1e6:.4g} us more, less than max(recovery, "
                         f"{min_hold * 1e6:g} us), so it is not shown settled")

    overshoot = max(float(np.max(error[k:])), 0.0)
    window = t >= start
    out_rail = rail_time(t[window], out[window], vdd[window])
    core_rail = rail_time(t[window], core[window], vdd[window])
    return Recovery(baseline, float(error[k]), recovery, hold, overshoot, out_rail, core_rail,
                    float(np.min(vin)))


def read_run(path, start: float = START, band: float = BAND) -> Recovery:
    table = read_table(path, min_rows=3)
    return recover(table.scale, *(table.column(name) for name in ("out", "vdd", "core", "in")),
                   start, band)


# the bench's post line

def parser() -> Parser:
    p = Parser(prog="python -m slota.overload measure", description=__doc__)
    p.add_argument("trace", help="transient wrdata file: time, out, in, core and vdd")
    p.add_argument("--start", type=positive_float, default=START, help="pulse start, s")
    p.add_argument("--band", type=positive_float, default=BAND,
                   help="settling band around the baseline before the pulse, V")
    return p


def compute(args) -> Report:
    found = read_run(args.trace, args.start, args.band)
    report = Report()
    report.figure("baseline_v", found.baseline)
    report.figure("peak_mv", found.peak * 1e3)
    report.figure("recovery_us", found.recovery * 1e6)
    report.figure("overshoot_mv", found.overshoot * 1e3)
    report.figure("out_rail_us", found.out_rail * 1e6)
    report.figure("core_rail_us", found.core_rail * 1e6)
    report.figure("in_min_v", found.in_min)
    report.remark(f"recovery: OUT within {args.band * 1e3:g} mV of its level before the pulse "
                  f"and in that band for the {found.hold * 1e6:.4g} us left of the run; a node is "
                  f"at a rail within {RAIL_MARGIN * 1e3:g} mV of VSS or VDD")
    return report


# the record

def run_folder(runs: Path, corner: str, charge: str, range_slow: int) -> Path:
    # signoff names a swept run by its corner and the parameters in alphabetical order
    folder = runs / "spec" / BENCH / f"{corner}_q_{charge}_range_slow_{float(range_slow)!r}"
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such run; see {runs}.log")
    return folder


def plot(traces, path: Path, caption: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100, sharey=True)
    colors = dict(zip(CORNERS, ("k", "tab:blue", "tab:red")))
    for axes, (charge, _) in zip(panels, CHARGES.items()):
        for corner in CORNERS:
            for key, style in (("fast", "-"), ("slow", "--")):
                time, excursion = traces[corner, charge, key]
                axes.plot(time, excursion, style, color=colors[corner], linewidth=0.9,
                          label=f"{corner}, {RANGES[key][1]}")
        axes.set_title(f"{charge[:-1]} {charge[-1]}C, BLH high", fontsize=9)
        axes.set_xlabel("time from the pulse (us)")
        axes.set_xlim(-5, 200)
        axes.set_yscale("symlog", linthresh=2)
        axes.set_ylim(-1000, 20)
        axes.axhspan(-BAND * 1e3, BAND * 1e3, color="0.85")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("OUT less its baseline (mV)")
    panels[1].legend(loc="lower right", fontsize=6)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def record(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m slota.overload record", description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "overload" / BENCH)
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "records" / "overload.csv")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "overload.png")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    sweeps = [f"q={','.join(CHARGES)}", "range_slow=0,1"]
    stamp = provenance("overload", "slota.overload")
    rows, traces = [], {}
    try:
        signoff_sim(CONFIG, [BENCH], args.runs, ",".join(CORNERS), sweeps, args.jobs)
        core_view = core_view_of_run(args.runs)
        if core_view != "extracted":
            raise RecordError(f"{args.runs} ran on the {core_view} csa_core; make layout first")
        for corner in CORNERS:
            for charge, coulombs in CHARGES.items():
                for key, (range_slow, _) in RANGES.items():
                    path = run_folder(args.runs, corner, charge, range_slow) / "overload.txt"
                    try:
                        found = read_run(path)
                    except InputError as error:
                        raise RecordError(f"{corner}, {charge}C, {key} range: {error}") from None
                    rows.append({"corner": corner, "range": key,
                                 "charge_fc": round(coulombs * 1e15, 3),
                                 "baseline_v": round(found.baseline, 5),
                                 "peak_mv": round(found.peak * 1e3, 1),
                                 "recovery_us": round(found.recovery * 1e6, 2),
                                 "overshoot_mv": round(found.overshoot * 1e3, 3),
                                 "out_rail_us": round(found.out_rail * 1e6, 2),
                                 "core_rail_us": round(found.core_rail * 1e6, 2),
                                 "in_min_v": round(found.in_min, 4), "view": core_view})
                    table = read_table(path, min_rows=3)
                    time = table.scale
                    traces[corner, charge, key] = ((time - START) * 1e6,
                                                   (table.column("out") - found.baseline) * 1e3)
    except (RecordError, InputError, OSError) as error:
        print(f"overload error: {error}", file=sys.stderr)
        return 2

    command = (f"signoff sim {CONFIG} {BENCH} --corner {','.join(CORNERS)} "
               f"{' '.join(f'--at {sweep}' for sweep in sweeps)} -j {args.jobs}")
    comments = [stamp, f"{command}; extracted csa_core, the other blocks schematic; BLH high",
                f"recovery from the pulse until OUT stays within {BAND * 1e3:g} mV of its level "
                f"before the pulse; a node is at a rail within {RAIL_MARGIN * 1e3:g} mV of VSS "
                "or VDD",
                "no pad diode is modelled, so the figures hold for the channel alone, with IN "
                "going as low as in_min_v"]
    write_record(args.record, comments, COLUMNS, rows)
    commit = stamp.split(" at commit ")[1].split(",")[0]
    plot(traces, args.plot, f"make overload at commit {commit}, extracted CSA core "
                            f"(record {os.path.relpath(args.record, ROOT)})")
    for row in rows:
        print(f"{row['corner']:9s} {row['range']:4s} {row['charge_fc']:6g} fC "
              f"{row['recovery_us']:7.2f} us, overshoot {row['overshoot_mv']:6.3f} mV, "
              f"OUT railed {row['out_rail_us']:5.2f} us, CORE railed {row['core_rail_us']:6.2f} us, "
              f"IN down to {row['in_min_v']:+.3f} V")
    return 0


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["measure"]:
        return run_cli(parser(), compute, argv[1:])
    if argv[:1] == ["record"]:
        return record(argv[1:])
    print("usage: python -m slota.overload record [options] | measure TRACE [options]",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
