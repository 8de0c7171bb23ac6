"""ENC: noise integration (real ngspice kT/C and exact power laws), ENC and noise shares."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from slota import enc
from slota.enc import ELECTRON, integrate_psd, noise_shares
from slota.waveform import InputError

BOLTZMANN = 1.380649e-23
START = 0.5e-6
TAU = 250e-9

RC_DECK = """\
* RC low-pass: the output noise integrates to sqrt(kT/C)
V1 in 0 dc 0 ac 1
R1 in out 100k
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) V1 dec 20 1 1G
setplot noise1
wrdata onoise.txt onoise_spectrum
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_noise(tmp_path_factory):
    """onoise_spectrum of a 100k / 1p RC from real ngspice, 1 Hz to 1 GHz."""
    assert shutil.which("ngspice"), "ngspice is not on PATH; the kT/C test needs it"
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.cir").write_text(RC_DECK)
    done = subprocess.run(["ngspice", "-b", "rc.cir"], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    path = folder / "onoise.txt"
    assert path.is_file(), done.stdout[-2000:]
    return path


def kt_over_c_rms(capacitance=1e-12, celsius=27.0):
    return math.sqrt(BOLTZMANN * (celsius + 273.15) / capacitance)


def test_ngspice_rc_integrates_to_kt_over_c(rc_noise):
    from slota.waveform import read_table
    table = read_table(rc_noise)
    assert table.names == ("frequency", "onoise_spectrum")
    assert table.scale[0] == pytest.approx(1.0) and table.scale[-1] == pytest.approx(1e9)
    vrms = math.sqrt(integrate_psd(table.scale, table.column("onoise_spectrum")))
    assert vrms == pytest.approx(kt_over_c_rms(), rel=0.02)


@pytest.fixture
def pulse_1fc(tmp_path, write_table, crrc_pulse):
    """A 1 fC pulse of -1 mV peak: 1e-3 / 6241.5 V per electron."""
    t = START + np.arange(-250, 1500) * 2e-9
    return write_table(tmp_path / "pulse.txt", ["time", "v(out)"], t,
                       0.9 - crrc_pulse(t, START, TAU, 1e-3))


def test_enc_of_ngspice_noise_and_known_pulse(cli, rc_noise, pulse_1fc):
    run = cli(enc.main, "--noise", rc_noise, "--pulse", pulse_1fc, "--start", START,
              "--charge", 1e-15)
    assert run.code == 0, run.err
    volts_per_electron = 1e-3 / (1e-15 / ELECTRON)
    assert run.figures == {"enc_e": pytest.approx(kt_over_c_rms() / volts_per_electron, rel=0.02)}
    assert "untrimmed .noise estimate" in run.out


def test_power_laws_integrate_exactly():
    # white: 10 nV/sqrt(Hz) from 1 Hz to 1 MHz, only two points
    assert integrate_psd([1.0, 1e6], [1e-8, 1e-8]) == pytest.approx(1e-16 * (1e6 - 1), rel=1e-12)
    # 1/f power (density ~ f^-1/2): S1 f1 ln(f2/f1)
    f = np.array([1.0, 1e6])
    assert integrate_psd(f, 1e-6 / np.sqrt(f)) == pytest.approx(1e-12 * math.log(1e6), rel=1e-12)
    # 1/f^2 power above a corner: S1 f1 (1 - f1/f2)
    f = np.array([1e3, 1e9])
    assert integrate_psd(f, 1e-7 * 1e3 / f) == pytest.approx(1e-14 * 1e3 * (1 - 1e-6), rel=1e-12)
    # a zero end falls back to the trapezoid
    assert integrate_psd([1.0, 3.0], [0.0, 2.0]) == pytest.approx(4.0)


def test_integration_refuses_bad_spectra():
    with pytest.raises(InputError):
        integrate_psd([0.0, 1.0], [1.0, 1.0])
    with pytest.raises(InputError):
        integrate_psd([1.0, 2.0], [1.0, -1.0])
    with pytest.raises(InputError):
        integrate_psd([1.0], [1.0])


def test_enc_with_flat_noise(tmp_path, cli, write_table, pulse_1fc):
    f = np.logspace(0, 6, 121)
    noise = write_table(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], f,
                        np.full_like(f, 1e-8))
    fig = cli(enc.main, "--noise", noise, "--pulse", pulse_1fc, "--start", START,
              "--charge", 1e-15).figures
    vrms = 1e-8 * math.sqrt(1e6 - 1)
    assert fig["enc_e"] == pytest.approx(vrms / (1e-3 * ELECTRON / 1e-15), rel=0.01)


def test_noise_shares(cases):
    shares = noise_shares(cases / "noise_summary.txt", r"xcsa\.xm1\.",
                          [("load", r"xcsa\.xm5[ab]\."), ("casc", r"xm7")])
    # input id 4e-5; load: id 1e-5 and 2e-5, 1overf 3e-5 and 0; casc: id 2e-5, 1overf 1e-5
    assert shares["load"] == (pytest.approx(5 / 16), pytest.approx(9 / 16))
    assert shares["casc"] == (pytest.approx(4 / 16), pytest.approx(1 / 16))


def test_enc_prints_shares(cli, cases, rc_noise, pulse_1fc):
    run = cli(enc.main, "--noise", rc_noise, "--pulse", pulse_1fc, "--start", START,
              "--charge", 1e-15, "--summary", cases / "noise_summary.txt",
              "--input", r"xcsa\.xm1\.", "--source", r"load=xm5[ab]", "--source", "casc=xm7")
    assert run.code == 0, run.err
    fig = run.figures
    assert fig["lambda_th_load"] == pytest.approx(0.3125)
    assert fig["lambda_f_load"] == pytest.approx(0.5625)
    assert fig["lambda_th_casc"] == pytest.approx(0.25)
    assert fig["lambda_f_casc"] == pytest.approx(0.0625)


@pytest.mark.parametrize("extra, message", [
    (["--input", "xm1", "--source", "load=xm99"], "matches no device"),
    (["--input", "xm99", "--source", "load=xm5"], "matches no device"),
    (["--input", "xm1", "--source", "load=xm5", "--source", "more=xm5a"], "matches both"),
    (["--input", "xm", "--source", "load=xm5"], "matches both"),
    (["--input", "xm1", "--source", "load=xm5", "--source", "load=xm7"], "distinct"),
    (["--input", "xm1", "--source", "load"], "NAME=REGEX"),
    (["--input", "xm1", "--source", "load=("], "not a regular expression"),
    (["--input", "xm1"], "at least one --source"),
])
def test_share_arguments_fail(cli, cases, rc_noise, pulse_1fc, capsys, extra, message):
    run = cli(enc.main, "--noise", rc_noise, "--pulse", pulse_1fc, "--start", START,
              "--charge", 1e-15, "--summary", cases / "noise_summary.txt", *extra)
    run.assert_failed()
    assert message in run.err


def test_sources_need_a_summary(cli, rc_noise, pulse_1fc):
    cli(enc.main, "--noise", rc_noise, "--pulse", pulse_1fc, "--start", START, "--charge", 1e-15,
        "--input", "xm1", "--source", "load=xm5").assert_failed()


def test_positive_pulse_has_no_enc(tmp_path, cli, write_table, crrc_pulse, rc_noise):
    t = START + np.arange(-250, 1500) * 2e-9
    up = write_table(tmp_path / "up.txt", ["time", "v(out)"], t,
                     0.9 + crrc_pulse(t, START, TAU, 1e-3))
    run = cli(enc.main, "--noise", rc_noise, "--pulse", up, "--start", START, "--charge", 1e-15)
    run.assert_failed()
    assert "does not go negative" in run.err


BAD = ["missing", "empty", "blank", "header_only", "no_header", "ragged", "text", "nan",
       "backwards", "directory"]


@pytest.mark.parametrize("kind", BAD)
def test_bad_noise_file_fails(cli, bad_inputs, pulse_1fc, kind):
    cli(enc.main, "--noise", bad_inputs[kind], "--pulse", pulse_1fc, "--start", START,
        "--charge", 1e-15).assert_failed()


@pytest.mark.parametrize("kind", BAD)
def test_bad_pulse_file_fails(cli, bad_inputs, rc_noise, kind):
    cli(enc.main, "--noise", rc_noise, "--pulse", bad_inputs[kind], "--start", 0.0,
        "--charge", 1e-15).assert_failed()


@pytest.mark.parametrize("summary", ["missing", "empty", "garbled", "no_devices"])
def test_bad_summary_fails(tmp_path, cli, cases, rc_noise, pulse_1fc, summary):
    no_devices = tmp_path / "only_total.txt"
    no_devices.write_text("onoise_total = 1e-4\ninoise_total = 1e-3\n")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    path = {"missing": tmp_path / "none.txt", "empty": empty,
            "garbled": cases / "noise_summary_garbled.txt", "no_devices": no_devices}[summary]
    cli(enc.main, "--noise", rc_noise, "--pulse", pulse_1fc, "--start", START, "--charge", 1e-15,
        "--summary", path, "--input", "xm1", "--source", "casc=xm7").assert_failed()


def test_module_runs(run_module, rc_noise, pulse_1fc, bad_inputs):
    done = run_module("slota.enc", "--noise", rc_noise, "--pulse", pulse_1fc, "--start", START,
                      "--charge", 1e-15)
    assert done.code == 0, done.err
    assert set(done.figures) == {"enc_e"}
    run_module("slota.enc", "--noise", bad_inputs["empty"], "--pulse", pulse_1fc, "--start",
               START, "--charge", 1e-15).assert_failed()
