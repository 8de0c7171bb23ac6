"""Sign-off corners and the kit header for runs made outside sign-off."""

from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from slota.waveform import InputError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "slota.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"

    def describe(self) -> str:
        return (f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C, "
                f"res {self.res}, cap {self.cap})")


def load(path: Path = LIMITS) -> dict[str, Corner]:
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read the corners of {path}: {error}") from None
    corners = {}
    for entry in config.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                            float(entry["temp"]), entry.get("res", "typical"),
                                            entry.get("cap", "typical"))
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(f"{path}: corner entry {entry!r} is incomplete: {error}") from None
    if not corners:
        raise InputError(f"{path} lists no corners")
    return corners


def pick(name: str, vdd: float | None = None, temp: float | None = None) -> Corner:
    """A sign-off corner by name, or a bare process at typical passives; vdd and temp override."""
    corners = load()
    if name in corners:
        corner = corners[name]
    elif name in PROCESSES:
        corner = Corner(name, name, 1.8, 27.0)
    else:
        raise InputError(f"unknown corner {name!r}: use one of {', '.join(corners)} or a process "
                         f"({', '.join(PROCESSES)})")
    if vdd is not None:
        corner = replace(corner, vdd=vdd)
    if temp is not None:
        corner = replace(corner, temp=temp)
    if (vdd is not None or temp is not None) and corner.name in corners \
            and (corner.vdd, corner.temp) != (corners[name].vdd, corners[name].temp):
        corner = replace(corner, name=f"{name}_{corner.vdd:g}V_{corner.temp:g}C")
    return corner


def header(corner: Corner) -> str:
    """The kit's models for the corner, in the order that sign-off writes them."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    combined = Path(root, "sky130A/libs.tech/combined")
    if corner.process not in PROCESSES or corner.res not in LEVELS or corner.cap not in LEVELS:
        raise InputError(f"corner {corner.describe()} is not one the kit has")
    res, res_file = LEVELS[corner.res]
    cap, cap_file = LEVELS[corner.cap]
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/res_{res_file}__cap_{cap_file}.spice",
        f"rescap/res_{res_file}__cap_{cap_file}__lin.spice",
    ]
    lines = [f"* {corner.describe()}"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1))]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise InputError(f"the kit has no {path}")
        lines.append(f".include {path}")
    lines += [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
