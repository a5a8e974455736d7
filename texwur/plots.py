import csv
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from texwur import measure  # noqa: E402

SIZE = (5.6, 3.4)
WAKE_ENABLE = 100e-9  # en rises here in the wake deck
DPI = 110


def read_figures(path):
    """The 'name = value' lines that a bench printed to its log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    # a log holds other lines too, so only the printed figures go to the parser
    figures = measure.parse_printed("\n".join(re.findall(r"^\w+ = \S+\s*$", text, re.M)), path)
    if not figures:
        raise measure.MeasurementError(f"{path}: no figures")
    return figures


def offsets_of(figures, prefix):
    """Offset in MHz and value of every figure named PREFIX_p2_db, PREFIX_m3_db and so on."""
    points = []
    for name, value in figures.items():
        match = re.fullmatch(rf"{prefix}_([pm])([0-9.]+)_db", name)
        if match:
            sign = 1 if match.group(1) == "p" else -1
            points.append((sign * float(match.group(2)), value))
    if not points:
        raise measure.MeasurementError(f"no {prefix} figures against offset")
    return sorted(points)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def finish(figure, axes, path, run):
    axes.set_title(run, fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


# CURVES

def gain_against_offset(path, transistors, model, run):
    """Gain against offset from f_LO: transistor points and model curves, one colour per f_LO."""
    figure, axes = plt.subplots(figsize=SIZE)
    for (label, points), colour in zip(transistors.items(), ("C0", "C1")):
        x, y = zip(*points)
        axes.plot(x, y, "o", color=colour, label=f"{label}, transistors")
        if label in model:
            mx, my = zip(*model[label])
            axes.plot(mx, my, "-", color=colour, label=f"{label}, model")
    axes.set_xlabel("offset from f_LO (MHz)")
    axes.set_ylabel("gain to I + jQ (dB)")
    finish(figure, axes, path, run)


def s11_against_frequency(path, sweeps, run):
    """S11 at each sweep tone, against RF frequency, one trace per f_LO."""
    figure, axes = plt.subplots(figsize=SIZE)
    for label, (flo, points) in sweeps.items():
        x, y = zip(*points)
        axes.plot(flo / 1e6 + np.array(x), y, "o-", label=label)
    axes.axhline(-8, color="k", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("S11 (dB)")
    finish(figure, axes, path, run)


def wake_transient(path, record, enable_time, wake_ns, run):
    """|I + jQ| after enable rises, with the 1 dB band about its settled value and the bench's wake time."""
    time, (ip, in_, qp, qn, enable) = measure.read_wrdata(record, 5)
    envelope = np.abs((ip - in_) + 1j * (qp - qn))
    settled = float(np.mean(envelope[time >= time[-1] - 0.5e-6]))
    after = (time - enable_time) * 1e9
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(after, envelope * 1e3, linewidth=0.8, label="|I + jQ|")
    axes.axhspan(settled * 10 ** (-1 / 20) * 1e3, settled * 10 ** (1 / 20) * 1e3, color="C2", alpha=0.2,
                 label="1 dB about the settled value")
    axes.axvline(wake_ns, color="C3", linewidth=0.8, label=f"wake {wake_ns:.0f} ns")
    axes.axvline(1000, color="k", linestyle="--", linewidth=0.8, label="1 us limit")
    axes.set_xlim(-100, after[-1])
    axes.set_xlabel("time after en rises (ns)")
    axes.set_ylabel("|I + jQ| (mV)")
    finish(figure, axes, path, run)


def noise_terms(path, terms, run):
    """Noise factor terms per corner as stacked bars, with the noise figure above each."""
    labels = list(terms)
    lna = np.array([terms[k]["f_lna_part"] for k in labels])
    post = np.array([terms[k]["f_post"] for k in labels])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(labels, lna, label="LNA with bank loss and folding")
    axes.bar(labels, post, bottom=lna, label="mixer and buffers")
    for k, label in enumerate(labels):
        axes.text(k, lna[k] + post[k], f"{terms[label]['nf_db']:.1f} dB", ha="center", va="bottom", fontsize=7)
    axes.axhline(10 ** 0.9, color="k", linestyle="--", linewidth=0.8, label="9 dB limit")
    axes.set_ylabel("noise factor")
    axes.set_title(run, fontsize=8)
    axes.tick_params(axis="x", labelsize=7)
    axes.legend(fontsize=7)
    save(figure, path)


def compression(path, levels, gains, p1db, model_p1db, run):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(levels, gains, "o-", label="transistors")
    axes.axvline(p1db, color="C0", linestyle="--", linewidth=0.8, label=f"P1dB {p1db:.1f} dBm, transistors")
    axes.axvline(model_p1db, color="C1", linestyle=":", linewidth=0.8, label=f"P1dB {model_p1db:.1f} dBm, model")
    axes.set_xlabel("available source power, tone at f_LO + 2 MHz (dBm)")
    axes.set_ylabel("gain (dB)")
    finish(figure, axes, path, run)


def p1db(levels, gains):
    """Input level at which the gain has fallen 1 dB below its value at the lowest level."""
    order = np.argsort(levels)
    levels, gains = np.asarray(levels)[order], np.asarray(gains)[order]
    drop = gains[0] - gains
    above = np.nonzero(drop >= 1.0)[0]
    if len(levels) < 3 or not len(above):
        raise measure.MeasurementError("the levels do not reach 1 dB of compression")
    k = above[0]
    return float(np.interp(1.0, drop[k - 1:k + 1], levels[k - 1:k + 1]))


# RUN FOLDERS

def run_conditions(name):
    """Corner, conditions and mismatch sample of a run folder's name (tt_flo_868000000.0_sample_2)."""
    words = name.split("_")
    corner, conditions, sample = words[0], {}, None
    rest = words[1:]
    try:
        while rest:
            key = rest.pop(0)
            value = rest.pop(0)
            if key == "sample":
                sample = int(value)
            else:
                conditions[key] = float(value)
    except (IndexError, ValueError):
        raise measure.MeasurementError(f"cannot read the run folder name {name}") from None
    if not corner:
        raise measure.MeasurementError(f"the run folder name {name} has no corner")
    return corner, conditions, sample


def bench_runs(base, bench, log="post.log"):
    """(corner, conditions, sample, figures) of every run of a bench in a signoff out folder."""
    runs = []
    for path in sorted(Path(base).glob(f"spec/{bench}/*/{log}")):
        corner, conditions, sample = run_conditions(path.parent.name)
        runs.append((corner, conditions, sample, read_figures(path)))
    if not runs:
        raise measure.MeasurementError(f"{base}: no {bench} runs")
    return runs


def pick(runs, corner, sample=None, **conditions):
    """The figures of the one run at a corner and exactly these conditions."""
    found = [figures for run_corner, run_conditions_, run_sample, figures in runs
             if run_corner == corner and run_sample == sample and run_conditions_ == conditions]
    if len(found) != 1:
        raise measure.MeasurementError(f"{len(found)} runs at {corner} {conditions} sample {sample}, expected one")
    return found[0]


def value(figures, name):
    if name not in figures:
        raise measure.MeasurementError(f"the run printed no {name}")
    return figures[name]


def least(values):
    """(key, value) of the smallest value of a dict."""
    key = min(values, key=values.get)
    return key, values[key]


def largest(values):
    key = max(values, key=values.get)
    return key, values[key]


# TABLES
# Each table of the datasheet that comes from a run is written as a CSV file. Its
# last row, or its Run column, names the runs that made it.

CORNERS = ("tt", "ss", "ff")


def write_table(path, header, rows):
    width = len(header)
    if any(len(row) != width for row in rows):
        raise measure.MeasurementError(f"{path}: a row does not have {width} columns")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def by_corner(figures, name, unit, digits):
    """One figure at each corner, as '1.070 V (tt), 1.130 V (ss), 1.012 V (ff)'."""
    return ", ".join(f"{value(figures[c], name):.{digits}f} {unit} ({c})" for c in CORNERS)


def interface_rows(interface, model_params, rx, label, signoff_label):
    """Rows of the interface table from the interface bench at each corner, the model's block fit and rx."""
    missing = [c for c in CORNERS if c not in interface]
    if missing:
        raise measure.MeasurementError(f"no interface run at {', '.join(missing)}")
    run = f"interface bench, 868 MHz, {label}"
    headroom_corner, headroom = least({c: value(interface[c], "ibias_headroom_v") for c in CORNERS})
    falling_corner, falling = least({c: value(interface[c], "en_falling_v") for c in CORNERS})
    rising_corner, rising = largest({c: value(interface[c], "en_rising_v") for c in CORNERS})
    ramps = [value(interface[c], "en_ramp_mv_per_ns") for c in CORNERS]
    thresholds = ", ".join(f"{value(interface[c], 'en_falling_v'):.3f} and {value(interface[c], 'en_rising_v'):.3f} V "
                           f"({c})" for c in CORNERS)
    common = {c: value(pick(rx, c, flo=868e6), "common_mode_v") for c in CORNERS}
    clock = {f: value(pick(rx, "tt", flo=f), "clock_power_mw") * 1e3 for f in (433e6, 868e6)}
    return ["Pin", "Figure", "Value", "Run"], [
        ["bb_ip, bb_in, bb_qp, bb_qn", "output impedance, each to AC ground",
         f"{model_params['r_b'] / 1e3:.2f} kohm (R_B) || {model_params['c_b'] * 1e12:.1f} pF, "
         f"in series with {model_params['r_top']:.0f} ohm", f"model bench's block fit, tt, 868 MHz, {label}"],
        ["bb_ip, bb_in, bb_qp, bb_qn", "common mode", ", ".join(f"{common[c]:.2f} V ({c})" for c in CORNERS),
         f"rx, 868 MHz, {signoff_label}"],
        ["clk_p, clk_n", "clock power drawn from the two sources",
         f"{clock[433e6]:.1f} uW at 433 MHz, {clock[868e6]:.1f} uW at 868 MHz", f"rx, tt, {signoff_label}"],
        ["clk_p", "input capacitance (charge over swing)", by_corner(interface, "clk_p_cap_ff", "fF", 2), run],
        ["clk_n", "input capacitance (charge over swing)", by_corner(interface, "clk_n_cap_ff", "fF", 2), run],
        ["ibias", "pin voltage while the pin sinks 20 uA", by_corner(interface, "ibias_v", "V", 3), run],
        ["ibias", "headroom left to the reference source (vdd less the pin voltage)",
         f"{by_corner(interface, 'ibias_headroom_v', 'V', 3)}, least {headroom:.3f} V at {headroom_corner}", run],
        ["en", f"switching threshold with en falling and rising at {min(ramps):.3f} to {max(ramps):.3f} mV/ns",
         thresholds, run],
        ["en", "input levels at every corner",
         f"low below {falling:.3f} V ({falling_corner}), high above {rising:.3f} V ({rising_corner})", run],
        ["en", "input capacitance (charge over swing)", by_corner(interface, "en_cap_ff", "fF", 2), run],
        ["macro", "size and pin positions", "not measured", "comes with the assembled macro"],
    ]


POWER_BLOCKS = [
    ("lna (bank, M1, M2, loads, replicas)", "power_lna_mw"), ("four buffers", "power_buffers_mw"),
    ("LO path (lodiv, phgen, lodrv)", "power_lo_path_mw"), ("bias", "power_bias_mw"), ("total", "power_mw"),
]


def power_rows(sweeps, label):
    """Power of each block at each f_LO from the sweep bench, with the runs in the last row."""
    names = sorted(sweeps)
    rows = [[block] + [f"{value(sweeps[f], name):.2f}" for f in names] for block, name in POWER_BLOCKS]
    rows.append(["Run"] + [f"sweep bench, tt, {f / 1e6:g} MHz, {label}" for f in names])
    return ["Block"] + [f"{f / 1e6:g} MHz (mW)" for f in names], rows


def offset_rows(sweep, label, flo):
    """Gain, rejection below the +2 MHz tone and S11 at each sweep tone, in the sweep's own order."""
    gains = dict(offsets_of(sweep, "gain"))
    s11 = dict(offsets_of(sweep, "s11"))
    if 2.0 not in gains:
        raise measure.MeasurementError("the sweep has no tone at +2 MHz")
    order = sorted(gains, key=lambda offset: (abs(offset), offset < 0))
    rows = [[f"{offset:+g}", f"{gains[offset]:.2f}", f"{gains[2.0] - gains[offset]:.2f}", f"{s11[offset]:.2f}"]
            for offset in order]
    rows.append(["Run", f"sweep bench, tt, {flo / 1e6:g} MHz, {label}", "", ""])
    return ["Offset (MHz)", "Gain (dB)", "Below +2 MHz (dB)", "S11 (dB)"], rows


def compression_rows(p1db_dbm, rx_tt, models, label, signoff_label):
    """Transistor and model figures of gain, compression and out-of-band intermodulation."""
    model = models[868e6]
    rows = [
        [f"In-band gain, tone at f_LO + 2 MHz, {f / 1e6:g} MHz", f"{value(models[f], 'transistor_gain_db'):.2f} dB",
         f"{value(models[f], 'model_gain_db'):.2f} dB"] for f in sorted(models)
    ]
    rows += [
        ["In-band P1dB, tone at f_LO + 2 MHz, 868 MHz", f"{p1db_dbm:.1f} dBm", f"{value(model, 'model_p1db_dbm'):.1f} dBm"],
        ["Gain at f_LO + 20 MHz, 868 MHz", f"{value(rx_tt, 'gain_upper_db'):.2f} dB",
         f"{value(model, 'model_gain_p20_db'):.2f} dB"],
        ["Gain at f_LO - 20 MHz, 868 MHz", f"{value(rx_tt, 'gain_lower_db'):.2f} dB",
         f"{value(model, 'model_gain_m20_db'):.2f} dB"],
    ]
    rows += [[f"Out-of-band IIP3, tones at f_LO + 52 and + 102 MHz, {f / 1e6:g} MHz", "not simulated",
              f"{value(models[f], 'oob_iip3_dbm'):+.1f} dBm"] for f in sorted(models, reverse=True)]
    rows.append(["Run", f"model bench's chain run (gain), compression bench at nine levels (P1dB), {label}; "
                        f"rx at tt, 868 MHz (gains at 20 MHz), {signoff_label}",
                 f"model bench, tt, {' and '.join(f'{f / 1e6:g}' for f in sorted(models))} MHz, {label}"])
    return ["Figure", "Transistors", "Model"], rows


SUPPLY_FIGURES = [("Gain (dB)", "gain_db", 2), ("S11 (dB)", "s11_db", 2), ("Rejection (dB)", "rejection_db", 2),
                  ("Power (mW)", "power_mw", 2)]


def supply_rows(ideal, package, label, signoff_label):
    """The rx figures with an ideal supply beside those through the package, and the droop inside."""
    rows = [[text, f"{value(ideal, name):.{digits}f}", f"{value(package, name):.{digits}f}"]
            for text, name, digits in SUPPLY_FIGURES]
    rows += [["Mean droop inside the macro (mV)", "", f"{value(package, 'core_droop_mv'):.1f}"],
             ["Ripple inside the macro, peak to peak (mV)", "", f"{value(package, 'core_ripple_mv'):.1f}"],
             ["Run", f"rx, tt, 868 MHz, {signoff_label}", f"supply bench, tt, 868 MHz, {label}"]]
    return ["Figure", "Ideal supply", "0.5 ohm and 2 nH"], rows


def baseband_rows(rx, signoff_label):
    """Offsets with and without mismatch and the output common mode, from the rx runs."""
    samples = [figures for corner, conditions, sample, figures in rx
               if sample is not None and corner == "tt" and conditions == {"flo": 868e6}]
    if len(samples) < 2:
        raise measure.MeasurementError(f"{len(samples)} mismatch samples of rx at tt, 868 MHz, at least two needed")
    plain = sorted(((corner, conditions, figures) for corner, conditions, sample, figures in rx if sample is None),
                   key=lambda run: (CORNERS.index(run[0]) if run[0] in CORNERS else len(CORNERS), sorted(run[1].items())))

    def spread(name):
        values = [value(figures, name) for figures in samples]
        return f"from {min(values):+.1f} to {max(values):+.1f} mV (sigma {statistics.stdev(values):.1f} mV)"

    offsets = {(k, side): abs(value(figures, f"offset_{side}_mv")) for k, (_, _, figures) in enumerate(plain)
               for side in ("i", "q")}
    (k, side), worst = largest(offsets)
    corner, conditions, figures = plain[k]
    signed = value(figures, f"offset_{side}_mv")
    common = [(describe_run(corner, {n: v for n, v in conditions.items() if n != "flo"}),
               value(figures, "common_mode_v")) for corner, conditions, figures in plain if conditions.get("flo") == 868e6]
    if not common:
        raise measure.MeasurementError("no rx run at 868 MHz without mismatch")
    return ["Figure", "Value", "Run"], [
        [f"Differential DC offset, I and Q, {len(samples)} mismatch samples",
         f"I {spread('offset_i_mv')}, Q {spread('offset_q_mv')}", f"rx, tt, 868 MHz, {signoff_label}"],
        ["Differential DC offset without mismatch",
         f"within {worst:.1f} mV ({signed:+.1f} mV on {side.upper()} at {describe_run(corner, conditions)})",
         f"rx, every corner and f_LO, {signoff_label}"],
        ["Output common mode", ", ".join(f"{v:.2f} V ({where})" for where, v in common),
         f"rx, 868 MHz, {signoff_label}"],
    ]


def describe_run(corner, conditions):
    """A run's conditions in words: ss, 85 C, 868 MHz."""
    words = [corner]
    if "vdd" in conditions:
        words.append(f"{conditions['vdd']:g} V")
    if "temp" in conditions:
        words.append(f"{conditions['temp']:g} C")
    if "flo" in conditions:
        words.append(f"{conditions['flo'] / 1e6:g} MHz")
    others = set(conditions) - {"vdd", "temp", "flo"}
    if others:
        raise measure.MeasurementError(f"a run at {corner} sets {', '.join(sorted(others))}")
    return ", ".join(words)


MODEL_PARAMETERS = [
    ("C_in, c_x", lambda p: f"{p['c_in'] * 1e12:.1f} pF, {p['c_x'] * 1e12:.2f} pF"),
    ("r_lna (input resistance at X)", lambda p: f"{p['r_lna']:.1f} ohm"),
    ("R_bank, C_BB", lambda p: f"{p['r_bank']:.1f} ohm, {p['c_bb'] * 1e12:.1f} pF"),
    ("CG branch: g_m, r_out, c_out, g3", lambda p: f"{p['gm_cg'] * 1e3:.1f} mS, {p['r_cg']:.0f} ohm, "
                                                  f"{p['c_cg'] * 1e12:.2f} pF, {p['g3_cg']:.2f} A/V^3"),
    ("CS branch: g_m, r_out, c_out, g3", lambda p: f"{p['gm_cs'] * 1e3:.1f} mS, {p['r_cs']:.1f} ohm, "
                                                  f"{p['c_cs'] * 1e12:.2f} pF, {p['g3_cs']:.2f} A/V^3"),
    ("Mixer: C_couple, c_sw, R_mixer, C_mx", lambda p: f"{p['c_couple'] * 1e12:.1f} pF, {p['c_sw'] * 1e12:.2f} pF, "
                                                      f"{p['r_mixer']:.1f} ohm, {p['c_mx'] * 1e12:.1f} pF"),
    ("Buffer: r_in, k, bias current", lambda p: f"{p['r_buffer']:.0f} ohm, {p['k_buffer']:.3f}, "
                                               f"{p['i_buffer'] * 1e6:.0f} uA"),
    ("R_B, C_B, R_top", lambda p: f"{p['r_b']:.0f} ohm, {p['c_b'] * 1e12:.1f} pF, {p['r_top']:.0f} ohm"),
]


def model_rows(params, label):
    try:
        rows = [[name, text(params)] for name, text in MODEL_PARAMETERS]
    except KeyError as error:
        raise measure.MeasurementError(f"the model's parameters lack {error}") from None
    rows.append(["Run", f"model bench's block simulations, tt, {params['flo'] / 1e6:g} MHz, {label}"])
    return ["Parameter", "Value"], rows

# DATASHEET FIGURES

def one(pattern, base):
    found = sorted(Path(base).glob(pattern))
    if len(found) != 1:
        raise measure.MeasurementError(f"{base}/{pattern}: {len(found)} runs found, expected one")
    return found[0]


def interface_runs(base):
    """The interface bench's figures at each corner, from runs at 868 MHz without mismatch."""
    found = {}
    for corner, conditions, sample, figures in bench_runs(base, "interface"):
        if sample is not None or conditions != {"flo": 868e6} or corner in found:
            raise measure.MeasurementError(f"{base}: an interface run at {corner} {conditions} sample {sample}")
        found[corner] = figures
    return found


def write_tables(runs, signoff_dir, out, label, signoff_label, sweeps, params, models, transistor_p1db):
    """The datasheet's run tables in OUT/tables/, from what main has read and the rx, supply and interface runs."""
    rx = bench_runs(signoff_dir, "rx")
    rx_tt = pick(rx, "tt", flo=868e6)
    supply = read_figures(one("spec/supply/tt_*/command.log", runs / "supply_868e6"))
    interface = interface_runs(runs / "interface_868e6")
    tables = out / "tables"
    tables.mkdir(exist_ok=True)
    write_table(tables / "interface.csv", *interface_rows(interface, params[868e6], rx, label, signoff_label))
    write_table(tables / "power-by-block.csv", *power_rows(sweeps, label))
    write_table(tables / "baseband-dc.csv", *baseband_rows(rx, signoff_label))
    write_table(tables / "gain-offset.csv", *offset_rows(sweeps[868e6], label, 868e6))
    write_table(tables / "compression.csv", *compression_rows(transistor_p1db, rx_tt, models, label, signoff_label))
    write_table(tables / "supply.csv", *supply_rows(rx_tt, supply, label, signoff_label))
    write_table(tables / "model-parameters.csv", *model_rows(params[868e6], label))


def main(argv):
    """Every datasheet plot and table, from the make datasheet runs in RUNS and a signoff run in SIGNOFF."""
    if len(argv) != 6:
        raise measure.MeasurementError("usage: python3 -m texwur.plots RUNS SIGNOFF OUT LABEL SIGNOFF_LABEL")
    runs, signoff_dir, out, label, signoff_label = Path(argv[1]), Path(argv[2]), Path(argv[3]), argv[4], argv[5]
    from texwur import model

    transistors, model_curves, s11, sweeps, models, params = {}, {}, {}, {}, {}, {}
    for flo in (433e6, 868e6):
        name = f"{flo / 1e6:g} MHz"
        sweeps[flo] = read_figures(one("spec/sweep/tt_*/command.log", runs / f"sweep_{flo / 1e6:g}e6"))
        transistors[name] = offsets_of(sweeps[flo], "gain")
        s11[name] = (flo, offsets_of(sweeps[flo], "s11"))
        model_runs = runs / f"model_{flo / 1e6:g}e6"
        params[flo] = model.load_parameters(one("spec/model/tt_*/model_params.json", model_runs))
        models[flo] = read_figures(one("spec/model/tt_*/command.log", model_runs))
        offsets = [offset * 1e6 for offset, _ in transistors[name]]
        dense = sorted(set(offsets) | set(np.arange(-100e6, 101e6, 5e6)) - {0.0})
        gains = model.gain_sweep(params[flo], dense, runs / f"model_sweep_{flo / 1e6:g}e6")
        model_curves[name] = [(offset / 1e6, gain) for offset, gain in zip(dense, gains)]
    gain_against_offset(out / "gain-offset.png", transistors, model_curves, f"{label}: tt, extracted lna")
    s11_against_frequency(out / "s11-frequency.png", s11, f"{label}: tt, extracted lna")

    wake_folder = one("spec/wake/tt_*", runs / "wake_868e6")
    wake_ns = read_figures(wake_folder / "post.log")["wake_ns"]
    wake_transient(out / "wake.png", wake_folder / "wake.txt", WAKE_ENABLE, wake_ns, f"{label}: tt, 868 MHz")

    levels, gains = [], []
    for log in sorted((runs / "compression_868e6").glob("spec/compression/tt_*/post.log")):
        figures = read_figures(log)
        levels.append(figures["level_dbm"])
        gains.append(figures["gain_db"])
    model_p1db = value(models[868e6], "model_p1db_dbm")
    transistor_p1db = p1db(levels, gains)
    compression(out / "compression.png", levels, gains, transistor_p1db, model_p1db, f"{label}: tt, 868 MHz")

    # the nf bench has no mismatch row, so runs of mismatch samples are not its terms
    terms = {}
    for log in sorted(signoff_dir.glob("spec/nf/*/command.log")):
        corner, conditions, sample = run_conditions(log.parent.name)
        if sample is None:
            terms[f"{corner} {conditions['flo'] / 1e6:g}"] = read_figures(log)
    if len(terms) < 6:
        raise measure.MeasurementError(f"{signoff_dir}: {len(terms)} nf runs, expected six")
    noise_terms(out / "noise-terms.png", terms, f"{signoff_label}: estimate, extracted lna")

    write_tables(runs, signoff_dir, out, label, signoff_label, sweeps, params, models, transistor_p1db)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except measure.MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
