"""Test-charge ratios and CAL isolation on synthetic run folders with known answers."""

import shutil

import numpy as np
import pytest

from slota import calibration

START = 2e-6
TAU = 250e-9
BASE = 1.2
CINJ = 100e-15
GAIN = 5e-3 / 1e-15  # V/C, 5 mV/fC
GRID = np.arange(0.0, 4e-6, 2e-9)


@pytest.fixture
def folder(tmp_path, write_table, crrc_pulse):
    """folder(step=ratio, ...) writes each step's CAL pulse at ratio times its twin's."""
    def make(*steps, cal_sign=-1.0, det_sign=-1.0, charges=True):
        for text, ratio in steps:
            amplitude = GAIN * CINJ * float(text)
            write_table(tmp_path / f"cal_{text}.txt", ["time", "out"], GRID,
                        BASE + cal_sign * crrc_pulse(GRID, START, TAU, ratio * amplitude))
            write_table(tmp_path / f"det_{text}.txt", ["time", "out"], GRID,
                        BASE + det_sign * crrc_pulse(GRID, START, TAU, amplitude))
        if charges:
            rows = [f"{text} {CINJ * float(text):.6g}" for text, _ in steps]
            (tmp_path / "charges.txt").write_text("step charge\n" + "\n".join(rows) + "\n")
        return tmp_path
    return make


def arguments(path, steps, *extra):
    return [path, "--start", START, "--cinj", CINJ, "--steps", steps, *extra]


def test_three_percent_larger_gives_1_03(cli, folder):
    run = cli(calibration.main, *arguments(folder(("0.2", 1.03)), "0.2"))
    assert run.code == 0, run.err
    assert run.figures == pytest.approx({"ratio_02": 1.03, "ratio_worst": 1.03}, rel=1e-9)
    assert "0.2 V step: 20 fC" in run.out


def test_tags_of_the_bench_steps(cli, folder, cases):
    path = folder(("0.05", 1.0), ("0.2", 0.995), ("0.4", 1.004), charges=False)
    shutil.copy(cases / "calibration" / "charges.txt", path)
    fig = cli(calibration.main, *arguments(path, "0.05,0.2,0.4")).figures
    assert fig == pytest.approx({"ratio_005": 1.0, "ratio_02": 0.995, "ratio_04": 1.004,
                                 "ratio_worst": 0.995}, rel=1e-9)


@pytest.mark.parametrize("first, second, worst", [(0.97, 1.02, 0.97), (1.02, 0.97, 0.97),
                                                  (1.03, 0.98, 1.03), (0.98, 1.03, 1.03)])
def test_worst_in_both_orders(cli, folder, first, second, worst):
    path = folder(("0.2", first), ("0.4", second))
    fig = cli(calibration.main, *arguments(path, "0.2,0.4")).figures
    assert fig["ratio_worst"] == pytest.approx(worst, rel=1e-9)


def test_factor_of_two_is_not_hidden(cli, folder, cases):
    path = folder(("0.2", 2.0))
    assert cli(calibration.main, *arguments(path, "0.2")).figures["ratio_02"] == pytest.approx(2.0)
    run = cli(calibration.main, path, "--start", START, "--cinj", 2 * CINJ, "--steps", "0.2")
    run.assert_failed()
    shutil.copy(cases / "calibration" / "charges_doubled.txt", path / "charges.txt")
    cli(calibration.main, *arguments(path, "0.2")).assert_failed()


@pytest.mark.parametrize("sign", [{"cal_sign": 1.0}, {"det_sign": 1.0}])
def test_positive_pulse_fails(cli, folder, sign):
    run = cli(calibration.main, *arguments(folder(("0.2", 1.0), **sign), "0.2"))
    run.assert_failed()
    assert "does not fall" in run.err


def test_isolation_of_a_known_bump(cli, folder, write_table, crrc_pulse):
    path = folder(("0.4", 1.0))
    # a 0.15 mV rise after the start, and a larger one before it that must be ignored
    bump = crrc_pulse(GRID, START, 50e-9, 0.15e-3) + crrc_pulse(GRID, 0.5e-6, 50e-9, 1e-3)
    write_table(path / "isolation.txt", ["time", "out"], GRID, BASE + bump)
    write_table(path / "reference.txt", ["time", "out"], GRID,
                BASE - crrc_pulse(GRID, START, TAU, 0.1))
    fig = cli(calibration.main, *arguments(path, "0.4", "--isolation")).figures
    assert fig["isolation_pct"] == pytest.approx(0.15, rel=1e-6)


@pytest.mark.parametrize("steps", ["0", "-0.2", "0.2,02", "2e-1", "0.2,", "x"])
def test_bad_steps_fail(cli, folder, steps):
    cli(calibration.main, *arguments(folder(("0.2", 1.0)), steps)).assert_failed()


def test_bad_cinj_fails(cli, folder):
    path = folder(("0.2", 1.0))
    cli(calibration.main, path, "--start", START, "--cinj", 0, "--steps", "0.2").assert_failed()


def test_steps_other_than_the_deck_ran_fail(cli, folder):
    path = folder(("0.2", 1.0), ("0.4", 1.0))
    cli(calibration.main, *arguments(path, "0.2")).assert_failed()
    cli(calibration.main, *arguments(path, "0.2,0.4,0.05")).assert_failed()


@pytest.mark.parametrize("lost", ["det_0.2.txt", "cal_0.2.txt", "charges.txt", "reference.txt"])
def test_missing_file_exits_2(run_module, folder, write_table, crrc_pulse, lost):
    path = folder(("0.2", 1.0))
    write_table(path / "isolation.txt", ["time", "out"], GRID, np.full_like(GRID, BASE))
    write_table(path / "reference.txt", ["time", "out"], GRID,
                BASE - crrc_pulse(GRID, START, TAU, 0.1))
    (path / lost).unlink()
    run = run_module("slota.calibration", *arguments(path, "0.2", "--isolation"))
    assert run.code == 2
    run.assert_failed()


@pytest.mark.parametrize("source, target", [("charges_garbled.txt", "charges.txt"),
                                            ("out_ragged.txt", "cal_0.2.txt"),
                                            ("out_ragged.txt", "det_0.2.txt")])
def test_garbled_file_exits_2(cli, folder, cases, source, target):
    path = folder(("0.2", 1.0))
    shutil.copy(cases / "calibration" / source, path / target)
    run = cli(calibration.main, *arguments(path, "0.2"))
    assert run.code == 2
    run.assert_failed()

