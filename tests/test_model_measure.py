# ---------------------------------------------------------------------------
# test_model_measure.py   model fits and record measurements
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.waveform import MeasureError
from model import parameters, records


# ------------------------------------------------------------------ front end

def test_zero_cross_of_a_known_bipolar_pulse():
    time = np.arange(0.0, 100.0, 0.01)
    pulse = -np.sin(2 * np.pi * time / 40.0) * np.exp(-time / 50.0)
    assert parameters.zero_cross(time, pulse) == pytest.approx(20.0, abs=1e-3)
    # the sign matters: an inverted pulse first rises, so its return is at 40 ns
    assert parameters.zero_cross(time, -pulse) == pytest.approx(40.0, abs=1e-3)


def test_zero_cross_without_a_crossing_fails():
    time = np.arange(0.0, 10.0, 0.1)
    with pytest.raises(MeasureError):
        parameters.zero_cross(time, np.exp(-time))


def test_shape_peaks_at_its_peaking_time_with_its_gain():
    time = np.arange(0.0, 100.0, 0.01)
    values = parameters.shape(time, 0.08, 1.0, 24.0)
    assert time[np.argmax(values)] == pytest.approx(25.0, abs=0.02)
    assert values.max() == pytest.approx(0.08, rel=1e-4)


def test_model_front_end_matches_the_shape_it_was_given():
    # With no compression and no residue the discrete model is the shape
    # fitted to the block, so its peak and time of peak come back.
    p = dict(gain_v=0.08, peaking_ns=24.0, onset_ns=0.0, compression=0.0, residue=0.0,
             residue_ns=500.0, diff_gain=5.0, diff_ns=8.0, diff_pole_ns=1.0)
    time, shaper, diff = parameters.front_end(1.0, p, step=0.05, stop=100.0)
    assert shaper.max() == pytest.approx(0.08, rel=2e-3)
    assert time[np.argmax(shaper)] == pytest.approx(24.0, abs=0.1)
    double = parameters.front_end(2.0, p, step=0.05, stop=100.0)[1]
    assert double.max() == pytest.approx(0.16, rel=2e-3)
    # an inverting differentiator goes below zero first, then crosses up
    assert diff[np.argmin(diff)] < 0
    assert 24.0 < parameters.zero_cross(time, diff) < 40.0


def test_read_figures_fails_on_a_garbled_value(tmp_path):
    log = tmp_path / "block.log"
    log.write_text("gain_v = 0.08\nnoise_v = 1.2.3\n")
    with pytest.raises(MeasureError):
        parameters.read_figures(log)


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "block.log"
    log.write_text("gain_v = 0.08\n")
    figures = parameters.read_figures(log)
    assert parameters.figure(figures, "gain_v") == 0.08
    with pytest.raises(MeasureError):
        parameters.figure(figures, "peaking_ns")


def test_discriminator_delays_need_every_ramp(tmp_path):
    log = tmp_path / "discriminator.log"
    rows = [f"ramp dir 1 slope {s} V/s delay_ns = {2.0 - i / 10}" for i, s in
            enumerate((2e6, 4e6, 8e6, 16e6, 32e6, 64e6))]
    rows += [f"ramp dir -1 slope {s} V/s delay_ns = {2.1 - i / 10}" for i, s in
             enumerate((64e6, 32e6, 16e6, 8e6, 4e6, 2e6))]
    log.write_text("\n".join(rows) + "\n")
    delays = parameters.discriminator_delays(log)
    assert delays["rise"][0] == (2e6, 2.0)
    # falling rows come back sorted by slope, whatever their order in the log
    assert delays["fall"][0] == (2e6, 2.1 - 0.5)
    log.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(MeasureError):
        parameters.discriminator_delays(log)


# ------------------------------------------------------------------ records

def test_owned_hits_counts_and_delays():
    charges = [1000.0, 2000.0, 2050.0]
    hits = [1036.0, 2036.0, 2058.0, 2090.0, 5000.0]
    counts, first = records.owned_hits(charges, hits)
    # 2058 is within 10 ns of the next charge, so it is the first charge's
    assert list(counts) == [1, 2, 1]
    assert first[0] == pytest.approx(36.0)
    assert first[2] == pytest.approx(40.0)
    with pytest.raises(MeasureError):
        records.owned_hits([2000.0, 1000.0], hits)


def test_efficiency_and_resolution():
    gaps = np.array([10, 20, 30, 60, 70, 80, 200, 300, 400, 900])
    found = np.array([0, 0, 1, 1, 1, 0, 1, 1, 1, 1], dtype=bool)
    rows = records.efficiency_by_gap(gaps, found, [0, 50, 100, 1000])
    assert rows[0] == (0, 50, 3, pytest.approx(1 / 3))
    assert rows[1][3] == pytest.approx(2 / 3)
    assert records.resolution(rows, 0.9) == 100
    assert records.resolution(rows, 0.5) == 50
    with pytest.raises(MeasureError):
        records.resolution([(0, 50, 3, 0.2)], 0.9)
    with pytest.raises(MeasureError):
        records.efficiency_by_gap(gaps, found[:-1], [0, 1000])


def test_line_error_finds_a_known_bow():
    charges = np.linspace(0.5, 4.0, 15)
    bow = 0.02 * np.sin(np.pi * (charges - 0.5) / 3.5)
    peaks = 0.08 * charges + 0.08 * 4.0 * bow
    assert records.line_error(charges, peaks, 0.5, 4.0) == pytest.approx(2.0, rel=0.02)
    # twice the bow is caught as twice the error
    assert records.line_error(charges, 0.08 * charges + 2 * 0.08 * 4.0 * bow, 0.5, 4.0) \
        == pytest.approx(4.0, rel=0.02)
    assert records.line_error(charges, 0.08 * charges, 0.5, 4.0) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError):
        records.line_error(charges[:2], peaks[:2], 0.5, 4.0)


def test_parameters_file_round_trip(tmp_path):
    path = records.write_parameters(tmp_path / "p.txt", {"gain_v": 0.08}, step_ns=0.5)
    assert records.read_parameters(path) == {"gain_v": 0.08, "step_ns": 0.5}
    assert math.isclose(records.read_parameters(path)["gain_v"], 0.08)
