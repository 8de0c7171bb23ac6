"""Best-fit line, INL and the readers of slota.linearity_record."""

import numpy as np
import pytest

from slota import linearity_record as record
from slota.linearity_record import RecordError, Sweep

FEMTO = 1e-15
GAIN = 5e-3 / FEMTO        # 5 mV/fC
OFFSET = 1e-3
BOW = 2e-6                 # V per (0.5 fC step) squared

# 0.5 to 40 fC in 0.5 fC steps, symmetric about 20.25 fC, so x = (q - 20.25 fC) / 0.5 fC
# runs over the half-integers -39.5 .. 39.5. x^2 is orthogonal to x there, so the best-fit
# line is the straight line plus the mean of x^2, (80^2 - 1) / 12 = 533.25.
Q = np.arange(1, 81) * 0.5 * FEMTO
X = (Q - 20.25 * FEMTO) / (0.5 * FEMTO)
MEAN_X2 = (80 ** 2 - 1) / 12


def bowed(sign=1.0):
    return GAIN * Q + OFFSET + sign * BOW * X ** 2


def test_mean_of_x_squared():
    assert np.mean(X ** 2) == pytest.approx(MEAN_X2)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_inl_of_a_known_bow(sign):
    full_scale = GAIN * 40 * FEMTO + OFFSET + sign * BOW * MEAN_X2
    worst = BOW * (39.5 ** 2 - MEAN_X2)
    gain, inl = record.inl(Sweep(Q, bowed(sign)))
    assert inl == pytest.approx(worst / full_scale * 100, rel=1e-9)
    assert gain == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_deviation_has_the_bow_sign(sign):
    full_scale = GAIN * 40 * FEMTO + OFFSET + sign * BOW * MEAN_X2
    deviation = record.deviation_pct(Q, bowed(sign))
    assert deviation[0] == pytest.approx(sign * BOW * (39.5 ** 2 - MEAN_X2) / full_scale * 100,
                                         rel=1e-9)
    assert deviation[39] == pytest.approx(sign * BOW * (0.25 - MEAN_X2) / full_scale * 100,
                                          rel=1e-9)


def test_points_outside_the_fit_range_are_left_out():
    q = np.concatenate(([0.1 * FEMTO], Q, [45 * FEMTO]))
    a = np.concatenate(([1.0], bowed(), [-1.0]))
    assert record.inl(Sweep(q, a)) == pytest.approx(record.inl(Sweep(Q, bowed())), rel=1e-12)


def test_straight_line_is_zero():
    gain, inl = record.inl(Sweep(Q, GAIN * Q + OFFSET))
    assert inl == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(5.0, rel=1e-12)


def test_too_few_points_in_range_fail():
    q = np.array([0.1, 0.2, 41, 45]) * FEMTO
    with pytest.raises(RecordError):
        record.inl(Sweep(q, GAIN * q))
    with pytest.raises(RecordError):
        record.best_fit(q, GAIN * q)


def test_sweep_holds_the_bench_charges():
    charges = set(record.CHARGES_FC)
    assert set(record.BENCH_CHARGES_FC) <= charges
    assert len(charges) >= 40 and min(charges) == 0.1 and max(charges) == 45


def test_model_deck_sweeps_every_charge():
    from slota import corners
    corner = corners.Corner("slow_cold", "ss", 1.62, -20.0, "high", "high")
    text = record.model_deck(record.ROOT / "card.spice", record.OSDI, corner, 0, "peaks.txt")
    assert "set num_threads=1" in text
    assert ".param vdd=1.62" in text and ".temp -20" in text
    assert text.split("foreach charge ")[1].split("\n")[0].split() == \
        [f"{q:g}e-15" for q in record.CHARGES_FC]


# readers

def test_bench_peaks_read(cases):
    sweep = record.read_peaks(cases / "linearity_record" / "peaks_tt_fast.txt",
                              record.BENCH_CHARGES_FC)
    assert sweep.charge[-1] == pytest.approx(40e-15)
    assert sweep.amplitude[-1] == pytest.approx(0.202316)
    # the bench printed 0.084251% for these peaks
    assert record.inl(sweep)[1] == pytest.approx(0.084251, rel=1e-5)


@pytest.mark.parametrize("name", ["peaks_lost_measure.txt", "peaks_seven.txt",
                                  "peaks_rising.txt", "no_such_file.txt"])
def test_bad_peaks_fail(cases, name):
    with pytest.raises(RecordError):
        record.read_peaks(cases / "linearity_record" / name, record.BENCH_CHARGES_FC)


def test_bad_peak_files_fail(bad_inputs):
    for kind in ("missing", "empty", "header_only", "ragged", "text", "nan", "directory"):
        with pytest.raises(RecordError):
            record.read_peaks(bad_inputs[kind], record.BENCH_CHARGES_FC)


def test_signoff_output_read(cases):
    text = (cases / "linearity_record" / "signoff_tt.txt").read_text()
    figures = record.bench_figures(text, "tt", "linearity", ("inl_pct",))
    assert {name: found["inl_pct"] for name, found in figures.items()} == {"fast": 0.084251,
                                                                           "slow": 0.05985}


def test_model_bench_output_read(cases):
    text = (cases / "linearity_record" / "signoff_tt_model.txt").read_text()
    figures = record.bench_figures(text, "tt", "model", ("transistor_peak_mv", "model_peak_mv"))
    assert figures["slow"]["model_recovery_mv"] == 0.27422
    assert figures["fast"]["model_tpeak_ns"] == 249.49
    assert "transistor_recovery_mv" not in figures["fast"]


def test_failed_model_run_fails(cases):
    text = (cases / "linearity_record" / "signoff_model_failed.txt").read_text()
    with pytest.raises(RecordError, match="printed"):
        record.bench_figures(text, "tt", "model", ("model_peak_mv",))


def test_signoff_output_of_another_corner_fails(cases):
    text = (cases / "linearity_record" / "signoff_tt.txt").read_text()
    with pytest.raises(RecordError, match="no linearity figures"):
        record.bench_figures(text, "slow_cold", "linearity", ("inl_pct",))


@pytest.mark.parametrize("name", ["signoff_one_range.txt", "signoff_garbled.txt"])
def test_bad_signoff_output_fails(cases, name):
    with pytest.raises(RecordError):
        record.bench_figures((cases / "linearity_record" / name).read_text(), "tt", "linearity",
                             ("inl_pct",))


def test_unknown_corner_fails(capsys):
    assert record.main(["--corner", "nowhere"]) == 1
    assert "unknown corner" in capsys.readouterr().err
