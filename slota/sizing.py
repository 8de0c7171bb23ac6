#!/usr/bin/env python3
"""Noise-driven sizing of the CSA input device M1 and its current sources M4 and M6."""

import argparse
import dataclasses
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import tempfile
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Physical constants
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
TEMPERATURE = 300.15

# Detector, CSA and shaper
C_DETECTOR = 1.0e-12
C_FEEDBACK = 200e-15
# Our estimate of the reset stack, pad and routing at IN until the core is drawn.
C_PARASITIC = 200e-15
TAU_FAST = 250e-9
TAU_SLOW = 1e-6
VDD = 1.8

# Bias points
I_INPUT = 300e-6
I_OUTPUT = 24e-6
V_NODE_A = 0.6
VSD_M6 = 0.2

# M1 length. At 0.35 um M1 sits at Vsg = 0.31 V, too low for the top of the CSA window at
# fast_hot, and at 0.7 um Vsg reaches 0.65 V, which leaves no reset headroom at slow_cold.
L1_UM = 0.5

# Vsg floor for M1 at tt. The top of the CSA window needs Vsg above about 0.4 V at fast_hot,
# which is about 0.55 V at tt, so M1 is narrowed below the Eq. 3.10 width when it must be.
V_SG1_MIN = 0.55

# Targets. The kit's nfet_01v8 has about 2.5 times M1's white noise per unit of gm, so M4 is
# degenerated and the resistor's 4kT/R sets most of its thermal fraction. R then grows as
# 1/LAMBDA_TH_M4, and 0.45 keeps its drop near 0.3 V.
LAMBDA_TH_M4 = 0.45
LAMBDA_F_M4 = 0.5
LAMBDA_F_M6 = 0.5
VDSAT_M4 = 0.125
# M6 near weak inversion, so that M6 and M5 leave room for 40 fC above CORE at fast_hot
VDSAT_M6 = 0.09
TOLERANCE = 0.05
STEP_TOLERANCE = 0.01

# M4's resistor, M4_RESISTORS units in parallel, and the room it leaves below node A
RESISTOR_MODEL = "sky130_fd_pr__res_high_po"
M4_RESISTORS = 4
RESISTOR_W_UM = 2.85
MARGIN_M4 = 0.1

# Layout rules
FINGER_MAX_UM = 10.0
GRID_UM = 0.01
L_MAX_UM = 20.0
# The bias tree's replica of M4 is four of its fingers.
NF_M4 = 32

# Iteration and probe settings
MAX_ITERATIONS = 25
BIAS_STEPS = 60
C_GATE_GUESS = 5e-15
L_GUESS_UM = 2.0
ASPECT_M4_GUESS = 100.0
ASPECT_M6_GUESS = 40.0
RESISTOR_L_GUESS_UM = 20.0
FIT_BAND = (1e3, 1e7)
AC_FREQUENCY = 1e6
COMMAND_TIMEOUT = 120.0
WHITE_SPREAD = 0.05


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    """vds is the drain voltage over the source rail, so a degenerated device shares it with
    its resistor."""

    name: str
    model: str
    polarity: str
    current: float
    vds: float
    l_min: float
    degenerated: bool = False


@dataclass(frozen=True)
class Geometry:
    """resistor_l is the length of each source resistor unit in um, zero without one."""

    w: float
    l: float
    nf: int
    resistor_l: float = 0.0

    @property
    def area(self):
        return self.w * self.l

    @property
    def aspect(self):
        return self.w / self.l


@dataclass(frozen=True)
class DeviceData:
    """Magnitudes in SI units. S_vg(f) = kf / (W L f^alpha_f) + s_white, with W L in m2.

    A degenerated device is described by its own terminals. r_source is its source resistor
    and s_id_out the white drain noise current of the two together, read from .noise.
    """

    id: float
    gm: float
    vgs: float
    vth: float
    vdsat: float
    cgg: float
    s_white: float
    kf: float
    alpha_f: float
    gmb: float = 0.0
    gds: float = 0.0
    r_source: float = 0.0
    s_id_out: float = 0.0

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def vov(self):
        return self.vgs - self.vth

    @property
    def s_id(self):
        return self.s_white * self.gm ** 2

    @property
    def g_source(self):
        return self.gm + self.gmb + self.gds

    @property
    def degeneration(self):
        return 1.0 + self.g_source * self.r_source

    @property
    def v_source(self):
        return self.id * self.r_source


M1 = Device("m1", "sky130_fd_pr__pfet_01v8_lvt", "p", I_INPUT, VDD - V_NODE_A, 0.35)
M4 = Device("m4", "sky130_fd_pr__nfet_01v8", "n", I_INPUT + I_OUTPUT, V_NODE_A, 0.15,
            degenerated=True)
# M6 is kept at 1 um or longer for the output resistance that the CSA's gain needs
M6 = Device("m6", "sky130_fd_pr__pfet_01v8", "p", I_OUTPUT, VSD_M6, 1.0)
DEVICES = (M1, M4, M6)


# Shaping coefficients of the first-order CR-RC shaper, worked out from its weighting
# function because the thesis table of a_w and a_f did not survive its text copy

A_W = math.e ** 2 / 8


def a_f(alpha):
    """Scaled so that ENC^2 = a_f (2 pi)^alpha K_f tau^(alpha - 1) C^2 / (W L q^2)."""
    if not 0.0 < alpha < 3.0:
        raise SizingError(f"flicker slope {alpha:.3g} is outside the range of the shaper integral")
    x = alpha - 1.0
    integral = 0.5 if abs(x) < 1e-9 else math.pi / 4 * x / math.sin(math.pi * x / 2)
    return math.e ** 2 * integral / (2 * math.pi)


# ENC terms after Chapter 3 of "Low-Noise Analog Front-End Signal Processing Channel
# Integration for Pixelated Semiconductor Radiation Detector" (Eqs. 3.5, 3.6, 3.13, 3.14).
# The kit gives S_vg directly, so 4kT n gamma / gm becomes s_white and K_f / Cox becomes kf.

def enc2_thermal(c_total, s_white, tau):
    return A_W * c_total ** 2 * s_white / tau / ELECTRON ** 2


def enc2_flicker(c_total, kf, alpha, area, tau, gain_ratio=1.0):
    return (a_f(alpha) * (2 * math.pi) ** alpha * kf * tau ** (alpha - 1)
            * c_total ** 2 * gain_ratio ** 2 / (area * ELECTRON ** 2))


# Noise fractions (Eqs. 3.15 and 3.16)

def lambda_th(gm_cs, gm_in):
    return gm_cs / gm_in


def lambda_f(kf_cs, alpha_cs, area_cs, gm_cs, gm_in, s_white_in, tau, degeneration=1.0):
    """degeneration is 1 + G R of a source resistor R, which divides the channel's noise
    current at the drain."""
    return (enc2_flicker(1.0, kf_cs, alpha_cs, area_cs, tau, gm_cs / (gm_in * degeneration))
            / enc2_thermal(1.0, s_white_in, tau))


def _check_inputs(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise SizingError(f"{name} must be a finite number at or above zero, not {value!r}")


def lambda_th_kit(s_id_cs, s_id_in, g_source=0.0, r_source=0.0):
    """Thermal fraction from the drain white noise of each device as the kit gives it.

    With a source resistor R the source's own noise S_id reaches the drain divided by
    1 + G R, and the resistor's 4kT/R multiplied by G R / (1 + G R), where G = gm + gmb + gds
    because the drain sits at AC ground. Both are over M1's drain white noise s_id_in.
    """
    _check_inputs(s_id_cs=s_id_cs, s_id_in=s_id_in, g_source=g_source, r_source=r_source)
    if s_id_in <= 0:
        raise SizingError("the input device's drain white noise must be above zero")
    loop = g_source * r_source
    thermal_r = 4 * BOLTZMANN * TEMPERATURE * g_source * loop
    return (thermal_r + s_id_cs) / ((1 + loop) ** 2 * s_id_in)


def resistance_for_thermal(lambda_thermal, g_source, s_id_cs, s_id_in):
    """Source resistance that brings lambda_th_kit to lambda_thermal, zero if none is needed.

    lambda S_in (1 + u)^2 = 4kT G u + S_cs is a quadratic in u = G R with one positive root
    whenever the plain device is above its target.
    """
    _check_inputs(lambda_thermal=lambda_thermal, g_source=g_source, s_id_cs=s_id_cs,
                  s_id_in=s_id_in)
    if lambda_thermal <= 0 or g_source <= 0 or s_id_in <= 0:
        raise SizingError("the thermal target, G and the input's white noise must be above zero")
    a = lambda_thermal * s_id_in
    b = 2 * a - 4 * BOLTZMANN * TEMPERATURE * g_source
    c = a - s_id_cs
    if c >= 0:
        return 0.0
    loop = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return loop / g_source


# Geometry (Eqs. 3.10, 3.18 and 3.19)

def width_eq_3_10(c_external, c_gate_per_width):
    """The thesis's (6 Cov + 2 Cox L) is 3 Cgg/W, so Cgg comes out at a third of c_external."""
    return c_external / (3 * c_gate_per_width)


def aspect_eq_3_18(lambda_thermal, aspect_in, i_in, i_cs):
    return lambda_thermal ** 2 * aspect_in * i_in / i_cs


def length_eq_3_19(lambda_flicker, lambda_thermal, kf_cs, alpha_cs, tau, s_white_in, aspect_cs):
    """Length in m. We keep the simulated gm ratio instead of the square law for M1.

    lambda_thermal stands for the current gain from the source's channel to node A over M1's
    gm, so a degenerated source passes gm / (1 + G R) in its place.
    """
    area = (a_f(alpha_cs) * (2 * math.pi * tau) ** alpha_cs * kf_cs * lambda_thermal ** 2
            / (A_W * s_white_in * lambda_flicker))
    return math.sqrt(area / aspect_cs)


def headroom_margin(v_node_a, v_resistor, vdsat):
    """What node A leaves above M4's resistor drop and saturation voltage."""
    _check_inputs(v_node_a=v_node_a, v_resistor=v_resistor, vdsat=vdsat)
    return v_node_a - v_resistor - vdsat


def white_level(power, name):
    """Mean of a spectrum that must be white within WHITE_SPREAD.

    A degenerated source fails here when its source node's capacitance shorts the resistor
    inside the fit band, or when the resistor brings flicker noise of its own.
    """
    power = np.asarray(power, dtype=float)
    if power.size == 0 or not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise SizingError(f"the white noise of {name} is missing or not a positive number")
    if power.max() > (1 + WHITE_SPREAD) * power.min():
        raise SizingError(f"the noise of {name} less its transistor's flicker is not white over "
                          f"{FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz "
                          f"({power.min():.4g} to {power.max():.4g})")
    return float(np.mean(power))


# Layout rounding

def fingers(w_um, l_um, device, nf=None):
    l_um = max(device.l_min, round(l_um / GRID_UM) * GRID_UM)
    if l_um > L_MAX_UM + 1e-9:
        raise SizingError(f"{device.name} needs L = {l_um:.2f} um, beyond the {L_MAX_UM:g} um "
                          "model bins, so it must become a series stack")
    if nf is None:
        nf = max(1, math.ceil(w_um / FINGER_MAX_UM - 1e-9))
    finger = max(GRID_UM, round(w_um / nf / GRID_UM) * GRID_UM)
    if finger > FINGER_MAX_UM + 1e-9:
        raise SizingError(f"{device.name} needs {finger:.2f} um fingers at nf = {nf}, beyond "
                          f"{FINGER_MAX_UM:g} um")
    return Geometry(round(nf * finger, 4), round(l_um, 4), nf)


def within(value, target, tolerance):
    return abs(value / target - 1.0) <= tolerance


# ngspice session

class Ngspice:
    """ngspice in pipe mode, so the kit is parsed once and each probe costs only a reset."""

    MARK = "@@sizing-done"

    def __init__(self, deck, work):
        executable = shutil.which("ngspice")
        if executable is None:
            raise SizingError("ngspice was not found on PATH")
        try:
            self.process = subprocess.Popen(
                [executable, "-p"], cwd=work, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as error:
            raise SizingError(f"ngspice could not be started: {error}") from error
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.command(f"source {deck}")
        except SizingError:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text):
        try:
            self.process.stdin.write(f"{text}\necho {self.MARK}\n")
            self.process.stdin.flush()
        except OSError:
            # A dead ngspice shows up as the end of its output below
            pass
        output = []
        while True:
            try:
                line = self.lines.get(timeout=COMMAND_TIMEOUT)
            except queue.Empty:
                raise SizingError(f"ngspice gave no answer within {COMMAND_TIMEOUT:g} s") from None
            if line is None:
                code = self.process.wait()
                raise SizingError(f"ngspice exited unexpectedly with code {code}")
            if line.strip() == self.MARK:
                break
            output.append(line)
        log = "".join(output)
        failure = re.search(r"^\s*(error.*|.*aborted.*)$", log, re.IGNORECASE | re.MULTILINE)
        if failure:
            first = text.splitlines()[0]
            raise SizingError(f"ngspice failed on '{first}': {failure.group(1).strip()}")
        return log

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()


def instance(name, model):
    return f"m.x_{name}.m{model}"


def probe_deck(library, corner):
    lines = [
        "* SLOTA sizing probes for M1, M4 and M6",
        f'.lib "{library}" {corner}',
        f".temp {TEMPERATURE - 273.15:g}",
        f"vdd vdd 0 {VDD:g}",
    ]
    for device in DEVICES:
        name, model = device.name, device.model
        reference, sign = ("0", 1) if device.polarity == "n" else ("vdd", -1)
        lines += [
            f".param w_{name}=10 l_{name}=1 nf_{name}=1",
            f"vg_{name} g_{name} {reference} dc {sign * 0.6:g} ac 1",
            f"vd_{name} d_{name} {reference} dc {sign * device.vds:g}",
            f"h_{name} out_{name} 0 vd_{name} 1",
        ]
        geometry = f"w={{w_{name}}} l={{l_{name}}} nf={{nf_{name}}}"
        if not device.degenerated:
            lines.append(f"x_{name} d_{name} g_{name} {reference} {reference} {model} {geometry}")
            continue
        if device.polarity != "n":
            raise SizingError(f"{name}: only an NMOS source is degenerated in the probes")

        # The gate is held by a source, as M4's large gate capacitor holds it in the band.
        lines += [f".param rl_{name}={RESISTOR_L_GUESS_UM:g}",
                  f"x_{name} d_{name} g_{name} s_{name} 0 {model} {geometry}"]
        lines += [f"xr{unit}_{name} s_{name} 0 0 {RESISTOR_MODEL} w={RESISTOR_W_UM:g} "
                  f"l={{rl_{name}}}" for unit in range(1, M4_RESISTORS + 1)]

        # The same device with its source grounded, set later to the degenerated terminal
        # voltages, gives its own noise without the resistor
        copy = f"{name}_copy"
        lines += [
            f"vg_{copy} g_{copy} 0 dc 0.6 ac 1",
            f"vd_{copy} d_{copy} 0 dc {device.vds:g}",
            f"vb_{copy} b_{copy} 0 dc 0",
            f"x_{copy} d_{copy} g_{copy} 0 b_{copy} {model} {geometry}",
            f"h_{copy} out_{copy} 0 vd_{copy} 1",
        ]
    lines.append(".end")
    return "\n".join(lines) + "\n"


class Kit:
    """Device data from the PDK at one corner, read from single-device probes."""

    OPERATING = ("id", "gm", "gmbs", "gds", "vth", "vdsat")

    def __init__(self, corner, work):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise SizingError("PDK_ROOT is not set")
        library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        if not library.is_file():
            raise SizingError(f"the sky130A model library was not found at {library}")
        if not re.search(rf"^\.lib\s+{re.escape(corner)}\s*$", library.read_text(), re.MULTILINE):
            raise SizingError(f"the model library has no section {corner}")
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        (self.work / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        (self.work / "probes.cir").write_text(probe_deck(library, corner))
        self.vgs = {device.name: 0.6 for device in DEVICES}
        self.spice = Ngspice("probes.cir", self.work)

    def close(self):
        self.spice.close()

    def _values(self, text, names):
        found = dict(re.findall(r"^(\S+) = (\S+)\s*$", text, re.MULTILINE))
        for name in names:
            try:
                found[name] = float(found[name])
            except (KeyError, ValueError):
                raise SizingError(f"ngspice returned no value for {name}") from None
        return [found[name] for name in names]

    def _gate(self, device):
        sign = 1 if device.polarity == "n" else -1
        return f"alter vg_{device.name} dc = {sign * self.vgs[device.name]:.9g}"

    def _names(self, name, model):
        return [f"@{instance(name, model)}[{p}]" for p in self.OPERATING]

    def _bias(self, devices):
        names = {d.name: self._names(d.name, d.model) + ([f"v(s_{d.name})"] if d.degenerated
                                                         else []) for d in devices}
        for _ in range(BIAS_STEPS):
            text = self.spice.command("\n".join(
                [self._gate(d) for d in devices] + ["op"]
                + [f"print {' '.join(names[d.name])}" for d in devices]))
            results = {d.name: [abs(v) for v in self._values(text, names[d.name])]
                       for d in devices}
            settled = True
            for device in devices:
                current, gm, gmb, gds = results[device.name][:4]
                if current <= 0 or gm <= 0:
                    raise SizingError(f"{device.name} carries no current at the probe bias")

                # Newton step on log(Id), limited so a bad guess cannot jump across Vth
                slope = gm
                if device.degenerated:
                    slope /= 1 + (gm + gmb + gds) * results[device.name][-1] / current
                error = math.log(device.current / current)
                if abs(error) > 1e-5:
                    settled = False
                    step = max(-0.1, min(0.1, error * current / slope))
                    self.vgs[device.name] += step
            if settled:
                return results
        raise SizingError("the bias search did not reach the target currents")

    def _copy_bias(self, device, degenerated):
        """Sets the grounded copy to the degenerated device's terminal voltages and reads it."""
        copy = f"{device.name}_copy"
        v_source = degenerated[-1]
        names = self._names(copy, device.model)
        text = self.spice.command("\n".join([
            f"alter vg_{copy} dc = {self.vgs[device.name] - v_source:.9g}",
            f"alter vd_{copy} dc = {device.vds - v_source:.9g}",
            f"alter vb_{copy} dc = {-v_source:.9g}",
            "op",
            f"print {' '.join(names)}"]))
        results = [abs(v) for v in self._values(text, names)]
        if not within(results[0], degenerated[0], 1e-4):
            raise SizingError(f"the grounded copy of {device.name} carries {results[0]:.6g} A "
                              f"against {degenerated[0]:.6g} A")
        return results

    def _noise(self, name, model):
        """Drain noise current and its flicker part, from the gate source to the drain's."""
        spectrum = self.work / f"noise_{name}.txt"
        spectrum.unlink(missing_ok=True)
        self.spice.command(
            f"noise v(out_{name}) vg_{name} dec 10 {FIT_BAND[0]:g} {FIT_BAND[1]:g} 1\n"
            "setplot previous\n"
            f"wrdata {spectrum.name} onoise_spectrum onoise.{instance(name, model)}.1overf")
        try:
            table = np.loadtxt(spectrum, ndmin=2)
        except (OSError, ValueError):
            raise SizingError(f"ngspice wrote no noise spectrum for {name}") from None
        if table.shape[1] < 4 or len(table) < 2:
            raise SizingError(f"the noise spectrum of {name} is incomplete")
        return table[:, 0], table[:, 1], table[:, 3]

    def measure(self, geometries):
        devices = [device for device in DEVICES if device.name in geometries]

        # Geometry
        commands = ["destroy all"]
        for device in devices:
            geometry = geometries[device.name]
            commands += [f"alterparam w_{device.name}={geometry.w:.6g}",
                         f"alterparam l_{device.name}={geometry.l:.6g}",
                         f"alterparam nf_{device.name}={geometry.nf:d}"]
            if device.degenerated:
                if geometry.resistor_l <= 0:
                    raise SizingError(f"{device.name} needs a source resistor length")
                commands.append(f"alterparam rl_{device.name}={geometry.resistor_l:.6g}")
        commands.append("reset")
        self.spice.command("\n".join(commands))

        # Operating point, with a degenerated device read through its grounded copy
        results = self._bias(devices)
        own = {d.name: self._copy_bias(d, results[d.name]) if d.degenerated else results[d.name]
               for d in devices}
        probe = {d.name: f"{d.name}_copy" if d.degenerated else d.name for d in devices}

        # Gate capacitance with drain and source at AC ground
        text = self.spice.command(
            f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}\n"
            + "\n".join(f"print imag(i(vg_{probe[d.name]}))" for d in devices))
        susceptance = self._values(text, [f"imag(i(vg_{probe[d.name]}))" for d in devices])

        # Gate-referred noise
        data = {}
        for device, b_gate in zip(devices, susceptance):
            name = probe[device.name]
            frequency, total, flicker = self._noise(name, device.model)
            current, gm, gmb, gds, vth, vdsat = own[device.name]
            s_flicker = (flicker / gm) ** 2
            s_white = white_level((total ** 2 - flicker ** 2) / gm ** 2, name)
            if np.any(s_flicker <= 0):
                raise SizingError(f"the noise spectrum of {name} lacks its flicker part")
            slope, intercept = np.polyfit(np.log(frequency), np.log(s_flicker), 1)
            vgs = self.vgs[device.name]
            extra = {}

            # M4 with its resistor: the drain noise of the two, less M4's flicker
            if device.degenerated:
                v_source = results[device.name][-1]
                vgs -= v_source
                _, total, flicker = self._noise(device.name, device.model)
                extra = dict(r_source=v_source / results[device.name][0],
                             s_id_out=white_level(total ** 2 - flicker ** 2, device.name))
            data[device.name] = DeviceData(
                id=current, gm=gm, vgs=vgs, vth=vth, vdsat=vdsat,
                cgg=abs(b_gate) / (2 * math.pi * AC_FREQUENCY), s_white=s_white,
                kf=float(math.exp(intercept) * geometries[device.name].area * 1e-12),
                alpha_f=float(-slope), gmb=gmb, gds=gds, **extra)
        return data


# Sizing steps

def size_input(kit, c_external):
    """M1 at L1_UM, widened until its Cgg meets Eq. 3.10, then narrowed to the Vsg floor.

    Returns the chosen geometry, its data and the Eq. 3.10 geometry.
    """
    c_target = c_external / 3
    geometry = fingers(c_target / (C_GATE_GUESS * L1_UM), L1_UM, M1)
    for _ in range(MAX_ITERATIONS):
        data = kit.measure({"m1": geometry})["m1"]
        update = fingers(width_eq_3_10(c_external, data.cgg / geometry.w), L1_UM, M1)
        if within(data.cgg, c_target, STEP_TOLERANCE) or update == geometry:
            if not within(data.cgg, c_target, TOLERANCE):
                break
            return (*window_limit(kit, geometry, data), geometry)
        geometry = update
    raise SizingError(f"M1 did not meet Eq. 3.10 within {MAX_ITERATIONS} iterations")


def window_limit(kit, geometry, data):
    """The widest M1 on a 10 um finger grid whose Vsg stays at or above V_SG1_MIN."""
    while data.vgs < V_SG1_MIN:
        if geometry.nf <= 1:
            raise SizingError(f"M1 cannot reach Vsg = {V_SG1_MIN} V at {I_INPUT * 1e6:g} uA")
        geometry = fingers((geometry.nf - 1) * FINGER_MAX_UM, L1_UM, M1)
        data = kit.measure({"m1": geometry})["m1"]
    return geometry, data


def fractions(cs_geometry, cs_data, in_data):
    """Thermal fraction from the kit's own white noise, flicker at 1 us and 250 ns."""
    thermal = lambda_th_kit(cs_data.s_id, in_data.s_id, cs_data.g_source, cs_data.r_source)
    flicker = [lambda_f(cs_data.kf, cs_data.alpha_f, cs_geometry.area * 1e-12, cs_data.gm,
                        in_data.gm, in_data.s_white, tau, cs_data.degeneration)
               for tau in (TAU_SLOW, TAU_FAST)]
    return thermal, flicker[0], flicker[1]


def targets_met(m4, m6, data, in_data, tolerance):
    th4, f4, _ = fractions(m4, data["m4"], in_data)
    _, f6, _ = fractions(m6, data["m6"], in_data)

    # M6 may stay below its flicker target at minimum length, which is fine
    f6_met = within(f6, LAMBDA_F_M6, tolerance) or (m6.l <= M6.l_min and f6 < LAMBDA_F_M6)
    return (within(th4, LAMBDA_TH_M4, tolerance) and within(f4, LAMBDA_F_M4, tolerance)
            and within(data["m4"].vdsat, VDSAT_M4, tolerance)
            and within(data["m6"].vdsat, VDSAT_M6, tolerance) and f6_met)


def resize_m4(m4, data, in_data):
    """R from the thermal target, W/L from the saturation voltage, area from the flicker target."""
    r_target = resistance_for_thermal(LAMBDA_TH_M4, data.g_source, data.s_id, in_data.s_id)
    if r_target <= 0:
        raise SizingError("M4 meets its thermal target without a source resistor")

    # The resistor is nearly linear in its length, so a proportional step converges quickly
    resistor_l = max(GRID_UM, round(m4.resistor_l * r_target / data.r_source / GRID_UM) * GRID_UM)

    aspect = m4.aspect * (data.vdsat / VDSAT_M4) ** 2
    gain = data.gm / (in_data.gm * (1 + data.g_source * r_target))
    length = length_eq_3_19(LAMBDA_F_M4, gain, data.kf, data.alpha_f, TAU_SLOW,
                            in_data.s_white, aspect) * 1e6
    geometry = fingers(aspect * length, length, M4, nf=NF_M4)
    return dataclasses.replace(geometry, resistor_l=round(resistor_l, 4))


def size_current_sources(kit, in_geometry, in_data):
    """M4 and its resistor from both fractions, M6 from its saturation voltage and flicker."""
    m4 = dataclasses.replace(
        fingers(ASPECT_M4_GUESS * L_GUESS_UM, L_GUESS_UM, M4, nf=NF_M4),
        resistor_l=RESISTOR_L_GUESS_UM)
    m6 = fingers(ASPECT_M6_GUESS * L_GUESS_UM, L_GUESS_UM, M6)

    for _ in range(MAX_ITERATIONS):
        data = kit.measure({"m4": m4, "m6": m6})
        th6 = lambda_th(data["m6"].gm, in_data.gm)

        # Square-law correction of M6's W/L, length from its flicker fraction
        aspect6 = m6.aspect * (data["m6"].vdsat / VDSAT_M6) ** 2
        l6 = max(M6.l_min, length_eq_3_19(LAMBDA_F_M6, th6, data["m6"].kf, data["m6"].alpha_f,
                                          TAU_SLOW, in_data.s_white, aspect6) * 1e6)
        update = (resize_m4(m4, data["m4"], in_data), fingers(aspect6 * l6, l6, M6))

        if targets_met(m4, m6, data, in_data, STEP_TOLERANCE) or update == (m4, m6):
            if not targets_met(m4, m6, data, in_data, TOLERANCE):
                break
            return m4, m6, data
        m4, m6 = update
    raise SizingError(f"M4 and M6 did not meet their targets within {MAX_ITERATIONS} iterations")


def run(kit):
    c_external = C_DETECTOR + C_FEEDBACK + C_PARASITIC
    m1, d1, m1_matched = size_input(kit, c_external)
    m4, m6, data = size_current_sources(kit, m1, d1)
    d4, d6 = data["m4"], data["m6"]
    margin4 = headroom_margin(V_NODE_A, d4.v_source, d4.vdsat)
    if margin4 < MARGIN_M4:
        raise SizingError(f"M4 and its resistor leave a margin of {margin4:.3f} V below node A "
                          f"at {V_NODE_A:g} V, less than {MARGIN_M4:g} V")
    for device, values in ((M1, d1), (M4, d4), (M6, d6)):
        vds = device.vds - values.v_source
        if values.vdsat >= vds:
            raise SizingError(f"{device.name} is not saturated at its bias (Vdsat "
                              f"{values.vdsat:.3f} V, Vds {vds:.3f} V)")

    th4, f4_slow, f4_fast = fractions(m4, d4, d1)
    _, f6_slow, f6_fast = fractions(m6, d6, d1)
    c_total = c_external + d1.cgg
    area1 = m1.area * 1e-12
    four_kt = 4 * BOLTZMANN * TEMPERATURE

    return {
        "w1_um": m1.w, "l1_um": m1.l, "nf1": m1.nf,
        "w1_eq_3_10_um": m1_matched.w,
        "area1_um2": m1.area,
        "cgg1_pf": d1.cgg * 1e12,
        "gm1_ms": d1.gm * 1e3,
        "gm_id1_per_v": d1.gm_id,
        "vsg1_v": d1.vgs,
        "w4_um": m4.w, "l4_um": m4.l, "nf4": m4.nf,
        "gm4_ms": d4.gm * 1e3,
        "gm_id4_per_v": d4.gm_id,
        "vov4_v": d4.vov,
        "vdsat4_v": d4.vdsat,
        "r4_ohm": d4.r_source,
        "r4_units": M4_RESISTORS, "r4_unit_w_um": RESISTOR_W_UM, "r4_unit_l_um": m4.resistor_l,
        "v_r4_v": d4.v_source,
        "g_r4": d4.g_source * d4.r_source,
        "margin4_v": margin4,
        "w6_um": m6.w, "l6_um": m6.l, "nf6": m6.nf,
        "gm6_ms": d6.gm * 1e3,
        "gm_id6_per_v": d6.gm_id,
        "vov6_v": d6.vov,
        "vdsat6_v": d6.vdsat,
        "lambda_th_m4": th4,
        "lambda_th_m4_probe": d4.s_id_out / d1.s_id,
        "lambda_f_m4_1us": f4_slow,
        "lambda_f_m4_250ns": f4_fast,
        "lambda_th_m6": lambda_th(d6.gm, d1.gm),
        "lambda_f_m6_1us": f6_slow,
        "lambda_f_m6_250ns": f6_fast,
        "lambda_th_kit_m6": lambda_th_kit(d6.s_id, d1.s_id),
        "c_in_total_pf": c_total * 1e12,
        "cgg1_ff_per_um2": d1.cgg * 1e15 / m1.area,
        "vn1_white_nv_rthz": math.sqrt(d1.s_white) * 1e9,
        "gamma_n1": d1.s_id / (four_kt * d1.gm),
        "gamma_n4": d4.s_id / (four_kt * d4.gm),
        "kf1_v2um2": d1.kf * 1e12, "alpha_f1": d1.alpha_f,
        "kf4_v2um2": d4.kf * 1e12, "alpha_f4": d4.alpha_f,
        "kf6_v2um2": d6.kf * 1e12, "alpha_f6": d6.alpha_f,
        "a_w": A_W,
        "a_f4": a_f(d4.alpha_f),
        "a_f6": a_f(d6.alpha_f),
        "enc_m1_thermal_250ns_e": math.sqrt(enc2_thermal(c_total, d1.s_white, TAU_FAST)),
        "enc_m1_thermal_1us_e": math.sqrt(enc2_thermal(c_total, d1.s_white, TAU_SLOW)),
        "enc_m1_flicker_250ns_e": math.sqrt(enc2_flicker(c_total, d1.kf, d1.alpha_f, area1,
                                                         TAU_FAST)),
        "enc_m1_flicker_1us_e": math.sqrt(enc2_flicker(c_total, d1.kf, d1.alpha_f, area1,
                                                       TAU_SLOW)),
    }


def table(result):
    lines = []
    for name, value in result.items():
        text = f"{value:d}" if isinstance(value, int) else f"{value:.4g}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def size(corner, work):
    kit = Kit(corner, work)
    try:
        return run(kit)
    finally:
        kit.close()


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Size M1, M4 and M6 of the SLOTA CSA from kit data.")
    parser.add_argument("--corner", default="tt", help="section of the sky130 model library")
    parser.add_argument("--json", type=Path, help="also write the table to this file as JSON")
    parser.add_argument("--work", type=Path, help="folder for the probe deck and ngspice files")
    args = parser.parse_args(argv)

    try:
        if args.work:
            result = size(args.corner, args.work)
        else:
            with tempfile.TemporaryDirectory(prefix="slota-sizing-") as scratch:
                result = size(args.corner, scratch)
        if args.json:
            args.json.write_text(json.dumps(result, indent=2) + "\n")
    except (SizingError, OSError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1

    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
