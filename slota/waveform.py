"""Shared readers and command-line plumbing for the SLOTA measurement scripts."""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

import numpy as np

EXIT_INPUT = 2
_FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
_VALUE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*?)\s*$")


class InputError(Exception):
    """A missing, malformed or unusable input; the message is one line."""


def _one_line(text: str) -> str:
    return " ".join(str(text).split())


def read_text(path: str | Path) -> str:
    p = Path(path)
    try:
        return p.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise InputError(f"{path}: is a directory, not a data file") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file") from None
    except OSError as exc:
        raise InputError(f"{path}: cannot read ({exc.strerror})") from None


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def normalize_name(name: str) -> str:
    """Lower-case a vector name and drop a ``v( )`` wrapper: ``V(OUT)`` -> ``out``."""
    low = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", low)
    return match.group(1) if match else low


@dataclass(frozen=True)
class Table:
    """One wrdata file: ``names[0]`` is the scale, ``data[:, 0]`` its values."""

    path: str
    names: tuple[str, ...]
    data: np.ndarray

    @property
    def scale(self) -> np.ndarray:
        return self.data[:, 0]

    @property
    def signal_names(self) -> tuple[str, ...]:
        return self.names[1:]

    def index(self, name: str) -> int:
        """Column index of vector ``name`` (exact, then ``v(x)`` == ``x``), never the scale."""
        exact = [i for i, n in enumerate(self.names) if i > 0 and n.lower() == name.lower()]
        if not exact:
            exact = [
                i for i, n in enumerate(self.names)
                if i > 0 and normalize_name(n) == normalize_name(name)
            ]
        if len(exact) > 1:
            raise InputError(f"{self.path}: column {name!r} is ambiguous "
                             f"(matches {len(exact)} columns)")
        if not exact:
            have = ", ".join(self.names[1:])
            raise InputError(f"{self.path}: no column {name!r} (columns after the scale: {have})")
        return exact[0]

    def column(self, name: str) -> np.ndarray:
        return self.data[:, self.index(name)]

    def pick(self, name: str | None, default: str | None = None) -> tuple[str, np.ndarray]:
        """The named column; without a name, ``default`` if present, else the only vector.

        Fails when no name is given and the choice is not unique.
        """
        if name is not None:
            i = self.index(name)
            return self.names[i], self.data[:, i]
        if default is not None:
            hits = [i for i, n in enumerate(self.names) if i > 0
                    and normalize_name(n) == normalize_name(default)]
            if len(hits) == 1:
                return self.names[hits[0]], self.data[:, hits[0]]
        if len(self.names) == 2:
            return self.names[1], self.data[:, 1]
        raise InputError(
            f"{self.path}: {len(self.names) - 1} vector columns and none chosen; "
            "name one with --column")


def read_table(path: str | Path, min_rows: int = 1) -> Table:
    """Read a wrdata file with a header of vector names; fail on anything malformed."""
    text = read_text(path)
    lines = [(n, ln) for n, ln in enumerate(text.splitlines(), 1) if ln.strip()]
    if not lines:
        raise InputError(f"{path}: empty file")
    head_no, head = lines[0]
    names = tuple(head.split())
    if all(_is_number(tok) for tok in names):
        raise InputError(f"{path}: line {head_no}: expected a header of vector names, "
                         "found numbers")
    if len(names) < 2:
        raise InputError(f"{path}: header names no vector after the scale {names[0]!r}")
    rows = []
    for line_no, line in lines[1:]:
        tokens = line.split()
        if len(tokens) != len(names):
            raise InputError(
                f"{path}: line {line_no}: {len(tokens)} columns where the header has {len(names)}")
        try:
            values = [float(tok) for tok in tokens]
        except ValueError:
            raise InputError(f"{path}: line {line_no}: non-numeric value") from None
        if not all(math.isfinite(v) for v in values):
            raise InputError(f"{path}: line {line_no}: NaN or infinite value")
        rows.append(values)
    if not rows:
        raise InputError(f"{path}: header but no data rows")
    if len(rows) < min_rows:
        raise InputError(f"{path}: {len(rows)} data rows, need at least {min_rows}")
    data = np.asarray(rows, dtype=float)
    steps = np.diff(data[:, 0])
    bad = np.nonzero(steps <= 0)[0]
    if bad.size:
        row = int(bad[0]) + 1
        raise InputError(
            f"{path}: scale {names[0]!r} does not increase at data row {row + 1} "
            f"({float(data[row - 1, 0])!r} then {float(data[row, 0])!r})")
    return Table(str(path), names, data)


def read_values(path: str | Path, keep: Callable[[str], bool] | None = None) -> dict[str, float]:
    """Read ``name = value`` lines (as ngspice's print writes them).

    Lines of any other shape are ignored (an ngspice log carries many), and so
    are names that ``keep`` rejects; a kept ``name = value`` line whose value
    is not a finite number fails, and so does a name given twice with
    different values or a file with no kept line.
    """
    text = read_text(path)
    values: dict[str, float] = {}
    for line_no, line in enumerate(text.splitlines(), 1):
        match = _VALUE_LINE.match(line)
        if not match:
            continue
        name, raw = match.group(1), match.group(2)
        if keep is not None and not keep(name):
            continue
        try:
            value = float(raw)
        except ValueError:
            raise InputError(f"{path}: line {line_no}: value of {name!r} is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{path}: line {line_no}: value of {name!r} is NaN or infinite")
        if name in values and values[name] != value:
            raise InputError(f"{path}: line {line_no}: {name!r} given twice with different values")
        values[name] = value
    if not values:
        raise InputError(f"{path}: no 'name = value' lines")
    return values


def check_trace(time, value, what: str = "trace") -> tuple[np.ndarray, np.ndarray]:
    """Validate a (scale, value) pair for direct callers of the measurement functions."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.shape != v.shape:
        raise InputError(f"{what}: scale and value must be 1-D arrays of one length")
    if t.size < 2:
        raise InputError(f"{what}: needs at least 2 samples, has {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise InputError(f"{what}: NaN or infinite sample")
    if np.any(np.diff(t) <= 0):
        raise InputError(f"{what}: scale does not increase strictly")
    return t, v


@dataclass
class Report:
    """Figures and remarks in print order; printed only after the run succeeded."""

    lines: list[str] = field(default_factory=list)

    def figure(self, name: str, value: float) -> None:
        if not _FIGURE_NAME.match(name):
            raise ValueError(f"bad figure name {name!r}")
        value = float(value)
        if not math.isfinite(value):
            raise InputError(f"{name} is not finite ({value!r}); refusing to print it")
        self.lines.append(f"{name} = {value!r}")

    def remark(self, text: str) -> None:
        # A remark must never parse as a figure: names read from files could hold '='.
        self.lines.append(_one_line(text).replace("=", " is "))

    def write(self, stream) -> None:
        for line in self.lines:
            stream.write(line + "\n")


class Parser(argparse.ArgumentParser):
    """An argument parser whose errors are one line on stderr, exit status 2."""

    def error(self, message: str):  # noqa: D401 - argparse hook
        sys.stderr.write(f"{self.prog}: error: {_one_line(message)}\n")
        raise SystemExit(EXIT_INPUT)


def finite_float(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def positive_float(text: str) -> float:
    value = finite_float(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"must be positive: {text!r}")
    return value


def run_cli(parser: argparse.ArgumentParser, compute: Callable[[argparse.Namespace], Report],
            argv: Sequence[str] | None = None) -> int:
    """Parse, compute, then print; an InputError prints one stderr line and returns 2."""
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return int(stop.code or 0)
    try:
        report = compute(args)
    except InputError as exc:
        sys.stderr.write(f"{parser.prog}: error: {_one_line(exc)}\n")
        return EXIT_INPUT
    report.write(sys.stdout)
    return 0
