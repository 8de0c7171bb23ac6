"""The bench runner's deck, its core netlist and the post line it takes from signoff."""

import argparse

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
