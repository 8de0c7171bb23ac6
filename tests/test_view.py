"""Extracted or schematic view of csa_core, and how the bound figures are named."""

import shutil

import numpy as np
import pytest

from slota import enc, loop, pulse, view
from slota.view import core_view, view_name
from slota.waveform import InputError


@pytest.fixture
def repo(tmp_path, cases, monkeypatch):
    """A stand-in repository root whose cells/csa_core.spice is the test schematic."""
    root = tmp_path / "repo"
    (root / "cells").mkdir(parents=True)
    shutil.copy(cases / "csa_core_schematic.spice", root / "cells" / "csa_core.spice")
    monkeypatch.setattr(view, "REPO_ROOT", root)
    return root


def test_repo_root_is_found_from_the_module(cases):
    assert view.REPO_ROOT == cases.parents[1]


def test_unset_is_schematic(repo):
    assert core_view() == "schematic"


def test_verbatim_schematic_is_schematic(repo, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(repo / "cells" / "csa_core.spice"))
    assert core_view("csa_core") == "schematic"


def test_schematic_text_inside_a_bigger_netlist_is_schematic(repo, cases, tmp_path, monkeypatch):
    netlist = tmp_path / "top.spice"
    netlist.write_text("* top\n.subckt shaper a b\nR1 a b 1k\n.ends\n"
                       + (cases / "csa_core_schematic.spice").read_text() + ".end\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert core_view() == "schematic"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "csa_core_reformatted.spice"))
    assert core_view() == "schematic"


def test_extracted_text_is_extracted(repo, cases, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "csa_core_extracted.spice"))
    assert core_view() == "extracted"


@pytest.mark.parametrize("target, message", [
    ("missing", "cannot read"), ("empty_var", "empty"), ("no_cell", "holds no .subckt csa_core"),
    ("twice", "2 definitions"), ("directory", "cannot read"),
])
def test_set_but_unusable_fails(repo, cases, tmp_path, monkeypatch, target, message):
    twice = tmp_path / "twice.spice"
    twice.write_text((cases / "csa_core_extracted.spice").read_text() * 2)
    value = {"missing": str(tmp_path / "nope.spice"), "empty_var": "",
             "no_cell": str(cases / "no_csa_core.spice"), "twice": str(twice),
             "directory": str(tmp_path)}[target]
    monkeypatch.setenv("SIGNOFF_NETLIST", value)
    with pytest.raises(InputError, match=message):
        core_view()


def test_missing_schematic_fails_when_comparing(tmp_path, cases, monkeypatch):
    monkeypatch.setattr(view, "REPO_ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "csa_core_extracted.spice"))
    with pytest.raises(InputError, match="schematic"):
        core_view()


def test_view_names():
    assert view_name("tpeak_ns", "schematic") == "tpeak_schematic_ns"
    assert view_name("enc_e", "schematic") == "enc_schematic_e"
    assert view_name("pm_deg", "schematic") == "pm_schematic_deg"
    assert view_name("pm_deg", "extracted") == "pm_deg"


@pytest.fixture
def inputs(tmp_path, write_table, crrc_pulse):
    """Small valid inputs for the three scripts with an extraction-bound figure."""
    t = np.arange(0.0, 3e-6, 2e-9)
    pulse_file = write_table(tmp_path / "pulse.txt", ["time", "v(out)"], t,
                             0.9 - crrc_pulse(t, 0.5e-6, 250e-9, 5e-3))
    f = np.logspace(0, 9, 181)
    noise_file = write_table(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], f,
                             np.full_like(f, 1e-8))
    tr = 1e3 / (1 + 1j * f / 1e3)
    loop_file = write_table(tmp_path / "loop.txt", ["frequency", "t", "t"], f, tr.real, tr.imag)
    return {
        "tpeak_ns": (pulse.main, [pulse_file, "--start", 0.5e-6, "--charge", 1e-15]),
        "enc_e": (enc.main, ["--noise", noise_file, "--pulse", pulse_file,
                             "--start", 0.5e-6, "--charge", 1e-15]),
        "pm_deg": (loop.main, [loop_file]),
    }


@pytest.mark.parametrize("name", ["tpeak_ns", "enc_e", "pm_deg"])
def test_scripts_name_the_view(repo, cases, cli, inputs, monkeypatch, name):
    main, args = inputs[name]
    renamed = view_name(name, "schematic")

    plain = cli(main, *args)
    assert plain.code == 0 and name in plain.figures and renamed not in plain.figures

    schematic = cli(main, *args, "--extracted", "csa_core")
    assert schematic.code == 0
    assert renamed in schematic.figures and name not in schematic.figures
    assert schematic.figures[renamed] == plain.figures[name]
    assert "needs the extracted csa_core" in schematic.out

    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "csa_core_extracted.spice"))
    extracted = cli(main, *args, "--extracted", "csa_core")
    assert extracted.code == 0
    assert name in extracted.figures and renamed not in extracted.figures
    assert "needs the extracted" not in extracted.out

    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "no_csa_core.spice"))
    cli(main, *args, "--extracted", "csa_core").assert_failed()
    # Without --extracted the environment is not consulted.
    assert cli(main, *args).code == 0


def test_cli_subprocess_reads_the_environment(run_module, inputs, cases):
    _, args = inputs["tpeak_ns"]
    done = run_module("slota.pulse", *args, "--extracted", "csa_core",
                      env={"SIGNOFF_NETLIST": str(cases / "no_csa_core.spice")})
    done.assert_failed()
