"""Crossing table from signoff sim output with known figures, rows and a failed run."""

import pytest

from slota import crossings

CASES_DIR = "tests/cases/crossings"


@pytest.fixture(autouse=True)
def _from_root(monkeypatch, cases):
    # configurations name their includes from the project's root, as signoff reads them
    monkeypatch.chdir(cases.parents[1])


def arguments(benches, corners, *figures):
    out = [CASES_DIR, "--config", f"{CASES_DIR}/limits.toml"]
    for bench in benches:
        out += ["--bench", bench]
    for corner in corners:
        out += ["--corner", corner]
    for figure in figures:
        out += ["--figure", figure]
    return out


def cells(text, label):
    line = next(line for line in text.splitlines() if line.startswith(f"| {label} |"))
    return [cell.strip() for cell in line.strip("|").split("|")][1:]


@pytest.mark.parametrize("corners", [["hot", "cold"], ["cold", "hot"]])
def test_columns_follow_the_corners(cli, corners):
    run = cli(crossings.main, *arguments(["pulse_fast"], corners))
    assert run.code == 0, run.err
    by_corner = {"hot": ("213.84", "5.5569", "met on the schematic, 5.556915 mV/fC"),
                 "cold": ("301.2", "4.393", "met on the schematic, 4.393 mV/fC")}
    assert cells(run.out, "pulse_fast.tpeak_schematic_ns") == [by_corner[c][0] for c in corners]
    assert cells(run.out, "pulse_fast.gain_mv_fc") == [by_corner[c][1] for c in corners]
    assert cells(run.out, "gain") == [by_corner[c][2] for c in corners]
    assert cells(run.out, "Figure") == corners


def test_rows_of_one_corner_are_left_out(cli):
    run = cli(crossings.main, *arguments(["pulse_fast"], ["hot", "cold"]))
    assert "| gain_typical |" not in run.out
    assert cells(run.out, "tpeak_250ns") == ["not measured", "not measured"]


def test_figures_are_filtered(cli):
    run = cli(crossings.main, *arguments(["pulse_fast", "linearity"], ["hot"],
                                         r"\.gain_mv_fc", r"^linearity\.inl"))
    assert run.code == 0, run.err
    assert "peak_mv" not in run.out and "baseline" not in run.out
    assert cells(run.out, "linearity.inl_pct (range_slow=0)") == ["2.3"]
    assert cells(run.out, "linearity.inl_pct (range_slow=1)") == ["1.9"]
    assert cells(run.out, "linearity") == ["missed on the schematic, 2.3 % of full scale"]


def test_failed_run_is_listed_and_fails(cli):
    run = cli(crossings.main, *arguments(["linearity"], ["hot", "cold"], "inl"))
    assert run.code == 1
    assert cells(run.out, "linearity.inl_pct (range_slow=0)") == ["2.3", ""]
    assert cells(run.out, "linearity.inl_pct (range_slow=1)") == ["1.9", "0.2"]
    assert "- cold: linearity range_slow=0: the measure baseline found nothing" in run.out


def test_corner_rows_follow_includes():
    assert crossings.corner_rows(crossings.Path(f"{CASES_DIR}/limits.toml")) == {
        "gain_typical", "gain_typical_here"}


@pytest.mark.parametrize("change, message", [
    ({"corners": ["warm"]}, "no such file"),
    ({"benches": ["undershoot"]}, "no such file"),
    ({"config": "tests/cases/limits_garbled.toml"}, "not TOML"),
    ({"config": "tests/cases/none.toml"}, "no such file"),
])
def test_missing_or_garbled_input_fails(cli, change, message):
    argv = arguments(change.get("benches", ["pulse_fast"]), change.get("corners", ["hot"]))
    if "config" in change:
        argv[2] = change["config"]
    run = cli(crossings.main, *argv)
    assert run.code == 2 and run.out == ""
    assert message in run.err


def test_log_without_figures_fails(cli, tmp_path):
    (tmp_path / "op.hot.log").write_text("Not a sign-off.\n")
    argv = arguments(["op"], ["hot"])
    argv[0] = str(tmp_path)
    run = cli(crossings.main, *argv)
    assert run.code == 2
    assert "no line of figures for op at hot" in run.err
