"""The shared wrdata and 'name = value' readers."""

import numpy as np
import pytest

from slota.waveform import InputError, Report, normalize_name, read_table, read_values


def test_reads_wrdata_with_header(cases, tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time            v(out)          v(in)\n"
                    " 0.0e+00  9.0e-01  1.0e-01\n"
                    " 1.0e-09  8.0e-01  2.0e-01\n")
    table = read_table(path)
    assert table.names == ("time", "v(out)", "v(in)")
    assert np.allclose(table.scale, [0.0, 1e-9])
    assert np.allclose(table.column("out"), [0.9, 0.8])
    assert np.allclose(table.column("V(IN)"), [0.1, 0.2])
    with pytest.raises(InputError, match="no column 'vgf'"):
        table.column("vgf")
    with pytest.raises(InputError, match="name one with --column"):
        table.pick(None)
    assert table.pick(None, default="out")[0] == "v(out)"


@pytest.mark.parametrize("kind, message", [
    ("missing", "no such file"), ("empty", "empty file"), ("blank", "empty file"),
    ("header_only", "no data rows"), ("no_header", "header of vector names"),
    ("ragged", "3 columns where the header has 2"), ("text", "non-numeric"),
    ("nan", "NaN"), ("backwards", "does not increase"), ("directory", "directory"),
])
def test_refuses_bad_tables(bad_inputs, kind, message):
    with pytest.raises(InputError, match=message):
        read_table(bad_inputs[kind])


def test_equal_scale_values_are_refused(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(out)\n0 1\n1e-9 2\n1e-9 3\n")
    with pytest.raises(InputError, match="does not increase"):
        read_table(path)


def test_reads_values_and_refuses_garbled(tmp_path, cases):
    path = tmp_path / "final.txt"
    path.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                    "v(out) = 9.000000e-01\nvgf = 1.2\n")
    assert read_values(path) == {"v(out)": 0.9, "vgf": 1.2}
    with pytest.raises(InputError, match="not a number"):
        read_values(cases / "settle_final_garbled.txt")
    clash = tmp_path / "clash.txt"
    clash.write_text("out = 1\nout = 2\n")
    with pytest.raises(InputError, match="twice"):
        read_values(clash)
    nothing = tmp_path / "nothing.txt"
    nothing.write_text("no figures here\n")
    with pytest.raises(InputError, match="no 'name = value'"):
        read_values(nothing)


def test_normalize_name():
    assert normalize_name("V(Out)") == "out"
    assert normalize_name("core_in") == "core_in"


def test_report_never_prints_a_bad_figure_or_an_equals_remark():
    report = Report()
    report.figure("x_mv", 1.5)
    report.remark("a remark with = inside")
    assert report.lines == ["x_mv = 1.5", "a remark with  is  inside"]
    with pytest.raises(InputError):
        report.figure("y_mv", float("nan"))
