import sys

from texwur import benches, measure
from texwur.benches import complete, environment, mean, report, stimulus

# Each output's nominal ratio to the reference current
RATIOS = {"cg": 1.0, "cs": 5.0, "cb": 2.0}


# OUTPUT CURRENTS

def replica_current(drop, calibration_drop, calibration_current):
    """Current through the replica's resistor, from its drop and a copy of the resistor at a known current."""
    if not calibration_drop > 0 or not calibration_current > 0:
        raise measure.MeasurementError("the calibration resistor carries no current")
    if not drop > 0:
        raise measure.MeasurementError(f"the replica's resistor drops {drop:g} V")
    return drop * calibration_current / calibration_drop


def ratio_errors(reference, outputs, nominal_reference):
    """Each output's error against its nominal ratio to the reference, in percent."""
    if not reference > 0.5 * nominal_reference:
        raise measure.MeasurementError(f"the reference carries {reference:g} A of {nominal_reference:g} A")
    if set(outputs) != set(RATIOS):
        raise measure.MeasurementError(f"outputs {sorted(outputs)} are not {sorted(RATIOS)}")
    errors = {}
    for name, current in outputs.items():
        if not current > 0:
            raise measure.MeasurementError(f"output {name} carries {current:g} A")
        errors[name] = 100.0 * (current / (RATIOS[name] * reference) - 1.0)
    return errors


def worst_error(errors):
    """The error farthest from zero, as a magnitude."""
    if not errors:
        raise measure.MeasurementError("no output errors to judge")
    return max(abs(value) for value in errors.values())


# SLEEP CURRENT

def sleep_split(supply, header):
    """The block's own share of its supply current and the header's share, both in amperes.

    supply is i(vdd) as ngspice gives it, negative while the source feeds the block; header is the
    current that leaves vdd_lo for the LO domain, which the block's supply also carries.
    """
    total = -supply
    return {"own": total - header, "header": header, "total": total}


# BENCH

def bias():
    folder, vdd = environment()
    ibias_ref, i_cal, tstop, window = stimulus(folder, "ibias_ref", "i_cal", "tstop", "window")

    time, (reference, cg, cs, drop, calibration) = measure.read_wrdata(folder / "bias_awake.txt", 5)
    complete(time, tstop)
    start, stop = time[-1] - window, time[-1]
    outputs = {
        "cg": mean(time, cg, start, stop),
        "cs": mean(time, cs, start, stop),
        "cb": replica_current(mean(time, drop, start, stop), mean(time, calibration, start, stop), i_cal),
    }
    reference = mean(time, reference, start, stop)
    errors = ratio_errors(reference, outputs, ibias_ref)

    time, (supply, header) = measure.read_wrdata(folder / "bias_sleep.txt", 2)
    complete(time, tstop)
    start, stop = time[-1] - window, time[-1]
    sleep = sleep_split(mean(time, supply, start, stop), mean(time, header, start, stop))

    figures = {"ref_ua": reference * 1e6}
    figures.update({f"{name}_ua": current * 1e6 for name, current in outputs.items()})
    figures.update({f"{name}_error_pct": error for name, error in errors.items()})
    figures["ratio_error_pct"] = worst_error(errors)
    figures.update({f"sleep_{name}_na": current * 1e9 for name, current in sleep.items()})
    report(figures)


BENCHES = {"bias": bias}


def main(argv):
    return benches.main(argv, BENCHES, "texwur.bias")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
