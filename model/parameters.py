# ---------------------------------------------------------------------------
# parameters.py   channel model parameters from block simulations
# ---------------------------------------------------------------------------

import re

import numpy as np
from scipy.optimize import least_squares, minimize_scalar, nnls

from measure.waveform import MeasureError

FIT_STEP_NS = 0.05
SLOPES = 6
CHARGES = (0.5, 1.0, 2.0, 3.0)


# ------------------------------------------------------------------ logs

def read_figures(path):
    """Every "name = number" line of an ngspice log, the last value kept."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    figures = {}
    for match in re.finditer(r"^(.*?)\b([a-z_0-9]+) = (\S+)\s*$", text, re.M):
        try:
            figures[(match.group(1).strip(), match.group(2))] = float(match.group(3))
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed value in {match.group(0)!r}") from error
    return figures


def figure(figures, name, prefix=""):
    key = (prefix, name)
    if key not in figures:
        raise MeasureError(f"no {prefix + ' ' if prefix else ''}{name} in the block log")
    return figures[key]


def read_columns(path, count):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] < count or len(data) < 10:
        raise MeasureError(f"{path}: expected {count} columns of data")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data


# ------------------------------------------------------------------ front end in Python
# The same discrete equations as channel_model.sv, for the fits.

def front_end(charge, p, step=FIT_STEP_NS, stop=300.0):
    tau = p["peaking_ns"] / 3.0
    decay = np.exp(-step / tau)
    ratio = step / tau
    tail_decay = np.exp(-step / p["residue_ns"])
    peak_scale = p["gain_v"] / (4.5 * np.exp(-3.0))

    count = int(stop / step)
    time = np.arange(1, count + 1) * step
    shaper = np.zeros(count)
    stage = np.zeros(4)
    tail = 0.0
    injected = False
    for index, now in enumerate(time):
        stage = decay * np.array([
            stage[0],
            stage[1] + ratio * stage[0],
            stage[2] + ratio * stage[1] + ratio ** 2 / 2 * stage[0],
            stage[3] + ratio * stage[2] + ratio ** 2 / 2 * stage[1] + ratio ** 3 / 6 * stage[0]])
        tail = tail * tail_decay + p["residue"] * ratio * stage[0]
        elapsed = now - p["onset_ns"]
        if not injected and elapsed >= 0:
            x = elapsed / tau
            fall = charge * np.exp(-x)
            stage += fall * np.array([1, x, x * x / 2, x ** 3 / 6])
            injected = True
        stage[3] -= p["compression"] * stage[3] ** 3 * step
        shaper[index] = peak_scale * (stage[3] + tail)
    return time, shaper, differentiator(time, shaper, p)


def differentiator(time, shaper, p):
    step = time[1] - time[0]
    diff_decay = np.exp(-step / p["diff_ns"])
    pole_decay = np.exp(-step / p["diff_pole_ns"])
    out = np.zeros(len(shaper))
    cr_state = diff_out = previous = 0.0
    for index, value in enumerate(shaper):
        cr_in = 0.5 * (value + previous)
        cr_next = cr_state * diff_decay + (1 - diff_decay) * cr_in
        diff_out = diff_out * pole_decay + (1 - pole_decay) * (
            -p["diff_gain"] * (cr_in - 0.5 * (cr_state + cr_next)))
        cr_state = cr_next
        previous = value
        out[index] = diff_out
    return out


def zero_cross(time, diff):
    """The upward return through zero after the first lobe's minimum."""
    low = int(np.argmin(diff))
    after = np.nonzero((np.arange(len(diff)) > low) & (diff >= 0))[0]
    if diff[low] >= 0 or not after.size:
        raise MeasureError("the differentiator pulse has no zero crossing")
    k = after[0]
    return float(np.interp(0.0, [diff[k - 1], diff[k]], [time[k - 1], time[k]]))


# ------------------------------------------------------------------ front-end fit

def pulse(directory, charge):
    data = read_columns(f"{directory}/pulse_{charge:g}.txt", 6)
    time = data[:, 0] * 1e9 - 200.0
    before = time < -1.0
    if not before.any():
        raise MeasureError(f"pulse_{charge:g}.txt starts after the charge")
    shaper = data[:, 2] - np.mean(data[before, 2])
    diff = data[:, 3] - np.mean(data[before, 3])
    return time, shaper, diff


def shape(time, gain, onset, peaking):
    x = np.maximum(time - onset, 0.0) / (peaking / 3.0)
    return gain * x ** 3 * np.exp(3.0 - x) / 27.0


def fit_front_end(directory):
    pulses = {charge: pulse(directory, charge) for charge in CHARGES}
    time, shaper, diff = pulses[1.0]
    p = {}

    # gain, onset and peaking time of the 1 MIP pulse
    window = (time > -2.0) & (time < 60.0)
    start = [float(np.max(shaper)), 0.5, float(time[np.argmax(shaper)])]
    fit = least_squares(lambda x: shape(time[window], *x) - shaper[window], start,
                        bounds=([0.0, 0.0, 2.0], [10.0, 10.0, 200.0]))
    p["gain_v"], p["onset_ns"], p["peaking_ns"] = (float(v) for v in fit.x)
    p["shape_error"] = float(np.sqrt(np.mean(fit.fun ** 2)) / p["gain_v"])

    # pole-zero residue, the tail from 150 ns on
    late = time > 150.0
    fit = least_squares(lambda x: x[0] * p["gain_v"] * np.exp(-(time[late] - 150.0) / x[1])
                        - shaper[late], [1e-3, 500.0],
                        bounds=([-0.1, 20.0], [0.1, 1e5]))
    amplitude, p["residue_ns"] = (float(v) for v in fit.x)
    # The model's tail rises to residue x charge within the pulse and is
    # scaled like the last pole, whose 1 MIP peak is 4.5 exp(-3).
    p["residue"] = amplitude * np.exp(150.0 / p["residue_ns"]) * 4.5 * np.exp(-3.0)

    # differentiator, driven by the simulated shaper pulse
    grid = np.arange(-5.0, 200.0, FIT_STEP_NS)
    driven = np.interp(grid, time, shaper)
    measured = np.interp(grid, time, diff)
    window = (grid > 0.0) & (grid < 80.0)

    def diff_error(x):
        trial = dict(diff_gain=x[0], diff_ns=x[1], diff_pole_ns=x[2])
        return differentiator(grid, driven, trial)[window] - measured[window]

    fit = least_squares(diff_error, [5.0, 8.0, 1.0], bounds=([0.5, 0.5, 0.05], [50.0, 100.0, 20.0]))
    p["diff_gain"], p["diff_ns"], p["diff_pole_ns"] = (float(v) for v in fit.x)
    p["diff_error"] = float(np.sqrt(np.mean(fit.fun ** 2)) / np.max(np.abs(measured)))

    # compression, from the zero-crossing times against the 1 MIP one
    crossings = {charge: zero_cross(*pulses[charge][::2]) for charge in CHARGES}
    target = {charge: crossings[charge] - crossings[1.0] for charge in CHARGES}

    def crossing_error(compression):
        trial = dict(p, compression=compression)
        model = {charge: zero_cross(*front_end(charge, trial, stop=120.0)[::2])
                 for charge in CHARGES}
        return sum((model[c] - model[1.0] - target[c]) ** 2 for c in CHARGES)

    best = minimize_scalar(crossing_error, bounds=(0.0, 0.2), method="bounded",
                           options={"xatol": 1e-5})
    p["compression"] = float(best.x)
    model = {charge: zero_cross(*front_end(charge, p, stop=120.0)[::2]) for charge in CHARGES}
    p["crossing_error_ns"] = max(abs(model[c] - model[1.0] - target[c]) for c in CHARGES)
    p["crossing_ns"] = {c: crossings[c] for c in CHARGES}
    return p


# ------------------------------------------------------------------ noise

def spectrum(path):
    data = read_columns(path, 2)
    return data[:, 0], data[:, 1] ** 2


def fit_noise(directory, p):
    """White parallel and series noise at the CSA, and white noise of the
    differentiator's amplifier, fitted to the .noise spectra."""
    frequency, shaper_psd = spectrum(f"{directory}/noise_shaper.txt")
    frequency_d, diff_psd = spectrum(f"{directory}/noise_diff.txt")
    if len(frequency) != len(frequency_d) or np.any(frequency != frequency_d):
        raise MeasureError("the two noise spectra have different frequency points")

    omega = 2j * np.pi * frequency * 1e-9
    tau = p["peaking_ns"] / 3.0
    peak_scale = p["gain_v"] / (4.5 * np.exp(-3.0))
    chain = peak_scale * tau / (1 + omega * tau) ** 4
    parallel = 2e-9 * np.abs(chain) ** 2
    series = 2e-9 * np.abs(chain * omega * tau) ** 2
    diff = p["diff_gain"] * omega * p["diff_ns"] / (1 + omega * p["diff_ns"]) \
        / (1 + omega * p["diff_pole_ns"])
    own = 2e-9 * np.abs(p["diff_pole_ns"] / (1 + omega * p["diff_pole_ns"])) ** 2

    # Power per log-spaced point is S f, so each point is weighted by f.
    weights = frequency / np.max(frequency)
    coefficients, _ = nnls(np.column_stack([parallel, series]) * weights[:, None],
                           shaper_psd * weights)
    shaper_model = parallel * coefficients[0] + series * coefficients[1]
    diff_from_shaper = np.abs(diff) ** 2 * shaper_model
    own_coefficient, _ = nnls((own * weights)[:, None], (diff_psd - diff_from_shaper) * weights)
    diff_model = diff_from_shaper + own * own_coefficient[0]

    def rms(psd):
        return float(np.sqrt(np.trapezoid(psd, frequency)))

    p["parallel_noise"] = float(np.sqrt(coefficients[0]))
    p["series_noise"] = float(np.sqrt(coefficients[1]))
    p["diff_noise"] = float(np.sqrt(own_coefficient[0]))
    p["noise_shaper_v"] = rms(shaper_psd)
    p["noise_diff_v"] = rms(diff_psd)
    p["model_noise_shaper_v"] = rms(shaper_model)
    p["model_noise_diff_v"] = rms(diff_model)
    return p


# ------------------------------------------------------------------ all blocks

def extract(directory):
    frontend = read_figures(f"{directory}/frontend.log")
    p = fit_front_end(directory)
    p = fit_noise(directory, p)

    dac = read_figures(f"{directory}/dac.log")
    vref_sh = figure(dac, "vref_sh_v", "code 0")
    vref_zc = figure(dac, "vref_zc_v", "code 0")
    # The front-end fixture has its own reference dividers, so its baselines
    # are taken against its references and placed on the channel's.
    p["base_shaper_v"] = vref_sh + figure(frontend, "base_shaper_v") - figure(frontend, "vref_sh_v")
    p["base_diff_v"] = vref_zc + figure(frontend, "base_diff_v") - figure(frontend, "vref_zc_v")
    for name in ("amp", "zc"):
        bottom = figure(dac, f"{name}_dac_v", "code 0")
        top = figure(dac, f"{name}_dac_v", "code 255")
        p[f"{name}_bot_v"] = bottom
        p[f"{name}_lsb_v"] = (top - bottom) / 255.0

    discriminator = read_figures(f"{directory}/discriminator.log")
    trip = figure(discriminator, "trip_offset_mv") * 1e-3
    p["amp_trip_v"] = trip
    p["zc_trip_v"] = trip
    delays = discriminator_delays(f"{directory}/discriminator.log")
    for edge in ("rise", "fall"):
        for index, (slope, delay) in enumerate(delays[edge]):
            p[f"{edge}_slope_{index}"] = slope
            p[f"{edge}_delay_{index}"] = delay

    gate = read_figures(f"{directory}/hitgate.log")
    for name in ("zc_to_hit_ns", "amp_to_rca_ns", "amp_to_arm_ns", "zclong_ns", "holdoff_ns"):
        p[name] = figure(gate, name)
    return p


def discriminator_delays(path):
    text = open(path).read()
    found = {"rise": [], "fall": []}
    for way, slope, delay in re.findall(
            r"^ramp dir (-?1) slope (\S+) V/s delay_ns = (\S+)\s*$", text, re.M):
        found["rise" if way == "1" else "fall"].append((float(slope), float(delay)))
    for edge, rows in found.items():
        if len(rows) != SLOPES:
            raise MeasureError(f"{path}: {len(rows)} {edge} ramps, expected {SLOPES}")
        if any(not np.isfinite(delay) or delay <= 0 for _, delay in rows):
            raise MeasureError(f"{path}: a {edge} ramp has no delay")
        rows.sort()
    return found


MODEL_KEYS = (
    "gain_v", "peaking_ns", "onset_ns", "compression", "residue", "residue_ns",
    "base_shaper_v", "base_diff_v", "diff_gain", "diff_ns", "diff_pole_ns",
    "amp_bot_v", "amp_lsb_v", "zc_bot_v", "zc_lsb_v", "amp_trip_v", "zc_trip_v",
    "zc_to_hit_ns", "amp_to_rca_ns", "amp_to_arm_ns", "zclong_ns", "holdoff_ns",
    "parallel_noise", "series_noise", "diff_noise")


def write(path, p, step_ns, noise_scale):
    with open(path, "w") as handle:
        handle.write(f"step_ns {step_ns:.6g}\n")
        handle.write(f"noise_scale {noise_scale:.6g}\n")
        for key in MODEL_KEYS:
            handle.write(f"{key} {p[key]:.9g}\n")
        for edge in ("rise", "fall"):
            for index in range(SLOPES):
                handle.write(f"{edge}_slope_{index} {p[f'{edge}_slope_{index}']:.6g}\n")
                handle.write(f"{edge}_delay_{index} {p[f'{edge}_delay_{index}']:.6g}\n")
