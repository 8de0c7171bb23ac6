"""Run a SLOTA bench outside sign-off, at any corner, supply, temperature, range, mode and charge."""

from __future__ import annotations

import argparse
import importlib
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from collections.abc import Sequence
from pathlib import Path

from . import view
from .waveform import InputError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
CONFIG = ROOT / "signoff" / "slota.toml"
EXTRACTED_CORE = ROOT / "build" / "extracted" / "csa_core.spice"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
VDD_RANGE = (1.62, 1.98)
TEMP_RANGE = (-20.0, 85.0)
LEAK_RANGE = (0.0, 10e-9)
CDET_RANGE = (0.5e-12, 2e-12)
CAL_MAX = 0.4
CAL_CAPACITANCE = 100e-15
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# the same start-up lines that sign-off gives ngspice for this kit
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchError(Exception):
    """The bench could not be built or run."""


def quantity(text: str, prefixes: str, unit: str) -> float | None:
    """A finite number of at least 0 with an optional prefix and unit, such as 1.5p or 2e1fc."""
    match = re.fullmatch(rf"\+?((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([{prefixes}]?){unit}?",
                         text.strip().lower())
    if not match:
        return None
    value = float(match[1]) * PREFIXES.get(match[2], 1.0)
    return value if math.isfinite(value) else None


def charge(text: str) -> float:
    value = quantity(text, "fpn", "c")
    if not value:
        raise argparse.ArgumentTypeError(
            f"{text!r} is not a positive charge such as 20f; the channel collects electrons, "
            "and their charge is given as a positive number")
    return value


def holder(text: str) -> int:
    if text.strip() not in ("0", "1"):
        raise argparse.ArgumentTypeError(
            f"{text!r} is not a baseline holder level; BLH is 0 (held off) or 1 (on)")
    return int(text)


def leakage(text: str) -> float:
    value = quantity(text, "fpnu", "a")
    if value is None:
        raise argparse.ArgumentTypeError(
            f"{text!r} is not a leakage current of 0 or more such as 1n; the channel is specified "
            f"from {LEAK_RANGE[0]:g} to {LEAK_RANGE[1] * 1e9:g} nA")
    return value


def capacitance(text: str) -> float:
    value = quantity(text, "fpn", "f")
    if not value:
        raise argparse.ArgumentTypeError(
            f"{text!r} is not a positive detector capacitance such as 1p; the CSA loop is shown "
            f"stable from {CDET_RANGE[0] * 1e12:g} to {CDET_RANGE[1] * 1e12:g} pF")
    return value


def cal_step(text: str) -> float:
    value = quantity(text, "m", "v")
    if not value or value > CAL_MAX:
        raise argparse.ArgumentTypeError(
            f"{text!r} is not a CAL step such as 0.2; the injector takes a step above 0 and up to "
            f"{CAL_MAX:g} V")
    return value


def outside_range(vdd: float, temp: float, leak: float, cdet: float) -> list[str]:
    """Each of VDD, temperature, leakage and detector capacitance that lies outside its range."""
    problems = []
    if not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        problems.append(f"VDD {vdd:g} V is outside {VDD_RANGE[0]:g} to {VDD_RANGE[1]:g} V")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        problems.append(f"temperature {temp:g} C is outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    if not LEAK_RANGE[0] <= leak <= LEAK_RANGE[1]:
        problems.append(f"leakage {leak * 1e9:g} nA is outside {LEAK_RANGE[0]:g} to "
                        f"{LEAK_RANGE[1] * 1e9:g} nA")
    if not CDET_RANGE[0] <= cdet <= CDET_RANGE[1]:
        problems.append(f"detector {cdet * 1e12:g} pF is outside {CDET_RANGE[0] * 1e12:g} to "
                        f"{CDET_RANGE[1] * 1e12:g} pF")
    return problems


def kit_library() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise BenchError(f"no kit library at {path}")
    return path


def write_channel(folder: Path, core: Path) -> Path:
    """The channel's top level with every block from cells/, except csa_core from ``core``."""
    lines = []
    for line in (CELLS / "slota.spice").read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = core if match[1] == "csa_core.spice" else CELLS / match[1]
            line = f".include {target.resolve()}"
        lines.append(line)
    path = folder / "slota.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def build_deck(bench: str, corner: str, vdd: float, temp: float, params: dict[str, str],
               channel: Path) -> str:
    """The bench deck with the kit's corner in front and our parameters after the deck's own."""
    source = BENCHES / f"{bench}.sp"
    lines = source.read_text().splitlines()
    title, body = lines[0], lines[1:]

    def include(match: re.Match) -> str:
        target = (BENCHES / match[1]).resolve()
        return f".include {channel if target == (CELLS / 'slota.spice').resolve() else target}"

    body = [re.sub(r"^\.include\s+(\S+)", include, line)
            for line in body if line.strip().lower() != ".end"]
    header = [f".lib {kit_library()} {corner}", f".temp {temp}", f".param vdd={vdd}"]
    # ngspice keeps the last .param, so these override the deck's defaults
    tail = [".param " + " ".join(f"{name}={value}" for name, value in params.items())] if params else []
    return "\n".join([title, *header, *body, *tail, ".end", ""])


def ngspice(deck: Path, expect: Sequence[Path] = ()) -> None:
    """Run one deck in batch in its own folder, one thread; an error, an abort or a missing output fails."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder = deck.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    for path in expect:
        path.unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if re.search(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small|failed!", line)]
    missing = [path.name for path in expect if not path.is_file()]
    if done.returncode != 0 or failed or missing:
        reason = failed[0].strip() if failed else (
            f"exit code {done.returncode}" if done.returncode else f"no {', '.join(missing)}")
        raise BenchError(f"ngspice failed on {deck.name}: {reason}; see {log}")


def run(bench: str, folder: Path, corner: str, vdd: float, temp: float, params: dict[str, str],
        core: Path) -> Path:
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    channel = write_channel(folder, core)
    deck = folder / f"{bench}.sp"
    deck.write_text(build_deck(bench, corner, vdd, temp, params, channel))
    ngspice(deck)
    return folder


def post_command(bench: str, folder: Path) -> list[str]:
    """The bench's measurement from signoff/slota.toml, as arguments of one slota module."""
    try:
        config = tomllib.loads(CONFIG.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {CONFIG}: {error}") from None
    posts = [entry.get("post") for entry in config.get("bench", []) if entry.get("name") == bench]
    if len(posts) != 1 or not posts[0]:
        raise BenchError(f"{CONFIG} has no single post line for bench {bench}")
    words = shlex.split(posts[0].replace("\\\n", " "))
    if len(words) < 3 or words[1] != "-m" or not words[2].startswith("slota."):
        raise BenchError(f"the post line of {bench} does not run a slota module: {posts[0]!r}")
    return [words[2]] + [word.replace("$SIGNOFF_DIR", str(folder)) for word in words[3:]]


def measure(bench: str, folder: Path, core: Path, overrides: dict[str, str]) -> int:
    """Run the bench's post line in this process, with SIGNOFF_NETLIST on the simulated core."""
    module, *argv = post_command(bench, folder)
    for option, value in overrides.items():
        if option not in argv:
            raise BenchError(f"the post line of {bench} has no {option}")
        argv[argv.index(option) + 1] = value
    saved = os.environ.get(view.ENV)
    os.environ[view.ENV] = str(core)
    try:
        return importlib.import_module(module).main(argv)
    finally:
        if saved is None:
            del os.environ[view.ENV]
        else:
            os.environ[view.ENV] = saved


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slota.bench", description=__doc__)
    parser.add_argument("what", choices=("tran", "noise"))
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--range", dest="peaking", default="fast", choices=("fast", "slow"))
    parser.add_argument("--q", type=charge, help="charge for tran, such as 20f (the default)")
    parser.add_argument("--cal", type=cal_step,
                        help="for tran, a falling CAL step of this many volts in place of --q, such as 0.2")
    parser.add_argument("--blh", type=holder, default=1, help="baseline holder pin, 0 or 1 (the default)")
    parser.add_argument("--leak", type=leakage, default=leakage("1n"),
                        help="detector leakage, such as 1n (the default) or 0")
    parser.add_argument("--cdet", type=capacitance, default=capacitance("1p"),
                        help="detector capacitance, such as 1p (the default)")
    views = parser.add_mutually_exclusive_group()
    views.add_argument("--extracted", action="store_true",
                       help=f"simulate the extracted csa_core, {os.path.relpath(EXTRACTED_CORE, ROOT)}")
    views.add_argument("--core", type=Path,
                       help="a csa_core netlist in place of cells/csa_core.spice")
    parser.add_argument("--outside-range", action="store_true",
                        help="run a VDD, temperature, leakage or detector outside the specified range")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "run")
    args = parser.parse_args(argv)

    if args.cal is not None and args.what == "noise":
        print("bench error: the noise bench has no CAL step; CAL is taken by tran only", file=sys.stderr)
        return 2
    if args.cal is not None and args.q is not None:
        print(f"bench error: give either a CAL step or a charge Q, not both; a CAL step of {args.cal:g} V "
              f"injects its own {CAL_CAPACITANCE * args.cal / 1e-15:g} fC", file=sys.stderr)
        return 2
    problems = outside_range(args.vdd, args.temp, args.leak, args.cdet)
    if problems and not args.outside_range:
        print(f"bench error: {' and '.join(problems)}, where the channel is specified; "
              "give --outside-range (make ALLOW_OUTSIDE=1) to run it anyway", file=sys.stderr)
        return 2
    if args.extracted and not EXTRACTED_CORE.is_file():
        print(f"bench error: no extracted core at {os.path.relpath(EXTRACTED_CORE, ROOT)}; "
              "run make pex first, which draws, checks and extracts it", file=sys.stderr)
        return 2

    core = EXTRACTED_CORE if args.extracted else (args.core or CELLS / "csa_core.spice")
    bench = f"{'pulse' if args.what == 'tran' else 'noise'}_{args.peaking}"
    params = {"range_slow": int(args.peaking == "slow"), "blh_on": args.blh,
              "leak": f"{args.leak:.6g}", "cdet": f"{args.cdet:.6g}"}
    modes = f"BLH {args.blh}, {args.leak * 1e9:g} nA leakage, {args.cdet * 1e12:g} pF detector"
    if args.what == "tran" and args.cal is not None:
        # the CAL edge is placed on the deck's own tstart, where the measurement starts
        injected = CAL_CAPACITANCE * args.cal
        params.update({"q": 0, "cal_on": 1, "cal_high": f"{args.cal:.6g}", "cal_low": 0,
                       "cal_start": "{tstart}"})
        modes += f", {args.cal:g} V CAL step ({injected / 1e-15:g} fC nominal)"
    elif args.what == "tran":
        injected = args.q or charge("20f")
        params["q"] = f"{injected:.6g}"
        modes += f", {injected / 1e-15:g} fC"
    name = f"{args.what}_{args.corner}_{args.vdd:g}V_{args.temp:g}C_{args.peaking}"
    try:
        # the view is read from the netlist itself, so a schematic copy never passes as extracted
        simulated = view.netlist_view(core.resolve(), "csa_core", "csa_core netlist")
        folder = run(bench, args.folder / name, args.corner, args.vdd, args.temp, params, core)
    except (BenchError, InputError, OSError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        return 2

    print(f"{bench} at {args.corner}, {args.vdd:g} V, {args.temp:g} C, {modes}, {simulated} csa_core "
          f"({core}); run folder {folder}")
    overrides = {"--charge": f"{injected:.6g}"} if args.what == "tran" else {}
    try:
        return measure(bench, folder, core.resolve(), overrides)
    except BenchError as error:
        print(f"bench error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
