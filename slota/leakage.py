"""The 20 fC pulse against detector leakage at every sign-off corner, both ranges, BLH high and low."""

from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from slota import corners, pulse
from slota.bench import quantity
from slota.enc_cdet import signoff_sim
from slota.records import ROOT, RecordError, core_view_of_run, provenance, write_record
from slota.waveform import InputError, read_table, read_text

CONFIG = "benches/records.toml"
BENCH = "leakage"
DECK = ROOT / "benches" / "leakage.sp"
LEAKAGES_NA = (0, 1, 2, 3, 5, 7, 10, 15, 20)
SPECIFIED_NA = 10
REFERENCE_NA = 1
RANGES = {"fast": 0, "slow": 1}
HOLDER = {"high": 1, "low": 0}
SHIFT_LIMIT_PCT = 2.0
COLUMNS = ("corner", "range", "blh", "leak_na", "status", "peak_mv", "tpeak_ns", "baseline_v",
           "undershoot_pct", "peak_shift_pct", "view")
MEASURED = ("peak_mv", "tpeak_ns", "baseline_v", "undershoot_pct", "peak_shift_pct")
NONE = "none"

# OUT must be flat before the pulse, because the operating point is the settled state
QUIET_BEFORE = 1e-6
QUIET_BAND = 10e-6
# The pulse run and the coarser tail run must meet where they are joined, within 0.1% of the peak
JOIN_BAND = 1e-3
# The undershoot counts as read when, over the last 5 us, OUT stays within 0.05% of the peak on
# the pulse's side and an undershoot still growing there grows by less than 0.01% of the peak.
TAIL = 5e-6
TAIL_BAND = 5e-4
TAIL_RISE = 1e-4

FOLDER = re.compile(r"blh_on_(?P<blh>[^_]+)_leak_(?P<leak>[^_]+)_range_slow_(?P<range>[^_]+)")
FAILURES = (("transient op failed", "no operating point"),
            ("operating point could not be simulated", "no operating point"),
            ("timestep too small", "timestep too small"),
            ("singular matrix", "singular matrix"))


@dataclass(frozen=True)
class Settings:
    start: float
    charge: float
    join: float
    stop: float


@dataclass(frozen=True)
class Point:
    corner: str
    range: str
    blh: str
    leak_na: float


def deck_settings(path: Path = DECK) -> Settings:
    """Pulse start and charge, and the ends of the pulse run and the tail run, from the deck."""
    text = read_text(path)
    params = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        params.update(re.findall(r"(\w+)\s*=\s*(\S+)", line))
    ends = [words.split()[1] if len(words.split()) > 1 else ""
            for words in re.findall(r"(?im)^\s*tran\s+(.*)$", text)]
    if len(ends) != 2:
        raise RecordError(f"{path}: expected a tran line for the pulse and one for the tail, "
                          f"found {len(ends)}")
    start = quantity(params.get("tstart", ""), "fpnum", "s")
    charge = quantity(params.get("q", ""), "fpn", "c")
    join, stop = (quantity(end, "fpnum", "s") for end in ends)
    if not (start and charge and join and stop and start < join < stop):
        raise RecordError(f"{path}: cannot read tstart, q and the ends of the two runs")
    return Settings(start, charge, join, stop)


def parse_folder(name: str, known) -> Point:
    """The point that a signoff run folder stands for, as in 'slow_hot_blh_on_1.0_leak_3n_range_slow_0.0'."""
    for corner in sorted(known, key=len, reverse=True):
        if name.startswith(corner + "_"):
            match = FOLDER.fullmatch(name[len(corner) + 1:])
            break
    else:
        match = None
    values = match and [quantity(match[key], "fpnum", "") for key in ("blh", "leak", "range")]
    if not match or None in values:
        raise RecordError(f"cannot read the run folder name {name!r}")
    blh, leak, slow = values
    ranges = {float(value): key for key, value in RANGES.items()}
    holders = {float(value): key for key, value in HOLDER.items()}
    if slow not in ranges or blh not in holders:
        raise RecordError(f"run folder {name!r}: range_slow and blh_on must be 0 or 1")
    return Point(corner, ranges[slow], holders[blh], round(leak * 1e9, 6))


def failure(run: Path) -> str:
    """Why a run left no usable trace, from its ngspice log."""
    try:
        log = (run / "run.log").read_text(errors="replace").lower()
    except OSError:
        return "simulation failed (no log)"
    for text, status in FAILURES:
        if text in log:
            return status
    return "simulation failed"


def measure_point(pulse_trace, tail_trace, settings: Settings) -> tuple[str, dict]:
    """Status and figures of one point; figures that could not be measured are left out.

    The pulse run gives the pulse and the tail run everything after its end.
    """
    time, out = pulse_trace
    before = (time >= settings.start - QUIET_BEFORE) & (time <= settings.start)
    if np.count_nonzero(before) < 2:
        raise InputError(f"fewer than two samples in the {QUIET_BEFORE * 1e6:g} us before the pulse")
    if np.ptp(out[before]) > QUIET_BAND:
        return "baseline drifts", {}
    measured = pulse.measure(time, out, settings.start, settings.charge)
    figures = {"baseline_v": measured.baseline}
    if measured.amplitude <= 0:
        return "no pulse", figures
    figures |= {"peak_mv": measured.peak_mv, "tpeak_ns": measured.tpeak_ns}

    tail_time, tail_out = tail_trace
    gap = np.interp(time[-1], tail_time, tail_out) - out[-1]
    if abs(gap) > JOIN_BAND * abs(measured.excursion):
        return "pulse and tail runs disagree", figures
    later = tail_time > time[-1]
    time, out = np.concatenate((time, tail_time[later])), np.concatenate((out, tail_out[later]))
    measured = pulse.measure(time, out, settings.start, settings.charge)

    excursion = (out - measured.baseline) / measured.excursion
    opposite = np.where(time > settings.start + measured.t_peak, -excursion, -np.inf)
    first = int(np.searchsorted(time, time[-1] - TAIL))
    growth = opposite[first:].max() - opposite[first] if np.argmax(opposite) >= first else 0.0
    if np.max(excursion[first:]) > TAIL_BAND or growth > TAIL_RISE:
        return "tail not settled", figures
    figures["undershoot_pct"] = measured.undershoot_pct
    return "ok", figures


def load_point(run: Path, settings: Settings) -> tuple[str, dict]:
    """Status and figures of one run folder, or why it left no usable traces."""
    traces = []
    for name, end in (("pulse.txt", settings.join), ("tail.txt", settings.stop)):
        if not (run / name).is_file():
            return failure(run), {}
        table = read_table(run / name, min_rows=2)
        _, out = table.pick(None, default="out")
        if table.scale[-1] < end * (1 - 1e-6):
            return f"{failure(run)} at {table.scale[-1] * 1e6:.3g} us", {}
        traces.append((table.scale, out))
    try:
        return measure_point(*traces, settings)
    except InputError as error:
        raise RecordError(f"{run}: {error}") from None


def collect(folder: Path, settings: Settings, corner_names, leakages=None) -> list[dict]:
    """One row for every point of the sweep, in corner, range, BLH and leakage order."""
    runs = folder / "spec" / BENCH
    if not runs.is_dir():
        raise RecordError(f"{runs}: no such folder; signoff sim left no runs")
    found = {}
    for run in sorted(path for path in runs.iterdir() if path.is_dir()):
        point = parse_folder(run.name, corner_names)
        if point in found:
            raise RecordError(f"{run}: a second run of {point}")
        found[point] = run
    wanted = [Point(corner, key, blh, float(leak)) for corner in corner_names for key in RANGES
              for blh in HOLDER for leak in leakages or LEAKAGES_NA]
    missing = [point for point in wanted if point not in found]
    extra = [point for point in found if point not in wanted]
    if missing or extra:
        point = (missing or extra)[0]
        raise RecordError(f"{runs}: {len(missing)} of the {len(wanted)} points have no run and "
                          f"{len(extra)} runs were not asked for, such as {point.corner} "
                          f"{point.range} BLH {point.blh} {point.leak_na:g} nA")

    rows = []
    for point in wanted:
        status, figures = load_point(found[point], settings)
        rows.append({"corner": point.corner, "range": point.range, "blh": point.blh,
                     "leak_na": point.leak_na, "status": status, **figures})
    return shift_peaks(rows)


def shift_peaks(rows: list[dict]) -> list[dict]:
    """Peak against the same corner, range and BLH at 1 nA, and none where a column is unmeasured."""
    reference = {(row["corner"], row["range"], row["blh"]): row.get("peak_mv")
                 for row in rows if row["leak_na"] == REFERENCE_NA}
    for row in rows:
        peak = row.get("peak_mv")
        base = reference.get((row["corner"], row["range"], row["blh"]))
        if peak is not None and base is None and row["status"] == "ok":
            row["status"] = f"no {REFERENCE_NA} nA reference"
        elif peak is not None and base is not None:
            row["peak_shift_pct"] = (peak / base - 1.0) * 100.0
        for name in MEASURED:
            row.setdefault(name, NONE)
    return rows


def failed_in_range(rows) -> list[dict]:
    return [row for row in rows if row["status"] != "ok" and row["leak_na"] <= SPECIFIED_NA]


def summary(rows) -> list[dict]:
    """For each corner, range and BLH: the reach within 2% of the 1 nA peak, and the baseline's
    slope and largest move from its 1 nA value, both up to 10 nA."""
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["range"], row["blh"]), []).append(row)
    lines = []
    for (corner, key, blh), group in groups.items():
        group = sorted(group, key=lambda row: row["leak_na"])
        reach = None
        for row in group:
            if row["status"] != "ok" or abs(row["peak_shift_pct"]) > SHIFT_LIMIT_PCT:
                break
            reach = row["leak_na"]
        inside = [row for row in group if row["leak_na"] <= SPECIFIED_NA and row["baseline_v"] != NONE]
        slope = move = None
        reference = [row["baseline_v"] for row in inside if row["leak_na"] == REFERENCE_NA]
        if len(inside) >= 2 and reference:
            leak = np.array([row["leak_na"] for row in inside])
            baseline = np.array([row["baseline_v"] for row in inside]) * 1e3
            slope = float(np.polyfit(leak, baseline, 1)[0])
            move = float(baseline[np.argmax(np.abs(baseline - reference[0] * 1e3))] - reference[0] * 1e3)
        lines.append({"corner": corner, "range": key, "blh": blh, "reach_na": reach,
                      "baseline_mv_per_na": slope, "baseline_move_mv": move})
    return lines


def format_summary(lines) -> str:
    text = ["peak within 2% of its 1 nA value up to the leakage given; OUT baseline's slope and "
            "largest move from 1 nA, 0 to 10 nA",
            f"{'corner':10s} {'range':5s} {'BLH':4s} {'peak within 2%':>14s} {'baseline slope':>15s} "
            f"{'largest move':>12s}"]
    for line in lines:
        reach = "none" if line["reach_na"] is None else f"{line['reach_na']:g} nA"
        slope, move = ("none" if line[name] is None else f"{line[name]:+.3f} {unit}"
                       for name, unit in (("baseline_mv_per_na", "mV/nA"), ("baseline_move_mv", "mV")))
        text.append(f"{line['corner']:10s} {line['range']:5s} {line['blh']:4s} {reach:>14s} "
                    f"{slope:>15s} {move:>12s}")
    return "\n".join(text)


def plot(rows, corner_names, path: Path, caption: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(2, 2, figsize=(8.0, 6.0), dpi=100, sharex=True)
    colours = dict(zip(corner_names, ("k", "tab:blue", "tab:red", "tab:cyan", "tab:orange")))
    reference = {(row["corner"], row["range"], row["blh"]): row["baseline_v"]
                 for row in rows if row["leak_na"] == REFERENCE_NA}
    for column, (key, label) in enumerate((("fast", "250 ns"), ("slow", "1 us"))):
        for corner in corner_names:
            for blh, style in (("high", "-"), ("low", "--")):
                group = [row for row in rows if (row["corner"], row["range"], row["blh"])
                         == (corner, key, blh) and row["status"] == "ok"]
                base = reference[corner, key, blh]
                shown = dict(color=colours[corner], linestyle=style, marker=".", linewidth=1,
                             label=f"{corner}, BLH {blh}")
                panels[0, column].plot([row["leak_na"] for row in group],
                                       [row["peak_shift_pct"] for row in group], **shown)
                if base != NONE:
                    panels[1, column].plot([row["leak_na"] for row in group],
                                           [(row["baseline_v"] - base) * 1e3 for row in group],
                                           **shown)
        panels[0, column].set_title(f"{label} peaking, 20 fC", fontsize=9)
        panels[0, column].axhspan(-SHIFT_LIMIT_PCT, SHIFT_LIMIT_PCT, color="0.9")
        panels[1, column].set_xlabel("leakage (nA)")
    panels[0, 0].set_ylabel("peak against 1 nA (%)")
    panels[1, 0].set_ylabel("baseline against 1 nA (mV)")
    for axes in panels.flat:
        axes.axvline(SPECIFIED_NA, color="0.5", linewidth=0.6)
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
    panels[0, 0].legend(loc="lower left", fontsize=5.5, ncol=2)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slota.leakage", description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "leakage")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "records" / "leakage.csv")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "leakage.png")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    # sweep
    stamp = provenance("leakage", "slota.leakage")
    at = [f"leak={','.join(f'{leak}n' if leak else '0' for leak in LEAKAGES_NA)}",
          f"range_slow={','.join(str(value) for value in RANGES.values())}",
          f"blh_on={','.join(str(value) for value in HOLDER.values())}"]
    folder = args.runs / BENCH
    try:
        corner_names = tuple(corners.load())
        settings = deck_settings()
        signoff_sim(CONFIG, [BENCH], folder, ",".join(corner_names), at, args.jobs)
        core_view = core_view_of_run(folder)
        if core_view != "extracted":
            raise RecordError(f"{folder} ran on the {core_view} csa_core; make layout first")
        rows = collect(folder, settings, corner_names)
    except (RecordError, InputError, OSError) as error:
        print(f"leakage error: {error}", file=sys.stderr)
        return 2
    for row in rows:
        row["view"] = core_view

    # record and plot, unless a point within the specified range was not measured
    command = (f"signoff sim {CONFIG} {BENCH} --corner {','.join(corner_names)} "
               + " ".join(f"--at {one}" for one in at) + f" -j {args.jobs}")
    comments = [stamp, f"{command}; extracted csa_core, the other blocks schematic; "
                       f"{settings.charge * 1e15:g} fC at {settings.start * 1e6:g} us measured by "
                       f"slota.pulse on each run's pulse.txt, joined at {settings.join * 1e6:g} us "
                       f"to its tail.txt up to {settings.stop * 1e6:g} us",
                "status names a point that could not be measured, and its unmeasured columns hold none"]
    lines = summary(rows)
    print(format_summary(lines))
    failed = failed_in_range(rows)
    if failed:
        draft = write_record(args.runs / "leakage.csv", comments, COLUMNS, rows)
        for row in failed:
            print(f"leakage error: {row['corner']} {row['range']} BLH {row['blh']} "
                  f"{row['leak_na']:g} nA: {row['status']}", file=sys.stderr)
        print(f"leakage error: {len(failed)} points within {SPECIFIED_NA} nA not measured; "
              f"the rows are in {draft}, and no record was written", file=sys.stderr)
        return 1
    write_record(args.record, comments, COLUMNS, rows)
    commit = stamp.split(" at commit ")[1].split(",")[0]
    plot(rows, corner_names, args.plot, f"make leakage at commit {commit}, extracted CSA core "
                                        f"(record {os.path.relpath(args.record, ROOT)})")
    for row in rows:
        if row["status"] != "ok":
            print(f"beyond {SPECIFIED_NA} nA: {row['corner']} {row['range']} BLH {row['blh']} "
                  f"{row['leak_na']:g} nA: {row['status']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
