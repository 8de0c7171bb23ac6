"""CSV records in doc/records: '# ' comment lines, a header row, then the rows."""

from __future__ import annotations

import csv
import io
import math
import re
import subprocess
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path
from typing import Iterable, Sequence

from slota.waveform import InputError

ROOT = Path(__file__).resolve().parent.parent
COMMENT = "# "


class RecordError(InputError):
    """A record that is missing, garbled or not the one asked for."""


@dataclass(frozen=True)
class Record:
    path: str
    comments: tuple[str, ...]
    columns: tuple[str, ...]
    rows: tuple[dict, ...]

    @property
    def generator(self) -> str:
        """The first comment line, which names the target, module, commit and date."""
        return self.comments[0]

    def select(self, **match) -> list[dict]:
        return [row for row in self.rows if all(row[key] == value for key, value in match.items())]

    def column(self, name: str) -> list:
        if name not in self.columns:
            raise RecordError(f"{self.path}: no column {name!r}")
        return [row[name] for row in self.rows]


def _number(text: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def parse_record(text: str, path: str, columns: Sequence[str],
                 numeric: Iterable[str] = (), min_rows: int = 1) -> Record:
    """Parse a record's text. ``columns`` must be its header exactly, in order."""
    numeric = set(numeric)
    unknown = numeric - set(columns)
    if unknown:
        raise ValueError(f"numeric columns {sorted(unknown)} are not among {list(columns)}")
    lines = text.splitlines()
    if not lines:
        raise RecordError(f"{path}: empty file")

    comments = []
    while lines and lines[0].startswith("#"):
        line = lines.pop(0)
        if not line.startswith(COMMENT) or not line[len(COMMENT):].strip():
            raise RecordError(f"{path}: line {len(comments) + 1}: a comment line must be '# ' and text")
        comments.append(line[len(COMMENT):].strip())
    if not comments:
        raise RecordError(f"{path}: line 1: no '# ' line naming the generator")
    first = len(comments) + 1
    for offset, line in enumerate(lines):
        if not line.strip():
            raise RecordError(f"{path}: line {first + offset}: blank line")
        if line.startswith("#"):
            raise RecordError(f"{path}: line {first + offset}: comment after the header")
    if not lines:
        raise RecordError(f"{path}: no header row after the comments")

    table = list(csv.reader(io.StringIO("\n".join(lines))))
    header = tuple(cell.strip() for cell in table[0])
    if header != tuple(columns):
        raise RecordError(f"{path}: line {first}: columns {','.join(header)}, "
                          f"expected {','.join(columns)}")
    rows = []
    for offset, cells in enumerate(table[1:], 1):
        number = first + offset
        if len(cells) != len(columns):
            raise RecordError(f"{path}: line {number}: {len(cells)} fields where the header has "
                              f"{len(columns)}")
        row = {}
        for name, cell in zip(columns, cells):
            cell = cell.strip()
            if name in numeric:
                try:
                    row[name] = _number(cell)
                except ValueError:
                    raise RecordError(f"{path}: line {number}: {name} is {cell!r}, "
                                      "not a finite number") from None
            else:
                if not cell:
                    raise RecordError(f"{path}: line {number}: {name} is empty")
                row[name] = cell
        rows.append(row)
    if len(rows) < min_rows:
        raise RecordError(f"{path}: {len(rows)} rows, need at least {min_rows}")
    return Record(str(path), tuple(comments), header, tuple(rows))


def read_record(path: str | Path, columns: Sequence[str], numeric: Iterable[str] = (),
                min_rows: int = 1) -> Record:
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RecordError(f"{path}: no such record") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    return parse_record(text, str(path), columns, numeric, min_rows)


def _git(*args: str, root: Path = ROOT) -> str:
    try:
        done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise RecordError("git is not on PATH, so the record cannot name its commit") from None
    if done.returncode != 0:
        raise RecordError(f"git {' '.join(args)}: {done.stderr.strip() or 'failed'}")
    return done.stdout


def head_commit(root: Path = ROOT) -> str:
    """HEAD's short hash, marked when tracked files outside doc/ differ from it."""
    commit = _git("rev-parse", "--short", "HEAD", root=root).strip()
    changed = [line[3:] for line in _git("status", "--porcelain", "--untracked-files=no",
                                         root=root).splitlines()
               if not line[3:].startswith("doc/")]
    return f"{commit} with local changes" if changed else commit


def utc_now() -> str:
    return datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%MZ")


def provenance(target: str, module: str, commit: str | None = None, when: str | None = None) -> str:
    """'generated by make TARGET (python -m MODULE) at commit C, DATE'"""
    return (f"generated by make {target} (python -m {module}) at commit "
            f"{commit or head_commit()}, {when or utc_now()}")


def format_value(value) -> str:
    if isinstance(value, float):
        if not math.isfinite(value):
            raise RecordError(f"refusing to write {value!r} into a record")
        return repr(float(value))
    return str(value)


def format_record(comments: Sequence[str], columns: Sequence[str], rows: Iterable) -> str:
    if not comments:
        raise RecordError("a record needs at least the generator's comment line")
    stream = io.StringIO()
    for comment in comments:
        if "\n" in comment or not comment.strip():
            raise RecordError(f"comment {comment!r} must be one line of text")
        stream.write(COMMENT + comment + "\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(columns)
    for row in rows:
        cells = [row[name] for name in columns] if isinstance(row, dict) else list(row)
        if len(cells) != len(columns):
            raise RecordError(f"row {cells!r} has {len(cells)} fields for {len(columns)} columns")
        writer.writerow([format_value(cell) for cell in cells])
    return stream.getvalue()


def write_record(path: str | Path, comments: Sequence[str], columns: Sequence[str],
                 rows: Iterable) -> Path:
    """Write the record and read it back, so a file that parses badly is never left behind."""
    text = format_record(comments, columns, rows)
    parse_record(text, str(path), columns)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text, encoding="utf-8")
    return path


# sign-off folders

# signoff run and signoff sim both write this header
SIGNOFF_COLUMNS = ("row", "where", "value", "unit", "netlist")
# statistics that a signoff row can take over its mismatch samples
STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")
STATISTIC = re.compile(rf"(?:{'|'.join(map(re.escape, STATISTICS))}) of (\d+) samples")


@dataclass(frozen=True)
class Where:
    """A 'where' field of signoff's values.csv.

    A row judged on each run gives 'tt', 'tt cdet=0.5p' or 'tt range_slow=0 sample 3'. A row
    judged on a statistic of its mismatch samples gives the point and the statistic, as in
    'tt, sigma of 20 samples', and the statistic is kept whole ('sigma of 20 samples').
    """

    corner: str
    params: tuple[tuple[str, str], ...] = ()
    sample: int | None = None
    statistic: str | None = None

    def param(self, name: str) -> str | None:
        return dict(self.params).get(name)


def parse_where(text: str, path: str = "values.csv") -> Where:
    point, comma, statistic = text.partition(", ")
    if comma:
        match = STATISTIC.fullmatch(statistic)
        if not match or int(match[1]) < 2:
            raise RecordError(f"{path}: where {text!r}: cannot read the statistic {statistic!r}")
    words = point.split()
    if not words or "=" in words[0] or "," in words[0]:
        raise RecordError(f"{path}: where {text!r} does not start with a corner")
    params, sample, rest = [], None, words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif word.count("=") == 1 and all(word.split("=")):
            params.append(tuple(word.split("=")))
        else:
            raise RecordError(f"{path}: where {text!r}: cannot read {word!r}")
    if comma and sample is not None:
        raise RecordError(f"{path}: where {text!r}: a statistic over samples names no sample")
    return Where(words[0], tuple(params), sample, statistic or None)


def read_signoff_values(path: str | Path) -> list[dict]:
    """Rows of a signoff values.csv, with 'value' as a float and 'where' parsed into 'at'."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file; no signoff run has left it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    table = list(csv.reader(io.StringIO(text)))
    if not table or tuple(table[0]) != SIGNOFF_COLUMNS:
        raise RecordError(f"{path}: line 1: expected the header {','.join(SIGNOFF_COLUMNS)}")
    rows = []
    for number, cells in enumerate(table[1:], 2):
        if len(cells) != len(SIGNOFF_COLUMNS):
            raise RecordError(f"{path}: line {number}: {len(cells)} fields, expected {len(SIGNOFF_COLUMNS)}")
        row = dict(zip(SIGNOFF_COLUMNS, cells))
        try:
            row["value"] = _number(row["value"])
        except ValueError:
            raise RecordError(f"{path}: line {number}: value {row['value']!r} is not a finite number") from None
        if not row["row"]:
            raise RecordError(f"{path}: line {number}: no row name")
        row["at"] = parse_where(row["where"], f"{path}: line {number}")
        rows.append(row)
    return rows


def core_view_of_run(folder: str | Path, cell: str = "csa_core") -> str:
    """'extracted' or 'schematic': the view of ``cell`` in a signoff run folder's netlists."""
    from slota import view

    netlists = Path(folder) / "netlists"
    plain, schematic = netlists / f"{cell}.spice", netlists / f"{cell}.schematic.spice"
    if plain.is_file() == schematic.is_file():
        raise RecordError(f"{netlists}: expected exactly one of {plain.name} and {schematic.name}")
    return view.netlist_view(plain if plain.is_file() else schematic, cell, "run netlist")
