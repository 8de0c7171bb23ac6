"""Pile-up on the model: peak shift, pulses lost and baseline shift against the rate of a 140 keV
line in CZT, with the baseline holder on and off.

The peak finder works on OUT's excursion below its quiet baseline. A peak counts when the
excursion has a local maximum above 10% of the isolated peak and then comes back by 5% of the
isolated peak (the finder's hysteresis). Each peak takes the arrivals since the previous peak.
A peak that takes exactly one arrival is resolved, and the peak shift is the mean of the resolved
peaks against the isolated peak. A pulse is lost to pile-up when its peak takes other arrivals
as well, or when its resolved peak sits more than 5% from the isolated peak. The baseline shift
is OUT just before an arrival in the second half of the train, against OUT before the reference
pulse, taken only where the previous arrival lies five peaking times back or more.
"""

from __future__ import annotations

import argparse
import dataclasses
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from slota import corners, records
from slota.bench import BenchError, ngspice
from slota.model import PARAMS_COLUMNS
from slota.waveform import InputError, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "model" / "slota.osdi"

# 140 keV in CZT at 4.64 eV a pair
LINE_EV = 140e3
PAIR_EV = 4.64
ELEMENTARY_CHARGE = 1.602176634e-19
CHARGE = LINE_EV / PAIR_EV * ELEMENTARY_CHARGE

RATES = (1e3, 1e4, 1e5, 3e5, 1e6)
RANGES = {"fast": 0, "slow": 1}
HOLDER = {"on": 1, "off": 0}
PEAKING = {"fast": 250e-9, "slow": 1e-6}
# ngspice scans a PWL from its first point at every step, so a run's time grows with the square
# of its pulse count: 2000 take about a minute
PULSES = 2000
SEED = 140

# the detector pulse of the fixture's isig: 2 ns edges, 8 ns flat, charge / 10 ns high
RISE, FLAT, FALL = 2e-9, 8e-9, 2e-9

# Extra breakpoints every 2 ns through each pulse and every sixth of the peaking time for two
# peaking times after it give every pulse the same steps. Without them a lone pulse at 1 kcps
# reads 0.02% off the reference.
EDGE_STEP = 2e-9
GRID_PER_PEAKING = 6

# one isolated reference pulse, then the train after the reference has died away
REFERENCE_AT = 5e-6
TRAIN_AT = 105e-6
SETTLE = 60e-6

THRESHOLD = 0.10
HYSTERESIS = 0.05
WINDOW = 0.05
QUIET = 5           # peaking times back to the previous arrival for a baseline sample
BEFORE = 1e-9       # s before the arrival
MIN_BASELINE_SAMPLES = 5

RATE_COLUMNS = ("range", "blh", "rate_cps", "pulses", "peak_shift_pct", "lost_pct",
                "baseline_shift_mv", "baseline_samples", "largest_step_s")
RETRIES = 2         # runs again at half the largest step after stepping over a pulse


class RateError(Exception):
    """A fit, a simulation or a measurement that could not be made."""


@dataclass(frozen=True)
class Count:
    pulses: int
    resolved: np.ndarray   # peak of each resolved pulse over the isolated peak
    piled: int             # pulses whose peak took other arrivals, or that had no peak
    off: int               # resolved pulses more than the window from the isolated peak
    baseline: np.ndarray = field(default_factory=lambda: np.empty(0))   # OUT less the quiet
                                                                        # baseline at quiet arrivals, V

    @property
    def peak_shift_pct(self) -> float:
        if self.resolved.size == 0:
            raise RateError("no pulse was resolved, so there is no peak shift")
        return float((self.resolved.mean() - 1.0) * 100.0)

    @property
    def lost_pct(self) -> float:
        return (self.piled + self.off) / self.pulses * 100.0

    @property
    def baseline_shift_mv(self) -> float:
        if self.baseline.size < MIN_BASELINE_SAMPLES:
            raise RateError(f"{self.baseline.size} quiet arrivals in the train's second half, fewer "
                            f"than {MIN_BASELINE_SAMPLES}, so there is no baseline shift")
        return float(self.baseline.mean() * 1e3)


# arrivals and the detector current

def arrivals(rate: float, count: int, seed: int, start: float = 0.0) -> np.ndarray:
    """Poisson arrival times after ``start``: exponential gaps of mean 1/rate."""
    if not (np.isfinite(rate) and rate > 0):
        raise RateError(f"rate {rate!r} must be a positive number")
    if count < 1:
        raise RateError(f"count {count!r} must be at least 1")
    generator = np.random.default_rng(seed)
    return start + np.cumsum(generator.exponential(1.0 / rate, count))


def detector_current(times, charge: float, grid: float = 0.0, span: float = 0.0):
    """Breakpoints (t, i) of the summed detector pulses, one per arrival.

    Pulses that overlap add up. With a grid, extra breakpoints every ``grid`` seconds up to
    ``span`` after each pulse keep ngspice's steps short through the peak.
    """
    times = np.sort(np.asarray(times, dtype=float))
    height = charge / (FLAT + 0.5 * (RISE + FALL))
    shape = np.array([0.0, RISE, RISE + FLAT, RISE + FLAT + FALL])
    edge = np.arange(0.0, shape[-1] + 2 * EDGE_STEP, EDGE_STEP)
    knots = [(times[:, None] + np.union1d(shape, edge)).ravel()]
    if grid > 0 and span > 0:
        steps = np.arange(1, int(round(span / grid)) + 1) * grid
        knots.append((times[:, None] + shape[-1] + steps).ravel())
    t = np.unique(np.concatenate(knots))
    # ngspice wants strictly increasing times; knots under 1 ps apart are one knot
    t = t[np.concatenate(([True], np.diff(t) > 1e-12))]
    current = np.zeros_like(t)
    first = np.searchsorted(t, times, side="left")
    last = np.searchsorted(t, times + shape[-1], side="right")
    for arrival, lo, hi in zip(times, first, last):
        current[lo:hi] += np.interp(t[lo:hi] - arrival, shape, [0.0, height, height, 0.0])
    return t, current


# peak finder

def _vertex(t: np.ndarray, y: np.ndarray, k: int) -> float:
    """Height of the parabola through samples k-1, k, k+1, or the sample where that fails."""
    if k <= 0 or k >= len(t) - 1:
        return float(y[k])
    x = t[k - 1:k + 2] - t[k]
    a, b, c = np.polyfit(x, y[k - 1:k + 2], 2)
    if not a < 0:
        return float(y[k])
    top = -b / (2 * a)
    if not x[0] <= top <= x[2]:
        return float(y[k])
    return float(c - b * b / (4 * a))


def find_peaks(time, excursion, threshold: float, hysteresis: float):
    """Times and heights of the peaks in ``excursion``, as the module's first lines define them."""
    t = np.asarray(time, dtype=float)
    y = np.asarray(excursion, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 3:
        raise RateError("peak finder: time and excursion must be 1-D, of one length, 3 or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise RateError("peak finder: NaN or infinite sample")
    if np.any(np.diff(t) <= 0):
        raise RateError("peak finder: time does not increase strictly")
    if not (threshold > 0 and hysteresis > 0):
        raise RateError("peak finder: threshold and hysteresis must be positive")

    found = []
    rising = True
    top = bottom = 0
    for k in range(1, len(y)):
        if rising:
            if y[k] > y[top]:
                top = k
            elif y[k] < y[top] - hysteresis:
                if y[top] >= threshold:
                    found.append(top)
                rising = False
                bottom = k
        else:
            if y[k] < y[bottom]:
                bottom = k
            elif y[k] > y[bottom] + hysteresis:
                rising = True
                top = k
    times = np.array([t[k] for k in found])
    heights = np.array([_vertex(t, y, k) for k in found])
    return times, heights


def classify(arrival_times, peak_times, peak_heights, isolated: float,
             window: float = WINDOW) -> Count:
    """Share the peaks out among the arrivals before them (see the module's first lines)."""
    a = np.sort(np.asarray(arrival_times, dtype=float))
    p = np.asarray(peak_times, dtype=float)
    h = np.asarray(peak_heights, dtype=float)
    if not isolated > 0:
        raise RateError(f"isolated peak {isolated!r} must be positive")
    if p.shape != h.shape:
        raise RateError("peak times and heights differ in length")
    # peak j takes the arrivals in (p[j-1], p[j]]
    taken = np.diff(np.concatenate(([0], np.searchsorted(a, p, side="right"))))
    if np.any(taken == 0):
        j = int(np.nonzero(taken == 0)[0][0])
        raise RateError(f"a peak at {p[j]:.9g} s follows no arrival")
    alone = taken == 1
    ratio = h[alone] / isolated
    off = int(np.count_nonzero(np.abs(ratio - 1.0) > window))
    return Count(pulses=a.size, resolved=ratio, piled=a.size - int(np.count_nonzero(alone)), off=off)


# one run of the model

def deck(card: Path, osdi: Path, corner: corners.Corner, range_slow: int, blh: int, times, current,
         stop: float, output: str, largest: float = 20e-6) -> str:
    pwl = "\n".join(f"+ {t:.15e} {i:.9e}" for t, i in zip(times, current))
    return f"""SLOTA pile-up on the model, Poisson arrivals of {CHARGE:.4g} C
.param vdd={corner.vdd:g}
.temp {corner.temp:g}
.include {card}
.include {BENCHES / 'fixture.spice'}
.include {BENCHES / 'supply.spice'}
.param range_slow={range_slow} blh_on={blh} q=0 tstart=1
* Gear integration stepped over every pulse after 1.63 s in the 1 us range at 1 kcps with BLH
* high, as if the source had no breakpoints there; trapezoidal integration keeps them.
.option method=trap

iarrive in 0 pwl(0 0
{pwl}
+ )

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out)
tran 2n {stop:.9e} 0 {largest:.3e}
wrdata {output} v(out)
.endc
.end
"""


def simulate(folder: Path, card: Path, osdi: Path, corner: corners.Corner, name: str,
             holder: str, rate: float, pulses: int, seed: int):
    """Arrivals (the reference first), OUT and the largest step of one run."""
    peaking = PEAKING[name]
    train = arrivals(rate, pulses, seed, TRAIN_AT)
    every = np.concatenate(([REFERENCE_AT], train))
    times, current = detector_current(every, CHARGE, grid=peaking / GRID_PER_PEAKING,
                                      span=2 * peaking)
    stem = f"rate_{name}_blh_{holder}_{rate:.0f}"
    path = folder / f"{stem}.sp"
    output = folder / f"{stem}.txt"
    step = largest_step(rate)
    for attempt in range(RETRIES + 1):
        path.write_text(deck(card, osdi, corner, RANGES[name], HOLDER[holder], times, current,
                             float(every[-1] + SETTLE), f"{stem}.txt", step))
        output.unlink(missing_ok=True)
        try:
            ngspice(path, [output])
        except BenchError as error:
            raise RateError(str(error)) from None
        table = read_table(output, min_rows=100)
        try:
            stepped_over(train, table.scale)
            break
        except RateError as error:
            # the run is repeated at half the step, and fails for good after RETRIES
            if attempt == RETRIES:
                raise RateError(f"{stem}: {error}, also at a largest step of {step:.3g} s") from None
            print(f"{stem}: {error}; again at a largest step of {step / 2:.3g} s", flush=True)
            step /= 2
    return train, table.scale, table.column("out"), step


def largest_step(rate: float) -> float:
    """A hundredth of the mean gap between arrivals, at most 20 us.

    At 1 Mcps with BLH high, ngspice stepped over 572 pulses of the train with steps of some
    tens of nanoseconds, as if the source's breakpoints had gone; at 10 ns it cannot.
    """
    return min(20e-6, 0.01 / rate)


def stepped_over(train, time) -> None:
    """Fail when the run has no sample inside some pulse of the train."""
    pulses = np.sort(np.asarray(train, dtype=float))
    inside = np.searchsorted(time, pulses + RISE + FLAT + FALL, side="right") \
        - np.searchsorted(time, pulses, side="left")
    missed = np.nonzero(inside == 0)[0]
    if missed.size:
        raise RateError(f"the run stepped over {missed.size} of {pulses.size} pulses, the first "
                        f"at {pulses[missed[0]]:.9g} s")


def measure(train, time, out, peaking: float, threshold: float = THRESHOLD,
            hysteresis: float = HYSTERESIS, window: float = WINDOW) -> tuple[float, Count]:
    """The isolated reference peak and the count of the train."""
    baseline = float(np.interp(REFERENCE_AT, time, out))
    excursion = baseline - np.asarray(out)
    lone = np.nonzero((time > REFERENCE_AT) & (time < REFERENCE_AT + 4 * peaking))[0]
    if lone.size < 3:
        raise RateError("the reference pulse has fewer than 3 samples")
    isolated = _vertex(time, excursion, int(lone[np.argmax(excursion[lone])]))
    if not isolated > 0:
        raise RateError("OUT does not fall for the reference pulse")
    later = time > TRAIN_AT
    peak_times, heights = find_peaks(time[later], excursion[later], threshold * isolated,
                                     hysteresis * isolated)
    count = classify(train, peak_times, heights, isolated, window)
    return isolated, dataclasses.replace(count, baseline=quiet_baseline(train, time, out, baseline,
                                                                        peaking))


def quiet_baseline(train, time, out, baseline: float, peaking: float) -> np.ndarray:
    """OUT less ``baseline`` just before each quiet arrival of the train's second half."""
    arrivals = np.sort(np.asarray(train, dtype=float))
    gaps = np.diff(arrivals)
    second = np.arange(1, arrivals.size) >= arrivals.size // 2
    quiet = arrivals[1:][second & (gaps >= QUIET * peaking)]
    return np.interp(quiet - BEFORE, time, out) - baseline


def run(folder: Path, card: Path, corner: corners.Corner, name: str, holder: str, rate: float,
        pulses: int, seed: int) -> tuple[float, Count, float]:
    train, time, out, step = simulate(folder, card, OSDI, corner, name, holder, rate, pulses, seed)
    isolated, count = measure(train, time, out, PEAKING[name])
    return isolated, count, step


# fit, record and plot

def fit_model(corner: str, vdd: float | None, temp: float | None, folder: Path) -> Path:
    """Run python -m slota.model fit into ``folder``; the card, with OSDI in build/model."""
    command = [sys.executable, "-m", "slota.model", "fit", "--corner", corner, "--out", str(folder)]
    if vdd is not None:
        command += ["--vdd", f"{vdd:g}"]
    if temp is not None:
        command += ["--temp", f"{temp:g}"]
    card = folder / "slota_model.spice"
    card.unlink(missing_ok=True)
    print("python " + " ".join(command[1:]), flush=True)
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode != 0 or not card.is_file() or not OSDI.is_file():
        raise RateError(f"the model fit at {corner} failed (exit {done.returncode})")
    return card


def read_params(path: Path) -> list[dict]:
    """Rows of a params.csv that python -m slota.model fit wrote."""
    try:
        return records.read_record(path, PARAMS_COLUMNS, numeric=("value",)).rows
    except records.RecordError as error:
        raise RateError(str(error)) from None


def plot(rows: list[dict], path: Path, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (shift, lost, baseline) = plt.subplots(1, 3, figsize=(10, 3.2), dpi=100)
    for name, label in (("fast", "250 ns"), ("slow", "1 us")):
        for holder, style in (("on", "o-"), ("off", "s--")):
            mine = [row for row in rows if row["range"] == name and row["blh"] == holder]
            rate = [row["rate_cps"] for row in mine]
            tag = f"{label}, BLH {'high' if holder == 'on' else 'low'}"
            shift.semilogx(rate, [row["peak_shift_pct"] for row in mine], style, label=tag)
            lost.semilogx(rate, [row["lost_pct"] for row in mine], style, label=tag)
            baseline.semilogx(rate, [row["baseline_shift_mv"] for row in mine], style, label=tag)
    shift.set_ylabel("peak shift (%)")
    lost.set_ylabel("pulses lost (%)")
    baseline.set_ylabel("baseline shift (mV)")
    for axis in (shift, lost, baseline):
        axis.set_xlabel("rate (counts/s)")
        axis.grid(True, which="both", alpha=0.3)
    lost.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slota.rate", description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", default="tt", help="a sign-off corner or a process")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--pulses", type=int, default=PULSES, help="arrivals a run")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "rate")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "records" / "rate.csv")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "rate.png")
    args = parser.parse_args(argv)
    if args.pulses < 100:
        parser.error("--pulses must be at least 100")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        corner = corners.pick(args.corner, args.vdd, args.temp)
        commit = records.head_commit()
        card = fit_model(args.corner, args.vdd, args.temp, ROOT / "build" / "model" / corner.name)
        fitted = read_params(card.parent / "params.csv")
        folder = args.folder.resolve() / corner.name
        folder.mkdir(parents=True, exist_ok=True)

        runs = [(name, holder, rate) for name in RANGES for holder in HOLDER for rate in RATES]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            waiting = [pool.submit(run, folder, card, corner, name, holder, rate, args.pulses,
                                   args.seed) for name, holder, rate in runs]
            results = [job.result() for job in waiting]

        rows = []
        print(f"{'range':<6} {'blh':<4} {'rate_cps':>9} {'pulses':>7} {'isolated_mv':>12} "
              f"{'peak_shift_pct':>15} {'lost_pct':>9} {'piled':>6} {'off':>5} "
              f"{'baseline_mv':>12} {'quiet':>6}")
        for (name, holder, rate), (isolated, count, step) in zip(runs, results):
            row = {"range": name, "blh": holder, "rate_cps": rate, "pulses": count.pulses,
                   "peak_shift_pct": count.peak_shift_pct, "lost_pct": count.lost_pct,
                   "baseline_shift_mv": count.baseline_shift_mv,
                   "baseline_samples": int(count.baseline.size), "largest_step_s": step}
            rows.append(row)
            print(f"{name:<6} {holder:<4} {rate:>9.0f} {count.pulses:>7d} {isolated * 1e3:>12.4f} "
                  f"{row['peak_shift_pct']:>15.3f} {row['lost_pct']:>9.2f} {count.piled:>6d} "
                  f"{count.off:>5d} {row['baseline_shift_mv']:>12.4f} {count.baseline.size:>6d}")
    except (RateError, InputError, OSError) as error:
        print(f"rate: {error}", file=sys.stderr)
        return 1

    views = sorted({row["view"] for row in fitted if row["parameter"] == "gain_core"})
    comments = [
        records.provenance("rate", "slota.rate", commit) + f"; fitted corner {corner.name}",
        f"model fitted by python -m slota.model fit at {corner.describe()}, charge amplifier "
        f"from the {'/'.join(views)} csa_core; {CHARGE * 1e15:.4f} fC a pulse "
        f"(140 keV at 4.64 eV a pair), seed {args.seed}, one ngspice run a rate and range",
        f"peak finder: threshold {THRESHOLD:.0%} and hysteresis {HYSTERESIS:.0%} of the isolated "
        f"peak; lost when a peak takes more than one arrival or sits more than {WINDOW:.0%} from "
        "the isolated peak",
        f"baseline shift: OUT {BEFORE * 1e9:g} ns before each arrival of the train's second half "
        f"whose previous arrival lies {QUIET} peaking times back or more, less OUT before the "
        "reference pulse; blh on and off is the fixture's BLH high and low",
    ]
    try:
        records.write_record(args.record, comments, RATE_COLUMNS, rows)
    except InputError as error:
        print(f"rate: {error}", file=sys.stderr)
        return 1
    plot(rows, args.plot, f"Model fitted at {corner.name}, {CHARGE * 1e15:.2f} fC Poisson "
         f"arrivals, {args.pulses} a rate (make rate at {commit})")
    print(f"wrote {args.record} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
