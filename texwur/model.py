import argparse
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from texwur import measure
from texwur.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / f"{name}.sv" for name in
           ("texwur_lo", "texwur_bank", "texwur_lna", "texwur_mixer", "texwur_buffer", "texwur", "texwur_tb")]
BANK_SOURCES = [ROOT / "model" / f"{name}.sv" for name in ("texwur_lo", "texwur_bank", "texwur_bank_tb")]

PARAMETERS = ("flo", "r_source", "c_in", "c_x", "r_bank", "c_bb", "r_lna",
              "gm_cg", "g2_cg", "g3_cg", "r_cg", "c_cg",
              "gm_cs", "g2_cs", "g3_cs", "r_cs", "c_cs",
              "c_couple", "c_sw", "r_mixer", "c_mx", "r_buffer", "r_branch", "c_branch", "k_buffer", "k2_buffer", "k3_buffer", "i_buffer", "r_b", "c_b", "r_top", "c_load")
SIGNED = {"gm_cg", "g2_cg", "g3_cg", "gm_cs", "g2_cs", "g3_cs", "k2_buffer", "k3_buffer"}

STEPS = 128                              # time steps per LO period
DECIMATION = 4                           # record 32 points per LO period
SETTLE = 0.3e-6
IIP3_SETTLE = 1.3e-6                     # the two strong tones' start-up must fall below IM3
WINDOW = 1e-6
STOP = SETTLE + WINDOW + 5e-9            # room to start the window on a record point
JOBS = 1
MAX_TONES = 4                            # as many as the testbench holds

WANTED_IF = 2e6
REJECT_OFFSET = 20e6
SMALL_AMPLITUDE = 2e-3
COMPRESSION_DBM = (-50, -44, -40, -37, -34, -32, -30, -28, -26, -24, -22, -20, -17, -14, -10, -5, 0, 5, 10, 15)
IIP3_OFFSETS = (52e6, 102e6)
BLOCKER_OFFSETS = (20e6, 52e6, 102e6)    # where the model is held to the transistors out of band
IIP3_DBM = (-40.0, -35.0, -30.0, -25.0, -20.0)
IM3_SLOPE_TOLERANCE = 0.1


class Record:
    """A model record: time, port voltage and current, differential I and Q."""

    def __init__(self, time, port_v, port_i, bb_i, bb_q, settle=SETTLE):
        self.time, self.port_v, self.port_i, self.bb_i, self.bb_q = time, port_v, port_i, bb_i, bb_q

        self.start = window_start(time, settle)
        self.stop = self.start + WINDOW

    @property
    def complex(self):
        return self.bb_i + 1j * self.bb_q


def window_start(time, settle=SETTLE):
    """First record point at or after settle from which a whole window fits in the record.

    Starting on a record point makes the window's ends land on points, so
    strong tones leave nothing in a weak bin beside them.
    """
    later = np.nonzero(time >= settle * (1 - 1e-12))[0]
    if later.size == 0 or time[later[0]] + WINDOW > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the record ends at {time[-1]:g} s, before a {WINDOW:g} s window after {settle:g} s")
    return time[later[0]]


# PARAMETERS

def check_parameters(params):
    """The parameter set as floats, or MeasurementError on a missing, extra or bad key."""
    if not isinstance(params, dict):
        raise MeasurementError("the parameters must be one JSON object")
    missing = [key for key in PARAMETERS if key not in params]
    extra = sorted(set(params) - set(PARAMETERS))
    if missing or extra:
        raise MeasurementError(f"parameters missing {missing}, unknown {extra}")
    checked = {}
    for key in PARAMETERS:
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"parameter {key} = {value!r} is not a finite number")
        if key not in SIGNED and value <= 0:
            raise MeasurementError(f"parameter {key} = {value!r} must be positive")
        checked[key] = float(value)
    cycles = checked["flo"] * WINDOW
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasurementError(f"f_LO {checked['flo']:g} Hz is not a whole number of cycles in the window")
    return checked


def load_parameters(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    return check_parameters(params)


def amplitude_at(dbm):
    return math.sqrt(8 * measure.SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


# RUNS

def compile_model(folder, sources=SOURCES, name="texwur.vvp"):
    """Compile the model into folder unless a build newer than every source is there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / name
    if binary.exists() and all(binary.stat().st_mtime > source.stat().st_mtime for source in sources):
        return binary
    binary.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def simulate(binary, plusargs, record_path, log_path):
    record_path.unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(binary), *[f"+{key}={value}" for key, value in plusargs.items()],
                 f"+record={record_path}"]
    try:
        result = subprocess.run(arguments, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"vvp timed out on {record_path.name}") from None
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"vvp failed on {record_path.name}, see {log_path.name}")


def read_record(path, stop, columns=5):
    """Columns of a model record, strictly parsed, that must reach stop."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if len(words) != columns:
                raise ValueError
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}: cannot read line {number} {line!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: record holds {len(rows)} lines")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise MeasurementError(f"{path}: time not increasing or values not finite")
    if data[-1, 0] < stop * (1 - 1e-9):
        raise MeasurementError(f"{path}: record stops at {data[-1, 0]:g} s, short of {stop:g} s")
    return [data[:, k] for k in range(columns)]


def run_model(params, tones, folder, name, steps=STEPS, settle=SETTLE):
    """Run the model with (frequency, open-circuit amplitude) tones and return its Record."""
    if not 1 <= len(tones) <= MAX_TONES:
        raise MeasurementError(f"the model takes one to {MAX_TONES} tones")
    folder = Path(folder)
    binary = compile_model(folder)
    plusargs = {key: repr(value) for key, value in check_parameters(params).items()}
    stop = STOP - SETTLE + settle
    plusargs.update(stop=repr(stop), steps=steps, decimation=steps // 32, tones=len(tones))
    for k, (freq, amplitude) in enumerate(tones):
        plusargs[f"tone{k}_freq"] = repr(float(freq))
        plusargs[f"tone{k}_amp"] = repr(float(amplitude))
    record = folder / f"{name}.txt"
    simulate(binary, plusargs, record, folder / f"{name}.log")
    return Record(*read_record(record, stop), settle=settle)


def run_bank(flo, r_lna, r_bank, c_bb, tones, folder, name, steps=STEPS):
    """Run the bank alone from a Norton source, tones as (frequency, current amplitude).

    Returns time, the source current and the node voltage.
    """
    folder = Path(folder)
    binary = compile_model(folder, BANK_SOURCES, "texwur_bank.vvp")
    plusargs = dict(flo=repr(flo), r_lna=repr(r_lna), r_bank=repr(r_bank), c_bb=repr(c_bb), stop=repr(STOP),
                    steps=steps, decimation=steps // 32, tones=len(tones))
    for k, (freq, amplitude) in enumerate(tones):
        plusargs[f"tone{k}_freq"] = repr(float(freq))
        plusargs[f"tone{k}_amp"] = repr(float(amplitude))
    record = folder / f"{name}.txt"
    simulate(binary, plusargs, record, folder / f"{name}.log")
    return read_record(record, STOP, columns=3)


def parallel(jobs, work):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda task: task(), work))


# MEASUREMENTS

def source_of(record, freq, amplitude=None):
    """Open-circuit amplitude of the source's tone at freq, checked against the amplitude asked for."""
    if amplitude is None:
        return measure.source_amplitude(record.time, record.port_v, record.port_i, freq, record.start, record.stop)
    return measure.source_tones(record.time, record.port_v, record.port_i, [freq], amplitude, record.start, record.stop)[0]


def i_gain_db(record, f_rf, f_if, amplitude=None):
    """Amplitude of differential I at f_if over the source's amplitude at f_rf, in dB."""
    gain = measure.tone_amplitude(record.time, record.bb_i, f_if, record.start, record.stop) / source_of(record, f_rf, amplitude)
    if gain <= 0:
        raise MeasurementError(f"no I output at {f_if:g} Hz")
    return measure.db20(gain)


def complex_gain_db(record, f_rf, f_if, amplitude=None):
    """Bin of I + jQ at the signed IF over the source's amplitude at f_rf, in dB."""
    bin_ = measure.complex_bin(record.time, record.complex, f_if, record.start, record.stop)
    if abs(bin_) == 0:
        raise MeasurementError(f"no I + jQ output at {f_if:g} Hz")
    return measure.db20(abs(bin_) / source_of(record, f_rf, amplitude))


def offset_gains(time, port_v, port_i, complex_signal, flo, offsets, amplitude, start, stop):
    """Gain in dB from the source to I + jQ at each offset, from one record holding a tone at each."""
    sources = measure.source_tones(time, port_v, port_i, [flo + offset for offset in offsets], amplitude, start, stop)
    gains = {}
    for offset, source in zip(offsets, sources):
        bin_ = abs(measure.complex_bin(time, complex_signal, offset, start, stop))
        if bin_ == 0:
            raise MeasurementError(f"no I + jQ output at {offset:g} Hz")
        gains[offset] = measure.db20(bin_ / source)
    return gains


def rejection_db(wanted_db, upper_db, lower_db):
    """Wanted gain less the larger of the two gains at f_LO + 20 MHz and f_LO - 20 MHz."""
    return wanted_db - max(upper_db, lower_db)


def compression_point(levels_dbm, gains_db, small_signal_db, drop_db=1.0):
    """Available input power at which the gain has fallen drop_db below its small-signal value.

    levels_dbm rise through the sweep. The point is interpolated in dB
    between the last level above the line and the first one on or below it.
    """
    if len(levels_dbm) != len(gains_db) or not levels_dbm:
        raise MeasurementError("the compression sweep needs one gain for each level")
    if any(b <= a for a, b in zip(levels_dbm, levels_dbm[1:])):
        raise MeasurementError("the compression levels must rise")
    target = small_signal_db - drop_db
    previous = None
    for level, gain in zip(levels_dbm, gains_db):
        if not math.isfinite(gain):
            raise MeasurementError(f"gain at {level} dBm is not finite")
        if gain <= target:
            if previous is None:
                raise MeasurementError(f"the gain is already {drop_db} dB down at {level} dBm, the sweep starts too high")
            level0, gain0 = previous
            return level0 + (level - level0) * (gain0 - target) / (gain0 - gain)
        previous = (level, gain)
    raise MeasurementError(f"the gain does not fall {drop_db} dB up to {levels_dbm[-1]} dBm")


def im3_referred_dbm(record, f_lo, f_if, gain_db):
    """IM3 at the signed IF of I + jQ referred to the source through the gain, as available dBm."""
    bin_ = abs(measure.complex_bin(record.time, record.complex, f_if, record.start, record.stop))
    if bin_ == 0:
        raise MeasurementError("no IM3 product at the IF")
    return measure.available_dbm(bin_ / 10 ** (gain_db / 20))


def iip3_dbm(tone_dbm, im3_dbm):
    """Input IP3 per tone from the tone power and the input-referred IM3, both in available dBm."""
    return tone_dbm + (tone_dbm - im3_dbm) / 2


def im3_slope(levels_dbm, im3_dbm, tolerance=IM3_SLOPE_TOLERANCE):
    """dB of IM3 per dB of input between two levels, which must be 3 within tolerance."""
    (low, high), (im3_low, im3_high) = levels_dbm, im3_dbm
    if high <= low:
        raise MeasurementError("the IM3 levels must rise")
    slope = (im3_high - im3_low) / (high - low)
    if abs(slope - 3) > tolerance:
        raise MeasurementError(f"IM3 grows {slope:.2f} dB per dB between {low} and {high} dBm, not 3")
    return slope


def two_tone_iip3(records, amplitudes, f_lo, gain_db, offsets=IIP3_OFFSETS):
    """Out-of-band IIP3 from two-tone records at rising levels.

    The tones sit at f_LO + 52 MHz and f_LO + 102 MHz, so 2*f1 - f2 lands at
    f_LO + 2 MHz, a 2 MHz IF clear of the baseband's DC. Each tone's power is
    the available power of its measured open-circuit amplitude. The figure is
    taken at the lower level of the first pair of neighbouring levels between
    which IM3 grows 3 dB per dB: below it the record's floor shows, above it
    the buffers clip.
    """
    f1, f2 = f_lo + offsets[0], f_lo + offsets[1]
    f_im3 = 2 * offsets[0] - offsets[1]
    tones_dbm, im3s_dbm = [], []
    for record, amplitude in zip(records, amplitudes):
        found = measure.source_tones(record.time, record.port_v, record.port_i, [f1, f2], amplitude, record.start, record.stop)
        tones_dbm.append(measure.available_dbm(sum(found) / 2))
        im3s_dbm.append(im3_referred_dbm(record, f_lo, f_im3, gain_db))
    if len(tones_dbm) < 2:
        raise MeasurementError("IIP3 needs at least two levels")
    errors = []
    for k in range(len(tones_dbm) - 1):
        try:
            slope = im3_slope(tones_dbm[k:k + 2], im3s_dbm[k:k + 2])
        except MeasurementError as error:
            errors.append(str(error))
            continue
        return {"oob_iip3_dbm": iip3_dbm(tones_dbm[k], im3s_dbm[k]), "im3_slope": slope,
                "iip3_tone_dbm": tones_dbm[k], "im3_input_dbm": im3s_dbm[k]}
    raise MeasurementError("no pair of levels shows third-order growth: " + "; ".join(errors))


# FIGURES

def check_offset(offset):
    if offset == 0 or abs(offset * WINDOW - round(offset * WINDOW)) > 1e-6:
        raise MeasurementError(f"offset {offset:g} Hz is zero or not a whole number of cycles in the window")


def gain_sweep(params, offsets, folder, jobs=JOBS):
    """Gain in dB from the source to I + jQ for one small tone at each offset from f_LO."""
    params = check_parameters(params)
    flo = params["flo"]
    for offset in offsets:
        check_offset(offset)

    def one(offset):
        record = run_model(params, [(flo + offset, SMALL_AMPLITUDE)], folder, f"sweep_{offset / 1e6:+g}MHz")
        return complex_gain_db(record, flo + offset, offset, SMALL_AMPLITUDE)

    return parallel(jobs, [lambda offset=offset: one(offset) for offset in offsets])


def figures(params, folder, jobs=JOBS, steps=STEPS):
    """Every model figure, from single-tone and two-tone runs of the model."""
    params = check_parameters(params)
    flo = params["flo"]
    wanted = flo + WANTED_IF

    def tone(name, freq, amplitude):
        return lambda: run_model(params, [(freq, amplitude)], folder, name, steps)

    small, upper, lower = parallel(jobs, [tone("gain", wanted, SMALL_AMPLITUDE),
                                          tone("gain_p20", flo + REJECT_OFFSET, SMALL_AMPLITUDE),
                                          tone("gain_m20", flo - REJECT_OFFSET, SMALL_AMPLITUDE)])
    result = {"model_gain_db": i_gain_db(small, wanted, WANTED_IF, SMALL_AMPLITUDE),
              "model_gain_p20_db": complex_gain_db(upper, flo + REJECT_OFFSET, REJECT_OFFSET, SMALL_AMPLITUDE),
              "model_gain_m20_db": complex_gain_db(lower, flo - REJECT_OFFSET, -REJECT_OFFSET, SMALL_AMPLITUDE)}
    result["model_rejection_db"] = rejection_db(result["model_gain_db"], result["model_gain_p20_db"],
                                                result["model_gain_m20_db"])

    # compression sweep, two levels at a time, stopped once the gain is 1 dB down
    levels, gains = [], []
    target = result["model_gain_db"] - 1
    for start in range(0, len(COMPRESSION_DBM), jobs):
        batch = COMPRESSION_DBM[start:start + jobs]
        records = parallel(jobs, [tone(f"p1db_{level:+d}dBm", wanted, amplitude_at(level)) for level in batch])
        for level, record in zip(batch, records):
            levels.append(level)
            gains.append(i_gain_db(record, wanted, WANTED_IF, amplitude_at(level)))
        if min(gains) <= target:
            break
    result["model_p1db_dbm"] = compression_point(levels, gains, result["model_gain_db"])

    amplitudes = [amplitude_at(level) for level in IIP3_DBM]
    records = parallel(jobs, [
        lambda amplitude=amplitude, level=level: run_model(
            params, [(flo + IIP3_OFFSETS[0], amplitude), (flo + IIP3_OFFSETS[1], amplitude)],
            folder, f"iip3_{level:+g}dBm", steps, IIP3_SETTLE)
        for amplitude, level in zip(amplitudes, IIP3_DBM)])
    result.update(two_tone_iip3(records, amplitudes, flo, result["model_gain_db"]))

    # each nonlinearity alone at the level of the figure: the buffer without its polynomial and
    # clip, then the LNA's branches without theirs
    level = min(IIP3_DBM, key=lambda dbm: abs(dbm - result["iip3_tone_dbm"]))
    alone = {"lna": dict(params, k2_buffer=0.0, k3_buffer=0.0, i_buffer=1e3),
             "buffer": dict(params, g2_cg=0.0, g3_cg=0.0, g2_cs=0.0, g3_cs=0.0)}
    tones = [(flo + IIP3_OFFSETS[0], amplitude_at(level)), (flo + IIP3_OFFSETS[1], amplitude_at(level))]
    records = parallel(jobs, [lambda part=part: run_model(alone[part], tones, folder, f"iip3_{part}", steps, IIP3_SETTLE)
                              for part in alone])
    f_im3 = 2 * IIP3_OFFSETS[0] - IIP3_OFFSETS[1]
    for part, record in zip(alone, records):
        im3 = im3_referred_dbm(record, flo, f_im3, result["model_gain_db"])
        result[f"im3_{part}_dbm"] = im3
        result[f"oob_iip3_{part}_dbm"] = iip3_dbm(result["iip3_tone_dbm"], im3)

    record = run_model(params, [(flo + offset, SMALL_AMPLITUDE) for offset in BLOCKER_OFFSETS], folder, "offsets",
                       steps)
    gains = offset_gains(record.time, record.port_v, record.port_i, record.complex, flo, BLOCKER_OFFSETS,
                         SMALL_AMPLITUDE, record.start, record.stop)
    result.update({f"model_offset_p{offset / 1e6:g}_db": gain for offset, gain in gains.items()})
    return result


# FOUR-PATH FILTER CASE

# Wideband CMOS Receivers, section 5.1: a single-ended 4-path filter with
# R_LNA = 100 ohm, R_SW = 10 ohm, C_BB = 50 pF at f_LO = 600 MHz
BOOK_R_LNA, BOOK_R_SW, BOOK_C_BB, BOOK_PATHS, BOOK_FLO = 100.0, 10.0, 50e-12, 4, 600e6
BOOK_OFFSETS = (0, 1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 7e6, 8e6, 9e6, 10e6, 12e6)
FAR_OFFSET = 250e6


def book_impedance(offset):
    """Node impedance of equation (5.6) at an offset from f_LO."""
    paths = BOOK_PATHS
    peak = paths ** 2 / math.pi ** 2 * math.sin(math.pi / paths) ** 2 * BOOK_R_LNA
    pole = 1 + 1j * paths * (BOOK_R_LNA + BOOK_R_SW) * BOOK_C_BB * 2 * math.pi * offset
    return BOOK_R_LNA / (BOOK_R_LNA + BOOK_R_SW) * (BOOK_R_SW + peak / pole)


def half_bandwidth(offsets, impedances):
    """Offset at which the node impedance is 3 dB below its value at the first offset."""
    half = impedances[0] / math.sqrt(2)
    for k in range(1, len(offsets)):
        if impedances[k] < half:
            z0, z1 = impedances[k - 1], impedances[k]
            return offsets[k - 1] + (offsets[k] - offsets[k - 1]) * (z0 - half) / (z0 - z1)
    raise MeasurementError("the impedance does not fall 3 dB over the offsets")


def bank_figures(folder, steps=STEPS):
    """The bank alone in the book's case, all offsets as tones of one run."""
    offsets = (*BOOK_OFFSETS, FAR_OFFSET)
    tones = [(BOOK_FLO + offset, 1e-3) for offset in offsets]
    time, current, voltage = run_bank(BOOK_FLO, BOOK_R_LNA, BOOK_R_SW, BOOK_C_BB, tones, folder, "bank", steps)
    start = window_start(time)
    impedances = []
    for freq, _ in tones:
        v = measure.complex_bin(time, voltage, freq, start, start + WINDOW)
        i = measure.complex_bin(time, current, freq, start, start + WINDOW)
        if abs(i) == 0:
            raise MeasurementError(f"no source current at {freq:g} Hz")
        impedances.append(abs(v / i))
    return {"bank_in_band_ohm": impedances[0],
            "bank_half_bandwidth_mhz": half_bandwidth(BOOK_OFFSETS, impedances[:-1]) / 1e6,
            "bank_far_ohm": impedances[-1],
            "book_far_ohm": abs(book_impedance(FAR_OFFSET))}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m texwur.model",
                                     description="Figures of the real-number model, or the bank alone with 'bank FOLDER'.")
    parser.add_argument("params", help="parameter JSON file, or 'bank'")
    parser.add_argument("folder")
    parser.add_argument("--steps", type=int, default=STEPS, help="time steps per LO period")
    arguments = parser.parse_args(argv)
    if arguments.steps < 32 or arguments.steps % 32:
        raise MeasurementError("--steps must be a multiple of 32")
    folder = Path(arguments.folder)
    if arguments.params == "bank":
        values = bank_figures(folder, arguments.steps)
    else:
        values = figures(load_parameters(arguments.params), folder, steps=arguments.steps)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
