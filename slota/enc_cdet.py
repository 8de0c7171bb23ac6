"""ENC against detector capacitance in both ranges, from the noise benches at tt."""

from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from slota.records import (ROOT, RecordError, core_view_of_run, provenance, read_signoff_values,
                           write_record)

CONFIG = "signoff/slota.toml"
CAPACITANCES_PF = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0)
RANGES = {"fast": ("noise_fast", "enc_250ns", "250 ns"), "slow": ("noise_slow", "enc_1us", "1 us")}
COLUMNS = ("range", "cdet_pf", "enc_e", "view")
CORNER = "tt"


def signoff_sim(config: str, benches, out: Path, corners: str, at=None, jobs: int = 2) -> Path:
    """Run signoff sim into ``out``, with its output in ``out``.log.

    ``at`` is one NAME=VALUES text or a list of them, one --at each.

    signoff sim exits 1 when a row is missed, which is a figure and not a failed run, so only
    its other codes fail here. The caller checks that every point left its value.
    """
    if shutil.which("signoff") is None:
        raise RecordError("signoff is not on PATH")
    command = ["signoff", "sim", config, *benches, "--corner", corners, "-j", str(jobs),
               "--out", str(out)]
    for one in [at] if isinstance(at, str) else at or []:
        command += ["--at", one]
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.with_suffix(".log")
    print(" ".join(command), flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode not in (0, 1):
        raise RecordError(f"{' '.join(command)} exited {done.returncode}; see {log}")
    return out


def collect(folder: Path, bench: str, row_name: str, capacitances) -> tuple[dict[float, float], str]:
    """ENC by detector capacitance from one sweep folder, and the view of its core."""
    values = read_signoff_values(folder / "spec" / "values.csv")
    found = {}
    for row in values:
        if row["row"] != row_name or row["at"].corner != CORNER or row["at"].sample is not None:
            continue
        text = row["at"].param("cdet")
        if text is None:
            raise RecordError(f"{folder}: row {row_name} at {row['where']!r} has no cdet")
        found[round(float(text.rstrip("pP")), 6)] = row["value"]
    missing = [c for c in capacitances if round(c, 6) not in found]
    if missing:
        raise RecordError(f"{folder}: {bench} left no {row_name} value at cdet "
                          f"{', '.join(f'{c:g} pF' for c in missing)}; see {folder}.log")
    return {c: found[round(c, 6)] for c in capacitances}, core_view_of_run(folder)


def plot(rows, path: Path, caption: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=110)
    for key, (_, _, label), marker in zip(RANGES, RANGES.values(), ("o", "s")):
        points = sorted((row["cdet_pf"], row["enc_e"]) for row in rows if row["range"] == key)
        axes.plot(*zip(*points), marker=marker, label=f"{label} peaking")
    axes.axhline(300, color="0.5", linestyle="--", linewidth=0.8)
    axes.axhline(250, color="0.5", linestyle=":", linewidth=0.8)
    axes.text(0.52, 303, "300 e, 250 ns limit at 1 pF", fontsize=7, color="0.4", va="bottom")
    axes.text(0.52, 247, "250 e, 1 us limit at 1 pF", fontsize=7, color="0.4", va="top")
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("ENC (e rms)")
    axes.set_xlim(0.4, 3.1)
    axes.set_ylim(0, 330)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slota.enc_cdet", description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "enc_cdet",
                        help="folder for the signoff sim sweeps")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "records" / "enc_cdet.csv")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "enc_cdet.png")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    at = "cdet=" + ",".join(f"{c:g}p" for c in CAPACITANCES_PF)
    stamp = provenance("enc-cdet", "slota.enc_cdet")
    rows, views = [], set()
    try:
        for key, (bench, row_name, _) in RANGES.items():
            folder = args.runs / bench
            signoff_sim(CONFIG, [bench], folder, CORNER, at, args.jobs)
            enc, core_view = collect(folder, bench, row_name, CAPACITANCES_PF)
            views.add(core_view)
            rows += [{"range": key, "cdet_pf": c, "enc_e": value, "view": core_view}
                     for c, value in enc.items()]
    except (RecordError, OSError) as error:
        print(f"enc_cdet error: {error}", file=sys.stderr)
        return 2
    if views != {"extracted"}:
        print(f"enc_cdet error: the sweeps ran on the {', '.join(sorted(views))} csa_core; "
              "the ENC figures need the extracted core (make layout first)", file=sys.stderr)
        return 2

    command = (f"signoff sim {CONFIG} noise_fast|noise_slow --corner {CORNER} --at {at} "
               f"-j {args.jobs}")
    comments = [stamp, f"{command}; extracted csa_core, the other blocks schematic; "
                       "untrimmed .noise estimate, 1 Hz to 1 GHz, over the 1 fC gain"]
    write_record(args.record, comments, COLUMNS, rows)
    commit = stamp.split(" at commit ")[1].split(",")[0]
    plot(rows, args.plot, f"make enc-cdet at commit {commit}, tt, extracted CSA core "
                          f"(record {os.path.relpath(args.record, ROOT)})")
    for row in rows:
        print(f"{row['range']:5s} {row['cdet_pf']:4.1f} pF  {row['enc_e']:6.1f} e")
    return 0


if __name__ == "__main__":
    sys.exit(main())
