import math
import sys

import numpy as np

from texwur import benches, measure
from texwur.benches import complete, environment, mean, report, stimulus

# Output that each switch node reaches in LO phase k (the mixer map)
SWITCH_MAP = {"sw_p": ("i_p", "q_n", "i_n", "q_p"), "sw_n": ("i_n", "q_p", "i_p", "q_n")}
OUTPUTS = ("i_p", "i_n", "q_p", "q_n")


# MIXER

def phase_window(flo, cycle, phase, first=0.5, last=0.9):
    """The settled part of phase k's quarter in a given LO cycle."""
    if not 0 <= phase < 4 or not 0 <= first < last <= 1:
        raise measure.MeasurementError(f"no window for phase {phase} from {first} to {last}")
    quarter = 0.25 / flo
    start = cycle / flo + phase * quarter
    return start + first * quarter, start + last * quarter


def switch_resistances(time, nodes, probes, flo, cycle):
    """On-resistance of each switch, from the probe current and the drop across it while its phase is on.

    nodes maps sw_p, sw_n and the four outputs to their voltages, probes maps
    sw_p and sw_n to the current fed into them. Returns {(node, phase): ohms}.
    """
    found = {}
    for node, outputs in SWITCH_MAP.items():
        for phase, output in enumerate(outputs):
            start, stop = phase_window(flo, cycle, phase)
            current = mean(time, probes[node], start, stop)
            if not current > 0:
                raise measure.MeasurementError(f"no probe current into {node} in phase {phase}")
            drop = mean(time, nodes[node] - nodes[output], start, stop)
            ohms = drop / current
            if not 0 < ohms < 1e4:
                raise measure.MeasurementError(
                    f"switch from {node} to {output} reads {ohms:g} ohm: it does not conduct in phase {phase}")
            found[(node, phase)] = ohms
    return found


def iq_imbalance_pct(resistances):
    """How far the mean I switch and the mean Q switch differ, in percent of the lower."""
    i_side = [ohms for (node, phase), ohms in resistances.items() if phase % 2 == 0]
    q_side = [ohms for (node, phase), ohms in resistances.items() if phase % 2 == 1]
    if len(i_side) != 4 or len(q_side) != 4:
        raise measure.MeasurementError("the I/Q balance needs the four switches of each side")
    i_mean, q_mean = sum(i_side) / 4, sum(q_side) / 4
    return 100.0 * (max(i_mean, q_mean) / min(i_mean, q_mean) - 1.0)


def mixer():
    folder, vdd = environment()
    flo, tstop, tedge = stimulus(folder, "flo", "tstop", "tedge")
    time, waves = measure.read_wrdata(folder / "mixer.txt", 8)
    complete(time, tstop)
    cycle = round(tstop * flo) - 1
    if cycle < 1:
        raise measure.MeasurementError("the record holds no settled LO cycle")
    nodes = dict(zip(("sw_p", "sw_n") + OUTPUTS, waves[:6]))
    probes = dict(zip(("sw_p", "sw_n"), waves[6:]))
    found = switch_resistances(time, nodes, probes, flo, cycle)
    i_side = [ohms for (node, phase), ohms in found.items() if phase % 2 == 0]
    q_side = [ohms for (node, phase), ohms in found.items() if phase % 2 == 1]
    report({
        "switch_ohms": max(found.values()),
        "switch_min_ohms": min(found.values()),
        "switch_i_ohms": sum(i_side) / len(i_side),
        "switch_q_ohms": sum(q_side) / len(q_side),
        "iq_imbalance_pct": iq_imbalance_pct(found),
    })


# BUFFER

def single_pole(low, high, f_low, f_high):
    """Pole frequency and low-frequency magnitude of a one-pole transfer from its values at two frequencies."""
    if not 0 < f_low < f_high:
        raise measure.MeasurementError("the pole needs two increasing frequencies")
    ratio = (abs(low) / abs(high)) ** 2
    if not 1 < ratio < (f_high / f_low) ** 2:
        raise measure.MeasurementError(f"magnitudes {abs(low):g} and {abs(high):g} fit no single pole")
    pole = math.sqrt((f_high ** 2 - ratio * f_low ** 2) / (ratio - 1))
    return pole, abs(low) * math.sqrt(1 + (f_low / pole) ** 2)


def buffer_figures(time, v_in, v_out, i_in, f_low, f_high, start, stop):
    bins = {name: [measure.complex_bin(time, wave, f, start, stop) for f in (f_low, f_high)]
            for name, wave in (("v_in", v_in), ("v_out", v_out), ("i_in", i_in))}
    for name, wave in (("v_in", v_in), ("v_out", v_out), ("i_in", i_in)):
        spread = np.ptp(wave)
        if not all(abs(value) > 1e-3 * spread for value in bins[name]) or spread == 0:
            raise measure.MeasurementError(f"a tone is missing in {name}")
    r_in = (bins["v_in"][0] / bins["i_in"][0]).real
    if not r_in > 0:
        raise measure.MeasurementError(f"input resistance reads {r_in:g} ohm")
    transfer = [v / i for v, i in zip(bins["v_out"], bins["i_in"])]
    pole, transimpedance = single_pole(*transfer, f_low, f_high)
    return {"r_in_ohms": r_in, "pole_mhz": pole * 1e-6, "transimpedance_ohms": transimpedance}


def cbuf():
    folder, vdd = environment()
    f_low, f_high, tstop, window = stimulus(folder, "f_low", "f_high", "tstop", "window")
    time, (v_in, v_out, i_in) = measure.read_wrdata(folder / "cbuf.txt", 3)
    complete(time, tstop)
    report(buffer_figures(time, v_in, v_out, i_in, f_low, f_high, time[-1] - window, time[-1]))


BENCHES = {"mixer": mixer, "cbuf": cbuf}


def main(argv):
    return benches.main(argv, BENCHES, "texwur.baseband")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
