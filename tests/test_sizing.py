import dataclasses
import importlib.util
import json
import math
import os
import subprocess
import sys
from pathlib import Path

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


# Sizing loops on a square-law stand-in for the kit

class SquareLawKit:
    K_PRIME = {"m1": 60e-6, "m4": 300e-6, "m6": 60e-6}
    KF = {"m1": 6e-23, "m4": 4e-22, "m6": 4e-23}
    ALPHA = {"m1": 0.9, "m4": 0.85, "m6": 1.0}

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
            data[name] = sizing.DeviceData(
                id=current, gm=gm, vgs=0.45 + vdsat, vth=0.45, vdsat=vdsat,
                cgg=5e-15 * geometry.area, s_white=4 * KT * 2 / 3 / gm,
                kf=self.KF[name], alpha_f=self.ALPHA[name])
        return data


def test_sizing_converges_on_square_law_devices():
    kit = SquareLawKit()
    result = sizing.run(kit)
    c_external = sizing.C_DETECTOR + sizing.C_FEEDBACK + sizing.C_PARASITIC
    assert result["cgg1_pf"] * 1e-12 == pytest.approx(c_external / 3, rel=0.05)
    assert result["lambda_th_m4"] == pytest.approx(sizing.LAMBDA_TH_M4, rel=0.05)
    assert result["lambda_f_m4_1us"] == pytest.approx(sizing.LAMBDA_F_M4, rel=0.05)
    assert result["vdsat6_v"] == pytest.approx(sizing.VDSAT_M6, rel=0.05)
    assert result["lambda_f_m6_1us"] < sizing.LAMBDA_F_M6 * 1.05
    assert result["lambda_f_m4_250ns"] == pytest.approx(result["lambda_f_m4_1us"] * 0.25 ** 0.85)
    assert kit.calls < 2 * sizing.MAX_ITERATIONS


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
    for name in ("w1_um", "l1_um", "nf1", "gm1_ms", "w4_um", "l4_um", "nf4", "gm4_ms", "vov4_v",
                 "w6_um", "l6_um", "nf6", "gm6_ms", "lambda_th_m4", "lambda_f_m4_1us",
                 "lambda_f_m4_250ns", "lambda_th_m6", "lambda_f_m6_1us", "lambda_f_m6_250ns"):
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
    assert 0.3 <= result["vov4_v"] <= 0.5
    assert 70 <= result["area1_um2"] <= 140
    for name in ("1", "4", "6"):
        assert result[f"w{name}_um"] / result[f"nf{name}"] <= sizing.FINGER_MAX_UM + 1e-9
    assert sizing.M1.l_min <= result["l1_um"] <= sizing.L_MAX_UM
    assert sizing.M4.l_min <= result["l4_um"] <= sizing.L_MAX_UM
    assert sizing.M6.l_min <= result["l6_um"] <= sizing.L_MAX_UM
