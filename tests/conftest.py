"""Shared helpers for the measurement-script tests, handed out as fixtures."""

from __future__ import annotations

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# One BLAS thread: the fits here are tiny and the machine is shared (set before numpy loads).
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


@dataclass
class Run:
    code: int
    out: str
    err: str

    @property
    def figures(self) -> dict[str, float]:
        """Every '=' line must be a `name = number` figure; returns them by name."""
        found: dict[str, float] = {}
        for line in self.out.splitlines():
            if "=" not in line:
                continue
            match = _FIGURE.match(line)
            assert match, f"an '=' line that is not a figure: {line!r}"
            assert match.group(1) not in found, f"figure printed twice: {line!r}"
            found[match.group(1)] = float(match.group(2))
        return found

    def assert_failed(self) -> None:
        assert self.code != 0, f"expected a failure, got exit 0 with {self.out!r}"
        assert not any("=" in line for line in self.out.splitlines()), self.out
        message = self.err.strip().splitlines()
        assert len(message) == 1 and "error" in message[0], self.err


@pytest.fixture(autouse=True)
def _no_signoff_netlist(monkeypatch):
    """No test sees the caller's SIGNOFF_NETLIST unless it sets one."""
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


@pytest.fixture
def cli(capsys):
    """Call a script's main(argv) in-process; returns a Run."""
    def call(main, *args) -> Run:
        code = main([str(a) for a in args])
        captured = capsys.readouterr()
        return Run(code, captured.out, captured.err)
    return call


@pytest.fixture
def run_module():
    """Run `python -m MODULE ARGS` in a subprocess from the repository root."""
    def call(module: str, *args, env: dict[str, str] | None = None) -> Run:
        environ = {k: v for k, v in os.environ.items() if k != "SIGNOFF_NETLIST"}
        environ["PYTHONPATH"] = str(REPO)
        environ.update(env or {})
        done = subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=REPO,
                              env=environ, capture_output=True, text=True, timeout=60)
        return Run(done.returncode, done.stdout, done.stderr)
    return call


def _write_table(path: Path, names, *columns) -> Path:
    data = np.column_stack(columns)
    lines = [" ".join(f"{n:<15}" for n in names)]
    lines += [" ".join(f"{x: .15e}" for x in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def write_table():
    """write_table(path, names, scale, col, ...) writes a wrdata-style file."""
    return _write_table


@pytest.fixture
def cases() -> Path:
    return CASES


@pytest.fixture
def bad_inputs(tmp_path, cases):
    """Paths that every script must refuse: missing, empty, garbled in several ways."""
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    blank = tmp_path / "blank.txt"
    blank.write_text("\n  \n")
    return {
        "missing": tmp_path / "no_such_file.txt",
        "empty": empty,
        "blank": blank,
        "header_only": cases / "bad_header_only.txt",
        "no_header": cases / "bad_no_header.txt",
        "ragged": cases / "bad_ragged.txt",
        "text": cases / "bad_text.txt",
        "nan": cases / "bad_nan.txt",
        "backwards": cases / "bad_backwards.txt",
        "directory": tmp_path,
    }


def crrc(t, start: float, tau: float, amplitude: float) -> np.ndarray:
    """CR-RC pulse of peak ``amplitude`` at start + tau: (x) exp(1 - x), zero before start."""
    x = np.clip((np.asarray(t) - start) / tau, 0.0, None)
    return amplitude * x * np.exp(1.0 - x)


@pytest.fixture
def crrc_pulse():
    return crrc
