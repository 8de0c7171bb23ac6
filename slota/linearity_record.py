"""Gain and nonlinearity of the model from 0.1 to 45 fC at every corner, beside the transistors,
and the model bench's comparison of the model with the transistors at every corner."""

from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from slota import corners, records
from slota.bench import BenchError, ngspice
from slota.inl import linearity
from slota.rate import OSDI, RateError, fit_model, read_params
from slota.waveform import InputError, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CONFIG = "signoff/slota.toml"
FEMTO = 1e-15

# 0.1 to 45 fC, holding the linearity bench's eight charges
CHARGES_FC = (0.1, 0.2, 0.5, *range(1, 46))
BENCH_CHARGES_FC = (0.5, 1, 2, 5, 10, 20, 30, 40)
FIT_LOW_FC, FIT_HIGH_FC = 0.5, 40.0
FULL_SCALE = 40e-15
RANGES = {"fast": 0, "slow": 1}
START = 2e-6

LINEARITY_COLUMNS = ("corner", "range", "charge_fc", "model_peak_mv")
SUMMARY_COLUMNS = ("corner", "range", "model_gain_mv_fc", "model_inl_pct", "transistor_inl_pct")
FIT_COLUMNS = ("corner", "parameter", "value", "unit", "view")
COMPARE_COLUMNS = ("corner", "range", "figure", "transistor", "model", "unit")
# the model bench's printed figures: (figure, transistors' name, model's name, unit), the
# holder's recovery in the 1 us range only
COMPARED = (("peak", "transistor_peak_mv", "model_peak_mv", "mV"),
            ("tpeak", "transistor_tpeak_ns", "model_tpeak_ns", "ns"),
            ("recovery", "transistor_recovery_mv", "model_recovery_mv", "mV"))

_BENCH_LINE = re.compile(r"^(?P<bench>linearity|model) (?P<corner>\S+) range_slow=(?P<range>[01]): "
                         r"(?P<body>.*)$")


class RecordError(Exception):
    """A fit, a run or a reading that could not be made."""


@dataclass(frozen=True)
class Sweep:
    charge: np.ndarray      # C
    amplitude: np.ndarray   # V, baseline less the lowest OUT


def best_fit(charge, amplitude, low: float = FIT_LOW_FC * FEMTO, high: float = FIT_HIGH_FC * FEMTO):
    """Slope and intercept of the least-squares line through the points from ``low`` to ``high``."""
    q = np.asarray(charge, dtype=float)
    a = np.asarray(amplitude, dtype=float)
    inside = (q >= low * (1 - 1e-9)) & (q <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise RecordError(f"{np.count_nonzero(inside)} points from {low / FEMTO:g} to "
                          f"{high / FEMTO:g} fC, need at least 3 for a line")
    slope, intercept = np.polyfit(q[inside], a[inside], 1)
    return float(slope), float(intercept)


def deviation_pct(charge, amplitude, full_scale_charge: float = FULL_SCALE) -> np.ndarray:
    """Every point's deviation from the best-fit line, in % of the line at full scale."""
    slope, intercept = best_fit(charge, amplitude)
    full_scale = slope * full_scale_charge + intercept
    if full_scale == 0:
        raise RecordError("the best-fit line is zero at full scale")
    q = np.asarray(charge, dtype=float)
    return (np.asarray(amplitude, dtype=float) - (slope * q + intercept)) / abs(full_scale) * 100.0


def inl(sweep: Sweep) -> tuple[float, float]:
    """Gain (mV/fC) and INL (% of full scale) over the fit range, by the bench's own slota.inl."""
    inside = (sweep.charge >= FIT_LOW_FC * FEMTO * (1 - 1e-9)) & \
             (sweep.charge <= FIT_HIGH_FC * FEMTO * (1 + 1e-9))
    try:
        result = linearity(sweep.charge[inside], sweep.amplitude[inside], FULL_SCALE)
    except InputError as error:
        raise RecordError(str(error)) from None
    return result.gain_mv_fc, result.inl_pct


# model runs

def model_deck(card: Path, osdi: Path, corner: corners.Corner, range_slow: int, output: str) -> str:
    charges = " ".join(f"{q:g}e-15" for q in CHARGES_FC)
    return f"""SLOTA linearity of the model, 0.1 to 45 fC in one session
.param vdd={corner.vdd:g}
.temp {corner.temp:g}
.include {card}
.include {BENCHES / 'fixture.spice'}
.include {BENCHES / 'supply.spice'}
.param range_slow={range_slow} q=20f tstart={START:g}
.option method=gear

* The linearity bench's measurement: baseline before the pulse, then the least OUT of the run.
* The peak goes out in microvolts, because echo keeps six digits.
.control
pre_osdi {osdi}
set num_threads=1
echo "charge peak_uv" > {output}
foreach charge {charges}
  alterparam q=$charge
  reset
  tran 2n 8u 0 2n
  meas tran baseline find v(out) at=1.99u
  let lowest = vecmin(v(out))
  let microvolts = (baseline - lowest) * 1e6
  echo "$charge $&microvolts" >> {output}
end
.endc
.end
"""


def run_model(folder: Path, card: Path, corner: corners.Corner, name: str) -> Sweep:
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"model_{name}"
    deck = folder / f"{stem}.sp"
    output = folder / f"{stem}_peaks.txt"
    output.unlink(missing_ok=True)
    deck.write_text(model_deck(card, OSDI, corner, RANGES[name], output.name))
    try:
        ngspice(deck, [output])
    except BenchError as error:
        raise RecordError(str(error)) from None
    return read_peaks(output, CHARGES_FC, unit=1e-6)


def read_peaks(path: Path, expect_fc, unit: float = 1.0) -> Sweep:
    """A 'charge peak' table, with exactly the charges expected, in order; peaks in ``unit`` V."""
    try:
        table = read_table(path)
    except InputError as error:
        raise RecordError(str(error)) from None
    if len(table.names) != 2:
        raise RecordError(f"{path}: {len(table.names)} columns, expected charge and peak")
    charge, amplitude = table.scale, table.data[:, 1] * unit
    want = np.asarray(expect_fc, dtype=float) * FEMTO
    if charge.size != want.size or not np.allclose(charge, want, rtol=1e-6, atol=0):
        raise RecordError(f"{path}: charges {', '.join(f'{q / FEMTO:g}' for q in charge)} fC, "
                          f"expected {', '.join(f'{q:g}' for q in expect_fc)}")
    if np.any(amplitude <= 0):
        raise RecordError(f"{path}: OUT does not fall for every charge")
    return Sweep(charge, amplitude)


# transistor runs

def run_bench(corner: str, folder: Path, jobs: int) -> tuple[dict[str, tuple[Sweep, float]], list[dict]]:
    """signoff sim of the linearity and model benches at one corner: each range's peaks and
    printed INL, and the model bench's comparison rows."""
    if shutil.which("signoff") is None:
        raise RecordError("signoff is not on PATH")
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "linearity", "model", "--corner", corner, "-j", str(jobs),
               "--out", str(folder)]
    print(" ".join(command), flush=True)
    # signoff sim exits 1 on a row not met; the figures decide, and a missing one fails below
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.log").write_text(done.stdout + done.stderr)
    printed = {name: figures["inl_pct"] for name, figures in
               bench_figures(done.stdout, corner, "linearity", ("inl_pct",)).items()}
    compared = bench_figures(done.stdout, corner, "model", [name for _, *names, _ in COMPARED[:2]
                                                            for name in names])
    comparison = []
    for name, figures in compared.items():
        for figure, transistor, model, unit in COMPARED:
            if figure == "recovery" and name == "fast":
                continue
            if transistor not in figures or model not in figures:
                raise RecordError(f"signoff sim at {corner}: the model bench printed no {figure} "
                                  f"in the {name} range")
            comparison.append({"corner": corner, "range": name, "figure": figure,
                               "transistor": figures[transistor], "model": figures[model],
                               "unit": unit})
    values = {}
    for row in records.read_signoff_values(folder / "spec" / "values.csv"):
        if row["row"] == "linearity" and row["at"].corner == corner:
            values[row["at"].param("range_slow")] = row["value"]
    found = {}
    for name, slow in RANGES.items():
        peaks = folder / "spec" / "linearity" / f"{corner}_range_slow_{slow}" / "peaks.txt"
        sweep = read_peaks(peaks, BENCH_CHARGES_FC)
        _, recomputed = inl(sweep)
        # the printed figure has five digits, values.csv all of them
        if str(slow) not in values:
            raise RecordError(f"{folder}/spec/values.csv: no linearity row at {corner} "
                              f"range_slow={slow}")
        recorded = values[str(slow)]
        if not (np.isclose(recomputed, recorded, rtol=1e-9, atol=0)
                and np.isclose(printed[name], recorded, rtol=1e-4, atol=0)):
            raise RecordError(f"{peaks}: INL {recomputed:.9g}% from the peaks, signoff printed "
                              f"{printed[name]:.6g}% and recorded {recorded:.9g}%")
        found[name] = (sweep, recorded)
    return found, comparison


def bench_figures(text: str, corner: str, bench: str, wanted) -> dict[str, dict[str, float]]:
    """Each range's figures from the lines that signoff sim prints for ``bench``."""
    found = {}
    for line in text.splitlines():
        match = _BENCH_LINE.match(line.strip())
        if not match or match["corner"] != corner or match["bench"] != bench:
            continue
        figures = {}
        for part in match["body"].split(","):
            if "=" not in part:
                raise RecordError(f"signoff sim at {corner}: {bench} printed {line.strip()!r}")
            key, text_value = (item.strip() for item in part.split("=", 1))
            try:
                figures[key] = float(text_value)
            except ValueError:
                raise RecordError(f"signoff sim at {corner}: {key} {text_value!r} "
                                  "is not a number") from None
        missing = [key for key in wanted if key not in figures]
        if missing:
            raise RecordError(f"signoff sim at {corner}: no {', '.join(missing)} in {line.strip()!r}")
        name = "slow" if match["range"] == "1" else "fast"
        if name in found:
            raise RecordError(f"signoff sim at {corner}: {bench} in the {name} range printed twice")
        found[name] = figures
    missing = [name for name in RANGES if name not in found]
    if missing:
        raise RecordError(f"signoff sim at {corner}: no {bench} figures for the "
                          f"{' and '.join(missing)} range")
    return found


# table, records and plot

def print_comparison(corner: str, name: str, model: Sweep, bench: Sweep, model_inl: float,
                     bench_inl_pct: float, stream=sys.stdout) -> None:
    label = {"fast": "250 ns", "slow": "1 us"}[name]
    eight = np.array([int(np.argmin(np.abs(model.charge - q))) for q in bench.charge])
    _, model_eight = inl(Sweep(model.charge[eight], model.amplitude[eight]))
    stream.write(f"\n{corner}, {label}: INL transistors {bench_inl_pct:.3f}%, model "
                 f"{model_inl:.3f}% over its sweep and {model_eight:.3f}% at the eight charges, "
                 "of full scale\n")
    stream.write(f"{'charge_fc':>9} {'transistor_mv':>14} {'model_mv':>10} {'diff_mv':>9} "
                 f"{'diff_pct':>9}\n")
    for q, transistor, k in zip(bench.charge, bench.amplitude, eight):
        mine = model.amplitude[k]
        stream.write(f"{q / FEMTO:>9g} {transistor * 1e3:>14.4f} {mine * 1e3:>10.4f} "
                     f"{(mine - transistor) * 1e3:>9.4f} {(mine / transistor - 1) * 100:>9.2f}\n")


def plot(curves: dict[tuple[str, str], Sweep], path: Path, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, sharey=True)
    for axis, (name, label) in zip(axes, (("fast", "250 ns"), ("slow", "1 us"))):
        for (corner, range_name), sweep in curves.items():
            if range_name == name:
                axis.plot(sweep.charge / FEMTO, deviation_pct(sweep.charge, sweep.amplitude),
                          ".-", label=corner, markersize=3)
        axis.axvspan(FIT_LOW_FC, FIT_HIGH_FC, color="0.93", zorder=0)
        axis.set_title(f"{label} range", fontsize=9)
        axis.set_xlabel("charge (fC)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("deviation (% of full scale)")
    axes[1].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slota.linearity_record",
                                     description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", action="append", help="a sign-off corner (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="signoff sim's parallel runs")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "linearity")
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "linearity.png")
    args = parser.parse_args(argv)

    try:
        known = corners.load()
        names = args.corner or list(known)
        unknown = [name for name in names if name not in known]
        if unknown:
            raise RecordError(f"unknown corner {', '.join(unknown)}: use {', '.join(known)}")
        commit = records.head_commit()

        # model: fit and sweep, corner by corner, since every fit rewrites the shared OSDI
        sweeps, fitted, views = {}, [], set()
        for name in names:
            card = fit_model(name, None, None, ROOT / "build" / "model" / name)
            params = read_params(card.parent / "params.csv")
            fitted += params
            views |= {row["view"] for row in params if row["parameter"] == "gain_core"}
            for range_name in RANGES:
                sweeps[name, range_name] = run_model(args.folder / name, card, known[name],
                                                     range_name)

        # transistors
        benches, bench_views, comparison = {}, set(), []
        for name in names:
            found, compared = run_bench(name, args.folder / name / "signoff", args.jobs)
            comparison += compared
            bench_views.add(records.core_view_of_run(args.folder / name / "signoff"))
            for range_name, result in found.items():
                benches[name, range_name] = result

        summary = []
        for name in names:
            for range_name in RANGES:
                model = sweeps[name, range_name]
                gain, model_inl = inl(model)
                bench, bench_inl_pct = benches[name, range_name]
                print_comparison(name, range_name, model, bench, model_inl, bench_inl_pct)
                summary.append({"corner": name, "range": range_name, "model_gain_mv_fc": gain,
                                "model_inl_pct": model_inl, "transistor_inl_pct": bench_inl_pct})
    except (RecordError, RateError, InputError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print(f"\n{'corner':<10} {'range':<5} {'model_gain_mv_fc':>16} {'model_inl_pct':>13} "
          f"{'transistor_inl_pct':>18}")
    for row in summary:
        print(f"{row['corner']:<10} {row['range']:<5} {row['model_gain_mv_fc']:>16.4f} "
              f"{row['model_inl_pct']:>13.3f} {row['transistor_inl_pct']:>18.3f}")

    head = records.provenance("linearity", "slota.linearity_record", commit) + \
        f"; fitted corners {', '.join(names)}"
    model_note = (f"model fitted by python -m slota.model fit at each corner, charge amplifier "
                  f"from the {'/'.join(sorted(views))} csa_core; one ngspice session a corner "
                  f"and range, {len(CHARGES_FC)} charges from 0.1 to 45 fC")
    bench_note = (f"transistors: signoff sim {CONFIG} linearity model --corner C -j {args.jobs}, "
                  f"{'/'.join(sorted(bench_views))} csa_core and the other blocks schematic")
    fit_note = f"INL against the best-fit line from {FIT_LOW_FC:g} to {FIT_HIGH_FC:g} fC, " \
               "in % of the line at 40 fC"
    peak_rows = [{"corner": name, "range": range_name, "charge_fc": q / FEMTO,
                  "model_peak_mv": -a * 1e3}
                 for (name, range_name), sweep in sweeps.items()
                 for q, a in zip(sweep.charge, sweep.amplitude)]
    try:
        records.write_record(args.records / "linearity.csv",
                             [head, model_note, "model_peak_mv is OUT's peak from its baseline "
                              "(OUT falls)"], LINEARITY_COLUMNS, peak_rows)
        records.write_record(args.records / "linearity_summary.csv",
                             [head, model_note, bench_note, fit_note], SUMMARY_COLUMNS, summary)
        records.write_record(args.records / "model_fit.csv",
                             [head, "the parameters that python -m slota.model fit wrote into "
                              "each corner's params.csv"], FIT_COLUMNS, fitted)
        records.write_record(args.records / "model_compare.csv",
                             [head, f"signoff sim {CONFIG} model --corner C: the sign-off's model "
                              "bench, which fits the model at the corner in the row's range and "
                              "runs it beside the channel",
                              "peak and tpeak of 20 fC; recovery is OUT's largest move above its "
                              "baseline after 40 fC in the 1 us range, BLH high"],
                             COMPARE_COLUMNS, comparison)
    except InputError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    plot(sweeps, args.plot, f"Model INL, fitted at each corner (make linearity at {commit})")
    print(f"\n{'corner':<10} {'range':<5} {'figure':<9} {'transistor':>11} {'model':>9}")
    for row in comparison:
        print(f"{row['corner']:<10} {row['range']:<5} {row['figure']:<9} {row['transistor']:>11.4g} "
              f"{row['model']:>9.4g} {row['unit']}")
    print(f"wrote {args.records / 'linearity.csv'}, linearity_summary.csv, model_fit.csv, "
          f"model_compare.csv and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
