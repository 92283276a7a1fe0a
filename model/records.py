# ---------------------------------------------------------------------------
# records.py   long records on the channel model
# ---------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from measure.scurve import fit_scurve
from measure.waveform import MeasureError
from model.bench import run_model
from model.parameters import figure, read_figures

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
START_NS = 500_000.0          # first charge, after calibration at 1023 samples a bit
STEP_NS = 0.5
MIP_ELECTRONS = 3.84e-15 / 1.602e-19
HIT_EARLY_NS = 10.0
HIT_WINDOW_NS = 400.0


# ------------------------------------------------------------------ parameters

def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, value = line.split()
        values[name] = float(value)
    return values


def write_parameters(path, values, **changes):
    merged = dict(values, **changes)
    Path(path).write_text("".join(f"{name} {value:.9g}\n" for name, value in merged.items()))
    return path


# ------------------------------------------------------------------ measurement

def owned_hits(charge_times, hits):
    """Hits each charge owns: from 10 ns after it to 400 ns after it, or to
    10 ns after the next charge."""
    charge_times = np.asarray(charge_times, dtype=float)
    hits = np.sort(np.asarray(hits, dtype=float))
    if charge_times.size and np.any(np.diff(charge_times) < 0):
        raise MeasureError("charge times are not in order")
    counts = np.zeros(len(charge_times), dtype=int)
    first = np.full(len(charge_times), np.nan)
    for index, at in enumerate(charge_times):
        stop = at + HIT_WINDOW_NS
        if index + 1 < len(charge_times):
            stop = min(stop, charge_times[index + 1] + HIT_EARLY_NS)
        inside = hits[(hits >= at + HIT_EARLY_NS) & (hits < stop)]
        counts[index] = len(inside)
        if len(inside):
            first[index] = inside[0] - at
    return counts, first


def efficiency_by_gap(gaps, found, edges):
    """Fraction found in each bin of the gap to the previous charge."""
    gaps = np.asarray(gaps, dtype=float)
    found = np.asarray(found, dtype=bool)
    if gaps.shape != found.shape:
        raise MeasureError("gaps and results differ in length")
    rows = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (gaps >= low) & (gaps < high)
        if inside.sum():
            rows.append((low, high, int(inside.sum()), float(found[inside].mean())))
    return rows


def resolution(rows, level=0.9):
    """Lowest gap from which every bin is found at least at level."""
    for index, (low, _, _, efficiency) in enumerate(rows):
        if all(row[3] >= level for row in rows[index:]):
            return low
    raise MeasureError(f"no gap reaches {level:.0%} efficiency")


def line_error(charges, peaks, low, high):
    """Largest deviation of the peaks from the line through the peaks at low
    and high charge, in percent of the peak at high charge."""
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if charges.shape != peaks.shape or charges.size < 3:
        raise MeasureError("linearity needs at least three charges with one peak each")
    ends = [np.interp(point, charges, peaks) for point in (low, high)]
    slope = (ends[1] - ends[0]) / (high - low)
    inside = (charges >= low - 1e-9) & (charges <= high + 1e-9)
    line = ends[0] + slope * (charges[inside] - low)
    return float(np.max(np.abs(peaks[inside] - line)) / ends[1] * 100)


# ------------------------------------------------------------------ runs

def run(folder, params, charges, name, seed=1, noise_until=None, thr_offset=24):
    folder = Path(folder)
    stimulus = folder / f"{name}.charges"
    stimulus.write_text("".join(f"{at:.4f} {charge:.6f}\n" for at, charge in charges))
    stop = charges[-1][0] + 2000.0
    extra = [] if noise_until is None else [f"+noise_until_ns={noise_until:.1f}"]
    summary, hits, _, logged = run_model(folder, params, stimulus, stop, name, thr_offset,
                                         seed, extra)
    return summary, hits, logged


# ------------------------------------------------------------------ records

def scurve(folder, params):
    charges_mip = np.round(np.arange(0.10, 0.52, 0.02), 3)
    pulses = 400
    rng = np.random.default_rng(11)
    times, values = [], []
    at = START_NS
    for charge in charges_mip:
        for _ in range(pulses):
            at += 2000.0 + rng.uniform(0.0, 100.0)
            times.append(at)
            values.append(charge)
    noisy = write_parameters(Path(folder) / "scurve.params", read_parameters(params),
                             step_ns=STEP_NS, noise_scale=1.0)
    summary, hits, _ = run(folder, noisy, list(zip(times, values)), "scurve", seed=3)
    counts, _ = owned_hits(times, hits)
    found = counts >= 1
    hits_per_charge = [int(found[np.array(values) == charge].sum()) for charge in charges_mip]
    table = Path(folder) / "scurve.txt"
    table.write_text("charge_mip hits pulses\n" + "".join(
        f"{charge:.3f} {count} {pulses}\n" for charge, count in zip(charges_mip, hits_per_charge)))
    fit = fit_scurve(charges_mip, np.array(hits_per_charge), np.full(len(charges_mip), pulses))
    return dict(threshold_mip=fit.threshold, sigma_mip=fit.sigma, sigma_e=fit.sigma * MIP_ELECTRONS,
                sigma_error_e=fit.sigma_error * MIP_ELECTRONS, enc_e=front_end_enc(params),
                chi2=fit.chi2_reduced, amp_code=summary["amp_code"])


def front_end_enc(params):
    """ENC from .noise in the model bench's own front-end run, beside the
    parameters: the rms at the shaper over the 1 MIP peak."""
    figures = read_figures(Path(params).parent / "frontend.log")
    gain = read_parameters(params)["gain_v"]
    return figure(figures, "noise_shaper_v") / gain * MIP_ELECTRONS


def calibration_seed(args):
    folder, params, seed = args
    name = f"cal{seed}"
    charges = [(START_NS + 1000.0, 1.0), (START_NS + 3000.0, 0.5), (START_NS + 5000.0, 3.0)]
    summary, hits, _ = run(folder, params, charges, name, seed=seed, noise_until=START_NS)
    counts, delays = owned_hits([at for at, _ in charges], hits)
    for suffix in (".charges", ".events", ".log", ".params"):
        (Path(folder) / f"{name}{suffix}").unlink(missing_ok=True)
    walk = float(np.nanmax(delays) - np.nanmin(delays)) if np.all(counts == 1) else float("nan")
    return seed, summary["amp_code"], summary["zc_code"], summary["cal_done"], walk


def calibration(folder, params, seeds=200, jobs=4):
    base = read_parameters(params)
    noisy = write_parameters(Path(folder) / "calibration.params", base,
                             step_ns=STEP_NS, noise_scale=1.0)
    quiet = write_parameters(Path(folder) / "quiet.params", base,
                             step_ns=STEP_NS, noise_scale=0.0)
    reference = calibration_seed((folder, quiet, 0))
    with ProcessPoolExecutor(jobs) as pool:
        results = list(pool.map(calibration_seed,
                                [(folder, noisy, seed) for seed in range(1, seeds + 1)]))
    amp_error = np.array([r[1] - reference[1] for r in results])
    zc_error = np.array([r[2] - reference[2] for r in results])
    walks = np.array([r[4] for r in results])
    done = np.array([r[3] for r in results])
    return dict(seeds=seeds, reference_amp=reference[1], reference_zc=reference[2],
                reference_walk_ns=reference[4],
                amp_rms=float(np.sqrt(np.mean(amp_error ** 2))), amp_max=int(np.max(np.abs(amp_error))),
                zc_rms=float(np.sqrt(np.mean(zc_error ** 2))), zc_max=int(np.max(np.abs(zc_error))),
                zc_rms_mv=float(np.sqrt(np.mean(zc_error ** 2)) * base["zc_lsb_v"] * 1e3),
                walk_mean_ns=float(np.nanmean(walks)), walk_max_ns=float(np.nanmax(walks)),
                walk_missing=int(np.sum(~np.isfinite(walks))), failed=int(np.sum(done != 1)))


def full_rate(folder, params, hits_wanted=100_000, rate_mhz=1.4):
    """Poisson arrivals of a Landau-like charge spectrum (Moyal, most probable
    1 MIP, scale 0.09 MIP, cut at 10 MIP)."""
    rng = np.random.default_rng(5)
    count = int(hits_wanted * 1.07)
    gaps = rng.exponential(1000.0 / rate_mhz, count)
    times = START_NS + np.cumsum(gaps)
    charges = 1.0 + 0.09 * (-np.log(rng.chisquare(1, count)))
    charges = np.clip(charges, 0.3, 10.0)
    noisy = write_parameters(Path(folder) / "fullrate.params", read_parameters(params),
                             step_ns=STEP_NS, noise_scale=1.0)
    summary, hits, logged = run(folder, noisy, list(zip(times, charges)), "fullrate", seed=9)
    counts, _ = owned_hits(times, hits)
    before = np.concatenate([[np.inf], np.diff(times)])
    after = np.concatenate([np.diff(times), [np.inf]])

    # a pair resolved is two charges with one hit each, alone within 1 us
    alone = (before > 1000.0) & (after > 1000.0)
    first = np.nonzero((before[:-1] > 1000.0) & (after[1:] > 1000.0))[0]
    resolved = (counts[first] == 1) & (counts[first + 1] == 1)
    rows = efficiency_by_gap(after[first], resolved,
                             [0, 20, 30, 40, 50, 60, 80, 100, 150, 200, 300, 500, 1000])

    # baseline at each arrival, with no charge in the 300 ns before it
    quiet = before > 300.0
    baseline = np.array([row[2] for row in logged]) * 1e3
    if len(baseline) != len(times):
        raise MeasureError("the model logged a different number of charges")
    p = read_parameters(params)
    return dict(charges=len(times), hits=len(hits), cal_done=summary["cal_done"],
                efficiency=float(np.mean(counts == 1)),
                efficiency_alone=float(np.mean(counts[alone] == 1)), alone=int(alone.sum()),
                pairs=len(first), resolution_ns=resolution(rows), rows=rows,
                baseline_mv=float(np.mean(baseline[quiet])),
                baseline_rms_mv=float(np.std(baseline[quiet])),
                baseline_mip=float(np.mean(baseline[quiet])) / (p["gain_v"] * 1e3))


def linearity(folder, params):
    charges = np.round(np.arange(0.25, 4.55, 0.25), 3)
    times = START_NS + 2000.0 * np.arange(1, len(charges) + 2)
    sequence = list(zip(times, np.append(charges, 1.0)))
    quiet = write_parameters(Path(folder) / "linearity.params", read_parameters(params),
                             step_ns=0.1, noise_scale=0.0)
    _, _, logged = run(folder, quiet, sequence, "linearity")
    peaks = np.array([row[3] for row in logged[1:]])
    low, high = 2.0 / 3.84, 15.4 / 3.84
    return dict(error_pct=line_error(charges, peaks, low, high),
                gain_mv=float(np.interp(1.0, charges, peaks)) * 1e3)


# ------------------------------------------------------------------ report

def list_table(intro, header, rows):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n\n"


def report(spec, folder, run, jobs):
    """Every model record at every corner of a model record run, as
    reStructuredText; a corner whose parameters are missing fails."""
    results = {}
    for corner in CORNERS:
        params = Path(spec) / "model" / corner / "model_params.txt"
        if not params.exists():
            raise MeasureError(f"no model parameters at {corner} ({params})")
        work = Path(folder) / corner
        work.mkdir(parents=True, exist_ok=True)
        results[corner] = dict(scurve=scurve(work, params),
                               calibration=calibration(work, params, jobs=jobs),
                               linearity=linearity(work, params))
        if corner in ("tt", "ss_cold"):
            results[corner]["fullrate"] = full_rate(work, params)

    text = ["", "Model records", "-------------", "",
            f"The records below run the channel model with the parameters that the",
            f"model bench took from block simulations at each corner ({run}).", ""]
    rows = []
    for corner, r in results.items():
        c = r["scurve"]
        rows.append([corner, f"{c['threshold_mip']:.3f}", f"{c['sigma_e']:.0f} +- {c['sigma_error_e']:.0f}",
                     f"{c['enc_e']:.0f}", f"{c['chi2']:.2f}"])
    text.append(list_table(
        "The s-curve scan injects 400 pulses at each charge from 0.10 to 0.50 MIP\n"
        "with the model's noise and fits a complementary error function to the\n"
        "fraction that gives a hit (thr_offset 24). ENC is .noise at the shaper\n"
        "over the 1 MIP peak in the model bench's own front-end run.",
        ["Corner", "Threshold (MIP)", "Noise from the fit (e)", "ENC from .noise (e)",
         "Reduced chi-square"], rows))
    rows = []
    for corner, r in results.items():
        c = r["calibration"]
        rows.append([corner, f"{c['amp_rms']:.2f} / {c['amp_max']}", f"{c['zc_rms']:.2f} / {c['zc_max']}",
                     f"{c['zc_rms_mv']:.2f}", f"{c['reference_walk_ns']:.3f}",
                     f"{c['walk_mean_ns']:.3f} / {c['walk_max_ns']:.3f}",
                     f"{c['failed']}", f"{c['walk_missing']}"])
    text.append(list_table(
        f"Each corner calibrates {results['tt']['calibration']['seeds']} times at 1023 samples a bit,\n"
        "one noise seed each, and then takes 1, 0.5 and 3 MIP with the noise\n"
        "off. Code errors are against the noise-free calibration, in LSB (rms and\n"
        "largest), and the walk is over the three charges.",
        ["Corner", "Amplitude code error", "Zero-cross code error", "Zero-cross rms (mV)",
         "Walk, noise-free (ns)", "Walk, mean / largest (ns)", "Failed calibrations",
         "Runs without one hit each"], rows))
    rows = [[corner, f"{r['linearity']['error_pct']:.3f}", f"{r['linearity']['gain_mv']:.1f}"]
            for corner, r in results.items()]
    text.append(list_table(
        "Linearity is the shaper peak from 0.25 to 4.5 MIP against the line\n"
        "through 2 fC and 15.4 fC, with the noise off.",
        ["Corner", "Largest error (%)", "Peak at 1 MIP (mV)"], rows))
    rows = []
    for corner, r in results.items():
        if "fullrate" not in r:
            continue
        f = r["fullrate"]
        rows.append([corner, f"{f['hits']}", f"{f['efficiency']:.4f}", f"{f['efficiency_alone']:.4f}",
                     f"{f['resolution_ns']:g}", f"{f['baseline_mv']:.3f} ({f['baseline_mip']:.4f} MIP)",
                     f"{f['baseline_rms_mv']:.2f}"])
    text.append(list_table(
        "The full-rate record sends Poisson arrivals at 1.4 MHz of a Landau-like\n"
        "spectrum (Moyal, most probable 1 MIP, scale 0.09 MIP) with the model's\n"
        "noise. Efficiency counts charges with exactly one hit of their own;\n"
        "alone means no other charge within 1 us. Resolution is the shortest gap\n"
        "from which 90 % of isolated pairs give two hits. Baseline is the shaper\n"
        "at arrival with no charge in the 300 ns before.",
        ["Corner", "Hits", "Efficiency", "Efficiency alone", "Pair resolution (ns)",
         "Baseline shift (mV)", "Baseline rms (mV)"], rows))
    for corner, r in results.items():
        if "fullrate" in r:
            rows = [[f"{low:g} to {high:g}", f"{count}", f"{eff:.3f}"]
                    for low, high, count, eff in r["fullrate"]["rows"]]
            text.append(list_table(f"Pairs by gap at {corner}, full-rate record.",
                                   ["Gap (ns)", "Pairs", "Resolved"], rows))
    return "\n".join(text)


# ------------------------------------------------------------------ main

def main(argv=None):
    parser = argparse.ArgumentParser(description="long records on the channel model")
    parser.add_argument("record", choices=("scurve", "calibration", "fullrate", "linearity",
                                           "report"))
    parser.add_argument("params", help="model parameters of one corner, or for report the "
                        "spec folder of a model record run")
    parser.add_argument("folder")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--run", default="", help="the make target and commit, for report")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if args.record == "report":
            print(report(args.params, folder, args.run, args.jobs))
            return 0
        if args.record == "scurve":
            result = scurve(folder, args.params)
        elif args.record == "calibration":
            result = calibration(folder, args.params, jobs=args.jobs)
        elif args.record == "fullrate":
            result = full_rate(folder, args.params)
        else:
            result = linearity(folder, args.params)
    except MeasureError as error:
        print(f"model record failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if name != "rows":
            print(f"{name} = {value}")
    for low, high, count, efficiency in result.get("rows", []):
            print(f"gap {low:g} to {high:g} ns: {count} pairs, resolved {efficiency:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
