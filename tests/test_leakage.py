"""Leakage record: run folders of a small sweep built from synthetic CR-RC pulses."""

import shutil

import numpy as np
import pytest

from slota import leakage, pulse
from slota.leakage import Point, Settings
from slota.records import RecordError, read_record
from slota.waveform import InputError

SETTINGS = Settings(start=1e-6, charge=20e-15, join=4e-6, stop=51e-6)
CORNERS = ("tt", "fast_hot")
LEAKAGES = (0, 1, 3, 20)
TAU = 250e-9


def grids():
    return np.linspace(0.0, 4e-6, 801), np.linspace(0.0, 51e-6, 1021)


def channel(time, base=1.25, peak=0.1, under=0.003, slow=5e-6, drift=0.0, lag=0.0):
    """OUT falling by ``peak`` at 1 us plus a positive tail of ``under`` times the peak at 1 us + ``slow``.

    ``lag`` adds a slow tail on the pulse's own side, ``drift`` a ramp from t = 0.
    """
    x = np.clip((time - SETTINGS.start) / TAU, 0.0, None)
    y = np.clip((time - SETTINGS.start) / slow, 0.0, None)
    z = np.clip(time - SETTINGS.start, 0.0, None)
    tail = under * peak * np.e * y * np.exp(-y)
    return base - peak * x * np.exp(1.0 - x) + tail - lag * peak * (z > 0) * np.exp(-z / 30e-6) \
        + drift * time


def traces(tail_offset=0.0, **settings):
    """The pulse run and the tail run of one point; ``tail_offset`` moves the tail run after 1 us."""
    fine, coarse = grids()
    return ((fine, channel(fine, **settings)),
            (coarse, channel(coarse, **settings) + tail_offset * (coarse > SETTINGS.start)))


@pytest.fixture
def sweep(tmp_path, write_table):
    """sweep(change) writes every run folder of CORNERS and LEAKAGES; change(point) returns
    traces() keywords, None for a run with no traces, or a path to copy as its pulse.txt."""
    def build(change=lambda point: {}):
        runs = tmp_path / "runs" / "leakage" / "spec" / "leakage"
        for corner in CORNERS:
            for slow, key in ((0, "fast"), (1, "slow")):
                for blh_on, blh in ((1, "high"), (0, "low")):
                    for leak in LEAKAGES:
                        text = "0.0" if leak == 0 else f"{leak}n"
                        folder = runs / f"{corner}_blh_on_{blh_on}.0_leak_{text}_range_slow_{slow}.0"
                        folder.mkdir(parents=True)
                        (folder / "run.log").write_text("No. of Data Rows : 1\n")
                        settings = {"base": 1.25 - 0.002 * leak * (blh == "low"),
                                    "peak": 0.1 * (1 - 0.004 * leak)}
                        extra = change(Point(corner, key, blh, float(leak)))
                        if extra is None:
                            continue
                        runs_of_point = traces(**settings) if not isinstance(extra, dict) \
                            else traces(**(settings | extra))
                        for name, (time, out) in zip(("pulse.txt", "tail.txt"), runs_of_point):
                            write_table(folder / name, ["time", "out"], time, out)
                        if not isinstance(extra, dict):
                            shutil.copy(extra, folder / "pulse.txt")
        return tmp_path / "runs" / "leakage"
    return build


def collect(folder):
    return leakage.collect(folder, SETTINGS, CORNERS, LEAKAGES)


# deck and folder names

def test_deck_settings_match_the_bench():
    settings = leakage.deck_settings()
    assert settings.start == pytest.approx(1e-6)
    assert settings.charge == pytest.approx(20e-15)
    assert settings.join == pytest.approx(4e-6)
    assert settings.stop == pytest.approx(51e-6)


@pytest.mark.parametrize("text", [
    "title\n.param q=20f\n.control\ntran 1n 4u\ntran 5n 51u 0 20n\n.endc\n",
    "title\n.param q=20f tstart=1u\n.control\ntran 5n 51u\n.endc\n",
    "title\n.param q=20f tstart=1u\n.control\ntran 1n 4u\ntran 5n\n.endc\n",
    "title\n.param q=20f tstart=1u\n.control\ntran 1n 60u\ntran 5n 51u\n.endc\n",
    "title\n.param q=twenty tstart=1u\n.control\ntran 1n 4u\ntran 5n 51u\n.endc\n",
])
def test_garbled_deck_fails(tmp_path, text):
    deck = tmp_path / "leakage.sp"
    deck.write_text(text)
    with pytest.raises(RecordError):
        leakage.deck_settings(deck)


@pytest.mark.parametrize("name, point", [
    ("slow_hot_blh_on_1.0_leak_3n_range_slow_0.0", Point("slow_hot", "fast", "high", 3.0)),
    ("tt_blh_on_0.0_leak_0.0_range_slow_1.0", Point("tt", "slow", "low", 0.0)),
    ("fast_hot_blh_on_1_leak_20n_range_slow_1", Point("fast_hot", "slow", "high", 20.0)),
])
def test_folder_names_are_read(name, point):
    assert leakage.parse_folder(name, ("tt", "slow_hot", "fast_hot")) == point


@pytest.mark.parametrize("name", [
    "ss_blh_on_1.0_leak_3n_range_slow_0.0",
    "tt_blh_on_1.0_leak_3n_range_slow_2.0",
    "tt_blh_on_0.5_leak_3n_range_slow_0.0",
    "tt_blh_on_1.0_leak_three_range_slow_0.0",
    "tt_leak_3n_range_slow_0.0",
])
def test_odd_folder_names_fail(name):
    with pytest.raises(RecordError):
        leakage.parse_folder(name, ("tt", "slow_hot"))


# one point

def test_pulse_with_undershoot_is_measured():
    status, figures = leakage.measure_point(*traces(), SETTINGS)
    assert status == "ok"
    assert figures["peak_mv"] == pytest.approx(-100.0, rel=2e-3)
    assert figures["tpeak_ns"] == pytest.approx(250.0, rel=0.01)
    assert figures["baseline_v"] == pytest.approx(1.25)
    assert figures["undershoot_pct"] == pytest.approx(0.3, abs=0.01)


def test_undershoot_inside_the_pulse_run_is_read():
    # the undershoot's extreme lies in the pulse run, ahead of the join at 4 us
    dense = np.linspace(0.0, 51e-6, 51001)
    whole = pulse.measure(dense, channel(dense, under=0.1, slow=1.5e-6), 1e-6, 20e-15)
    status, figures = leakage.measure_point(*traces(under=0.1, slow=1.5e-6), SETTINGS)
    assert status == "ok"
    assert 0.5 < figures["undershoot_pct"] == pytest.approx(whole.undershoot_pct, abs=0.005)


def test_drifting_baseline_is_not_measured():
    assert leakage.measure_point(*traces(drift=20.0), SETTINGS) == ("baseline drifts", {})


def test_runs_that_do_not_meet_are_not_joined():
    status, figures = leakage.measure_point(*traces(tail_offset=0.2e-3), SETTINGS)
    assert status == "pulse and tail runs disagree"
    assert "undershoot_pct" not in figures and "peak_mv" in figures


def test_small_step_at_the_join_is_accepted():
    status, figures = leakage.measure_point(*traces(tail_offset=0.05e-3), SETTINGS)
    assert status == "ok"


def test_undershoot_still_growing_is_not_read():
    status, figures = leakage.measure_point(*traces(under=0.01, slow=100e-6), SETTINGS)
    assert status == "tail not settled"
    assert "undershoot_pct" not in figures and "peak_mv" in figures


def test_undershoot_creeping_at_the_end_is_read():
    # 0.003% of the peak, still growing by some 0.0001 points over the last 5 us
    status, figures = leakage.measure_point(*traces(under=3e-5, slow=100e-6), SETTINGS)
    assert status == "ok"


def test_pulse_not_back_at_its_baseline_is_not_read():
    status, figures = leakage.measure_point(*traces(lag=0.01), SETTINGS)
    assert status == "tail not settled"
    assert "undershoot_pct" not in figures


def test_late_undershoot_ahead_of_the_tail_is_read():
    status, figures = leakage.measure_point(*traces(slow=40e-6), SETTINGS)
    assert status == "ok"
    assert figures["undershoot_pct"] == pytest.approx(0.3, abs=0.01)


def test_flat_trace_has_no_pulse():
    (fine, _), tail = traces()
    status, figures = leakage.measure_point((fine, np.full_like(fine, 1.6)), tail, SETTINGS)
    assert status == "no pulse"
    assert figures == {"baseline_v": pytest.approx(1.6)}


# the sweep

def test_sweep_rows_and_peak_shift(sweep):
    rows = collect(sweep())
    assert len(rows) == len(CORNERS) * 2 * 2 * len(LEAKAGES)
    assert [row["leak_na"] for row in rows[:len(LEAKAGES)]] == list(LEAKAGES)
    assert all(row["status"] == "ok" for row in rows)
    at = {(row["corner"], row["range"], row["blh"], row["leak_na"]): row for row in rows}
    assert at["tt", "fast", "high", 1]["peak_shift_pct"] == 0.0
    assert at["tt", "fast", "high", 20]["peak_shift_pct"] == pytest.approx(
        (0.92 / 0.996 - 1) * 100, abs=0.05)


def test_summary_gives_reach_and_baseline_slope(sweep):
    lines = leakage.summary(collect(sweep()))
    line = next(one for one in lines if (one["corner"], one["range"], one["blh"])
                == ("tt", "slow", "low"))
    # 3 nA is 0.8% below 1 nA and 20 nA 7.6%
    assert line["reach_na"] == 3
    assert line["baseline_mv_per_na"] == pytest.approx(-2.0, abs=0.01)
    assert line["baseline_move_mv"] == pytest.approx(-4.0, abs=0.01)
    assert "tt" in leakage.format_summary(lines)


def test_failed_run_is_written_as_such(sweep, cases):
    def change(point):
        if point == Point("fast_hot", "fast", "high", 20.0):
            return None
        return {}
    folder = sweep(change)
    run = folder / "spec" / "leakage" / "fast_hot_blh_on_1.0_leak_20n_range_slow_0.0"
    shutil.copy(cases / "leakage" / "timestep.log", run / "run.log")
    rows = collect(folder)
    row = next(row for row in rows if (row["corner"], row["range"], row["blh"], row["leak_na"])
               == ("fast_hot", "fast", "high", 20))
    assert row["status"] == "timestep too small"
    assert all(row[name] == "none" for name in leakage.MEASURED)
    assert leakage.failed_in_range(rows) == []


def test_run_without_its_tail_is_written_as_such(sweep, cases):
    folder = sweep()
    run = folder / "spec" / "leakage" / "fast_hot_blh_on_0.0_leak_20n_range_slow_1.0"
    (run / "tail.txt").unlink()
    shutil.copy(cases / "leakage" / "timestep.log", run / "run.log")
    row = next(row for row in collect(folder) if (row["corner"], row["range"], row["blh"],
                                                   row["leak_na"]) == ("fast_hot", "slow", "low", 20))
    assert row["status"] == "timestep too small" and row["peak_mv"] == "none"


def test_operating_point_failure_within_range_fails(sweep, cases):
    def change(point):
        return None if point == Point("tt", "slow", "low", 3.0) else {}
    folder = sweep(change)
    run = folder / "spec" / "leakage" / "tt_blh_on_0.0_leak_3n_range_slow_1.0"
    shutil.copy(cases / "leakage" / "no_operating_point.log", run / "run.log")
    failed = leakage.failed_in_range(collect(folder))
    assert [(row["corner"], row["leak_na"], row["status"]) for row in failed] == [
        ("tt", 3, "no operating point")]


def test_stopped_run_is_not_measured(sweep):
    def change(point):
        return {"peak": 0.0} if point.leak_na == 20 else {}
    folder = sweep(change)
    run = folder / "spec" / "leakage" / "tt_blh_on_1.0_leak_1n_range_slow_0.0"
    lines = (run / "tail.txt").read_text().splitlines()
    (run / "tail.txt").write_text("\n".join(lines[:500]) + "\n")
    rows = collect(folder)
    stopped = next(row for row in rows if (row["corner"], row["range"], row["blh"], row["leak_na"])
                   == ("tt", "fast", "high", 1))
    assert stopped["status"] == "simulation failed at 24.9 us"
    # the other points of that group have no reference to shift against
    others = [row for row in rows if (row["corner"], row["range"], row["blh"])
              == ("tt", "fast", "high") and row["leak_na"] != 1]
    assert {row["status"] for row in others} == {"no 1 nA reference", "no pulse"}
    assert all(row["peak_shift_pct"] == "none" for row in others)


def test_reference_without_pulse_leaves_shift_unmeasured(sweep):
    def change(point):
        return {"peak": 0.0} if point == Point("tt", "fast", "low", 1.0) else {}
    rows = collect(sweep(change))
    group = [row for row in rows if (row["corner"], row["range"], row["blh"]) == ("tt", "fast", "low")]
    assert [row["status"] for row in group] == ["no 1 nA reference", "no pulse",
                                                "no 1 nA reference", "no 1 nA reference"]


def test_garbled_trace_fails(sweep, cases):
    folder = sweep(lambda point: cases / "leakage" / "garbled_pulse.txt"
                   if point == Point("tt", "fast", "high", 0.0) else {})
    with pytest.raises(InputError, match="non-numeric"):
        collect(folder)


def test_missing_point_fails(sweep):
    folder = sweep()
    shutil.rmtree(folder / "spec" / "leakage" / "fast_hot_blh_on_0.0_leak_3n_range_slow_1.0")
    with pytest.raises(RecordError, match="1 of the 32 points have no run"):
        collect(folder)


def test_point_not_asked_for_fails(sweep):
    folder = sweep()
    (folder / "spec" / "leakage" / "tt_blh_on_1.0_leak_4n_range_slow_1.0").mkdir()
    with pytest.raises(RecordError, match="and 1 runs were not asked for"):
        collect(folder)


def test_no_runs_fail(tmp_path):
    with pytest.raises(RecordError, match="no such folder"):
        collect(tmp_path)


# the target

def test_every_sweep_goes_to_signoff(monkeypatch, tmp_path):
    from slota import enc_cdet
    calls = []
    monkeypatch.setattr(enc_cdet.shutil, "which", lambda name: "/usr/bin/" + name)
    monkeypatch.setattr(enc_cdet.subprocess, "run",
                        lambda command, **keywords: calls.append(command) or
                        type("Done", (), {"returncode": 1}))
    enc_cdet.signoff_sim("benches/records.toml", ["leakage"], tmp_path / "leakage", "tt",
                         ["leak=0,1n", "range_slow=0,1", "blh_on=1,0"])
    enc_cdet.signoff_sim("signoff/slota.toml", ["noise_fast"], tmp_path / "noise", "tt", "cdet=1p")
    assert calls[0][-6:] == ["--at", "leak=0,1n", "--at", "range_slow=0,1", "--at", "blh_on=1,0"]
    assert calls[1][-2:] == ["--at", "cdet=1p"]


@pytest.fixture
def offline(monkeypatch, tmp_path):
    """main() on a prepared sweep, with no signoff run."""
    monkeypatch.setattr(leakage, "LEAKAGES_NA", LEAKAGES)
    monkeypatch.setattr(leakage.corners, "load", lambda: dict.fromkeys(CORNERS))
    monkeypatch.setattr(leakage, "signoff_sim", lambda *args, **keywords: None)
    monkeypatch.setattr(leakage, "core_view_of_run", lambda folder: "extracted")
    record, picture = tmp_path / "leakage.csv", tmp_path / "leakage.png"
    return ["--runs", tmp_path / "runs", "--record", record, "--plot", picture], record, picture


def test_target_writes_record_and_plot(cli, sweep, offline):
    args, record, picture = offline
    sweep(lambda point: {"peak": 0.0} if point == Point("fast_hot", "fast", "high", 20.0) else {})
    run = cli(leakage.main, *args)
    assert run.code == 0, run.err
    written = read_record(record, leakage.COLUMNS)
    assert written.generator.startswith("generated by make leakage (python -m slota.leakage)")
    assert len(written.rows) == 32
    beyond = written.select(corner="fast_hot", range="fast", blh="high", leak_na="20.0")
    assert beyond[0]["status"] == "no pulse" and beyond[0]["peak_mv"] == "none"
    assert picture.stat().st_size > 0
    assert "beyond 10 nA: fast_hot fast BLH high 20 nA: no pulse" in run.out


def test_target_fails_on_a_point_within_range(cli, sweep, offline):
    args, record, picture = offline
    sweep(lambda point: {"under": 0.01, "slow": 100e-6}
          if point == Point("tt", "slow", "high", 3.0) else {})
    run = cli(leakage.main, *args)
    assert run.code == 1
    assert "tt slow BLH high 3 nA: tail not settled" in run.err
    assert not record.exists() and not picture.exists()
