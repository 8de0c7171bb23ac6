"""Table of the figures and rows that signoff sim printed for each bench at each crossing."""

from __future__ import annotations

import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from slota.waveform import InputError, Parser, read_text

_SUMMARY = re.compile(
    r"^(?P<bench>\S+) (?P<corner>[^\s:]+)(?P<at>(?: \S+=[^\s:]+)*): (?P<body>.*)$")
_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
_ROW = re.compile(r"^row (?P<name>[^,\s]+), (?P<status>[^:]+): (?P<detail>.*)$")
_ROW_VALUE = re.compile(r"^(?P<value>[^(]+?) \(at (?:least|most) ")


@dataclass
class Result:
    """What one signoff sim of one bench at one corner printed."""

    figures: dict[str, str] = field(default_factory=dict)   # figure (with its at) -> value
    rows: dict[str, str] = field(default_factory=dict)      # row -> status and value
    failures: list[str] = field(default_factory=list)


def read_log(path: Path, bench: str, corner: str) -> Result:
    """Figures, row verdicts and failed runs from the output of one signoff sim."""
    result = Result()
    summaries = 0
    for line in read_text(path).splitlines():
        row = _ROW.match(line)
        if row:
            value = _ROW_VALUE.match(row["detail"])
            status = row["status"].strip()
            result.rows[row["name"]] = f"{status}, {value['value']}" if value else status
            continue
        summary = _SUMMARY.match(line)
        if not summary or summary["bench"] != bench or summary["corner"] != corner:
            continue
        summaries += 1
        at = summary["at"].strip()
        pairs = [_FIGURE.match(part.strip()) for part in summary["body"].split(",")]
        if not all(pairs):
            result.failures.append(f"{bench}{' ' + at if at else ''}: {summary['body']}")
            continue
        for pair in pairs:
            result.figures[pair[1] + (f" ({at})" if at else "")] = pair[2]
    if summaries == 0:
        raise InputError(f"{path}: no line of figures for {bench} at {corner}")
    return result


def corner_rows(config: Path) -> set[str]:
    """Rows that name their own corners, followed through the includes of a configuration."""
    named: set[str] = set()
    seen: set[Path] = set()
    pending = [config]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as exc:
            raise InputError(f"{path}: not TOML ({exc})") from None
        include = data.get("include", [])
        for item in [include] if isinstance(include, str) else include:
            pending.append(Path(item))
        named |= {spec["name"] for spec in data.get("spec", []) if "corners" in spec}
    return named


def table(results: dict[tuple[str, str], Result], benches: list[str], corners: list[str],
          figure_patterns: list[re.Pattern], skipped_rows: set[str]) -> str:
    head = "| {} | " + " | ".join(corners) + " |"
    rule = "|---|" + "---|" * len(corners)

    lines = [head.format("Figure"), rule]
    for bench in benches:
        names: list[str] = []
        for corner in corners:
            for name in results[bench, corner].figures:
                label = f"{bench}.{name}"
                if name not in names and any(p.search(label) for p in figure_patterns):
                    names.append(name)
        for name in names:
            cells = [results[bench, corner].figures.get(name, "") for corner in corners]
            lines.append(f"| {bench}.{name} | " + " | ".join(cells) + " |")

    lines += ["", head.format("Row"), rule]
    rows: list[str] = []
    for bench in benches:
        for corner in corners:
            rows += [row for row in results[bench, corner].rows
                     if row not in rows and row not in skipped_rows]
    for row in rows:
        cells = []
        for corner in corners:
            found = [results[bench, corner].rows[row] for bench in benches
                     if row in results[bench, corner].rows]
            cells.append("; ".join(found))
        lines.append(f"| {row} | " + " | ".join(cells) + " |")

    failures = [f"{corner}: {text}" for bench in benches for corner in corners
                for text in results[bench, corner].failures]
    if failures:
        lines += ["", "Runs that printed no figures:", ""] + [f"- {text}" for text in failures]
    return "\n".join(lines) + "\n"


def parser() -> Parser:
    p = Parser(prog="python -m slota.crossings", description=__doc__.split("\n\n")[0])
    p.add_argument("folder", type=Path, help="folder holding BENCH.CORNER.log for each run")
    p.add_argument("--config", type=Path, required=True, help="the crossings' configuration")
    p.add_argument("--bench", action="append", required=True, help="a bench; repeat for each")
    p.add_argument("--corner", action="append", required=True, help="a crossing; repeat for each")
    p.add_argument("--figure", action="append", default=[], metavar="REGEX",
                   help="figures to show, matched against BENCH.NAME (default: all)")
    return p


def main(argv=None) -> int:
    p = parser()
    try:
        args = p.parse_args(argv)
    except SystemExit as stop:
        return int(stop.code or 0)
    try:
        patterns = [re.compile(text) for text in args.figure or ["."]]
    except re.error as exc:
        sys.stderr.write(f"{p.prog}: error: --figure is not a regular expression ({exc})\n")
        return 2
    try:
        skipped = corner_rows(args.config)
        results = {(bench, corner): read_log(args.folder / f"{bench}.{corner}.log", bench, corner)
                   for bench in args.bench for corner in args.corner}
    except InputError as exc:
        sys.stderr.write(f"{p.prog}: error: {' '.join(str(exc).split())}\n")
        return 2
    sys.stdout.write(table(results, args.bench, args.corner, patterns, skipped))
    return 1 if any(result.failures for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
