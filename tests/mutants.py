import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent

# BREAKS
# Each is (file, text, replacement): a halved function, a swapped sign or
# edge, or a removed guard. Every one must make a test fail.
MUTATIONS = [
    ("texwur/measure.py", "return 2.0 * abs(complex_bin(time, signal, freq, start, stop))", "return 1.0 * abs(complex_bin(time, signal, freq, start, stop))"),
    ("texwur/measure.py", "np.asarray(voltage) + resistance * np.asarray(current)", "np.asarray(voltage) - resistance * np.asarray(current)"),
    ("texwur/measure.py", "    if max(wanted, image) < floor:\n", "    if False:\n"),
    ("texwur/measure.py", "    if drift > settle_db:\n", "    if False:\n"),
    ("texwur/measure.py", "if not np.all(np.diff(time) >= 0) or not np.all(np.isfinite(data)):", "if not np.all(np.isfinite(data)):"),
    ("texwur/measure.py", "if not np.all(np.diff(time) >= 0) or not np.all(np.isfinite(data)):", "if not np.all(np.diff(time) >= 0):"),
    ("texwur/measure.py", "if data.shape[0] < 2 or data.shape[1] != 2 * columns:", "if data.shape[1] != 2 * columns:"),
    ("texwur/benches.py", "if time[-1] < stop * (1 - 1e-4):", "if time[-1] < stop * (1 - 1e-2):"),
    ("texwur/measure.py", "worst = max(gain_upper, gain_lower)", "worst = min(gain_upper, gain_lower)"),
    ("texwur/measure.py", "gain_upper = abs(upper) / amplitude_upper", "gain_upper = abs(upper) / amplitude_lower"),
    ("texwur/measure.py", "        if value < 0.5 * largest or abs(value - amplitude) > tolerance * amplitude:\n", "        if False:\n"),
    ("texwur/benches.py", "    complete(time, tstop)\n    start, stop = time[0]", "    start, stop = time[0]"),
    ("texwur/benches.py", '"s11_db": measure.s11_db(time, port_v, port_i,', '"s11_db": measure.s11_db(time, port_v, -port_i,'),
    ("texwur/blocks.py", '"c_x": y[0, 0].imag / omega,', '"c_x": y[0, 0].imag / omega / 2,'),
    ("texwur/blocks.py", '"gm_cg": signed_real(-y[1, 0]),', '"gm_cg": signed_real(y[1, 0]),'),
    ("texwur/blocks.py", "r_bank, reactance = z_rf.real, z_if.imag", "r_bank, reactance = z_rf.real / 2, z_if.imag"),
    ("texwur/blocks.py", "if r_bank <= 0 or reactance >= 0:", "if r_bank <= 0:"),
    ("texwur/blocks.py", "g3 = third / (3 * a * a * b.conjugate())", "g3 = third / (6 * a * a * b.conjugate())"),
    ("texwur/blocks.py", "    if min(abs(a), abs(b)) < 0.5 * max(abs(a), abs(b)):\n", "    if False:\n"),
    ("texwur/blocks.py", "change = -(load_current - bias)", "change = (load_current - bias)"),
    ("texwur/blocks.py", '/ DRIVE_CURRENT\n', '/ (2 * DRIVE_CURRENT)\n'),
    ("texwur/datasheet.py", "    if len(probes) != len(BLOCKS):\n", "    if False:\n"),
    ("texwur/plots.py", "above = np.nonzero(drop >= 1.0)[0]", "above = np.nonzero(drop >= 0.5)[0]"),
    ("texwur/results.py", "            pick = worst(row, records)\n            usual", "            pick = records[0]\n            usual"),
    ("texwur/results.py", "    if corner not in row.get(\"corners\", list(corners)):\n        return False\n", ""),
    ("texwur/results.py", "        elif name not in corners.get(corner, {}) or not _same(value, float(corners[corner][name])):\n            return False\n", ""),
    ("texwur/results.py", "    if corner != \"tt\" or sample is not None:", "    if corner != \"tt\":"),
    ("texwur/results.py", "            pick = worst(row, crossed)", "            pick = crossed[0]"),
    ("texwur/model.py", "return tone_dbm + (tone_dbm - im3_dbm) / 2", "return tone_dbm + (tone_dbm - im3_dbm) / 4"),
    ("texwur/model.py", "    if abs(slope - 3) > tolerance:\n", "    if False:\n"),
    ("texwur/measure.py", "    return abs(model_db - transistor_db)", "    return model_db - transistor_db"),
    ("texwur/measure.py", "    loss = running / held_off\n", "    loss = held_off / running\n"),
    ("texwur/measure.py", "    if loss > 1:\n", "    if False:\n"),
    ("texwur/benches.py", "    start, stop = time[-1] - window, time[-1]\n    i_diff", "    start, stop = time[0], time[0] + window\n    i_diff"),
    ("texwur/blocks.py", '"c_branch": tau * g1,', '"c_branch": tau * g1 / 2,'),
    ("texwur/blocks.py", "    return 1j * omega * tau / (1 + 1j * omega * tau)", "    return 1j * omega * tau / (1 - 1j * omega * tau)"),
    ("texwur/blocks.py", "    if error > BUFFER_FIT:\n", "    if False:\n"),
    ("texwur/datasheet.py", "    capacitance = charges / steps\n", "    capacitance = charges / steps / 2\n"),
    ("texwur/datasheet.py", "np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)", "np.cumsum(np.diff(time) * current[1:])"),
    ("texwur/datasheet.py", "    if steps.size < min_edges:\n", "    if False:\n"),
    ("texwur/datasheet.py", "if np.any(np.abs(steps) < swing / 2) or np.any(np.sign(steps[1:]) == np.sign(steps[:-1])):", "if np.any(np.sign(steps[1:]) == np.sign(steps[:-1])):"),
    ("texwur/datasheet.py", "    if np.any(capacitance <= 0):\n", "    if False:\n"),
    ("texwur/datasheet.py", "edge_capacitance(time, clkp_v, -clkp_i,", "edge_capacitance(time, clkp_v, clkp_i,"),
    ("texwur/datasheet.py", "edge_capacitance(time, clkn_v, -clkn_i, vdd / 2, clock0, clock1, clock_edges)", "edge_capacitance(time, clkp_v, -clkp_i, vdd / 2, clock0, clock1, clock_edges)"),
    ("texwur/datasheet.py", "en_l, vdd / 2, fall0, fall1, rising=False)", "en_l, vdd / 2, rise0, rise1, rising=True)"),
    ("texwur/datasheet.py", "    if crossings.size != 1:\n        raise measure.MeasurementError(f\"the output", "    if crossings.size < 1:\n        raise measure.MeasurementError(f\"the output"),
    ("texwur/datasheet.py", "    if np.any(np.maximum.accumulate(ramp) - ramp > 0.01 * np.ptp(ramp)):\n", "    if False:\n"),
    ("texwur/datasheet.py", "    if crossings.size != 1:\n        raise measure.MeasurementError(f\"the pin current", "    if crossings.size > 1:\n        raise measure.MeasurementError(f\"the pin current"),
    ("texwur/datasheet.py", 'figures["ibias_headroom_v"] = vdd - figures["ibias_v"]', 'figures["ibias_headroom_v"] = figures["ibias_v"]'),
    ("texwur/datasheet.py", "    benches.complete(etime, tstop)\n", ""),
    ("texwur/plots.py", "    key = min(values, key=values.get)\n", "    key = max(values, key=values.get)\n"),
    ("texwur/plots.py", "    key = max(values, key=values.get)\n", "    key = min(values, key=values.get)\n"),
    ("texwur/plots.py", 'offsets = {(k, side): abs(value(figures, f"offset_{side}_mv"))', 'offsets = {(k, side): value(figures, f"offset_{side}_mv")'),
    ("texwur/plots.py", 'f"{gains[2.0] - gains[offset]:.2f}"', 'f"{gains[offset] - gains[2.0]:.2f}"'),
    ("texwur/plots.py", " and run_sample == sample and run_conditions_ == conditions]", " and run_sample == sample]"),
    ("texwur/plots.py", "    if any(len(row) != width for row in rows):\n", "    if False:\n"),
    ("texwur/plots.py", "statistics.stdev(values)", "statistics.pstdev(values)"),
    ("texwur/plots.py", '            if key == "sample":\n', '            if key == "samples":\n'),
    ("texwur/plots.py", "    if len(samples) < 2:\n", "    if False:\n"),
    ("texwur/plots.py", "    missing = [c for c in CORNERS if c not in interface]\n    if missing:\n", "    missing = []\n    if missing:\n"),
    ("texwur/bias.py", "    return drop * calibration_current / calibration_drop", "    return drop * calibration_current / calibration_drop / 2"),
    ("texwur/bias.py", "    return drop * calibration_current / calibration_drop", "    return calibration_drop * calibration_current / drop"),
    ("texwur/bias.py", "    if not calibration_drop > 0 or not calibration_current > 0:\n", "    if False:\n"),
    ("texwur/bias.py", "    if not drop > 0:\n", "    if False:\n"),
    ("texwur/bias.py", "current / (RATIOS[name] * reference) - 1.0", "current / reference - 1.0"),
    ("texwur/bias.py", "100.0 * (current / (RATIOS[name] * reference) - 1.0)", "100.0 * (1.0 - current / (RATIOS[name] * reference))"),
    ("texwur/bias.py", "    if not reference > 0.5 * nominal_reference:\n", "    if False:\n"),
    ("texwur/bias.py", "        if not current > 0:\n", "        if False:\n"),
    ("texwur/bias.py", "    if set(outputs) != set(RATIOS):\n", "    if False:\n"),
    ("texwur/bias.py", "    return max(abs(value) for value in errors.values())", "    return max(value for value in errors.values())"),
    ("texwur/bias.py", "    return max(abs(value) for value in errors.values())", "    return abs(min(value for value in errors.values()))"),
    ("texwur/bias.py", '"own": total - header', '"own": total + header'),
    ("texwur/bias.py", "    total = -supply\n", "    total = supply\n"),
    ("texwur/bias.py", "    complete(time, tstop)\n    start, stop = time[-1] - window, time[-1]\n    outputs", "    start, stop = time[0], time[0] + window\n    outputs"),
    ("texwur/bias.py", "    complete(time, tstop)\n    start, stop = time[-1] - window, time[-1]\n    sleep", "    start, stop = time[0], time[0] + window\n    sleep"),
    ("model/texwur_mixer.sv", "      i_in[k] = v_bb[k] / r_buffer + i_branch;", "      i_in[k] = v_bb[k] / r_buffer;"),
    ("model/texwur_mixer.sv", "    for (int k = 0; k < 4; k++) v_bb[k] = j_bb[k] / y_bb;", "    for (int k = 0; k < 4; k++) v_bb[k] = v_bb[k];"),
    ("texwur/modelbench.py", '    if abs(values["f_if"] / model.WANTED_IF - 1) > 1e-9:\n', "    if False:\n"),
]


def main():
    missed = 0
    for path, old, new in MUTATIONS:
        with tempfile.TemporaryDirectory() as folder:
            copy = pathlib.Path(folder) / "project"
            shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git"))
            target = copy / path
            text = target.read_text()
            if old not in text:
                print(f"STALE   {path}: {old.strip()[:70]}")
                missed += 1
                continue
            target.write_text(text.replace(old, new, 1))
            result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "tests"], cwd=copy,
                                    capture_output=True, text=True)
            caught = result.returncode != 0
            missed += not caught
            print(f"{'caught' if caught else 'MISSED'}  {path}: {new.strip()[:70]}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
