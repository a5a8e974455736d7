import csv
from pathlib import Path

import numpy as np
import pytest

from texwur import plots
from texwur.measure import MeasurementError


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_p1db_interpolates_the_1db_drop_in_either_order(order):
    levels = np.array([-45.0, -35.0, -30.0, -27.0, -24.0])
    gains = np.array([26.3, 26.3, 26.0, 25.5, 24.8])
    # 1 dB down from 26.3 lies between -27 (0.8 dB) and -24 (1.5 dB)
    assert plots.p1db(levels[order], gains[order]) == pytest.approx(-27 + 3 * 0.2 / 0.7, abs=1e-9)


def test_p1db_without_compression_fails():
    with pytest.raises(MeasurementError):
        plots.p1db([-45, -35, -30], [26.3, 26.2, 26.0])


def test_offsets_keep_their_sign_and_sort():
    figures = {"gain_p2_db": 26.0, "gain_m3_db": 25.0, "s11_p2_db": -8.7, "gain_p20_db": 9.0, "power_mw": 20.0}
    assert plots.offsets_of(figures, "gain") == [(-3.0, 25.0), (2.0, 26.0), (20.0, 9.0)]
    with pytest.raises(MeasurementError):
        plots.offsets_of(figures, "rejection")


def test_read_figures_takes_printed_lines_and_fails_on_none(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("nf_db = 7.8\nsome note\nf_post = 0.91\n")
    assert plots.read_figures(path) == {"nf_db": 7.8, "f_post": 0.91}
    path.write_text("nf_db = nan7\n")
    with pytest.raises(MeasurementError):
        plots.read_figures(path)
    path.write_text("ngspice failed\n")
    with pytest.raises(MeasurementError):
        plots.read_figures(path)
    with pytest.raises(MeasurementError):
        plots.read_figures(tmp_path / "none.log")


# RUN FOLDERS

def test_run_conditions_reads_corner_conditions_and_sample():
    assert plots.run_conditions("tt_flo_868000000.0_sample_2") == ("tt", {"flo": 868e6}, 2)
    assert plots.run_conditions("ss_flo_868000000.0_temp_85") == ("ss", {"flo": 868e6, "temp": 85.0}, None)
    for name in ("tt_flo", "tt_flo_fast", "tt_sample_x", "_flo_1"):
        with pytest.raises(MeasurementError):
            plots.run_conditions(name)


def write_run(base, bench, folder, text, log="post.log"):
    path = base / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / log).write_text(text)


def test_bench_runs_and_pick(tmp_path):
    write_run(tmp_path, "rx", "tt_flo_868000000.0", "gain_db = 23.1\n")
    write_run(tmp_path, "rx", "tt_flo_868000000.0_sample_1", "gain_db = 22.9\n")
    write_run(tmp_path, "rx", "ss_flo_868000000.0_temp_85", "gain_db = 21.0\n")
    runs = plots.bench_runs(tmp_path, "rx")
    assert plots.pick(runs, "tt", flo=868e6) == {"gain_db": 23.1}
    assert plots.pick(runs, "tt", sample=1, flo=868e6) == {"gain_db": 22.9}
    assert plots.pick(runs, "ss", flo=868e6, temp=85) == {"gain_db": 21.0}
    with pytest.raises(MeasurementError):
        plots.pick(runs, "ss", flo=868e6)
    with pytest.raises(MeasurementError):
        plots.bench_runs(tmp_path, "wake")


# TABLES

def interface_figures(headroom, falling, rising):
    """Interface figures at each corner with the given headroom and thresholds."""
    vdd = {"tt": 1.8, "ss": 1.7, "ff": 1.9}
    return {c: {"clk_p_cap_ff": 6.0 + k, "clk_n_cap_ff": 6.5 + k, "ibias_v": vdd[c] - headroom[c],
                "ibias_headroom_v": headroom[c], "en_falling_v": falling[c], "en_rising_v": rising[c],
                "en_cap_ff": 7.0 + k, "en_ramp_mv_per_ns": 0.09}
            for k, c in enumerate(("tt", "ss", "ff"))}


def rx_runs(common=(1.2, 1.1, 1.3), offsets=((1.0, -0.5), (-3.3, 2.0), (0.2, 0.1)), samples=()):
    runs = []
    for (corner, mode, (i, q)) in zip(("tt", "ss", "ff"), common, offsets):
        for flo in (433e6, 868e6):
            runs.append((corner, {"flo": flo}, None, {
                "common_mode_v": mode, "offset_i_mv": i, "offset_q_mv": q, "clock_power_mw": flo / 868e6 * 0.0112,
                "gain_upper_db": 5.9, "gain_lower_db": 6.3}))
    runs += [("tt", {"flo": 868e6}, k + 1, {"offset_i_mv": i, "offset_q_mv": q}) for k, (i, q) in enumerate(samples)]
    return runs


MODEL_PARAMS = {"flo": 868e6, "r_b": 3879.0, "c_b": 10.5e-12, "r_top": 105.0}


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "tt", "ss")])
def test_interface_rows_pick_the_least_headroom_and_widest_levels_in_either_order(order):
    # the corner named first gets the least headroom, the lowest falling and the highest rising threshold
    headroom = dict(zip(order, (0.57, 0.73, 0.89)))
    falling = dict(zip(order, (0.60, 0.68, 0.72)))
    rising = dict(zip(order, (0.74, 0.69, 0.66)))
    header, rows = plots.interface_rows(interface_figures(headroom, falling, rising), MODEL_PARAMS, rx_runs(),
                                        "make datasheet at abc1234", "signoff run at abc1234")
    assert header == ["Pin", "Figure", "Value", "Run"]
    table = {(row[0], row[1].split(" (")[0].split(" with")[0]): row for row in rows}
    worst = order[0]
    assert table[("ibias", "headroom left to the reference source")][2].endswith(f"least 0.570 V at {worst}")
    assert table[("en", "input levels at every corner")][2] == \
        f"low below 0.600 V ({worst}), high above 0.740 V ({worst})"
    assert table[("clk_p", "input capacitance")][2] == "6.00 fF (tt), 7.00 fF (ss), 8.00 fF (ff)"
    assert table[("bb_ip, bb_in, bb_qp, bb_qn", "output impedance, each to AC ground")][2] == \
        "3.88 kohm (R_B) || 10.5 pF, in series with 105 ohm"
    assert table[("bb_ip, bb_in, bb_qp, bb_qn", "common mode")][2] == "1.20 V (tt), 1.10 V (ss), 1.30 V (ff)"
    assert table[("clk_p, clk_n", "clock power drawn from the two sources")][2] == \
        "5.6 uW at 433 MHz, 11.2 uW at 868 MHz"
    assert table[("macro", "size and pin positions")][2] == "not measured"
    assert all("abc1234" in row[3] for row in rows if row[0] != "macro")


def test_interface_rows_fail_without_a_corner_or_a_figure():
    figures = interface_figures(dict(tt=0.7, ss=0.6, ff=0.9), dict(tt=0.6, ss=0.6, ff=0.6), dict(tt=0.7, ss=0.7, ff=0.7))
    del figures["ss"]
    with pytest.raises(MeasurementError):
        plots.interface_rows(figures, MODEL_PARAMS, rx_runs(), "a", "b")
    figures = interface_figures(dict(tt=0.7, ss=0.6, ff=0.9), dict(tt=0.6, ss=0.6, ff=0.6), dict(tt=0.7, ss=0.7, ff=0.7))
    del figures["ff"]["en_cap_ff"]
    with pytest.raises(MeasurementError):
        plots.interface_rows(figures, MODEL_PARAMS, rx_runs(), "a", "b")


def sweep_figures(lna):
    return {"power_lna_mw": lna, "power_buffers_mw": 1.07, "power_lo_path_mw": 4.0, "power_bias_mw": 0.29,
            "power_mw": lna + 5.36}


def test_power_rows_give_each_block_at_each_frequency():
    header, rows = plots.power_rows({868e6: sweep_figures(7.2), 433e6: sweep_figures(7.1)}, "make datasheet at x")
    assert header == ["Block", "433 MHz (mW)", "868 MHz (mW)"]
    assert rows[0] == ["lna (bank, M1, M2, loads, replicas)", "7.10", "7.20"]
    assert rows[4] == ["total", "12.46", "12.56"]
    assert rows[-1] == ["Run", "sweep bench, tt, 433 MHz, make datasheet at x", "sweep bench, tt, 868 MHz, make datasheet at x"]
    figures = sweep_figures(7.2)
    del figures["power_bias_mw"]
    with pytest.raises(MeasurementError):
        plots.power_rows({868e6: figures}, "x")


def test_offset_rows_order_tones_and_read_the_rejection_below_2_mhz():
    figures = {"gain_p2_db": 23.0, "s11_p2_db": -9.4, "gain_m3_db": 22.0, "s11_m3_db": -15.0,
               "gain_p20_db": 6.0, "s11_p20_db": -5.5, "gain_m25_db": 4.0, "s11_m25_db": -6.6}
    header, rows = plots.offset_rows(figures, "x", 868e6)
    assert [row[0] for row in rows] == ["+2", "-3", "+20", "-25", "Run"]
    assert rows[2] == ["+20", "6.00", "17.00", "-5.50"]
    assert rows[-1][1] == "sweep bench, tt, 868 MHz, x"
    del figures["gain_p2_db"]
    with pytest.raises(MeasurementError):
        plots.offset_rows(figures, "x", 868e6)


def model_figures(gain):
    return {"transistor_gain_db": gain + 0.5, "model_gain_db": gain, "model_p1db_dbm": -19.9,
            "model_gain_p20_db": 6.8, "model_gain_m20_db": 8.2, "oob_iip3_dbm": 15.3}


def test_compression_rows_set_transistors_beside_the_model():
    header, rows = plots.compression_rows(-19.5, {"gain_upper_db": 8.78, "gain_lower_db": 9.11},
                                          {433e6: model_figures(26.0), 868e6: model_figures(25.4)}, "x", "y")
    assert header == ["Figure", "Transistors", "Model"]
    assert rows[0] == ["In-band gain, tone at f_LO + 2 MHz, 433 MHz", "26.50 dB", "26.00 dB"]
    assert rows[2] == ["In-band P1dB, tone at f_LO + 2 MHz, 868 MHz", "-19.5 dBm", "-19.9 dBm"]
    assert rows[3] == ["Gain at f_LO + 20 MHz, 868 MHz", "8.78 dB", "6.80 dB"]
    assert rows[4] == ["Gain at f_LO - 20 MHz, 868 MHz", "9.11 dB", "8.20 dB"]
    assert rows[5][1:] == ["not simulated", "+15.3 dBm"]
    with pytest.raises(MeasurementError):
        plots.compression_rows(-19.5, {"gain_upper_db": 8.78}, {868e6: model_figures(25.4)}, "x", "y")


def test_supply_rows_put_the_ideal_supply_beside_the_package():
    ideal = {"gain_db": 23.06, "s11_db": -9.43, "rejection_db": 16.92, "power_mw": 17.06}
    package = dict(ideal, gain_db=23.19, core_droop_mv=4.72, core_ripple_mv=11.49)
    header, rows = plots.supply_rows(ideal, package, "x", "y")
    assert rows[0] == ["Gain (dB)", "23.06", "23.19"]
    assert rows[4] == ["Mean droop inside the macro (mV)", "", "4.7"]
    assert rows[-1] == ["Run", "rx, tt, 868 MHz, y", "supply bench, tt, 868 MHz, x"]
    with pytest.raises(MeasurementError):
        plots.supply_rows(ideal, ideal, "x", "y")


@pytest.mark.parametrize("offsets, text", [
    (((1.0, -0.5), (-3.3, 2.0), (0.2, 0.1)), "within 3.3 mV (-3.3 mV on I at ss, 433 MHz)"),
    (((0.2, 0.1), (1.0, -0.5), (-3.3, 2.0)), "within 3.3 mV (-3.3 mV on I at ff, 433 MHz)"),
    (((0.2, 4.1), (1.0, -0.5), (-3.3, 2.0)), "within 4.1 mV (+4.1 mV on Q at tt, 433 MHz)"),
])
def test_baseband_rows_find_the_largest_offset_in_either_order(offsets, text):
    samples = [(-23.0, 19.6), (7.6, -23.7), (1.0, 2.0)]
    header, rows = plots.baseband_rows(rx_runs(offsets=offsets, samples=samples), "y")
    assert rows[0][1] == (f"I from -23.0 to +7.6 mV (sigma {np.std([-23.0, 7.6, 1.0], ddof=1):.1f} mV), "
                          f"Q from -23.7 to +19.6 mV (sigma {np.std([19.6, -23.7, 2.0], ddof=1):.1f} mV)")
    assert rows[0][0] == "Differential DC offset, I and Q, 3 mismatch samples"
    assert rows[1][1] == text
    assert rows[2][1] == "1.20 V (tt), 1.10 V (ss), 1.30 V (ff)"


def test_baseband_rows_need_mismatch_samples():
    with pytest.raises(MeasurementError):
        plots.baseband_rows(rx_runs(samples=[(1.0, 2.0)]), "y")


def test_model_rows_from_a_parameter_file():
    from texwur import model
    params = model.load_parameters(Path(__file__).parent / "cases" / "model_params_example.json")
    header, rows = plots.model_rows(params, "x")
    table = dict(rows)
    assert table["C_in, c_x"] == "40.0 pF, 2.50 pF"
    assert table["CS branch: g_m, r_out, c_out, g3"] == "-40.0 mS, 110.0 ohm, 0.80 pF, 0.10 A/V^3"
    assert table["R_B, C_B, R_top"] == "4000 ohm, 10.7 pF, 100 ohm"
    assert table["Run"] == "model bench's block simulations, tt, 868 MHz, x"
    del params["r_top"]
    with pytest.raises(MeasurementError):
        plots.model_rows(params, "x")


def test_write_table_round_trips_and_refuses_ragged_rows(tmp_path):
    path = tmp_path / "table.csv"
    plots.write_table(path, ["Figure", "Value"], [["a, b", "1.0"], ["c", "2"]])
    with open(path, newline="") as handle:
        assert list(csv.reader(handle)) == [["Figure", "Value"], ["a, b", "1.0"], ["c", "2"]]
    with pytest.raises(MeasurementError):
        plots.write_table(path, ["Figure", "Value"], [["a"]])
