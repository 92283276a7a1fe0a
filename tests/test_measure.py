# ---------------------------------------------------------------------------
# test_measure.py   measurement code against records with known answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import channel, threshold
from measure.waveform import MeasureError, crossings, integrate, read_table
from tests.synthetic import (VDD, channel_table, ramp_edge, staircase, tanh_staircase,
                             write_table)

CHARGES = (1.0, 3.0, 0.5, 2.0, 0.75, 1.5)
SLOT = 714e-9
FIRST = 1.8e-6


def train(delays_by_charge, **options):
    steps = [(FIRST + SLOT * (index + 1), mip) for index, mip in enumerate(CHARGES)]
    delays = [delays_by_charge.get(mip, 26e-9) for _, mip in steps]
    return steps, channel_table(steps, delays, **options)


# ------------------------------------------------------------------ crossings

def test_rising_ramp_crossing():
    time = np.linspace(0, 10e-9, 101)
    value = time * 1e8            # 0.1 V/ns
    found = crossings(time, value, 0.35, "rise")
    assert found == pytest.approx([3.5e-9], abs=1e-13)
    assert crossings(time, value, 0.35, "fall").size == 0


def test_falling_edge_is_not_a_rising_one():
    time = np.linspace(0, 10e-9, 101)
    value = 1.0 - time * 1e8
    assert crossings(time, value, 0.25, "fall") == pytest.approx([7.5e-9], abs=1e-13)
    assert crossings(time, value, 0.25, "rise").size == 0


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        crossings(np.arange(3.0), np.arange(3.0), 1.0, "both")


def test_integral_of_known_current():
    time = np.linspace(0, 20e-9, 201)
    current = np.where(time < 10e-9, 1e-3, 0.0)
    assert integrate(time, current, 0, 20e-9) == pytest.approx(1e-11, rel=0.02)
    with pytest.raises(MeasureError):
        integrate(time, current, 5e-9, 30e-9)


# ------------------------------------------------------------------ charges

def test_step_charges_match_the_source():
    steps, table = train({})
    measured = [step.charge_mip for step in channel.measure_steps(table)]
    assert measured == pytest.approx([mip for _, mip in steps], rel=0.01)


def test_small_tanh_steps_keep_their_whole_charge():
    steps = [(1e-6 + 300e-9 * index, mip) for index, mip in enumerate((0.15, 0.175, 0.45))]
    table = ladder_table(trip_mv=25.0, charges=[mip for _, mip in steps])
    time = table["time"]
    table["test_src"], table["q_test"] = tanh_staircase(time, [(1.2e-6 + 400e-9 * index, mip)
                                                               for index, (_, mip) in enumerate(steps)])
    measured = [rung.charge_mip for rung in threshold.measure_rungs(table)]
    assert measured == pytest.approx([0.15, 0.175, 0.45], rel=0.01)


def test_small_fast_wiggles_are_not_steps():
    steps, table = train({})
    time = table["time"]
    bounce = 1e-3 * np.exp(-((time - FIRST - 100e-9) / 0.3e-9) ** 2)
    table["test_src"] = table["test_src"] + bounce
    measured = channel.measure_steps(table)
    assert len(measured) == len(steps)
    assert measured[0].time == pytest.approx(steps[0][0], abs=0.1e-9)


def test_charge_sign_follows_the_meter():
    _, table = train({})
    table["q_test"] = -table["q_test"]
    measured = [step.charge_mip for step in channel.measure_steps(table)]
    assert all(value < 0 for value in measured)
    with pytest.raises(MeasureError):
        channel.analyse(table)


# ------------------------------------------------------------------ walk

def test_walk_known_answer():
    _, table = train({0.5: 27.0e-9, 3.0: 25.6e-9, 1.0: 26.3e-9})
    result = channel.analyse(table)
    assert result.hit_errors == 0
    assert result.walk_ns == pytest.approx(1.4, abs=0.01)


def test_walk_with_the_order_swapped():
    _, table = train({0.5: 25.6e-9, 3.0: 27.0e-9, 1.0: 26.3e-9})
    assert channel.analyse(table).walk_ns == pytest.approx(1.4, abs=0.01)


def test_walk_ignores_charges_outside_the_range():
    steps = [(FIRST + SLOT * (index + 1), mip) for index, mip in enumerate((1.0, 3.0, 0.5, 4.0))]
    table = channel_table(steps, [26e-9, 25.5e-9, 26.5e-9, 20e-9])
    assert channel.analyse(table).walk_ns == pytest.approx(1.0, abs=0.01)


def test_walk_needs_both_ends():
    steps = [(FIRST + SLOT * (index + 1), mip) for index, mip in enumerate((1.0, 2.0, 0.5))]
    table = channel_table(steps, [26e-9, 25.5e-9, 26.5e-9])
    result = channel.analyse(table)
    assert result.walk_ns is None and not result.complete


# ------------------------------------------------------------------ width and power

def test_width_and_power_known_answer():
    _, table = train({}, width=60e-9, hit_width=35e-9)
    result = channel.analyse(table)
    assert result.width_ns == pytest.approx(60.0, abs=0.05)
    assert result.width_hit_ns == pytest.approx(35.0, abs=0.05)
    assert result.power_mw == pytest.approx(1.8 * 1.0 + 1.8 * 1.4 + 1.8 * 0.1, rel=1e-3)


def test_width_is_read_at_the_amplitude_output():
    _, table = train({}, width=90e-9, hit_width=35e-9)
    assert channel.analyse(table).width_ns == pytest.approx(90.0, abs=0.05)


# ------------------------------------------------------------------ hit errors

def test_missed_hit_counts():
    _, table = train({2.0: None})
    assert channel.analyse(table).hit_errors == 1


def test_extra_hit_counts():
    _, table = train({}, extra_hits=(FIRST + SLOT * 2 + 200e-9,))
    assert channel.analyse(table).hit_errors == 1


def test_hit_in_the_empty_slot_counts():
    _, table = train({}, extra_hits=(FIRST + 300e-9,))
    assert channel.analyse(table).hit_errors == 1


def test_hit_before_cal_done_counts():
    _, table = train({}, extra_hits=(0.5e-6,))
    assert channel.analyse(table).hit_errors == 1


def test_early_hit_counts():
    _, table = train({1.5: 4e-9})
    assert channel.analyse(table).hit_errors >= 1


def test_inverted_hit_line_is_not_clean():
    _, table = train({})
    table["hit_n"] = VDD - table["hit_n"]
    assert channel.analyse(table).hit_errors >= len(CHARGES)


def test_hit_line_stuck_low_counts():
    _, table = train({})
    table["hit_n"] = np.zeros_like(table["time"])
    assert channel.analyse(table).hit_errors >= len(CHARGES)


def test_pulse_pair_needs_two_hits():
    steps = [(FIRST + SLOT * (index + 1), mip) for index, mip in enumerate(CHARGES)]
    pair = steps[-1][0] + SLOT
    steps += [(pair, 1.0), (pair + 45e-9, 1.0)]
    good = channel_table(steps, [26e-9] * len(steps), width=60e-9, hit_width=15e-9)
    assert channel.analyse(good).hit_errors == 0
    lost = channel_table(steps, [26e-9] * (len(steps) - 1) + [None], width=60e-9, hit_width=15e-9)
    assert channel.analyse(lost).hit_errors == 1


def test_pair_may_start_while_the_first_hit_is_low():
    steps = [(FIRST + SLOT * (index + 1), mip) for index, mip in enumerate(CHARGES)]
    pair = steps[-1][0] + SLOT
    steps += [(pair, 1.0), (pair + 45e-9, 1.0)]
    table = channel_table(steps, [26e-9] * len(steps), width=60e-9, hit_width=25e-9)
    assert channel.analyse(table).hit_errors == 0


def test_pair_hit_after_the_second_charge_belongs_to_the_first():
    steps = [(FIRST + SLOT * (index + 1), mip) for index, mip in enumerate(CHARGES)]
    pair = steps[-1][0] + SLOT
    steps += [(pair, 1.0), (pair + 45e-9, 1.0)]
    table = channel_table(steps, [46e-9] * len(steps), width=60e-9, hit_width=15e-9)
    result = channel.analyse(table)
    assert result.hit_errors == 0
    assert [step.delay for step in result.steps[-2:]] == pytest.approx([46e-9, 46e-9], abs=0.05e-9)


def test_pair_with_one_hit_late_counts_a_miss():
    steps = [(FIRST + SLOT * (index + 1), mip) for index, mip in enumerate(CHARGES)]
    pair = steps[-1][0] + SLOT
    steps += [(pair, 1.0), (pair + 45e-9, 1.0)]
    table = channel_table(steps, [46e-9] * (len(steps) - 1) + [None], width=60e-9, hit_width=15e-9)
    assert channel.analyse(table).hit_errors == 1


def test_missing_cal_done_fails():
    _, table = train({})
    table["cal_done"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        channel.analyse(table)


# ------------------------------------------------------------------ tables

def test_table_round_trip(tmp_path):
    _, table = train({})
    path = tmp_path / "channel.txt"
    write_table(path, table)
    assert channel.main([str(path)]) == 0


def test_missing_file_fails(tmp_path, capsys):
    assert channel.main([str(tmp_path / "absent.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_threshold_command_fails_on_a_garbled_table(capsys):
    assert threshold.main(["tests/cases/garbled_table.txt"]) == 1
    assert "unparsed data line" in capsys.readouterr().err


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        read_table("tests/cases/garbled_table.txt")


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        read_table("tests/cases/short_table.txt", channel.COLUMNS)


def test_truncated_row_fails():
    with pytest.raises(MeasureError):
        read_table("tests/cases/truncated_table.txt")


# ------------------------------------------------------------------ threshold

def ladder_table(trip_mv, gain=80.0, start=1.2e-6, spacing=400e-9, charges=None, offset_mv=0.0):
    charges = charges if charges is not None else np.round(np.arange(0.15, 0.4501, 0.025), 3)
    steps = [(start + spacing * index, mip) for index, mip in enumerate(charges)]
    time = np.arange(0, steps[-1][0] + spacing, 0.2e-9)
    source, charge = staircase(time, steps)
    tau = 18e-9
    shaper = np.full_like(time, 1.0)
    amp = np.zeros_like(time)
    for at, mip in steps:
        elapsed = np.clip(time - at, 0, None)
        peak_mv = gain * mip + offset_mv
        shaper += 1e-3 * peak_mv * (elapsed / tau) * np.exp(1 - elapsed / tau)
        if peak_mv > trip_mv:
            amp += ramp_edge(time, at + 12e-9, 0, VDD) - ramp_edge(time, at + 30e-9, 0, VDD)
    return {
        "time": time, "test_src": source, "q_test": charge, "amp": amp,
        "shaper": shaper, "cal_done": ramp_edge(time, 1e-6, 0, VDD),
        "vdd_src": np.full_like(time, VDD),
    }


def test_threshold_known_answer():
    result = threshold.analyse(threshold.measure_rungs(ladder_table(trip_mv=25.0)))
    assert result.gain_mv_per_mip == pytest.approx(80.0, rel=0.01)
    assert result.threshold_mip == pytest.approx(0.3125, abs=0.013)


def test_threshold_moves_with_the_trip():
    low = threshold.analyse(threshold.measure_rungs(ladder_table(trip_mv=17.0))).threshold_mip
    high = threshold.analyse(threshold.measure_rungs(ladder_table(trip_mv=33.0))).threshold_mip
    assert low == pytest.approx(0.2125, abs=0.013)
    assert high == pytest.approx(0.4125, abs=0.013)


def test_threshold_uses_the_gain_of_the_corner():
    result = threshold.analyse(threshold.measure_rungs(ladder_table(trip_mv=40.0, gain=160.0)))
    assert result.gain_mv_per_mip == pytest.approx(160.0, rel=0.01)
    assert result.threshold_mip == pytest.approx(0.25, abs=0.013)


def test_threshold_ladder_order_does_not_matter():
    charges = np.round(np.arange(0.15, 0.4501, 0.025), 3)[::-1]
    result = threshold.analyse(threshold.measure_rungs(ladder_table(trip_mv=25.0, charges=charges)))
    assert result.threshold_mip == pytest.approx(0.3125, abs=0.013)


def test_threshold_is_read_on_the_fitted_line():
    # Rungs at 0.300 and 0.325 MIP peak at 23 and 25 mV with a -1 mV intercept,
    # and the comparator trips at 24 mV, midway between them.
    result = threshold.analyse(threshold.measure_rungs(ladder_table(trip_mv=24.0, offset_mv=-1.0)))
    assert result.offset_mv == pytest.approx(-1.0, abs=0.1)
    assert result.threshold_mip == pytest.approx(0.3125, abs=0.002)


def test_threshold_intercept_sign():
    result = threshold.analyse(threshold.measure_rungs(ladder_table(trip_mv=26.0, offset_mv=1.0)))
    assert result.threshold_mip == pytest.approx(0.3125, abs=0.002)


def test_threshold_outside_the_ladder_fails():
    with pytest.raises(MeasureError):
        threshold.analyse(threshold.measure_rungs(ladder_table(trip_mv=50.0)))
    with pytest.raises(MeasureError):
        threshold.analyse(threshold.measure_rungs(ladder_table(trip_mv=5.0)))


def test_non_monotonic_firing_fails():
    rungs = threshold.measure_rungs(ladder_table(trip_mv=25.0))
    rungs[-1].fired = False
    with pytest.raises(MeasureError):
        threshold.analyse(rungs)
