import math

import numpy as np
import pytest

from texwur import benches, datasheet
from texwur.measure import MeasurementError
from records import write_stimulus, write_wrdata

F_LO = 868e6
F_IF, F_REJECT = 2e6, 20e6
AMPLITUDE = 2e-3
STOP, WINDOW = 1.3e-6, 1e-6
STEP = 40e-12


def run_post(bench, folder, monkeypatch, capsys, vdd=1.8):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    monkeypatch.setenv("SIGNOFF_FLO", str(F_LO))
    bench()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# RX

def rx_record(folder, gain_db=20.0, upper_db=6.0, lower_db=3.0, reject=F_REJECT, stop=STOP, image_db=None,
              offset_i=0.0, offset_q=0.0, common=0.9, current_ratio=1.6):
    """A chain of known gains, matched at its port, with an I/Q image."""
    time = np.arange(0, stop + STEP / 2, STEP)
    tones = [(F_LO + F_IF, F_IF, gain_db, 0.3), (F_LO + reject, F_REJECT, upper_db, 1.1),
             (F_LO - reject, -F_REJECT, lower_db, -0.7)]
    emf = sum(AMPLITUDE * np.cos(2 * math.pi * f * time + phase) for f, _, _, phase in tones)
    # a 50 ohm port takes half the open-circuit voltage
    port_v, port_i = emf / 2, emf / 100
    z = np.zeros_like(time, dtype=complex)
    for _, f_base, gain, phase in tones:
        a = AMPLITUDE * 10 ** (gain / 20) * np.exp(1j * phase * np.sign(f_base))
        z += a * np.exp(2j * math.pi * f_base * time)
    if image_db is not None:
        z += 10 ** (image_db / 20) * np.conj(z)
    # a start-up that has died away before the window, and spoils any window that starts early
    startup = np.exp(-time / 20e-9)
    i_diff, q_diff = np.real(z) + offset_i + 0.2 * startup, np.imag(z) + offset_q - 0.1 * startup
    write_wrdata(folder / "rx_baseband.txt", time, [common + i_diff / 2, common - i_diff / 2,
                                                     common + q_diff / 2, common - q_diff / 2])
    supply = -8e-3 - 20e-3 * startup
    clock = np.zeros_like(time)
    write_wrdata(folder / "rx_port.txt", time, [port_v, port_i, supply, clock, clock, clock, clock,
                                                 np.full_like(time, 0.7)])
    write_mixer_record(folder, time, current_ratio)
    write_stimulus(folder, flo=F_LO, f_if=F_IF, f_reject=F_REJECT, amp=AMPLITUDE, ibias_ref=20e-6,
                   tstop=STOP, window=WINDOW)


def write_mixer_record(folder, time, ratio):
    """Mixer inputs in antiphase, each over its switch side with 2 f_LO ripple and a stronger upper tone on lna_n."""
    wanted = 2 * math.pi * (F_LO + F_IF) * time
    upper = 2 * math.pi * (F_LO + F_REJECT) * time
    ripple = 0.05 * np.cos(4 * math.pi * F_LO * time)
    switch_p = 0.45 + ripple + 4e-3 * np.cos(wanted + 0.4)
    switch_n = 0.45 + ripple - 4e-3 * np.cos(wanted + 0.4)
    lna_p = 1.2 + switch_p + 10e-3 * np.cos(wanted + 0.2) + 3e-3 * np.cos(upper)
    lna_n = 1.1 + switch_n - ratio * 10e-3 * np.cos(wanted + 0.2) + 9e-3 * np.cos(upper)
    write_wrdata(folder / "rx_mixer.txt", time, [lna_p, switch_p, lna_n, switch_n])


def test_rx_post_reads_a_known_chain(tmp_path, monkeypatch, capsys):
    rx_record(tmp_path)
    figures = run_post(benches.rx, tmp_path, monkeypatch, capsys)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["gain_upper_db"] == pytest.approx(6.0, abs=0.01)
    assert figures["gain_lower_db"] == pytest.approx(3.0, abs=0.01)
    assert figures["rejection_db"] == pytest.approx(14.0, abs=0.01)
    assert figures["s11_db"] < -40
    assert figures["power_mw"] == pytest.approx(14.4, rel=1e-6)
    assert figures["ibias_power_mw"] == pytest.approx(0.014, rel=1e-6)
    assert figures["current_ratio"] == pytest.approx(1.6, rel=1e-3)


def test_rx_post_reads_the_baseband_offset_and_common_mode(tmp_path, monkeypatch, capsys):
    rx_record(tmp_path, offset_i=3e-3, offset_q=-1e-3, common=0.85)
    figures = run_post(benches.rx, tmp_path, monkeypatch, capsys)
    assert figures["offset_i_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["offset_q_mv"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["common_mode_v"] == pytest.approx(0.85, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)


def test_rx_post_picks_the_worse_tone_in_either_order(tmp_path, monkeypatch, capsys):
    rx_record(tmp_path, upper_db=3.0, lower_db=6.0, image_db=-15.0)
    figures = run_post(benches.rx, tmp_path, monkeypatch, capsys)
    assert figures["rejection_db"] == pytest.approx(14.0, abs=0.01)
    assert figures["gain_upper_db"] == pytest.approx(3.0, abs=0.01)


def test_rx_post_fails_when_the_deck_moves_its_tones(tmp_path, monkeypatch, capsys):
    rx_record(tmp_path, reject=25e6)
    with pytest.raises(MeasurementError):
        run_post(benches.rx, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("ratio", [0.55, 2.9])
def test_rx_post_reads_the_mixer_current_ratio_either_way(tmp_path, monkeypatch, capsys, ratio):
    rx_record(tmp_path, current_ratio=ratio)
    figures = run_post(benches.rx, tmp_path, monkeypatch, capsys)
    assert figures["current_ratio"] == pytest.approx(ratio, rel=1e-3)


@pytest.mark.parametrize("text", [None, "garbled\n"])
def test_rx_post_fails_without_the_mixer_record(tmp_path, monkeypatch, capsys, text):
    rx_record(tmp_path)
    if text is None:
        (tmp_path / "rx_mixer.txt").unlink()
    else:
        (tmp_path / "rx_mixer.txt").write_text(text)
    with pytest.raises(MeasurementError):
        run_post(benches.rx, tmp_path, monkeypatch, capsys)


def test_current_ratio_fails_without_signal_on_lna_p():
    time = np.arange(0, STOP + STEP / 2, STEP)
    across = 1e-3 * np.cos(2 * math.pi * (F_LO + F_IF) * time)
    with pytest.raises(MeasurementError):
        benches.current_ratio(time, np.zeros_like(time), across, F_LO + F_IF, STOP - WINDOW, STOP)


def test_rx_post_fails_on_a_cut_record(tmp_path, monkeypatch, capsys):
    rx_record(tmp_path, stop=1.2e-6)
    write_stimulus(tmp_path, flo=F_LO, f_if=F_IF, f_reject=F_REJECT, amp=AMPLITUDE, ibias_ref=20e-6,
                   tstop=STOP, window=WINDOW)
    with pytest.raises(MeasurementError):
        run_post(benches.rx, tmp_path, monkeypatch, capsys)


# WAKE

def wake_record(folder, tau, stop=1.7e-6, enable=0.1e-6):
    time = np.arange(0, stop + 0.2e-9, 0.2e-9)
    envelope = 1 - np.exp(-np.clip(time - enable, 0, None) / tau)
    z = 0.05 * envelope * np.exp(2j * math.pi * F_IF * time) + 0.01
    en = np.where(time > enable, 1.8, 0.0)
    write_wrdata(folder / "wake.txt", time, [np.real(z), np.zeros_like(time), np.imag(z),
                                             np.zeros_like(time), en])
    write_stimulus(folder, flo=F_LO, f_if=F_IF, amp=AMPLITUDE, tstop=stop, window=WINDOW)


def test_wake_post_reads_a_known_rise(tmp_path, monkeypatch, capsys):
    wake_record(tmp_path, tau=45e-9)
    figures = run_post(benches.wake, tmp_path, monkeypatch, capsys)
    # the 1 dB point of a first-order rise is 2.216 time constants
    assert figures["wake_ns"] == pytest.approx(2.216 * 45, abs=1.5)


def test_wake_post_fails_a_rise_that_settles_too_late(tmp_path, monkeypatch, capsys):
    # 520 ns reaches 1 dB at 1152 ns, and the 1.7 us record cannot see it settle
    wake_record(tmp_path, tau=520e-9)
    with pytest.raises(MeasurementError):
        run_post(benches.wake, tmp_path, monkeypatch, capsys)


# SLEEP

def sleep_record(folder, stop=1e-6):
    # a start-up of 5 uA that dies away in the first half, then 100 nA drawn from the supply
    time = np.linspace(0, stop, 1001)
    write_wrdata(folder / "sleep.txt", time, [-100e-9 - 5e-6 * np.exp(-time / 20e-9)])
    write_stimulus(folder, tstop=1e-6)


def test_sleep_post_reads_the_supply_current_over_the_second_half(tmp_path, monkeypatch, capsys):
    sleep_record(tmp_path)
    figures = run_post(benches.sleep, tmp_path, monkeypatch, capsys)
    assert figures["idd_na"] == pytest.approx(100.0, rel=1e-6)


def test_sleep_post_fails_on_a_cut_record(tmp_path, monkeypatch, capsys):
    # the fast-corner record cut at 12 ns once read 0.327 nA
    sleep_record(tmp_path, stop=12e-9)
    with pytest.raises(MeasurementError):
        run_post(benches.sleep, tmp_path, monkeypatch, capsys)


# STIMULUS AND RECORD ENDS

def test_stimulus_reads_the_deck_values(tmp_path):
    write_stimulus(tmp_path, f_if=2e6, tstop=1.3e-6)
    assert benches.stimulus(tmp_path, "tstop", "f_if") == [1.3e-6, 2e6]


@pytest.mark.parametrize("text", ["f_if = 2e6\n", "f_if = 2e6\ntstop: 1e-6\n", ""])
def test_stimulus_missing_or_garbled_fails(tmp_path, text):
    (tmp_path / "stimulus.txt").write_text(text)
    with pytest.raises(MeasurementError):
        benches.stimulus(tmp_path, "f_if", "tstop")


def test_stimulus_file_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        benches.stimulus(tmp_path, "f_if")


def test_record_end_tolerance_is_only_the_printed_digits():
    benches.complete(np.array([0.0, 1.3e-6]), 1.3e-6)
    # ngspice prints the stop time with six digits
    benches.complete(np.array([0.0, 1.42222e-07]), 20e-9 + 110 / 900e6)
    with pytest.raises(MeasurementError):
        benches.complete(np.array([0.0, 1.3e-6 * (1 - 1e-3)]), 1.3e-6)


# FRONT

def front_record(folder, z_load, stop=STOP):
    time = np.arange(0, stop + STEP / 2, STEP)
    f = F_LO + F_IF
    current = 1e-3 * np.cos(2 * math.pi * f * time + 0.4)
    phasor = 1e-3 * np.exp(0.4j) * z_load
    voltage = abs(phasor) * np.cos(2 * math.pi * f * time + np.angle(phasor))
    # 1 mV across the switch copy at 50 uA is 20 ohm
    write_wrdata(folder / "front.txt", time, [voltage, current, np.full_like(time, -50e-6)])
    write_stimulus(folder, flo=F_LO, f_if=F_IF, probe=1e-3, tstop=STOP, window=WINDOW)


@pytest.mark.parametrize("z_load, s11", [(100.0, 20 * math.log10(1 / 3)), (30.0, 20 * math.log10(20 / 80))])
def test_front_post_reads_a_known_load(tmp_path, monkeypatch, capsys, z_load, s11):
    front_record(tmp_path, z_load)
    figures = run_post(benches.front, tmp_path, monkeypatch, capsys)
    assert figures["s11_db"] == pytest.approx(s11, abs=0.02)
    assert figures["switch_ohms"] == pytest.approx(20.0, rel=1e-6)


def test_front_post_fails_on_a_cut_record(tmp_path, monkeypatch, capsys):
    front_record(tmp_path, 100.0, stop=1.0e-6)
    with pytest.raises(MeasurementError):
        run_post(benches.front, tmp_path, monkeypatch, capsys)


def test_front_post_fails_without_its_record(tmp_path, monkeypatch, capsys):
    write_stimulus(tmp_path, flo=F_LO, f_if=F_IF, probe=1e-3, tstop=STOP, window=WINDOW)
    with pytest.raises(MeasurementError):
        run_post(benches.front, tmp_path, monkeypatch, capsys)


# OUT-OF-BAND IIP3 FOR THE DATASHEET

def iip3_record(folder, gain_db=25.0, im3_input_dbm=-110.0, level=0.02, stop=2.3e-6, far=102e6):
    """Two tones and a reference below the LO, with a known gain and a known input-referred IM3."""
    time = np.arange(0, stop + STEP / 2, STEP)
    emf = (level * np.cos(2 * math.pi * (F_LO + 52e6) * time) + level * np.cos(2 * math.pi * (F_LO + far) * time + 0.4)
           + AMPLITUDE * np.cos(2 * math.pi * (F_LO - F_IF) * time + 1.0))
    gain = 10 ** (gain_db / 20)
    im3 = math.sqrt(8 * 50 * 1e-3 * 10 ** (im3_input_dbm / 10))
    z = gain * AMPLITUDE * np.exp(-1j * (2 * math.pi * F_IF * time + 1.0)) + gain * im3 * np.exp(2j * math.pi * F_IF * time)
    write_wrdata(folder / "iip3.txt", time, [np.real(z) / 2, -np.real(z) / 2, np.imag(z) / 2, -np.imag(z) / 2,
                                             emf / 2, emf / 100])
    write_stimulus(folder, flo=F_LO, f_if=F_IF, amp=AMPLITUDE, level=level, tstop=2.3e-6, window=WINDOW)


@pytest.mark.parametrize("im3_dbm", [-110.0, -95.0])
def test_iip3_post_reads_a_known_product(tmp_path, monkeypatch, capsys, im3_dbm):
    iip3_record(tmp_path, im3_input_dbm=im3_dbm)
    figures = run_post(datasheet.iip3, tmp_path, monkeypatch, capsys)
    assert figures["tone_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(25.0, abs=0.01)
    assert figures["im3_input_dbm"] == pytest.approx(im3_dbm, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(-30.0 + (-30.0 - im3_dbm) / 2, abs=0.05)


def test_iip3_post_fails_on_moved_tones_or_a_cut_record(tmp_path, monkeypatch, capsys):
    iip3_record(tmp_path, far=101e6)
    with pytest.raises(MeasurementError):
        run_post(datasheet.iip3, tmp_path, monkeypatch, capsys)
    iip3_record(tmp_path, stop=2.0e-6)
    with pytest.raises(MeasurementError):
        run_post(datasheet.iip3, tmp_path, monkeypatch, capsys)
