import math

import numpy as np
import pytest

from texwur import measure
from texwur.measure import MeasurementError

F_LO = 868e6
START, STOP = 1.0e-6, 2.0e-6


def grid(stop=STOP, step=0.2e-9, jitter=True):
    # uneven steps, as the simulator writes them
    rng = np.random.default_rng(7)
    count = int(stop / step) * 2 + 10
    steps = step * (0.5 + rng.random(count)) if jitter else np.full(count, step)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + 2 * step]


def iq(time, tones):
    """I and Q of complex tones given as (frequency, phasor)."""
    z = sum(p * np.exp(2j * math.pi * f * time) for f, p in tones)
    return np.real(z), np.imag(z)


# BINS

def test_complex_bin_reads_amplitude_and_phase():
    t = grid()
    z = 0.3 * np.exp(1j * 0.7) * np.exp(2j * math.pi * 2e6 * t)
    x = measure.complex_bin(t, z, 2e6, START, STOP)
    assert abs(x) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(x) == pytest.approx(0.7, abs=1e-3)
    assert abs(measure.complex_bin(t, z, -2e6, START, STOP)) < 1e-4


def test_real_tone_reads_half_in_bin_and_whole_in_amplitude():
    t = grid()
    x = 0.5 * np.cos(2 * math.pi * 20e6 * t + 1.0)
    assert abs(measure.complex_bin(t, x, 20e6, START, STOP)) == pytest.approx(0.25, rel=1e-3)
    assert measure.tone_amplitude(t, x, 20e6, START, STOP) == pytest.approx(0.5, rel=1e-3)


def test_window_outside_record_fails():
    t = grid(stop=1.5e-6)
    with pytest.raises(MeasurementError):
        measure.complex_bin(t, np.sin(t), 2e6, START, STOP)


# PORT MATCH

@pytest.mark.parametrize("z_load, expected", [(100.0, 20 * math.log10(1 / 3)),
                                              (25.0, 20 * math.log10(1 / 3)),
                                              (50 + 50j, 20 * math.log10(abs(50j / (100 + 50j))))])
def test_s11_of_known_load(z_load, expected):
    t = grid()
    f = F_LO + 2e6
    current = 1e-3 * np.cos(2 * math.pi * f * t + 0.4)
    phasor = 1e-3 * np.exp(1j * 0.4) * z_load
    voltage = abs(phasor) * np.cos(2 * math.pi * f * t + np.angle(phasor))
    assert measure.s11_db(t, voltage, current, f, START, STOP) == pytest.approx(expected, abs=0.05)


def test_s11_with_reversed_current_reads_wrong():
    t = grid()
    f = F_LO + 2e6
    current = 1e-3 * np.cos(2 * math.pi * f * t)
    voltage = 0.1 * np.cos(2 * math.pi * f * t)
    assert measure.s11_db(t, voltage, current, f, START, STOP) < -9
    assert measure.s11_db(t, voltage, -current, f, START, STOP) > 9


# SIDEBAND

def four_phase_mixer(time, rf, mapping, f_lo):
    """Averages an RF record over each quarter of the LO period onto the mapped outputs."""
    quarter = ((time * f_lo * 4).astype(int)) % 4
    outputs = {"i_p": np.zeros_like(rf), "i_n": np.zeros_like(rf),
               "q_p": np.zeros_like(rf), "q_n": np.zeros_like(rf)}
    for k, name in enumerate(mapping):
        outputs[name] = np.where(quarter == k, rf, 0.0)
    # the baseband pole, as a running mean over one LO period
    taps = max(1, int(round(1 / (f_lo * (time[1] - time[0])))))
    smooth = {n: np.convolve(v, np.ones(taps) / taps, mode="same") for n, v in outputs.items()}
    return smooth["i_p"] - smooth["i_n"], smooth["q_p"] - smooth["q_n"]


PLAN_MAP = ["i_p", "q_n", "i_n", "q_p"]
NATURAL_MAP = ["i_p", "q_p", "i_n", "q_n"]


@pytest.mark.parametrize("offset, mapping, sign", [(2e6, PLAN_MAP, 1), (-2e6, PLAN_MAP, -1),
                                                   (2e6, NATURAL_MAP, -1)])
def test_sideband_sign_follows_the_mixer_map(offset, mapping, sign):
    f_lo = 400e6
    t = np.arange(0, 2.05e-6, 1 / (f_lo * 64))
    rf = np.cos(2 * math.pi * (f_lo + offset) * t)
    i, q = four_phase_mixer(t, rf, mapping, f_lo)
    sideband = measure.sideband_db(t, i, q, 2e6, START, STOP, floor=0.1)
    assert sign * sideband > 25


def test_sideband_of_known_image():
    t = grid()
    i, q = iq(t, [(2e6, 1.0), (-2e6, 10 ** (-15 / 20) * np.exp(1j * 2.0))])
    assert measure.sideband_db(t, i, q, 2e6, START, STOP, floor=0.5) == pytest.approx(15.0, abs=0.02)


def test_sideband_without_signal_fails():
    t = grid()
    with pytest.raises(MeasurementError):
        measure.sideband_db(t, np.zeros_like(t), np.zeros_like(t), 2e6, START, STOP, floor=1e-3)


def test_sideband_of_a_record_without_tone_fails():
    # DC and 1 uV of noise once read -10 to +14 dB
    t = grid()
    rng = np.random.default_rng(3)
    i = 0.9 + 1e-6 * rng.standard_normal(t.size)
    q = 0.9 + 1e-6 * rng.standard_normal(t.size)
    with pytest.raises(MeasurementError):
        measure.sideband_db(t, i, q, 2e6, START, STOP, floor=2e-3)


def test_sideband_of_a_wrongly_turned_tone_reads_negative():
    t = grid()
    i, q = iq(t, [(-2e6, 0.05), (2e6, 0.0005)])
    assert measure.sideband_db(t, i, q, 2e6, START, STOP, floor=2e-3) == pytest.approx(-40.0, abs=0.05)


# REJECTION

def test_rejection_uses_complex_bins():
    t = grid()
    i, q = iq(t, [(2e6, 1.0), (20e6, 0.25), (-20e6, 0.125)])
    result = measure.rejection(t, i, q, 2e6, 20e6, START, STOP)
    assert result["rejection_db"] == pytest.approx(12.04, abs=0.02)


def test_rejection_picks_the_worse_tone_in_either_order():
    t = grid()
    i, q = iq(t, [(2e6, 1.0), (20e6, 0.125), (-20e6, 0.25)])
    assert measure.rejection(t, i, q, 2e6, 20e6, START, STOP)["rejection_db"] == pytest.approx(12.04, abs=0.02)


def test_rejection_divides_by_tone_amplitudes():
    t = grid()
    i, q = iq(t, [(2e6, 0.5), (20e6, 0.25), (-20e6, 0.25)])
    result = measure.rejection(t, i, q, 2e6, 20e6, START, STOP, amplitude_wanted=0.5,
                               amplitude_upper=2.0, amplitude_lower=2.0)
    assert result["rejection_db"] == pytest.approx(20 * math.log10(1 / 0.125), abs=0.02)


@pytest.mark.parametrize("upper, lower", [(4.0, 1.0), (1.0, 4.0)])
def test_rejection_divides_each_gain_by_its_own_tone(upper, lower):
    # equal bins from unequal tones: the weaker tone has the larger gain
    t = grid()
    i, q = iq(t, [(2e6, 1.0), (20e6, 0.25), (-20e6, 0.25)])
    result = measure.rejection(t, i, q, 2e6, 20e6, START, STOP, amplitude_upper=upper, amplitude_lower=lower)
    assert result["rejection_db"] == pytest.approx(20 * math.log10(1 / (0.25 / min(upper, lower))), abs=0.02)
    assert result["gain_upper_db"] == pytest.approx(20 * math.log10(0.25 / upper), abs=0.02)
    assert result["gain_lower_db"] == pytest.approx(20 * math.log10(0.25 / lower), abs=0.02)


@pytest.mark.parametrize("phase", [0.0, math.pi / 2, math.pi, 3 * math.pi / 2])
def test_rejection_removes_a_large_image_at_any_phase(phase):
    # every tone passes the same I/Q error: z = alpha*u + beta*conj(u), 15 dB image
    t = grid()
    alpha = 0.9 * np.exp(1j * 0.3)
    beta = abs(alpha) * 10 ** (-15 / 20) * np.exp(1j * 1.9)
    wanted = 1.0 * np.exp(1j * (phase + 0.5))
    upper = 10 ** (-13 / 20) * np.exp(1j * (2 * phase + 1.1))
    lower = 10 ** (-16 / 20) * np.exp(1j * (3 * phase - 0.4))
    z = sum(alpha * u * np.exp(2j * math.pi * f * t) + beta * np.conj(u) * np.exp(-2j * math.pi * f * t)
            for f, u in ((2e6, wanted), (20e6, upper), (-20e6, lower)))
    result = measure.rejection(t, np.real(z), np.imag(z), 2e6, 20e6, START, STOP)
    assert result["rejection_db"] == pytest.approx(13.0, abs=0.2)
    assert result["gain_upper_db"] == pytest.approx(20 * math.log10(0.9) - 13, abs=0.2)
    assert result["gain_lower_db"] == pytest.approx(20 * math.log10(0.9) - 16, abs=0.2)
    assert result["image_ratio_db"] == pytest.approx(-15.0, abs=0.05)


def test_image_ratio_without_conjugate_would_miss():
    # the case of a 9 dB true rejection that reads 12.1 dB when the ratio lacks the conjugate
    t = grid()
    r = 10 ** (-15 / 20)
    # the wanted bin at 90 degrees turns the unconjugated ratio by 180 degrees
    alpha = 1j
    beta = r * np.conj(alpha)
    wanted, upper, lower = 1.0, 10 ** (-9 / 20), 10 ** (-9 / 20) * np.exp(0.3j)
    z = sum(alpha * u * np.exp(2j * math.pi * f * t) + beta * np.conj(u) * np.exp(-2j * math.pi * f * t)
            for f, u in ((2e6, wanted), (20e6, upper), (-20e6, lower)))
    x = {f: measure.complex_bin(t, z, f, START, STOP) for f in (2e6, -2e6, 20e6, -20e6)}
    plain_ratio = x[-2e6] / x[2e6]
    p, m = measure.separate_tones(x[20e6], x[-20e6], plain_ratio)
    wrong = 20 * math.log10(abs(x[2e6]) / max(abs(p), abs(m)))
    right = measure.rejection(t, np.real(z), np.imag(z), 2e6, 20e6, START, STOP)["rejection_db"]
    assert right == pytest.approx(9.0, abs=0.05)
    assert wrong > 11.5


def test_image_ratio_near_one_fails():
    with pytest.raises(MeasurementError):
        measure.separate_tones(1.0, 1.0, 0.9999 + 0j)


# WAKE

def wake_record(image_phase, never_settles=False, fixed_image=False):
    t = grid(stop=2.5e-6, step=0.5e-9)
    enable = 0.2e-6
    rise = np.clip(t - enable - 100e-9, 0, None)
    envelope = 1 - np.exp(-rise / 45e-9)
    if never_settles:
        envelope = (t / 1e-6) ** 2
    w = 2 * math.pi * 2e6
    image = 10 ** (-15 / 20) * np.exp(1j * image_phase)
    if fixed_image:
        z = envelope * np.exp(1j * w * t) + image * np.exp(-1j * w * t) + 0.05
    else:
        z = envelope * (np.exp(1j * w * t) + image * np.exp(-1j * w * t)) + 0.05
    return t, np.real(z), np.imag(z), enable


@pytest.mark.parametrize("image_phase", [0.0, math.pi / 2])
def test_wake_of_first_order_rise(image_phase):
    t, i, q, enable = wake_record(image_phase)
    assert measure.wake_time(t, i, q, 2e6, enable) == pytest.approx(200e-9, abs=5e-9)


@pytest.mark.parametrize("image_phase", [0.0, math.pi / 2])
def test_wake_with_an_image_that_does_not_rise(image_phase):
    # an image already at full size leaves r*(1 - envelope) of ripple during the rise,
    # about 8 ns at the 1 dB point with a 15 dB image
    t, i, q, enable = wake_record(image_phase, fixed_image=True)
    assert measure.wake_time(t, i, q, 2e6, enable) == pytest.approx(200e-9, abs=10e-9)


def test_wake_of_a_later_rise_reads_later():
    t, i, q, enable = wake_record(0.0)
    assert measure.wake_time(t, i, q, 2e6, enable - 50e-9) == pytest.approx(250e-9, abs=5e-9)


def test_wake_that_never_settles_fails():
    t, i, q, enable = wake_record(0.0, never_settles=True)
    with pytest.raises(MeasurementError):
        measure.wake_time(t, i, q, 2e6, enable)


def test_wake_record_too_short_fails():
    t, i, q, enable = wake_record(0.0)
    with pytest.raises(MeasurementError):
        measure.wake_time(t, i, q, 2e6, t[-1] - 0.3e-6)


# LO PHASES

def phase_set(f_lo, width=0.22, order=(0, 1, 2, 3), vdd=1.8, cycles=120, edge=20e-12, glitch_cycle=None):
    period = 1 / f_lo
    t = np.arange(0, cycles * period, period / 200)
    phases = []
    for slot in order:
        # trapezoid pulses, centred in their quarter
        position = (t / period - slot / 4 - (0.25 - width) / 2) % 1.0
        up = np.clip(position * period / edge + 0.5, 0, 1)
        down = np.clip((width - position) * period / edge + 0.5, 0, 1)
        phases.append(vdd * np.minimum(up, down))
    if glitch_cycle is not None:
        k = (t > glitch_cycle * period + 0.8 * period) & (t < glitch_cycle * period + 0.82 * period)
        phases[1] = np.where(k, vdd, phases[1])
    return t, phases


def test_clean_phases_pass():
    t, phases = phase_set(900e6)
    failures, cycles = measure.phase_failures(t, phases, 900e6, 1.8, start=0.0)
    assert failures == 0
    assert cycles >= 100


@pytest.mark.parametrize("width, fails", [(0.21, False), (0.245, False), (0.19, True), (0.26, True)])
def test_pulse_width_window(width, fails):
    t, phases = phase_set(400e6, width=width)
    failures, cycles = measure.phase_failures(t, phases, 400e6, 1.8, start=0.0)
    assert (failures == cycles) if fails else (failures == 0)


def test_swapped_phases_fail_every_cycle():
    t, phases = phase_set(900e6, order=(0, 3, 2, 1))
    failures, cycles = measure.phase_failures(t, phases, 900e6, 1.8, start=0.0)
    assert failures == cycles


def test_one_glitch_fails_one_cycle():
    t, phases = phase_set(900e6, glitch_cycle=50)
    failures, _ = measure.phase_failures(t, phases, 900e6, 1.8, start=0.0)
    assert failures == 1


def test_stuck_phase_fails_all():
    t, phases = phase_set(900e6)
    phases[2] = np.zeros_like(t)
    failures, cycles = measure.phase_failures(t, phases, 900e6, 1.8, start=0.0)
    assert failures == cycles


def test_stuck_phase_zero_fails_all_expected_cycles():
    t, phases = phase_set(900e6)
    phases[0] = np.zeros_like(t)
    failures, cycles = measure.phase_failures(t, phases, 900e6, 1.8, start=0.0)
    assert failures == cycles >= 100


def test_too_few_cycles_fails():
    t, phases = phase_set(900e6, cycles=50)
    with pytest.raises(MeasurementError):
        measure.phase_failures(t, phases, 900e6, 1.8, start=0.0)


# RECORDS

def test_read_wrdata(tmp_path):
    path = tmp_path / "rec.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n2e-9 5 2e-9 6\n")
    time, (a, b) = measure.read_wrdata(path, 2)
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(b) == [2, 4, 6]


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 2\n1e-9 x 1e-9 4\n", "0 1 0 2\n1e-9 3 2e-9 4\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "rec.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, 2)


@pytest.mark.parametrize("text", ["0 1 0 2\n", "0 1 0 2\n2e-9 3 2e-9 4\n1e-9 5 1e-9 6\n",
                                  "0 1 0 2\n1e-9 nan 1e-9 4\n", "0 1 0 2\n1e-9 inf 1e-9 4\n"])
def test_wrdata_of_one_row_or_bad_time_or_values_fails(tmp_path, text):
    path = tmp_path / "rec.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, 2)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "none.txt", 2)
