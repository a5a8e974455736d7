import math
from pathlib import Path

import numpy as np

from texwur import measure
from texwur.nf import run

ROOT = Path(__file__).resolve().parent.parent
STIMULUS = ROOT / "benches" / "stimulus.sp"
DETECTOR_LOAD = 1e-12  # each baseband output's load in every chain bench
DRIVE_CURRENT = 10e-6  # dc into a mixer switch for its on-resistance
TWO_TONE = (52e6, 102e6)  # offsets whose IM3 lands at f_LO + 2 MHz
TWO_TONE_AMPLITUDE = 60e-3  # per tone at the source, about 30 mV at X
BUFFER_SWEEP = 100e-6  # dc into a buffer's input, two thirds of its bias
BUFFER_POINTS = {"b20": 20e6, "b52": 52e6, "b102": 102e6}  # the blocker offsets, beside the IF
BUFFER_FIT = 0.05  # largest error of the input fit at any point, as a share of the admittance


def stimulus_parameters():
    """The .param lines of the chain's stimulus, so the blocks see the same reference current."""
    lines = [line for line in STIMULUS.read_text().splitlines() if line.lower().startswith(".param")]
    if not any("ibias_ref" in line for line in lines):
        raise measure.MeasurementError(f"{STIMULUS} sets no ibias_ref")
    return "\n".join(lines)


# FIXTURES

def bias(tag):
    return (f"xbias{tag} en ibias{tag} en_h{tag} en_l{tag} vdd_lo{tag} ib_cg{tag} ib_cs{tag} vb_cb{tag} vdd 0 bias\n"
            f"iref{tag} 0 ibias{tag} {{ibias_ref}}\n"
            f"rref{tag} ibias{tag} 0 1meg\n")


def lna_copy(tag, source=0, drive_p=0, drive_n=0, bank_on=False, tones=("", "")):
    """The lna with its own bias; a 50 ohm source at rf_in and a probe and driver at each output.

    Each output reaches a 1 uF capacitor through a zero-volt probe, and the
    capacitor's far end is an ac source, so the output is shorted or driven at
    RF and keeps its own dc.
    """
    phase0 = "vdd" if bank_on else "0"
    return (bias(tag)
            + f"vsrc{tag} src{tag} 0 dc 0 ac {source} {tones[0]}\n"
            f"vsrc2{tag} src2{tag} src{tag} 0 {tones[1]}\n"
            f"rsrc{tag} src2{tag} port{tag} 50\n"
            f"vport{tag} port{tag} rf{tag} 0\n"
            f"xlna{tag} rf{tag} lp{tag} ln{tag} {phase0} 0 0 0 ib_cg{tag} ib_cs{tag} en_l{tag} vdd 0 lna\n"
            f"vfp{tag} lp{tag} fp{tag} 0\n"
            f"cfp{tag} fp{tag} dp{tag} 1u\n"
            f"vdp{tag} dp{tag} 0 dc 0 ac {drive_p}\n"
            f"vfn{tag} ln{tag} fn{tag} 0\n"
            f"cfn{tag} fn{tag} dn{tag} 1u\n"
            f"vdn{tag} dn{tag} 0 dc 0 ac {drive_n}\n")


LNA_COPIES = {"a": dict(source=1), "b": dict(drive_p=1), "c": dict(drive_n=1), "d": dict(source=1, bank_on=True)}


def lna_vectors(tag):
    return {f"{tag}_rf": f"v(rf{tag})", f"{tag}_x": f"v(xlna{tag}.x)", f"{tag}_p": f"v(lp{tag})",
            f"{tag}_n": f"v(ln{tag})", f"{tag}_ix": f"i(vport{tag})", f"{tag}_ip": f"-i(vfp{tag})",
            f"{tag}_in": f"-i(vfn{tag})"}


def mixer_copy(tag, phase0=False, drive=0, inject_i=0, inject_out=0, dc=0.0):
    """The mixer with its four buffers and their detector loads, and its own bias."""
    mx0 = "vdd" if phase0 else "0"
    text = (bias(tag)
            + f"vlp{tag} lp{tag} 0 dc 1 ac {drive}\n"
            f"vln{tag} ln{tag} 0 dc 1\n"
            f"xmix{tag} lp{tag} ln{tag} {mx0} 0 0 0 ip{tag} in{tag} qp{tag} qn{tag} 0 mixer\n")
    for node in ("ip", "in", "qp", "qn"):
        text += (f"xcb{node}{tag} {node}{tag} bb{node}{tag} vb_cb{tag} en_l{tag} vdd 0 cbuf\n"
                 f"cdet{node}{tag} bb{node}{tag} 0 {DETECTOR_LOAD:g}\n")
    text += f"iinj{tag} 0 ip{tag} dc 0 ac {inject_i}\n"
    text += f"iout{tag} 0 bbip{tag} dc 0 ac {inject_out}\n"
    if dc:
        text += f"idc{tag} 0 xmix{tag}.sw_p dc {dc:g}\n"
    return text


MIXER_COPIES = {"m": dict(phase0=True, dc=DRIVE_CURRENT), "s": dict(drive=1), "i": dict(inject_i=1),
                "o": dict(inject_out=1)}
MIXER_VECTORS = {"s_p": "v(lps)", "s_sw": "v(xmixs.sw_p)", "s_i": "-i(vlps)", "i_ip": "v(ipi)",
                 "i_out": "v(bbipi)", "o_out": "v(bbipo)"}


def ac_control(vectors, frequencies):
    """Control lines: the dc points, then one ac point a frequency with each vector's real and imaginary parts."""
    step = BUFFER_SWEEP / 10
    lines = [".control", "set num_threads=1", "set numdgt=12", "op",
             "print v(xmixm.sw_p) v(ipm) > blocks_dc.txt",
             f"dc iinji {-BUFFER_SWEEP:g} {BUFFER_SWEEP + step / 2:g} {step:g}",
             "wrdata blocks_buffer.txt v(bbipi) v(vdd)"]
    for label, frequency in frequencies.items():
        lines.append(f"ac lin 1 {frequency:.9g} {frequency:.9g}")
        names = []
        for name, expression in vectors.items():
            lines.append(f"let {name}_re = real({expression})")
            lines.append(f"let {name}_im = imag({expression})")
            names += [f"{name}_re", f"{name}_im"]
        lines.append(f"print {' '.join(names)} > blocks_{label}.txt")
    lines += [".endc", ".end"]
    return "\n".join(line for line in lines if line)


def ac_deck(header, netlist, flo, f_if):
    body = "".join(lna_copy(tag, **kw) for tag, kw in LNA_COPIES.items())
    body += "".join(mixer_copy(tag, **kw) for tag, kw in MIXER_COPIES.items())
    vectors = {}
    for tag in LNA_COPIES:
        vectors.update(lna_vectors(tag))
    vectors.update(MIXER_VECTORS)
    return (f"texwur model parameters from block simulations\n.include {header}\n.include {netlist}\n"
            f"{stimulus_parameters()}\nvdd vdd 0 {{vdd}}\nven en 0 {{vdd}}\n{body}"
            + ac_control(vectors, {"rf": flo + f_if, "if": f_if, **BUFFER_POINTS}) + "\n")


def two_tone_window(flo, least=0.2e-6):
    """The shortest window of at least least seconds that holds whole cycles of the tones and their products."""
    f1, f2 = (round(flo + offset) for offset in TWO_TONE)
    period = 1 / math.gcd(f1, f2, 2 * f1 - f2, f2 - f1)
    return math.ceil(least / period - 1e-9) * period


def two_tone_deck(header, netlist, flo, settle, window):
    f1, f2 = (flo + offset for offset in TWO_TONE)
    tones = (f"sin(0 {TWO_TONE_AMPLITUDE:g} {f1:.9g})", f"sin(0 {TWO_TONE_AMPLITUDE:g} {f2:.9g})")
    body = lna_copy("t", tones=tones)
    return (f"texwur lna two-tone intermodulation at an out-of-band offset\n.include {header}\n.include {netlist}\n"
            f"{stimulus_parameters()}\nvdd vdd 0 {{vdd}}\nven en 0 {{vdd}}\n{body}"
            ".save v(xlnat.x) i(vfpt) i(vfnt)\n"
            ".control\nset num_threads=1\nset numdgt=12\n"
            f"tran 20p {settle + window:.9g}\n"
            "wrdata blocks_two_tone.txt v(xlnat.x) i(vfpt) i(vfnt)\n.endc\n.end\n")


# PARAMETERS

def read_complex(path, names):
    values = measure.read_printed(path, [f"{n}_{part}" for n in names for part in ("re", "im")])
    return {n: complex(values[f"{n}_re"], values[f"{n}_im"]) for n in names}


def lna_admittance(points):
    """The lna's 3 x 3 admittance at (X, lna_p, lna_n) from the source, p and n excitations.

    Currents are those flowing into the lna at each port. The current into X
    is the port current, which C_in carries whole.
    """
    voltages = np.array([[points[f"{t}_{node}"] for t in "abc"] for node in ("x", "p", "n")])
    currents = np.array([[points[f"{t}_{port}"] for t in "abc"] for port in ("ix", "ip", "in")])
    if abs(np.linalg.det(voltages)) < 1e-12 * np.max(np.abs(voltages)) ** 3:
        raise measure.MeasurementError("the three lna excitations are not independent")
    return currents @ np.linalg.inv(voltages)


def signed_real(value):
    """A real coefficient with the magnitude of a complex one and the sign of its real part."""
    if value.real == 0:
        raise measure.MeasurementError("a coefficient has no real part to give its sign")
    return math.copysign(abs(value), value.real)


def bank(points_rf, points_if, omega_rf, omega_if):
    """R_SW and C_BB of one bank switch from X's admittance with phase 0 held on and with the bank off."""
    z_rf = 1 / (points_rf["d_ix"] / points_rf["d_x"] - points_rf["a_ix"] / points_rf["a_x"])
    z_if = 1 / (points_if["d_ix"] / points_if["d_x"] - points_if["a_ix"] / points_if["a_x"])
    r_bank, reactance = z_rf.real, z_if.imag
    if r_bank <= 0 or reactance >= 0:
        raise measure.MeasurementError(f"bank switch reads {z_rf:.4g} ohm at RF and {z_if:.4g} ohm at the IF")
    return {"r_bank": r_bank, "c_bb": -1 / (omega_if * reactance)}


def lna_parameters(points, omega):
    y = lna_admittance(points)
    c_in = (points["a_ix"] / (points["a_rf"] - points["a_x"])).imag / omega
    found = {
        "c_in": c_in,
        "r_lna": 1 / y[0, 0].real,
        "c_x": y[0, 0].imag / omega,
        # an output's current into its load is the negative of the current into the lna
        "gm_cg": signed_real(-y[1, 0]),
        "r_cg": 1 / y[1, 1].real,
        "c_cg": y[1, 1].imag / omega,
        "gm_cs": signed_real(-y[2, 0]),
        "r_cs": 1 / y[2, 2].real,
        "c_cs": y[2, 2].imag / omega,
    }
    for name in ("c_in", "r_lna", "r_cg", "r_cs"):
        if not found[name] > 0:
            raise measure.MeasurementError(f"{name} reads {found[name]:.4g}")
    return found, y


def intermodulation(time, v_x, i_out, flo, gm, start, stop):
    """g2 and g3 of one branch from a two-tone record at X and the branch's output current.

    For v = Re(X1 e^jw1t) + Re(X2 e^jw2t) through i = gm v + g2 v^2 + g3 v^3,
    with half-amplitude bins a and b, the bin at f2 - f1 is 2 g2 b a* and the
    bin at 2 f1 - f2 is 3 g3 a^2 b*. What X already holds at those
    frequencies passes through gm and is taken off first. gm is the complex
    transadmittance at f_LO + 2 MHz, where the IM3 product falls, and the
    coefficients come back real, with the sign that they have against gm.
    """
    f1, f2 = (flo + offset for offset in TWO_TONE)
    a = measure.complex_bin(time, v_x, f1, start, stop)
    b = measure.complex_bin(time, v_x, f2, start, stop)
    if min(abs(a), abs(b)) < 0.5 * max(abs(a), abs(b)):
        raise measure.MeasurementError("the two tones at X differ by more than 6 dB")
    f3, f_2 = 2 * f1 - f2, f2 - f1
    third = measure.complex_bin(time, i_out, f3, start, stop) - gm * measure.complex_bin(time, v_x, f3, start, stop)
    second = measure.complex_bin(time, i_out, f_2, start, stop) - gm * measure.complex_bin(time, v_x, f_2, start, stop)
    g3 = third / (3 * a * a * b.conjugate())
    g2 = second / (2 * b * a.conjugate())
    sign = math.copysign(1.0, gm.real)
    return (math.copysign(abs(g2), (g2 / gm).real * sign), math.copysign(abs(g3), (g3 / gm).real * sign),
            2 * abs(a))


def branch_admittance(omega, tau):
    """The shape of the buffer's rise in input conductance, j w tau / (1 + j w tau)."""
    return 1j * omega * tau / (1 + 1j * omega * tau)


def _fit_input(omegas, admittances, tau):
    columns = np.array([np.ones_like(omegas), branch_admittance(omegas, tau), 1j * omegas]).T
    stacked = np.vstack([columns.real, columns.imag])
    target = np.concatenate([admittances.real, admittances.imag])
    terms = np.linalg.lstsq(stacked, target, rcond=None)[0]
    fitted = columns @ terms
    return terms, float(np.max(np.abs(fitted - admittances) / np.abs(admittances)))


def buffer_input(omegas, admittances):
    """G0, G1, tau and C of Y = G0 + G1 j w tau / (1 + j w tau) + j w C fitted to a buffer node's admittance.

    A common-gate input's conductance rises from G0 to G0 + G1 above its load's
    pole, because the load's voltage no longer opposes the device's current
    there. C is the node's own capacitance with C_mx. tau is searched on a
    grid and refined, and the other terms are a linear fit for each tau.
    """
    omegas, admittances = np.asarray(omegas, float), np.asarray(admittances, complex)
    if omegas.size < 3 or np.any(np.diff(omegas) <= 0) or not np.all(np.isfinite(admittances)):
        raise measure.MeasurementError("the buffer's input needs at least three rising frequencies")
    grid = np.geomspace(1e-10, 1e-6, 401)
    errors = [_fit_input(omegas, admittances, tau)[1] for tau in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    for _ in range(60):
        a, b = low + (high - low) * 0.382, low + (high - low) * 0.618
        if _fit_input(omegas, admittances, a)[1] < _fit_input(omegas, admittances, b)[1]:
            high = b
        else:
            low = a
    tau = (low + high) / 2
    (g0, g1, c_node), error = _fit_input(omegas, admittances, tau)
    if error > BUFFER_FIT:
        raise measure.MeasurementError(f"the buffer's input fits its admittance only within {100 * error:.1f} %")
    if not (g0 > 0 and g1 > 0 and c_node > 0):
        raise measure.MeasurementError(f"the buffer's input fit gives G0 {g0:.4g}, G1 {g1:.4g}, C {c_node:.4g}")
    return g0, g1, tau, c_node


def output_impedance(omega, r_b, c_b, r_top, c_load):
    """A buffer's output: R_B || C_B in series with the load switch's R_top, beside C_load."""
    return 1 / (1j * omega * c_load + 1 / (r_top + r_b / (1 + 1j * omega * r_b * c_b)))


def _fit_output(omegas, impedances, c_load, r_top):
    """R_B and C_B that meet the first point exactly for this R_top, and the largest error elsewhere."""
    branch = 1 / (1 / impedances[0] - 1j * omegas[0] * c_load) - r_top
    r_b, c_b = 1 / (1 / branch).real, (1 / branch).imag / omegas[0]
    fitted = output_impedance(omegas, r_b, c_b, r_top, c_load)
    return r_b, c_b, float(np.max(np.abs(fitted - impedances) / np.abs(impedances)))


def buffer_output(omegas, impedances, c_load):
    """R_B, C_B and R_top of a buffer's output impedance, the IF's point first.

    C_B returns to vdd through the load switch, so above the pole the output
    falls to R_top rather than to zero. R_top is searched and refined; R_B
    and C_B then follow from the IF's point.
    """
    omegas, impedances = np.asarray(omegas, float), np.asarray(impedances, complex)
    if omegas.size < 3 or np.any(np.diff(omegas) <= 0) or not np.all(np.isfinite(impedances)):
        raise measure.MeasurementError("the buffer's output needs at least three rising frequencies")
    grid = np.linspace(0.0, abs(impedances[-1]), 1001)
    errors = [_fit_output(omegas, impedances, c_load, r_top)[2] for r_top in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    for _ in range(60):
        a, b = low + (high - low) * 0.382, low + (high - low) * 0.618
        if _fit_output(omegas, impedances, c_load, a)[2] < _fit_output(omegas, impedances, c_load, b)[2]:
            high = b
        else:
            low = a
    r_top = (low + high) / 2
    r_b, c_b, error = _fit_output(omegas, impedances, c_load, r_top)
    if error > BUFFER_FIT:
        raise measure.MeasurementError(f"the buffer's output fits its impedance only within {100 * error:.1f} %")
    if not (r_b > 0 and c_b > 0 and r_top > 0):
        raise measure.MeasurementError(f"the buffer's output fit gives R_B {r_b:.4g}, C_B {c_b:.4g}, R_top {r_top:.4g}")
    return r_b, c_b, r_top


def mixer_parameters(dc, points_rf, points_if, omega_rf, omega_if, points_buffer):
    """Mixer and buffer parameters. points_buffer maps each angular frequency of the buffer's
    input fit to its points, the IF's among them."""
    r_mixer = (dc["v(xmixm.sw_p)"] - dc["v(ipm)"]) / DRIVE_CURRENT
    c_couple = (points_rf["s_i"] / (points_rf["s_p"] - points_rf["s_sw"])).imag / omega_rf
    c_sw = (points_rf["s_i"] / points_rf["s_sw"]).imag / omega_rf
    omegas = sorted(points_buffer)
    g0, g1, tau, c_node = buffer_input(omegas, [1 / points_buffer[omega]["i_ip"] for omega in omegas])
    r_b, c_b, r_top = buffer_output(omegas, [points_buffer[omega]["o_out"] for omega in omegas], DETECTOR_LOAD)
    # the output current over the current into the buffer, the node's capacitance left out
    into_buffer = points_if["i_ip"] * (g0 + g1 * branch_admittance(omega_if, tau))
    k_buffer = abs(points_if["i_out"] / points_if["o_out"] / into_buffer)
    found = {
        "r_mixer": r_mixer, "c_couple": c_couple, "c_sw": c_sw,
        "r_buffer": 1 / g0, "r_branch": 1 / g1, "c_branch": tau * g1, "c_mx": c_node, "k_buffer": k_buffer,
        "r_b": r_b, "c_b": c_b, "r_top": r_top, "c_load": DETECTOR_LOAD,
    }
    for name, value in found.items():
        if not value > 0:
            raise measure.MeasurementError(f"{name} reads {value:.4g}")
    return found


def buffer_polynomial(injected, load_current, k_buffer):
    """Second- and third-order terms of a buffer's output current against the current into its input, and its bias.

    Current into the input takes its share out of the device, and so out of
    its load, which raises the output. The fit is a cubic over the dc sweep, in
    the output current's change, with the linear term left to the ac
    measurement. The bias current in R_B is where the output clips.
    """
    if len(injected) < 7 or injected.min() >= 0 or injected.max() <= 0:
        raise measure.MeasurementError("the buffer sweep does not span both signs of input current")
    bias = float(np.interp(0.0, injected, load_current))
    change = -(load_current - bias)
    k3, k2, k1, _ = np.polyfit(injected, change, 3)
    if abs(k1 / k_buffer - 1) > 0.05:
        raise measure.MeasurementError(f"the buffer's dc gain {k1:.4g} is not its ac gain {k_buffer:.4g}")
    if bias <= np.abs(change).max():
        raise measure.MeasurementError(f"the buffer's bias {bias:.4g} A is below its swing in the sweep")
    return k2, k3, bias


def parameters(folder, header, netlist, flo, f_if):
    """Every model parameter at the run's corner, from an ac deck and a two-tone transient of the blocks."""
    run(folder, "blocks_ac", ac_deck(header, netlist, flo, f_if))
    names = [n for tag in LNA_COPIES for n in lna_vectors(tag)] + list(MIXER_VECTORS)
    rf = read_complex(folder / "blocks_rf.txt", names)
    low = read_complex(folder / "blocks_if.txt", names)
    buffer_points = {2 * math.pi * f_if: low}
    for label, frequency in BUFFER_POINTS.items():
        buffer_points[2 * math.pi * frequency] = read_complex(folder / f"blocks_{label}.txt", names)
    dc = measure.read_printed(folder / "blocks_dc.txt", ["v(xmixm.sw_p)", "v(ipm)"])
    omega_rf, omega_if = 2 * math.pi * (flo + f_if), 2 * math.pi * f_if

    found = {"flo": flo, "r_source": measure.SOURCE_OHMS}
    lna, y = lna_parameters(rf, omega_rf)
    found.update(lna)
    found.update(bank(rf, low, omega_rf, omega_if))
    found.update(mixer_parameters(dc, rf, low, omega_rf, omega_if, buffer_points))
    # R_B and the load switch's R_top in series, from vdd to the output
    injected, (out, supply) = measure.read_wrdata(folder / "blocks_buffer.txt", 2)
    found["k2_buffer"], found["k3_buffer"], found["i_buffer"] = buffer_polynomial(
        injected, (supply - out) / (found["r_b"] + found["r_top"]), found["k_buffer"])

    # The lna alone starts from its operating point, so its coupling networks
    # settle within 0.1 us.
    settle, window = 0.1e-6, two_tone_window(flo)
    run(folder, "blocks_two_tone", two_tone_deck(header, netlist, flo, settle, window))
    time, (v_x, i_p, i_n) = measure.read_wrdata(folder / "blocks_two_tone.txt", 3)
    if time[-1] < (settle + window) * (1 - 1e-4):
        raise measure.MeasurementError("the two-tone record ends early")
    start, stop = time[-1] - window, time[-1]
    # the probes' current flows out of the lna into its load
    found["g2_cg"], found["g3_cg"], level = intermodulation(time, v_x, i_p, flo, -y[1, 0], start, stop)
    found["g2_cs"], found["g3_cs"], _ = intermodulation(time, v_x, i_n, flo, -y[2, 0], start, stop)
    found["two_tone_x_mv"] = level * 1e3
    return found
