"""Pulse figures against analytic CR-RC pulses (tau = 250 ns, peak at start + tau)."""

import numpy as np
import pytest

from slota import pulse
from slota.pulse import Pulse, measure
from slota.waveform import InputError

START = 1.0e-6
TAU = 250e-9
AMP = 0.1      # V, 100 mV for 20 fC: 5 mV/fC
CHARGE = 20e-15
BASE = 0.9
PLAIN = ["peak_mv", "tpeak_ns", "gain_mv_fc", "undershoot_pct"]


@pytest.fixture
def grid():
    return np.arange(0.0, 6e-6, 2e-9)


@pytest.fixture
def negative(tmp_path, write_table, crrc_pulse, grid):
    return write_table(tmp_path / "neg.txt", ["time", "v(out)"], grid,
                       BASE - crrc_pulse(grid, START, TAU, AMP))


def args(path, *extra):
    return [path, "--start", START, "--charge", CHARGE, *extra]


def test_negative_crrc(cli, negative):
    run = cli(pulse.main, *args(negative))
    assert run.code == 0, run.err
    fig = run.figures
    assert set(fig) == {"peak_mv", "tpeak_ns", "gain_mv_fc", "undershoot_pct"}
    assert fig["peak_mv"] == pytest.approx(-100.0, rel=0.01)
    assert fig["tpeak_ns"] == pytest.approx(250.0, rel=0.01)
    assert fig["gain_mv_fc"] == pytest.approx(5.0, rel=0.01)
    assert fig["undershoot_pct"] == 0.0


def test_coarse_sampling_is_refined(crrc_pulse):
    # a sample at the start (as ngspice's breakpoint gives), the peak between samples
    t = START + np.arange(-27, 80) * 37e-9
    v = BASE - crrc_pulse(t, START, TAU, AMP)
    result = measure(t, v, START, CHARGE)
    assert isinstance(result, Pulse)
    assert result.tpeak_ns == pytest.approx(250.0, rel=0.01)
    assert result.peak_mv == pytest.approx(-100.0, rel=0.002)
    assert result.baseline == pytest.approx(BASE)


def test_start_is_the_time_origin(crrc_pulse, grid):
    v = BASE - crrc_pulse(grid, START, TAU, AMP)
    early = measure(grid, v, START - 100e-9, CHARGE)
    assert early.tpeak_ns == pytest.approx(350.0, rel=0.01)


def test_known_undershoot(tmp_path, cli, write_table, crrc_pulse, grid):
    # a slow opposite lobe of 2 % of the peak, well after the main lobe
    lobe = crrc_pulse(grid, START + 3e-6, 0.5e-6, 0.02 * AMP)
    v = BASE - crrc_pulse(grid, START, TAU, AMP) + lobe
    path = write_table(tmp_path / "under.txt", ["time", "v(out)"], grid, v)
    fig = cli(pulse.main, *args(path)).figures
    assert fig["undershoot_pct"] == pytest.approx(2.0, rel=0.01)
    assert fig["peak_mv"] == pytest.approx(-100.0, rel=0.01)
    assert fig["tpeak_ns"] == pytest.approx(250.0, rel=0.01)


def test_disturbance_before_start_is_ignored(crrc_pulse, grid):
    v = BASE - crrc_pulse(grid, START, TAU, AMP) + crrc_pulse(grid, 0.2e-6, 100e-9, 0.05)
    result = measure(grid, v, START, CHARGE)
    assert result.undershoot_pct == 0.0
    assert result.peak_mv == pytest.approx(-100.0, rel=0.01)


def test_wrong_polarity_gives_negative_gain(tmp_path, cli, write_table, crrc_pulse, grid):
    path = write_table(tmp_path / "pos.txt", ["time", "v(out)"], grid,
                       BASE + crrc_pulse(grid, START, TAU, AMP))
    fig = cli(pulse.main, *args(path)).figures
    assert fig["gain_mv_fc"] == pytest.approx(-5.0, rel=0.01)
    assert fig["peak_mv"] == pytest.approx(100.0, rel=0.01)
    right = cli(pulse.main, *args(path, "--polarity", "positive")).figures
    assert right["gain_mv_fc"] == pytest.approx(5.0, rel=0.01)


def test_flat_output_prints_zero_gain_without_crashing(tmp_path, cli, write_table, grid):
    path = write_table(tmp_path / "flat.txt", ["time", "v(out)"], grid, np.full_like(grid, BASE))
    run = cli(pulse.main, *args(path))
    assert run.code == 0
    assert run.figures["gain_mv_fc"] == 0.0
    assert "wrong polarity or no pulse" in run.out


def test_column_choice(tmp_path, cli, write_table, crrc_pulse, grid):
    path = write_table(tmp_path / "two.txt", ["time", "v(a)", "v(b)"], grid,
                       np.full_like(grid, BASE), BASE - crrc_pulse(grid, START, TAU, AMP))
    cli(pulse.main, *args(path)).assert_failed()
    fig = cli(pulse.main, *args(path, "--column", "b")).figures
    assert fig["gain_mv_fc"] == pytest.approx(5.0, rel=0.01)
    cli(pulse.main, *args(path, "--column", "c")).assert_failed()


@pytest.mark.parametrize("start", [-1e-9, 6e-6, 7e-6])
def test_start_outside_data_fails(cli, negative, start):
    cli(pulse.main, negative, "--start", start, "--charge", CHARGE).assert_failed()


def test_bad_arguments_fail(cli, negative):
    cli(pulse.main, negative, "--start", START, "--charge", 0).assert_failed()
    cli(pulse.main, negative, "--start", "nan", "--charge", CHARGE).assert_failed()
    cli(pulse.main, negative, "--charge", CHARGE).assert_failed()
    with pytest.raises(InputError):
        measure([0, 1], [0, 1], 0.5, CHARGE, polarity="up")


@pytest.mark.parametrize("kind", ["missing", "empty", "blank", "header_only", "no_header",
                                  "ragged", "text", "nan", "backwards", "directory"])
def test_bad_files_fail(cli, bad_inputs, kind):
    cli(pulse.main, bad_inputs[kind], "--start", 0.0, "--charge", CHARGE).assert_failed()


def test_module_runs(run_module, negative, bad_inputs):
    done = run_module("slota.pulse", *args(negative))
    assert done.code == 0, done.err
    assert done.figures["tpeak_ns"] == pytest.approx(250.0, rel=0.01)
    for kind in ("ragged", "missing"):
        run_module("slota.pulse", bad_inputs[kind], "--start", 0,
                   "--charge", CHARGE).assert_failed()


# figure names with --prefix

def test_prefix_goes_in_front_of_every_figure(cli, negative):
    plain = cli(pulse.main, *args(negative))
    fast = cli(pulse.main, *args(negative, "--prefix", "fast_"))
    assert fast.code == 0, fast.err
    assert list(plain.figures) == PLAIN
    assert fast.figures == {f"fast_{name}": value for name, value in plain.figures.items()}
    assert fast.figures["fast_gain_mv_fc"] == pytest.approx(5.0, rel=0.01)
    assert fast.figures["fast_peak_mv"] == pytest.approx(-100.0, rel=0.01)


def test_empty_prefix_changes_nothing(cli, negative):
    plain = cli(pulse.main, *args(negative))
    empty = cli(pulse.main, *args(negative, "--prefix", ""))
    assert empty.out == plain.out


def test_prefix_on_the_schematic_core(cli, negative):
    run = cli(pulse.main, *args(negative, "--extracted", "csa_core", "--prefix", "slow_"))
    assert run.code == 0, run.err
    assert set(run.figures) == {"slow_peak_mv", "slow_tpeak_schematic_ns", "slow_gain_mv_fc",
                                "slow_undershoot_pct"}
    assert run.figures["slow_tpeak_schematic_ns"] == pytest.approx(250.0, rel=0.01)


def test_prefix_on_the_extracted_core(cli, negative, cases, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "csa_core_extracted.spice"))
    run = cli(pulse.main, *args(negative, "--extracted", "csa_core", "--prefix", "fast_"))
    assert run.code == 0, run.err
    assert set(run.figures) == {"fast_peak_mv", "fast_tpeak_ns", "fast_gain_mv_fc",
                                "fast_undershoot_pct"}


@pytest.mark.parametrize("prefix", ["2fast_", "fast-", "fast ", "a=b"])
def test_a_prefix_that_breaks_the_name_fails(cli, negative, prefix):
    cli(pulse.main, *args(negative, "--prefix", prefix)).assert_failed()


def test_a_missing_file_fails_with_a_prefix(cli, bad_inputs):
    cli(pulse.main, *args(bad_inputs["missing"], "--prefix", "fast_")).assert_failed()
    cli(pulse.main, *args(bad_inputs["ragged"], "--prefix", "fast_")).assert_failed()


def test_module_runs(run_module, negative):
    done = run_module("slota.pulse", *args(negative, "--prefix", "fast_"))
    assert done.code == 0, done.err
    assert done.figures["fast_tpeak_ns"] == pytest.approx(250.0, rel=0.01)
    run_module("slota.pulse", *args(negative, "--prefix", "9_")).assert_failed()
