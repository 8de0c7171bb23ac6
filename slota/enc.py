"""Equivalent noise charge from a .noise run and a 1 fC pulse, with noise-source shares."""

from __future__ import annotations

import math
import re
import sys

import numpy as np

from slota.pulse import measure
from slota.view import bound_figure
from slota.waveform import (InputError, Parser, Report, check_trace, finite_float,
                            positive_float, read_table, read_values, run_cli)

ELECTRON = 1.602176634e-19  # C, exact in the SI
_SUMMARY_NAME = re.compile(r"onoise_total\.(?P<device>.+)\.(?P<kind>id|1overf)\Z", re.IGNORECASE)
_SOURCE_NAME = re.compile(r"[A-Za-z0-9_]+\Z")


def integrate_psd(freq, density) -> float:
    """Integral over frequency of density**2 (V^2), piecewise power law between points.

    ``density`` is a noise spectral density in V/sqrt(Hz), one value per
    frequency.  Between two points with non-zero density the power density
    is taken as S1 (f/f1)^a, which is exact for a straight line in log-log;
    a segment that touches zero falls back to the trapezoid.
    """
    f, d = check_trace(freq, density, "noise spectrum")
    if f[0] <= 0:
        raise InputError(f"noise spectrum: frequencies must be positive, first is {float(f[0])!r}")
    if np.any(d < 0):
        raise InputError("noise spectrum: negative spectral density")
    s = d * d
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 == 0.0 or s2 == 0.0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        log_r = math.log(f2 / f1)
        slope = math.log(s2 / s1) / log_r
        x = (slope + 1.0) * log_r
        if abs(x) < 1e-12:
            total += s1 * f1 * log_r
        else:
            total += s1 * f1 * math.expm1(x) / (slope + 1.0)
    return total


def read_summary(path) -> dict[str, dict[str, float]]:
    """``{device path: {"id": V, "1overf": V}}`` from the onoise_total lines of SUMMARY."""
    devices: dict[str, dict[str, float]] = {}
    kept = read_values(path, keep=lambda name: name.lower().startswith("onoise_total"))
    for name, value in kept.items():
        match = _SUMMARY_NAME.match(name)
        if match:
            kind = match.group("kind").lower()
            devices.setdefault(match.group("device"), {})[kind] = value
    if not devices:
        raise InputError(f"{path}: no onoise_total.<device>.id or .1overf lines")
    return devices


def _matches(devices: dict[str, dict[str, float]], pattern: str, label: str,
             path: str) -> list[str]:
    try:
        regex = re.compile(pattern, re.IGNORECASE)
    except re.error as exc:
        raise InputError(f"{label} pattern {pattern!r} is not a regular expression "
                         f"({exc})") from None
    hits = sorted(dev for dev in devices if regex.search(dev))
    if not hits:
        raise InputError(f"{path}: {label} pattern {pattern!r} matches no device")
    return hits


def _sum_squares(devices, hits: list[str], kind: str, label: str, path: str) -> float:
    total = 0.0
    for dev in hits:
        if kind not in devices[dev]:
            raise InputError(f"{path}: {label} device {dev} has no .{kind} line")
        total += devices[dev][kind] ** 2
    return total


def noise_shares(path, input_pattern: str,
                 sources: list[tuple[str, str]]) -> dict[str, tuple[float, float]]:
    """``{NAME: (lambda_th, lambda_f)}`` for each (NAME, REGEX) source."""
    devices = read_summary(path)
    inputs = _matches(devices, input_pattern, "--input", path)
    denominator = _sum_squares(devices, inputs, "id", "input", path)
    if denominator <= 0:
        raise InputError(f"{path}: the input transistor's thermal noise is zero; no share defined")
    shares: dict[str, tuple[float, float]] = {}
    claimed = {dev: "--input" for dev in inputs}
    for name, pattern in sources:
        hits = _matches(devices, pattern, f"--source {name}", path)
        for dev in hits:
            if dev in claimed:
                raise InputError(f"{path}: device {dev} matches both {claimed[dev]} "
                                 f"and --source {name}")
            claimed[dev] = f"--source {name}"
        thermal = _sum_squares(devices, hits, "id", f"source {name}", path)
        flicker = _sum_squares(devices, hits, "1overf", f"source {name}", path)
        shares[name] = (thermal / denominator, flicker / denominator)
    return shares


def _source(text: str) -> tuple[str, str]:
    name, sep, pattern = text.partition("=")
    if not sep or not pattern:
        raise ValueError(text)
    if not _SOURCE_NAME.match(name):
        raise ValueError(text)
    return name, pattern


def parser() -> Parser:
    p = Parser(prog="python -m slota.enc", description=__doc__.split("\n\n")[0])
    p.add_argument("--noise", required=True, help="wrdata file: frequency, onoise_spectrum")
    p.add_argument("--pulse", required=True, help="wrdata file: time, output of the pulse")
    p.add_argument("--start", type=finite_float, required=True, help="pulse start, s")
    p.add_argument("--charge", type=positive_float, required=True, help="pulse charge, C")
    p.add_argument("--noise-column",
                   help="noise column (default: onoise_spectrum, or the only one)")
    p.add_argument("--pulse-column", help="pulse column (default: out / v(out), or the only one)")
    p.add_argument("--summary", help="ngspice noise2 'name = value' lines")
    p.add_argument("--input", help="regex for the input transistor's instance path")
    p.add_argument("--source", action="append", default=[], metavar="NAME=REGEX",
                   help="a current-source transistor; repeat for each")
    p.add_argument("--extracted", metavar="CELL",
                   help="enc_e binds on this cell's extracted view (e.g. csa_core)")
    return p


def compute(args) -> Report:
    sources: list[tuple[str, str]] = []
    for text in args.source:
        try:
            sources.append(_source(text))
        except ValueError:
            raise InputError(f"--source {text!r}: expected NAME=REGEX with NAME of "
                             "letters, digits and underscores") from None
    names = [name for name, _ in sources]
    if len(set(names)) != len(names):
        raise InputError("--source names must be distinct")
    if args.summary is None and (args.input is not None or sources):
        raise InputError("--input and --source need --summary")
    if args.summary is not None and (args.input is None or not sources):
        raise InputError("--summary needs --input and at least one --source")

    noise = read_table(args.noise, min_rows=2)
    _, density = noise.pick(args.noise_column, default="onoise_spectrum")
    vrms = math.sqrt(integrate_psd(noise.scale, density))

    trace = read_table(args.pulse, min_rows=2)
    _, out = trace.pick(args.pulse_column, default="out")
    pulse = measure(trace.scale, out, args.start, args.charge, "negative")
    if pulse.amplitude <= 0:
        raise InputError(f"{args.pulse}: the pulse does not go negative "
                         f"(amplitude {pulse.amplitude!r} V); no ENC without a gain")
    electrons = args.charge / ELECTRON
    volts_per_electron = pulse.amplitude / electrons
    enc = vrms / volts_per_electron

    shares = {}
    if args.summary is not None:
        shares = noise_shares(args.summary, args.input, sources)

    report = Report()
    bound_figure(report, "enc_e", enc, args.extracted)
    report.remark("enc_e is an untrimmed .noise estimate: output rms noise over the "
                  "whole simulated band divided by the pulse gain per electron")
    f = noise.scale
    report.remark(f"output noise {vrms * 1e6:.6g} uV rms from {f[0]:.4g} Hz to {f[-1]:.4g} Hz, "
                  f"pulse {pulse.amplitude * 1e3:.6g} mV for {electrons:.6g} electrons")
    for name, (thermal, flicker) in shares.items():
        report.figure(f"lambda_th_{name}", thermal)
        report.figure(f"lambda_f_{name}", flicker)
    if shares:
        report.remark("lambda shares are of ENC squared, over the input transistor's "
                      "thermal channel noise")
    return report


def main(argv=None) -> int:
    return run_cli(parser(), compute, argv)


if __name__ == "__main__":
    sys.exit(main())
