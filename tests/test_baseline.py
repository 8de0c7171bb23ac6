"""Baseline holder against leakage: three CR-RC runs with known baselines and peaks."""

import shutil

import numpy as np
import pytest

from slota import baseline

START = 2e-6
TAU = 250e-9
CHARGE = 20e-15
FIGURES = {"peak_0_mv", "peak_1_mv", "peak_3_mv", "baseline_0_mv", "baseline_1_mv",
           "baseline_3_mv", "peak_shift_pct", "baseline_move_mv"}


@pytest.fixture
def write_runs(tmp_path, write_table, crrc_pulse):
    """write_runs({leak: (baseline_v, peak_v)}) writes leak_N.txt for each and returns the folder."""
    def write(runs, folder="run"):
        where = tmp_path / folder
        where.mkdir()
        t = np.arange(0.0, 8e-6, 2e-9)
        for leak, (level, peak) in runs.items():
            write_table(where / f"leak_{leak}.txt", ["time", "out"], t,
                        level + crrc_pulse(t, START, TAU, peak))
        return where
    return write


def args(folder):
    return [folder, "--start", START, "--charge", CHARGE]


# 0 nA: 101 mV, 1 nA: 100 mV, 3 nA: 97 mV, so 3 nA is worst at 3 %
RUNS = {0: (1.2504, -0.101), 1: (1.2500, -0.100), 3: (1.2491, -0.097)}


def test_known_answer(cli, write_runs):
    run = cli(baseline.main, *args(write_runs(RUNS)))
    assert run.code == 0, run.err
    fig = run.figures
    assert set(fig) == FIGURES
    assert fig["peak_0_mv"] == pytest.approx(-101.0, rel=1e-3)
    assert fig["peak_1_mv"] == pytest.approx(-100.0, rel=1e-3)
    assert fig["peak_3_mv"] == pytest.approx(-97.0, rel=1e-3)
    assert fig["baseline_0_mv"] == pytest.approx(1250.4, abs=1e-6)
    assert fig["baseline_1_mv"] == pytest.approx(1250.0, abs=1e-6)
    assert fig["baseline_3_mv"] == pytest.approx(1249.1, abs=1e-6)
    assert fig["peak_shift_pct"] == pytest.approx(3.0, rel=0.01)
    assert fig["baseline_move_mv"] == pytest.approx(1.3, abs=1e-6)


def test_worst_in_the_other_order(cli, write_runs):
    # 0 nA now worst, high; 3 nA low but closer; the baselines spread the other way
    runs = {0: (1.2490, -0.104), 1: (1.2495, -0.100), 3: (1.2497, -0.098)}
    fig = cli(baseline.main, *args(write_runs(runs))).figures
    assert fig["peak_shift_pct"] == pytest.approx(4.0, rel=0.01)
    assert fig["baseline_move_mv"] == pytest.approx(0.7, abs=1e-6)


def test_peaks_compare_with_1na(cli, write_runs):
    # against 0 nA the shift would be 4.8 %, against 3 nA 2.9 %
    runs = {0: (1.25, -0.105), 1: (1.25, -0.100), 3: (1.25, -0.102)}
    fig = cli(baseline.main, *args(write_runs(runs))).figures
    assert fig["peak_shift_pct"] == pytest.approx(5.0, rel=0.01)
    assert fig["baseline_move_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("leak", [0, 1, 3])
def test_a_rising_pulse_fails(cli, write_runs, leak):
    runs = dict(RUNS)
    runs[leak] = (runs[leak][0], -runs[leak][1])
    cli(baseline.main, *args(write_runs(runs))).assert_failed()


def test_a_flat_run_fails(cli, write_runs):
    runs = dict(RUNS)
    runs[3] = (1.25, 0.0)
    cli(baseline.main, *args(write_runs(runs))).assert_failed()


@pytest.mark.parametrize("leak", [0, 1, 3])
def test_a_missing_run_fails(cli, write_runs, leak):
    folder = write_runs(RUNS)
    (folder / f"leak_{leak}.txt").unlink()
    cli(baseline.main, *args(folder)).assert_failed()


@pytest.mark.parametrize("kind", ["missing", "empty", "blank", "header_only", "no_header",
                                  "ragged", "text", "nan", "backwards"])
def test_a_garbled_run_fails(cli, write_runs, bad_inputs, kind):
    folder = write_runs(RUNS)
    target = folder / "leak_1.txt"
    target.unlink()
    if bad_inputs[kind].exists():
        shutil.copy(bad_inputs[kind], target)
    cli(baseline.main, *args(folder)).assert_failed()


def test_an_interrupted_run_fails(cli, cases):
    # leak_3.txt stops in the middle of a line, as a run killed during wrdata leaves it
    cli(baseline.main, *args(cases / "baseline" / "interrupted")).assert_failed()


def test_start_outside_the_runs_fails(cli, write_runs):
    folder = write_runs(RUNS)
    cli(baseline.main, folder, "--start", 9e-6, "--charge", CHARGE).assert_failed()


def test_missing_folder_fails(cli, tmp_path):
    cli(baseline.main, *args(tmp_path / "nowhere")).assert_failed()


def test_module_runs(run_module, write_runs, tmp_path):
    done = run_module("slota.baseline", *args(write_runs(RUNS)))
    assert done.code == 0, done.err
    assert done.figures["peak_shift_pct"] == pytest.approx(3.0, rel=0.01)
    run_module("slota.baseline", *args(tmp_path / "nowhere")).assert_failed()
