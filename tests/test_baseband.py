import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from texwur import baseband
from texwur.measure import MeasurementError
from records import write_stimulus, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

F_SLOW = 5e6
CYCLES = 3
TEDGE = 62.5e-12
PROBE = 100e-6

# the mixer map, written out apart from the module's own
MAP = {"sw_p": ("i_p", "q_n", "i_n", "q_p"), "sw_n": ("i_n", "q_p", "i_p", "q_n")}
# known on-resistances, I switches on phases 0 and 2, Q on 1 and 3
OHMS = {("sw_p", 0): 15.0, ("sw_p", 1): 16.0, ("sw_p", 2): 17.0, ("sw_p", 3): 18.0,
        ("sw_n", 0): 15.5, ("sw_n", 1): 16.5, ("sw_n", 2): 17.5, ("sw_n", 3): 18.5}
# every output at its own level, so a wrong map reads a wrong drop
LEVELS = {"i_p": 0.45, "i_n": 0.47, "q_p": 0.49, "q_n": 0.51}


def run_post(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    bench()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# MIXER

def mixer_waves(ohms=OHMS, probe=PROBE, step=0.1e-9):
    """Switch nodes that sit I*R above the output of the switch that is on, ripple on the outputs."""
    time = np.arange(0, CYCLES / F_SLOW + step / 2, step)
    outputs = {name: level + 2e-3 * np.sin(2 * math.pi * 3 * F_SLOW * time + k)
               for k, (name, level) in enumerate(LEVELS.items())}
    phase = np.floor(time * F_SLOW * 4).astype(int) % 4
    nodes = dict(outputs)
    for node, targets in MAP.items():
        wave = np.zeros_like(time)
        for k, target in enumerate(targets):
            wave = np.where(phase == k, outputs[target] + probe * ohms[(node, k)], wave)
        nodes[node] = wave
    probes = {node: np.full_like(time, probe) for node in baseband.SWITCH_MAP}
    return time, nodes, probes


def mixer_record(folder, **kw):
    time, nodes, probes = mixer_waves(**kw)
    order = ("sw_p", "sw_n") + baseband.OUTPUTS
    write_wrdata(folder / "mixer.txt", time, [nodes[name] for name in order] + [probes["sw_p"], probes["sw_n"]])
    write_stimulus(folder, flo=F_SLOW, tstop=CYCLES / F_SLOW, tedge=TEDGE)


def test_switch_resistances_read_each_switch():
    time, nodes, probes = mixer_waves()
    found = baseband.switch_resistances(time, nodes, probes, F_SLOW, CYCLES - 1)
    assert found == pytest.approx(OHMS, rel=1e-6)


def test_switch_resistance_scales_with_the_probe():
    time, nodes, probes = mixer_waves(probe=200e-6)
    found = baseband.switch_resistances(time, nodes, probes, F_SLOW, CYCLES - 1)
    assert found == pytest.approx(OHMS, rel=1e-6)


def test_a_switch_that_stays_open_fails():
    time, nodes, probes = mixer_waves()
    nodes["sw_p"] = nodes["sw_p"] + 10.0
    with pytest.raises(MeasurementError):
        baseband.switch_resistances(time, nodes, probes, F_SLOW, CYCLES - 1)


def test_a_reversed_drop_fails():
    time, nodes, probes = mixer_waves(ohms={key: -value for key, value in OHMS.items()})
    with pytest.raises(MeasurementError):
        baseband.switch_resistances(time, nodes, probes, F_SLOW, CYCLES - 1)


def test_no_probe_current_fails():
    time, nodes, probes = mixer_waves()
    probes["sw_n"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        baseband.switch_resistances(time, nodes, probes, F_SLOW, CYCLES - 1)


def test_phase_window_is_the_settled_part_of_its_quarter():
    start, stop = baseband.phase_window(F_SLOW, 2, 3)
    quarter = 0.25 / F_SLOW
    assert start == pytest.approx(2 / F_SLOW + 3.5 * quarter)
    assert stop == pytest.approx(2 / F_SLOW + 3.9 * quarter)
    with pytest.raises(MeasurementError):
        baseband.phase_window(F_SLOW, 2, 4)
    with pytest.raises(MeasurementError):
        baseband.phase_window(F_SLOW, 2, 1, first=0.9, last=0.5)


@pytest.mark.parametrize("i_ohms, q_ohms", [(20.0, 21.0), (21.0, 20.0)])
def test_iq_imbalance_in_both_orders(i_ohms, q_ohms):
    found = {(node, k): (i_ohms if k % 2 == 0 else q_ohms) for node in baseband.SWITCH_MAP for k in range(4)}
    assert baseband.iq_imbalance_pct(found) == pytest.approx(5.0, rel=1e-9)


def test_iq_imbalance_needs_every_switch():
    found = {(node, k): 20.0 for node in baseband.SWITCH_MAP for k in range(3)}
    with pytest.raises(MeasurementError):
        baseband.iq_imbalance_pct(found)


def test_mixer_post_prints_the_known_switches(tmp_path, monkeypatch, capsys):
    mixer_record(tmp_path)
    figures = run_post(baseband.mixer, tmp_path, monkeypatch, capsys)
    assert figures["switch_ohms"] == pytest.approx(18.5, rel=1e-5)
    assert figures["switch_min_ohms"] == pytest.approx(15.0, rel=1e-5)
    assert figures["switch_i_ohms"] == pytest.approx(16.25, rel=1e-5)
    assert figures["switch_q_ohms"] == pytest.approx(17.25, rel=1e-5)
    assert figures["iq_imbalance_pct"] == pytest.approx(100 * (17.25 / 16.25 - 1), rel=1e-4)


def test_mixer_post_fails_on_a_short_record(tmp_path, monkeypatch, capsys):
    mixer_record(tmp_path)
    write_stimulus(tmp_path, flo=F_SLOW, tstop=1.01 * CYCLES / F_SLOW, tedge=TEDGE)
    with pytest.raises(MeasurementError):
        run_post(baseband.mixer, tmp_path, monkeypatch, capsys)


# BUFFER

F_LOW, F_HIGH = 1e6, 5e6
R_IN, POLE, GAIN = 320.0, 3.4e6, 3800.0


def transfer(f, pole=POLE, gain=GAIN):
    return gain / (1 + 1j * f / pole)


def test_single_pole_from_two_points():
    pole, gain = baseband.single_pole(transfer(F_LOW), transfer(F_HIGH), F_LOW, F_HIGH)
    assert pole == pytest.approx(POLE, rel=1e-9)
    assert gain == pytest.approx(GAIN, rel=1e-9)


def test_single_pole_refuses_what_no_pole_gives():
    with pytest.raises(MeasurementError):
        baseband.single_pole(transfer(F_HIGH), transfer(F_LOW), F_LOW, F_HIGH)
    with pytest.raises(MeasurementError):
        baseband.single_pole(transfer(F_LOW), transfer(F_HIGH), F_HIGH, F_LOW)
    with pytest.raises(MeasurementError):
        baseband.single_pole(1.0, 1.0, F_LOW, F_HIGH)
    with pytest.raises(MeasurementError):
        baseband.single_pole(transfer(0.0), transfer(F_HIGH), 0.0, F_HIGH)


def cbuf_waves(step=0.5e-9, stop=1.5e-6, r_in=R_IN, pole=POLE, gain=GAIN):
    time = np.arange(0, stop + step / 2, step)
    current = np.zeros_like(time)
    v_in = np.full_like(time, 0.47)
    v_out = np.full_like(time, 1.1)
    for f, amplitude, phase in ((F_LOW, 10e-6, 0.4), (F_HIGH, 10e-6, -1.2)):
        tone = amplitude * np.exp(1j * (2 * math.pi * f * time + phase))
        current += np.real(tone)
        # a little input capacitance beside the resistance
        v_in += np.real(tone * r_in / (1 + 1j * 2 * math.pi * f * r_in * 0.5e-12))
        v_out += np.real(tone * transfer(f, pole, gain))
    return time, v_in, v_out, current


def test_buffer_figures_read_a_known_buffer():
    time, v_in, v_out, current = cbuf_waves()
    found = baseband.buffer_figures(time, v_in, v_out, current, F_LOW, F_HIGH, 0.5e-6, 1.5e-6)
    assert found["r_in_ohms"] == pytest.approx(R_IN, rel=1e-3)
    assert found["pole_mhz"] == pytest.approx(POLE * 1e-6, rel=1e-3)
    assert found["transimpedance_ohms"] == pytest.approx(GAIN, rel=1e-3)


def test_buffer_figures_fail_without_a_tone():
    time, v_in, v_out, current = cbuf_waves()
    with pytest.raises(MeasurementError):
        baseband.buffer_figures(time, v_in, np.full_like(time, 1.1), current, F_LOW, F_HIGH, 0.5e-6, 1.5e-6)


def test_buffer_figures_fail_with_one_tone_missing():
    time, v_in, v_out, current = cbuf_waves()
    only_low = 1.1 + np.real(10e-6 * np.exp(1j * (2 * math.pi * F_LOW * time + 0.4)) * transfer(F_LOW))
    with pytest.raises(MeasurementError):
        baseband.buffer_figures(time, v_in, only_low, current, F_LOW, F_HIGH, 0.5e-6, 1.5e-6)


def test_buffer_figures_fail_on_a_negative_input():
    time, v_in, v_out, current = cbuf_waves()
    with pytest.raises(MeasurementError):
        baseband.buffer_figures(time, v_in, v_out, -current, F_LOW, F_HIGH, 0.5e-6, 1.5e-6)


def cbuf_record(folder, **kw):
    time, v_in, v_out, current = cbuf_waves(**kw)
    write_wrdata(folder / "cbuf.txt", time, [v_in, v_out, current])
    write_stimulus(folder, f_low=F_LOW, f_high=F_HIGH, tstop=1.5e-6, window=1e-6)


def test_cbuf_post_prints_the_known_buffer(tmp_path, monkeypatch, capsys):
    cbuf_record(tmp_path)
    figures = run_post(baseband.cbuf, tmp_path, monkeypatch, capsys)
    assert figures["r_in_ohms"] == pytest.approx(R_IN, rel=1e-3)
    assert figures["pole_mhz"] == pytest.approx(3.4, rel=1e-3)


def test_cbuf_post_fails_on_a_short_record(tmp_path, monkeypatch, capsys):
    cbuf_record(tmp_path)
    write_stimulus(tmp_path, f_low=F_LOW, f_high=F_HIGH, tstop=1.6e-6, window=1e-6)
    with pytest.raises(MeasurementError):
        run_post(baseband.cbuf, tmp_path, monkeypatch, capsys)


# MISSING AND GARBLED RECORDS

def run_module(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, "-m", "texwur.baseband", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("bench", ["mixer", "cbuf"])
def test_a_missing_record_fails(bench, tmp_path):
    write_stimulus(tmp_path, flo=F_SLOW, tstop=CYCLES / F_SLOW, tedge=TEDGE, f_low=F_LOW, f_high=F_HIGH,
                   window=1e-6)
    result = run_module(bench, tmp_path)
    assert result.returncode != 0
    assert f"{bench}.txt" in result.stderr


@pytest.mark.parametrize("bench", ["mixer", "cbuf"])
def test_a_garbled_record_fails(bench, tmp_path):
    write_stimulus(tmp_path, flo=F_SLOW, tstop=CYCLES / F_SLOW, tedge=TEDGE, f_low=F_LOW, f_high=F_HIGH,
                   window=1e-6)
    (tmp_path / f"{bench}.txt").write_text((CASES / "garbled_wrdata.txt").read_text())
    result = run_module(bench, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_the_module_prints_the_known_answer(tmp_path):
    mixer_record(tmp_path)
    result = run_module("mixer", tmp_path)
    assert result.returncode == 0
    assert "switch_ohms = 18.5\n" in result.stdout
