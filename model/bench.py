# ---------------------------------------------------------------------------
# bench.py   model parameters, model run and transistor comparison
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from measure.channel import COLUMNS, analyse
from measure.waveform import MeasureError, read_table
from model import parameters

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "obj" / "Vmodel_tb"
BLOCKS = ("frontend", "discriminator", "dac", "hitgate")

MODEL_STEP_NS = 0.1
MODEL_START_NS = 500_000.0    # after calibration at 1023 samples a bit
WALK_RANGE = (0.5, 3.0)
TOLERANCE = 0.02


# ------------------------------------------------------------------ decks

def local_copy(source, directory):
    """A copy of a project file in the run folder, with $ROOT and its own
    relative includes resolved."""
    lines = []
    for line in (ROOT / source).read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match and not match.group(1).startswith("/"):
            line = f".include {local_copy(match.group(1), directory)}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    path = Path(directory) / Path(source).name
    path.write_text("\n".join(lines) + "\n")
    return path


def deck(source, directory, header, netlist):
    """A committed deck with the corner's models and cells included."""
    path = local_copy(source, directory)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"]
                              + lines[1:]) + "\n")
    return path


def start_ngspice(path, log):
    return subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent,
                            stdout=open(log, "w"), stderr=subprocess.STDOUT)


def finish(process, log):
    if process.wait() != 0:
        raise MeasureError(f"ngspice failed, see {log}")
    # ngspice's progress lines have no newline, so an error can start mid-line.
    if re.search(r"\b(Error|error):|failed!|failed to load", Path(log).read_text()):
        raise MeasureError(f"ngspice reported an error, see {log}")


# ------------------------------------------------------------------ model runs

def run_model(directory, params, stimulus, stop_ns, name, thr_offset=24, seed=1, extra=()):
    directory = Path(directory).resolve()
    events = directory / f"{name}.events"
    params = Path(params).resolve()
    stimulus = Path(stimulus).resolve()
    command = [str(MODEL), f"+params={params}", f"+stimulus={stimulus}",
               f"+events={events}", f"+stop_ns={stop_ns:.3f}", f"+thr_offset={thr_offset}",
               f"+seed={seed}", *extra]
    result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    (Path(directory) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the model run {name} failed: {result.stderr.strip()[-300:]}")
    summary = {}
    for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        summary[key] = float(value)
    hits, amp_edges, charges = [], [], []
    if not events.exists():
        raise MeasureError(f"the model run {name} wrote no events")
    for line in events.read_text().splitlines():
        fields = line.split()
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise MeasureError(f"{events}: unparsed line {line!r}") from error
        if fields[0] == "hit" and len(values) == 1:
            hits.append(values[0])
        elif fields[0] in ("amp_rise", "amp_fall") and len(values) == 1:
            amp_edges.append((fields[0], values[0]))
        elif fields[0] == "charge" and len(values) == 4:
            charges.append(values)
        else:
            raise MeasureError(f"{events}: unknown line {line!r}")
    return summary, hits, amp_edges, charges


def model_delays(steps, hits, offset_ns):
    """Hit delay of each transistor step, with the model's times moved back."""
    delays = []
    for index, step in enumerate(steps):
        start = step.time * 1e9 + 10.0
        stop = step.time * 1e9 + 400.0
        if index + 1 < len(steps):
            stop = min(stop, steps[index + 1].time * 1e9 + 10.0)
        owned = [hit - offset_ns for hit in hits if start <= hit - offset_ns < stop]
        delays.append(owned[0] - step.time * 1e9 if len(owned) == 1 else None)
    return delays


# ------------------------------------------------------------------ main

def main(argv=None):
    parser = argparse.ArgumentParser(description="channel model against the transistors")
    parser.parse_args(argv)

    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    if not MODEL.exists():
        print(f"model bench: {MODEL} is not built (make model)", file=sys.stderr)
        return 1

    try:
        # transistors on the channel bench's charges, while the blocks run
        channel = deck("benches/channel.sp", directory, header, netlist)
        channel_log = directory / "channel.log"
        transistors = start_ngspice(channel, channel_log)
        for block in BLOCKS:
            path = deck(f"benches/model/{block}.sp", directory, header, netlist)
            log = directory / f"{block}.log"
            finish(start_ngspice(path, log), log)

        p = parameters.extract(directory)
        parameters.write(directory / "model_params.txt", p, MODEL_STEP_NS, 0.0)

        finish(transistors, channel_log)
        table = read_table(directory / "channel.txt", COLUMNS)
        result = analyse(table, WALK_RANGE, TOLERANCE)

        # the same charges in the model, after its own calibration
        first = result.steps[0].time * 1e9
        offset = MODEL_START_NS - first
        stimulus = directory / "model_charges.txt"
        stimulus.write_text("".join(f"{step.time * 1e9 + offset:.4f} {step.charge_mip:.6f}\n"
                                    for step in result.steps))
        stop = result.steps[-1].time * 1e9 + offset + 1000.0
        summary, hits, _, _ = run_model(directory, directory / "model_params.txt", stimulus,
                                     stop, "model")
        if summary.get("cal_done") != 1:
            raise MeasureError("the model did not finish its calibration")
        if summary["cal_done_ns"] > MODEL_START_NS - 1000.0:
            raise MeasureError("the model's calibration ends too late for its first charge")
        delays = model_delays(result.steps, hits, offset)
    except MeasureError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # hit time of each charge against its own 1 MIP hit
    low = WALK_RANGE[0] * (1 - TOLERANCE)
    high = WALK_RANGE[1] * (1 + TOLERANCE)
    rows = [(step, model) for step, model in zip(result.steps, delays)
            if step.isolated and low <= step.charge_mip <= high]
    ones = [(step, model) for step, model in rows if abs(step.charge_mip - 1.0) < 0.05]
    missing = [step for step, model in rows if model is None or step.delay is None]
    for step in missing:
        print(f"miss: no single hit at {step.charge_mip:.2f} MIP in "
              f"{'the model' if step.delay is not None else 'the transistors'}")
    if not ones or missing or len(rows) < 3:
        print("model bench failed: too few charges with one hit in both", file=sys.stderr)
        return 1
    one_step, one_model = ones[0]
    errors = []
    print("charge_mip  transistor_ns  model_ns  (against 1 MIP)")
    for step, model in rows:
        relative_transistor = (step.delay - one_step.delay) * 1e9
        relative_model = model - one_model
        errors.append(abs(relative_model - relative_transistor))
        print(f"{step.charge_mip:10.3f}  {relative_transistor:13.3f}  {relative_model:8.3f}")
    model_walk = max(m for _, m in rows) - min(m for _, m in rows)

    print(f"amp_code_model = {summary['amp_code']:.0f}")
    print(f"zc_code_model = {summary['zc_code']:.0f}")
    print(f"gain_mv = {p['gain_v'] * 1e3:.3f}")
    print(f"peaking_ns = {p['peaking_ns']:.3f}")
    print(f"shape_error_pct = {p['shape_error'] * 100:.3f}")
    print(f"diff_gain = {p['diff_gain']:.3f}")
    print(f"diff_ns = {p['diff_ns']:.3f}")
    print(f"crossing_fit_ns = {p['crossing_error_ns']:.4f}")
    print(f"noise_shaper_ratio = {p['model_noise_shaper_v'] / p['noise_shaper_v']:.4f}")
    print(f"noise_diff_ratio = {p['model_noise_diff_v'] / p['noise_diff_v']:.4f}")
    print(f"transistor_walk_ns = {result.walk_ns:.4f}")
    print(f"walk_ns = {model_walk:.4f}")
    print(f"error_ns = {max(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
