import dataclasses
import importlib.util
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

SCRIPT = Path(__file__).resolve().parents[1] / "slota" / "sizing.py"
spec = importlib.util.spec_from_file_location("slota_sizing", SCRIPT)
sizing = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = sizing
spec.loader.exec_module(sizing)

KT = sizing.BOLTZMANN * sizing.TEMPERATURE


# Noise formulas

def cr_rc_enc2(density, tau, c_total):
    """ENC^2 by direct integration of the CR-RC weighting, peak of the step response is 1/e."""
    def integrand(x):
        return density(x / (2 * math.pi * tau)) * x ** 2 / (1 + x ** 2) ** 2

    total = sum(quad(integrand, a, b, limit=200)[0] for a, b in ((0, 1), (1, math.inf)))
    return (math.e * c_total) ** 2 * total / (2 * math.pi * tau) / sizing.ELECTRON ** 2


def test_thermal_enc_known_value():
    # 1 pF, 1 nV/rtHz, 1 us: ENC = e / sqrt(8) * 1e-18 C, about 6.0 electrons
    enc = math.sqrt(sizing.enc2_thermal(1e-12, 1e-18, 1e-6))
    assert enc == pytest.approx(math.e / math.sqrt(8) * 1e-18 / sizing.ELECTRON, rel=1e-9)
    assert enc == pytest.approx(5.998, abs=1e-3)


def test_thermal_enc_matches_shaper_integral():
    expected = cr_rc_enc2(lambda f: 2e-18, 250e-9, 1.9e-12)
    assert sizing.enc2_thermal(1.9e-12, 2e-18, 250e-9) == pytest.approx(expected, rel=1e-6)


def test_flicker_coefficient_at_unity_slope():
    assert sizing.a_f(1.0) == pytest.approx(math.e ** 2 / (4 * math.pi), rel=1e-9)
    assert sizing.a_f(1.0 + 1e-6) == pytest.approx(sizing.a_f(1.0), rel=1e-5)


@pytest.mark.parametrize("alpha", [0.84, 1.0, 1.25])
@pytest.mark.parametrize("tau", [250e-9, 1e-6])
def test_flicker_enc_matches_shaper_integral(alpha, tau):
    kf, area = 4e-22, 100e-12
    expected = cr_rc_enc2(lambda f: kf / (area * f ** alpha), tau, 1.9e-12)
    assert sizing.enc2_flicker(1.9e-12, kf, alpha, area, tau) == pytest.approx(expected, rel=1e-5)


def test_flicker_slope_out_of_range_fails():
    with pytest.raises(sizing.SizingError):
        sizing.a_f(3.2)


def test_lambda_th_doubles_with_gm():
    assert sizing.lambda_th(1e-3, 2.5e-3) == pytest.approx(0.4)
    assert sizing.lambda_th(2e-3, 2.5e-3) == pytest.approx(0.8)
    assert sizing.lambda_th(1e-3, 5e-3) == pytest.approx(0.2)


def test_lambda_f_scaling():
    base = dict(kf_cs=4e-22, alpha_cs=0.84, area_cs=1e-9, gm_cs=1.5e-3, gm_in=2.5e-3,
                s_white_in=6e-18, tau=1e-6)
    reference = sizing.lambda_f(**base)
    assert sizing.lambda_f(**{**base, "gm_cs": 3e-3}) == pytest.approx(4 * reference)
    assert sizing.lambda_f(**{**base, "area_cs": 2e-9}) == pytest.approx(reference / 2)
    assert sizing.lambda_f(**{**base, "tau": 250e-9}) == pytest.approx(reference * 0.25 ** 0.84)
    assert sizing.lambda_f(**{**base, "s_white_in": 12e-18}) == pytest.approx(reference / 2)


# Degenerated current source

def drain_transfer(g_m, g_mb, g_ds, r):
    """Drain current per unit of channel noise current and of resistor noise current, from the
    nodal equations of the source node with gate, drain and bulk at AC ground."""
    # unknowns v_s and i_d: i_d = -(gm + gmb + gds) v_s + i_channel, i_d = v_s / r + i_resistor
    matrix = np.array([[g_m + g_mb + g_ds, 1.0], [-1.0 / r, 1.0]])
    channel = np.linalg.solve(matrix, [1.0, 0.0])[1]
    resistor = np.linalg.solve(matrix, [0.0, 1.0])[1]
    return channel, resistor


SOURCE = dict(g_m=4.254e-3, g_mb=0.856e-3, g_ds=0.071e-3, r=1118.0)
S_ID4, S_ID1 = 1.447e-22, 3.9e-23


def test_degenerated_thermal_matches_small_signal():
    channel, resistor = drain_transfer(**SOURCE)
    expected = (channel ** 2 * S_ID4 + resistor ** 2 * 4 * KT / SOURCE["r"]) / S_ID1
    g_source = SOURCE["g_m"] + SOURCE["g_mb"] + SOURCE["g_ds"]
    assert sizing.lambda_th_kit(S_ID4, S_ID1, g_source, SOURCE["r"]) == pytest.approx(
        expected, rel=1e-9)

    # without the body and output terms G R is 17% low and the fraction 4% high
    wrong = sizing.lambda_th_kit(S_ID4, S_ID1, SOURCE["g_m"], SOURCE["r"])
    assert wrong / expected - 1 > 0.03


def test_degenerated_resistor_noise_matches_kit_probe():
    # M4 240/1.5 um, nf = 32, on four res_high_po 2.85/38 um at 287.5 uA (tt): ngspice .noise
    # gave 1.0779e-23 A2/Hz at the drain from the four resistors together
    g_source, r = 5.1815e-3, 0.3213419 / 287.4618e-6
    assert sizing.lambda_th_kit(0.0, 1.0, g_source, r) == pytest.approx(1.0779e-23, rel=2e-3)


def test_degenerated_thermal_limits():
    g_source = 5e-3

    # no resistor: the device alone, whatever its G
    assert sizing.lambda_th_kit(S_ID4, S_ID1, g_source, 0.0) == pytest.approx(S_ID4 / S_ID1)
    assert sizing.lambda_th_kit(S_ID4, S_ID1) == pytest.approx(S_ID4 / S_ID1)

    # no transconductance: the resistor cannot reach the drain
    assert sizing.lambda_th_kit(S_ID4, S_ID1, 0.0, 1e3) == pytest.approx(S_ID4 / S_ID1)

    # G R far above one: only the resistor's 4kT/R is left
    r = 1e8
    assert sizing.lambda_th_kit(S_ID4, S_ID1, g_source, r) == pytest.approx(
        4 * KT / (r * S_ID1), rel=1e-5)

    # the device's own share falls as (1 + G R)^2
    own = [sizing.lambda_th_kit(S_ID4, S_ID1, g_source, r) - sizing.lambda_th_kit(
        0.0, S_ID1, g_source, r) for r in (200.0, 1000.0)]
    assert own[0] / own[1] == pytest.approx((1 + 5.0) ** 2 / (1 + 1.0) ** 2)


def test_resistance_for_thermal_meets_its_target():
    g_source = 5.18e-3
    resistance = sizing.resistance_for_thermal(0.45, g_source, S_ID4, S_ID1)
    assert sizing.lambda_th_kit(S_ID4, S_ID1, g_source, resistance) == pytest.approx(0.45)
    assert 500 < resistance < 2000

    # a lower target needs a larger resistor, a target the device meets needs none
    assert sizing.resistance_for_thermal(0.3, g_source, S_ID4, S_ID1) > resistance
    assert sizing.resistance_for_thermal(0.45, g_source, 0.4 * S_ID1, S_ID1) == 0.0


def test_degenerated_flicker_falls_with_loop_gain():
    base = dict(kf_cs=2.5e-22, alpha_cs=0.84, area_cs=220e-12, gm_cs=4.85e-3, gm_in=2.9e-3,
                s_white_in=4.7e-18, tau=1e-6)
    plain = sizing.lambda_f(**base)
    channel, _ = drain_transfer(**SOURCE)
    g_source = SOURCE["g_m"] + SOURCE["g_mb"] + SOURCE["g_ds"]
    degenerated = sizing.lambda_f(**base, degeneration=1 + g_source * SOURCE["r"])
    assert degenerated == pytest.approx(plain * channel ** 2, rel=1e-9)
    assert sizing.lambda_f(**base, degeneration=1.0) == plain


def test_eq_3_19_meets_degenerated_target():
    gm_in, gm_cs, s_white_in, kf, alpha = 2.9e-3, 4.85e-3, 4.7e-18, 2.5e-22, 0.84
    aspect, loop = 176.0, 5.0
    gain = gm_cs / (gm_in * (1 + loop))
    length = sizing.length_eq_3_19(0.5, gain, kf, alpha, 1e-6, s_white_in, aspect)
    area = aspect * length ** 2
    achieved = sizing.lambda_f(kf, alpha, area, gm_cs, gm_in, s_white_in, 1e-6, 1 + loop)
    assert achieved == pytest.approx(0.5)


def test_headroom_margin():
    assert sizing.headroom_margin(0.6, 0.32, 0.125) == pytest.approx(0.155)
    assert sizing.headroom_margin(0.6, 0.125, 0.32) == pytest.approx(0.155)
    assert sizing.headroom_margin(0.6, 0.45, 0.2) == pytest.approx(-0.05)


@pytest.mark.parametrize("ripple", [np.linspace(1.0, 1.2, 9), np.linspace(1.2, 1.0, 9)])
def test_white_level_refuses_a_slope_either_way(ripple):
    with pytest.raises(sizing.SizingError, match="not white"):
        sizing.white_level(1e-23 * ripple, "m4")


def test_white_level_of_a_flat_spectrum():
    power = 1e-23 * np.array([1.0, 1.01, 0.99, 1.0])
    assert sizing.white_level(power, "m4") == pytest.approx(1e-23)
    assert sizing.white_level(power[::-1], "m4") == pytest.approx(1e-23)


@pytest.mark.parametrize("power", [[], [1e-23, math.nan], [1e-23, -1e-23], [0.0, 0.0]])
def test_white_level_refuses_garbled_spectra(power):
    with pytest.raises(sizing.SizingError):
        sizing.white_level(power, "m4")


@pytest.mark.parametrize("call", [
    lambda: sizing.lambda_th_kit(S_ID4, 0.0, 5e-3, 1e3),
    lambda: sizing.lambda_th_kit(math.nan, S_ID1, 5e-3, 1e3),
    lambda: sizing.lambda_th_kit(S_ID4, S_ID1, 5e-3, -1e3),
    lambda: sizing.lambda_th_kit(S_ID4, S_ID1, None, 1e3),
    lambda: sizing.resistance_for_thermal(0.45, 5e-3, S_ID4, 0.0),
    lambda: sizing.resistance_for_thermal(0.0, 5e-3, S_ID4, S_ID1),
    lambda: sizing.resistance_for_thermal(0.45, math.inf, S_ID4, S_ID1),
    lambda: sizing.headroom_margin(0.6, math.nan, 0.125),
])
def test_degenerated_formulas_refuse_bad_inputs(call):
    with pytest.raises(sizing.SizingError):
        call()


def test_probe_deck_degenerates_m4_only():
    deck = sizing.probe_deck("models.lib", "tt")
    resistors = [line for line in deck.splitlines() if sizing.RESISTOR_MODEL in line]
    assert len(resistors) == sizing.M4_RESISTORS
    assert all(line.split()[1:3] == ["s_m4", "0"] for line in resistors)
    assert "x_m4 d_m4 g_m4 s_m4 0 " in deck
    assert "x_m4_copy d_m4_copy g_m4_copy 0 b_m4_copy " in deck
    assert "x_m1 d_m1 g_m1 vdd vdd " in deck


def test_measure_refuses_m4_without_resistor():
    kit = sizing.Kit.__new__(sizing.Kit)
    with pytest.raises(sizing.SizingError, match="resistor length"):
        kit.measure({"m4": sizing.Geometry(200.0, 1.0, 32)})


# Geometry equations

def test_eq_3_10_matches_thesis_form():
    c_ov, c_ox, length = 0.3e-9, 8.2e-3, 0.7e-6
    c_per_width = 2 * c_ov + 2 / 3 * c_ox * length
    width = sizing.width_eq_3_10(1.4e-12, c_per_width)
    assert width == pytest.approx(1.4e-12 / (6 * c_ov + 2 * c_ox * length))
    assert width * c_per_width == pytest.approx(1.4e-12 / 3)


def test_eq_3_18_square_law():
    aspect = sizing.aspect_eq_3_18(0.35, 200.0, 300e-6, 340e-6)
    assert aspect == pytest.approx(0.35 ** 2 * 200.0 * 300 / 340)
    assert sizing.aspect_eq_3_18(0.7, 200.0, 300e-6, 340e-6) == pytest.approx(4 * aspect)

    # Same k' on both sides, so the gm ratio must come back as lambda_th
    k_prime = 100e-6
    gm_in = math.sqrt(2 * k_prime * 200.0 * 300e-6)
    gm_cs = math.sqrt(2 * k_prime * aspect * 340e-6)
    assert gm_cs / gm_in == pytest.approx(0.35)


def test_eq_3_19_scaling():
    base = dict(lambda_flicker=0.5, lambda_thermal=0.6, kf_cs=4e-22, alpha_cs=0.84,
                tau=1e-6, s_white_in=6e-18, aspect_cs=16.0)
    length = sizing.length_eq_3_19(**base)
    assert sizing.length_eq_3_19(**{**base, "lambda_flicker": 2.0}) == pytest.approx(length / 2)
    assert sizing.length_eq_3_19(**{**base, "kf_cs": 16e-22}) == pytest.approx(2 * length)
    assert sizing.length_eq_3_19(**{**base, "lambda_thermal": 1.2}) == pytest.approx(2 * length)
    assert sizing.length_eq_3_19(**{**base, "aspect_cs": 64.0}) == pytest.approx(length / 2)
    assert sizing.length_eq_3_19(**{**base, "tau": 4e-6}) == pytest.approx(length * 4 ** 0.42)


def test_eq_3_19_meets_its_target():
    gm_in, s_white_in, kf, alpha, aspect = 2.5e-3, 6e-18, 4e-22, 0.84, 16.0
    length = sizing.length_eq_3_19(0.5, 0.6, kf, alpha, 1e-6, s_white_in, aspect)
    area = aspect * length ** 2
    achieved = sizing.lambda_f(kf, alpha, area, 0.6 * gm_in, gm_in, s_white_in, 1e-6)
    assert achieved == pytest.approx(0.5)


def test_fingers():
    geometry = sizing.fingers(151.23, 0.7, sizing.M1)
    assert geometry.nf == 16
    assert geometry.w / geometry.nf <= sizing.FINGER_MAX_UM
    assert geometry.w == pytest.approx(151.2, abs=0.1)
    assert sizing.fingers(9.0, 0.1, sizing.M6).l == sizing.M6.l_min
    assert sizing.fingers(5.0, 0.2, sizing.M1).l == sizing.M1.l_min
    with pytest.raises(sizing.SizingError):
        sizing.fingers(100.0, 25.0, sizing.M4)


def test_fingers_at_a_fixed_count():
    geometry = sizing.fingers(197.13, 1.123, sizing.M4, nf=32)
    assert (geometry.nf, geometry.w, geometry.l) == (32, pytest.approx(197.12), 1.12)
    with pytest.raises(sizing.SizingError, match="fingers"):
        sizing.fingers(330.0, 1.0, sizing.M4, nf=32)


# Sizing loops on a square-law stand-in for the kit

class SquareLawKit:
    K_PRIME = {"m1": 60e-6, "m4": 300e-6, "m6": 60e-6}
    KF = {"m1": 6e-23, "m4": 4e-22, "m6": 4e-23}
    ALPHA = {"m1": 0.9, "m4": 0.85, "m6": 1.0}
    GAMMA = {"m1": 2 / 3, "m4": 2.0, "m6": 2 / 3}
    # four resistor units in parallel, about 30 Ohm per um of unit length
    OHM_PER_UM = 30.0

    def __init__(self):
        self.calls = 0

    def measure(self, geometries):
        self.calls += 1
        data = {}
        for name, geometry in geometries.items():
            current = {"m1": sizing.I_INPUT, "m4": sizing.M4.current, "m6": sizing.I_OUTPUT}[name]
            beta = self.K_PRIME[name] * geometry.aspect
            gm = math.sqrt(2 * beta * current)
            vdsat = math.sqrt(2 * current / beta)
            s_id = 4 * KT * self.GAMMA[name] * gm
            extra = {}
            if name == "m4":
                r = self.OHM_PER_UM * geometry.resistor_l
                channel, resistor = drain_transfer(gm, 0.2 * gm, 0.01 * gm, r)
                extra = dict(gmb=0.2 * gm, gds=0.01 * gm, r_source=r,
                             s_id_out=channel ** 2 * s_id + resistor ** 2 * 4 * KT / r)
            data[name] = sizing.DeviceData(
                id=current, gm=gm, vgs=0.45 + vdsat, vth=0.45, vdsat=vdsat,
                cgg=5e-15 * geometry.area, s_white=s_id / gm ** 2,
                kf=self.KF[name], alpha_f=self.ALPHA[name], **extra)
        return data


def test_sizing_converges_on_square_law_devices():
    kit = SquareLawKit()
    result = sizing.run(kit)
    c_external = sizing.C_DETECTOR + sizing.C_FEEDBACK + sizing.C_PARASITIC
    assert result["cgg1_pf"] * 1e-12 == pytest.approx(c_external / 3, rel=0.05)
    assert result["lambda_th_m4"] == pytest.approx(sizing.LAMBDA_TH_M4, rel=0.05)
    assert result["lambda_th_m4_probe"] == pytest.approx(result["lambda_th_m4"], rel=1e-9)
    assert result["lambda_f_m4_1us"] == pytest.approx(sizing.LAMBDA_F_M4, rel=0.05)
    assert result["vdsat4_v"] == pytest.approx(sizing.VDSAT_M4, rel=0.05)
    assert result["nf4"] == sizing.NF_M4
    assert result["r4_ohm"] == pytest.approx(30.0 * result["r4_unit_l_um"])
    assert result["margin4_v"] >= sizing.MARGIN_M4
    assert result["vdsat6_v"] == pytest.approx(sizing.VDSAT_M6, rel=0.05)
    assert result["lambda_f_m6_1us"] < sizing.LAMBDA_F_M6 * 1.05
    assert result["lambda_f_m4_250ns"] == pytest.approx(result["lambda_f_m4_1us"] * 0.25 ** 0.85)
    assert result["gamma_n4"] == pytest.approx(2.0)
    assert kit.calls < 2 * sizing.MAX_ITERATIONS


class QuietInputKit(SquareLawKit):
    """M1 at a tenth of its white noise, so M4's resistor must drop far more than node A has."""

    def measure(self, geometries):
        data = super().measure(geometries)
        if "m1" in data:
            data["m1"] = dataclasses.replace(data["m1"], s_white=data["m1"].s_white / 10)
        return data


def test_sizing_fails_without_headroom_for_the_resistor():
    with pytest.raises(sizing.SizingError, match="margin"):
        sizing.run(QuietInputKit())


class WobblyKit(SquareLawKit):
    """M4's gm swings by 30% from one call to the next, so no correction ever lands."""

    def measure(self, geometries):
        data = super().measure(geometries)
        if "m4" in data:
            factor = 1.3 if self.calls % 2 else 1 / 1.3
            data["m4"] = dataclasses.replace(data["m4"], gm=data["m4"].gm * factor)
        return data


def test_sizing_fails_when_iteration_does_not_converge():
    with pytest.raises(sizing.SizingError, match="did not meet"):
        sizing.run(WobblyKit())


# Command line

def run_script(tmp_path, env_changes, *args):
    env = {**os.environ, **env_changes}
    for name, value in env_changes.items():
        if value is None:
            env.pop(name)
    return subprocess.run([sys.executable, str(SCRIPT), "--work", str(tmp_path / "work"), *args],
                          env=env, capture_output=True, text=True, timeout=300)


def assert_failed(process, message):
    assert process.returncode != 0
    assert not [line for line in process.stdout.splitlines() if " = " in line]
    lines = process.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("sizing: error:"), process.stderr
    assert message in lines[0]


def stub_kit(root, name="sky130A", text=".lib tt\n.param stub=1\n.endl tt\n"):
    library = root / name / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(text)
    return root


def test_empty_pdk_root_fails(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    assert_failed(run_script(tmp_path, {"PDK_ROOT": str(empty)}), "model library was not found")


def test_unset_pdk_root_fails(tmp_path):
    assert_failed(run_script(tmp_path, {"PDK_ROOT": None}), "PDK_ROOT is not set")


def test_wrong_kit_name_fails(tmp_path):
    root = stub_kit(tmp_path / "pdk", name="nokit")
    assert_failed(run_script(tmp_path, {"PDK_ROOT": str(root)}), "model library was not found")


def test_missing_corner_fails(tmp_path):
    root = stub_kit(tmp_path / "pdk")
    process = run_script(tmp_path, {"PDK_ROOT": str(root)}, "--corner", "ss")
    assert_failed(process, "no section ss")


def test_missing_ngspice_fails(tmp_path):
    root = stub_kit(tmp_path / "pdk")
    bare = tmp_path / "bin"
    bare.mkdir()
    process = run_script(tmp_path, {"PDK_ROOT": str(root), "PATH": str(bare)})
    assert_failed(process, "ngspice was not found")


def test_ngspice_crash_fails(tmp_path):
    root = stub_kit(tmp_path / "pdk")
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nexit 3\n")
    fake.chmod(0o755)
    process = run_script(tmp_path, {"PDK_ROOT": str(root), "PATH": str(fake.parent)})
    assert_failed(process, "exited unexpectedly with code 3")


def test_kit_without_models_fails(tmp_path):
    root = stub_kit(tmp_path / "pdk")
    assert_failed(run_script(tmp_path, {"PDK_ROOT": str(root)}), "unknown subckt")


# Full run on the kit

def test_full_run_at_tt(tmp_path):
    output = tmp_path / "sizing.json"
    process = run_script(tmp_path, {}, "--corner", "tt", "--json", str(output))
    assert process.returncode == 0, process.stderr
    result = json.loads(output.read_text())

    printed = dict(line.split(" = ") for line in process.stdout.splitlines())
    assert list(printed) == list(result)
    for name in ("w1_um", "l1_um", "nf1", "gm1_ms", "w4_um", "l4_um", "nf4", "gm4_ms", "r4_ohm",
                 "r4_unit_l_um", "v_r4_v", "w6_um", "l6_um", "nf6", "gm6_ms", "lambda_th_m4",
                 "lambda_th_m4_probe", "lambda_f_m4_1us", "lambda_f_m4_250ns", "lambda_th_m6",
                 "lambda_f_m6_1us", "lambda_f_m6_250ns"):
        assert float(printed[name]) == pytest.approx(result[name], rel=1e-3)

    settings = (tmp_path / "work" / ".spiceinit").read_text().splitlines()
    assert {"set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"} <= set(settings)

    c_external = sizing.C_DETECTOR + sizing.C_FEEDBACK + sizing.C_PARASITIC
    assert result["cgg1_pf"] * 1e-12 == pytest.approx(c_external / 3, rel=0.05)
    assert result["lambda_th_m4"] == pytest.approx(sizing.LAMBDA_TH_M4, rel=0.05)
    assert result["lambda_f_m4_1us"] == pytest.approx(sizing.LAMBDA_F_M4, rel=0.05)
    assert result["lambda_f_m6_1us"] <= sizing.LAMBDA_F_M6 * 1.05
    assert result["lambda_f_m4_250ns"] < result["lambda_f_m4_1us"]
    assert result["vdsat6_v"] == pytest.approx(sizing.VDSAT_M6, rel=0.05)

    # M4 and its resistor: the formula against .noise of the two together
    assert result["lambda_th_m4_probe"] == pytest.approx(result["lambda_th_m4"], rel=0.01)
    assert result["vdsat4_v"] == pytest.approx(sizing.VDSAT_M4, rel=0.05)
    assert result["nf4"] == sizing.NF_M4
    assert result["margin4_v"] >= sizing.MARGIN_M4
    assert result["v_r4_v"] == pytest.approx(result["r4_ohm"] * sizing.M4.current, rel=1e-3)
    assert 2.0 < result["g_r4"] < 20.0
    assert result["gamma_n4"] > 1.5 * result["gamma_n1"]
    assert 70 <= result["area1_um2"] <= 140
    for name in ("1", "4", "6"):
        assert result[f"w{name}_um"] / result[f"nf{name}"] <= sizing.FINGER_MAX_UM + 1e-9
    assert sizing.M1.l_min <= result["l1_um"] <= sizing.L_MAX_UM
    assert sizing.M4.l_min <= result["l4_um"] <= sizing.L_MAX_UM
    assert sizing.M6.l_min <= result["l6_um"] <= sizing.L_MAX_UM
