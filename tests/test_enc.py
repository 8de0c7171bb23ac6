"""ENC: noise integration (real ngspice kT/C and exact power laws), ENC and noise shares."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from slota import enc
from slota.enc import ELECTRON, Resolver, fractions, integrate_psd, parse_group, read_summary
from slota.netlist import read_cell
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


GROUPS = [r"amp=path:^xdut\.xamp\.", r"rd=path:^xdut\.xdiff\.", r"ri=path:^xdut\.xfb\.",
          "reset=gate:VGF", "pole_zero=gate:VGP", r"bias=path:^xdut\.xbias\.", "m1=gate:IN",
          "m4=current_source:VBN4", "m6=current_source:VBP6", "follower=channel:FOL",
          "leakage=path:^rleakshot$"]
# shares of the test summaries, the same in both views: the powers were written to add up to 100
SHARES = {"amp": 34, "rd": 10, "ri": 6, "reset": 7, "pole_zero": 1, "bias": 9, "m1": 8, "m4": 5,
          "m6": 2, "follower": 2, "leakage": 12, "other": 4}
# M1's thermal power is 4; M4's transistor gives 2 thermal and 1 flicker, its resistors 1 thermal
FRACTIONS = {"lambda_th_m4": 0.75, "lambda_f_m4": 0.25, "lambda_th_m6": 0.25, "lambda_f_m6": 0.25}


def share_args(cases, view, groups=GROUPS, fractions=("m4", "m6")):
    out = ["--summary", cases / f"noise_summary_{view}.txt",
           "--netlist", cases / f"core_select_{view}.spice"]
    for group in groups:
        out += ["--group", group]
    if fractions:
        out += ["--input", "m1"]
        for name in fractions:
            out += ["--fraction", name]
    return out


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_shares_and_fractions_in_both_views(cli, cases, rc_noise, pulse_1fc, view):
    run = cli(enc.main, "--noise", rc_noise, "--pulse", pulse_1fc, "--start", START,
              "--charge", 1e-15, *share_args(cases, view))
    assert run.code == 0, run.err
    fig = run.figures
    for name, share in SHARES.items():
        assert fig[f"share_{name}_pct"] == pytest.approx(share, abs=1e-6)
    for name, value in FRACTIONS.items():
        assert fig[name] == pytest.approx(value, rel=1e-6)
    assert sum(fig[f"share_{name}_pct"] for name in SHARES) == pytest.approx(100.0)


def test_group_order_does_not_move_shares(cli, cases, rc_noise, pulse_1fc):
    run = cli(enc.main, "--noise", rc_noise, "--pulse", pulse_1fc, "--start", START,
              "--charge", 1e-15, *share_args(cases, "extracted", GROUPS[::-1]))
    assert run.code == 0, run.err
    assert run.figures["share_amp_pct"] == pytest.approx(34.0)
    assert run.figures["share_leakage_pct"] == pytest.approx(12.0)


def test_current_source_counts_its_resistors(cases):
    summary = read_summary(cases / "noise_summary_schematic.txt")
    for selector, thermal in (("current_source:VBN4", 0.75), ("gate:VBN4", 0.5)):
        groups = [parse_group("m1=gate:IN"), parse_group(f"m4={selector}")]
        core = read_cell(cases / "core_select_schematic.spice", "csa_core")
        resolver = Resolver(summary, core, ("xdut", "xcsa"))
        members = {group.name: resolver.pick(group) for group in groups}
        assert fractions(summary, members, "m1", ["m4"])["m4"] == (
            pytest.approx(thermal), pytest.approx(0.25))


def test_core_is_read_from_signoff_netlist(cli, cases, rc_noise, pulse_1fc, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "core_select_extracted.spice"))
    arguments = share_args(cases, "extracted")
    del arguments[2:4]
    run = cli(enc.main, "--noise", rc_noise, "--pulse", pulse_1fc, "--start", START,
              "--charge", 1e-15, *arguments)
    assert run.code == 0, run.err
    assert run.figures["share_m4_pct"] == pytest.approx(5.0)
    # the schematic's names are not in the extracted summary
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "core_select_schematic.spice"))
    run = cli(enc.main, "--noise", rc_noise, "--pulse", pulse_1fc, "--start", START,
              "--charge", 1e-15, *arguments)
    run.assert_failed()
    assert "has no noise line" in run.err


@pytest.mark.parametrize("extra, message", [
    (["--group", "csa=path:^xdut\\.xcsa\\."], "and in group"),
    (["--group", "nothing=gate:NOPE"], "matches no device"),
    (["--group", "nothing=path:^xdut\\.xnone\\."], "matches no device"),
    (["--group", "bad=drain:IN"], "expected one of"),
    (["--group", "bad=path:("], "not a regular expression"),
    (["--group", "other=gate:IN"], "NAME=SELECTOR"),
    (["--group", "amp=gate:IN"], "distinct"),
    (["--core-path", "xdut.xwrong"], "has no noise line"),
    (["--fraction", "m9"], "no --group 'm9'"),
])
def test_share_arguments_fail(cli, cases, rc_noise, pulse_1fc, extra, message):
    run = cli(enc.main, "--noise", rc_noise, "--pulse", pulse_1fc, "--start", START,
              "--charge", 1e-15, *share_args(cases, "schematic"), *extra)
    run.assert_failed()
    assert message in run.err


def test_fraction_needs_an_input(cli, cases, rc_noise, pulse_1fc):
    arguments = share_args(cases, "schematic", fractions=()) + ["--fraction", "m4"]
    run = cli(enc.main, "--noise", rc_noise, "--pulse", pulse_1fc, "--start", START,
              "--charge", 1e-15, *arguments)
    run.assert_failed()
    assert "go together" in run.err


def test_groups_need_a_summary(cli, rc_noise, pulse_1fc):
    cli(enc.main, "--noise", rc_noise, "--pulse", pulse_1fc, "--start", START, "--charge", 1e-15,
        "--group", "m1=gate:IN").assert_failed()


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


def _cut(cases, path, drop):
    lines = (cases / "noise_summary_schematic.txt").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not drop(line)) + "\n")
    return path


@pytest.mark.parametrize("summary, message", [
    ("missing", "no such file"), ("empty", "no 'name = value' lines"),
    ("garbled", "not a number"), ("no_devices", "no device lines"),
    ("no_total", "no onoise_total line"), ("lost_device", "add up to 88%"),
    ("lost_total", "no total line"),
])
def test_bad_summary_fails(tmp_path, cli, cases, rc_noise, pulse_1fc, summary, message):
    no_devices = tmp_path / "only_total.txt"
    no_devices.write_text("onoise_total = 1e-4\ninoise_total = 1e-3\n")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    path = {"missing": tmp_path / "none.txt", "empty": empty,
            "garbled": cases / "noise_summary_garbled.txt", "no_devices": no_devices,
            "no_total": _cut(cases, tmp_path / "no_total.txt",
                             lambda line: line.startswith("onoise_total =")),
            "lost_device": _cut(cases, tmp_path / "lost_device.txt", lambda line: "rleakshot" in line),
            "lost_total": _cut(cases, tmp_path / "lost_total.txt", lambda line: line.startswith(
                "onoise_total.m.xdut.xcsa.xm4.msky130_fd_pr__nfet_01v8 ="))}[summary]
    # without the leakage's lines its group would match nothing, so it is left out
    groups = GROUPS[:-1] if summary == "lost_device" else GROUPS
    arguments = share_args(cases, "schematic", groups)
    arguments[1] = path
    run = cli(enc.main, "--noise", rc_noise, "--pulse", pulse_1fc, "--start", START,
              "--charge", 1e-15, *arguments)
    run.assert_failed()
    assert message in run.err


def test_module_runs(run_module, rc_noise, pulse_1fc, bad_inputs):
    done = run_module("slota.enc", "--noise", rc_noise, "--pulse", pulse_1fc, "--start", START,
                      "--charge", 1e-15)
    assert done.code == 0, done.err
    assert set(done.figures) == {"enc_e"}
    run_module("slota.enc", "--noise", bad_inputs["empty"], "--pulse", pulse_1fc, "--start",
               START, "--charge", 1e-15).assert_failed()
