# ---------------------------------------------------------------------------
# channel.py   hit times, walk, width and power of a channel run
# ---------------------------------------------------------------------------

import sys
from dataclasses import dataclass, field

import numpy as np

from measure.waveform import (MeasureError, command, crossings, find_steps, first_after,
                              step_time, window_mean)

MIP_COULOMB = 3.84e-15

# Columns written by the channel bench
COLUMNS = ("time", "test_src", "q_test", "hit_n", "amp", "cal_done",
           "vdd_src", "i_vdd", "vdd_csa_src", "i_vdd_csa", "dvdd_src", "i_dvdd")
SUPPLIES = (("vdd_src", "i_vdd"), ("vdd_csa_src", "i_vdd_csa"), ("dvdd_src", "i_dvdd"))

# Hit windows
EARLY_S = 10e-9          # a hit sooner than this follows the amplitude, not the crossing
HIT_WINDOW_S = 400e-9    # a step owns the hits up to this long after it
ISOLATED_S = 300e-9      # no other step this long before, for walk and width
EMPTY_SLOT_S = 600e-9    # least idle time between cal_done and the first step
STEP_SLEW = 2e6          # V/s on the test source, well below a 0.15 MIP step in 1 ns
STEP_HEIGHT = 2e-3       # V, about 0.05 MIP on the 100 fF test capacitor
EDGE_LEAD_S = 5e-9       # a tanh edge starts well before its slope reaches STEP_SLEW


@dataclass
class Step:
    time: float
    charge_mip: float
    hits: list = field(default_factory=list)
    early: int = 0
    isolated: bool = True

    @property
    def delay(self):
        return self.hits[0] - self.time if len(self.hits) == 1 else None


@dataclass
class ChannelResult:
    cal_done: float
    steps: list
    hit_errors: int
    errors: list
    walk_ns: object
    width_ns: object
    width_hit_ns: object
    power_mw: float

    @property
    def complete(self):
        return self.walk_ns is not None and self.width_ns is not None


def logic_level(table):
    return 0.5 * float(np.median(table["vdd_src"]))


def measure_steps(table):
    time = table["time"]
    source = table["test_src"]
    meter = table["q_test"]
    spans = find_steps(time, source, STEP_SLEW, STEP_HEIGHT)
    steps = []
    for index, (begin, end) in enumerate(spans):
        stop = min(begin + 100e-9, time[-1])
        if index + 1 < len(spans):
            stop = min(stop, spans[index + 1][0] - 1e-9)
        start = max(begin - EDGE_LEAD_S, time[0])
        charge = float(np.interp(stop, time, meter) - np.interp(start, time, meter))
        steps.append(Step(time=step_time(time, source, begin, end),
                          charge_mip=charge / MIP_COULOMB))
    for index in range(1, len(steps)):
        if steps[index].time - steps[index - 1].time < ISOLATED_S:
            steps[index].isolated = False
    return steps


def analyse(table, walk_range=(0.5, 3.0), tolerance=0.02):
    time = table["time"]
    level = logic_level(table)
    errors = []

    done_edges = crossings(time, table["cal_done"], level, "rise")
    if not done_edges.size:
        raise MeasureError("cal_done never rises")
    cal_done = float(done_edges[0])

    steps = measure_steps(table)
    if not steps:
        raise MeasureError("no test charge found")
    if steps[0].time - cal_done < EMPTY_SLOT_S:
        raise MeasureError("the first charge comes before the empty slot has passed")

    hit_edges = crossings(time, table["hit_n"], level, "fall")

    # hit_n must rest high once calibrated, and before every isolated step
    resting = [cal_done + 50e-9] + [step.time - 2e-9 for step in steps if step.isolated]
    stuck = [at for at in resting if np.interp(at, time, table["hit_n"]) < level]
    for at in stuck:
        errors.append(f"hit_n low at {at * 1e9:.1f} ns while idle")

    # hits with no step of their own
    early_hits = hit_edges[hit_edges < cal_done]
    for hit in early_hits:
        errors.append(f"hit at {hit * 1e9:.1f} ns before cal_done")
    empty = hit_edges[(hit_edges >= cal_done) & (hit_edges < steps[0].time)]
    for hit in empty:
        errors.append(f"hit at {hit * 1e9:.1f} ns in the empty slot")

    # A step owns the hits from EARLY_S after it until EARLY_S after the next
    # step, so the hit of the first of a close pair still counts as its own
    # when it lands just after the second charge. A hit sooner than EARLY_S
    # after a step that no earlier step owns is early.
    windows = []
    for index, step in enumerate(steps):
        stop = step.time + HIT_WINDOW_S
        if index + 1 < len(steps):
            stop = min(stop, steps[index + 1].time + EARLY_S)
        windows.append((step.time + EARLY_S, stop))
    for index, step in enumerate(steps):
        start, stop = windows[index]
        free_from = max(step.time, windows[index - 1][1]) if index else step.time
        step.early = int(np.sum((hit_edges >= free_from) & (hit_edges < start)))
        step.hits = [float(hit) for hit in hit_edges[(hit_edges >= start) & (hit_edges < stop)]]
        if step.early:
            errors.append(f"early hit after the {step.charge_mip:.2f} MIP step")
        if len(step.hits) != 1:
            errors.append(f"{len(step.hits)} hits after the {step.charge_mip:.2f} MIP step")

    owned_hits = sum(len(step.hits) + step.early for step in steps)
    after_first = int(np.sum(hit_edges >= steps[0].time))
    for _ in range(after_first - owned_hits):
        errors.append("hit outside every step window")

    hit_errors = (len(stuck) + len(early_hits) + len(empty) + sum(step.early for step in steps)
                  + sum(abs(len(step.hits) - 1) for step in steps)
                  + max(0, after_first - owned_hits))

    # walk over isolated steps in range
    low = walk_range[0] * (1 - tolerance)
    high = walk_range[1] * (1 + tolerance)
    delays = [step.delay for step in steps
              if step.isolated and low <= step.charge_mip <= high and step.delay is not None]
    charges = [step.charge_mip for step in steps
               if step.isolated and low <= step.charge_mip <= high and step.delay is not None]
    walk_ns = None
    if len(delays) < 2 or min(charges) > walk_range[0] * (1 + tolerance) \
            or max(charges) < walk_range[1] * (1 - tolerance):
        errors.append("walk needs one clean hit at each end of the charge range")
    else:
        walk_ns = (max(delays) - min(delays)) * 1e9

    # width at the amplitude output and at hit_n, 1 MIP
    candidates = [step for step in steps if step.isolated and abs(step.charge_mip - 1) < 0.05]
    if not candidates:
        raise MeasureError("no isolated 1 MIP step for the width")
    one = candidates[0]
    width_ns = width_hit_ns = None
    amp_rise = first_after(crossings(time, table["amp"], level, "rise"), one.time)
    amp_fall = None if amp_rise is None else \
        first_after(crossings(time, table["amp"], level, "fall"), amp_rise)
    if amp_fall is None:
        errors.append("no whole amplitude pulse after the 1 MIP step")
    else:
        width_ns = (amp_fall - amp_rise) * 1e9
    if one.delay is not None:
        hit_rise = first_after(crossings(time, table["hit_n"], level, "rise"), one.hits[0])
        if hit_rise is not None:
            width_hit_ns = (hit_rise - one.hits[0]) * 1e9

    # idle power in the empty slot, every supply pin
    start, stop = cal_done + 100e-9, steps[0].time - 20e-9
    power = sum(window_mean(time, -table[volts] * table[amps], start, stop)
                for volts, amps in SUPPLIES)

    return ChannelResult(cal_done=cal_done, steps=steps, hit_errors=hit_errors, errors=errors,
                         walk_ns=walk_ns, width_ns=width_ns, width_hit_ns=width_hit_ns,
                         power_mw=power * 1e3)


def report(result, out=sys.stdout):
    print(f"cal_done rises at {result.cal_done * 1e9:.1f} ns", file=out)
    for step in result.steps:
        delay = "none" if step.delay is None else f"{step.delay * 1e9:.3f} ns"
        print(f"step at {step.time * 1e9:9.2f} ns  charge {step.charge_mip:6.3f} MIP  "
              f"hits {len(step.hits)}  early {step.early}  delay {delay}", file=out)
    for error in result.errors:
        print(f"miss: {error}", file=out)
    print(f"hit_errors = {result.hit_errors}", file=out)
    if result.walk_ns is not None:
        print(f"walk_ns = {result.walk_ns:.4f}", file=out)
    if result.width_ns is not None:
        print(f"width_ns = {result.width_ns:.3f}", file=out)
    if result.width_hit_ns is not None:
        print(f"width_hit_ns = {result.width_hit_ns:.3f}", file=out)
    print(f"power_mw = {result.power_mw:.4f}", file=out)


def main(argv=None):
    return command("channel", COLUMNS, analyse, report, argv)


if __name__ == "__main__":
    sys.exit(main())
