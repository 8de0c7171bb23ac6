"""The bench runner's deck, its core netlist and the post line it takes from signoff."""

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
    assert len(includes) == 6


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
