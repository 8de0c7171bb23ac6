"""Supply rejection from VDD to OUT, and the white VDD noise that adds 10% to the ENC."""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from slota.enc import equivalent_charge, integrate_psd
from slota.enc_cdet import signoff_sim
from slota.pulse import measure
from slota.records import ROOT, RecordError, core_view_of_run, provenance, write_record
from slota.waveform import (InputError, Parser, Report, check_trace, positive_float, read_table,
                            run_cli)

CONFIG = "benches/records.toml"
BENCH = "supply_rejection"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
RANGES = {"fast": (0, "250 ns"), "slow": (1, "1 us")}
HOLDER = {"high": 1, "low": 0}

# the deck's band and its 1 fC pulse
BAND_HZ = (100.0, 100e6)
POINTS_PER_DECADE = (10, 20)
START = 2e-6
CHARGE = 1e-15
ENC_GROWTH = 1.1

GAIN_COLUMNS = ("corner", "range", "blh", "frequency_hz", "gain_db", "view")
SUMMARY_COLUMNS = ("corner", "range", "blh", "peak_db", "peak_khz", "gain_100hz_db", "onoise_uv",
                   "enc_e", "vdd_noise_nv", "view")


@dataclass(frozen=True)
class Rejection:
    frequency: np.ndarray   # Hz
    gain_db: np.ndarray     # VDD to OUT
    peak_db: float
    peak_hz: float

    @property
    def low_end_db(self) -> float:
        return float(self.gain_db[0])


@dataclass(frozen=True)
class Budget:
    noise_v: float          # output noise over the band, V rms
    enc_e: float
    gain_integral: float    # integral of |H|^2 over the band, Hz
    density: float          # white VDD noise for ENC_GROWTH, V/sqrt(Hz)


def check_band(frequency: np.ndarray, what: str) -> int:
    """Points per decade of a sweep that must cover BAND_HZ evenly in log, every point present."""
    low, high = BAND_HZ
    if not (math.isclose(frequency[0], low, rel_tol=1e-6)
            and math.isclose(frequency[-1], high, rel_tol=1e-6)):
        raise InputError(f"{what}: runs from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
                         f"expected {low:g} to {high:g} Hz")
    decades = math.log10(high / low)
    per_decade = round((frequency.size - 1) / decades)
    steps = np.diff(np.log10(frequency))
    if per_decade not in POINTS_PER_DECADE or frequency.size != round(per_decade * decades) + 1:
        raise InputError(f"{what}: {frequency.size} points from {low:g} to {high:g} Hz, expected "
                         f"{' or '.join(str(round(n * decades) + 1) for n in POINTS_PER_DECADE)}")
    uneven = np.nonzero(np.abs(steps * per_decade - 1.0) > 1e-3)[0]
    if uneven.size:
        k = int(uneven[0])
        raise InputError(f"{what}: uneven step from {frequency[k]:.6g} to {frequency[k + 1]:.6g} "
                         f"Hz, where {per_decade} points a decade were expected")
    return per_decade


def read_gain(path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and complex gain from an AC run's gain_re and gain_im columns."""
    table = read_table(path, min_rows=2)
    frequency = table.scale
    check_band(frequency, str(path))
    gain = table.column("gain_re") + 1j * table.column("gain_im")
    if np.any(gain == 0):
        raise InputError(f"{path}: zero gain at {frequency[np.nonzero(gain == 0)[0][0]]:.6g} Hz; "
                         "the AC source may not have reached VDD")
    return frequency, gain


def read_noise(path, frequency: np.ndarray) -> np.ndarray:
    """Output noise density on exactly the frequencies of the gain."""
    table = read_table(path, min_rows=2)
    _, density = table.pick(None, default="onoise_spectrum")
    if table.scale.size != frequency.size or not np.allclose(table.scale, frequency, rtol=1e-9):
        raise InputError(f"{path}: the noise run's {table.scale.size} frequencies are not the "
                         f"supply run's {frequency.size}")
    return density


def rejection(frequency, gain) -> Rejection:
    """Gain in dB and its peak, refined by a parabola in log frequency through three points."""
    f, magnitude = check_trace(frequency, np.abs(gain), "supply gain")
    decibels = 20.0 * np.log10(magnitude)
    k = int(np.argmax(decibels))
    if k == 0 or k == f.size - 1:
        raise InputError(f"supply gain: the largest gain lies at the edge of the band "
                         f"({f[k]:.6g} Hz), so its peak was not measured")
    x = np.log10(f[k - 1:k + 2])
    y = decibels[k - 1:k + 2]
    curvature = (y[2] - 2.0 * y[1] + y[0]) / 2.0
    offset = (y[0] - y[2]) / (4.0 * curvature) if curvature < 0 else 0.0
    peak_db = y[1] - curvature * offset ** 2 if curvature < 0 else y[1]
    peak_hz = 10.0 ** (x[1] + offset * (x[2] - x[0]) / 2.0)
    return Rejection(f, decibels, float(peak_db), float(peak_hz))


def density_for_growth(noise_power: float, gain_integral: float,
                       growth: float = ENC_GROWTH) -> float:
    """White VDD density e with e^2 times the gain integral equal to (growth^2 - 1) N."""
    if not (noise_power > 0 and gain_integral > 0):
        raise InputError(f"noise power {noise_power!r} V^2 and gain integral {gain_integral!r} Hz "
                         "must both be positive")
    return math.sqrt((growth ** 2 - 1.0) * noise_power / gain_integral)


def budget(frequency, gain, density, pulse_time, pulse_out, start: float = START,
           charge: float = CHARGE, what: str = "pulse") -> Budget:
    power = integrate_psd(frequency, density)
    pulse = measure(pulse_time, pulse_out, start, charge, "negative")
    noise = math.sqrt(power)
    integral = integrate_psd(frequency, np.abs(gain))
    return Budget(noise, equivalent_charge(noise, pulse, what), integral,
                  density_for_growth(power, integral))


def measure_run(folder: Path, start: float = START, charge: float = CHARGE):
    """Rejection and budget from one run's supply.txt, noise.txt and pulse.txt."""
    folder = Path(folder)
    frequency, gain = read_gain(folder / "supply.txt")
    density = read_noise(folder / "noise.txt", frequency)
    trace = read_table(folder / "pulse.txt", min_rows=2)
    _, out = trace.pick(None, default="out")
    return (rejection(frequency, gain),
            budget(frequency, gain, density, trace.scale, out, start, charge,
                   str(folder / "pulse.txt")))


# the bench's post line

def parser() -> Parser:
    p = Parser(prog="python -m slota.supply measure", description=__doc__)
    p.add_argument("folder", help="run folder holding supply.txt, noise.txt and pulse.txt")
    p.add_argument("--start", type=positive_float, default=START, help="pulse start, s")
    p.add_argument("--charge", type=positive_float, default=CHARGE, help="pulse charge, C")
    return p


def compute(args) -> Report:
    found, spent = measure_run(Path(args.folder), args.start, args.charge)
    report = Report()
    report.figure("peak_db", found.peak_db)
    report.figure("peak_khz", found.peak_hz / 1e3)
    report.figure("gain_100hz_db", found.low_end_db)
    report.figure("onoise_uv", spent.noise_v * 1e6)
    report.figure("enc_e", spent.enc_e)
    report.figure("vdd_noise_nv", spent.density * 1e9)
    report.remark(f"output noise and the gain integral over {BAND_HZ[0]:g} Hz to "
                  f"{BAND_HZ[1] / 1e6:g} MHz; vdd_noise_nv is the white VDD density in nV/sqrt(Hz) "
                  f"that raises the ENC by {(ENC_GROWTH - 1) * 100:g}%")
    return report


# the record

def run_folder(runs: Path, corner: str, range_slow: int, blh_on: int) -> Path:
    # signoff names a swept run by its corner and the parameters in alphabetical order
    folder = runs / "spec" / BENCH / f"{corner}_blh_on_{float(blh_on)!r}_range_slow_{float(range_slow)!r}"
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such run; see {runs}.log")
    return folder


def plot(gains, path: Path, caption: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100, sharey=True)
    colors = dict(zip(CORNERS, ("k", "tab:blue", "tab:red", "tab:cyan", "tab:orange")))
    for axes, (key, (_, label)) in zip(panels, RANGES.items()):
        for corner in CORNERS:
            for level, style in (("high", "-"), ("low", "--")):
                frequency, decibels = gains[corner, key, level]
                axes.semilogx(frequency, decibels, style, color=colors[corner],
                              linewidth=1.0 if level == "high" else 0.7,
                              label=f"{corner}, BLH {level}")
        axes.set_title(f"{label} peaking", fontsize=9)
        axes.set_xlabel("frequency (Hz)")
        axes.set_xlim(*BAND_HZ)
        axes.grid(True, which="both", linewidth=0.3)
    panels[0].set_ylabel("VDD to OUT (dB)")
    panels[1].legend(loc="lower left", fontsize=6, ncol=2)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def record(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m slota.supply record", description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "supply" / BENCH)
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "records" / "supply.csv")
    parser.add_argument("--summary", type=Path,
                        default=ROOT / "doc" / "records" / "supply_summary.csv")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "supply.png")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    sweeps = ["range_slow=0,1", "blh_on=0,1"]
    stamp = provenance("supply", "slota.supply")
    gain_rows, summary_rows, gains = [], [], {}
    try:
        signoff_sim(CONFIG, [BENCH], args.runs, ",".join(CORNERS), sweeps, args.jobs)
        core_view = core_view_of_run(args.runs)
        if core_view != "extracted":
            raise RecordError(f"{args.runs} ran on the {core_view} csa_core; make layout first")
        for corner in CORNERS:
            for key, (range_slow, _) in RANGES.items():
                for level, blh_on in HOLDER.items():
                    folder = run_folder(args.runs, corner, range_slow, blh_on)
                    found, spent = measure_run(folder)
                    gains[corner, key, level] = (found.frequency, found.gain_db)
                    gain_rows += [{"corner": corner, "range": key, "blh": level,
                                   "frequency_hz": float(f"{f:.6g}"),
                                   "gain_db": round(float(g), 4), "view": core_view}
                                  for f, g in zip(found.frequency, found.gain_db)]
                    summary_rows.append({
                        "corner": corner, "range": key, "blh": level,
                        "peak_db": round(found.peak_db, 3),
                        "peak_khz": round(found.peak_hz / 1e3, 2),
                        "gain_100hz_db": round(found.low_end_db, 3),
                        "onoise_uv": round(spent.noise_v * 1e6, 2),
                        "enc_e": round(spent.enc_e, 1),
                        "vdd_noise_nv": round(spent.density * 1e9, 3),
                        "view": core_view})
    except (RecordError, InputError, OSError) as error:
        print(f"supply error: {error}", file=sys.stderr)
        return 2

    command = (f"signoff sim {CONFIG} {BENCH} --corner {','.join(CORNERS)} "
               f"{' '.join(f'--at {sweep}' for sweep in sweeps)} -j {args.jobs}")
    view_line = f"{command}; extracted csa_core, the other blocks schematic"
    write_record(args.record, [stamp, view_line,
                               "gain from VDD to OUT, 20 points a decade, isig's ac 1 dropped; "
                               "BLH high runs from the settled holder"],
                 GAIN_COLUMNS, gain_rows)
    write_record(args.summary, [stamp, view_line,
                                "peak refined by a parabola in log frequency; onoise_uv and "
                                "enc_e from a .noise run of the same deck, "
                                f"{BAND_HZ[0]:g} Hz to {BAND_HZ[1] / 1e6:g} MHz, "
                                "over its 1 fC gain as slota.enc converts it",
                                "vdd_noise_nv is the white VDD density (nV/sqrt(Hz)) whose "
                                "output noise over the same band raises that ENC by 10%, "
                                "for the row's own BLH level"],
                 SUMMARY_COLUMNS, summary_rows)
    commit = stamp.split(" at commit ")[1].split(",")[0]
    plot(gains, args.plot,
         f"make supply at commit {commit}, extracted CSA core "
         f"(record {os.path.relpath(args.record, ROOT)})")
    for row in summary_rows:
        print(f"{row['corner']:9s} {row['range']:4s} BLH {row['blh']:4s} "
              f"{row['peak_db']:6.2f} dB at {row['peak_khz']:7.1f} kHz, "
              f"{row['gain_100hz_db']:5.2f} dB at 100 Hz, {row['onoise_uv']:6.1f} uV, "
              f"{row['enc_e']:5.1f} e, {row['vdd_noise_nv']:6.2f} nV/rtHz")
    return 0


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["measure"]:
        return run_cli(parser(), compute, argv[1:])
    if argv[:1] == ["record"]:
        return record(argv[1:])
    print("usage: python -m slota.supply record [options] | measure FOLDER [options]",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
