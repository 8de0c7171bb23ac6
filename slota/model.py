"""Fit the Verilog-A model of the channel to block runs and compare it with the transistors.

``fit`` runs the charge amplifier (with its bias tree, the core as given in the netlist) and the
shaper in both ranges at one corner, fits model/slota.va's parameters, compiles the model and
writes its card. ``bench`` is the sign-off's model bench: the same fit through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST, then the model and the whole channel with 20 fC, and the peak error.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from slota import corners, records, view
from slota.bench import BenchError, ngspice
from slota.fit import CsaFit, ShaperFit, fit_csa, fit_shaper
from slota.pulse import measure
from slota.waveform import InputError, read_table

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
SOURCE = ROOT / "model" / "slota.va"
EXTRACTED_CORE = ROOT / "build" / "extracted" / "csa_core.spice"
LEAVES = ("bias_tree", "cr_diff", "shaper_amp", "shaper_fb", "range_buf")
RANGES = {"fast": 0, "slow": 1}
PARAMS_COLUMNS = ("corner", "parameter", "value", "unit", "view")

# block runs
CHARGE = 20e-15
BIG_CHARGE = 45e-15
START = 2e-6
BIG_START = 42e-6
LEAKAGE = 1e-9
TRAN = {"fast": ("1n", "8u"), "slow": ("2n", "22u")}
CHANNEL_TRAN = {"fast": ("1n", "4u"), "slow": ("2n", "8u")}


@dataclass(frozen=True)
class Fit:
    corner: str
    csa: CsaFit
    shapers: dict[str, ShaperFit]
    core_view: str

    def parameters(self) -> list[tuple[str, float, str, str]]:
        """Model parameters as (name, value, unit, view of the block run that set them)."""
        core = "extracted" if self.core_view == view.EXTRACTED else "schematic"
        c = self.csa
        rows = [("vin", c.vin, "V", core), ("gain_core", c.gain_core, "V/C", core),
                ("tau_reset", c.tau_reset, "s", core), ("tau_rise", c.tau_rise, "s", core),
                ("tail", c.tail, "1", core), ("tau_tail", c.tau_tail, "s", core),
                ("vtop", c.vtop, "V", core), ("gain_fol", c.gain_fol, "1", core),
                ("core_dc", c.core_dc, "V", core), ("residue", c.residue, "1", core),
                ("tau_copy", c.tau_copy, "s", core)]
        for name, shaper in self.shapers.items():
            rows += [(f"tau_d_{name}", shaper.tau_d, "s", "schematic"),
                     (f"tau_i_{name}", shaper.tau_i, "s", "schematic"),
                     (f"tau_o_{name}", shaper.tau_o, "s", "schematic"),
                     (f"gain_{name}", shaper.gain, "1", "schematic"),
                     (f"out_{name}", shaper.baseline, "V", "schematic")]
        return rows


# simulation

def compile_model(folder: Path) -> Path:
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on PATH")
    target = folder / "slota.osdi"
    # OpenVAF leaves an old file in place when compilation fails
    target.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {SOURCE}: {(done.stderr or done.stdout).strip()[-400:]}")
    return target


def read_values(path: Path) -> dict[str, float]:
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s+(\S+)\s*", line)
        if not match:
            raise InputError(f"{path}: unparsed line {line!r}")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise InputError(f"{path}: {match[1]} is not a number ({match[2]!r})") from None
    return values


# decks

def csa_deck(header: Path, netlist: Path) -> str:
    return f"""SLOTA model fit, charge amplifier on its bias tree
.include {header}
.include {netlist}
.include {BENCHES / 'supply.spice'}
.param cdet=1p
xbias iref vbn4 vbn3 vbp5 vbp6 vbns vgfr vgf vgp v1r v1rs v1rf ibsh ibbh vdd 0 bias_tree
xcsa in core core fol x v1r v1rs vgfr vgf vgp vbn4 vbn3 vbp5 vbp6 vbns vdd 0 csa_core

* detector, two pulses, the second at the top of the window
cdet in 0 {{cdet}}
ileak in 0 dc {LEAKAGE:g}
isig in 0 dc 0 ac 1 pulse(0 {CHARGE / 10e-9:.6g} {START:g} 2n 2n 8n)
isig2 in 0 dc 0 pulse(0 {BIG_CHARGE / 10e-9:.6g} {BIG_START:g} 2n 2n 8n)

* the differentiator loads FOL, with X and SUM held at the shaper's reference
xdiff fol x sum rs rsb vdd 0 cr_diff
vrs rs 0 0
vrsb rsb 0 {{vdd}}
ehold hold 0 v1rf 0 1
vx hold x 0
vsum hold sum 0

.option reltol=1e-5 method=gear
.nodeset v(in)={{vdd-0.45}} v(core)={{vdd-0.42}}
.control
set wr_singlescale
set wr_vecnames
op
let fol_dc = v(fol)
let reference = v(v1rf)
let pole_zero = -i(vx)
echo "fol_dc $&fol_dc" > dc.txt
echo "reference $&reference" >> dc.txt
echo "pole_zero $&pole_zero" >> dc.txt
ac lin 1 1meg 1meg
let cd = -imag(i(vx) / v(fol)) / (2 * pi * 1e6)
echo "cd $&cd" >> dc.txt
tran 2n {BIG_START + 4e-6:g} 0 20n
let core = v(core)
let fol = v(fol)
let ix = -i(vx)
let vin = v(in)
wrdata csa.txt core fol ix vin
.endc
.end
"""


def shaper_deck(header: Path, netlist: Path, name: str, fol_dc: float, step: float,
                reference: float, pole_zero: float) -> str:
    step_time, stop = TRAN[name]
    return f"""SLOTA model fit, shaper from a step on FOL, {name} range
.include {header}
.include {netlist}
.include {BENCHES / 'supply.spice'}
xbias iref vbn4 vbn3 vbp5 vbp6 vbns vgfr vgf vgp v1r v1rs v1rf ibsh ibbh vdd 0 bias_tree

* FOL's 20 fC step and the pole-zero's standing current, the reference from the amplifier run
vfol fol 0 dc {fol_dc:.9g} pulse({fol_dc:.9g} {fol_dc + step:.9g} {START:g} 1n 1n 1)
ipz 0 x dc {pole_zero:.6g}
vref reference 0 {reference:.9g}
xdiff fol x sum rs rsb vdd 0 cr_diff
xamp sum reference amp out rs rsb ibsh vdd 0 shaper_amp
xfb sum amp rs rsb vdd 0 shaper_fb
xrange range rs rsb vdd 0 range_buf
vrange range 0 {{{RANGES[name]}*vdd}}
cout out 0 2p

.option reltol=1e-5 method=gear
.control
set wr_singlescale
set wr_vecnames
tran {step_time} {stop} 0 {step_time}
let out = v(out)
wrdata shaper_{name}.txt out
.endc
.end
"""


def top_level() -> str:
    """The channel's top level without its includes, which the netlist replaces."""
    lines = (CELLS / "slota.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def pulse_control(name: str, output: str) -> str:
    step_time, stop = CHANNEL_TRAN[name]
    return f"""tran {step_time} {stop} 0 {step_time}
let out = v(out)
wrdata {output} out"""


def channel_deck(header: Path, netlist: Path, name: str) -> str:
    return f"""SLOTA model bench, the channel's transistors, {name} range
.include {header}
.include {netlist}
{top_level()}
.include {BENCHES / 'fixture.spice'}
.include {BENCHES / 'supply.spice'}
.param range_slow={RANGES[name]} q={CHARGE:g} tstart={START:g}
.option method=gear
.control
set wr_singlescale
set wr_vecnames
{pulse_control(name, f'channel_{name}.txt')}
.endc
.end
"""


def model_deck(card: Path, osdi: Path, corner: corners.Corner, name: str) -> str:
    return f"""SLOTA model bench, the Verilog-A model, {name} range
.param vdd={corner.vdd:g}
.temp {corner.temp:g}
.include {card}
.include {BENCHES / 'fixture.spice'}
.include {BENCHES / 'supply.spice'}
.param range_slow={RANGES[name]} q={CHARGE:g} tstart={START:g}
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
{pulse_control(name, f'model_{name}.txt')}
.endc
.end
"""


def card(fit: Fit) -> str:
    values = " ".join(f"{name}={value:.9g}" for name, value, _, _ in fit.parameters())
    return f"""* SLOTA model fitted at {fit.corner} (generated by python -m slota.model)
.model slota_model slota_va {values}
* BLH, CAL and CAL_EN are not modelled yet: the holder and the test charge stay in the transistors
.subckt slota IN OUT RANGE BLH CAL CAL_EN IREF VDD VSS
nmodel IN OUT RANGE IREF VDD VSS core slota_model
.ends slota
"""


# fit

def fit_blocks(folder: Path, header: Path, netlist: Path, corner: str) -> Fit:
    core_view = view.netlist_view(netlist, "csa_core", "model netlist")
    deck = folder / "csa.sp"
    deck.write_text(csa_deck(header, netlist))
    ngspice(deck, [folder / "csa.txt", folder / "dc.txt"])
    dc = read_values(folder / "dc.txt")
    for key in ("fol_dc", "reference", "pole_zero", "cd"):
        if key not in dc:
            raise InputError(f"{folder / 'dc.txt'} has no {key}")
    if not 1e-12 < dc["cd"] < 100e-12:
        raise InputError(f"the differentiator's capacitance reads {dc['cd']:.3g} F")
    table = read_table(folder / "csa.txt", min_rows=100)
    csa = fit_csa(table.scale, table.column("core"), table.column("fol"), table.column("ix"),
                  table.column("vin"), start=START, charge=CHARGE, second_start=BIG_START,
                  second_charge=BIG_CHARGE, cd=dc["cd"], leakage=LEAKAGE)

    # FOL's step for 20 fC, as the amplifier run gave it
    fol = table.column("fol")
    after = (table.scale > START) & (table.scale < START + 2e-6)
    step = float(fol[after].max() - np.interp(START, table.scale, fol))
    shapers = {}
    for name in RANGES:
        deck = folder / f"shaper_{name}.sp"
        deck.write_text(shaper_deck(header, netlist, name, dc["fol_dc"], step, dc["reference"],
                                    dc["pole_zero"]))
        ngspice(deck, [folder / f"shaper_{name}.txt"])
        out = read_table(folder / f"shaper_{name}.txt", min_rows=100)
        shapers[name] = fit_shaper(out.scale, out.column("out"), start=START, step=step)
    return Fit(corner, csa, shapers, core_view)


def write_fit(fit: Fit, folder: Path) -> Path:
    path = folder / "slota_model.spice"
    path.write_text(card(fit))
    records.write_record(folder / "params.csv", [f"generated by python -m slota.model at corner {fit.corner}"],
                         PARAMS_COLUMNS, [(fit.corner, name, f"{value:.6g}", unit, where)
                                          for name, value, unit, where in fit.parameters()])
    return path


def print_fit(fit: Fit, stream=sys.stdout) -> None:
    stream.write(f"model fitted at {fit.corner}; csa_core {fit.core_view} on the schematic bias "
                 f"tree, shaper schematic\n")
    for name, value, unit, where in fit.parameters():
        stream.write(f"  {name:<12} {value:>12.5g} {unit:<4} {where}\n")
    stream.write(f"  fit residual: charge amplifier {fit.csa.rms * 100:.2f}%, shaper "
                 + ", ".join(f"{name} {s.rms * 100:.2f}%" for name, s in fit.shapers.items())
                 + " of the peak (rms)\n")


def peak(path: Path) -> tuple[float, float]:
    table = read_table(path, min_rows=100)
    pulse = measure(table.scale, table.column("out"), START, CHARGE)
    if pulse.amplitude <= 0:
        raise InputError(f"{path}: OUT does not fall after the pulse")
    return pulse.amplitude, pulse.t_peak


def compare(folder: Path, header: Path, netlist: Path, card_path: Path, osdi: Path,
            corner: corners.Corner, name: str) -> dict[str, float]:
    deck = folder / f"channel_{name}.sp"
    deck.write_text(channel_deck(header, netlist, name))
    ngspice(deck, [folder / f"channel_{name}.txt"])
    deck = folder / f"model_{name}.sp"
    deck.write_text(model_deck(card_path, osdi, corner, name))
    ngspice(deck, [folder / f"model_{name}.txt"])
    transistors, t_transistors = peak(folder / f"channel_{name}.txt")
    model, t_model = peak(folder / f"model_{name}.txt")
    return {"peak_error_pct": abs(model / transistors - 1.0) * 100.0,
            "transistor_peak_mv": transistors * 1e3, "model_peak_mv": model * 1e3,
            "transistor_tpeak_ns": t_transistors * 1e9, "model_tpeak_ns": t_model * 1e9}


# entry points

def signoff_corner() -> tuple[corners.Corner, str]:
    try:
        name = os.environ["SIGNOFF_CORNER"]
        corner = corners.Corner(name, os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                                float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_RES", ""),
                                os.environ.get("SIGNOFF_CAP", ""))
        slow = os.environ["SIGNOFF_RANGE_SLOW"]
    except (KeyError, ValueError) as error:
        raise InputError(f"the sign-off environment is incomplete: {error}") from None
    if slow not in ("0", "1"):
        raise InputError(f"SIGNOFF_RANGE_SLOW is {slow!r}, not 0 or 1")
    return corner, "slow" if slow == "1" else "fast"


def bench() -> int:
    corner, name = signoff_corner()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise InputError(f"{error} is not set; this runs as a sign-off command bench") from None
    fit = fit_blocks(folder, header, netlist, corner.name)
    print_fit(fit)
    card_path = write_fit(fit, folder)
    osdi = compile_model(folder)
    figures = compare(folder, header, netlist, card_path, osdi, corner, name)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def netlist_for(core: Path, folder: Path) -> Path:
    if not core.is_file():
        raise InputError(f"no csa_core netlist at {core}; make model extracts it first")
    parts = [core.read_text()] + [(CELLS / f"{leaf}.spice").read_text() for leaf in LEAVES]
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def fit_command(args) -> int:
    corner = corners.pick(args.corner, args.vdd, args.temp)
    folder = (args.out or ROOT / "build" / "model" / corner.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.header(corner))
    netlist = netlist_for(args.core.resolve(), folder)
    fit = fit_blocks(folder, header, netlist, corner.name)
    print(f"corner {corner.describe()}; block runs in {folder}")
    print_fit(fit)
    card_path = write_fit(fit, folder)
    shared = ROOT / "build" / "model"
    shared.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(shared)
    print(f"card {card_path}, compiled model {osdi}")
    if args.compare:
        for name in RANGES:
            figures = compare(folder, header, netlist, card_path, osdi, corner, name)
            print(f"{name} range: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slota.model", description=__doc__.split("\n\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="the sign-off's model bench, from its environment")
    fit = commands.add_parser("fit", help="fit and compile at one corner")
    fit.add_argument("--corner", default="tt", help="a sign-off corner or a process (tt ss ff sf fs)")
    fit.add_argument("--vdd", type=float)
    fit.add_argument("--temp", type=float)
    fit.add_argument("--core", type=Path, default=EXTRACTED_CORE, help="csa_core netlist")
    fit.add_argument("--out", type=Path)
    fit.add_argument("--compare", action="store_true",
                     help="also run the channel and the model with 20 fC in both ranges")
    args = parser.parse_args(argv)
    try:
        return bench() if args.command == "bench" else fit_command(args)
    except (InputError, BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
