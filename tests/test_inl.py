"""Integral non-linearity against lines with known deviations."""

import numpy as np
import pytest

from slota import inl
from slota.inl import linearity

Q = np.arange(1, 9) * 5e-15  # 5 to 40 fC
# Integer pattern orthogonal to (1, q): adding it leaves the least-squares line unchanged.
PATTERN = np.array([5, -3, -2, -2, -1, 1, 2, 0], dtype=float)


def test_orthogonal_pattern():
    assert PATTERN.sum() == 0 and (np.arange(8) * PATTERN).sum() == 0


def test_one_point_off(cli, cases):
    # 5 mV/fC through the origin, the 20 fC point 2 mV high.  With n = 8,
    # mean 22.5 fC and Sxx = 1050 fC^2 the point's own residual is
    # 2 mV (1 - 1/8 - 2.5^2/1050), the fit at 40 fC is 200 + 2 (1/8 - 17.5 * 2.5 / 1050) mV
    # and the slope 5 - 2 * 2.5 / 1050 mV/fC.
    run = cli(inl.main, cases / "inl_one_off.txt")
    assert run.code == 0, run.err
    residual = 2.0 * (1 - 1 / 8 - 2.5 ** 2 / 1050)
    full_scale = 200.0 + 2.0 * (1 / 8 - 17.5 * 2.5 / 1050)
    assert run.figures["inl_pct"] == pytest.approx(100 * residual / full_scale, rel=1e-6)
    assert run.figures["gain_mv_fc"] == pytest.approx(5 - 2 * 2.5 / 1050, rel=1e-9)
    assert "worst deviation at 20 fC" in run.out


@pytest.mark.parametrize("order", ["largest_first", "largest_last"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_unequal_deviations_in_both_orders(tmp_path, cli, write_table, order, sign):
    pattern = PATTERN if order == "largest_first" else PATTERN[::-1]
    amplitude = sign * (5e-3 / 1e-15 * Q + 1e-3 + 0.4e-3 * pattern)
    path = write_table(tmp_path / "lin.txt", ["charge", "amplitude"], Q, amplitude)
    fig = cli(inl.main, path).figures
    assert fig["inl_pct"] == pytest.approx(100 * 2.0 / 201.0, rel=1e-9)
    assert fig["gain_mv_fc"] == pytest.approx(sign * 5.0, rel=1e-9)


def test_full_scale_charge_sets_the_reference(tmp_path, cli, write_table):
    amplitude = 5e-3 / 1e-15 * Q + 1e-3 + 0.4e-3 * PATTERN
    path = write_table(tmp_path / "lin.txt", ["charge", "amplitude"], Q, amplitude)
    fig = cli(inl.main, path, "--full-scale-charge", 20e-15).figures
    assert fig["inl_pct"] == pytest.approx(100 * 2.0 / 101.0, rel=1e-9)


def test_perfect_line_is_zero():
    result = linearity(Q, 5e12 * Q, 40e-15)
    assert result.inl_pct == pytest.approx(0.0, abs=1e-9)


def test_too_few_rows_fail(cli, cases):
    run = cli(inl.main, cases / "inl_two_rows.txt")
    run.assert_failed()
    assert "at least 3" in run.err


def test_lost_measure_fails(cli, cases):
    # the linearity deck writes the charge alone when its find fails
    run = cli(inl.main, cases / "inl_lost_measure.txt")
    run.assert_failed()
    assert "line 4: 1 columns" in run.err


def test_wrong_column_count_fails(tmp_path, cli, write_table):
    path = write_table(tmp_path / "three.txt", ["charge", "a", "b"], Q, Q, Q)
    cli(inl.main, path).assert_failed()


def test_bad_full_scale_fails(cli, cases):
    cli(inl.main, cases / "inl_one_off.txt", "--full-scale-charge", -1).assert_failed()


@pytest.mark.parametrize("kind", ["missing", "empty", "blank", "header_only", "no_header",
                                  "ragged", "text", "nan", "backwards", "directory"])
def test_bad_files_fail(cli, bad_inputs, kind):
    cli(inl.main, bad_inputs[kind]).assert_failed()


def test_module_runs(run_module, cases, bad_inputs):
    done = run_module("slota.inl", cases / "inl_one_off.txt")
    assert done.code == 0, done.err
    assert set(done.figures) == {"inl_pct", "gain_mv_fc"}
    run_module("slota.inl", bad_inputs["nan"]).assert_failed()
