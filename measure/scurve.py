# ---------------------------------------------------------------------------
# scurve.py   threshold and noise from an efficiency scan
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass

import numpy as np
from scipy import optimize, special

from measure.channel import MIP_COULOMB
from measure.waveform import MeasureError

ELECTRON_COULOMB = 1.602e-19
COLUMNS = ("charge_mip", "hits", "pulses")
MIN_POINTS = 4


@dataclass
class ScurveResult:
    threshold: float
    sigma: float
    threshold_error: float
    sigma_error: float
    polarity: int
    chi2_reduced: float
    points: int

    @property
    def sigma_e(self):
        return self.sigma * MIP_COULOMB / ELECTRON_COULOMB

    @property
    def sigma_e_error(self):
        return self.sigma_error * MIP_COULOMB / ELECTRON_COULOMB


def efficiency(charge, threshold, sigma, polarity=1):
    """Hit fraction of a channel with a Gaussian noise sigma, in MIP."""
    charge = np.asarray(charge, dtype=float)
    return 0.5 * special.erfc(polarity * (threshold - charge) / (np.sqrt(2.0) * sigma))


# ------------------------------------------------------------------ scan files

def check_scan(charge, hits, pulses, where="scan"):
    charge = np.asarray(charge, dtype=float)
    hits = np.asarray(hits, dtype=float)
    pulses = np.asarray(pulses, dtype=float)

    if not (charge.ndim == 1 and charge.shape == hits.shape == pulses.shape):
        raise MeasureError(f"{where}: charge, hits and pulses differ in length")
    if charge.size < MIN_POINTS:
        raise MeasureError(f"{where}: {charge.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(charge)) and np.all(np.isfinite(hits))
            and np.all(np.isfinite(pulses))):
        raise MeasureError(f"{where}: non-finite values")
    if np.any(hits < 0) or np.any(pulses < 0):
        raise MeasureError(f"{where}: negative counts")
    if np.any(hits != np.round(hits)) or np.any(pulses != np.round(pulses)):
        raise MeasureError(f"{where}: counts are not whole numbers")
    if np.any(pulses == 0):
        raise MeasureError(f"{where}: a point has no pulses")
    if np.any(hits > pulses):
        raise MeasureError(f"{where}: more hits than pulses")
    if np.all(hits == 0) or np.all(hits == pulses):
        raise MeasureError(f"{where}: no transition, the efficiency is flat")

    # Every point at 0 or 1 bounds sigma only from above, and the likelihood
    # keeps rising as sigma shrinks, so such a scan is refused.
    if not np.any((hits > 0) & (hits < pulses)):
        raise MeasureError(f"{where}: no point inside the transition, sigma is unresolved")
    return charge, hits, pulses


def read_scan(path):
    """Charge, hits and pulses of a scan file with a charge_mip hits pulses header."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    if len(header) != len(COLUMNS) or len(set(header)) != len(header):
        raise MeasureError(f"{path}: header must hold exactly {' '.join(COLUMNS)}")

    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(row)} fields, "
                               f"not {len(header)}")
    try:
        data = np.array(rows, dtype=float).reshape(-1, len(header))
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed data line ({error})") from error

    columns = [data[:, header.index(name)] for name in COLUMNS]
    return check_scan(*columns, where=path)


# ------------------------------------------------------------------ start values

def crossing(charge, fraction, level):
    """First charge where a rising fraction reaches level, linearly interpolated."""
    rising = np.maximum.accumulate(fraction)
    index = int(np.argmax(rising >= level))
    if rising[index] < level:
        return None
    if index == 0 or rising[index] == rising[index - 1]:
        return float(charge[index])
    share = (level - rising[index - 1]) / (rising[index] - rising[index - 1])
    return float(charge[index - 1] + share * (charge[index] - charge[index - 1]))


def start_values(charge, fraction, polarity):
    """Threshold from the 50 % crossing and sigma from the 16-84 % spread."""
    order = np.argsort(polarity * charge, kind="stable")
    x = polarity * charge[order]
    y = fraction[order]

    middle = crossing(x, y, 0.5)
    low = crossing(x, y, 0.16)
    high = crossing(x, y, 0.84)

    span = float(x[-1] - x[0])
    if middle is None:
        middle = float(x[-1])
    if low is not None and high is not None and high > low:
        sigma = 0.5 * (high - low)
    else:
        sigma = 0.25 * span
    sigma = max(sigma, 1e-3 * span)
    return polarity * middle, sigma


# ------------------------------------------------------------------ fit

def log_likelihood(params, charge, hits, pulses, polarity):
    threshold, log_sigma = params
    z = polarity * (charge - threshold) / np.exp(log_sigma)
    # log_ndtr keeps both tails finite far from the threshold, where erfc
    # rounds to 0 or 2 and the logarithm of the binomial would blow up.
    return float(np.sum(hits * special.log_ndtr(z) + (pulses - hits) * special.log_ndtr(-z)))


def fit_polarity(charge, hits, pulses, polarity):
    fraction = hits / pulses
    threshold, sigma = start_values(charge, fraction, polarity)
    args = (charge, hits, pulses, polarity)

    best = None
    for scale in (1.0, 0.3, 3.0):
        start = np.array([threshold, np.log(sigma * scale)])
        trial = optimize.minimize(lambda params: -log_likelihood(params, *args), start,
                                  method="Nelder-Mead",
                                  options={"xatol": 1e-10, "fatol": 1e-10, "maxiter": 4000})
        if best is None or trial.fun < best.fun:
            best = trial
    return best


def errors(charge, pulses, threshold, sigma, polarity):
    """Standard errors of threshold and sigma from the binomial Fisher information."""
    z = polarity * (charge - threshold) / sigma
    density = np.exp(-0.5 * z * z) / np.sqrt(2.0 * np.pi)
    variance = special.ndtr(z) * special.ndtr(-z)
    weight = np.zeros_like(z)
    inside = variance > 0
    weight[inside] = pulses[inside] * density[inside] ** 2 / variance[inside]

    slope = np.stack([-polarity * np.ones_like(z), -z]) / sigma
    information = (slope * weight) @ slope.T
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError as error:
        raise MeasureError("the fit information matrix is singular") from error
    return float(np.sqrt(covariance[0, 0])), float(np.sqrt(covariance[1, 1]))


def chi2_reduced(charge, hits, pulses, threshold, sigma, polarity):
    expected = efficiency(charge, threshold, sigma, polarity)
    variance = np.maximum(pulses * expected * (1.0 - expected), 1e-12)
    chi2 = np.sum((hits - pulses * expected) ** 2 / variance)
    return float(chi2 / (charge.size - 2))


def fit_scurve(charge, hits, pulses, polarity=None):
    """Binomial maximum-likelihood fit of an s-curve.

    Both polarities are fitted unless one is given, and the one with the
    higher likelihood is kept (+1 rising, -1 falling with charge).
    """
    charge, hits, pulses = check_scan(charge, hits, pulses)
    if polarity not in (None, 1, -1):
        raise MeasureError(f"polarity must be +1 or -1, not {polarity!r}")

    candidates = (1, -1) if polarity is None else (polarity,)
    fits = {sign: fit_polarity(charge, hits, pulses, sign) for sign in candidates}
    sign = min(fits, key=lambda key: fits[key].fun)
    best = fits[sign]
    if not np.all(np.isfinite(best.x)):
        raise MeasureError("the s-curve fit did not converge")

    threshold, sigma = float(best.x[0]), float(np.exp(best.x[1]))
    threshold_error, sigma_error = errors(charge, pulses, threshold, sigma, sign)
    return ScurveResult(threshold=threshold, sigma=sigma,
                        threshold_error=threshold_error, sigma_error=sigma_error,
                        polarity=sign,
                        chi2_reduced=chi2_reduced(charge, hits, pulses, threshold, sigma, sign),
                        points=int(charge.size))


# ------------------------------------------------------------------ command line

def report(result, prefix="", out=None):
    out = out or sys.stdout
    name = f"{prefix}_" if prefix else ""
    figures = (("threshold_mip",       f"{result.threshold:.5f}"),
               ("threshold_mip_error", f"{result.threshold_error:.5f}"),
               ("sigma_mip",           f"{result.sigma:.5f}"),
               ("sigma_mip_error",     f"{result.sigma_error:.5f}"),
               ("sigma_e",             f"{result.sigma_e:.1f}"),
               ("sigma_e_error",       f"{result.sigma_e_error:.1f}"),
               ("polarity",            f"{result.polarity:+d}"),
               ("chi2_reduced",        f"{result.chi2_reduced:.3f}"))
    for figure, value in figures:
        print(f"{name}{figure} = {value}", file=out)


def main(argv=None):
    # waveform.command reads only wrdata tables with a time column, so the
    # scan file gets its own parser with the same failure message and exit code.
    parser = argparse.ArgumentParser(description="s-curve figures from a threshold scan")
    parser.add_argument("scan")
    parser.add_argument("--prefix", default="", help="prepended to every figure name")
    args = parser.parse_args(argv)
    try:
        result = fit_scurve(*read_scan(args.scan))
    except MeasureError as error:
        print(f"scurve measurement failed: {error}", file=sys.stderr)
        return 1
    report(result, args.prefix)
    return 0


if __name__ == "__main__":
    sys.exit(main())
