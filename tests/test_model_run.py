# ---------------------------------------------------------------------------
# test_model_run.py   the built channel model on known inputs
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure.waveform import MeasureError
from model.bench import MODEL, run_model
from model.records import owned_hits, read_parameters, write_parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
PARAMS = ROOT / "logic" / "model_tt.params"


def test_model_is_built():
    assert MODEL.exists(), "make model builds the channel model first"


def test_three_charges_give_three_hits(tmp_path):
    summary, hits, _, charges = run_model(tmp_path, PARAMS, CASES / "three_charges.txt",
                                          506000.0, "three")
    assert summary["cal_done"] == 1
    assert len(charges) == 3
    counts, delays = owned_hits([row[0] for row in charges], hits)
    assert list(counts) == [1, 1, 1]
    # the crossing comes about 1.5 peaking times after the charge
    assert all(30.0 < delay < 45.0 for delay in delays)
    # and later for the smaller charge, by well under a nanosecond
    assert 0.0 < delays[1] - delays[2] < 1.0


def test_no_hit_without_charge(tmp_path):
    stimulus = tmp_path / "none.txt"
    stimulus.write_text("500000 0.0\n")
    summary, hits, _, _ = run_model(tmp_path, PARAMS, stimulus, 502000.0, "none")
    assert summary["cal_done"] == 1 and hits == []


@pytest.mark.parametrize("case", ["garbled_charges.txt", "unordered_charges.txt"])
def test_bad_charges_fail(tmp_path, case):
    with pytest.raises(MeasureError):
        run_model(tmp_path, PARAMS, CASES / case, 506000.0, "bad")


@pytest.mark.parametrize("change", ["garbled", "missing", "unknown"])
def test_bad_parameters_fail(tmp_path, change):
    values = read_parameters(PARAMS)
    path = tmp_path / "bad.params"
    if change == "missing":
        del values["zclong_ns"]
        write_parameters(path, values)
    else:
        write_parameters(path, values)
        text = path.read_text()
        text = text.replace("gain_v 0.0829", "gain_v 0.08.29") if change == "garbled" \
            else text + "gain_mv 82.9\n"
        path.write_text(text)
    with pytest.raises(MeasureError):
        run_model(tmp_path, path, CASES / "three_charges.txt", 506000.0, "bad")
