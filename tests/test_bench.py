"""The bench runner's deck, its core netlist and the post line it takes from signoff."""

import argparse
import os
import shlex
import shutil
import subprocess

import pytest

from slota import bench


def test_channel_takes_the_core_given(tmp_path, cases):
    core = cases / "csa_core_extracted.spice"
    channel = bench.write_channel(tmp_path, core)
    includes = [line.split()[1] for line in channel.read_text().splitlines()
                if line.startswith(".include")]
    assert str(core.resolve()) in includes
    assert str((bench.CELLS / "csa_core.spice").resolve()) not in includes
    assert str((bench.CELLS / "shaper_amp.spice").resolve()) in includes
    assert len(includes) == 8


def test_deck_includes_the_written_channel(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    library = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")
    channel = tmp_path / "run" / "slota.spice"
    deck = bench.build_deck("pulse_fast", "ss", 1.62, -20.0, {"q": "1e-14"}, channel)
    lines = deck.splitlines()
    assert lines[1:4] == [f".lib {library} ss", ".temp -20.0", ".param vdd=1.62"]
    assert f".include {channel}" in lines
    assert f".include {(bench.BENCHES / 'fixture.spice').resolve()}" in lines
    assert lines[-2:] == [".param q=1e-14", ".end"]


@pytest.mark.parametrize("name, module", [("pulse_slow", "slota.pulse"),
                                          ("noise_fast", "slota.enc")])
def test_post_line_comes_from_the_configuration(tmp_path, name, module):
    command = bench.post_command(name, tmp_path)
    assert command[0] == module
    assert not any("$SIGNOFF_DIR" in word for word in command)
    assert any(word.startswith(str(tmp_path)) for word in command)
    if module == "slota.enc":
        assert "--group" in command and "m4=current_source:VBN4" in command


def test_unknown_bench_has_no_post_line(tmp_path):
    with pytest.raises(bench.BenchError, match="no single post line"):
        bench.post_command("no_such_bench", tmp_path)


@pytest.mark.parametrize("core, message", [("no_csa_core.spice", "holds no .subckt csa_core"),
                                           ("none.spice", "cannot read")])
def test_core_without_csa_core_fails_before_simulating(cases, capsys, core, message):
    assert bench.main(["tran", "--core", str(cases / core)]) == 2
    assert message in capsys.readouterr().err


def test_view_is_read_from_the_netlist(cases):
    from slota import view
    assert view.netlist_view(bench.CELLS / "csa_core.spice") == "schematic"
    assert view.netlist_view(cases / "csa_core_extracted.spice") == "extracted"


@pytest.fixture
def simulated(monkeypatch, tmp_path):
    """Stands in for ngspice and the post line; returns each (vdd, temp) that would have run."""
    calls = []

    def run(bench_name, folder, corner, vdd, temp, params, core):
        calls.append((vdd, temp))
        return tmp_path

    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(bench, "measure", lambda *args: 0)
    return calls


@pytest.mark.parametrize("vdd, temp, message", [
    ("3.3", "27", "VDD 3.3 V is outside 1.62 to 1.98 V"),
    ("1.61", "27", "VDD 1.61 V is outside 1.62 to 1.98 V"),
    ("1.99", "27", "VDD 1.99 V is outside 1.62 to 1.98 V"),
    ("1.8", "-21", "temperature -21 C is outside -20 to 85 C"),
    ("1.8", "125", "temperature 125 C is outside -20 to 85 C"),
])
@pytest.mark.parametrize("what", ["tran", "noise"])
def test_outside_the_range_is_refused(simulated, capsys, what, vdd, temp, message):
    assert bench.main([what, "--vdd", vdd, "--temp", temp]) == 2
    err = capsys.readouterr().err
    assert message in err and "--outside-range" in err
    assert simulated == []


def test_both_limits_are_named_together(simulated, capsys):
    assert bench.main(["noise", "--vdd", "3.3", "--temp", "-40"]) == 2
    err = capsys.readouterr().err
    assert "1.62 to 1.98 V" in err and "-20 to 85 C" in err
    assert simulated == []


@pytest.mark.parametrize("vdd, temp", [("3.3", "27"), ("1.8", "-40"), ("1.5", "125")])
def test_override_runs_outside_the_range(simulated, capsys, vdd, temp):
    assert bench.main(["tran", "--vdd", vdd, "--temp", temp, "--outside-range"]) == 0
    assert "bench error" not in capsys.readouterr().err
    assert simulated == [(float(vdd), float(temp))]


@pytest.mark.parametrize("vdd, temp", [("1.62", "27"), ("1.98", "27"), ("1.8", "-20"), ("1.8", "85"),
                                       ("1.62", "-20"), ("1.98", "85")])
def test_ends_of_the_range_are_accepted(simulated, capsys, vdd, temp):
    assert bench.main(["tran", "--vdd", vdd, "--temp", temp]) == 0
    assert "bench error" not in capsys.readouterr().err
    assert simulated == [(float(vdd), float(temp))]


@pytest.mark.parametrize("text", ["-20f", "0f", "lots", "20x", "1.2.3f", ""])
def test_charge_must_be_positive(text):
    with pytest.raises(argparse.ArgumentTypeError, match="positive charge such as 20f; the channel "
                                                         "collects electrons, and their charge is "
                                                         "given as a positive number"):
        bench.charge(text)


@pytest.mark.parametrize("text, value", [("20f", 20e-15), ("1.5p", 1.5e-12), ("2e1fc", 20e-15)])
def test_charge_takes_a_unit(text, value):
    assert bench.charge(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["-20f", "garbled"])
def test_negative_or_garbled_charge_stops_the_bench(simulated, capsys, text):
    with pytest.raises(SystemExit) as stopped:
        bench.main(["tran", f"--q={text}"])
    assert stopped.value.code == 2
    err = capsys.readouterr().err
    assert f"{text!r} is not a positive charge" in err
    assert "electrons" in err and "expected one argument" not in err
    assert simulated == []


@pytest.mark.parametrize("what", ["tran", "noise"])
def test_missing_extraction_asks_for_make_pex(simulated, capsys, monkeypatch, tmp_path, what):
    missing = tmp_path / "build" / "extracted" / "csa_core.spice"
    monkeypatch.setattr(bench, "EXTRACTED_CORE", missing)
    assert bench.main([what, "--extracted"]) == 2
    err = capsys.readouterr().err
    assert "make pex" in err and "csa_core.spice" in err
    assert simulated == []


def stop(capsys, argv):
    """Exit status and standard error of a run that should end before simulating."""
    try:
        code = bench.main(argv)
    except SystemExit as stopped:
        code = stopped.code
    return code, capsys.readouterr().err


@pytest.mark.parametrize("option, text, message", [
    ("--blh", "2", "BLH is 0 (held off) or 1 (on)"),
    ("--blh", "yes", "BLH is 0 (held off) or 1 (on)"),
    ("--blh", "", "BLH is 0 (held off) or 1 (on)"),
    ("--leak", "-1n", "specified from 0 to 10 nA"),
    ("--leak", "abc", "specified from 0 to 10 nA"),
    ("--leak", "1e999", "specified from 0 to 10 nA"),
    ("--cdet", "0", "stable from 0.5 to 2 pF"),
    ("--cdet", "-1p", "stable from 0.5 to 2 pF"),
    ("--cdet", "1 pF wide", "stable from 0.5 to 2 pF"),
])
@pytest.mark.parametrize("what", ["tran", "noise"])
@pytest.mark.parametrize("override", [[], ["--outside-range"]])
def test_garbled_mode_is_refused_even_outside_the_range(simulated, capsys, what, override, option,
                                                        text, message):
    code, err = stop(capsys, [what, f"{option}={text}", *override])
    assert code == 2
    assert f"{text!r} is not" in err and message in err
    assert simulated == []


@pytest.mark.parametrize("text", ["0.5", "-0.2", "x", "0", "0.41", "500m"])
@pytest.mark.parametrize("override", [[], ["--outside-range"]])
def test_cal_step_outside_its_reach_is_refused(simulated, capsys, override, text):
    code, err = stop(capsys, ["tran", f"--cal={text}", *override])
    assert code == 2
    assert f"{text!r} is not a CAL step" in err and "above 0 and up to 0.4 V" in err
    assert simulated == []


@pytest.mark.parametrize("option, text, message", [
    ("--leak", "20n", "leakage 20 nA is outside 0 to 10 nA"),
    ("--leak", "10.1n", "leakage 10.1 nA is outside 0 to 10 nA"),
    ("--leak", "1u", "leakage 1000 nA is outside 0 to 10 nA"),
    ("--cdet", "5p", "detector 5 pF is outside 0.5 to 2 pF"),
    ("--cdet", "0.4p", "detector 0.4 pF is outside 0.5 to 2 pF"),
    ("--cdet", "2100f", "detector 2.1 pF is outside 0.5 to 2 pF"),
])
@pytest.mark.parametrize("what", ["tran", "noise"])
def test_detector_outside_the_range_is_refused(simulated, capsys, what, option, text, message):
    code, err = stop(capsys, [what, f"{option}={text}"])
    assert code == 2
    assert message in err and "--outside-range" in err
    assert simulated == []


@pytest.mark.parametrize("option, text", [("--leak", "20n"), ("--cdet", "5p"), ("--cdet", "0.1p")])
def test_override_runs_a_detector_outside_the_range(simulated, capsys, option, text):
    assert bench.main(["tran", f"{option}={text}", "--outside-range"]) == 0
    assert "bench error" not in capsys.readouterr().err
    assert len(simulated) == 1


@pytest.mark.parametrize("argv", [["--leak=0"], ["--leak=10n"], ["--leak=0n"], ["--cdet=0.5p"],
                                  ["--cdet=2p"], ["--cdet=500f"], ["--blh=0"], ["--blh=1"],
                                  ["--cal=0.4"], ["--cal=1m"], ["--cal=200mv"]])
def test_ends_of_the_mode_ranges_are_accepted(simulated, capsys, argv):
    assert bench.main(["tran", *argv]) == 0
    assert "bench error" not in capsys.readouterr().err
    assert len(simulated) == 1


def test_cal_and_charge_together_are_refused(simulated, capsys):
    code, err = stop(capsys, ["tran", "--cal=0.2", "--q=20f"])
    assert code == 2
    assert "either a CAL step or a charge Q, not both" in err
    assert simulated == []


def test_noise_takes_no_cal_step(simulated, capsys):
    code, err = stop(capsys, ["noise", "--cal=0.2"])
    assert code == 2
    assert "noise bench has no CAL step" in err
    assert simulated == []


@pytest.fixture
def built(monkeypatch, tmp_path):
    """Runs the bench up to ngspice; returns the deck's text, the overrides and the first line."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    library = tmp_path / "kit/sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")
    decks, overrides = [], []
    monkeypatch.setattr(bench, "ngspice", lambda deck, expect=(): decks.append(deck))
    monkeypatch.setattr(bench, "measure", lambda name, folder, core, given: overrides.append(given) or 0)

    def call(capsys, *argv):
        assert bench.main([*argv, "--folder", str(tmp_path / "run")]) == 0
        assert len(decks) == 1 and len(overrides) == 1
        return decks[0].read_text(), overrides[0], capsys.readouterr().out.splitlines()[0]
    return call


def tail(deck: str) -> dict[str, str]:
    """The parameters of the deck's last .param line, which ngspice takes over the deck's own."""
    lines = deck.splitlines()
    assert lines[-1] == ".end" and lines[-2].startswith(".param ")
    return dict(word.split("=", 1) for word in lines[-2].split()[1:])


def test_default_modes_reach_the_deck(built, capsys):
    deck, overrides, first = built(capsys, "tran")
    assert tail(deck) == {"range_slow": "0", "blh_on": "1", "leak": "1e-09", "cdet": "1e-12",
                          "q": "2e-14"}
    assert overrides == {"--charge": "2e-14"}
    assert "BLH 1, 1 nA leakage, 1 pF detector, 20 fC" in first


@pytest.mark.parametrize("argv, expected, shown", [
    (["--blh=0"], {"blh_on": "0"}, "BLH 0,"),
    (["--leak=0"], {"leak": "0"}, " 0 nA leakage"),
    (["--leak=3n", "--range", "slow"], {"leak": "3e-09", "range_slow": "1"}, " 3 nA leakage"),
    (["--cdet=2p"], {"cdet": "2e-12"}, " 2 pF detector"),
    (["--cdet=500f"], {"cdet": "5e-13"}, " 0.5 pF detector"),
    (["--q=5f"], {"q": "5e-15"}, " 5 fC"),
    (["--leak=20n", "--outside-range"], {"leak": "2e-08"}, " 20 nA leakage"),
])
def test_modes_reach_the_deck(built, capsys, argv, expected, shown):
    deck, _, first = built(capsys, "tran", *argv)
    params = tail(deck)
    assert {name: params[name] for name in expected} == expected
    assert shown in first


def test_cal_step_reaches_the_deck_and_the_measurement(built, capsys):
    deck, overrides, first = built(capsys, "tran", "--cal=0.2")
    params = tail(deck)
    assert {name: params[name] for name in ("q", "cal_on", "cal_high", "cal_low", "cal_start")} == {
        "q": "0", "cal_on": "1", "cal_high": "0.2", "cal_low": "0", "cal_start": "{tstart}"}
    assert ".param range_slow=0 q=20f tstart=2u" in deck.splitlines()
    assert overrides == {"--charge": "2e-14"}
    assert "0.2 V CAL step (20 fC nominal)," in first and " fC, " not in first


def test_noise_deck_keeps_its_own_charge(built, capsys):
    deck, overrides, first = built(capsys, "noise", "--leak=0", "--blh=0")
    params = tail(deck)
    assert "q" not in params and "cal_on" not in params
    assert params["leak"] == "0" and params["blh_on"] == "0"
    assert overrides == {}
    assert "BLH 0, 0 nA leakage, 1 pF detector," in first


def make_line(*variables):
    """The slota.bench command that make would run for the given variables."""
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    environ = {name: value for name, value in os.environ.items()
               if name not in ("Q", "CAL", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    done = subprocess.run(["make", "-n", "--no-print-directory", *variables], cwd=bench.ROOT, env=environ,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if "-m slota.bench" in line]
    assert len(lines) == 1, done.stdout
    return shlex.split(lines[0])


@pytest.mark.parametrize("variables, present, absent", [
    (["tran"], ["--q=20f", "--blh=1", "--leak=1n", "--cdet=1p"], ["--cal"]),
    (["tran", "CAL=0.2"], ["--cal=0.2"], ["--q"]),
    (["tran", "CAL=0.2", "Q=20f"], ["--cal=0.2", "--q=20f"], []),
    (["noise", "CAL=0.2"], ["--cal=0.2"], ["--q"]),
    (["noise", "BLH=0", "LEAK=0", "CDET=2p"], ["--blh=0", "--leak=0", "--cdet=2p"], ["--q", "--cal"]),
    (["tran", "LEAK=20n", "ALLOW_OUTSIDE=1"], ["--leak=20n", "--outside-range"], []),
])
def test_make_hands_the_modes_to_the_bench(variables, present, absent):
    words = make_line(*variables)
    for word in present:
        assert word in words
    for option in absent:
        assert not any(word.startswith(option) for word in words)
