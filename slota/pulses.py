"""The 20 fC pulse in both ranges at tt and the two extreme corners."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from slota import bench, pulse
from slota.enc_cdet import CONFIG, signoff_sim
from slota.records import ROOT, RecordError, core_view_of_run, provenance, write_record
from slota.waveform import InputError, read_table

CORNERS = ("tt", "slow_hot", "fast_cold")
RANGES = {"fast": ("pulse_fast", "250 ns"), "slow": ("pulse_slow", "1 us")}
COLUMNS = ("corner", "range", "peak_mv", "tpeak_ns", "gain_mv_fc", "baseline_v", "view")


def post_settings(bench_name: str) -> tuple[float, float]:
    """Pulse start and charge from the bench's post line, so we measure as sign-off does."""
    _, *words = bench.post_command(bench_name, Path("."))
    try:
        return tuple(float(words[words.index(option) + 1]) for option in ("--start", "--charge"))
    except (ValueError, IndexError):
        raise RecordError(f"the post line of {bench_name} has no numeric --start and --charge") from None


def load_run(folder: Path, bench_name: str, corner: str):
    run = folder / "spec" / bench_name / corner
    table = read_table(run / "pulse.txt", min_rows=2)
    _, out = table.pick(None, default="out")
    return table.scale, out


def plot(traces, rows, path: Path, caption: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=110, sharey=True)
    for axes, (key, (_, label)), span in zip(panels, RANGES.items(), (1.2, 4.5)):
        for corner, style in zip(CORNERS, ("-", "--", ":")):
            time, excursion = traces[key, corner]
            row = next(r for r in rows if r["range"] == key and r["corner"] == corner)
            shown = time <= span
            axes.plot(time[shown], excursion[shown], style,
                      label=f"{corner}, {row['tpeak_ns']:.0f} ns, {row['gain_mv_fc']:.2f} mV/fC")
        axes.set_title(f"{label} peaking, 20 fC", fontsize=9)
        axes.set_xlabel("time from the pulse (us)")
        axes.set_xlim(-0.05 * span, span)
        axes.grid(True, linewidth=0.3)
        axes.legend(loc="lower right", fontsize=7)
    panels[0].set_ylabel("OUT minus baseline (mV)")
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slota.pulses", description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "pulses")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "records" / "pulse.csv")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "pulse.png")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    stamp = provenance("pulses", "slota.pulses")
    rows, traces = [], {}
    try:
        for key, (bench_name, _) in RANGES.items():
            start, charge = post_settings(bench_name)
            folder = signoff_sim(CONFIG, [bench_name], args.runs / bench_name, ",".join(CORNERS),
                                 jobs=args.jobs)
            core_view = core_view_of_run(folder)
            if core_view != "extracted":
                raise RecordError(f"{folder} ran on the {core_view} csa_core; make layout first")
            for corner in CORNERS:
                time, out = load_run(folder, bench_name, corner)
                measured = pulse.measure(time, out, start, charge)
                if measured.amplitude <= 0:
                    raise RecordError(f"{bench_name} at {corner}: OUT never falls from its baseline")
                rows.append({"corner": corner, "range": key, "peak_mv": measured.peak_mv,
                             "tpeak_ns": measured.tpeak_ns, "gain_mv_fc": measured.gain_mv_fc,
                             "baseline_v": measured.baseline, "view": core_view})
                after = time >= start - 0.1e-6
                traces[key, corner] = ((time[after] - start) * 1e6,
                                       (out[after] - measured.baseline) * 1e3)
    except (RecordError, InputError, bench.BenchError, OSError) as error:
        print(f"pulses error: {error}", file=sys.stderr)
        return 2

    command = (f"signoff sim {CONFIG} pulse_fast|pulse_slow --corner {','.join(CORNERS)} "
               f"-j {args.jobs}")
    comments = [stamp, f"{command}; extracted csa_core, the other blocks schematic; "
                       f"20 fC, measured by slota.pulse from each run's pulse.txt"]
    write_record(args.record, comments, COLUMNS, rows)
    commit = stamp.split(" at commit ")[1].split(",")[0]
    plot(traces, rows, args.plot, f"make pulses at commit {commit}, extracted CSA core "
                                  f"(record {os.path.relpath(args.record, ROOT)})")
    for row in rows:
        print(f"{row['range']:5s} {row['corner']:10s} {row['peak_mv']:8.2f} mV "
              f"{row['tpeak_ns']:7.1f} ns {row['gain_mv_fc']:6.3f} mV/fC")
    return 0


if __name__ == "__main__":
    sys.exit(main())
