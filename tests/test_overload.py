"""Recovery after an overload, on piecewise traces with known answers."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from slota import overload

REPO = Path(__file__).resolve().parents[1]
BASE, VDD, START, END = 1.25, 1.8, 5e-6, 505e-6
US = 1e-6


def trace(points, tail=None, start=START, end=END):
    """Time and OUT through (time, level) corners, then ``tail(t)`` after the last corner."""
    times, levels = zip(*points)
    fine = np.arange(0.0, end + 1e-12, 0.05 * US)
    t = np.unique(np.round(np.concatenate([fine, times]), 13))
    out = np.interp(t, times, levels)
    if tail is not None:
        later = t > times[-1]
        out[later] = tail(t[later])
    return t, out


# OUT falls 0.5 V in 250 ns, comes back to 35 mV low by 6 us and stays there until 105 us, then
# overshoots to +4 mV at 106 us and decays with 5 us, inside 1 mV after 5 us ln 4
HELD = [(0, BASE), (START, BASE), (5.25 * US, BASE - 0.5), (6 * US, BASE - 35e-3),
        (105 * US, BASE - 35e-3), (106 * US, BASE + 4e-3)]


def held_tail(t):
    return BASE + 4e-3 * np.exp(-(t - 106 * US) / (5 * US))


@pytest.fixture
def write_run(tmp_path, write_table):
    def write(points=HELD, tail=held_tail, core=None, vin=None, name="overload.txt", end=END):
        t, out = trace(points, tail, end=end)
        core_v = np.full(t.size, 1.3) if core is None else core(t)
        vin_v = np.full(t.size, 1.2) if vin is None else vin(t)
        return write_table(tmp_path / name, ["time", "out", "in", "core", "vdd"], t, out, vin_v,
                           core_v, np.full(t.size, VDD))
    return write


def test_held_low_then_overshoot(cli, write_run):
    # CORE sits 10 mV under VDD from 5 to 50 us, with 1 us edges from and to 1.3 V
    def core(t):
        return np.interp(t, [0, START, 6 * US, 50 * US, 51 * US, 1], [1.3, 1.3, VDD - 0.01,
                                                                       VDD - 0.01, 1.3, 1.3])

    def vin(t):
        return np.interp(t, [0, START, 5.25 * US, 20 * US, 1], [1.2, 1.2, -0.1, 1.2, 1.2])

    run = cli(overload.main, "measure", write_run(core=core, vin=vin))
    assert run.code == 0, run.err
    fig = run.figures
    assert fig["baseline_v"] == pytest.approx(BASE)
    assert fig["peak_mv"] == pytest.approx(-500.0)
    assert fig["recovery_us"] == pytest.approx(101 + 5 * math.log(4), abs=1e-3)
    assert fig["overshoot_mv"] == pytest.approx(4.0, rel=1e-6)
    assert fig["out_rail_us"] == 0.0
    # 44 us flat plus the share of each 0.49 V edge that lies within 50 mV of VDD
    assert fig["core_rail_us"] == pytest.approx(44 + 2 * 0.04 / 0.49, rel=1e-6)
    assert fig["in_min_v"] == pytest.approx(-0.1)


def test_time_at_the_lower_rail(cli, write_run):
    # OUT falls to 0 V in 250 ns, stays for 2 us and climbs to 35 mV low in 750 ns
    points = [(0, BASE), (START, BASE), (5.25 * US, 0.0), (7.25 * US, 0.0),
              (8 * US, BASE - 35e-3), (105 * US, BASE - 35e-3), (106 * US, BASE + 4e-3)]
    run = cli(overload.main, "measure", write_run(points))
    assert run.code == 0, run.err
    rail = 2 + 0.25 * 0.05 / BASE + 0.75 * 0.05 / (BASE - 35e-3)
    assert run.figures["out_rail_us"] == pytest.approx(rail, rel=1e-6)
    assert run.figures["peak_mv"] == pytest.approx(-BASE * 1e3)


def test_no_overshoot_is_zero(cli, write_run):
    # a plain return from below with no crossing of the baseline
    run = cli(overload.main, "measure",
              write_run(HELD[:3], lambda t: BASE - 0.5 * np.exp(-(t - 5.25 * US) / (2 * US))))
    assert run.code == 0, run.err
    assert run.figures["overshoot_mv"] == 0.0
    assert run.figures["recovery_us"] == pytest.approx(0.25 + 2 * math.log(500), abs=1e-3)


def test_never_settles(cli, write_run):
    # 35 mV low, returning with 300 us, is still 5 mV off at the end
    run = cli(overload.main, "measure",
              write_run(HELD[:4], lambda t: BASE - 35e-3 * np.exp(-(t - 6 * US) / (300 * US))))
    run.assert_failed()
    assert "has not settled" in run.err


def test_settles_too_late_in_the_window(cli, write_run):
    # back inside 1 mV at 300 us, with 205 us left, less than the 295 us it took
    points = HELD[:5] + [(300 * US, BASE - 35e-3), (305 * US, BASE)]
    run = cli(overload.main, "measure", write_run(points, tail=lambda t: np.full(t.size, BASE)))
    run.assert_failed()
    assert "not shown settled" in run.err


def test_baseline_moving_before_the_pulse(cli, write_run):
    points = [(0, BASE - 1e-3)] + HELD[1:]
    run = cli(overload.main, "measure", write_run(points))
    run.assert_failed()
    assert "before the pulse" in run.err


def test_no_pulse(cli, write_run):
    run = cli(overload.main, "measure", write_run([(0, BASE), (END, BASE)], tail=None))
    run.assert_failed()
    assert "no pulse" in run.err


def test_start_outside_the_run(cli, write_run):
    run = cli(overload.main, "measure", write_run(), "--start", 600e-6)
    run.assert_failed()
    assert "outside the run" in run.err


@pytest.mark.parametrize("case, message", [
    ("short.txt", "not shown settled"),
    ("garbled.txt", "columns where the header has"),
    ("no_core.txt", "no column 'core'"),
    ("header_only.txt", "no data rows"),
])
def test_bad_files(cli, cases, case, message):
    run = cli(overload.main, "measure", cases / "overload" / case)
    run.assert_failed()
    assert message in run.err


def test_missing_file(cli, tmp_path):
    run = cli(overload.main, "measure", tmp_path / "overload.txt")
    run.assert_failed()
    assert "no such file" in run.err


def test_time_inside_linear_segments():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert overload.time_inside(t, v, 0.5, 2.0) == pytest.approx(0.5 + 1.0 + 0.5)
    assert overload.time_inside(t, v, -1.0, -0.5) == 0.0
    assert overload.time_inside(t, np.zeros(4), -1e-3, 1e-3) == 3.0


def test_missing_run_folder_names_the_log(tmp_path):
    with pytest.raises(overload.RecordError, match=r"fast_hot_q_2p_range_slow_1\.0.*\.log"):
        overload.run_folder(tmp_path / "runs", "fast_hot", "2p", 1)


def test_no_subcommand_is_refused(capsys):
    assert overload.main(["measure"]) == 2
    assert overload.main([]) == 2
    assert "usage" in capsys.readouterr().err


def test_deck_pulse_start_and_window():
    deck = (REPO / "benches" / "overload.sp").read_text()
    params = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param (.*)$", deck, re.M)[1]))
    assert params["tstart"] == "5u" and math.isclose(overload.START, 5e-6)
    end = re.search(r"^tran \S+ (\d+)u ", deck, re.M)
    assert end and float(end[1]) * US >= overload.START + 2 * overload.MIN_HOLD
