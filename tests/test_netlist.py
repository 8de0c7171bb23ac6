"""Devices of csa_core picked by connection, in schematic and extracted netlists."""

import pytest

from slota import netlist
from slota.netlist import read_cell, select
from slota.waveform import InputError

# schematic name: the extracted stand-in's names for the same device
EXTRACTED = {"xm1": ["x3", "x11"], "xm4": ["x7"], "xr4a": ["x0"], "xr4b": ["x5"], "xr4c": ["x9"],
             "xm6": ["x12"], "xmf1": ["x13"], "xmf2": ["x6"], "xmpz1": ["x4"], "xmpz2": ["x10"],
             "xmsf": ["x8"], "xmsfs": ["x1"]}
PICKS = {
    "gate:IN": ["xm1"],
    "gate:VGF": ["xmf1", "xmf2"],
    "gate:VGP": ["xmpz1", "xmpz2"],
    "gate:VBN4": ["xm4"],
    "current_source:VBN4": ["xm4", "xr4a", "xr4b", "xr4c"],
    "current_source:VBP6": ["xm6"],
    "channel:FOL": ["xmsf", "xmsfs"],
}


@pytest.mark.parametrize("view", ["schematic", "extracted"])
@pytest.mark.parametrize("selector", sorted(PICKS))
def test_picks_in_both_views(cases, view, selector):
    cell = read_cell(cases / f"core_select_{view}.spice", "csa_core")
    expected = PICKS[selector]
    if view == "extracted":
        expected = [name for device in expected for name in EXTRACTED[device]]
    assert select(cell, selector) == sorted(expected)


def test_net_names_ignore_case(cases):
    cell = read_cell(cases / "core_select_schematic.spice", "csa_core")
    assert select(cell, "gate:in") == select(cell, "gate:IN") == ["xm1"]


def test_cell_is_read_whole(cases):
    cell = read_cell(cases / "core_select_extracted.spice", "csa_core")
    assert cell.ports == ("in", "core", "fol", "x", "vgf", "vgp", "vbn3", "vbn4", "vbp5", "vbp6",
                          "vbns", "vdd", "vss")
    kinds = {device.name: device.kind for device in cell.devices}
    assert len(kinds) == 17  # the MIM is a device of its own kind, parasitic capacitors are not
    assert kinds["x16"] == netlist.OTHER and kinds["x15"] == netlist.RESISTOR
    # the continuation line of x3 holds only parameters
    x3 = next(device for device in cell.devices if device.name == "x3")
    assert x3.nodes == ("a", "in", "vdd", "vdd")


def test_walk_stops_at_the_rail(tmp_path):
    # a resistor from VSS to another node must not join M4's degeneration
    path = tmp_path / "core.spice"
    path.write_text(".subckt csa_core IN VBN4 VSS\n"
                    "xm4 a VBN4 s4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                    "xr1 s4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1\n"
                    "xr2 VSS other VSS sky130_fd_pr__res_high_po w=0.35 l=1\n"
                    "xr3 IN s4 VSS sky130_fd_pr__res_high_po w=0.35 l=1\n"
                    "xr4 IN far VSS sky130_fd_pr__res_high_po w=0.35 l=1\n"
                    ".ends\n")
    cell = read_cell(path, "csa_core")
    assert select(cell, "current_source:VBN4") == ["xm4", "xr1", "xr3"]


@pytest.mark.parametrize("selector", ["gate", "gate:", "drain:IN", "gate:IN VGF", "IN"])
def test_bad_selectors_fail(cases, selector):
    cell = read_cell(cases / "core_select_schematic.spice", "csa_core")
    with pytest.raises(InputError, match="expected one of"):
        select(cell, selector)


def test_absent_net_picks_nothing(cases):
    cell = read_cell(cases / "core_select_schematic.spice", "csa_core")
    assert select(cell, "gate:NOPE") == []


@pytest.mark.parametrize("text, message", [
    ("* no cell\n.subckt other a b\nR1 a b 1k\n.ends\n", "0 definitions"),
    (".subckt csa_core a b\nxm1 a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "2 terminals"),
    (".subckt csa_core a b\nxm1 w=1 l=1\n.ends\n", "cannot read"),
    (".subckt csa_core a b\nR1 a\n.ends\n", "cannot read"),
    (".subckt csa_core a b\nR1 a b 1k\n", "no closing .ends"),
])
def test_bad_netlists_fail(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        read_cell(path, "csa_core")


def test_two_definitions_fail(tmp_path, cases):
    path = tmp_path / "twice.spice"
    path.write_text((cases / "core_select_schematic.spice").read_text() * 2)
    with pytest.raises(InputError, match="2 definitions"):
        read_cell(path, "csa_core")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        read_cell(tmp_path / "none.spice", "csa_core")


def test_simulated_netlist(monkeypatch, cases):
    assert netlist.simulated_netlist("csa_core") == cases.parents[1] / "cells" / "csa_core.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "core_select_extracted.spice"))
    assert netlist.simulated_netlist("csa_core") == cases / "core_select_extracted.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", " ")
    with pytest.raises(InputError, match="empty"):
        netlist.simulated_netlist("csa_core")
