"""Run a SLOTA bench outside sign-off, at any corner, supply, temperature, range and charge."""

from __future__ import annotations

import argparse
import importlib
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

# the same start-up lines that sign-off gives ngspice for this kit
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchError(Exception):
    """The bench could not be built or run."""


def charge(text: str) -> float:
    match = re.fullmatch(r"\+?((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpn]?)c?", text.strip().lower())
    if not match or float(match[1]) == 0.0:
        raise argparse.ArgumentTypeError(
            f"{text!r} is not a positive charge such as 20f; the channel collects electrons, "
            "and their charge is given as a positive number")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}[match[2]]


def outside_range(vdd: float, temp: float) -> list[str]:
    """Each of VDD and temperature that lies outside the channel's specified range."""
    problems = []
    if not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        problems.append(f"VDD {vdd:g} V is outside {VDD_RANGE[0]:g} to {VDD_RANGE[1]:g} V")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        problems.append(f"temperature {temp:g} C is outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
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
    parser.add_argument("--q", type=charge, default=charge("20f"), help="charge for tran, such as 20f")
    views = parser.add_mutually_exclusive_group()
    views.add_argument("--extracted", action="store_true",
                       help=f"simulate the extracted csa_core, {os.path.relpath(EXTRACTED_CORE, ROOT)}")
    views.add_argument("--core", type=Path,
                       help="a csa_core netlist in place of cells/csa_core.spice")
    parser.add_argument("--outside-range", action="store_true",
                        help="run a VDD or temperature outside the specified range")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "run")
    args = parser.parse_args(argv)

    problems = outside_range(args.vdd, args.temp)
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
    params = {"range_slow": int(args.peaking == "slow")}
    if args.what == "tran":
        params["q"] = f"{args.q:.6g}"
    name = f"{args.what}_{args.corner}_{args.vdd:g}V_{args.temp:g}C_{args.peaking}"
    try:
        # the view is read from the netlist itself, so a schematic copy never passes as extracted
        simulated = view.netlist_view(core.resolve(), "csa_core", "csa_core netlist")
        folder = run(bench, args.folder / name, args.corner, args.vdd, args.temp, params, core)
    except (BenchError, InputError, OSError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        return 2

    print(f"{bench} at {args.corner}, {args.vdd:g} V, {args.temp:g} C, {simulated} csa_core "
          f"({core}); run folder {folder}")
    overrides = {"--charge": f"{args.q:.6g}"} if args.what == "tran" else {}
    try:
        return measure(bench, folder, core.resolve(), overrides)
    except BenchError as error:
        print(f"bench error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
