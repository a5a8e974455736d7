import math

import numpy as np
import pytest

from texwur import blocks, datasheet, measure, nf
from texwur.measure import MeasurementError

F_LO, F_IF = 868e6, 2e6
OMEGA_RF, OMEGA_IF = 2 * math.pi * (F_LO + F_IF), 2 * math.pi * F_IF


# LNA ADMITTANCE

def known_lna(c_in=40e-12):
    """Points of the three excitations for an lna of known admittance at (X, p, n)."""
    y = np.array([[1 / 55 + 1j * OMEGA_RF * 1.4e-12, -2e-4, 1e-5],
                  [-0.016 - 2e-3j, 1 / 390 + 1j * OMEGA_RF * 0.17e-12, 3e-5],
                  [0.064 + 5e-3j, 2e-5, 1 / 90 + 1j * OMEGA_RF * 0.38e-12]])
    voltages = {"a": [0.45 + 0.05j, 1e-6, 2e-6], "b": [0.02 - 0.01j, 1.0, 1e-6], "c": [1e-3 + 2e-3j, 3e-6, 1.0]}
    points = {}
    for tag, v in voltages.items():
        current = y @ np.array(v)
        points.update({f"{tag}_x": v[0], f"{tag}_p": v[1], f"{tag}_n": v[2], f"{tag}_ix": current[0],
                       f"{tag}_ip": current[1], f"{tag}_in": current[2]})
        points[f"{tag}_rf"] = v[0] + current[0] / (1j * OMEGA_RF * c_in)
    return y, points


def test_lna_admittance_is_recovered_from_three_excitations():
    y, points = known_lna()
    assert np.allclose(blocks.lna_admittance(points), y, rtol=1e-9, atol=1e-12)


def test_lna_parameters_read_a_known_lna():
    _, points = known_lna()
    found, _ = blocks.lna_parameters(points, OMEGA_RF)
    assert found["c_in"] == pytest.approx(40e-12, rel=1e-6, abs=0)
    assert found["r_lna"] == pytest.approx(55, rel=1e-6, abs=0)
    assert found["c_x"] == pytest.approx(1.4e-12, rel=1e-6, abs=0)
    # the common-gate branch drives its load in phase with X, the common-source branch inverted
    assert found["gm_cg"] == pytest.approx(abs(0.016 + 2e-3j), rel=1e-6, abs=0)
    assert found["gm_cs"] == pytest.approx(-abs(0.064 + 5e-3j), rel=1e-6, abs=0)
    assert found["r_cg"] == pytest.approx(390, rel=1e-6, abs=0)
    assert found["r_cs"] == pytest.approx(90, rel=1e-6, abs=0)
    assert found["c_cs"] == pytest.approx(0.38e-12, rel=1e-6, abs=0)


def test_lna_excitations_that_repeat_fail():
    _, points = known_lna()
    for key in ("x", "p", "n", "ix", "ip", "in"):
        points[f"c_{key}"] = points[f"b_{key}"]
    with pytest.raises(MeasurementError):
        blocks.lna_admittance(points)


def test_signed_real_keeps_the_sign_of_the_real_part():
    assert blocks.signed_real(3 - 4j) == pytest.approx(5)
    assert blocks.signed_real(-3 + 4j) == pytest.approx(-5)
    with pytest.raises(MeasurementError):
        blocks.signed_real(4j)


# BANK SWITCH

def bank_points(r_bank, c_bb):
    points = {}
    for label, omega in (("rf", OMEGA_RF), ("if", OMEGA_IF)):
        y_off = 1 / 52 + 1j * omega * 1.4e-12
        y_on = y_off + 1 / (r_bank + 1 / (1j * omega * c_bb))
        points[label] = {"a_x": 0.4 + 0.1j, "a_ix": (0.4 + 0.1j) * y_off, "d_x": 0.2 - 0.05j,
                         "d_ix": (0.2 - 0.05j) * y_on}
    return points


def test_bank_reads_a_known_switch_and_capacitor():
    points = bank_points(17.0, 80e-12)
    found = blocks.bank(points["rf"], points["if"], OMEGA_RF, OMEGA_IF)
    assert found["r_bank"] == pytest.approx(17.0, rel=1e-6, abs=0)
    assert found["c_bb"] == pytest.approx(80e-12, rel=1e-6, abs=0)


def test_bank_with_an_inductive_held_phase_fails():
    points = bank_points(17.0, -80e-12)
    with pytest.raises(MeasurementError):
        blocks.bank(points["rf"], points["if"], OMEGA_RF, OMEGA_IF)


def test_bank_with_the_held_phase_swapped_fails():
    points = bank_points(17.0, 80e-12)
    for label in points:
        p = points[label]
        p["a_x"], p["d_x"], p["a_ix"], p["d_ix"] = p["d_x"], p["a_x"], p["d_ix"], p["a_ix"]
    with pytest.raises(MeasurementError):
        blocks.bank(points["rf"], points["if"], OMEGA_RF, OMEGA_IF)


# MIXER AND BUFFER

BUFFER_OMEGAS = [OMEGA_IF] + [2 * math.pi * f for f in blocks.BUFFER_POINTS.values()]


def buffer_admittance(omega, r_buffer=320.0, r_branch=900.0, tau=12e-9, c_mx=11e-12):
    # r_branch in series with tau / r_branch
    branch = 1 / (r_branch + r_branch / (1j * omega * tau))
    return 1 / r_buffer + branch + 1j * omega * c_mx


def test_branch_shape_at_its_pole_and_far_from_it():
    assert blocks.branch_admittance(1e8, 1e-8) == pytest.approx(0.5 + 0.5j)
    assert blocks.branch_admittance(1e10, 1e-8) == pytest.approx(1.0, abs=0.011)
    assert blocks.branch_admittance(1e5, 1e-8) == pytest.approx(1e-3j, abs=1e-6)


def output_z(omega, r_b=3900.0, c_b=10.5e-12, r_top=105.0):
    # R_B || C_B, then the load switch to vdd, beside the detector's 1 pF
    across = r_b / (1 + 1j * omega * r_b * c_b)
    return 1 / (1j * omega * blocks.DETECTOR_LOAD + 1 / (across + r_top))


def mixer_points(r_mixer=15.0, c_couple=10e-12, c_sw=0.25e-12, k_buffer=0.9, r_b=3900.0, c_b=10.5e-12, r_top=105.0,
                 **node):
    z_couple, z_sw = 1 / (1j * OMEGA_RF * c_couple), 1 / (1j * OMEGA_RF * c_sw)
    s_i = 1.0 / (z_couple + z_sw)
    rf = {"s_p": 1.0, "s_sw": s_i * z_sw, "s_i": s_i}
    buffer = {}
    for omega in BUFFER_OMEGAS:
        y_in = buffer_admittance(omega, **node)
        resistive = y_in - 1j * omega * node.get("c_mx", 11e-12)
        z_out = output_z(omega, r_b, c_b, r_top)
        buffer[omega] = {"i_ip": 1 / y_in, "o_out": z_out, "i_out": k_buffer * resistive / y_in * z_out}
    dc = {"v(ipm)": 0.45, "v(xmixm.sw_p)": 0.45 + r_mixer * blocks.DRIVE_CURRENT}
    return dc, rf, buffer[OMEGA_IF], buffer


def test_mixer_parameters_read_a_known_mixer():
    dc, rf, low, buffer = mixer_points()
    found = blocks.mixer_parameters(dc, rf, low, OMEGA_RF, OMEGA_IF, buffer)
    expected = {"r_mixer": 15.0, "c_couple": 10e-12, "c_sw": 0.25e-12, "r_buffer": 320.0, "r_branch": 900.0,
                "c_branch": 12e-9 / 900.0, "c_mx": 11e-12, "k_buffer": 0.9, "r_b": 3900.0, "c_b": 10.5e-12,
                "r_top": 105.0, "c_load": 1e-12}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-4, abs=0), name


@pytest.mark.parametrize("node", [dict(r_branch=300.0, tau=40e-9), dict(r_buffer=250.0, r_branch=5000.0, tau=3e-9)])
def test_buffer_input_fit_finds_other_buffers(node):
    admittances = [buffer_admittance(omega, **node) for omega in BUFFER_OMEGAS]
    g0, g1, tau, c_node = blocks.buffer_input(BUFFER_OMEGAS, admittances)
    assert 1 / g0 == pytest.approx(node.get("r_buffer", 320.0), rel=1e-4)
    assert 1 / g1 == pytest.approx(node["r_branch"], rel=1e-4)
    assert tau == pytest.approx(node["tau"], rel=1e-4)
    assert c_node == pytest.approx(11e-12, rel=1e-4)


def test_buffer_input_fit_fails_where_the_shape_does_not_hold():
    admittances = [buffer_admittance(omega) for omega in BUFFER_OMEGAS]
    admittances[2] *= 1.3
    with pytest.raises(MeasurementError, match="fits"):
        blocks.buffer_input(BUFFER_OMEGAS, admittances)


def test_buffer_input_fit_fails_on_a_falling_conductance():
    admittances = [2 / 320.0 - buffer_admittance(omega) + 2j * omega * 11e-12 for omega in BUFFER_OMEGAS]
    with pytest.raises(MeasurementError):
        blocks.buffer_input(BUFFER_OMEGAS, admittances)


def test_buffer_input_fit_needs_three_rising_frequencies():
    with pytest.raises(MeasurementError):
        blocks.buffer_input(BUFFER_OMEGAS[:2], [buffer_admittance(omega) for omega in BUFFER_OMEGAS[:2]])
    with pytest.raises(MeasurementError):
        blocks.buffer_input(BUFFER_OMEGAS[::-1], [buffer_admittance(omega) for omega in BUFFER_OMEGAS[::-1]])


@pytest.mark.parametrize("output", [dict(r_top=40.0), dict(r_b=2500.0, c_b=20e-12, r_top=220.0)])
def test_buffer_output_fit_finds_other_loads(output):
    impedances = [output_z(omega, **output) for omega in BUFFER_OMEGAS]
    r_b, c_b, r_top = blocks.buffer_output(BUFFER_OMEGAS, impedances, blocks.DETECTOR_LOAD)
    assert r_b == pytest.approx(output.get("r_b", 3900.0), rel=1e-4)
    assert c_b == pytest.approx(output.get("c_b", 10.5e-12), rel=1e-4)
    assert r_top == pytest.approx(output["r_top"], rel=1e-3)


def test_buffer_output_fit_fails_where_the_shape_does_not_hold():
    impedances = [output_z(omega) for omega in BUFFER_OMEGAS]
    impedances[3] *= 1.4
    with pytest.raises(MeasurementError, match="fits"):
        blocks.buffer_output(BUFFER_OMEGAS, impedances, blocks.DETECTOR_LOAD)
    with pytest.raises(MeasurementError):
        blocks.buffer_output(BUFFER_OMEGAS[:2], impedances[:2], blocks.DETECTOR_LOAD)


def test_output_impedance_falls_to_the_switch_above_the_pole():
    assert abs(blocks.output_impedance(2 * math.pi * 1e3, 3900.0, 10.5e-12, 105.0, 1e-12)) == pytest.approx(4005.0, rel=1e-3)
    assert abs(blocks.output_impedance(2 * math.pi * 10e9, 3900.0, 10.5e-12, 105.0, 0.0)) == pytest.approx(105.0, rel=1e-3)


def test_a_buffer_read_with_c_mx_alone_at_the_if_reads_its_capacitance_high():
    # the old reading, Im(Y)/w at the IF, takes the branch's reactive part for C_mx
    y = buffer_admittance(OMEGA_IF)
    assert y.imag / OMEGA_IF > 1.5 * 11e-12


def test_mixer_with_a_reversed_switch_drop_fails():
    dc, rf, low, buffer = mixer_points()
    dc["v(ipm)"], dc["v(xmixm.sw_p)"] = dc["v(xmixm.sw_p)"], dc["v(ipm)"]
    with pytest.raises(MeasurementError):
        blocks.mixer_parameters(dc, rf, low, OMEGA_RF, OMEGA_IF, buffer)


# TWO-TONE INTERMODULATION

def two_tone_record(gm, g2, g3, amplitude=0.03, im3_at_x=0.0):
    f1, f2 = (F_LO + offset for offset in blocks.TWO_TONE)
    window = blocks.two_tone_window(F_LO)
    time = np.arange(0, window * 2, 2e-12)
    v = amplitude * np.cos(2 * math.pi * f1 * time + 0.4) + 0.9 * amplitude * np.cos(2 * math.pi * f2 * time - 1.0)
    v += im3_at_x * np.cos(2 * math.pi * (2 * f1 - f2) * time + 0.2)
    return time, v, gm * v + g2 * v ** 2 + g3 * v ** 3, time[-1] - window, time[-1]


@pytest.mark.parametrize("gm, g3", [(0.016, -0.43), (-0.064, 1.17), (0.016, 0.2)])
def test_intermodulation_reads_a_known_polynomial(gm, g3):
    time, v, i, start, stop = two_tone_record(gm, -0.1, g3)
    g2_found, g3_found, level = blocks.intermodulation(time, v, i, F_LO, complex(gm), start, stop)
    assert g3_found == pytest.approx(g3, rel=0.01)
    assert g2_found == pytest.approx(-0.1, rel=0.01)
    assert level == pytest.approx(0.03, rel=1e-3)


def test_intermodulation_takes_off_what_x_already_holds():
    time, v, i, start, stop = two_tone_record(0.016, 0.0, -0.43, im3_at_x=2e-4)
    _, g3_found, _ = blocks.intermodulation(time, v, i, F_LO, 0.016 + 0j, start, stop)
    assert g3_found == pytest.approx(-0.43, rel=0.02)


def test_intermodulation_with_one_tone_missing_fails():
    time, v, i, start, stop = two_tone_record(0.016, 0.0, -0.43)
    f2 = F_LO + blocks.TWO_TONE[1]
    v = v - 0.9 * 0.03 * np.cos(2 * math.pi * f2 * time - 1.0)
    with pytest.raises(MeasurementError):
        blocks.intermodulation(time, v, i, F_LO, 0.016 + 0j, start, stop)


@pytest.mark.parametrize("flo", [400e6, 433e6, 868e6, 900e6])
def test_two_tone_window_holds_whole_cycles(flo):
    window = blocks.two_tone_window(flo)
    assert window >= 0.2e-6
    f1, f2 = (flo + offset for offset in blocks.TWO_TONE)
    for frequency in (f1, f2, 2 * f1 - f2, f2 - f1):
        assert frequency * window == pytest.approx(round(frequency * window), abs=1e-6)


# DATASHEET TOP-LEVEL VARIANTS

def test_split_supplies_probes_every_block():
    text = datasheet.split_supplies(nf.TOP.read_text())
    probes = [line for line in text.splitlines() if line.startswith("vsup_")]
    assert len(probes) == len(datasheet.BLOCKS)
    assert "vsup_xlodrv vdd_lo vdd_lo_xlodrv 0" in probes
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    assert "vdd" not in lines["xlna"] and "vdd_xlna" in lines["xlna"]
    assert "vdd_lo" in lines["xbias"]


def test_split_supplies_without_a_block_fails():
    text = "\n".join(line for line in nf.TOP.read_text().splitlines() if not line.startswith("xphgen"))
    with pytest.raises(MeasurementError):
        datasheet.split_supplies(text)


def test_supply_network_feeds_every_block_through_the_package():
    text = datasheet.supply_network(nf.TOP.read_text())
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert instances and all("vdd" not in words for words in instances)
    assert sum("vdd_core" in words for words in instances) == 6  # bias, lna and four buffers
    assert "lpackage vdd_package vdd_core 2e-09" in text


def test_available_power_of_a_known_source():
    assert measure.available_dbm(0.02) == pytest.approx(-30.0, abs=1e-9)
    assert measure.available_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)


# BUFFER POLYNOMIAL

@pytest.mark.parametrize("k2, k3", [(-300.0, -2e7), (300.0, 2e7)])
def test_buffer_polynomial_reads_known_terms(k2, k3):
    injected = np.linspace(-40e-6, 40e-6, 21)
    # current into the input lowers the current in R_B
    load = 140e-6 - (0.9 * injected + k2 * injected ** 2 + k3 * injected ** 3)
    found = blocks.buffer_polynomial(injected, load, 0.9)
    assert found[0] == pytest.approx(k2, rel=1e-6, abs=0)
    assert found[1] == pytest.approx(k3, rel=1e-6, abs=0)
    assert found[2] == pytest.approx(140e-6, rel=1e-9)


def test_buffer_polynomial_needs_the_ac_gain_and_both_signs():
    injected = np.linspace(-40e-6, 40e-6, 21)
    with pytest.raises(MeasurementError):
        blocks.buffer_polynomial(injected, 140e-6 + 0.9 * injected, 0.9)
    with pytest.raises(MeasurementError):
        blocks.buffer_polynomial(np.linspace(0, 40e-6, 11), 140e-6 - 0.9 * np.linspace(0, 40e-6, 11), 0.9)
    # a bias below the sweep's swing
    with pytest.raises(MeasurementError):
        blocks.buffer_polynomial(injected, 30e-6 - 0.9 * injected, 0.9)


# MODEL BENCH

def fake_model(monkeypatch, stdout, code=0):
    import subprocess
    from texwur import modelbench
    monkeypatch.setattr(modelbench.subprocess, "run",
                        lambda *a, **k: subprocess.CompletedProcess(a, code, stdout=stdout, stderr=""))
    return modelbench


def test_model_figures_are_read_from_the_model_command(tmp_path, monkeypatch):
    modelbench = fake_model(monkeypatch, "model_gain_db = 25.38\noob_iip3_dbm = 15.3\n")
    assert modelbench.model_figures(tmp_path / "p.json", tmp_path) == {"model_gain_db": 25.38, "oob_iip3_dbm": 15.3}


@pytest.mark.parametrize("stdout, code", [("model_gain_db = 25.38\n", 0), ("model_gain_db = 25.38\nwarning\n", 0),
                                          ("model_gain_db = 25.38\noob_iip3_dbm = 15.3\n", 1)])
def test_model_figures_that_are_missing_garbled_or_failed_fail(tmp_path, monkeypatch, stdout, code):
    modelbench = fake_model(monkeypatch, stdout, code)
    with pytest.raises(MeasurementError):
        modelbench.model_figures(tmp_path / "p.json", tmp_path)
