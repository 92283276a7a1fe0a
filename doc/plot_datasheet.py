# ---------------------------------------------------------------------------
# plot_datasheet.py   datasheet curves from the model record run
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np
from scipy.special import erfc

from measure.scurve import fit_scurve, read_scan
from model import records
from model.parameters import pulse

CORNERS = records.CORNERS


def hit_times(spec):
    """Hit time against the 1 MIP hit, transistors and model, per corner."""
    found = {}
    for corner in CORNERS:
        text = (Path(spec) / "model" / corner / "command.log").read_text()
        rows = re.findall(r"^\s+([0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s*$", text, re.M)
        if not rows:
            raise SystemExit(f"no hit-time table at {corner}")
        table = sorted({float(q): (float(t), float(m)) for q, t, m in rows}.items())
        found[corner] = table
    return found


def plot_hit_times(spec, out):
    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    for index, (corner, table) in enumerate(hit_times(spec).items()):
        charge = [q for q, _ in table]
        colour = f"C{index}"
        axes.plot(charge, [t for _, (t, _) in table], "o-", color=colour, label=corner)
        axes.plot(charge, [m for _, (_, m) in table], "x--", color=colour)
    axes.set_xscale("log")
    axes.set_xticks([0.5, 0.75, 1, 1.5, 2, 3], ["0.5", "0.75", "1", "1.5", "2", "3"])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("charge (MIP)")
    axes.set_ylabel("hit time against 1 MIP (ns)")
    axes.set_title("transistors (o, extracted core) and model (x)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def plot_scurve(table, out):
    charge, hits, pulses = read_scan(table)
    fit = fit_scurve(charge, hits, pulses)
    fine = np.linspace(charge.min(), charge.max(), 300)
    figure, axes = plt.subplots(figsize=(5.0, 3.2))
    axes.plot(charge, hits / pulses, "o", label="model, 400 pulses a point")
    axes.plot(fine, 0.5 * erfc((fit.threshold - fine) / (np.sqrt(2) * fit.sigma)), "-",
              label=f"erfc fit: {fit.threshold:.3f} MIP, {fit.sigma * records.MIP_ELECTRONS:.0f} e")
    axes.set_xlabel("charge (MIP)")
    axes.set_ylabel("fraction with a hit")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def plot_pulses(folder, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True)
    for charge in (0.5, 1.0, 3.0):
        time, shaper, diff = pulse(folder, charge)
        top.plot(time, shaper * 1e3, label=f"{charge:g} MIP")
        bottom.plot(time, diff * 1e3, label=f"{charge:g} MIP")
    top.set_ylabel("shaper (mV)")
    bottom.set_ylabel("differentiator (mV)")
    bottom.set_xlabel("time after the charge (ns)")
    bottom.set_xlim(-10, 150)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def plot_threshold(spec, work, out):
    figure, axes = plt.subplots(figsize=(5.0, 3.2))
    offsets = np.arange(0, 64, 7)
    for index, corner in enumerate(CORNERS):
        params = Path(spec) / "model" / corner / "model_params.txt"
        p = records.read_parameters(params)
        quiet = records.write_parameters(Path(work) / f"threshold_{corner}.params", p,
                                         step_ns=0.5, noise_scale=0.0)
        levels = []
        for offset in offsets:
            summary, _, _ = records.run(work, quiet, [(records.START_NS + 1000.0, 0.0)],
                                        f"threshold_{corner}_{offset}", thr_offset=int(offset))
            level = p["amp_bot_v"] + summary["amp_code"] * p["amp_lsb_v"] + p["amp_trip_v"]
            levels.append((level - p["base_shaper_v"]) / p["gain_v"])
        axes.plot(offsets, levels, "o-", color=f"C{index}", label=corner)
    axes.axhspan(0.2, 0.4, color="0.9", label="0.3 +- 0.1 MIP")
    axes.set_xlabel("thr_offset")
    axes.set_ylabel("amplitude threshold (MIP)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: plot_datasheet.py MODEL_RECORD_SPEC RECORDS_FOLDER", file=sys.stderr)
        return 1
    spec, work = argv
    plot_hit_times(spec, "doc/hit_time.png")
    plot_scurve(Path(work) / "tt" / "scurve.txt", "doc/scurve.png")
    plot_pulses(Path(spec) / "model" / "tt", "doc/pulses.png")
    plot_threshold(spec, Path(work), "doc/threshold.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
