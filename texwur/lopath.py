import math
import sys

import numpy as np

from texwur import measure
from texwur.benches import environment

# DIVIDER

def divider_failures(time, in_phase, quadrature, f_lo, vdd, start, min_cycles=100, tolerance=0.1):
    """Count LO cycles in which the divider's I and Q do not make one quadrature pair.

    A cycle runs from one rising edge of I to the next at vdd/2. It fails when
    it is not one LO period long within tolerance, or when Q does not rise
    exactly once inside it, a quarter period after I within tolerance of a
    period. Q lagging I is the order that phgen decodes. Returns (failures,
    cycles).
    """
    time = np.asarray(time)
    period = 1.0 / f_lo
    expected = int((time[-1] - start) * f_lo) - 1
    if expected < min_cycles:
        raise measure.MeasurementError(f"record holds {expected} LO cycles, fewer than {min_cycles}")
    level = vdd / 2
    i_rises = measure.rising_edges(time, in_phase, level)
    i_rises = i_rises[i_rises >= start]
    q_rises = measure.rising_edges(time, quadrature, level)
    cycles = len(i_rises) - 1
    if cycles < expected - 1:
        # a divider that stops or runs at the wrong ratio fails every cycle it should have made
        return expected, expected

    failures = 0
    for begin, end in zip(i_rises[:-1], i_rises[1:]):
        inside = q_rises[(q_rises >= begin) & (q_rises < end)]
        bad = abs((end - begin) - period) > tolerance * period
        bad |= inside.size != 1
        if inside.size == 1:
            bad |= abs((inside[0] - begin) - period / 4) > tolerance * period
        failures += bool(bad)
    return failures, cycles


# PHASE ORDER

def order_failures(time, phases, f_lo, vdd, start, min_cycles=100):
    """Count LO cycles in which phases 1 to 3 do not each rise once, in order, after phase 0.

    A cycle runs from one rising edge of phase 0 to the next at vdd/2. Only
    the order is judged: the gaps at vdd/2 between phases are printed apart,
    because the drivers that follow set the gaps at the switches. Returns
    (failures, cycles).
    """
    if len(phases) != 4:
        raise measure.MeasurementError("four phases expected")
    time = np.asarray(time)
    expected = int((time[-1] - start) * f_lo) - 1
    if expected < min_cycles:
        raise measure.MeasurementError(f"record holds {expected} LO cycles, fewer than {min_cycles}")
    rises = [measure.rising_edges(time, wave, vdd / 2) for wave in phases]
    starts = rises[0][rises[0] >= start]
    cycles = len(starts) - 1
    if cycles < expected - 1:
        return expected, expected
    every = sorted((t, k) for k in range(4) for t in rises[k])
    failures = 0
    for begin, end in zip(starts[:-1], starts[1:]):
        order = [k for t, k in every if begin <= t < end]
        failures += order != [0, 1, 2, 3]
    return failures, cycles


# EDGES

def transition_times(time, signal, low, high, start):
    """Rise and fall times between the levels low and high, for edges that start after start.

    Each edge is timed from its last crossing of one level to its first
    crossing of the other, so ringing near a level cannot shorten it.
    Returns (rises, falls) as arrays.
    """
    if not low < high:
        raise measure.MeasurementError("the lower level must lie below the upper one")
    time = np.asarray(time)
    signal = np.asarray(signal)
    up_low = measure.rising_edges(time, signal, low)
    up_high = measure.rising_edges(time, signal, high)
    down_high = measure.rising_edges(time, -signal, -high)
    down_low = measure.rising_edges(time, -signal, -low)
    rises, falls = [], []
    for finish in up_high[up_high > start]:
        begun = up_low[up_low <= finish]
        if begun.size and begun[-1] >= start:
            rises.append(finish - begun[-1])
    for finish in down_low[down_low > start]:
        begun = down_high[down_high <= finish]
        if begun.size and begun[-1] >= start:
            falls.append(finish - begun[-1])
    return np.array(rises), np.array(falls)


def slowest_edge(time, waves, vdd, start, min_edges=10):
    """Slowest 20 to 80 % rise and fall over a set of waves. Returns (rise, fall)."""
    rise, fall = 0.0, 0.0
    for wave in waves:
        rises, falls = transition_times(time, wave, 0.2 * vdd, 0.8 * vdd, start)
        if rises.size < min_edges or falls.size < min_edges:
            raise measure.MeasurementError(f"a wave gives {rises.size} rises and {falls.size} falls, "
                                           f"fewer than {min_edges}")
        rise = max(rise, float(rises.max()))
        fall = max(fall, float(falls.max()))
    return rise, fall


# BENCHES

def record(folder, name, columns):
    stimulus = measure.read_printed(folder / "stimulus.txt", ["flo", "tstart", "tstop"])
    time, waves = measure.read_wrdata(folder / name, columns)
    # ngspice passes the stop time on with six digits
    if time[-1] < stimulus["tstop"] * (1 - 1e-4):
        raise measure.MeasurementError(f"{name} ends at {time[-1]:g} s, before the deck's stop")
    return stimulus["flo"], stimulus["tstart"], time, waves


def lodiv():
    folder, vdd = environment()
    flo, start, time, (in_phase, quadrature) = record(folder, "lodiv.txt", 2)
    failures, cycles = divider_failures(time, in_phase, quadrature, flo, vdd, start)
    return {"failures": failures, "cycles": cycles}


def phgen():
    # the gate outputs are active low, so the phases are their complements
    folder, vdd = environment()
    flo, start, time, waves = record(folder, "phgen.txt", 4)
    phases = [vdd - wave for wave in waves]
    failures, cycles = order_failures(time, phases, flo, vdd, start)
    gaps = measure.dead_times(time, phases, vdd / 2, start, min_pairs=100)
    return {
        "failures": failures,
        "cycles": cycles,
        "gap_ps": 1e12 * float(min(pair.min() for pair in gaps)),
    }


def lodrv():
    folder, vdd = environment()
    flo, start, time, waves = record(folder, "lodrv.txt", 4)
    rise, fall = slowest_edge(time, waves, vdd, start)
    return {"bank_rise_ps": 1e12 * rise, "bank_fall_ps": 1e12 * fall, "bank_edge_ps": 1e12 * max(rise, fall)}


BENCHES = {"lodiv": lodiv, "phgen": phgen, "lodrv": lodrv}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m texwur.lopath {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]]()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise measure.MeasurementError(f"{name} is not finite")
    except measure.MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
