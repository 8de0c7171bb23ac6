"""The SLOTA datasheet from the committed records, and the record of the last whole sign-off run."""

from __future__ import annotations

import argparse
import hashlib
import json
import os
import re
import statistics
import struct
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from slota import enc_cdet, leakage as leakage_record, overload, pulses, rate as rate_record, supply
from slota.records import (ROOT, RecordError, core_view_of_run, parse_where, provenance,
                           read_record, read_signoff_values, write_record)

RECORDS = ROOT / "doc" / "records"
DOC = ROOT / "doc"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "slota"
SIGNOFF_COLUMNS = ("row", "where", "value", "unit", "netlist", "view")
RUN_LINE = re.compile(r"run: signoff run (\S+) at commit ([0-9a-f]{7,40}), (\S+); verdict (SIGNOFF \w+)$")

# columns and numeric columns of each record that the datasheet reads
RECORD_FORMATS = {
    "signoff_slota.csv": (SIGNOFF_COLUMNS, ("value",)),
    "enc_cdet.csv": (enc_cdet.COLUMNS, ("cdet_pf", "enc_e")),
    "pulse.csv": (pulses.COLUMNS, ("peak_mv", "tpeak_ns", "gain_mv_fc", "baseline_v")),
    "rate.csv": (rate_record.RATE_COLUMNS,
                 ("rate_cps", "pulses", "peak_shift_pct", "lost_pct", "baseline_shift_mv",
                  "baseline_samples", "largest_step_s")),
    "linearity.csv": (("corner", "range", "charge_fc", "model_peak_mv"), ("charge_fc", "model_peak_mv")),
    "linearity_summary.csv": (("corner", "range", "model_gain_mv_fc", "model_inl_pct", "transistor_inl_pct"),
                              ("model_gain_mv_fc", "model_inl_pct", "transistor_inl_pct")),
    "model_fit.csv": (("corner", "parameter", "value", "unit", "view"), ("value",)),
    "model_compare.csv": (("corner", "range", "figure", "transistor", "model", "unit"),
                          ("transistor", "model")),
    "supply_summary.csv": (supply.SUMMARY_COLUMNS, ("peak_db", "peak_khz", "gain_100hz_db", "onoise_uv",
                                                    "enc_e", "vdd_noise_nv")),
    "leakage.csv": (leakage_record.COLUMNS, ("leak_na",)),
    "overload.csv": (overload.COLUMNS, ("charge_fc", "baseline_v", "peak_mv", "recovery_us",
                                        "overshoot_mv", "out_rail_us", "core_rail_us", "in_min_v")),
}
PLOTS = ("block_diagram.png", "pulse.png", "enc_cdet.png", "linearity.png", "rate.png",
         "supply.png", "overload.png", "leakage.png", "csa_core_layout.png")
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"

RANGE_NAMES = {"fast": "250 ns", "slow": "1 us", "0": "250 ns", "1": "1 us"}
VIEW_NAMES = {"extracted": "extracted core", "schematic": "schematic", "model": "model"}
# loop rows whose probed block is a schematic whatever the view of the core
LOOP_BLOCKS = {"shaper_pm": "shaper amplifier", "blh_pm": "baseline holder"}

PINS = (
    ("IN", "input", "DC level set by the CSA, one source-gate voltage of M1 below VDD",
     "Detector anode. The detector's electrons leave through this pin."),
    ("OUT", "output", "baseline near V1R (at V1RF with BLH high), falling by about 5 mV/fC",
     "Shaper output, designed for 2 pF of load (the next stage and its routing)."),
    ("RANGE", "input", "CMOS, 0 or VDD",
     "Peaking time: 0 selects 250 ns, 1 selects 1 us. Static during a measurement."),
    ("BLH", "input", "CMOS, 0 or VDD",
     "Baseline holder: 1 holds the OUT baseline at V1RF, 0 disconnects the holder and gives the "
     "first release's channel."),
    ("CAL", "input", "0 to 0.4 V",
     "Test-charge line. While CAL_EN is high, a falling step of V injects 100 fF times V into IN."),
    ("CAL_EN", "input", "CMOS, 0 or VDD",
     "Injector enable: 1 connects the injector to CAL, 0 ties it to VSS so that a step on a "
     "shared CAL line injects nothing."),
    ("IREF", "input", "10 uA pushed into the pin",
     "Bias reference for the whole channel."),
    ("VDD", "supply", "1.62 to 1.98 V", "Supply."),
    ("VSS", "supply", "0 V", "Ground and substrate."),
)

# the start-up bench's band (slota.settle's --tolerance in signoff/slota.toml)
STARTUP_BAND = "from the end of a 10 us supply ramp until OUT stays within 5 mV of its final value"

# parameter, row, parameters of the point, conditions, digits
CHARACTERISTICS = (
    ("ENC", "enc_250ns", {}, "250 ns, 1 pF detector with 1 nA leakage", 1),
    ("ENC", "enc_1us", {}, "1 us, 1 pF detector with 1 nA leakage", 1),
    ("Peaking time", "tpeak_250ns", {}, "250 ns", 1),
    ("Peaking time", "tpeak_1us", {}, "1 us", 0),
    ("Conversion gain", "gain", {}, "250 ns, 20 fC", 3),
    ("Peak deviation from the best-fit line", "linearity", {"range_slow": "0"},
     "250 ns, 0.5 to 40 fC, of 40 fC full scale", 2),
    ("Peak deviation from the best-fit line", "linearity", {"range_slow": "1"},
     "1 us, 0.5 to 40 fC, of 40 fC full scale", 2),
    ("Undershoot after 40 fC", "undershoot", {"range_slow": "0"}, "250 ns", 2),
    ("Undershoot after 40 fC", "undershoot", {"range_slow": "1"}, "1 us", 2),
    ("Undershoot after 40 fC", "undershoot_mismatch", {"range_slow": "0"},
     "250 ns, mismatch run at tt", 2),
    ("Undershoot after 40 fC", "undershoot_mismatch", {"range_slow": "1"},
     "1 us, mismatch run at tt", 2),
    ("CSA loop phase margin", "csa_pm", {"cdet": "0.5p"}, "0.5 pF detector", 1),
    ("CSA loop phase margin", "csa_pm", {"cdet": "2p"}, "2 pF detector", 1),
    ("Shaper amplifier phase margin", "shaper_pm", {"range_slow": "0"}, "250 ns", 1),
    ("Shaper amplifier phase margin", "shaper_pm", {"range_slow": "1"}, "1 us", 1),
    ("Power", "power", {}, "1.8 V, 27 C, idle, reference included", 3),
    ("Start-up time", "startup", {}, f"250 ns range, {STARTUP_BAND}", 0),
    ("Start-up time", "startup_1us", {}, f"1 us range, {STARTUP_BAND}", 0),
    ("Start-up time", "startup_leak", {"leak": "0"}, f"1 us range, 0 nA, {STARTUP_BAND}", 0),
    ("Start-up time", "startup_leak", {"leak": "3n"}, f"1 us range, 3 nA, {STARTUP_BAND}", 0),
    ("OUT settling after a RANGE change", "range_switch_settle", {"range_slow": "0"},
     "250 ns to 1 us, BLH high, 1 nA, within 1 mV of the new range's operating point", 1),
    ("OUT settling after a RANGE change", "range_switch_settle", {"range_slow": "1"},
     "1 us to 250 ns, BLH high, 1 nA, within 1 mV of the new range's operating point", 1),
    ("OUT settling after a RANGE change", "range_switch_settle_leak", {"range_slow": "0", "leak": "0"},
     "250 ns to 1 us, BLH high, 0 nA", 1),
    ("OUT settling after a RANGE change", "range_switch_settle_leak", {"range_slow": "0", "leak": "3n"},
     "250 ns to 1 us, BLH high, 3 nA", 1),
    ("OUT settling after a RANGE change", "range_switch_settle_leak", {"range_slow": "1", "leak": "0"},
     "1 us to 250 ns, BLH high, 0 nA", 1),
    ("OUT settling after a RANGE change", "range_switch_settle_leak", {"range_slow": "1", "leak": "3n"},
     "1 us to 250 ns, BLH high, 3 nA", 1),
    ("OUT settling after BLH is raised", "blh_raise_settle", {"range_slow": "0", "leak": "0"},
     "250 ns, 0 nA, from the settled state with BLH low, within 1 mV", 1),
    ("OUT settling after BLH is raised", "blh_raise_settle", {"range_slow": "0", "leak": "3n"},
     "250 ns, 3 nA, from the settled state with BLH low, within 1 mV", 1),
    ("OUT settling after BLH is raised", "blh_raise_settle", {"range_slow": "1", "leak": "0"},
     "1 us, 0 nA, from the settled state with BLH low, within 1 mV", 1),
    ("OUT settling after BLH is raised", "blh_raise_settle", {"range_slow": "1", "leak": "3n"},
     "1 us, 3 nA, from the settled state with BLH low, within 1 mV", 1),
    ("Peak error after a RANGE change", "range_switch_peak", {}, "20 fC, 20 us after the change", 3),
    ("OUT excursion after a RANGE change", "range_switch_excursion", {}, "", 1),
    ("20 fC peak change with leakage", "leak_peak", {"range_slow": "0"},
     "250 ns, 0 and 3 nA against 1 nA, BLH high", 2),
    ("20 fC peak change with leakage", "leak_peak", {"range_slow": "1"},
     "1 us, 0 and 3 nA against 1 nA, BLH high", 2),
    ("OUT baseline spread with leakage", "baseline_leak", {"range_slow": "0"},
     "250 ns, 0, 1 and 3 nA, BLH high", 2),
    ("OUT baseline spread with leakage", "baseline_leak", {"range_slow": "1"},
     "1 us, 0, 1 and 3 nA, BLH high", 2),
    ("OUT baseline less V1RF", "baseline_mismatch", {}, "250 ns, BLH high, mismatch run", 2),
    ("Baseline holder loop phase margin", "blh_pm", {"range_slow": "0"}, "250 ns", 1),
    ("Baseline holder loop phase margin", "blh_pm", {"range_slow": "1"}, "1 us", 1),
    ("Baseline shift in a pulse train", "blh_burst", {}, "250 ns, 100 kcps of 4.85 fC, BLH high", 2),
    ("Baseline holder share of the output noise power", "blh_noise_share_250ns", {}, "250 ns", 2),
    ("Baseline holder share of the output noise power", "blh_noise_share_1us", {}, "1 us", 2),
    ("Conversion gain with BLH low", "blh_off_gain", {}, "250 ns, 20 fC", 3),
    ("Peaking time with BLH low", "blh_off_tpeak_250ns", {}, "250 ns", 1),
    ("Peaking time with BLH low", "blh_off_tpeak_1us", {}, "1 us", 0),
    ("Test charge against detector charge", "cal_ratio_typical", {},
     "250 ns, worst of the 0.05, 0.2 and 0.4 V CAL steps", 3),
    ("Test charge against detector charge", "cal_ratio", {},
     "250 ns, worst of the 0.05, 0.2 and 0.4 V CAL steps, over the corners", 3),
    ("Test charge spread", "cal_match", {}, "250 ns, 0.2 V CAL step, mismatch run", 4),
    ("OUT move after a CAL step with CAL_EN low", "cal_isolation", {}, "250 ns, 0.4 V step", 3),
    ("Model 20 fC peak against the transistors", "model_peak", {"range_slow": "0"}, "250 ns", 2),
    ("Model 20 fC peak against the transistors", "model_peak", {"range_slow": "1"}, "1 us", 2),
)


class DatasheetError(Exception):
    """One or more records or plots are missing or cannot be read."""


# record of the last whole sign-off run

def _git(*args: str) -> str:
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True)
    if done.returncode != 0:
        raise RecordError(f"git {' '.join(args)}: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout.decode(errors="replace")


def run_commit(inputs: dict[str, str], run_time: float, history: int = 300) -> str:
    """The newest commit, no later than the run, whose files match the run's inputs.

    report.json lists the cells and decks with their SHA-256. Files under build/ are made from
    the sources and are not compared.
    """
    wanted = {os.path.normpath(path): digest for path, digest in inputs.items()
              if not os.path.normpath(path).startswith("build" + os.sep)}
    if not wanted:
        raise RecordError("report.json lists no source inputs, so the run's commit cannot be found")
    blob_digests: dict[str, str] = {}
    for line in _git("log", f"-{history}", "--format=%H %ct", "HEAD").splitlines():
        commit, stamp = line.split()
        if int(stamp) > run_time:
            continue
        tree = {}
        for entry in _git("ls-tree", "-r", commit, "--", *sorted(wanted)).splitlines():
            meta, path = entry.split("\t", 1)
            tree[path] = meta.split()[2]
        if set(tree) != set(wanted):
            continue
        for path, blob in tree.items():
            if blob not in blob_digests:
                blob_digests[blob] = hashlib.sha256(
                    subprocess.run(["git", "cat-file", "blob", blob], cwd=ROOT,
                                   capture_output=True, check=True).stdout).hexdigest()
        if all(blob_digests[tree[path]] == digest for path, digest in wanted.items()):
            return commit[:7]
    raise RecordError("no commit made before the run holds the cells and benches that it "
                      "simulated, so it was run with uncommitted changes and is not recorded")


def record_signoff(run: Path, record: Path) -> list[dict]:
    report_path = run / "report.json"
    try:
        report = json.loads(report_path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise RecordError(f"{report_path}: no such file; no whole signoff run of the channel "
                          "has finished here") from None
    except (OSError, ValueError) as error:
        raise RecordError(f"{report_path}: cannot read ({error})") from None
    verdict = report.get("verdict")
    if report.get("name") != "slota":
        raise RecordError(f"{report_path}: a run of {report.get('name')!r}, not of slota")
    if verdict not in ("PASS", "OPEN", "FAIL") or report.get("not_run") or report.get("early"):
        raise RecordError(f"{report_path}: verdict {verdict} with {report.get('not_run') or 'nothing'} "
                          "left out; only a whole run is recorded")
    run_time = report_path.stat().st_mtime
    commit = run_commit(report.get("inputs", {}), run_time)
    core_view = core_view_of_run(run)

    values = read_signoff_values(run / "spec" / "values.csv")
    if not values:
        raise RecordError(f"{run / 'spec' / 'values.csv'}: no rows")
    rows = [{"row": value["row"], "where": value["where"], "value": value["value"],
             "unit": value["unit"] or "-", "netlist": value["netlist"],
             "view": "model" if value["row"].startswith("model") else core_view}
            for value in values]

    when = datetime.fromtimestamp(run_time, timezone.utc).strftime("%Y-%m-%dT%H:%MZ")
    comments = [
        provenance("record-signoff", "slota.datasheet"),
        f"run: signoff run signoff/slota.toml at commit {commit}, {when}; verdict SIGNOFF {verdict}",
        f"csa_core {core_view}, the other blocks schematic; netlist is signoff's own column",
        "the commit is the newest one before the run whose cells and decks match the inputs "
        "listed in the run's report.json",
    ]
    write_record(record, comments, SIGNOFF_COLUMNS, rows)
    return rows


# block diagram

def draw_block_diagram(path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import FancyArrowPatch, FancyBboxPatch

    figure, axes = plt.subplots(figsize=(9.0, 5.4), dpi=100)
    axes.set_xlim(0, 102)
    axes.set_ylim(0, 61)
    axes.axis("off")

    def box(x, y, width, height, title, lines=(), color="#dbe8f5"):
        axes.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.4",
                                      facecolor=color, edgecolor="0.2", linewidth=0.9))
        axes.text(x + width / 2, y + height - 1.6, title, ha="center", va="top", fontsize=8.5,
                  weight="bold")
        for number, line in enumerate(lines):
            axes.text(x + width / 2, y + height - 5.0 - 2.6 * number, line, ha="center", va="top",
                      fontsize=6.8)

    def arrow(start, end, label=None, offset=(0, 1.0), style="-|>", dashed=False):
        axes.add_patch(FancyArrowPatch(start, end, arrowstyle=style, mutation_scale=9,
                                       linewidth=0.9, color="0.15",
                                       linestyle="--" if dashed else "-"))
        if label:
            axes.text((start[0] + end[0]) / 2 + offset[0], (start[1] + end[1]) / 2 + offset[1],
                      label, ha="center", va="bottom", fontsize=6.8)

    def pin(x, y, name):
        axes.plot([x], [y], marker="o", markersize=5, markerfacecolor="white",
                  markeredgecolor="0.1", zorder=3)
        axes.text(x, y + 1.4, name, fontsize=8, weight="bold", ha="center", va="bottom")

    box(0.5, 21, 11, 17, "Detector", ("CZT pixel", "1 pF", "1 nA leakage", "electrons"),
        color="#eeeeee")
    box(19, 17, 21, 23, "CSA core", ("M1 lvt, folded cascode", "Cf 200 fF",
                                     "reset Mf (gate VGF)", "pole-zero Mpz (gate VGP)",
                                     "source follower"))
    box(44.5, 24, 15, 13, "CR differentiator", ("Cd", "Rd segments"))
    box(64, 22, 16, 17, "Shaper amplifier", ("two-stage Miller", "feedback Ri || Ci",
                                             "+ input at V1R"))
    box(85, 24, 11.5, 13, "Output pole", ("Ro segments", "Co"))
    box(19, 2, 21, 9, "Bias tree", ("cascoded mirrors", "filtered gate lines"))
    box(64, 2, 16, 9, "RANGE decoder", ("two inverters",))

    pin(15.5, 31, "IN")
    arrow((12, 31), (15.1, 31))
    arrow((15.9, 31), (18.6, 31))
    arrow((40.4, 31), (44.1, 31), "FOL")
    arrow((60.3, 31), (63.6, 31), "SUM")
    arrow((80.4, 31), (84.6, 31), "AMP")
    pin(98.5, 19, "OUT")
    arrow((91, 23.6), (98.1, 19.3))

    pin(12, 6.5, "IREF")
    arrow((12.4, 6.5), (18.6, 6.5))
    arrow((29.5, 11.4), (29.5, 16.6), "VGF, VGP, cascode gates", offset=(-0.6, -1.0))
    arrow((40.4, 9), (66, 21.6))
    axes.text(44.5, 14.5, "V1R, shaper bias", fontsize=6.8, ha="center")
    pin(96, 6.5, "RANGE")
    arrow((95.6, 6.5), (80.4, 6.5))
    arrow((68, 11.4), (53, 23.6), dashed=True)
    arrow((72, 11.4), (72, 21.6), dashed=True)
    arrow((76, 11.4), (90, 23.6), dashed=True)
    axes.text(82.5, 13.5, "transmission gates", fontsize=6.8, ha="left")

    box(19, 45, 21, 11, "Test-charge injector", ("Cinj 100 fF, two MIM units",
                                                 "transmission gate to CAL"))
    pin(12, 53, "CAL")
    arrow((12.4, 53), (18.6, 53))
    pin(4, 47, "CAL_EN")
    arrow((4.4, 47), (18.6, 47), dashed=True)
    axes.plot([20.5, 20.5, 17.3], [44.6, 42.5, 42.5], color="0.15", linewidth=0.9)
    arrow((17.3, 42.5), (17.3, 31.3), "Cinj", offset=(-2.2, 0))
    box(64, 45, 16, 11, "Baseline holder", ("servo to V1RF", "hold node preset at start"))
    pin(72, 59, "BLH")
    arrow((72, 58.6), (72, 56.4), dashed=True)
    axes.plot([98.9, 101, 101], [19, 19, 50.5], color="0.15", linewidth=0.9)
    arrow((101, 50.5), (80.4, 50.5))
    arrow((72, 44.6), (72, 39.4), "correction into SUM", offset=(7.5, -1.0))

    figure.text(0.01, 0.01, "SLOTA channel, drawn by python -m slota.datasheet", fontsize=6,
                color="0.35")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


# reading what the datasheet needs

def check_png(path: Path) -> tuple[int, int]:
    try:
        head = path.read_bytes()[:24]
    except FileNotFoundError:
        raise RecordError(f"{path}: no such plot") from None
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    if len(head) < 24 or not head.startswith(PNG_MAGIC) or head[12:16] != b"IHDR":
        raise RecordError(f"{path}: not a PNG file")
    width, height = struct.unpack(">II", head[16:24])
    if not (width and height):
        raise RecordError(f"{path}: PNG of {width} by {height} pixels")
    return width, height


def subckt_pins(netlist: Path, cell: str = "slota") -> tuple[str, ...]:
    try:
        text = netlist.read_text()
    except OSError as error:
        raise RecordError(f"{netlist}: cannot read ({error.strerror})") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return tuple(word.upper() for word in words[2:])
    raise RecordError(f"{netlist}: no .subckt {cell}")


def load(records: Path, doc: Path) -> tuple[dict, dict]:
    """Every record and plot, or a DatasheetError naming each one that fails."""
    found, problems = {}, []
    for name, (columns, numeric) in RECORD_FORMATS.items():
        try:
            found[name] = read_record(records / name, columns, numeric)
        except RecordError as error:
            problems.append(str(error))
    sizes = {}
    for name in PLOTS:
        try:
            sizes[name] = check_png(doc / name)
        except RecordError as error:
            problems.append(str(error))
    if "signoff_slota.csv" in found:
        record = found["signoff_slota.csv"]
        if len(record.comments) < 2 or not RUN_LINE.match(record.comments[1]):
            problems.append(f"{record.path}: line 2 does not name the run "
                            "('run: signoff run CONFIG at commit C, DATE; verdict SIGNOFF V')")
        for number, row in enumerate(record.rows, len(record.comments) + 2):
            try:
                row["at"] = parse_where(row["where"], f"{record.path}: line {number}")
            except RecordError as error:
                problems.append(str(error))
    for name, column in (("enc_cdet.csv", "range"), ("pulse.csv", "range"), ("rate.csv", "range"),
                         ("linearity.csv", "range"), ("linearity_summary.csv", "range"),
                         ("supply_summary.csv", "range"), ("overload.csv", "range"),
                         ("model_compare.csv", "range")):
        if name in found:
            odd = sorted({row[column] for row in found[name].rows} - {"fast", "slow"})
            if odd:
                problems.append(f"{found[name].path}: range {', '.join(odd)} is neither fast nor slow")
    if problems:
        raise DatasheetError("\n".join(problems))
    return found, sizes


def spec_limits() -> dict[str, str]:
    limits = {}
    for name in ("slota.limits.toml", "slota.toml"):
        path = ROOT / "signoff" / name
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: cannot read ({error})") from None
        for row in table.get("spec", []):
            low, high = row.get("min"), row.get("max")
            words = (f"{low:g} to {high:g}" if low is not None and high is not None
                     else f"at least {low:g}" if low is not None
                     else f"at most {high:g}" if high is not None else "")
            limits[row["name"]] = words + (" (stretch)" if row.get("stretch") else "")
    return limits


def corners_table() -> list[str]:
    path = ROOT / "signoff" / "slota.limits.toml"
    corners = tomllib.loads(path.read_text()).get("corner", [])
    lines = ["| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | "
                     f"{corner['temp']:g} | {passives} |")
    return lines


# the datasheet

def number(value: float, digits: int) -> str:
    return f"{value:.{digits}f}"


def _measured(leakage, **match) -> list[dict]:
    rows = [row for row in leakage.select(**match) if row["status"] == "ok"]
    for row in rows:
        for key in ("peak_mv", "baseline_v", "peak_shift_pct"):
            try:
                row[key] = float(row[key])
            except ValueError:
                raise DatasheetError(f"{leakage.path}: {key} {row[key]!r} on a row marked ok") from None
    return rows


def peak_shift(leakage, corner: str, key: str, leak: float, blh: str = "high") -> float:
    rows = [row for row in _measured(leakage, corner=corner, range=key, blh=blh) if row["leak_na"] == leak]
    if len(rows) != 1:
        raise DatasheetError(f"{leakage.path}: no measured {leak:g} nA at {corner}, {key}, BLH {blh}")
    return rows[0]["peak_shift_pct"]


def leakage_limits(leakage) -> dict[str, float]:
    """The largest leakage, by corner, up to which the peak stays within 2% in both ranges."""
    limits = {}
    for corner in dict.fromkeys(row["corner"] for row in leakage.rows):
        reach = []
        for key in ("fast", "slow"):
            rows = sorted(leakage.select(corner=corner, range=key, blh="high"), key=lambda r: r["leak_na"])
            last = 0.0
            for row in rows:
                if row["status"] != "ok" or abs(float(row["peak_shift_pct"])) > 2.0:
                    break
                last = row["leak_na"]
            reach.append(last)
        limits[corner] = min(reach)
    return limits


def leakage_slopes(leakage, each: bool = False):
    """OUT's baseline per nA with BLH low, fitted from 0 to 10 nA, in mV."""
    import numpy as np
    found = {}
    for corner in dict.fromkeys(row["corner"] for row in leakage.rows):
        for key in ("fast", "slow"):
            rows = [row for row in _measured(leakage, corner=corner, range=key, blh="low")
                    if row["leak_na"] <= 10]
            if len(rows) < 3:
                raise DatasheetError(f"{leakage.path}: too few measured points at {corner}, {key}")
            slope = np.polyfit([r["leak_na"] for r in rows], [r["baseline_v"] for r in rows], 1)[0]
            found.setdefault(corner, {})[key] = float(slope * 1e3)
    if each:
        return found
    return {key: (min(v[key] for v in found.values()), max(v[key] for v in found.values()))
            for key in ("fast", "slow")}


def view_of(record) -> str:
    views = sorted({VIEW_NAMES.get(row["view"], row["view"]) for row in record.rows})
    return ", ".join(views) + (" with the other blocks as schematics" if "extracted core" in views else "")


def signoff_values(signoff, row_name: str) -> dict[str, float]:
    """A row's values in the sign-off record by corner, or by sample for a statistic."""
    return {row["at"].corner: row["value"] for row in signoff.rows if row["row"] == row_name}


def run_note(signoff) -> str:
    config, commit, date, verdict = RUN_LINE.match(signoff.comments[1]).groups()
    return f"(signoff run {config} at {commit}, extracted core)"


def source(*records) -> str:
    return " ".join(f"Record {Path(record.path).name}: {record.generator}." for record in records)


def characteristics(signoff, limits: dict[str, str]) -> tuple[list[str], list[str]]:
    lines = ["| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Specified | View |",
             "|---|---|---|---|---|---|---|---|"]
    unmeasured = []
    for parameter, row_name, params, conditions, digits in CHARACTERISTICS:
        rows = [row for row in signoff.rows if row["row"] == row_name
                and all(row["at"].param(key) == value for key, value in params.items())]
        limit = limits.get(row_name, "")
        if not rows:
            unmeasured.append(f"{parameter} ({conditions})")
            lines.append(f"| {parameter} | {conditions} | | | | | {limit} | not measured in this run |")
            continue
        unit = rows[0]["unit"] if rows[0]["unit"] != "-" else ""
        views = sorted({VIEW_NAMES.get(row["view"], row["view"]) for row in rows})
        view = ", ".join(views)
        if row_name in LOOP_BLOCKS:
            # The record's view is that of csa_core. These loops probe a schematic block, so the
            # core is only the channel around it.
            around = [name for name in views if name != "schematic"]
            view = f"schematic {LOOP_BLOCKS[row_name]}"
            view += f" with the {', '.join(around)}" if around else ""
        samples = [row for row in rows if row["at"].sample is not None]
        if samples:
            values = [row["value"] for row in samples]
            low, high = min(values), max(values)
            typical = number(statistics.mean(values), digits) + " (mean)"
            conditions = f"{conditions}, {len(values)} sample{'s' * (len(values) != 1)}"
            low_text, high_text = number(low, digits), number(high, digits)
        else:
            by_corner = {row["at"].corner: row["value"] for row in rows}
            typical = number(by_corner["tt"], digits) if "tt" in by_corner else ""
            statistic = rows[0]["at"].statistic
            if len(by_corner) > 1:
                low_corner = min(by_corner, key=by_corner.get)
                high_corner = max(by_corner, key=by_corner.get)
                low_text = f"{number(by_corner[low_corner], digits)} ({low_corner})"
                high_text = f"{number(by_corner[high_corner], digits)} ({high_corner})"
                if statistic:
                    conditions = f"{conditions}, {statistic}" if conditions else statistic
            else:
                low_text = high_text = ""
                where = next(iter(by_corner))
                where = f"{statistic} at {where}" if statistic else where
                conditions = f"{conditions}, {where}" if conditions else where
        lines.append(f"| {parameter} | {conditions} | {low_text} | {typical} | {high_text} | "
                     f"{unit} | {limit} | {view} |")
    return lines, unmeasured


def build(records: Path, doc: Path, output: Path) -> str:
    found, _ = load(records, doc)
    pins = subckt_pins(ROOT / "cells" / "slota.spice")
    if pins != tuple(name for name, *_ in PINS):
        raise DatasheetError(f"the channel's pins are {' '.join(pins)}, and the pin table has "
                             f"{' '.join(name for name, *_ in PINS)}")
    signoff, enc, pulse = found["signoff_slota.csv"], found["enc_cdet.csv"], found["pulse.csv"]
    rate, linearity = found["rate.csv"], found["linearity.csv"]
    summary, model_fit = found["linearity_summary.csv"], found["model_fit.csv"]
    supply_summary, overloads = found["supply_summary.csv"], found["overload.csv"]
    compare = found["model_compare.csv"]
    leakage = found["leakage.csv"]
    config, run_commit_name, run_date, verdict = RUN_LINE.match(signoff.comments[1]).groups()
    table, unmeasured = characteristics(signoff, spec_limits())

    def relative(name: str) -> str:
        return os.path.relpath(doc / name, output.parent)

    def value_at(record, column, **match):
        rows = record.select(**match)
        if len(rows) != 1:
            raise DatasheetError(f"{record.path}: {len(rows)} rows for {match}, expected one")
        return rows[0][column]

    tt_pulse = {key: pulse.select(corner="tt", range=key) for key in ("fast", "slow")}
    if not all(len(rows) == 1 for rows in tt_pulse.values()):
        raise DatasheetError(f"{pulse.path}: needs one tt row in each range")
    baseline = tt_pulse["fast"][0]["baseline_v"]
    gain = tt_pulse["fast"][0]["gain_mv_fc"]

    out = []
    add = out.append
    stamp = provenance("datasheet", "slota.datasheet")
    shown = records.resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    add(f"<!-- G{stamp[1:]}, from the records in {shown}. Edit the generator, not this file. -->")
    add("# SLOTA charge-sensitive amplifier and shaper")
    add("")
    add("SLOTA is one readout channel for a pixelated CZT gamma camera, built in the SKY130 process. "
        "A charge-sensitive amplifier (CSA) integrates the electrons that one anode pixel collects, "
        "and a first-order CR-RC shaper turns the CSA's step into a negative-going pulse whose "
        f"height measures the charge, about {gain:.2f} mV/fC at tt. The RANGE pin selects a peaking "
        "time of 250 ns or 1 us at nearly the same gain. The channel runs from 1.62 to 1.98 V and "
        "from -20 to 85 C, and takes its bias from a 10 uA reference current on IREF. Its noise is "
        "specified at a 1 pF detector with 1 nA of leakage. BLH turns on a baseline holder that "
        "keeps OUT at its reference, and CAL with CAL_EN injects a test charge into IN.")
    add("")
    add("## Block diagram")
    add("")
    add(f"![SLOTA block diagram]({relative('block_diagram.png')})")
    add("")
    add("The CSA core is an lvt PMOS input device in a folded cascode, with Cf in feedback and a "
        "continuous reset made of a long PMOS stack (Mf) in triode. A scaled copy of that stack "
        "(Mpz) joins the CSA output to the differentiator's node X across Cd, so the "
        "differentiator's zero cancels the CSA's decay and the pulse has no long undershoot. A source follower drives the "
        "differentiator's capacitor Cd. The shaper amplifier is a two-stage Miller amplifier "
        "with Ri and Ci in feedback, followed by a passive output pole (Ro, Co) that limits the "
        "noise bandwidth. RANGE switches segments of Rd, Ri and Ro through transmission gates. "
        "The bias tree mirrors IREF into every branch, and its gate lines are filtered. While BLH "
        "is high, the baseline holder compares OUT with V1RF and returns a slow correction current "
        "to the shaper's summing node. The test-charge injector couples CAL to IN through Cinj "
        "while CAL_EN is high.")
    add("")
    add("## Pins")
    add("")
    add("| Pin | Direction | Level | Function |")
    add("|---|---|---|---|")
    for name, direction, level, function in PINS:
        add(f"| {name} | {direction} | {level} | {function} |")
    add("")
    add(f"At tt the OUT baseline sits at {baseline:.3f} V (record pulse.csv).")
    add("")
    add("## Operating conditions")
    add("")
    add("Every figure with a minimum and a maximum is taken over these corners. The passives "
        "move with the process at the slow and fast corners.")
    add("")
    out.extend(corners_table())
    add("")
    add("## Electrical characteristics")
    add("")
    add(f"The figures below come from `signoff run {config}` at commit {run_commit_name} "
        f"({run_date}), which ended {verdict}. In that run the CSA core was simulated from its "
        "extracted layout (capacitance only), and the other blocks as schematics. Each ENC "
        "figure is an untrimmed .noise estimate: the output noise from 1 Hz to 1 GHz over the "
        "peak of a 1 fC pulse. Min and Max give the corner where they occur.")
    add("")
    out.extend(table)
    add("")
    if unmeasured:
        add(f"Not measured in the recorded run: {'; '.join(unmeasured)}.")
        add("")
    add(source(signoff) + f" {signoff.comments[1][5:]}.")
    add("")
    add("## Application notes")
    add("")
    add("### Detector polarity")
    add("")
    add("The channel expects a detector that collects electrons on IN, as a CZT anode does. "
        "The signal charge leaves IN, so IN falls and the CSA output rises by Q/Cf, and OUT "
        f"falls from its baseline by about {gain:.1f} mV for each femtocoulomb. The channel is "
        "designed for electrons only, and a detector of the other polarity has not been "
        "simulated.")
    add("")
    add("### Detector leakage")
    add("")
    add("The reset stack carries the detector's DC leakage from IN to the CSA output, and IN "
        "sits a little below the output by the stack's drop. The channel is specified for 0 to "
        "3 nA of leakage. Every figure here was simulated with 1 nA and its shot noise, except the "
        "table rows that name another leakage. These compare the 20 fC peak and the OUT baseline "
        "at 0, 1 and 3 nA, and give the start-up time and the settling after a RANGE change at 0 "
        "and 3 nA, all with BLH high. Note that a larger leakage lowers the reset's resistance, so "
        "the CSA decays faster and the leakage adds more shot noise.")
    add("")
    held = leakage_limits(leakage)
    worst = min(held, key=lambda corner: held[corner])
    wide = sorted(corner for corner in held if held[corner] >= 10)
    slopes = leakage_slopes(leakage)
    add(f"Beyond the specified range, with BLH high, the 20 fC peak stays within 2% of its 1 nA "
        f"value up to 10 nA or more at {', '.join(wide)} in both ranges, and up to "
        f"{held[worst]:g} nA at {worst}, where the reset's drop closes the top of the CSA window "
        f"({peak_shift(leakage, worst, 'fast', 5.0):+.1f}% at 5 nA and "
        f"{peak_shift(leakage, worst, 'fast', 10.0):+.1f}% at 10 nA in the 250 ns range). "
        + ("The charge amplifier stops, with no pulse at OUT, at "
           + ", ".join(sorted({f"{row['leak_na']:g} nA at {row['corner']}" for row in leakage.rows
                               if row["status"] != "ok"})) + ". "
           if any(row["status"] != "ok" for row in leakage.rows) else "")
        + f"With BLH low the OUT baseline moves by {slopes['fast'][0]:.1f} to "
        f"{slopes['fast'][1]:.1f} mV per nA in the 250 ns range and {slopes['slow'][0]:.1f} to "
        f"{slopes['slow'][1]:.1f} mV per nA in the 1 us range over the corners, and the holder "
        "takes that out until its correction runs out of range. " + source(leakage))
    add("")
    add("### Reference current")
    add("")
    add("IREF takes 10 uA from a current source that pushes into the pin. The testbenches model "
        "the source with 1 MOhm and 2 pF, and every figure here was made with that reference. "
        "The bias tree mirrors this current into every branch of the channel. Its filtered gate "
        "lines and the baseline holder's release, described below, set the start-up time in the "
        "table above. OUT comes within 1 mV later than 500 us at slow_cold, because its last "
        "millivolts follow V1RF, which settles more slowly.")
    add("")
    add("### Baseline holder")
    add("")
    add("With BLH high, the holder compares OUT with V1RF and feeds a slow correction current "
        "into the shaper's summing node, so the OUT baseline is held at V1RF. Its gain is much "
        "larger while OUT is above V1RF (the fast direction) than below it (the slow direction), "
        "so the negative-going pulses move the correction little. The holder does not take out "
        "slow supply motion, because V1RF, the level it holds OUT at, follows VDD.")
    add("")
    add("At power-up the hold node is parked at a preset that sets a correction of about 0.3 uA "
        "out of the summing node, which is more than 3 nA of leakage calls for in either range. "
        "It stays parked until V1RF has come up and a further 200 to 350 us have passed. While "
        "the holder is parked with BLH high, OUT therefore sits above V1RF, in the start-up runs "
        "of the recorded run at tt by about 13 mV in the 250 ns range and by 61 mV (0 nA) to "
        "33 mV (3 nA) in the 1 us range. Once released, OUT comes down to V1RF in "
        "the fast direction within the start-up times in the table. With BLH low the correction "
        "is disconnected and the hold node is parked at the same preset, which gives the first "
        "release's channel. Raising BLH releases the holder at once: the preset's correction "
        "lifts OUT above V1RF, by up to 19 mV in the 250 ns range and up to 70 mV in the 1 us "
        "range, and the holder brings it down in the fast direction. In the 1 us range OUT "
        "passes V1RF by 2 to 6 mV on the way, and those last millivolts come back in the slow "
        "direction, which sets the settling time (blh_raise_settle in the table, at tt, "
        "slow_cold and slow_hot; the OUT levels and the fast corners, 5 to 62 us, come from a "
        "scratch copy of the blh_settle bench with a 400 us window at every corner on the tree "
        "of commit aea4912, outside CI). The testbenches drive BLH through 1 kOhm.")
    add("")
    add("Each RANGE edge pulls the hold node down by a fixed step of about 0.12 to 0.15 V. A "
        "0.5 uA sink is switched onto it for about 4 to 6 us, timed by an RC of poly resistor "
        "and MIM capacitor, and the fast direction is held off meanwhile. The hold node then "
        "lies below the working value of either range, and the holder always settles a range "
        "change from the fast side. The settling times are in the table.")
    add("")
    add("### Test charge")
    add("")
    add("The injector couples CAL to IN through Cinj, 100 fF made of two MIM units of Cf's size "
        "in series, so the test charge tracks Cf. With CAL_EN high, a falling step of V on CAL "
        "injects 100 fF times V with the sign of the detector's electrons, so each femtocoulomb "
        "takes 10 mV of step (a 0.2 V step stands for 20 fC). CAL must stay between 0 and 0.4 V, "
        "and the testbenches drive it from 50 Ohm with 5 ns edges. With CAL_EN low the injector's "
        "far plate is held at VSS, so a step on a CAL line shared by several channels injects "
        "nothing into a disabled one. The testbenches hold CAL_EN low except in the calibration "
        "runs.")
    add("")
    typical = signoff_values(signoff, "cal_ratio_typical")
    spread = signoff_values(signoff, "cal_ratio")
    match = signoff_values(signoff, "cal_match")
    gains = signoff_values(signoff, "gain")
    if typical and spread and match and set(spread) <= set(gains):
        low, high = min(spread, key=spread.get), max(spread, key=spread.get)
        per_volt = {corner: spread[corner] * gains[corner] * 100 for corner in spread}
        add(f"Against the same charge from the detector, the test charge gives {typical['tt']:.3f} of "
            f"the detector's peak at tt. Over the corners the ratio follows the MIM capacitance, "
            f"from {spread[low]:.3f} ({low}) to {spread[high]:.3f} ({high}). Cf is a MIM capacitor "
            "too, so OUT's step for a given CAL step moves much less: "
            f"{min(per_volt.values()):.0f} to {max(per_volt.values()):.0f} mV per volt of CAL over the "
            "corners in the 250 ns range, against the detector gain's spread in the table. The test "
            "charge therefore checks a channel's response, but it sets an absolute charge scale only "
            "to the MIM's spread. Between channels on one die it matches to "
            f"{next(iter(match.values())):.5f} (sigma over mean, fixed-seed mismatch run of 20 "
            "samples at tt), so a common CAL line lines the tile's gains up with each other. "
            + run_note(signoff))
    else:
        add("The test charge's accuracy rows are not in the recorded run.")
    add("")
    add("### Changing the range")
    add("")
    add("RANGE is a static level. With BLH high, a RANGE change moves OUT by some tens of "
        "millivolts (see the excursion row of the table), and OUT comes back within 1 mV of the "
        "new range's baseline within the settling times in the table. This holds in both "
        "directions and at 0 to 3 nA of leakage. A pulse that arrives before OUT has settled is "
        "measured from a moving baseline, and the peak error row gives that error for a 20 fC "
        "pulse 20 us after the change.")
    add("")
    add("### Supply")
    add("")
    high = supply_summary.select(blh="high")
    flat = [row["gain_100hz_db"] for row in supply_summary.rows]
    peaks = [row["peak_db"] for row in supply_summary.rows]
    densities = {key: min(row["vdd_noise_nv"] for row in high if row["range"] == key)
                 for key in ("fast", "slow")}
    worst = {key: min((row for row in high if row["range"] == key), key=lambda row: row["vdd_noise_nv"])
             for key in ("fast", "slow")}
    add("The input transistor's source is VDD while the detector returns to VSS, so supply "
        "ripple moves CORE by Cdet/Cf times itself and reaches OUT as if it were signal. The gain "
        f"from VDD to OUT peaks at {min(peaks):.1f} to {max(peaks):.1f} dB, in the shaping band of "
        "each range, and stays at "
        f"{min(flat):.2f} to {max(flat):.2f} dB at 100 Hz with BLH high or low. The holder does not "
        "take slow supply motion out, because V1RF, the level it holds OUT at, follows VDD. White "
        "noise on VDD adds 10% to the ENC at "
        f"{densities['fast']:.1f} nV/sqrt(Hz) in the 250 ns range ({worst['fast']['corner']}) and "
        f"{densities['slow']:.1f} nV/sqrt(Hz) in the 1 us range ({worst['slow']['corner']}), the "
        "lowest over the corners with BLH high. So the input stage needs a quiet supply of its "
        "own in the tile, filtered against VSS, or the detector's return must be referred to VDD "
        "instead of VSS, so that IN and the detector's far side move together and Cdet takes no "
        "charge. " + source(supply_summary))
    add("")
    add("### Overload")
    add("")
    by_charge = {}
    for row in overloads.rows:
        by_charge.setdefault(row["charge_fc"], []).append(row)
    parts = []
    for charge, rows in sorted(by_charge.items()):
        fastest = min(rows, key=lambda row: row["recovery_us"])
        slowest = max(rows, key=lambda row: row["recovery_us"])
        parts.append(f"after {charge:g} fC within {fastest['recovery_us']:.0f} us "
                     f"({fastest['corner']}, {RANGE_NAMES[fastest['range']]}) to "
                     f"{slowest['recovery_us']:.0f} us ({slowest['corner']}, "
                     f"{RANGE_NAMES[slowest['range']]})")
    lowest = min(overloads.rows, key=lambda row: row["in_min_v"])
    add("A charge beyond the top of the window drives CORE to VDD, and the CSA stays there until "
        "the reset has carried the charge away. After a brief first move above its baseline, OUT "
        "sits below it until the CSA has recovered. With BLH high, OUT comes back within 1 mV of "
        "its baseline " + " and ".join(parts) + ", with "
        f"at most {max(row['overshoot_mv'] for row in overloads.rows):.1f} mV of overshoot. "
        f"IN falls as low as {lowest['in_min_v']:.2f} V ({lowest['corner']}, "
        f"{lowest['charge_fc']:g} fC). No pad diode is modelled, and the input's junctions begin "
        "to conduct once IN goes below VSS, so these figures hold for the channel alone. "
        + source(overloads))
    add("")
    add("## Pulse shape")
    add("")
    add(f"![20 fC pulse]({relative('pulse.png')})")
    add("")
    add("| Corner | Range | Peak (mV) | Peaking time (ns) | Gain (mV/fC) | Baseline (V) | View |")
    add("|---|---|---|---|---|---|---|")
    for row in pulse.rows:
        add(f"| {row['corner']} | {RANGE_NAMES[row['range']]} | {row['peak_mv']:.2f} | "
            f"{row['tpeak_ns']:.1f} | {row['gain_mv_fc']:.3f} | {row['baseline_v']:.4f} | "
            f"{VIEW_NAMES.get(row['view'], row['view'])} |")
    add("")
    add(source(pulse) + f" {pulse.comments[1]}." if len(pulse.comments) > 1 else source(pulse))
    add("")
    add("## Noise against detector capacitance")
    add("")
    add(f"![ENC against detector capacitance]({relative('enc_cdet.png')})")
    add("")
    capacitances = sorted({row["cdet_pf"] for row in enc.rows})
    add("| Detector (pF) | " + " | ".join(f"{c:g}" for c in capacitances) + " |")
    add("|---" * (len(capacitances) + 1) + "|")
    for key in ("fast", "slow"):
        cells = []
        for c in capacitances:
            cells.append(f"{value_at(enc, 'enc_e', range=key, cdet_pf=c):.1f}")
        add(f"| ENC, {RANGE_NAMES[key]} (e rms) | " + " | ".join(cells) + " |")
    add("")
    views = sorted({VIEW_NAMES.get(row["view"], row["view"]) for row in enc.rows})
    add(f"At tt, on the {', '.join(views)}. " + source(enc)
        + (f" {enc.comments[1]}." if len(enc.comments) > 1 else ""))
    add("")
    add("## Linearity")
    add("")
    charges = sorted({row["charge_fc"] for row in linearity.rows})
    add(f"![Linearity]({relative('linearity.png')})")
    add("")
    add(f"The model's gain is recorded at {len(charges)} charges from {charges[0]:g} to "
        f"{charges[-1]:g} fC in both ranges at every corner. The nonlinearity is the largest "
        "deviation from the best-fit line, in percent of full scale.")
    add("")
    add("| Corner | Range | Model gain (mV/fC) | Model nonlinearity (%) | Transistor nonlinearity (%) |")
    add("|---|---|---|---|---|")
    for row in summary.rows:
        add(f"| {row['corner']} | {RANGE_NAMES[row['range']]} | {row['model_gain_mv_fc']:.3f} | "
            f"{row['model_inl_pct']:.2f} | {row['transistor_inl_pct']:.2f} |")
    add("")
    add(source(summary, linearity))
    add("")
    add("## Counting rate")
    add("")
    add(f"![Peak shift, loss and baseline shift against rate]({relative('rate.png')})")
    add("")
    add("| Range | BLH | Rate (counts/s) | Pulses | Peak shift (%) | Lost (%) | Baseline shift (mV) |")
    add("|---|---|---|---|---|---|---|")
    for row in rate.rows:
        add(f"| {RANGE_NAMES[row['range']]} | {'high' if row['blh'] == 'on' else 'low'} | "
            f"{row['rate_cps']:.0f} | {row['pulses']:.0f} | {row['peak_shift_pct']:.2f} | "
            f"{row['lost_pct']:.2f} | {row['baseline_shift_mv']:.3f} |")
    add("")
    add("The counting-rate figures are simulated on the model, with its baseline holder, with "
        "seeded Poisson arrivals of the 140 keV line. The baseline shift is OUT just before an "
        "arrival that follows five quiet peaking times, against OUT before the train. "
        + source(rate))
    add("")
    add("## Leakage")
    add("")
    add(f"![20 fC peak and OUT baseline against leakage]({relative('leakage.png')})")
    add("")
    add("| Corner | Peak within 2% of 1 nA, BLH high, up to (nA) | Peak at 10 nA, 250 ns / 1 us (%) | "
        "Baseline, BLH low, 250 ns / 1 us (mV per nA) |")
    add("|---|---|---|---|")
    per_corner = leakage_slopes(leakage, each=True)
    for corner, limit in held.items():
        add(f"| {corner} | {limit:g} | {peak_shift(leakage, corner, 'fast', 10.0):+.2f} / "
            f"{peak_shift(leakage, corner, 'slow', 10.0):+.2f} | "
            f"{per_corner[corner]['fast']:.2f} / {per_corner[corner]['slow']:.2f} |")
    add("")
    add(f"On the {view_of(leakage)}. " + source(leakage)
        + (f" {leakage.comments[1]}." if len(leakage.comments) > 1 else ""))
    add("")
    add("## Supply rejection")
    add("")
    add(f"![Gain from VDD to OUT]({relative('supply.png')})")
    add("")
    add("| Corner | Range | Peak gain, BLH high (low) (dB) | At (kHz) | Gain at 100 Hz (dB) | "
        "ENC (e rms) | VDD noise for +10% ENC (nV/sqrt(Hz)) |")
    add("|---|---|---|---|---|---|---|")
    for row in supply_summary.select(blh="high"):
        low = value_at(supply_summary, "peak_db", corner=row["corner"], range=row["range"], blh="low")
        add(f"| {row['corner']} | {RANGE_NAMES[row['range']]} | {row['peak_db']:.1f} ({low:.1f}) | "
            f"{row['peak_khz']:.0f} | {row['gain_100hz_db']:.2f} | {row['enc_e']:.1f} | "
            f"{row['vdd_noise_nv']:.2f} |")
    add("")
    add(f"On the {view_of(supply_summary)}. " + source(supply_summary)
        + (f" {supply_summary.comments[1]}." if len(supply_summary.comments) > 1 else ""))
    add("")
    add("## Overload recovery")
    add("")
    add(f"![OUT after an overload]({relative('overload.png')})")
    add("")
    add("| Corner | Range | Charge (fC) | Recovery to 1 mV (us) | Overshoot (mV) | CORE at VDD (us) | "
        "Lowest IN (V) |")
    add("|---|---|---|---|---|---|---|")
    for row in overloads.rows:
        add(f"| {row['corner']} | {RANGE_NAMES[row['range']]} | {row['charge_fc']:g} | "
            f"{row['recovery_us']:.1f} | {row['overshoot_mv']:.2f} | {row['core_rail_us']:.1f} | "
            f"{row['in_min_v']:.3f} |")
    add("")
    add(f"BLH high, on the {view_of(overloads)}. " + source(overloads)
        + (f" {overloads.comments[1]}." if len(overloads.comments) > 1 else ""))
    add("")
    add("## Model")
    add("")
    add("The Verilog-A model carries the CSA with its reset and the top of its window, the "
        "pole-zero, the CR-RC shaper in both ranges, the baseline holder with BLH and the test "
        "charge with CAL and CAL_EN. It takes its parameters from block simulations at each "
        "corner: the CSA with its bias tree into the differentiator, whose far end is held; the "
        "shaper amplifier driven with that current; the holder alone with OUT swept and stepped; "
        "and the injector. The sign-off's model bench compares it with the channel at every "
        "corner: the 20 fC pulse in both ranges, and in the 1 us range OUT's largest move above "
        "its baseline after 40 fC with BLH high, which the holder sets.")
    add("")
    add("| Corner | Range | Peak, channel and model (mV) | Error (%) | Peaking time, channel and model (ns) | "
        "Recovery move, channel and model (mV) |")
    add("|---|---|---|---|---|---|")
    for corner in sorted({row["corner"] for row in compare.rows}, key=lambda c: (c != "tt", c)):
        for key in ("fast", "slow"):
            def pair(figure, digits):
                rows = compare.select(corner=corner, range=key, figure=figure)
                return (f"{rows[0]['transistor']:.{digits}f}, {rows[0]['model']:.{digits}f}"
                        if rows else "")
            peak = compare.select(corner=corner, range=key, figure="peak")
            if not peak:
                raise DatasheetError(f"{compare.path}: no peak at {corner} in the {key} range")
            error = abs(peak[0]["model"] / peak[0]["transistor"] - 1) * 100
            add(f"| {corner} | {RANGE_NAMES[key]} | {pair('peak', 2)} | {error:.2f} | "
                f"{pair('tpeak', 1)} | {pair('recovery', 3)} |")
    add("")
    add(source(compare))
    add("")
    add("The fitted parameters at each corner:")
    add("")
    corners = sorted({row["corner"] for row in model_fit.rows}, key=lambda c: (c != "tt", c))
    add("| Parameter | Unit | " + " | ".join(corners) + " | View |")
    add("|---" * (len(corners) + 3) + "|")
    parameters = list(dict.fromkeys(row["parameter"] for row in model_fit.rows))
    for parameter in parameters:
        rows = model_fit.select(parameter=parameter)
        by_corner = {row["corner"]: row["value"] for row in rows}
        view = ", ".join(sorted({row["view"] for row in rows}))
        add(f"| {parameter} | {rows[0]['unit']} | "
            + " | ".join(f"{by_corner[c]:.4g}" if c in by_corner else "" for c in corners)
            + f" | {view} |")
    add("")
    add(source(model_fit))
    add("")
    add("## Layout")
    add("")
    add(f"![CSA core layout]({relative('csa_core_layout.png')})")
    add("")
    layout = (doc / "csa_core_layout.png").resolve()
    layout_commit = (_git("log", "-1", "--format=%h", "--", str(layout)).strip()
                     if layout.is_relative_to(ROOT) else "")
    add("The CSA core is drawn by a klayout.db script on the kit's layers, and checked by Magic "
        "DRC, netgen LVS and extraction. The other blocks are not drawn, and every figure "
        "here simulates them as schematics. The picture is made by make layout-png"
        + (f" and was last committed at {layout_commit}." if layout_commit else ", and is not committed."))
    add("")
    text = "\n".join(out)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return text


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slota.datasheet", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    record = commands.add_parser("record-signoff", help="record the last whole signoff run")
    record.add_argument("--run", type=Path, default=SIGNOFF_RUN)
    record.add_argument("--record", type=Path, default=RECORDS / "signoff_slota.csv")
    diagram = commands.add_parser("block-diagram", help="draw the block diagram alone")
    diagram.add_argument("--output", type=Path, default=DOC / "block_diagram.png")
    make = commands.add_parser("build", help="write the datasheet from the records")
    make.add_argument("--records", type=Path, default=RECORDS)
    make.add_argument("--doc", type=Path, default=DOC, help="folder of the plots")
    make.add_argument("--output", type=Path, default=DOC / "datasheet.md")
    args = parser.parse_args(argv)

    try:
        if args.command == "record-signoff":
            rows = record_signoff(args.run, args.record)
            print(f"{args.record}: {len(rows)} rows from {args.run}")
        elif args.command == "block-diagram":
            draw_block_diagram(args.output)
        else:
            draw_block_diagram(args.doc / "block_diagram.png")
            build(args.records, args.doc, args.output)
            print(f"{args.output} written")
    except (RecordError, DatasheetError) as error:
        for line in str(error).splitlines():
            print(f"datasheet error: {line}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
