"""Post scripts of the texwur benches: python3 -m texwur.benches BENCH.

Each reads the records that its deck wrote into $SIGNOFF_DIR and prints
its figures as 'name = value'. A record that is missing or cannot give a
figure ends the script with an error, so the run fails.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from texwur import measure

F_IF = 2e6
F_REJECT = 20e6
IBIAS = 20e-6

# stop times of the decks; a record cut short by the simulator fails
RX_STOP = 1.3e-6
WAKE_STOP = 1.7e-6
LO_SETTLE, LO_CYCLES = 20e-9, 110
WINDOW = 1e-6


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise measure.MeasurementError(f"bench environment incomplete: {error}") from None
    flo = os.environ.get("SIGNOFF_FLO")
    return folder, vdd, float(flo) if flo else None


def complete(time, stop):
    # ngspice passes the stop time on with six digits
    if time[-1] < stop * (1 - 1e-4):
        raise measure.MeasurementError(f"record ends at {time[-1]:g} s, before the deck's stop at {stop:g} s")


def last_window(time, span=WINDOW):
    stop = time[-1]
    return stop - span, stop


def mean(time, signal, start, stop):
    return float(np.real(measure.complex_bin(time, signal, 0.0, start, stop)))


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


# BENCHES

def rx():
    folder, vdd, flo = environment()
    time, (ip, in_, qp, qn) = measure.read_wrdata(folder / "rx_baseband.txt", 4)
    complete(time, RX_STOP)
    ptime, (port_v, port_i, supply_i, clkp_v, clkp_i, clkn_v, clkn_i, ibias_v) = \
        measure.read_wrdata(folder / "rx_port.txt", 8)
    stime, (drain_cg, drain_cs, mix_p0, mix_p1, mix_n0, mix_n1) = measure.read_wrdata(folder / "rx_split.txt", 6)
    if not (np.array_equal(time, ptime) and np.array_equal(time, stime)):
        raise measure.MeasurementError("the rx records differ in time")
    start, stop = last_window(time)
    i_diff, q_diff = ip - in_, qp - qn

    f_want = flo + F_IF
    source = {f: measure.source_amplitude(time, port_v, port_i, f, start, stop)
              for f in (f_want, flo + F_REJECT, flo - F_REJECT)}
    # a tone at f_LO + f lands at +f of I + jQ, and the bins read the whole source amplitude
    reject = measure.rejection(time, i_diff, q_diff, F_IF, F_REJECT, start, stop,
                               amplitude_wanted=source[f_want],
                               amplitude_upper=source[flo + F_REJECT],
                               amplitude_lower=source[flo - F_REJECT])
    gain = measure.tone_amplitude(time, i_diff, F_IF, start, stop) / source[f_want]
    # share of the LNA's differential drain current that enters the mixer
    drive = abs(measure.complex_bin(time, drain_cg - drain_cs, f_want, start, stop))
    into_mixer = abs(measure.complex_bin(time, mix_p0 + mix_p1 - mix_n0 - mix_n1, f_want, start, stop))
    figures = {
        "s11_db": measure.s11_db(time, port_v, port_i, f_want, start, stop),
        "gain_db": measure.db20(gain),
        "gain_q_db": measure.db20(measure.tone_amplitude(time, q_diff, F_IF, start, stop) / source[f_want]),
        "sideband_db": measure.sideband_db(time, i_diff, q_diff, F_IF, start, stop),
        "rejection_db": reject["rejection_db"],
        "gain_upper_db": reject["gain_upper_db"],
        "gain_lower_db": reject["gain_lower_db"],
        "image_ratio_db": reject["image_ratio_db"],
        "k_split": into_mixer / drive,
        "power_mw": -vdd * mean(time, supply_i, start, stop) * 1e3,
        "clock_power_mw": -(mean(time, clkp_v * clkp_i, start, stop)
                            + mean(time, clkn_v * clkn_i, start, stop)) * 1e3,
        "ibias_power_mw": mean(time, ibias_v, start, stop) * IBIAS * 1e3,
    }
    report(figures)


def wake():
    folder, vdd, flo = environment()
    time, (ip, in_, qp, qn, enable) = measure.read_wrdata(folder / "wake.txt", 5)
    complete(time, WAKE_STOP)
    enable_time = measure.crossing_time(time, enable, vdd / 2)
    start, stop = last_window(time)
    i_diff, q_diff = ip - in_, qp - qn
    report({
        "wake_ns": measure.wake_time(time, i_diff, q_diff, F_IF, enable_time) * 1e9,
        "sideband_db": measure.sideband_db(time, i_diff, q_diff, F_IF, start, stop),
    })


SLEEP_BRANCHES = ["bias", "lo", "lna", "cbuf"]


def sleep():
    folder, vdd, _ = environment()
    time, currents = measure.read_wrdata(folder / "sleep.txt", len(SLEEP_BRANCHES))
    start, stop = time[0] + 0.5 * (time[-1] - time[0]), time[-1]
    branch = {name: -mean(time, current, start, stop) * 1e9 for name, current in zip(SLEEP_BRANCHES, currents)}
    figures = {"idd_na": sum(branch.values())}
    figures.update({f"idd_{name}_na": value for name, value in branch.items()})
    report(figures)


def lo():
    folder, _, _ = environment()
    run = measure.read_printed(folder / "lo_run.txt", ["lo_frequency", "supply", "tstart", "tstop"])
    flo, vdd, start, stop = run["lo_frequency"], run["supply"], run["tstart"], run["tstop"]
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


BENCHES = {"rx": rx, "wake": wake, "sleep": sleep, "lo": lo}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m texwur.benches {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except measure.MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
