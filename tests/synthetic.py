# ---------------------------------------------------------------------------
# synthetic.py   channel records with known answers for the tests
# ---------------------------------------------------------------------------

import numpy as np

TEST_CAP = 100e-15
MIP = 3.84e-15
VDD = 1.8
DT = 0.1e-9
EDGE = 1e-9


def ramp_edge(time, at, low, high, width=0.2e-9):
    """Logic edge from low to high centred on at."""
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0, 1)


def staircase(time, steps):
    """Test source voltage and charge meter for (time, MIP) steps with 1 ns edges."""
    voltage = np.zeros_like(time)
    for at, mip in steps:
        height = mip * MIP / TEST_CAP
        voltage += height * np.clip((time - at) / EDGE + 0.5, 0, 1)
    return voltage, TEST_CAP * voltage


def tanh_staircase(time, steps, rise=0.4e-9):
    """The benches' test source: tanh edges about 1 ns from 10 to 90 %."""
    voltage = np.zeros_like(time)
    for at, mip in steps:
        voltage += mip * MIP / TEST_CAP * 0.5 * (1 + np.tanh((time - at) / rise))
    return voltage, TEST_CAP * voltage


def channel_table(steps, delays, width=60e-9, hit_width=35e-9, cal_done=1e-6,
                  stop=None, extra_hits=(), amp_delay=5e-9):
    """steps: list of (time, MIP); delays: hit delay per step, None for no hit."""
    stop = stop or steps[-1][0] + 800e-9
    time = np.arange(0, stop, DT)
    source, charge = staircase(time, steps)

    amp = np.zeros_like(time)
    hit_n = np.full_like(time, VDD)
    for (at, _), delay in zip(steps, delays):
        amp += ramp_edge(time, at + amp_delay, 0, VDD) - ramp_edge(time, at + amp_delay + width, 0, VDD)
        if delay is not None:
            hit_n -= ramp_edge(time, at + delay, 0, VDD) - ramp_edge(time, at + delay + hit_width, 0, VDD)
    for at in extra_hits:
        hit_n -= ramp_edge(time, at, 0, VDD) - ramp_edge(time, at + 5e-9, 0, VDD)

    return {
        "time": time,
        "test_src": source,
        "q_test": charge,
        "hit_n": hit_n,
        "amp": np.clip(amp, 0, VDD),
        "cal_done": ramp_edge(time, cal_done, 0, VDD),
        "vdd_src": np.full_like(time, VDD),
        "i_vdd": np.full_like(time, -1.0e-3),
        "vdd_csa_src": np.full_like(time, VDD),
        "i_vdd_csa": np.full_like(time, -1.4e-3),
        "dvdd_src": np.full_like(time, VDD),
        "i_dvdd": np.full_like(time, -0.1e-3),
    }


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
