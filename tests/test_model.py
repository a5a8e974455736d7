import json
import math

import numpy as np
import pytest

from texwur import measure, model, modelbench
from texwur.measure import MeasurementError

EXAMPLE = "tests/cases/model_params_example.json"
F_LO = 100e6
RATE = 3.2e9


# SYNTHETIC RECORDS

def synthetic(tones=(), outputs=(), duration=model.STOP, rate=RATE):
    """A record with source tones (freq, open-circuit amplitude) and I + jQ tones (signed freq, complex amplitude).

    The port sits at half the open-circuit voltage, as with a matched load.
    """
    time = np.arange(int(round(duration * rate)) + 1) / rate
    source = sum((a * np.cos(2 * math.pi * f * time) for f, a in tones), np.zeros_like(time))
    z = sum((a * np.exp(2j * math.pi * f * time) for f, a in outputs), np.zeros_like(time, dtype=complex))
    return model.Record(time, source / 2, source / 2 / 50, z.real, z.imag)


def test_i_gain_reads_the_amplitude_of_i():
    record = synthetic([(F_LO + 2e6, 0.002)], [(2e6, 0.02 * np.exp(0.7j))])
    assert model.i_gain_db(record, F_LO + 2e6, 2e6, 0.002) == pytest.approx(20.0, abs=0.01)


def test_i_gain_needs_the_source_tone_asked_for():
    record = synthetic([(F_LO + 3e6, 0.002)], [(2e6, 0.02)])
    with pytest.raises(MeasurementError):
        model.i_gain_db(record, F_LO + 2e6, 2e6, 0.002)


def test_complex_gain_keeps_the_sign_of_the_if():
    record = synthetic([(F_LO - 20e6, 0.01)], [(-20e6, 0.03), (20e6, 0.001)])
    assert model.complex_gain_db(record, F_LO - 20e6, -20e6, 0.01) == pytest.approx(20 * math.log10(3), abs=0.01)
    assert model.complex_gain_db(record, F_LO - 20e6, 20e6, 0.01) == pytest.approx(-20.0, abs=0.01)


def test_rejection_takes_the_larger_unwanted_gain_in_either_order():
    assert model.rejection_db(25.0, 5.0, 8.0) == pytest.approx(17.0)
    assert model.rejection_db(25.0, 8.0, 5.0) == pytest.approx(17.0)


def test_available_power():
    assert measure.available_dbm(2.0) == pytest.approx(10.0)
    assert measure.available_dbm(model.amplitude_at(-7.5)) == pytest.approx(-7.5)


# COMPRESSION

def test_compression_point_interpolates_in_db():
    levels = [-10, -5, 0, 5, 10]
    gains = [20.0, 19.9, 19.4, 18.4, 16.0]
    assert model.compression_point(levels, gains, 20.0) == pytest.approx(2.0)


def test_compression_point_fails_without_compression():
    with pytest.raises(MeasurementError, match="does not fall"):
        model.compression_point([-10, 0, 10], [20.0, 20.2, 21.5], 20.0)


def test_compression_point_fails_when_the_sweep_starts_compressed():
    with pytest.raises(MeasurementError, match="starts too high"):
        model.compression_point([0, 5], [18.5, 17.0], 20.0)


def test_compression_point_needs_rising_levels_and_one_gain_each():
    with pytest.raises(MeasurementError):
        model.compression_point([5, 0, 10], [20.0, 19.5, 18.0], 20.0)
    with pytest.raises(MeasurementError):
        model.compression_point([0, 5, 10], [20.0, 19.5], 20.0)


# IIP3

def two_tone(level_dbm, cube, gain, image=0.0):
    """Two source tones at f_LO + 52 and + 102 MHz with IM3 = cube * A^3 at +2 MHz of I + jQ."""
    amplitude = model.amplitude_at(level_dbm)
    outputs = [(52e6, gain * amplitude), (102e6, 0.5 * gain * amplitude), (2e6, cube * amplitude ** 3),
               (-2e6, image * amplitude ** 3)]
    return synthetic([(F_LO + 52e6, amplitude), (F_LO + 102e6, amplitude)], outputs), amplitude


def test_iip3_from_a_known_cubic():
    gain, cube = 10.0, 0.05
    records, amplitudes = zip(*(two_tone(level, cube, gain, image=3 * cube) for level in (-10.0, -5.0)))
    result = model.two_tone_iip3(records, amplitudes, F_LO, 20 * math.log10(gain))
    amplitude = amplitudes[0]
    im3_in = measure.available_dbm(cube * amplitude ** 3 / gain)
    assert result["im3_input_dbm"] == pytest.approx(im3_in, abs=0.01)
    assert result["oob_iip3_dbm"] == pytest.approx(-10 + (-10 - im3_in) / 2, abs=0.01)
    # the referred IM3 equals the tone where A^2 = gain/cube
    expected = measure.available_dbm(math.sqrt(gain / cube))
    assert result["oob_iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert result["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_iip3_formula():
    assert model.iip3_dbm(-10.0, -70.0) == pytest.approx(20.0)
    assert model.iip3_dbm(-20.0, -50.0) == pytest.approx(-5.0)


def test_im3_slope_must_be_three():
    assert model.im3_slope((-10, -5), (-70, -55)) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        model.im3_slope((-10, -5), (-70, -60))
    with pytest.raises(MeasurementError):
        model.im3_slope((-10, -5), (-70, -50))
    with pytest.raises(MeasurementError):
        model.im3_slope((-5, -10), (-55, -70))


def test_iip3_fails_on_a_product_that_grows_as_the_square():
    records, amplitudes = [], []
    for level in (-10.0, -5.0):
        amplitude = model.amplitude_at(level)
        outputs = [(52e6, amplitude), (102e6, amplitude), (2e6, 0.05 * amplitude ** 2)]
        records.append(synthetic([(F_LO + 52e6, amplitude), (F_LO + 102e6, amplitude)], outputs))
        amplitudes.append(amplitude)
    with pytest.raises(MeasurementError, match="per dB"):
        model.two_tone_iip3(records, amplitudes, F_LO, 20.0)


def test_iip3_takes_the_first_pair_that_grows_as_the_cube():
    gain, cube = 10.0, 0.05
    records, amplitudes = [], []
    for level in (-20.0, -15.0, -10.0):
        amplitude = model.amplitude_at(level)
        # a fixed floor swamps the product at the lowest level
        product = cube * amplitude ** 3 + (0.05 * model.amplitude_at(-10.0) ** 3 if level == -20.0 else 0.0)
        outputs = [(52e6, gain * amplitude), (102e6, 0.5 * gain * amplitude), (2e6, product)]
        records.append(synthetic([(F_LO + 52e6, amplitude), (F_LO + 102e6, amplitude)], outputs))
        amplitudes.append(amplitude)
    result = model.two_tone_iip3(records, amplitudes, F_LO, 20 * math.log10(gain))
    assert result["iip3_tone_dbm"] == pytest.approx(-15.0, abs=0.01)
    assert result["oob_iip3_dbm"] == pytest.approx(measure.available_dbm(math.sqrt(gain / cube)), abs=0.01)


# RECORDS AND PARAMETERS

def write_record(path, rows):
    path.write_text("".join(" ".join(f"{v:.12e}" for v in row) + "\n" for row in rows))


def good_rows(stop=model.STOP, count=200):
    return [(t, 0.1, 0.002, 0.01, -0.01) for t in np.linspace(0, stop, count)]


def test_read_record_reads_a_whole_record(tmp_path):
    path = tmp_path / "run.txt"
    write_record(path, good_rows())
    columns = model.read_record(path, model.STOP)
    assert len(columns) == 5 and columns[0][-1] == pytest.approx(model.STOP)


def test_read_record_fails_on_a_garbled_line(tmp_path):
    path = tmp_path / "run.txt"
    write_record(path, good_rows())
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 51"):
        model.read_record(path, model.STOP)


def test_read_record_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "run.txt"
    rows = good_rows()
    rows[10] = rows[10][:4]
    write_record(path, rows)
    with pytest.raises(MeasurementError):
        model.read_record(path, model.STOP)


def test_read_record_fails_when_short_or_missing(tmp_path):
    path = tmp_path / "run.txt"
    write_record(path, good_rows(stop=0.9 * model.STOP))
    with pytest.raises(MeasurementError, match="short"):
        model.read_record(path, model.STOP)
    with pytest.raises(MeasurementError):
        model.read_record(tmp_path / "none.txt", model.STOP)


def test_window_needs_a_whole_window_after_settling():
    record = synthetic([(F_LO + 2e6, 0.002)], [(2e6, 0.02)])
    assert record.start == pytest.approx(model.SETTLE, abs=1 / RATE)
    with pytest.raises(MeasurementError):
        synthetic([(F_LO + 2e6, 0.002)], duration=model.SETTLE + 0.9 * model.WINDOW)


def example():
    with open(EXAMPLE) as handle:
        return json.load(handle)


def test_parameters_example_is_complete():
    checked = model.check_parameters(example())
    assert set(checked) == set(model.PARAMETERS)


@pytest.mark.parametrize("change", [
    lambda p: p.pop("c_bb"),
    lambda p: p.update(c_extra=1e-12),
    lambda p: p.update(r_mixer=float("nan")),
    lambda p: p.update(r_b=float("inf")),
    lambda p: p.update(c_mx=0.0),
    lambda p: p.update(r_bank=-17.0),
    lambda p: p.update(k_buffer=True),
    lambda p: p.update(gm_cg="0.02"),
    lambda p: p.update(flo=868.5e6),
])
def test_parameters_reject_bad_sets(change):
    params = example()
    change(params)
    with pytest.raises(MeasurementError):
        model.check_parameters(params)


def test_parameters_allow_signed_transconductances():
    params = example()
    params.update(gm_cs=0.04, g3_cg=0.0, g2_cs=-0.01)
    assert model.check_parameters(params)["gm_cs"] == 0.04


def test_parameters_file_must_parse(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"flo": 868e6,')
    with pytest.raises(MeasurementError):
        model.load_parameters(path)
    with pytest.raises(MeasurementError):
        model.load_parameters(tmp_path / "none.json")


@pytest.mark.parametrize("offset", [0.0, 2.5e5, 20.5e6])
def test_sweep_offsets_must_be_coherent(offset, tmp_path):
    with pytest.raises(MeasurementError):
        model.gain_sweep(example(), [2e6, offset], tmp_path)


# MODEL RUNS

def test_simulator_failures_raise(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; real x = ; endmodule\n")
    with pytest.raises(MeasurementError, match="iverilog"):
        model.compile_model(tmp_path, [broken], "broken.vvp")
    binary = model.compile_model(tmp_path)
    with pytest.raises(MeasurementError, match="vvp failed"):
        model.simulate(binary, {"flo": "868e6"}, tmp_path / "short.txt", tmp_path / "short.log")


def test_example_gain_and_sideband(tmp_path):
    params = example()
    flo = params["flo"]
    record = model.run_model(params, [(flo + 2e6, model.SMALL_AMPLITUDE)], tmp_path, "wanted")
    gain = model.i_gain_db(record, flo + 2e6, 2e6, model.SMALL_AMPLITUDE)
    assert 18 < gain < 30
    upper = model.complex_gain_db(record, flo + 2e6, 2e6, model.SMALL_AMPLITUDE)
    lower = model.complex_gain_db(record, flo + 2e6, -2e6, model.SMALL_AMPLITUDE)
    assert upper == pytest.approx(gain, abs=0.1)
    assert upper - lower > 40


def test_buffer_polynomial_bends_the_gain_its_own_way(tmp_path):
    params = example()
    flo = params["flo"]
    params.update(g2_cg=0.0, g3_cg=0.0, g2_cs=0.0, g3_cs=0.0, k2_buffer=0.0)
    gains = {}
    for k3 in (0.0, -2e7, 2e7):
        params["k3_buffer"] = k3
        for amplitude in (model.SMALL_AMPLITUDE, 0.03):
            record = model.run_model(params, [(flo + 2e6, amplitude)], tmp_path, f"k{k3:g}_{amplitude:g}")
            gains[k3, amplitude] = model.i_gain_db(record, flo + 2e6, 2e6, amplitude)
    small = gains[0.0, model.SMALL_AMPLITUDE]
    assert gains[0.0, 0.03] == pytest.approx(small, abs=0.02)
    assert gains[-2e7, model.SMALL_AMPLITUDE] == pytest.approx(small, abs=0.05)
    assert gains[-2e7, 0.03] < small - 0.5
    assert gains[2e7, 0.03] > small + 0.5


# The book's figures for its 4-path case (Wideband CMOS Receivers, section 5.1)
BOOK_IN_BAND = 82.8                      # (5.8), ohm
BOOK_HALF_BANDWIDTH = 7.23               # (5.7), MHz
BOOK_FAR = 9.1                           # R_LNA || R_SW, ohm


def test_book_formulas_as_typed():
    assert abs(model.book_impedance(0)) == pytest.approx(BOOK_IN_BAND, abs=0.05)
    pole = 1 / (2 * math.pi * model.BOOK_PATHS * (model.BOOK_R_LNA + model.BOOK_R_SW) * model.BOOK_C_BB)
    assert pole / 1e6 == pytest.approx(BOOK_HALF_BANDWIDTH, abs=0.005)
    assert abs(model.book_impedance(1e12)) == pytest.approx(BOOK_FAR, abs=0.05)


def test_half_bandwidth_interpolates():
    assert model.half_bandwidth([0, 1, 2, 3], [10.0, 9.0, 6.0, 4.0]) == pytest.approx(1 + (9 - 10 / math.sqrt(2)) / 3)
    with pytest.raises(MeasurementError):
        model.half_bandwidth([0, 1, 2], [10.0, 9.0, 8.0])


def test_bank_against_the_four_path_formulas(tmp_path):
    figures = model.bank_figures(tmp_path)

    # the harmonic terms that (5.6) drops move the in-band value by well under 3 %
    assert figures["bank_in_band_ohm"] == pytest.approx(BOOK_IN_BAND, rel=0.03)

    # the same terms widen the band, and the book's own circuit run gave 11 % more than (5.7)
    assert figures["bank_half_bandwidth_mhz"] == pytest.approx(BOOK_HALF_BANDWIDTH, rel=0.10)

    # at 250 MHz (5.6) still holds 3 % above R_LNA || R_SW
    assert figures["bank_far_ohm"] == pytest.approx(figures["book_far_ohm"], rel=0.03)
    assert figures["bank_far_ohm"] == pytest.approx(BOOK_FAR, rel=0.06)


# GAIN ERROR

@pytest.mark.parametrize("model_db, transistor_db", [(25.38, 25.85), (25.85, 25.38)])
def test_gain_error_is_the_distance_in_either_order(model_db, transistor_db):
    assert measure.gain_error_db(model_db, transistor_db) == pytest.approx(0.47, abs=1e-9)


def test_gain_error_of_a_model_far_below_is_large():
    assert measure.gain_error_db(18.0, 25.85) == pytest.approx(7.85)


@pytest.mark.parametrize("args", [(None, 25.0), (25.0, float("nan"))])
def test_gain_error_needs_both_gains(args):
    with pytest.raises(MeasurementError):
        measure.gain_error_db(*args)


# KNOWN-ANSWER CHAIN
# With the bank off, X matched to the source (v_X = v_s/2), both LNA branches ideal current
# sources of opposite sign, no coupling loss and a linear buffer, the differential I current
# is 2 sqrt(2)/pi times the branch current (the fundamental of the 25 % windows of phases
# 0 and 2), less the pole of r_buffer with C_mx, times k R_B with its own pole.
KNOWN = dict(flo=868e6, r_source=50.0, c_in=1e-6, c_x=1e-18, r_bank=1e9, c_bb=80e-12, r_lna=50.0,
             gm_cg=0.02, g2_cg=0.0, g3_cg=0.0, r_cg=1e9, c_cg=1e-18,
             gm_cs=-0.02, g2_cs=0.0, g3_cs=0.0, r_cs=1e9, c_cs=1e-18,
             c_couple=1e-6, c_sw=1e-18, r_mixer=1.0, c_mx=200e-12, r_buffer=300.0, r_branch=1e12, c_branch=1e-18,
             k_buffer=0.9, k2_buffer=0.0, k3_buffer=0.0, i_buffer=1.0, r_b=1000.0, c_b=20e-12, r_top=1e-6,
             c_load=1e-12)


def known_gain_db(params, f_if=2e6):
    w = 2 * math.pi * f_if
    current = params["gm_cg"] / 2                        # per volt of open-circuit source
    # the node's current divides between C_mx and the buffer, whose input is 1/r_buffer
    # in parallel with the series branch r_branch, c_branch
    buffer = 1 / params["r_buffer"] + 1 / (params["r_branch"] + 1 / (1j * w * params["c_branch"]))
    baseband = 2 * math.sqrt(2) / math.pi * current * abs(buffer / (buffer + 1j * w * params["c_mx"]))
    output = baseband * params["k_buffer"] * params["r_b"] / abs(
        1 + 1j * w * params["r_b"] * (params["c_b"] + params["c_load"]))
    return 20 * math.log10(output)


def test_known_gain_by_hand():
    # 0.9003 x 10 mA/V x 0.8 (C_mx pole at 2.65 MHz) x 0.9 x 1 kohm x 0.967 (R_B pole at 7.58 MHz)
    assert known_gain_db(KNOWN) == pytest.approx(15.9, abs=0.05)


def test_known_gain_with_the_branch_by_hand():
    # 600 ohm and 100 pF add 0.60 + 0.80j mS beside 3.33 mS, against 2.51j mS of C_mx, so the
    # buffers take |3.94 + 0.80j| / |3.94 + 3.31j| = 0.781 of the current in place of 0.799
    params = dict(KNOWN, r_branch=600.0, c_branch=100e-12)
    assert known_gain_db(params) - known_gain_db(KNOWN) == pytest.approx(20 * math.log10(0.781 / 0.799), abs=0.02)


@pytest.mark.parametrize("branch", [(1e12, 1e-18), (600.0, 100e-12)])
def test_model_meets_the_known_gain(tmp_path, branch):
    params = dict(KNOWN, r_branch=branch[0], c_branch=branch[1])
    flo = params["flo"]
    record = model.run_model(params, [(flo + 2e6, model.SMALL_AMPLITUDE)], tmp_path, "known")
    gain = model.complex_gain_db(record, flo + 2e6, 2e6, model.SMALL_AMPLITUDE)
    assert gain == pytest.approx(known_gain_db(params), abs=0.1)


# GAINS AT THE BLOCKER OFFSETS

def offset_record(folder, gains_db, wanted_db=25.0, flo=868e6, amplitude=2e-3, stop=1.3e-6, step=50e-12,
                  f_if=2e6):
    """A matched chain with a known I gain in band and known I + jQ gains at the blocker offsets."""
    time = np.arange(0, stop + step / 2, step)
    tones = [(f_if, wanted_db)] + list(zip(model.BLOCKER_OFFSETS, gains_db))
    emf = sum(amplitude * np.cos(2 * math.pi * (flo + offset) * time + 0.2 * k) for k, (offset, _) in enumerate(tones))
    z = sum(amplitude * 10 ** (gain / 20) * np.exp(1j * (2 * math.pi * offset * time + 0.2 * k))
            for k, (offset, gain) in enumerate(tones))
    columns = [np.real(z) / 2, -np.real(z) / 2, np.imag(z) / 2, -np.imag(z) / 2, emf / 2, emf / 100]
    data = np.empty((time.size, 12))
    for k, column in enumerate(columns):
        data[:, 2 * k], data[:, 2 * k + 1] = time, column
    np.savetxt(folder / "model_chain.txt", data, fmt="%.12e")
    (folder / "model_chain_stimulus.txt").write_text(
        f"flo = {flo:.12e}\nf_if = {f_if:.12e}\namp = {amplitude:.12e}\ntstop = {stop:.12e}\nwindow = 1e-6\n")


@pytest.mark.parametrize("gains", [(9.0, 2.5, -4.0), (-4.0, 2.5, 9.0)])
def test_chain_gains_read_each_offset(tmp_path, gains):
    offset_record(tmp_path, gains)
    wanted, offsets, _ = modelbench.chain_gains(tmp_path, 868e6)
    assert wanted == pytest.approx(25.0, abs=0.01)
    for offset, gain in zip(model.BLOCKER_OFFSETS, gains):
        assert offsets[offset] == pytest.approx(gain, abs=0.01)


def test_chain_gains_fail_on_a_cut_record_or_another_lo(tmp_path):
    offset_record(tmp_path, (9.0, 2.5, -4.0), stop=1.2e-6)
    (tmp_path / "model_chain_stimulus.txt").write_text(
        "flo = 868e6\nf_if = 2e6\namp = 2e-3\ntstop = 1.3e-6\nwindow = 1e-6\n")
    with pytest.raises(MeasurementError):
        modelbench.chain_gains(tmp_path, 868e6)
    offset_record(tmp_path, (9.0, 2.5, -4.0))
    with pytest.raises(MeasurementError):
        modelbench.chain_gains(tmp_path, 433e6)


def test_chain_gains_fail_on_another_if(tmp_path):
    # a whole record at a 3 MHz IF, which the block runs and the model did not take
    offset_record(tmp_path, (9.0, 2.5, -4.0), f_if=3e6)
    with pytest.raises(MeasurementError):
        modelbench.chain_gains(tmp_path, 868e6)


def test_chain_deck_puts_a_source_at_each_offset():
    deck = modelbench.chain_deck("* common")
    assert "vblock1 tone1 tone2 sin(0 {amp} {flo+20000000})" in deck
    assert "vblock3 tone3 0 sin(0 {amp} {flo+102000000})" in deck


def test_model_offset_gains_fall_with_the_baseband_pole(tmp_path):
    params = example()
    flo = params["flo"]
    record = model.run_model(params, [(flo + offset, model.SMALL_AMPLITUDE) for offset in model.BLOCKER_OFFSETS],
                             tmp_path, "offsets")
    gains = model.offset_gains(record.time, record.port_v, record.port_i, record.complex, flo,
                               model.BLOCKER_OFFSETS, model.SMALL_AMPLITUDE, record.start, record.stop)
    alone = model.run_model(params, [(flo + 52e6, model.SMALL_AMPLITUDE)], tmp_path, "alone")
    assert gains[52e6] == pytest.approx(model.complex_gain_db(alone, flo + 52e6, 52e6, model.SMALL_AMPLITUDE), abs=0.05)
    assert gains[20e6] > gains[52e6] > gains[102e6]
