import math
import random
import re

import numpy as np
import pytest

from texwur import measure, nf
from texwur.measure import MeasurementError

T0_DENSITY = 4 * 1.380649e-23 * 290.0 * 50


def density_at(celsius):
    return 4 * 1.380649e-23 * (celsius + 273.15) * 50


# IDEAL QUADRATURE CHAIN

def ideal_chain(added, post, gain, duration, seed=1, amplitude=0.0, f_lo=200e6, f_if=2e6, rate=1.6e9):
    """Open-circuit source voltage and I, Q of an ideal quadrature receiver.

    The source carries white noise at T0 and a tone at f_lo + f_if. The
    receiver adds white noise of density added (referred to the source's
    open-circuit voltage), multiplies by exp(-j w_lo t), keeps what lies
    below 20 MHz, scales so that I has gain times the tone's amplitude, and
    adds independent white noise of one-sided density post to I and to Q.
    """
    rng = np.random.default_rng(seed)
    count = int(round(duration * rate))
    time = np.arange(count) / rate
    source = amplitude * np.cos(2 * math.pi * (f_lo + f_if) * time)
    source = source + rng.normal(0, math.sqrt(T0_DENSITY * rate / 2), count)
    received = source + rng.normal(0, math.sqrt(added * rate / 2), count)
    spectrum = np.fft.fft(2 * gain * received * np.exp(-2j * math.pi * f_lo * time))
    spectrum[np.abs(np.fft.fftfreq(count, 1 / rate)) > 20e6] = 0
    baseband = np.fft.ifft(spectrum)
    i = baseband.real + rng.normal(0, math.sqrt(post * rate / 2), count)
    q = baseband.imag + rng.normal(0, math.sqrt(post * rate / 2), count)
    return time, source, i, q


def snr(signal, rate, tone, low, high):
    """Tone bin power over the mean bin power from low to high, the tone's bins left out."""
    bins = np.fft.fft(signal) / len(signal)
    freqs = np.fft.fftfreq(len(signal), 1 / rate)
    step = rate / len(signal)
    noise = (freqs >= low) & (freqs <= high) & (np.abs(freqs - tone) > 3 * step)
    return abs(bins[np.argmin(np.abs(freqs - tone))]) ** 2 / np.mean(np.abs(bins[noise]) ** 2)


def test_ideal_chain_degrades_snr_by_the_estimate():
    # LNA factor 3, post term 2: a factor of 2 in the post term or T/T0 at 85 C moves F by 8 % or more
    gain, rate, f_lo, f_if = 10.0, 1.6e9, 200e6, 2e6
    added, post = 2 * T0_DENSITY, 4 * gain ** 2 * T0_DENSITY

    # the record is periodic, so its first sample closes the window
    time, source, i, q = (np.append(x, x[0]) for x in ideal_chain(0.0, 0.0, gain, 1e-6, amplitude=1e-3))
    time[-1] = 1e-6
    port_voltage, port_current = source / 2, source / 100
    measured_gain = (measure.tone_amplitude(time, i, f_if, 0.0, 1e-6)
                     / measure.source_amplitude(time, port_voltage, port_current, f_lo + f_if, 0.0, 1e-6))
    assert measured_gain == pytest.approx(gain, rel=1e-3)

    time, source, i, q = ideal_chain(added, post, gain, 1e-3, amplitude=1e-3)
    snr_in = snr(source, rate, f_lo + f_if, f_lo + 0.2e6, f_lo + 10e6)
    snr_out = snr(i + 1j * q, rate, f_if, 0.2e6, 10e6)

    # .noise at 85 C reports the source's own noise at 85 C beside the added noise
    f_lna = measure.lna_noise_factor(density_at(85.0) + added, 85.0)
    estimate = measure.noise_figure(f_lna, 1.0, post, measured_gain, folding=1.0)
    assert f_lna == pytest.approx(3.0)
    assert estimate["nf_db"] == pytest.approx(10 * math.log10(5.0), abs=0.01)
    assert snr_in / snr_out == pytest.approx(10 ** (estimate["nf_db"] / 10), rel=0.03)


def test_ideal_chain_without_added_noise_reads_one():
    rate = 1.6e9
    time, source, i, q = ideal_chain(0.0, 0.0, 3.0, 1e-3, seed=2, amplitude=1e-3)
    ratio = snr(source, rate, 202e6, 200.2e6, 210e6) / snr(i + 1j * q, rate, 2e6, 0.2e6, 10e6)
    assert ratio == pytest.approx(1.0, rel=0.03)


# KNOWN ANSWERS

def test_known_answer_at_a_hot_corner():
    # added noise twice the source's at T0, post noise 1.5 times the source's through the gain
    f_lna = measure.lna_noise_factor(density_at(85.0) + 2 * T0_DENSITY, 85.0)
    result = measure.noise_figure(f_lna, 0.5, 1.5 * 2 * 20.0 ** 2 * T0_DENSITY, 20.0)
    assert f_lna == pytest.approx(3.0, rel=1e-9)
    assert result["f_lna_part"] == pytest.approx(3.0 / 0.25 * math.pi ** 2 / 8)
    assert result["f_post"] == pytest.approx(1.5)
    assert result["nf_db"] == pytest.approx(10 * math.log10(3.0 * 4 * math.pi ** 2 / 8 + 1.5))
    assert result["bank_loss_db"] == pytest.approx(-6.0206, abs=1e-4)


def test_source_density_is_at_t0():
    assert measure.source_density() == pytest.approx(8.00776e-19, rel=1e-5, abs=0)
    assert measure.lna_noise_factor(density_at(-40.0), -40.0) == pytest.approx(1.0)


def test_folding_multiplies_the_lna_part_only():
    plain = measure.noise_figure(2.0, 1.0, 2 * T0_DENSITY, 1.0, folding=1.0)
    folded = measure.noise_figure(2.0, 1.0, 2 * T0_DENSITY, 1.0, folding=1.5)
    assert plain["f_lna_part"] == pytest.approx(2.0)
    assert folded["f_lna_part"] == pytest.approx(3.0)
    assert folded["f_post"] == plain["f_post"] == pytest.approx(1.0)


def test_buffer_noise_is_referred_through_the_switching_gain():
    # the held-on path has pi/sqrt(2) times the switching gain; referring
    # through it would read a buffer-dominated figure 6.9 dB low
    switching_gain = 20.0
    density = 2000 * T0_DENSITY * switching_gain ** 2
    right = measure.noise_figure(1.0, 1.0, density, switching_gain)
    held_on = measure.noise_figure(1.0, 1.0, density, switching_gain * math.pi / math.sqrt(2))
    assert right["nf_db"] == pytest.approx(10 * math.log10(1000 + math.pi ** 2 / 8), abs=0.01)
    assert right["nf_db"] - held_on["nf_db"] == pytest.approx(6.9, abs=0.1)


@pytest.mark.parametrize("args", [(None, 1, 1, 1), (1.5, float("nan"), 1, 1), (1.5, 1, -1, 1),
                                  (0.5, 1, 1, 1), (1.5, 1, 1, 0), (1.5, 0, 1, 1), (1.5, 1, 1, 1, 0.5),
                                  (1.5, 1, 1, 1, None)])
def test_noise_figure_rejects_missing_terms(args):
    with pytest.raises(MeasurementError):
        measure.noise_figure(*args)


@pytest.mark.parametrize("args", [(None, 27.0), (float("nan"), 27.0), (1e-18, None),
                                  (0.9 * density_at(27.0), 27.0), (1e-18, -300.0)])
def test_lna_noise_factor_rejects_garbled_input(args):
    with pytest.raises(MeasurementError):
        measure.lna_noise_factor(*args)


# CONVERSION GAIN RECORDS

AMPLITUDE, F_IF = 2e-3, 2e6


def write_run(folder, stop_fraction=1.0, source_scale=1.0, values=None):
    flo, gain = 868e6, 11.5
    tone = flo + F_IF
    name = "nf_running"
    stop = nf.SETTLE + nf.WINDOW
    if values is None:
        values = f"flo = {flo:.12e}\nf_if = {F_IF:.12e}\namp = {AMPLITUDE:.12e}\n" \
                 f"tstop = {stop:.12e}\nwindow = {nf.WINDOW:.12e}\n"
    (folder / f"{name}_stimulus.txt").write_text(values)
    time = np.arange(0.0, stop * stop_fraction + 1e-15, 20e-12)
    source = source_scale * AMPLITUDE * np.cos(2 * math.pi * tone * time + 0.3)
    ip = gain * AMPLITUDE / 2 * np.cos(2 * math.pi * F_IF * time - 1.0)
    columns = [ip, -ip, source / 2, source / 100]
    np.savetxt(folder / f"{name}.txt", np.column_stack([c for v in columns for c in (time, v)]))
    return name, gain


def test_record_gain_reads_the_run(tmp_path):
    name, gain = write_run(tmp_path)
    measured, values = nf.record_gain(tmp_path, name)
    assert measured == pytest.approx(gain, rel=1e-3)
    assert values["f_if"] == F_IF


def test_cut_record_fails(tmp_path):
    name, _ = write_run(tmp_path, stop_fraction=0.95)
    with pytest.raises(MeasurementError):
        nf.record_gain(tmp_path, name)


def test_record_with_half_the_deck_amplitude_fails(tmp_path):
    name, _ = write_run(tmp_path, source_scale=0.5)
    with pytest.raises(MeasurementError):
        nf.record_gain(tmp_path, name)


@pytest.mark.parametrize("values", ["", "flo = 8.68e8\nf_if = 2e6\namp = 2e-3\ntstop = 1.3e-6\n",
                                    "flo = 8.68e8\nf_if = 2e6\namp = x\ntstop = 1.3e-6\nwindow = 1e-6\n"])
def test_run_without_its_values_fails(tmp_path, values):
    name, _ = write_run(tmp_path, values=values)
    with pytest.raises(MeasurementError):
        nf.record_gain(tmp_path, name)


def test_transient_deck_shares_the_stimulus():
    deck = nf.TRANSIENT.format(common=nf.COMMON.format(header="h", netlist="n", top="t", stimulus=nf.STIMULUS,
                                                       clock=nf.CLOCK, stop=1.3e-6, window=1e-6), name="r")
    assert f".include {nf.STIMULUS}" in deck and f".include {nf.CLOCK}" in deck
    assert "print flo f_if amp tstop window > r_stimulus.txt" in deck


# NOISE RUN LOGS

LOG = """\
frequency = 2.000000e+06
onoise_spectrum = {total:e}
onoise.m.xdut.xmix.xs0p.msky130_fd_pr__nfet_01v8_lvt = 3.000000e-09
onoise.m.xdut.xmix.xs0p.msky130_fd_pr__nfet_01v8_lvt.id = 3.000000e-09
onoise_r.xdut.xcbip.xrb.rbody = 4.000000e-09
onoise_r.xdut.xcbip.xrb.rbody_thermal = 4.000000e-09
onoise.m.xdut.xbias.xncbr.msky130_fd_pr__nfet_01v8_lvt = 1.000000e-09
onoise.m.xdut.xbias.xnref.msky130_fd_pr__nfet_g5v0d10v5 = 2.000000e-08
onoise.m.xdut.xlna.xm2r.msky130_fd_pr__nfet_01v8_lvt = 1.000000e-08
"""
TOTAL = math.sqrt(9 + 16 + 1 + 400 + 100) * 1e-9


def test_post_density_keeps_mixer_and_buffer_sources_only():
    assert nf.post_density(LOG.format(total=TOTAL)) == pytest.approx(26e-18, abs=0)
    assert nf.post_density(LOG.format(total=TOTAL), 2e6) == pytest.approx(26e-18, abs=0)


def test_post_density_fails_when_sources_do_not_add_up():
    with pytest.raises(MeasurementError):
        nf.post_density(LOG.format(total=1e-9))


def test_post_density_fails_without_contributions():
    with pytest.raises(MeasurementError):
        nf.post_density("onoise_spectrum = 1e-9\n")


def test_post_density_fails_without_the_total():
    with pytest.raises(MeasurementError):
        nf.post_density(re.sub(r"^onoise_spectrum.*\n", "", LOG.format(total=TOTAL), flags=re.M))


def test_post_density_fails_without_mixer_or_buffer_sources():
    log = "\n".join(line for line in LOG.format(total=math.sqrt(500) * 1e-9).splitlines()
                    if not re.search(r"xmix|xcb|xncbr", line))
    with pytest.raises(MeasurementError):
        nf.post_density(log)


@pytest.mark.parametrize("text", ["frequency = 8.7e+08\n", "", "frequency = nan\n"])
def test_noise_point_at_another_frequency_fails(text):
    with pytest.raises(MeasurementError):
        nf.post_density(text + LOG.format(total=TOTAL).split("\n", 1)[1], 2e6)


def test_garbled_value_fails():
    with pytest.raises(MeasurementError):
        nf.post_density(LOG.format(total=TOTAL).replace("4.000000e-09\n", "4.0000x0e-09\n", 1))


def test_sections_and_temperature():
    log = "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\nSECTION lna\na = 1\nSECTION post\nb = 2\n"
    parts = nf.sections(log, ["lna", "post"])
    assert parts["lna"].strip() == "a = 1" and parts["post"].strip() == "b = 2"
    assert nf.run_temperature(log) == 85.0
    with pytest.raises(MeasurementError):
        nf.sections(log.replace("SECTION post", "post"), ["lna", "post"])
    with pytest.raises(MeasurementError):
        nf.sections(log + "SECTION lna\n", ["lna", "post"])
    with pytest.raises(MeasurementError):
        nf.run_temperature("no analysis\n")


def test_bank_off_variant_ties_the_bank_gates_to_vss():
    top = nf.TOP.read_text()
    variant = nf.top_variant(top, bank_off=True, mixer_held=True)
    lna = next(line.split() for line in variant.splitlines() if line.split()[-1:] == ["lna"])
    mixer = next(line.split() for line in variant.splitlines() if line.split()[-1:] == ["mixer"])
    assert lna[4:8] == ["vss"] * 4
    assert mixer[3:7] == ["vdd", "vss", "vss", "vss"]
    assert nf.top_variant(top) == top


def test_variant_of_a_top_level_without_the_mixer_fails():
    top = "\n".join(line for line in nf.TOP.read_text().splitlines() if not line.endswith(" mixer"))
    with pytest.raises(MeasurementError):
        nf.top_variant(top, mixer_held=True)


# LNA NOISE BY DEVICE GROUP

SCHEMATIC = (nf.ROOT / "spice" / "lna.spice").read_text()
EXPECTED = {"xm1": "m1", "xm2": "m2", "xrx0": "rx", "xrx4": "rx", "xpl1": "loads", "xrl12": "loads",
            "xpl2": "loads", "xrl20": "loads", "xcf3": "gate_coupling", "xrf": "gate_coupling",
            "xm1r": "bias", "xrr4": "bias", "xcg": "bias", "xm2r0": "gate_coupling", "xsw2": "bank",
            "xcbb1a5": "bank", "xcina3": "lna_other"}


def renumbered(text, seed=3):
    """The lna as an extracted netlist shows it: devices renumbered and shuffled, nets kept."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    devices = [line for line in lines if line.lower().startswith("x")]
    order = list(range(len(devices)))
    random.Random(seed).shuffle(order)
    names = {}
    renamed = []
    for k, line in zip(order, devices):
        words = line.split()
        names[words[0].lower()] = f"x{k}"
        renamed.append(" ".join([f"x{k}"] + words[1:]))
    random.Random(seed).shuffle(renamed)
    return "\n".join([lines[0]] + renamed + [".ends"]) + "\n", names


def test_groups_follow_the_nets():
    groups = nf.lna_devices(SCHEMATIC)
    assert {name: groups[name][1] for name in EXPECTED} == EXPECTED


def test_groups_survive_renumbering():
    text, names = renumbered(SCHEMATIC)
    groups = nf.lna_devices("* other cells\n.subckt mixer a b\nx1 a b vss sky130_fd_pr__res_high_po\n.ends\n"
                            + text)
    assert {name: groups[names[name]][1] for name in EXPECTED} == EXPECTED


def noise_log(names, values, source, total=None):
    lines = [f"onoise.m.xdut.xlna.{names[n]}.msky130_fd_pr__nfet_01v8_lvt = {v:e}"
             for n, v in values.items() if n in ("xm1", "xm2")]
    lines += [f"onoise_r.xdut.xlna.{names[n]}.rbody = {v:e}" for n, v in values.items() if n not in ("xm1", "xm2")]
    lines += [f"onoise_rsrc = {source:e}", "onoise.m.xdut.xmix.xs0p.msky130_fd_pr__nfet_01v8_lvt = 1e-9"]
    every = sum(v ** 2 for v in values.values()) + source ** 2 + 1e-18
    lines.insert(0, f"onoise_spectrum = {total if total is not None else math.sqrt(every):e}")
    return "\n".join(lines) + "\n", every


def resistor_values(groups, names, value=1e-10):
    return {old: value for old, new in names.items() if groups[new][0] == "res"}


def test_shares_of_a_renumbered_lna():
    text, names = renumbered(SCHEMATIC)
    groups = nf.lna_devices(text)
    values = resistor_values(groups, names)
    values.update({"xm1": 2e-9, "xm2": 3e-9})
    log, every = noise_log(names, values, 4e-9)
    total, _, leaves = nf.noise_point(log)
    shares = nf.lna_shares(total, leaves, groups)
    assert shares["m1"] == pytest.approx(4e-18 / every)
    assert shares["m2"] == pytest.approx(9e-18 / every)
    assert shares["source"] == pytest.approx(16e-18 / every)
    units = sum(1 for name in names.values() if groups[name] == ("res", "rx"))
    assert units >= 2
    assert shares["rx"] == pytest.approx(units * 1e-20 / every)
    assert shares["mixer"] == pytest.approx(1e-18 / every)
    assert sum(shares.values()) == pytest.approx(1.0)


def test_silent_resistor_fails():
    text, names = renumbered(SCHEMATIC)
    groups = nf.lna_devices(text)
    values = resistor_values(groups, names)
    values.update({"xm1": 2e-9, "xm2": 3e-9, "xrx3": 0.0})
    log, _ = noise_log(names, values, 4e-9)
    total, _, leaves = nf.noise_point(log)
    with pytest.raises(MeasurementError):
        nf.lna_shares(total, leaves, groups)


def test_source_outside_the_netlist_fails():
    groups = nf.lna_devices(SCHEMATIC)
    with pytest.raises(MeasurementError):
        nf.lna_shares(1e-9, {"onoise.m.xdut.xlna.xm9.msky130_fd_pr__nfet_01v8_lvt": 1e-9}, groups)


@pytest.mark.parametrize("text", ["", ".subckt mixer a b\n.ends\n", ".subckt lna a b\n.ends\n",
                                  ".subckt lna a b\nx1 a b x vss sky130_fd_pr__nfet_01v8_lvt w=1\n"])
def test_netlist_without_an_lna_fails(text):
    with pytest.raises(MeasurementError):
        nf.lna_devices(text)


# BANK LOSS

@pytest.mark.parametrize("running, held_off, expected_db", [(0.5, 1.0, -6.0206), (2.0, 2.5, -1.9382)])
def test_bank_loss_is_running_over_held_off(running, held_off, expected_db):
    assert measure.db20(measure.bank_loss(running, held_off)) == pytest.approx(expected_db, abs=1e-4)


def test_bank_loss_refuses_a_gain_so_swapped_runs_fail():
    assert measure.bank_loss(0.8, 1.0) == pytest.approx(0.8)
    with pytest.raises(MeasurementError, match="gains"):
        measure.bank_loss(1.0, 0.8)


@pytest.mark.parametrize("args", [(0.0, 1.0), (1.0, 0.0), (-0.5, 1.0), (float("nan"), 1.0), (0.5, None)])
def test_bank_loss_rejects_missing_or_bad_gains(args):
    with pytest.raises(MeasurementError):
        measure.bank_loss(*args)


def test_noise_figure_refuses_a_bank_that_gains():
    with pytest.raises(MeasurementError):
        measure.noise_figure(2.0, 1.25, 2 * T0_DENSITY, 1.0)


def test_inverted_bank_loss_would_read_low():
    # the loss divides the LNA's part as its square, so the inverse reads 2 x 6.02 dB low on that part
    right = measure.noise_figure(2.0, 0.5, 0.0, 1.0, folding=1.0)
    assert right["f_lna_part"] == pytest.approx(8.0)
    assert right["nf_db"] == pytest.approx(9.0309, abs=1e-4)
