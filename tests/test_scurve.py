# ---------------------------------------------------------------------------
# test_scurve.py   s-curve fits against scans with known answers
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import scurve
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases" / "scurve"

THRESHOLD = 0.42
SIGMA = 0.035
CHARGES = np.round(np.arange(0.30, 0.5501, 0.02), 3)


def expected_scan(polarity=1, pulses=1_000_000):
    counts = np.full(CHARGES.size, pulses)
    hits = np.round(counts * scurve.efficiency(CHARGES, THRESHOLD, SIGMA, polarity))
    return CHARGES, hits, counts


def write_scan(path, text):
    path.write_text(text)
    return path


# ------------------------------------------------------------------ known answers

def test_rising_curve_from_expected_counts():
    result = scurve.fit_scurve(*expected_scan())
    assert result.polarity == 1
    assert result.threshold == pytest.approx(THRESHOLD, abs=1e-4)
    assert result.sigma == pytest.approx(SIGMA, rel=0.01)
    assert result.sigma_e == pytest.approx(SIGMA * 3.84e-15 / 1.602e-19, rel=0.01)
    assert result.chi2_reduced < 0.1


def test_rising_curve_from_binomial_draw():
    generator = np.random.default_rng(7)
    charge, _, pulses = expected_scan(pulses=400)
    hits = generator.binomial(pulses, scurve.efficiency(charge, THRESHOLD, SIGMA))
    result = scurve.fit_scurve(charge, hits, pulses)

    # A threshold one sigma off or sigma halved or doubled lies far outside these.
    assert result.polarity == 1
    assert result.threshold == pytest.approx(THRESHOLD, abs=0.2 * SIGMA)
    assert result.sigma == pytest.approx(SIGMA, rel=0.2)
    assert abs(result.threshold - THRESHOLD) < 4 * result.threshold_error
    assert abs(result.sigma - SIGMA) < 4 * result.sigma_error
    assert 0.2 < result.chi2_reduced < 3.0


def test_errors_match_the_spread_of_draws():
    generator = np.random.default_rng(11)
    charge, _, pulses = expected_scan(pulses=400)
    chance = scurve.efficiency(charge, THRESHOLD, SIGMA)
    fits = [scurve.fit_scurve(charge, generator.binomial(pulses, chance), pulses, polarity=1)
            for _ in range(100)]
    reference = scurve.fit_scurve(charge, np.round(pulses * chance), pulses)

    spread_threshold = np.std([fit.threshold for fit in fits])
    spread_sigma = np.std([fit.sigma for fit in fits])
    assert reference.threshold_error == pytest.approx(spread_threshold, rel=0.3)
    assert reference.sigma_error == pytest.approx(spread_sigma, rel=0.3)


def test_falling_curve_has_negative_polarity():
    result = scurve.fit_scurve(*expected_scan(polarity=-1))
    assert result.polarity == -1
    assert result.threshold == pytest.approx(THRESHOLD, abs=1e-4)
    assert result.sigma == pytest.approx(SIGMA, rel=0.01)


def test_swapped_polarity_fits_badly():
    charge, hits, pulses = expected_scan(pulses=400)
    right = scurve.fit_scurve(charge, hits, pulses, polarity=1)
    wrong = scurve.fit_scurve(charge, hits, pulses, polarity=-1)
    assert right.chi2_reduced < 1.0
    assert wrong.chi2_reduced > 100 * right.chi2_reduced
    assert scurve.fit_scurve(charge, hits, pulses).polarity == 1


def test_rising_case_file():
    result = scurve.fit_scurve(*scurve.read_scan(CASES / "rising.txt"))
    assert result.polarity == 1
    assert result.threshold == pytest.approx(THRESHOLD, abs=0.005)
    assert result.sigma == pytest.approx(SIGMA, rel=0.05)


def test_falling_case_file_with_columns_reordered():
    result = scurve.fit_scurve(*scurve.read_scan(CASES / "falling.txt"))
    assert result.polarity == -1
    assert result.threshold == pytest.approx(1.0, abs=0.005)
    assert result.sigma == pytest.approx(0.05, rel=0.05)


# ------------------------------------------------------------------ bad input

@pytest.mark.parametrize("name", ["missing_column.txt", "garbled.txt", "too_many_hits.txt",
                                  "flat.txt", "absent.txt"])
def test_bad_case_file_fails(name):
    with pytest.raises(MeasureError):
        scurve.read_scan(CASES / name)


@pytest.mark.parametrize("body", [
    "0.30 0 200\n0.35 20 200\n0.40 -5 200\n0.45 180 200\n",
    "0.30 0 200\n0.35 20 200\n0.40 nan 200\n0.45 180 200\n",
    "0.30 0 200\n0.35 20 200\n0.45 180 200\n",
    "0.30 0 200\n0.35 0 200\n0.40 200 200\n0.45 200 200\n",
    "0.30 200 200\n0.35 200 200\n0.40 200 200\n0.45 200 200\n",
    "0.30 0 200\n0.35 20 200\n0.40 100\n0.45 180 200\n",
])
def test_bad_scan_fails(tmp_path, body):
    path = write_scan(tmp_path / "scan.txt", "charge_mip hits pulses\n" + body)
    with pytest.raises(MeasureError):
        scurve.read_scan(path)


def test_unknown_polarity_fails():
    with pytest.raises(MeasureError):
        scurve.fit_scurve(*expected_scan(), polarity=0)


# ------------------------------------------------------------------ command line

def test_command_prints_figures(capsys):
    assert scurve.main([str(CASES / "rising.txt"), "--prefix", "tt"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["tt_threshold_mip"]) == pytest.approx(THRESHOLD, abs=0.005)
    assert float(figures["tt_sigma_mip"]) == pytest.approx(SIGMA, rel=0.05)
    assert float(figures["tt_sigma_e"]) == pytest.approx(SIGMA * 3.84e-15 / 1.602e-19, rel=0.05)


def test_command_fails_on_garbled_file(capsys):
    assert scurve.main([str(CASES / "garbled.txt")]) != 0
    assert "scurve measurement failed" in capsys.readouterr().err
