import math
import os
import sys
from pathlib import Path

import numpy as np

from texwur import measure

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise measure.MeasurementError(f"bench environment incomplete: {error}") from None
    return folder, vdd


def stimulus(folder, *names):
    """Values that the run's deck printed to stimulus.txt, in the order asked."""
    values = measure.read_printed(folder / "stimulus.txt", names)
    return [values[name] for name in names]


def complete(time, stop):
    # ngspice passes the stop time on with six digits
    if time[-1] < stop * (1 - 1e-4):
        raise measure.MeasurementError(f"record ends at {time[-1]:g} s, before the deck's stop at {stop:g} s")


def mean(time, signal, start, stop):
    return float(np.real(measure.complex_bin(time, signal, 0.0, start, stop)))


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def current_ratio(time, across_p, across_n, freq, start, stop):
    """Signal current into lna_n's mixer input over lna_p's, from the voltages across equal coupling capacitors."""
    current_p = abs(measure.complex_bin(time, across_p, freq, start, stop))
    current_n = abs(measure.complex_bin(time, across_n, freq, start, stop))
    if current_p == 0:
        raise measure.MeasurementError("no signal across lna_p's coupling capacitor")
    return current_n / current_p


# BENCHES

def rx():
    folder, vdd = environment()
    flo, f_if, f_reject, amplitude, ibias_ref, tstop, window = stimulus(
        folder, "flo", "f_if", "f_reject", "amp", "ibias_ref", "tstop", "window")
    time, (ip, in_, qp, qn) = measure.read_wrdata(folder / "rx_baseband.txt", 4)
    ptime, (port_v, port_i, supply_i, clkp_v, clkp_i, clkn_v, clkn_i, ibias_v) = \
        measure.read_wrdata(folder / "rx_port.txt", 8)
    mtime, (lna_p, mixer_p, lna_n, mixer_n) = measure.read_wrdata(folder / "rx_mixer.txt", 4)
    if not (np.array_equal(time, ptime) and np.array_equal(time, mtime)):
        raise measure.MeasurementError("the rx records differ in time")
    complete(time, tstop)
    start, stop = time[-1] - window, time[-1]
    i_diff, q_diff = ip - in_, qp - qn

    f_want = flo + f_if
    tones = (f_want, flo + f_reject, flo - f_reject)
    source = dict(zip(tones, measure.source_tones(time, port_v, port_i, tones, amplitude, start, stop)))
    # a tone at f_LO + f lands at +f of I + jQ, whose bins read the whole amplitude
    reject = measure.rejection(time, i_diff, q_diff, f_if, f_reject, start, stop,
                               amplitude_wanted=source[f_want],
                               amplitude_upper=source[flo + f_reject],
                               amplitude_lower=source[flo - f_reject])
    figures = {
        "s11_db": measure.s11_db(time, port_v, port_i, f_want, start, stop),
        "gain_db": measure.db20(measure.tone_amplitude(time, i_diff, f_if, start, stop) / source[f_want]),
        "gain_q_db": measure.db20(measure.tone_amplitude(time, q_diff, f_if, start, stop) / source[f_want]),
        "sideband_db": measure.sideband_db(time, i_diff, q_diff, f_if, start, stop, floor=source[f_want]),
        "rejection_db": reject["rejection_db"],
        "gain_upper_db": reject["gain_upper_db"],
        "gain_lower_db": reject["gain_lower_db"],
        "image_ratio_db": reject["image_ratio_db"],
        "power_mw": -vdd * mean(time, supply_i, start, stop) * 1e3,
        "current_ratio": current_ratio(time, lna_p - mixer_p, lna_n - mixer_n, f_want, start, stop),
        "clock_power_mw": -(mean(time, clkp_v * clkp_i, start, stop)
                            + mean(time, clkn_v * clkn_i, start, stop)) * 1e3,
        "ibias_power_mw": mean(time, ibias_v, start, stop) * ibias_ref * 1e3,
        "offset_i_mv": mean(time, i_diff, start, stop) * 1e3,
        "offset_q_mv": mean(time, q_diff, start, stop) * 1e3,
        "common_mode_v": mean(time, (ip + in_ + qp + qn) / 4, start, stop),
    }
    report(figures)


def wake():
    folder, vdd = environment()
    f_if, amplitude, tstop, window = stimulus(folder, "f_if", "amp", "tstop", "window")
    time, (ip, in_, qp, qn, enable) = measure.read_wrdata(folder / "wake.txt", 5)
    complete(time, tstop)
    enable_time = measure.crossing_time(time, enable, vdd / 2)
    i_diff, q_diff = ip - in_, qp - qn
    report({
        "wake_ns": measure.wake_time(time, i_diff, q_diff, f_if, enable_time) * 1e9,
        "sideband_db": measure.sideband_db(time, i_diff, q_diff, f_if, time[-1] - window, time[-1],
                                           floor=amplitude),
    })


def sleep():
    folder, vdd = environment()
    (tstop,) = stimulus(folder, "tstop")
    time, (supply,) = measure.read_wrdata(folder / "sleep.txt", 1)
    complete(time, tstop)
    start, stop = time[0] + 0.5 * (time[-1] - time[0]), time[-1]
    report({"idd_na": -mean(time, supply, start, stop) * 1e9})


def lo():
    folder, vdd = environment()
    flo, start, stop = stimulus(folder, "flo", "tstart", "tstop")
    time, waves = measure.read_wrdata(folder / "lo.txt", 8)
    complete(time, stop)
    level_time, (bank_source, bank_vth, mixer_p, mixer_p_vth, mixer_n, mixer_n_vth) = \
        measure.read_wrdata(folder / "lo_levels.txt", 6)
    complete(level_time, stop)

    # each switch turns on at its source voltage plus its threshold there
    def average(signal):
        return mean(level_time, signal, start, level_time[-1])
    bank_level = average(bank_source) + average(bank_vth)
    mixer_level = min(average(mixer_p) + average(mixer_p_vth), average(mixer_n) + average(mixer_n_vth))

    bank, bank_cycles = measure.phase_failures(time, waves[:4], flo, vdd, start, turn_on=bank_level)
    mixer, mixer_cycles = measure.phase_failures(time, waves[4:], flo, vdd, start, turn_on=mixer_level)
    widths = [fall - rise for wave in waves for rise, fall in measure.high_intervals(time, wave, vdd / 2)
              if rise >= start]
    if not widths:
        raise measure.MeasurementError("no phase pulses in the judged window")
    report({
        "failures": bank + mixer,
        "bank_failures": bank,
        "mixer_failures": mixer,
        "cycles": min(bank_cycles, mixer_cycles),
        "width_min_pct": 100 * min(widths) * flo,
        "width_max_pct": 100 * max(widths) * flo,
        "dead_time_bank_ps": 1e12 * measure.least_dead_time(time, waves[:4], bank_level, start),
        "dead_time_mixer_ps": 1e12 * measure.least_dead_time(time, waves[4:], mixer_level, start),
        "dead_time_bank_half_ps": 1e12 * measure.least_dead_time(time, waves[:4], vdd / 2, start),
        "turn_on_bank_v": bank_level,
        "turn_on_mixer_v": mixer_level,
        "bank_source_v": average(bank_source),
        "mixer_source_v": min(average(mixer_p), average(mixer_n)),
    })


def front():
    folder, vdd = environment()
    flo, f_if, probe_volts, tstop, window = stimulus(folder, "flo", "f_if", "probe", "tstop", "window")
    time, (port_v, port_i, probe_i) = measure.read_wrdata(folder / "front.txt", 3)
    complete(time, tstop)
    start, stop = time[-1] - window, time[-1]
    probe = mean(time, probe_i, start, stop)
    if probe == 0:
        raise measure.MeasurementError("no current through the switch copy")
    report({
        "s11_db": measure.s11_db(time, port_v, port_i, flo + f_if, start, stop),
        "switch_ohms": probe_volts / abs(probe),
    })


BENCHES = {"rx": rx, "wake": wake, "sleep": sleep, "lo": lo, "front": front}


def main(argv, benches=BENCHES, module="texwur.benches"):
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {module} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except measure.MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
