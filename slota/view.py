"""Which view of a cell a measurement ran on: the extracted netlist or the schematic."""

from __future__ import annotations

import os
import re
from pathlib import Path

from slota.waveform import InputError, Report

ENV = "SIGNOFF_NETLIST"
REPO_ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = "extracted"
SCHEMATIC = "schematic"


def _logical_lines(text: str) -> list[str]:
    """Netlist lines with comments dropped, '+' continuations joined, whitespace and case folded."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r";|\s\$\s|\s\$$", line, maxsplit=1)[0].strip()
        if not line:
            continue
        line = " ".join(line.lower().split())
        if line.startswith("+"):
            if out:
                out[-1] = (out[-1] + " " + line[1:].strip()).strip()
            else:
                out.append(line[1:].strip())
            continue
        out.append(line)
    return out


def subckt_blocks(text: str, cell: str) -> list[list[str]]:
    """Every ``.subckt CELL`` ... ``.ends`` block in ``text`` as normalized logical lines."""
    lines = _logical_lines(text)
    blocks: list[list[str]] = []
    i = 0
    name = cell.lower()
    while i < len(lines):
        words = lines[i].split()
        if len(words) >= 2 and words[0] == ".subckt" and words[1] == name:
            depth = 0
            block: list[str] = []
            for j in range(i, len(lines)):
                head = lines[j].split()[0]
                block.append(lines[j])
                if head == ".subckt":
                    depth += 1
                elif head == ".ends":
                    depth -= 1
                    if depth == 0:
                        block[-1] = ".ends"  # ".ends csa_core" and ".ends" close alike
                        break
            else:
                raise InputError(f".subckt {cell} has no closing .ends")
            blocks.append(block)
            i = j + 1
            continue
        i += 1
    return blocks


def _read(path: Path, what: str) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        reason = getattr(exc, "strerror", None) or type(exc).__name__
        raise InputError(f"{what} {path}: cannot read ({reason})") from None


def netlist_view(netlist: Path, cell: str = "csa_core", label: str = "netlist") -> str:
    """``"extracted"`` or ``"schematic"`` for the one ``.subckt CELL`` in a netlist file.

    Extracted when its text differs from ``cells/CELL.spice`` in the repository
    (compared without comments, case, spacing or line breaks, so a reformatted
    copy of the schematic is still the schematic).  Fails when the file is
    unreadable or has no (or more than one) ``.subckt CELL``.
    """
    found = subckt_blocks(_read(netlist, label), cell)
    if not found:
        raise InputError(f"{label} {netlist}: holds no .subckt {cell}")
    if len(found) > 1:
        raise InputError(f"{label} {netlist}: holds {len(found)} definitions of .subckt {cell}")
    schematic_path = REPO_ROOT / "cells" / f"{cell}.spice"
    reference = subckt_blocks(_read(schematic_path, "schematic"), cell)
    if len(reference) != 1:
        raise InputError(f"schematic {schematic_path}: holds {len(reference)} definitions "
                         f"of .subckt {cell}, need exactly one")
    return SCHEMATIC if found[0] == reference[0] else EXTRACTED


def core_view(cell: str = "csa_core") -> str:
    """The view of ``cell`` in the sign-off netlist named by SIGNOFF_NETLIST.

    Schematic when SIGNOFF_NETLIST is unset; fails when it is set but empty.
    """
    if ENV not in os.environ:
        return SCHEMATIC
    value = os.environ[ENV]
    if not value.strip():
        raise InputError(f"{ENV} is set but empty; unset it for a schematic run")
    return netlist_view(Path(value), cell, ENV)


def view_name(name: str, view: str) -> str:
    """``tpeak_ns`` -> ``tpeak_schematic_ns`` unless the view is extracted."""
    if view == EXTRACTED:
        return name
    stem, sep, unit = name.rpartition("_")
    if not sep:
        raise ValueError(f"figure name {name!r} has no unit suffix")
    return f"{stem}_{view}_{unit}"


def bound_figure(report: Report, name: str, value: float, cell: str | None) -> None:
    """Print an extraction-bound figure, renamed and remarked unless it is extracted.

    ``cell`` is the value of ``--extracted``; None means the caller did not ask
    for the binding view and the plain name is printed.
    """
    if cell is None:
        report.figure(name, value)
        return
    view = core_view(cell)
    shown = view_name(name, view)
    report.figure(shown, value)
    if view != EXTRACTED:
        report.remark(f"{name} row needs the extracted {cell}: this run used the {view} "
                      f"view, so the figure is printed as {shown}")
