"""Supply rejection and the VDD noise budget, on runs with known answers."""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from slota import supply
from slota.enc import ELECTRON

REPO = Path(__file__).resolve().parents[1]

# tests/cases/supply/run: 10 times (20 dB) at 1 MHz, 20 dB a decade either side, 30 degrees of
# phase; 10 nV/sqrt(Hz) of white output noise; a 1 fC pulse of 5 mV
LOW, HIGH, PEAK = 100.0, 100e6, 1e6
GAIN_INTEGRAL = 100 * ((PEAK ** 3 - LOW ** 3) / (3 * PEAK ** 2) + PEAK ** 2 * (1 / PEAK - 1 / HIGH))
NOISE_POWER = (10e-9) ** 2 * (HIGH - LOW)
ENC = math.sqrt(NOISE_POWER) / (5e-3 / (1e-15 / ELECTRON))
DENSITY = math.sqrt(0.21 * NOISE_POWER / GAIN_INTEGRAL)


@pytest.fixture
def run(tmp_path, cases):
    """A copy of the good run, in which single files can be swapped for bad ones."""
    folder = tmp_path / "run"
    shutil.copytree(cases / "supply" / "run", folder)

    def swap(name, case):
        shutil.copy(cases / "supply" / case, folder / name)
        return folder
    return folder, swap


def test_known_answers(cli, run):
    folder, _ = run
    result = cli(supply.main, "measure", folder)
    assert result.code == 0, result.err
    fig = result.figures
    assert fig["peak_db"] == pytest.approx(20.0, abs=1e-6)
    assert fig["peak_khz"] == pytest.approx(1000.0, rel=1e-6)
    assert fig["gain_100hz_db"] == pytest.approx(20.0 - 80.0, abs=1e-6)
    assert fig["onoise_uv"] == pytest.approx(math.sqrt(NOISE_POWER) * 1e6, rel=1e-6)
    assert fig["enc_e"] == pytest.approx(ENC, rel=1e-3)
    assert fig["vdd_noise_nv"] == pytest.approx(DENSITY * 1e9, rel=1e-3)


def test_density_adds_ten_percent():
    # e^2 times the gain integral is 0.21 N, so the ENC grows by sqrt(1.21)
    density = supply.density_for_growth(4e-8, 2e6)
    assert math.sqrt(4e-8 + density ** 2 * 2e6) / math.sqrt(4e-8) == pytest.approx(1.1)


@pytest.mark.parametrize("power, integral", [(0.0, 1e6), (1e-8, 0.0), (-1e-8, 1e6)])
def test_density_needs_positive_inputs(power, integral):
    with pytest.raises(supply.InputError):
        supply.density_for_growth(power, integral)


def test_peak_between_points():
    # a parabola in log frequency peaking at 1.2 MHz and 19 dB is found between the points
    frequency = 100.0 * 10 ** (np.arange(121) / 20)
    decibels = 19.0 - 30.0 * (np.log10(frequency) - np.log10(1.2e6)) ** 2
    found = supply.rejection(frequency, 10 ** (decibels / 20))
    assert found.peak_db == pytest.approx(19.0, abs=1e-9)
    assert found.peak_hz == pytest.approx(1.2e6, rel=1e-9)


@pytest.mark.parametrize("name, case, message", [
    ("supply.txt", "supply_missing_point.txt", "points from 100 to 1e+08 Hz"),
    ("supply.txt", "supply_garbled.txt", "non-numeric"),
    ("supply.txt", "supply_short_band.txt", "expected 100 to 1e+08 Hz"),
    ("supply.txt", "supply_edge_peak.txt", "edge of the band"),
    ("noise.txt", "noise_ten_a_decade.txt", "not the supply run's"),
    ("pulse.txt", "pulse_flat.txt", "does not go negative"),
])
def test_bad_runs_fail(cli, run, name, case, message):
    folder, swap = run
    swap(name, case)
    result = cli(supply.main, "measure", folder)
    result.assert_failed()
    assert message in result.err


@pytest.mark.parametrize("name", ["supply.txt", "noise.txt", "pulse.txt"])
def test_missing_file_fails(cli, run, name):
    folder, _ = run
    (folder / name).unlink()
    result = cli(supply.main, "measure", folder)
    result.assert_failed()
    assert name in result.err


def test_uneven_step_fails(tmp_path, write_table):
    # 121 points over six decades, but one of them moved off the grid
    frequency = 100.0 * 10 ** (np.arange(121) / 20)
    frequency[40] *= 1.05
    path = write_table(tmp_path / "supply.txt", ["frequency", "gain_re", "gain_im"], frequency,
                       np.ones(121), np.zeros(121))
    with pytest.raises(supply.InputError, match="uneven step"):
        supply.read_gain(path)


def test_zero_gain_fails(tmp_path, write_table):
    frequency = 100.0 * 10 ** (np.arange(61) / 10)
    path = write_table(tmp_path / "supply.txt", ["frequency", "gain_re", "gain_im"], frequency,
                       np.zeros(61), np.zeros(61))
    with pytest.raises(supply.InputError, match="zero gain"):
        supply.read_gain(path)


def test_missing_run_folder_names_the_log(tmp_path):
    with pytest.raises(supply.RecordError, match=r"tt_blh_on_1\.0_range_slow_0\.0.*\.log"):
        supply.run_folder(tmp_path / "runs", "tt", 0, 1)


def test_no_subcommand_is_refused(capsys):
    assert supply.main([]) == 2
    assert "usage" in capsys.readouterr().err


def test_deck_drops_the_signal_source_before_the_supply_run():
    deck = (REPO / "benches" / "supply_rejection.sp").read_text().splitlines()
    lines = [line.strip() for line in deck if line.strip() and not line.startswith("*")]
    order = {key: next(i for i, line in enumerate(lines) if re.match(pattern, line))
             for key, pattern in [("noise", r"noise v\(out\) isig dec 20 100 100meg$"),
                                  ("drop", r"alter isig acmag = 0$"),
                                  ("vdd", r"alter vdd acmag = 1$"),
                                  ("ac", r"ac dec 20 100 100meg$")]}
    assert order["noise"] < order["drop"] < order["ac"]
    assert order["vdd"] < order["ac"]
