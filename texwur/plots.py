import re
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
    axes.set_ylabel("mV")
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


# DATASHEET FIGURES

def one(pattern, base):
    found = sorted(Path(base).glob(pattern))
    if len(found) != 1:
        raise measure.MeasurementError(f"{base}/{pattern}: {len(found)} runs found, expected one")
    return found[0]


def main(argv):
    """Every datasheet plot, from the make datasheet runs in RUNS and a signoff run in SIGNOFF."""
    if len(argv) != 6:
        raise measure.MeasurementError("usage: python3 -m texwur.plots RUNS SIGNOFF OUT LABEL SIGNOFF_LABEL")
    runs, signoff_dir, out, label, signoff_label = Path(argv[1]), Path(argv[2]), Path(argv[3]), argv[4], argv[5]
    from texwur import model

    transistors, model_curves, s11 = {}, {}, {}
    for flo in (433e6, 868e6):
        name = f"{flo / 1e6:g} MHz"
        sweep = read_figures(one("spec/sweep/tt_*/command.log", runs / f"sweep_{flo / 1e6:g}e6"))
        transistors[name] = offsets_of(sweep, "gain")
        s11[name] = (flo, offsets_of(sweep, "s11"))
        params = model.load_parameters(one("spec/model/tt_*/model_params.json", runs / f"model_{flo / 1e6:g}e6"))
        offsets = [offset * 1e6 for offset, _ in transistors[name]]
        dense = sorted(set(offsets) | set(np.arange(-100e6, 101e6, 5e6)) - {0.0})
        gains = model.gain_sweep(params, dense, runs / f"model_sweep_{flo / 1e6:g}e6")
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
    model_p1db = read_figures(one("spec/model/tt_*/command.log", runs / "model_868e6"))["model_p1db_dbm"]
    compression(out / "compression.png", levels, gains, p1db(levels, gains), model_p1db, f"{label}: tt, 868 MHz")

    terms = {}
    for log in sorted(signoff_dir.glob("spec/nf/*/command.log")):
        corner, _, flo = log.parent.name.partition("_flo_")
        terms[f"{corner} {float(flo) / 1e6:g}"] = read_figures(log)
    if len(terms) < 6:
        raise measure.MeasurementError(f"{signoff_dir}: {len(terms)} nf runs, expected six")
    noise_terms(out / "noise-terms.png", terms, f"{signoff_label}: estimate, extracted lna")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except measure.MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
