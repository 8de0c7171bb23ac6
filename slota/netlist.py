"""Devices of one cell picked by how they are connected, so that extracted names do not matter."""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from slota.view import ENV, REPO_ROOT, _read, subckt_blocks
from slota.waveform import InputError

MOSFET = "mosfet"
RESISTOR = "resistor"
OTHER = "other"
KINDS = ("gate", "channel", "current_source")


@dataclass(frozen=True)
class Device:
    name: str                 # instance name in the cell, lower case (xm4, x17)
    kind: str
    nodes: tuple[str, ...]    # MOSFET: drain, gate, source, bulk; resistor: its two ends
    model: str


@dataclass(frozen=True)
class Cell:
    name: str
    path: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]


def _positional(words: list[str]) -> list[str]:
    """Nodes and model of an instance line, before its first parameter."""
    for i, word in enumerate(words):
        if "=" in word:
            return words[:i - 1] if word.startswith("=") else words[:i]
    return words


def _device(line: str, path: str) -> Device | None:
    """A MOSFET or resistor from an instance line; None for the other elements."""
    words = line.split()
    name, rest = words[0], _positional(words[1:])
    letter = name[0]
    if letter not in "xmr":
        return None
    if len(rest) < {"x": 2, "m": 5, "r": 2}[letter]:
        raise InputError(f"{path}: cannot read the instance line {line!r}")
    if letter == "m":
        return Device(name, MOSFET, tuple(rest[:4]), rest[4])
    if letter == "r":
        return Device(name, RESISTOR, tuple(rest[:2]), rest[2] if len(rest) > 2 else "")
    nodes, model = tuple(rest[:-1]), rest[-1]
    if re.search(r"[np]fet", model):
        if len(nodes) != 4:
            raise InputError(f"{path}: MOSFET {name} has {len(nodes)} terminals, expected 4")
        return Device(name, MOSFET, nodes, model)
    if re.search(r"(^|_)res_", model):
        return Device(name, RESISTOR, nodes[:2], model)
    return Device(name, OTHER, nodes, model)


def read_cell(path: str | Path, cell: str) -> Cell:
    """The one ``.subckt CELL`` of a netlist, with its MOSFETs and resistors."""
    blocks = subckt_blocks(_read(Path(path), "netlist"), cell)
    if len(blocks) != 1:
        raise InputError(f"{path}: holds {len(blocks)} definitions of .subckt {cell}, "
                         "need exactly one")
    block = blocks[0]
    header = block[0].split()[2:]
    if "params:" in header:
        header = header[:header.index("params:")]
    ports = tuple(_positional(header))
    devices = []
    for line in block[1:-1]:
        if line.startswith("."):
            continue
        device = _device(line, str(path))
        if device is not None:
            devices.append(device)
    return Cell(cell, str(path), ports, tuple(devices))


def simulated_netlist(cell: str) -> Path:
    """The netlist that was simulated: $SIGNOFF_NETLIST when it is set, else cells/CELL.spice."""
    value = os.environ.get(ENV)
    if value is None:
        return REPO_ROOT / "cells" / f"{cell}.spice"
    if not value.strip():
        raise InputError(f"{ENV} is set but empty; unset it for a schematic run")
    return Path(value)


def _source_resistors(cell: Cell, mosfet: Device) -> set[str]:
    """Resistors between a MOSFET's channel and its bulk rail, such as source degeneration.

    The walk starts from both ends of the channel, because extraction does not keep drain
    and source apart, and never passes through the bulk net or a port of the cell.
    """
    drain, _, source, bulk = mosfet.nodes
    stop = {bulk, *cell.ports}
    resistors = [device for device in cell.devices if device.kind == RESISTOR]
    found: set[str] = set()
    frontier = [net for net in (drain, source) if net not in stop]
    seen = set(frontier)
    while frontier:
        net = frontier.pop()
        for resistor in resistors:
            if net not in resistor.nodes:
                continue
            found.add(resistor.name)
            for other in resistor.nodes:
                if other not in seen and other not in stop:
                    seen.add(other)
                    frontier.append(other)
    return found


def parse_selector(selector: str) -> tuple[str, str]:
    kind, sep, net = selector.partition(":")
    if not sep or kind not in KINDS or not net or any(c.isspace() for c in net):
        raise InputError(f"selector {selector!r}: expected one of "
                         f"{', '.join(k + ':NET' for k in KINDS)}")
    return kind, net.lower()


def select(cell: Cell, selector: str) -> list[str]:
    """Instance names that ``KIND:NET`` picks in the cell, sorted.

    gate:NET            MOSFETs whose gate is NET
    channel:NET         MOSFETs with drain or source on NET
    current_source:NET  MOSFETs gated by NET, with the resistors from their channel to their bulk
    """
    kind, net = parse_selector(selector)
    mosfets = [device for device in cell.devices if device.kind == MOSFET]
    if kind == "channel":
        picked = {device.name for device in mosfets if net in (device.nodes[0], device.nodes[2])}
    else:
        gated = [device for device in mosfets if device.nodes[1] == net]
        picked = {device.name for device in gated}
        if kind == "current_source":
            for device in gated:
                picked |= _source_resistors(cell, device)
    return sorted(picked)
