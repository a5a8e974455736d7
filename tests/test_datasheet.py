import math

import numpy as np
import pytest

from texwur import datasheet
from texwur.measure import MeasurementError
from test_benches import run_post, write_stimulus, write_wrdata

VDD = 1.8
F_LO = 868e6
EDGES = int(4 * F_LO * 30e-9) - 3  # a 2 f_LO clock's edges from 5 to 35 ns


def trapezoid(time, period, edge, start=0.0):
    """A 0 to VDD clock with linear edges, rising at start, and its slope."""
    phase = np.mod(time - start, period)
    half = period / 2
    voltage = np.select([phase < edge, phase < half, phase < half + edge],
                        [VDD * phase / edge, VDD, VDD * (1 - (phase - half) / edge)], 0.0)
    slope = np.select([phase < edge, phase < half, phase < half + edge], [VDD / edge, 0.0, -VDD / edge], 0.0)
    return voltage, slope


def clock_record(capacitance=6e-15, stop=40e-9, step=1e-12):
    time = np.arange(0, stop + step / 2, step)
    voltage, slope = trapezoid(time, 0.5 / F_LO, 62.5e-12)
    return time, voltage, capacitance * slope


# EDGE CAPACITANCE

def test_cumulative_charge_is_trapezoidal_on_an_uneven_grid():
    time = np.array([0.0, 1.0, 3.0])
    assert list(datasheet.cumulative_charge(time, time)) == [0.0, 0.5, 4.5]


def test_edge_capacitance_reads_the_charge_over_the_swing():
    time, voltage, current = clock_record(6e-15)
    assert datasheet.edge_capacitance(time, voltage, current, VDD / 2, 5e-9, 35e-9, EDGES) == pytest.approx(6e-15, rel=1e-3)


def test_edge_capacitance_averages_unequal_edges():
    # 4 fF charged on the rising edge and 8 fF given back on the falling one is impossible for one
    # capacitor, but a pin whose rising and falling charges differ must read their mean
    time, voltage, slope = clock_record(1.0)
    current = np.where(slope > 0, 4e-15, 8e-15) * slope
    assert datasheet.edge_capacitance(time, voltage, current, VDD / 2, 5e-9, 35e-9, EDGES) == pytest.approx(6e-15, rel=1e-2)


def test_edge_capacitance_counts_the_edges():
    time, voltage, current = clock_record()
    # a clock that stops half way leaves too few edges
    voltage = np.where(time > 20e-9, 0.0, voltage)
    current = np.where(time > 20e-9, 0.0, current)
    with pytest.raises(MeasurementError):
        datasheet.edge_capacitance(time, voltage, current, VDD / 2, 5e-9, 35e-9, EDGES)


def test_edge_capacitance_fails_on_a_reversed_current():
    time, voltage, current = clock_record()
    with pytest.raises(MeasurementError):
        datasheet.edge_capacitance(time, voltage, -current, VDD / 2, 5e-9, 35e-9, EDGES)


def test_edge_capacitance_fails_on_a_pin_that_never_settles():
    time, voltage, current = clock_record()
    # a short pulse in a low half period
    glitch = (time > 20.1e-9) & (time < 20.15e-9)
    with pytest.raises(MeasurementError):
        datasheet.edge_capacitance(time, np.where(glitch, 0.8 * VDD, voltage), current, VDD / 2, 5e-9, 35e-9, EDGES)
    with pytest.raises(MeasurementError):
        datasheet.edge_capacitance(time, 0.2 * voltage, current, VDD / 2, 5e-9, 35e-9, EDGES)
    # a pin that wanders about its threshold for a while, charged consistently all along
    wander = (time > 18e-9) & (time < 22e-9)
    voltage = np.where(wander, VDD / 2 + 0.05 * np.sin(2 * math.pi * 3e9 * time), voltage)
    with pytest.raises(MeasurementError):
        datasheet.edge_capacitance(time, voltage, 6e-15 * np.gradient(voltage, time), VDD / 2, 5e-9, 35e-9, EDGES)
    with pytest.raises(MeasurementError):
        datasheet.edge_capacitance(time, voltage, current, VDD / 2, 50e-9, 60e-9, EDGES)


# INPUT THRESHOLD

def ramp_record(threshold, rising, stop=1e-6):
    """An inverter's output against a slow input ramp, switching at threshold."""
    time = np.linspace(0, stop, 20001)
    ramp = VDD * time / stop
    input_ = ramp if rising else VDD - ramp
    output = VDD / 2 * (1 - np.tanh((input_ - threshold) / 0.01))
    return time, input_, output


@pytest.mark.parametrize("rising", [True, False])
def test_input_threshold_reads_the_input_at_the_output_crossing(rising):
    time, input_, output = ramp_record(0.68, rising)
    found = datasheet.input_threshold(time, input_, output, VDD / 2, 0, 1e-6, rising)
    assert found == pytest.approx(0.68, abs=1e-4)


def test_input_threshold_fails_on_the_wrong_direction_or_no_crossing():
    time, input_, output = ramp_record(0.68, rising=True)
    with pytest.raises(MeasurementError):
        datasheet.input_threshold(time, input_, output, VDD / 2, 0, 1e-6, rising=False)
    with pytest.raises(MeasurementError):
        datasheet.input_threshold(time, input_, np.full_like(output, VDD), VDD / 2, 0, 1e-6, rising=True)


def test_input_threshold_fails_on_a_chattering_output_or_a_wandering_input():
    time, input_, output = ramp_record(0.68, rising=True)
    chatter = output.copy()
    chatter[(time > 0.8e-6) & (time < 0.81e-6)] = VDD
    with pytest.raises(MeasurementError):
        datasheet.input_threshold(time, input_, chatter, VDD / 2, 0, 1e-6, rising=True)
    wander = input_.copy()
    wander[(time > 0.5e-6) & (time < 0.6e-6)] -= 0.2
    with pytest.raises(MeasurementError):
        datasheet.input_threshold(time, wander, output, VDD / 2, 0, 1e-6, rising=True)


# VOLTAGE AT A CURRENT

def bias_record(sign=1.0):
    """A diode of 0.7 V plus 18 kohm, with its current ramped from 19 to 21.5 uA."""
    time = np.linspace(0, 1e-6, 1001)
    current = 19e-6 + 2.5e-6 * time / 1e-6
    return time, 0.7 + 18e3 * current, sign * current


def test_voltage_at_current_interpolates_at_the_target():
    time, voltage, current = bias_record()
    assert datasheet.voltage_at_current(time, voltage, current, 20e-6, 0, 1e-6) == pytest.approx(1.06, abs=1e-6)


def test_voltage_at_current_fails_when_the_current_misses_the_target():
    time, voltage, current = bias_record(sign=-1.0)
    with pytest.raises(MeasurementError):
        datasheet.voltage_at_current(time, voltage, current, 20e-6, 0, 1e-6)
    time, voltage, current = bias_record()
    with pytest.raises(MeasurementError):
        datasheet.voltage_at_current(time, voltage, current, 20e-6, 0, 0.3e-6)


# THE INTERFACE POST

TIMES = dict(tclock0=5e-9, tclock1=35e-9, tclockstop=40e-9, tfall0=0.1e-6, tfall1=1.1e-6, trise0=1.2e-6,
             trise1=2.2e-6, tedges=2.3e-6, tgap=30e-9, tstop=2.5e-6)


def interface_record(folder, clock_p=6e-15, clock_n=7e-15, enable=5e-15, ibias_volts=1.06,
                     falling=0.66, rising=0.71, stop=TIMES["tstop"]):
    time, voltage_p, current_p = clock_record(clock_p, stop=TIMES["tclockstop"])
    voltage_n = VDD - trapezoid(time, 0.5 / F_LO, 62.5e-12)[0]
    # source currents run out of the pins, as ngspice gives them
    current_n = clock_n * np.gradient(voltage_n, time)
    write_wrdata(folder / "interface_clock.txt", time, [voltage_p, -current_p, voltage_n, -current_n])
    write_wrdata(folder / "interface_ibias.txt", *bias_pair(ibias_volts))

    etime = np.arange(0, stop + 0.5e-9, 0.5e-9)
    t = TIMES
    corners = [(0, VDD), (t["tfall0"], VDD), (t["tfall1"], 0), (t["trise0"], 0), (t["trise1"], VDD)]
    level = VDD
    for k in range(6):
        begin = t["tedges"] + k * t["tgap"]
        corners += [(begin, level), (begin + 1e-9, VDD - level)]
        level = VDD - level
    en = np.interp(etime, *zip(*corners))
    ramp_down = (etime >= t["tfall0"]) & (etime < t["trise0"])
    en_l = np.where(ramp_down, VDD / 2 * (1 + np.tanh((falling - en) / 0.01)),
                    VDD / 2 * (1 + np.tanh((rising - en) / 0.01)))
    write_wrdata(folder / "interface_enable.txt", etime, [en, -enable * np.gradient(en, etime), en_l])
    write_stimulus(folder, flo=F_LO, ibias_pin=20e-6, **t)


def bias_pair(volts):
    time = np.linspace(0, TIMES["tclockstop"], 401)
    current = 19.5e-6 + 1e-6 * time / TIMES["tclockstop"]
    return time, [volts + 18e3 * (current - 20e-6), current]


def test_interface_post_reports_each_pin(tmp_path, monkeypatch, capsys):
    interface_record(tmp_path)
    figures = run_post(datasheet.interface, tmp_path, monkeypatch, capsys, vdd=VDD)
    assert figures["clk_p_cap_ff"] == pytest.approx(6.0, rel=2e-3)
    assert figures["clk_n_cap_ff"] == pytest.approx(7.0, rel=1e-2)
    assert figures["en_cap_ff"] == pytest.approx(5.0, rel=1e-2)
    assert figures["ibias_v"] == pytest.approx(1.06, abs=1e-6)
    assert figures["ibias_headroom_v"] == pytest.approx(VDD - 1.06, abs=1e-6)
    assert figures["en_falling_v"] == pytest.approx(0.66, abs=2e-3)
    assert figures["en_rising_v"] == pytest.approx(0.71, abs=2e-3)
    assert figures["en_ramp_mv_per_ns"] == pytest.approx(VDD * 1e3 / 1e3, rel=1e-9)


def test_interface_post_fails_on_a_short_or_missing_record(tmp_path, monkeypatch, capsys):
    # the record ends after the last en edge, but before the deck's stop
    interface_record(tmp_path, stop=TIMES["tstop"] - 20e-9)
    with pytest.raises(MeasurementError):
        run_post(datasheet.interface, tmp_path, monkeypatch, capsys, vdd=VDD)
    interface_record(tmp_path)
    (tmp_path / "interface_ibias.txt").unlink()
    with pytest.raises(MeasurementError):
        run_post(datasheet.interface, tmp_path, monkeypatch, capsys, vdd=VDD)
