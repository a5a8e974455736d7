import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from texwur import bias
from texwur.measure import MeasurementError
from records import write_stimulus, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

REFERENCE = 19.0e-6
STOP, WINDOW, STEP = 2e-6, 1e-6, 5e-9
# known outputs: ib_cg 2 % high, ib_cs 5 % low, rep_cb 2.5 % high
CURRENTS = {"cg": 1.02 * REFERENCE, "cs": 0.95 * 5 * REFERENCE, "cb": 1.025 * 2 * REFERENCE}
CAL_CURRENT, CAL_DROP = 40e-6, 0.5


def settling(time, final):
    """A wave that is twice its final value before the judged window and settled inside it."""
    return np.where(time < STOP - WINDOW, 2 * final, final)


def bias_record(folder, currents=CURRENTS, reference=REFERENCE, supply=-2.1e-9, header=0.6e-9, stop=STOP):
    time = np.arange(0, stop + STEP / 2, STEP)
    drop = currents["cb"] * CAL_DROP / CAL_CURRENT
    write_wrdata(folder / "bias_awake.txt", time, [
        settling(time, reference), settling(time, currents["cg"]), settling(time, currents["cs"]),
        settling(time, drop), np.full_like(time, CAL_DROP)])
    write_wrdata(folder / "bias_sleep.txt", time, [settling(time, supply), settling(time, header)])
    write_stimulus(folder, ibias_ref=20e-6, i_cal=CAL_CURRENT, tstop=STOP, window=WINDOW)


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.9")
    bias.bias()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# OUTPUT CURRENTS

def test_replica_current_scales_the_calibration():
    assert bias.replica_current(0.4, 0.5, 40e-6) == pytest.approx(32e-6, rel=1e-12)
    assert bias.replica_current(0.8, 0.5, 40e-6) == pytest.approx(64e-6, rel=1e-12)


@pytest.mark.parametrize("drop, calibration, current", [(0.4, 0.0, 40e-6), (0.4, 0.5, 0.0), (0.0, 0.5, 40e-6),
                                                         (-0.4, 0.5, 40e-6), (0.4, -0.5, 40e-6)])
def test_replica_current_refuses_a_dead_resistor(drop, calibration, current):
    with pytest.raises(MeasurementError):
        bias.replica_current(drop, calibration, current)


def test_ratio_errors_read_each_output_against_its_ratio():
    errors = bias.ratio_errors(REFERENCE, CURRENTS, 20e-6)
    assert errors == pytest.approx({"cg": 2.0, "cs": -5.0, "cb": 2.5}, abs=1e-9)


def test_ratio_errors_need_the_reference():
    with pytest.raises(MeasurementError):
        bias.ratio_errors(0.4 * 20e-6, CURRENTS, 20e-6)
    with pytest.raises(MeasurementError):
        bias.ratio_errors(-REFERENCE, CURRENTS, 20e-6)


@pytest.mark.parametrize("name", ["cg", "cs", "cb"])
def test_ratio_errors_refuse_a_dead_or_missing_output(name):
    with pytest.raises(MeasurementError):
        bias.ratio_errors(REFERENCE, dict(CURRENTS, **{name: 0.0}), 20e-6)
    with pytest.raises(MeasurementError):
        bias.ratio_errors(REFERENCE, dict(CURRENTS, **{name: -CURRENTS[name]}), 20e-6)
    missing = {key: value for key, value in CURRENTS.items() if key != name}
    with pytest.raises(MeasurementError):
        bias.ratio_errors(REFERENCE, missing, 20e-6)


@pytest.mark.parametrize("errors", [{"cg": -4.0, "cs": 3.0, "cb": 1.0}, {"cg": 3.0, "cs": 1.0, "cb": -4.0},
                                    {"cg": 1.0, "cs": -4.0, "cb": 3.0}])
def test_worst_error_is_the_largest_magnitude_in_any_order(errors):
    assert bias.worst_error(errors) == 4.0


@pytest.mark.parametrize("errors", [{"cg": 4.0, "cs": -3.0}, {"cg": -3.0, "cs": 4.0}])
def test_worst_error_with_the_positive_one_larger(errors):
    assert bias.worst_error(errors) == 4.0


def test_worst_error_needs_errors():
    with pytest.raises(MeasurementError):
        bias.worst_error({})


# SLEEP CURRENT

def test_sleep_split_takes_the_header_out_of_the_supply():
    split = bias.sleep_split(-2.1e-9, 0.6e-9)
    assert split["own"] == pytest.approx(1.5e-9, rel=1e-12)
    assert split["header"] == pytest.approx(0.6e-9, rel=1e-12)
    assert split["total"] == pytest.approx(2.1e-9, rel=1e-12)


# POST SCRIPT

def test_post_prints_the_known_block(tmp_path, monkeypatch, capsys):
    bias_record(tmp_path)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert figures["ref_ua"] == pytest.approx(19.0, rel=1e-5)
    assert figures["cg_ua"] == pytest.approx(19.38, rel=1e-5)
    assert figures["cs_ua"] == pytest.approx(90.25, rel=1e-5)
    assert figures["cb_ua"] == pytest.approx(38.95, rel=1e-5)
    assert figures["cg_error_pct"] == pytest.approx(2.0, abs=1e-4)
    assert figures["cs_error_pct"] == pytest.approx(-5.0, abs=1e-4)
    assert figures["cb_error_pct"] == pytest.approx(2.5, abs=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(5.0, abs=1e-4)
    assert figures["sleep_own_na"] == pytest.approx(1.5, rel=1e-5)
    assert figures["sleep_header_na"] == pytest.approx(0.6, rel=1e-5)
    assert figures["sleep_total_na"] == pytest.approx(2.1, rel=1e-5)


def test_post_fails_on_a_short_record(tmp_path, monkeypatch, capsys):
    bias_record(tmp_path, stop=0.9 * STOP)
    with pytest.raises(MeasurementError):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_fails_without_the_reference(tmp_path, monkeypatch, capsys):
    bias_record(tmp_path, reference=0.2e-6)
    with pytest.raises(MeasurementError):
        run_post(tmp_path, monkeypatch, capsys)


# MISSING AND GARBLED RECORDS

def run_module(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.9")
    return subprocess.run([sys.executable, "-m", "texwur.bias", "bias"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("record", ["bias_awake.txt", "bias_sleep.txt", "stimulus.txt"])
def test_a_missing_record_fails(record, tmp_path):
    bias_record(tmp_path)
    (tmp_path / record).unlink()
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert record in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("record", ["bias_awake.txt", "bias_sleep.txt"])
def test_a_garbled_record_fails(record, tmp_path):
    bias_record(tmp_path)
    (tmp_path / record).write_text((CASES / "garbled_wrdata.txt").read_text())
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_the_module_prints_the_known_answer(tmp_path):
    bias_record(tmp_path)
    result = run_module(tmp_path)
    assert result.returncode == 0
    assert "ratio_error_pct = 5\n" in result.stdout
