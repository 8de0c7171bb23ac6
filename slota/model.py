"""Fit the Verilog-A model of the channel to block runs and compare it with the transistors.

``fit`` runs the charge amplifier (with its bias tree, the core as given in the netlist), the
shaper, the baseline holder and the test-charge injector at one corner, fits model/slota.va's
parameters, compiles the model and writes its card. ``bench`` is the sign-off's model bench: the
same fit through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, then the model and the whole channel with
20 fC and the peak error, and in the 1 us range the holder's recovery after 40 fC.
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
from slota.fit import (BackFit, CsaFit, FrontFit, HolderFit, fit_back, fit_csa, fit_front, fit_holder,
                       limit)
from slota.pulse import measure
from slota.waveform import InputError, read_table

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
SOURCE = ROOT / "model" / "slota.va"
EXTRACTED_CORE = ROOT / "build" / "extracted" / "csa_core.spice"
LEAVES = ("bias_tree", "cr_diff", "shaper_amp", "shaper_fb", "range_buf", "baseline_holder",
          "cal_inject")
RANGES = {"fast": 0, "slow": 1}
PARAMS_COLUMNS = ("corner", "parameter", "value", "unit", "view")

# block runs
CHARGE = 20e-15
START = 2e-6
LARGE = ((42e-6, 30e-15), (72e-6, 45e-15))    # (start, charge) of the knee's two pulses
LEAKAGE = 1e-9
TRAN = {"fast": "1n", "slow": "2n"}           # maximum step of the block runs
FRONT_SPAN = 20e-6                             # run after the small pulse where no large one follows
BACK_SPAN = {"fast": 5e-6, "slow": 18e-6}
CHANNEL_TRAN = {"fast": ("1n", "4u"), "slow": ("2n", "8u")}
HOLDER_SWEEP = (-0.015, 0.025, 0.25e-3)         # OUT about its held level: from, to, step (V)
HOLD_SWEEP = 0.1                               # V either side of the held hold voltage
# OUT against the operating point for the fast direction's recovery: (time, V) of a PWL that
# holds OUT 0.2 V low for 3 us, as a 40 fC pulse does, then 2 mV above the held level
SLEW_STEPS = ((0.0, 0.0), (1e-6, 0.0), (1.01e-6, -0.2), (4e-6, -0.2), (4.01e-6, 0.002), (20e-6, 0.002))

# the holder's recovery in the 1 us range after 40 fC, with the undershoot bench's 50 ns step
RECOVERY_CHARGE = 40e-15
RECOVERY_TRAN = ("5n", "32u", "50n")


@dataclass(frozen=True)
class Fit:
    corner: str
    csa: CsaFit
    fronts: dict[str, FrontFit]
    backs: dict[str, BackFit]
    baselines: dict[str, float]  # OUT with no leakage and the holder's correction cut, V
    holders: dict[str, HolderFit]
    ch: float                   # hold capacitance, F
    g_hold: float               # current into SUM per hold volt, S
    hold_zero: float            # hold voltage with no current into SUM, V
    hold_park: float            # the preset PG, V
    cd: float                   # differentiator capacitance, F
    cinj: float                 # test-charge capacitance, F
    core_view: str

    def parameters(self) -> list[tuple[str, float, str, str]]:
        """Model parameters as (name, value, unit, view of the block run that set them)."""
        core = "extracted" if self.core_view == view.EXTRACTED else "schematic"
        c = self.csa
        rows = [("vin", c.vin, "V", core), ("gain_core", c.gain_core, "V/C", core),
                ("tau_reset", c.tau_reset, "s", core), ("tau_rise", c.tau_rise, "s", core),
                ("tail", c.tail, "1", core), ("tau_tail", c.tau_tail, "s", core),
                ("vtop", c.vtop, "V", core), ("knee", c.knee, "1", core),
                ("core_dc", c.core_dc, "V", core)]
        for name, front in self.fronts.items():
            back = self.backs[name]
            rows += [(f"gain_fol_{name}", front.gain_fol, "1", core),
                     (f"residue_{name}", front.residue, "1", core),
                     (f"tau_copy_{name}", front.tau_copy, "s", core),
                     (f"tau_d_{name}", front.tau_d, "s", core),
                     (f"tau_i_{name}", back.tau_i, "s", "schematic"),
                     (f"tau_o_{name}", back.tau_o, "s", "schematic"),
                     (f"gain_{name}", back.ri * self.cd / front.tau_d, "1", "schematic"),
                     (f"out_{name}", self.baselines[name], "V", "schematic"),
                     (f"ri_{name}", back.ri, "Ohm", "schematic")]
        for name, holder in self.holders.items():
            rows += [(f"sink_{name}", holder.sink, "A", "schematic"),
                     (f"cap_{name}", holder.cap, "A", "schematic"),
                     (f"held_{name}", holder.held, "V", "schematic"),
                     (f"swing_{name}", holder.swing, "1", "schematic"),
                     (f"width_{name}", holder.width, "V", "schematic"),
                     (f"depth_{name}", holder.depth, "V", "schematic"),
                     (f"rate_{name}", holder.rate, "V/s", "schematic")]
        rows += [("ch", self.ch, "F", "schematic"), ("g_hold", self.g_hold, "S", "schematic"),
                 ("hold_zero", self.hold_zero, "V", "schematic"),
                 ("hold_park", self.hold_park, "V", "schematic"), ("cinj", self.cinj, "F", "schematic")]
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

def wire_loads(nets) -> str:
    """The top level's estimated wire loads on the nets that a block deck keeps."""
    keep = {net.lower() for net in nets}
    lines = []
    for line in (CELLS / "slota.spice").read_text().splitlines():
        match = re.fullmatch(r"(cw\w+)\s+(\S+)\s+VSS\s+(\S+)\s*", line, re.IGNORECASE)
        if match and match[2].lower() in keep:
            lines.append(f"{match[1]} {match[2].lower()} 0 {match[3]}")
    return "\n".join(lines)


def csa_deck(header: Path, netlist: Path, name: str, knee: bool) -> str:
    """The charge amplifier into the differentiator, whose far end SUM is held at the
    shaper's reference; with ``knee`` the two large pulses follow the small one."""
    pulses = LARGE if knee else ()
    stop = (pulses[-1][0] + 4e-6) if knee else START + FRONT_SPAN
    sources = "\n".join(f"isig{k} in 0 dc 0 pulse(0 {charge / 10e-9:.6g} {start:g} 2n 2n 8n)"
                         for k, (start, charge) in enumerate(pulses, 1))
    return f"""SLOTA model fit, charge amplifier into the differentiator, {name} range
.include {header}
.include {netlist}
.include {BENCHES / 'supply.spice'}
.param cdet=1p
xbias iref vbn4 vbn3 vbp5 vbp6 vbns vgfr vgf vgp v1r v1rs v1rf ibsh ibbh vdd 0 bias_tree
xcsa in core core fol x v1r v1rs vgfr vgf vgp vbn4 vbn3 vbp5 vbp6 vbns vdd 0 csa_core
xcal in cal cal_en vdd 0 cal_inject
vcal cal 0 0
vcalen cal_en 0 0
xrange range rs rsb vdd 0 range_buf
vrange range 0 {{{RANGES[name]}*vdd}}
{wire_loads(("in", "core", "fol", "x", "v1r", "v1rf", "vgf", "vgp", "cal", "rs", "rsb"))}

* detector
cdet in 0 {{cdet}}
ileak in 0 dc {LEAKAGE:g}
isig in 0 dc 0 pulse(0 {CHARGE / 10e-9:.6g} {START:g} 2n 2n 8n)
{sources}

* the differentiator loads FOL as in the channel, with SUM held at the shaper's reference
xdiff fol x sum rs rsb vdd 0 cr_diff
ehold hold 0 v1rf 0 1
vsum hold sum 0

.option reltol=1e-5 method=gear
.nodeset v(in)={{vdd-0.45}} v(core)={{vdd-0.42}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let fol_dc = v(fol)
let v1r_dc = v(v1r)
let standing = -i(vsum)
echo "fol_dc $&fol_dc" > dc_{name}.txt
echo "v1r $&v1r_dc" >> dc_{name}.txt
echo "standing $&standing" >> dc_{name}.txt
tran 2n {stop:g} 0 20n
let core = v(core)
let isum = -i(vsum)
let vin = v(in)
wrdata csa_{name}.txt core isum vin
.endc
.end
"""


def cd_deck(header: Path, netlist: Path) -> str:
    return f"""SLOTA model fit, the differentiator's capacitance with X held
.include {header}
.include {netlist}
.include {BENCHES / 'supply.spice'}
xdiff fol x sum rs rsb vdd 0 cr_diff
vfol fol 0 dc 0.6 ac 1
vx x 0 dc 1.25
vsum sum 0 dc 1.25
vrs rs 0 0
vrsb rsb 0 {{vdd}}
.control
set num_threads=1
ac lin 1 1meg 1meg
let cd = abs(imag(i(vx))) / (2 * pi * 1e6)
echo "cd $&cd" > cd.txt
.endc
.end
"""


def shaper_side(name: str, v1r: float, blh: str) -> str:
    """The shaper with the holder on it, V1R held at the amplifier run's level."""
    return f"""xbias iref vbn4 vbn3 vbp5 vbp6 vbns vgfr vgf vgp v1r v1rs v1rf ibsh ibbh vdd 0 bias_tree
vv1r v1r 0 {v1r:.9g}
xdiff fol x sum rs rsb vdd 0 cr_diff
xamp sum v1rf amp out rs rsb ibsh vdd 0 shaper_amp
xfb sum amp rs rsb vdd 0 shaper_fb
xrange range rs rsb vdd 0 range_buf
vrange range 0 {{{RANGES[name]}*vdd}}
xblh out v1rf sum blh rs rsb ibbh hold hold vdd 0 baseline_holder
vblh blh 0 {blh}
cout out 0 2p
{wire_loads(("fol", "x", "sum", "amp", "out", "v1rf", "rs", "rsb", "hold", "ibbh"))}"""


def back_deck(header: Path, netlist: Path, name: str, fol_dc: float, v1r: float, standing: float,
              drive: list[tuple[float, float]], vdd: float) -> str:
    """The shaper amplifier with the amplifier run's current pushed into SUM, holder on.

    FOL is held at its level, and the standing pole-zero current reaches SUM through Rd, so
    the operating point is the channel's.
    """
    pwl = "\n".join(f"+ {t:.12e} {i:.9e}" for t, i in drive)
    return f"""SLOTA model fit, shaper amplifier from the current into SUM, {name} range, holder on
.include {header}
.include {netlist}
.include {BENCHES / 'supply.spice'}
vfol fol 0 dc {fol_dc:.9g}
ipz 0 x dc {standing:.6g}
idrive 0 sum pwl(0 0
{pwl}
+ )
{shaper_side(name, v1r, f"{vdd:g}")}

.option reltol=1e-5 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {TRAN[name]} {START + BACK_SPAN[name]:g} 0 {TRAN[name]}
let out = v(out)
wrdata back_{name}.txt out
.endc
.end
"""


def holder_loop_deck(header: Path, netlist: Path, name: str, fol_dc: float, v1r: float,
                     standing: float, vdd: float) -> str:
    return f"""SLOTA model fit, shaper and holder at rest, {name} range
.include {header}
.include {netlist}
.include {BENCHES / 'supply.spice'}
vfol fol 0 dc {fol_dc:.9g}
ipz 0 x dc {standing:.6g}
{shaper_side(name, v1r, "0")}

.option reltol=1e-5 method=gear
.control
set num_threads=1
op
let park = v(xblh.pg)
let parked = v(out)
echo "park $&park" > loop_{name}.txt
echo "parked $&parked" >> loop_{name}.txt
alter vblh dc = {vdd:g}
op
let hold = v(hold)
let out = v(out)
let sum = v(sum)
echo "hold $&hold" >> loop_{name}.txt
echo "out $&out" >> loop_{name}.txt
echo "sum $&sum" >> loop_{name}.txt
.endc
.end
"""


def holder_open_deck(header: Path, netlist: Path, name: str, v1r: float, loop: dict[str, float],
                     vdd: float) -> str:
    low, high, step = HOLDER_SWEEP
    out, hold = loop["out"], loop["hold"]
    return f"""SLOTA model fit, holder alone with OUT swept, {name} range
.include {header}
.include {netlist}
.include {BENCHES / 'supply.spice'}
xbias iref vbn4 vbn3 vbp5 vbp6 vbns vgfr vgf vgp v1r v1rs v1rf ibsh ibbh vdd 0 bias_tree
vv1r v1r 0 {v1r:.9g}
xrange range rs rsb vdd 0 range_buf
vrange range 0 {{{RANGES[name]}*vdd}}
xblh out v1rf sum blh rs rsb ibbh hold hold vdd 0 baseline_holder
vblh blh 0 {vdd:g}
vout out 0 dc {out:.9g} pwl({" ".join(f"{t:g} {out + v:.9g}" for t, v in SLEW_STEPS)})
vsum sum 0 dc {loop["sum"]:.9g}
vh hold 0 dc {hold:.9g} ac 1

.option reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vout {out + low:.9g} {out + high:.9g} {step:g}
let current = i(vh)
wrdata open_{name}.txt current
dc vh {hold - HOLD_SWEEP:.9g} {hold + HOLD_SWEEP:.9g} {HOLD_SWEEP / 10:g}
let correction = i(vsum)
wrdata correction_{name}.txt correction
ac lin 1 10k 10k
let ch = abs(imag(i(vh))) / (2 * pi * 1e4)
echo "ch $&ch" > hold_{name}.txt
tran 5n {SLEW_STEPS[-1][0]:g} 0 20n
let current = i(vh)
let out = v(out)
wrdata slew_{name}.txt current out
.endc
.end
"""


def cal_deck(header: Path, netlist: Path, vin: float, vdd: float) -> str:
    return f"""SLOTA model fit, test-charge injector into a held IN
.include {header}
.include {netlist}
.include {BENCHES / 'supply.spice'}
xcal in cal cal_en vdd 0 cal_inject
vin in 0 dc {vin:.9g}
vcal cal 0 dc 0 ac 1
vcalen cal_en 0 {vdd:g}
.control
set num_threads=1
ac lin 1 1meg 1meg
let cinj = imag(i(vin)) / (2 * pi * 1e6)
echo "cinj $&cinj" > cal.txt
.endc
.end
"""


def top_level() -> str:
    """The channel's top level without its includes, which the netlist replaces."""
    lines = (CELLS / "slota.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def pulse_control(name: str, output: str, tran=None) -> str:
    step_time, stop, *largest = tran or CHANNEL_TRAN[name]
    return f"""tran {step_time} {stop} 0 {largest[0] if largest else step_time}
let out = v(out)
wrdata {output} out"""


def channel_deck(header: Path, netlist: Path, name: str, stem: str, charge: float = CHARGE,
                 tran=None) -> str:
    return f"""SLOTA model bench, the channel's transistors, {name} range
.include {header}
.include {netlist}
{top_level()}
.include {BENCHES / 'fixture.spice'}
.include {BENCHES / 'supply.spice'}
.param range_slow={RANGES[name]} q={charge:g} tstart={START:g}
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{pulse_control(name, f'{stem}.txt', tran)}
.endc
.end
"""


def model_deck(card: Path, osdi: Path, corner: corners.Corner, name: str, stem: str,
               charge: float = CHARGE, tran=None) -> str:
    return f"""SLOTA model bench, the Verilog-A model, {name} range
.param vdd={corner.vdd:g}
.temp {corner.temp:g}
.include {card}
.include {BENCHES / 'fixture.spice'}
.include {BENCHES / 'supply.spice'}
.param range_slow={RANGES[name]} q={charge:g} tstart={START:g}
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
{pulse_control(name, f'{stem}.txt', tran)}
.endc
.end
"""


def card(fit: Fit) -> str:
    values = " ".join(f"{name}={value:.9g}" for name, value, _, _ in fit.parameters())
    return f"""* SLOTA model fitted at {fit.corner} (generated by python -m slota.model)
.model slota_model slota_va {values}
* RANGE's one-way step on the hold node and the holder's start-up timer are not modelled
.subckt slota IN OUT RANGE BLH CAL CAL_EN IREF VDD VSS
nmodel IN OUT RANGE BLH CAL CAL_EN IREF VDD VSS core hold slota_model
.ends slota
"""


# fit

def run_values(folder: Path, deck_name: str, text: str, values: str, keys, outputs=()) -> dict[str, float]:
    deck = folder / deck_name
    deck.write_text(text)
    ngspice(deck, [folder / values, *(folder / output for output in outputs)])
    found = read_values(folder / values)
    for key in keys:
        if key not in found:
            raise InputError(f"{folder / values} has no {key}")
    return found


def fit_correction(path: Path) -> tuple[float, float]:
    """Current into SUM against the hold voltage: slope and the voltage of no current."""
    table = read_table(path, min_rows=5)
    slope, intercept = np.polyfit(table.scale, table.column("correction"), 1)
    if not slope > 0:
        raise InputError(f"{path}: the current into SUM does not rise with the hold voltage")
    return float(slope), float(-intercept / slope)


def fit_blocks(folder: Path, header: Path, netlist: Path, corner: str, vdd: float,
               ranges=tuple(RANGES)) -> Fit:
    """Fit every block at one corner. With one range named, the other range's parameters are
    copies of it, which is all the model bench needs, since it runs the model in that range."""
    core_view = view.netlist_view(netlist, "csa_core", "model netlist")
    cd = run_values(folder, "cd.sp", cd_deck(header, netlist), "cd.txt", ("cd",))["cd"]
    if not 1e-12 < cd < 100e-12:
        raise InputError(f"the differentiator's capacitance reads {cd:.3g} F")

    csa = None
    fronts, backs, baselines, holders, hold = {}, {}, {}, {}, []
    for name in ranges:
        # the charge amplifier and the knee from the first range's run
        knee = csa is None
        dc = run_values(folder, f"csa_{name}.sp", csa_deck(header, netlist, name, knee),
                        f"dc_{name}.txt", ("fol_dc", "v1r", "standing"), [f"csa_{name}.txt"])
        table = read_table(folder / f"csa_{name}.txt", min_rows=100)
        if knee:
            csa = fit_csa(table.scale, table.column("core"), table.column("vin"), start=START,
                          charge=CHARGE, large=LARGE, leakage=LEAKAGE)
        current = table.column("isum")
        fronts[name] = fit_front(table.scale, current, csa, start=START, charge=CHARGE, cd=cd)

        # the shaper amplifier, driven with that current
        window = (table.scale >= START) & (table.scale <= START + BACK_SPAN[name])
        drive_time = table.scale[window]
        drive = current[window] - float(np.interp(START, table.scale, current))
        deck = folder / f"back_{name}.sp"
        deck.write_text(back_deck(header, netlist, name, dc["fol_dc"], dc["v1r"], dc["standing"],
                                  list(zip(drive_time, drive)), vdd))
        ngspice(deck, [folder / f"back_{name}.txt"])
        out = read_table(folder / f"back_{name}.txt", min_rows=100)
        pushed = np.interp(out.scale, drive_time, drive, left=0.0, right=0.0)
        backs[name] = fit_back(out.scale, out.column("out"), pushed, start=START)

        # the holder, at rest in the loop, then alone with its hold node held
        loop = run_values(folder, f"loop_{name}.sp",
                          holder_loop_deck(header, netlist, name, dc["fol_dc"], dc["v1r"],
                                           dc["standing"], vdd),
                          f"loop_{name}.txt", ("park", "parked", "hold", "out", "sum"))
        # the model's baseline has no leakage: the pole-zero's copy of 1 nA is added back
        front = fronts[name]
        copy = float(limit(LEAKAGE * csa.tau_reset * csa.gain_core, csa.vtop, csa.knee))
        baselines[name] = loop["parked"] + backs[name].ri * cd * (1 - front.residue) \
            * front.gain_fol * copy / csa.tau_reset
        found = run_values(folder, f"open_{name}.sp",
                           holder_open_deck(header, netlist, name, dc["v1r"], loop, vdd),
                           f"hold_{name}.txt", ("ch",),
                           [f"open_{name}.txt", f"correction_{name}.txt", f"slew_{name}.txt"])
        sweep = read_table(folder / f"open_{name}.txt", min_rows=50)
        slew = read_table(folder / f"slew_{name}.txt", min_rows=50)
        holders[name] = fit_holder(sweep.scale, sweep.column("current"), slew.scale,
                                   slew.column("out"), slew.column("current"))
        hold.append((found["ch"], *fit_correction(folder / f"correction_{name}.txt"), loop["park"]))

    for name in RANGES:
        if name not in ranges:
            fronts[name], backs[name] = fronts[ranges[0]], backs[ranges[0]]
            baselines[name], holders[name] = baselines[ranges[0]], holders[ranges[0]]

    # the hold node and the correction are the same in both ranges, so their mean is kept
    ch, g_hold, hold_zero, park = (float(np.mean(column)) for column in zip(*hold))
    cal = run_values(folder, "cal.sp", cal_deck(header, netlist, csa.vin, vdd), "cal.txt", ("cinj",))
    if not 10e-15 < cal["cinj"] < 1e-12:
        raise InputError(f"the test-charge capacitance reads {cal['cinj']:.3g} F")
    return Fit(corner, csa, fronts, backs, baselines, holders, ch, g_hold, hold_zero, park, cd,
               cal["cinj"], core_view)


def write_fit(fit: Fit, folder: Path) -> Path:
    path = folder / "slota_model.spice"
    path.write_text(card(fit))
    records.write_record(folder / "params.csv", [f"generated by python -m slota.model at corner {fit.corner}"],
                         PARAMS_COLUMNS, [(fit.corner, name, f"{value:.6g}", unit, where)
                                          for name, value, unit, where in fit.parameters()])
    return path


def print_fit(fit: Fit, stream=sys.stdout) -> None:
    stream.write(f"model fitted at {fit.corner}; csa_core {fit.core_view} on the schematic bias "
                 f"tree, shaper, holder and injector schematic\n")
    for name, value, unit, where in fit.parameters():
        stream.write(f"  {name:<12} {value:>12.5g} {unit:<4} {where}\n")
    stream.write(f"  fit residual: charge amplifier {fit.csa.rms * 100:.2f}%, differentiator "
                 + ", ".join(f"{name} {f.rms * 100:.2f}%" for name, f in fit.fronts.items())
                 + ", shaper amplifier "
                 + ", ".join(f"{name} {b.rms * 100:.2f}%" for name, b in fit.backs.items())
                 + " of the peak, holder "
                 + ", ".join(f"{name} {h.rms * 100:.2f}%" for name, h in fit.holders.items())
                 + " of the current (rms)\n")


def peak(path: Path) -> tuple[float, float]:
    table = read_table(path, min_rows=100)
    pulse = measure(table.scale, table.column("out"), START, CHARGE)
    if pulse.amplitude <= 0:
        raise InputError(f"{path}: OUT does not fall after the pulse")
    return pulse.amplitude, pulse.t_peak


def recovery(path: Path) -> float:
    """OUT's largest move above its baseline after the 40 fC pulse, V.

    The pulse takes OUT down; the move above comes from the holder's slow direction, which
    lowers the hold node while OUT is down, and from the shaper's own tail."""
    table = read_table(path, min_rows=100)
    time, out = table.scale, table.column("out")
    if time[-1] < START + 20e-6:
        raise InputError(f"{path}: the run ends before it shows the recovery")
    return float(np.max(out[time > START]) - np.interp(START, time, out))


def simulate_pair(folder: Path, header: Path, netlist: Path, card_path: Path, osdi: Path,
                  corner: corners.Corner, name: str, label: str, charge: float = CHARGE,
                  tran=None) -> tuple[Path, Path]:
    paths = []
    for kind, text in (("channel", channel_deck(header, netlist, name, f"channel_{label}", charge, tran)),
                       ("model", model_deck(card_path, osdi, corner, name, f"model_{label}", charge, tran))):
        deck = folder / f"{kind}_{label}.sp"
        deck.write_text(text)
        ngspice(deck, [folder / f"{kind}_{label}.txt"])
        paths.append(folder / f"{kind}_{label}.txt")
    return paths[0], paths[1]


def compare(folder: Path, header: Path, netlist: Path, card_path: Path, osdi: Path,
            corner: corners.Corner, name: str) -> dict[str, float]:
    channel, model = simulate_pair(folder, header, netlist, card_path, osdi, corner, name, name)
    transistors, t_transistors = peak(channel)
    modelled, t_model = peak(model)
    return {"peak_error_pct": abs(modelled / transistors - 1.0) * 100.0,
            "transistor_peak_mv": transistors * 1e3, "model_peak_mv": modelled * 1e3,
            "transistor_tpeak_ns": t_transistors * 1e9, "model_tpeak_ns": t_model * 1e9}


def compare_recovery(folder: Path, header: Path, netlist: Path, card_path: Path, osdi: Path,
                     corner: corners.Corner) -> dict[str, float]:
    channel, model = simulate_pair(folder, header, netlist, card_path, osdi, corner, "slow",
                                   "recovery", RECOVERY_CHARGE, RECOVERY_TRAN)
    return {"transistor_recovery_mv": recovery(channel) * 1e3, "model_recovery_mv": recovery(model) * 1e3}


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
    fit = fit_blocks(folder, header, netlist, corner.name, corner.vdd, (name,))
    print_fit(fit)
    card_path = write_fit(fit, folder)
    osdi = compile_model(folder)
    figures = compare(folder, header, netlist, card_path, osdi, corner, name)
    if name == "slow":
        figures.update(compare_recovery(folder, header, netlist, card_path, osdi, corner))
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
    fit = fit_blocks(folder, header, netlist, corner.name, corner.vdd)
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
            if name == "slow":
                figures.update(compare_recovery(folder, header, netlist, card_path, osdi, corner))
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
