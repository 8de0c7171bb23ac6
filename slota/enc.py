"""Equivalent noise charge from a .noise run and a 1 fC pulse, with noise-source shares."""

from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from slota import netlist
from slota.pulse import Pulse, measure
from slota.view import bound_figure
from slota.waveform import (InputError, Parser, Report, check_trace, finite_float,
                            positive_float, read_table, read_values, run_cli)

ELECTRON = 1.602176634e-19  # C, exact in the SI
_GROUP_NAME = re.compile(r"[A-Za-z0-9_]+\Z")
# parts of a MOSFET's line in the summary; the others add up to its total and are not read
_MOSFET_PARTS = {"id": "thermal", "1overf": "flicker", "rd": None, "rs": None, "rg": None,
                 "igs": None, "igd": None, "igb": None, "rbps": None, "rbpd": None,
                 "rbpb": None, "rbdb": None, "rbsb": None}
_RESISTOR_PARTS = {"_thermal": "thermal", "_1overf": "flicker"}
OTHER = "other"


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


@dataclass
class NoiseDevice:
    """One device of the summary: integrated output noise in V rms, total and by kind."""

    name: str                   # as ngspice names it: m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8
    parts: dict[str, float] = field(default_factory=dict)

    @property
    def path(self) -> tuple[str, ...]:
        """Instance path without the type letter: ('xdut', 'xcsa', 'xm1', 'msky130_...')."""
        words = tuple(self.name.split("."))
        return words[1:] if len(words) > 1 and len(words[0]) == 1 else words

    def part(self, kind: str, summary: str) -> float:
        if kind not in self.parts:
            raise InputError(f"{summary}: device {self.name} has no {kind} noise line")
        return self.parts[kind]


@dataclass
class Summary:
    path: str
    total: float                # onoise_total, V rms
    devices: dict[str, NoiseDevice]


def _split_name(name: str) -> tuple[str, str | None] | None:
    """(device, part) of an onoise_total line; part None for a line that is not read."""
    if name.startswith("onoise_total."):
        rest = name[len("onoise_total."):]
        device, _, last = rest.rpartition(".")
        if device and last in _MOSFET_PARTS:
            return device, _MOSFET_PARTS[last]
        return rest, "total"
    if name.startswith("onoise_total_"):
        rest = name[len("onoise_total_"):]
        for suffix, part in _RESISTOR_PARTS.items():
            if rest.endswith(suffix):
                return rest[:-len(suffix)], part
        return rest, "total"
    return None


def read_summary(path) -> Summary:
    """Every device of an ngspice noise summary (print all of the noise2 plot)."""
    kept = read_values(path, keep=lambda name: name.lower().startswith("onoise_total"))
    kept = {name.lower(): value for name, value in kept.items()}
    if "onoise_total" not in kept:
        raise InputError(f"{path}: no onoise_total line")
    devices: dict[str, NoiseDevice] = {}
    for name, value in kept.items():
        if name == "onoise_total":
            continue
        split = _split_name(name)
        if split is None:
            raise InputError(f"{path}: cannot read the line {name!r}")
        device, part = split
        if part is not None:
            devices.setdefault(device, NoiseDevice(device)).parts[part] = value
    if not devices:
        raise InputError(f"{path}: no device lines under onoise_total")
    lacking = sorted(name for name, device in devices.items() if "total" not in device.parts)
    if lacking:
        raise InputError(f"{path}: device {lacking[0]} has noise parts but no total line")
    return Summary(str(path), kept["onoise_total"], devices)


def check_complete(summary: Summary, tolerance: float = 1e-3) -> None:
    """The devices' noise powers must add up to onoise_total squared."""
    power = sum(device.parts["total"] ** 2 for device in summary.devices.values())
    ratio = power / summary.total ** 2 if summary.total > 0 else math.inf
    if abs(ratio - 1.0) > tolerance:
        raise InputError(f"{summary.path}: the devices add up to {ratio * 100:.4g}% of the "
                         "onoise_total power; the summary is incomplete or holds a device "
                         "that is not read")


@dataclass(frozen=True)
class Group:
    name: str
    selector: str


def parse_group(text: str) -> Group:
    name, sep, selector = text.partition("=")
    if not sep or not selector or not _GROUP_NAME.match(name) or name == OTHER:
        raise InputError(f"--group {text!r}: expected NAME=SELECTOR, with NAME of letters, "
                         f"digits and underscores other than {OTHER!r}")
    if not selector.startswith("path:"):
        netlist.parse_selector(selector)
    return Group(name, selector)


class Resolver:
    """Summary devices that each group's selector picks, each device in one group at most.

    path:REGEX picks devices whose instance path (xdut.xamp.xm1...) matches; the other
    selectors pick devices of the core cell by connection, from the simulated netlist.
    """

    def __init__(self, summary: Summary, core: netlist.Cell | None, core_path: tuple[str, ...]):
        self.summary = summary
        self.core = core
        self.core_path = core_path
        self.claimed: dict[str, str] = {}

    def _in_core(self, selector: str, label: str) -> list[str]:
        assert self.core is not None
        instances = netlist.select(self.core, selector)
        if not instances:
            raise InputError(f"{label}: {selector} matches no device of {self.core.name} in "
                             f"{self.core.path}")
        depth = len(self.core_path)
        hits = []
        for instance in instances:
            found = [name for name, device in self.summary.devices.items()
                     if device.path[:depth + 1] == (*self.core_path, instance)]
            if not found:
                raise InputError(f"{self.summary.path}: {self.core.name} device {instance} has "
                                 f"no noise line under {'.'.join(self.core_path)}")
            hits += found
        return hits

    def _by_path(self, pattern: str, label: str) -> list[str]:
        try:
            regex = re.compile(pattern, re.IGNORECASE)
        except re.error as exc:
            raise InputError(f"{label}: {pattern!r} is not a regular expression ({exc})") from None
        return [name for name, device in self.summary.devices.items()
                if regex.search(".".join(device.path))]

    def pick(self, group: Group) -> list[str]:
        label = f"group {group.name}"
        if group.selector.startswith("path:"):
            hits = self._by_path(group.selector[len("path:"):], label)
        else:
            hits = self._in_core(group.selector, label)
        if not hits:
            raise InputError(f"{self.summary.path}: {label} ({group.selector}) matches no device")
        for name in hits:
            if name in self.claimed:
                raise InputError(f"{self.summary.path}: device {name} is in group "
                                 f"{self.claimed[name]} and in group {group.name}")
            self.claimed[name] = group.name
        return sorted(set(hits))


def _power(summary: Summary, names: list[str], kind: str) -> float:
    return sum(summary.devices[name].part(kind, summary.path) ** 2 for name in names)


def noise_shares(summary: Summary, members: dict[str, list[str]]) -> dict[str, float]:
    """Each group's share of the output noise power in percent, and the rest as ``other``."""
    check_complete(summary)
    total = summary.total ** 2
    shares = {name: _power(summary, names, "total") / total * 100.0
              for name, names in members.items()}
    shares[OTHER] = 100.0 - sum(shares.values())
    return shares


def fractions(summary: Summary, members: dict[str, list[str]], input_group: str,
              sources: list[str]) -> dict[str, tuple[float, float]]:
    """``{NAME: (lambda_th, lambda_f)}``: a source's thermal and flicker noise power over the
    input group's thermal noise power, which are its shares of ENC squared."""
    denominator = _power(summary, members[input_group], "thermal")
    if denominator <= 0:
        raise InputError(f"{summary.path}: the input group's thermal noise is zero; "
                         "no fraction defined")
    return {name: (_power(summary, members[name], "thermal") / denominator,
                   _power(summary, members[name], "flicker") / denominator)
            for name in sources}


def equivalent_charge(vrms: float, pulse: Pulse, what: str = "pulse") -> float:
    """ENC in electrons: output rms noise over the negative pulse's gain per electron."""
    if pulse.amplitude <= 0:
        raise InputError(f"{what}: the pulse does not go negative "
                         f"(amplitude {pulse.amplitude!r} V); no ENC without a gain")
    return vrms / (pulse.amplitude / (pulse.charge / ELECTRON))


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
    p.add_argument("--group", action="append", default=[], metavar="NAME=SELECTOR",
                   help="a group of noise sources, printed as share_NAME_pct; SELECTOR is "
                   "path:REGEX, or gate:NET, channel:NET or current_source:NET in the core cell")
    p.add_argument("--input", metavar="GROUP", help="the input transistor's group")
    p.add_argument("--fraction", action="append", default=[], metavar="GROUP",
                   help="a current-source group whose lambda fractions are printed")
    p.add_argument("--core-cell", default="csa_core", help="cell of the connection selectors")
    p.add_argument("--core-path", default="xdut.xcsa",
                   help="instance path of the core cell in the bench (default xdut.xcsa)")
    p.add_argument("--netlist", help="netlist holding the core cell (default: $SIGNOFF_NETLIST "
                   "when set, else cells/CELL.spice)")
    p.add_argument("--extracted", metavar="CELL",
                   help="enc_e binds on this cell's extracted view (e.g. csa_core)")
    return p


def _groups(args) -> list[Group]:
    groups = [parse_group(text) for text in args.group]
    names = [group.name for group in groups]
    if len(set(names)) != len(names):
        raise InputError("--group names must be distinct")
    wanted = ([args.input] if args.input else []) + args.fraction
    for name in wanted:
        if name not in names:
            raise InputError(f"--input and --fraction name groups; no --group {name!r}")
    if args.summary is None and (groups or wanted):
        raise InputError("--group, --input and --fraction need --summary")
    if args.summary is not None and not groups:
        raise InputError("--summary needs at least one --group")
    if bool(args.input) != bool(args.fraction):
        raise InputError("--input and --fraction go together")
    return groups


def resolve(args, groups: list[Group]) -> tuple[Summary, dict[str, list[str]]]:
    summary = read_summary(args.summary)
    core = None
    if any(not group.selector.startswith("path:") for group in groups):
        path = args.netlist or netlist.simulated_netlist(args.core_cell)
        core = netlist.read_cell(path, args.core_cell)
    resolver = Resolver(summary, core, tuple(args.core_path.lower().split(".")))
    return summary, {group.name: resolver.pick(group) for group in groups}


def compute(args) -> Report:
    groups = _groups(args)

    noise = read_table(args.noise, min_rows=2)
    _, density = noise.pick(args.noise_column, default="onoise_spectrum")
    vrms = math.sqrt(integrate_psd(noise.scale, density))

    trace = read_table(args.pulse, min_rows=2)
    _, out = trace.pick(args.pulse_column, default="out")
    pulse = measure(trace.scale, out, args.start, args.charge, "negative")
    enc = equivalent_charge(vrms, pulse, str(args.pulse))
    electrons = args.charge / ELECTRON

    shares: dict[str, float] = {}
    lambdas: dict[str, tuple[float, float]] = {}
    if groups:
        summary, members = resolve(args, groups)
        shares = noise_shares(summary, members)
        if args.input:
            lambdas = fractions(summary, members, args.input, args.fraction)

    report = Report()
    bound_figure(report, "enc_e", enc, args.extracted)
    report.remark("enc_e is an untrimmed .noise estimate: output rms noise over the "
                  "whole simulated band divided by the pulse gain per electron")
    f = noise.scale
    report.remark(f"output noise {vrms * 1e6:.6g} uV rms from {f[0]:.4g} Hz to {f[-1]:.4g} Hz, "
                  f"pulse {pulse.amplitude * 1e3:.6g} mV for {electrons:.6g} electrons")
    for name, share in shares.items():
        report.figure(f"share_{name}_pct", share)
    if shares:
        report.remark("shares are of the output noise power (onoise_total squared) in the "
                      "summary's band; other holds every device in no group")
    for name, (thermal, flicker) in lambdas.items():
        report.figure(f"lambda_th_{name}", thermal)
        report.figure(f"lambda_f_{name}", flicker)
    if lambdas:
        report.remark(f"lambda fractions are of ENC squared, over the thermal noise of group "
                      f"{args.input}; a group's resistors count with its transistors")
    return report


def main(argv=None) -> int:
    return run_cli(parser(), compute, argv)


if __name__ == "__main__":
    sys.exit(main())
