"""Run a SLOTA bench outside sign-off, at any corner, supply, temperature, range and charge."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import enc, pulse

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# the same start-up lines that sign-off gives ngspice for this kit
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchError(Exception):
    """The bench could not be built or run."""


def charge(text: str) -> float:
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([fpn]?)c?", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a charge such as 20f")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}[match[2]]


def kit_library() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise BenchError(f"no kit library at {path}")
    return path


def build_deck(bench: str, corner: str, vdd: float, temp: float, params: dict[str, str]) -> str:
    """The bench deck with the kit's corner in front and our parameters after the deck's own."""
    source = BENCHES / f"{bench}.sp"
    lines = source.read_text().splitlines()
    title, body = lines[0], lines[1:]
    body = [re.sub(r"^\.include\s+(\S+)", lambda match: f".include {(BENCHES / match[1]).resolve()}", line)
            for line in body if line.strip().lower() != ".end"]
    header = [f".lib {kit_library()} {corner}", f".temp {temp}", f".param vdd={vdd}"]
    # ngspice keeps the last .param, so these override the deck's defaults
    tail = [".param " + " ".join(f"{name}={value}" for name, value in params.items())] if params else []
    return "\n".join([title, *header, *body, *tail, ".end", ""])


def run(bench: str, folder: Path, corner: str, vdd: float, temp: float, params: dict[str, str]) -> Path:
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{bench}.sp"
    deck.write_text(build_deck(bench, corner, vdd, temp, params))
    log = folder / f"{bench}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if re.search(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small|failed!", line)]
    if done.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {bench}: {(failed or ['exit code %d' % done.returncode])[0].strip()}; see {log}")
    return folder


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slota.bench", description=__doc__)
    parser.add_argument("what", choices=("tran", "noise"))
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--range", dest="peaking", default="fast", choices=("fast", "slow"))
    parser.add_argument("--q", type=charge, default=charge("20f"), help="charge for tran, such as 20f")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "run")
    args = parser.parse_args(argv)

    bench = f"{'pulse' if args.what == 'tran' else 'noise'}_{args.peaking}"
    params = {"range_slow": int(args.peaking == "slow")}
    if args.what == "tran":
        params["q"] = f"{args.q:.6g}"
    name = f"{args.what}_{args.corner}_{args.vdd:g}V_{args.temp:g}C_{args.peaking}"
    try:
        folder = run(bench, args.folder / name, args.corner, args.vdd, args.temp, params)
    except (BenchError, OSError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        return 2

    print(f"{bench} at {args.corner}, {args.vdd:g} V, {args.temp:g} C, schematic; run folder {folder}")
    if args.what == "tran":
        return pulse.main([str(folder / "pulse.txt"), "--start", "2e-6", "--charge", f"{args.q:.6g}"])
    return enc.main(["--noise", str(folder / "noise.txt"), "--pulse", str(folder / "pulse.txt"),
                     "--start", "2e-6", "--charge", "1e-15", "--summary", str(folder / "noise_summary.txt"),
                     "--input", r"xcsa\.xm1\.", "--source", r"m4=xcsa\.xm4\.", "--source", r"m6=xcsa\.xm6\."])


if __name__ == "__main__":
    sys.exit(main())
