# ---------------------------------------------------------------------------
# threshold.py   amplitude threshold from a charge ladder
# ---------------------------------------------------------------------------

import sys
from dataclasses import dataclass

import numpy as np

from measure.channel import EDGE_LEAD_S, MIP_COULOMB, STEP_HEIGHT, STEP_SLEW
from measure.waveform import (MeasureError, command, crossings, find_steps, first_after,
                              step_time)

COLUMNS = ("time", "test_src", "q_test", "amp", "shaper", "cal_done",
           "vdd_src")

BASELINE_S = (100e-9, 5e-9)   # baseline window before each step
PEAK_S = 150e-9               # peak search after each step
FIRE_S = 200e-9               # amplitude edge search after each step


@dataclass
class Rung:
    time: float
    charge_mip: float
    peak_mv: float
    fired: bool


@dataclass
class ThresholdResult:
    rungs: list
    gain_mv_per_mip: float
    offset_mv: float
    threshold_mv: float
    threshold_mip: float


def measure_rungs(table):
    time = table["time"]
    source = table["test_src"]
    shaper = table["shaper"]
    level = 0.5 * float(np.median(table["vdd_src"]))
    rises = crossings(time, table["amp"], level, "rise")
    done = crossings(time, table["cal_done"], level, "rise")
    if not done.size:
        raise MeasureError("cal_done never rises")

    spans = find_steps(time, source, STEP_SLEW, STEP_HEIGHT)
    rungs = []
    for index, (begin, end) in enumerate(spans):
        start = step_time(time, source, begin, end)
        if start < done[0]:
            raise MeasureError("a charge step comes before cal_done")
        stop = min(begin + 100e-9, time[-1])
        if index + 1 < len(spans):
            stop = min(stop, spans[index + 1][0] - 1e-9)
        meter = table["q_test"]
        charge = float(np.interp(stop, time, meter) - np.interp(max(begin - EDGE_LEAD_S, time[0]), time, meter))

        quiet = (time >= start - BASELINE_S[0]) & (time <= start - BASELINE_S[1])
        after = (time >= start) & (time <= start + PEAK_S)
        if not quiet.any() or not after.any():
            raise MeasureError(f"step at {start:.3e} s lacks a baseline or peak window")
        baseline = float(np.median(shaper[quiet]))
        peak = float(np.max(shaper[after])) - baseline
        fired = first_after(rises, start, start + FIRE_S) is not None
        rungs.append(Rung(start, charge / MIP_COULOMB, peak * 1e3, fired))
    if len(rungs) < 3:
        raise MeasureError("the ladder needs at least three steps")
    return rungs


def analyse(rungs):
    charges = np.array([rung.charge_mip for rung in rungs])
    peaks = np.array([rung.peak_mv for rung in rungs])
    gain, offset = np.polyfit(charges, peaks, 1)
    if gain <= 0:
        raise MeasureError("shaper gain is not positive")

    ordered = sorted(rungs, key=lambda rung: rung.peak_mv)
    fired = [rung.fired for rung in ordered]
    if not any(fired):
        raise MeasureError("no step fired the amplitude comparator")
    if all(fired):
        raise MeasureError("every step fired the amplitude comparator")
    first = fired.index(True)
    if not all(fired[first:]):
        raise MeasureError("the amplitude comparator fired on a smaller step and not a larger one")

    # The trip lies between the last rung that stayed quiet and the first that
    # fired. It is referred to the input on the fitted line, intercept included,
    # because a shaper offset of 1 mV alone moves the threshold by 0.0125 MIP.
    threshold_mv = 0.5 * (ordered[first - 1].peak_mv + ordered[first].peak_mv)
    threshold_mip = (threshold_mv - offset) / gain
    return ThresholdResult(rungs=rungs, gain_mv_per_mip=float(gain), offset_mv=float(offset),
                           threshold_mv=threshold_mv, threshold_mip=float(threshold_mip))


def report(result, out=sys.stdout):
    for rung in result.rungs:
        print(f"step at {rung.time * 1e9:9.2f} ns  charge {rung.charge_mip:6.3f} MIP  "
              f"peak {rung.peak_mv:7.3f} mV  fired {int(rung.fired)}", file=out)
    print(f"gain_mv_per_mip = {result.gain_mv_per_mip:.3f}", file=out)
    print(f"offset_mv = {result.offset_mv:.3f}", file=out)
    print(f"threshold_mv = {result.threshold_mv:.3f}", file=out)
    print(f"threshold_mip = {result.threshold_mip:.4f}", file=out)


def main(argv=None):
    return command("threshold", COLUMNS, lambda table: analyse(measure_rungs(table)), report, argv)


if __name__ == "__main__":
    sys.exit(main())
