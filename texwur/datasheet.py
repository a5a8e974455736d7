import os
import sys
from pathlib import Path

import numpy as np

from texwur import benches, measure, nf

ROOT = Path(__file__).resolve().parent.parent
RX_DECK = ROOT / "benches" / "rx.sp"

# Offsets of the sweep's tones from f_LO. No two are mirror images, so no
# tone's I/Q image lands on another tone's bin of I + jQ.
OFFSETS = [2e6, -3e6, 5e6, -7e6, 10e6, -13e6, 20e6, -25e6, 40e6, -50e6, 80e6, -100e6]
SWEEP_AMPLITUDE = 1e-3
SUPPLY_OHMS = 0.5  # bond wire, pad and package trace
SUPPLY_HENRY = 2e-9
BLOCKS = ["xlna", "xcbip", "xcbin", "xcbqp", "xcbqn", "xbias", "xlodiv", "xphgen", "xlodrv"]
LO_BLOCKS = ["xlodiv", "xphgen", "xlodrv"]


# TOP-LEVEL VARIANTS

def split_supplies(text):
    """The top level with a zero-volt probe in each block's supply, vdd_lo included."""
    lines, probes = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in BLOCKS:
            name = words[0]
            ports = words[1:-1]
            if "vdd" in ports:
                ports = [f"vdd_{name}" if w == "vdd" else w for w in ports]
                probes.append(f"vsup_{name} vdd vdd_{name} 0")
            if name in LO_BLOCKS:
                ports = [f"vdd_lo_{name}" if w == "vdd_lo" else w for w in ports]
                probes.append(f"vsup_{name} vdd_lo vdd_lo_{name} 0")
            line = " ".join([name] + ports + [words[-1]])
        elif words and words[0].lower() == ".ends":
            lines += probes
        lines.append(line)
    if len(probes) != len(BLOCKS):
        raise measure.MeasurementError("the top level lacks a block that the supply split expects")
    return "\n".join(lines) + "\n"


def supply_network(text, ohms=SUPPLY_OHMS, henry=SUPPLY_HENRY):
    """The top level fed through a series resistance and inductance from its vdd port."""
    lines, done = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "texwur":
            lines.append(line)
            lines.append(f"rpackage vdd vdd_package {ohms:g}")
            lines.append(f"lpackage vdd_package vdd_core {henry:g}")
            done = True
            continue
        if words and words[0].startswith("x"):
            line = " ".join(["vdd_core" if w == "vdd" else w for w in words])
        lines.append(line)
    if not done:
        raise measure.MeasurementError("the top level has no texwur subcircuit")
    return "\n".join(lines) + "\n"


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise measure.MeasurementError(f"bench environment incomplete: {error}") from None


def deck_head(folder, header, netlist, top_text, name):
    top = folder / f"{name}_top.spice"
    top.write_text(top_text)
    return f".include {header}\n.include {netlist}\n.include {top.name}\n"


# SWEEP OF OFFSETS AND BLOCK CURRENTS

SWEEP = """\
texwur gain and match against offset from f_LO, with each block's supply current
{head}.include {stimulus}
.include {clock}
ven en 0 {{vdd}}
iref 0 ibias {{ibias_ref}}
{sources}
.csparam tstop=1.3u
.csparam window=1u
.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) i(vport) i(vdd) {currents}
.control
set num_threads=1
set numdgt=12
print flo tstop window > stimulus.txt
tran 40p $&tstop
wrdata sweep_baseband.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) i(vport)
wrdata sweep_supply.txt i(vdd) {currents}
.endc
.end
"""


def sweep_sources():
    lines, node = [], "rf_src"
    for k, offset in enumerate(OFFSETS):
        after = "0" if k == len(OFFSETS) - 1 else f"tone{k}"
        lines.append(f"vtone{k} {node} {after} sin(0 {SWEEP_AMPLITUDE:g} {{flo{offset:+.9g}}})")
        node = after
    return "\n".join(lines)


def sweep():
    folder, header, netlist, vdd = environment()
    currents = " ".join(f"i(v.xdut.vsup_{b})" for b in BLOCKS)
    head = deck_head(folder, header, netlist, split_supplies(nf.TOP.read_text()), "sweep")
    deck = SWEEP.format(head=head, stimulus=nf.STIMULUS, clock=nf.CLOCK, sources=sweep_sources(), currents=currents)
    nf.run(folder, "sweep", deck)

    flo, tstop, window = benches.stimulus(folder, "flo", "tstop", "window")
    time, (ip, in_, qp, qn, port_v, port_i) = measure.read_wrdata(folder / "sweep_baseband.txt", 6)
    benches.complete(time, tstop)
    start, stop = time[-1] - window, time[-1]
    tones = [flo + offset for offset in OFFSETS]
    sources = measure.source_tones(time, port_v, port_i, tones, SWEEP_AMPLITUDE, start, stop)
    baseband = (ip - in_) + 1j * (qp - qn)
    figures = {}
    for offset, tone, source in zip(OFFSETS, tones, sources):
        label = f"{'p' if offset > 0 else 'm'}{abs(offset) / 1e6:g}"
        out = abs(measure.complex_bin(time, baseband, offset, start, stop))
        figures[f"gain_{label}_db"] = measure.db20(out / source)
        figures[f"s11_{label}_db"] = measure.s11_db(time, port_v, port_i, tone, start, stop)

    stime, supply = measure.read_wrdata(folder / "sweep_supply.txt", 1 + len(BLOCKS))
    # each probe carries current into its block, and the supply source's current runs the other way
    current = {name: benches.mean(stime, column, start, stop) for name, column in zip(["vdd"] + BLOCKS, supply)}
    current["vdd"] = -current["vdd"]
    lo = sum(current[b] for b in LO_BLOCKS)
    power = {
        "lna": current["xlna"], "buffers": sum(current[b] for b in BLOCKS if b.startswith("xcb")),
        "lo_path": lo, "bias": current["xbias"] - lo,
    }
    total = sum(power.values())
    if abs(total / current["vdd"] - 1) > 0.01:
        raise measure.MeasurementError(
            f"the blocks draw {total * 1e3:.4g} mA, the supply {current['vdd'] * 1e3:.4g} mA")
    for name, value in power.items():
        figures[f"power_{name}_mw"] = vdd * value * 1e3
    figures["power_mw"] = vdd * current["vdd"] * 1e3
    benches.report(figures)


# SUPPLY NETWORK

def supply():
    """The rx bench with the macro fed through a package's resistance and inductance."""
    folder, header, netlist, vdd = environment()
    head = deck_head(folder, header, netlist, supply_network(nf.TOP.read_text()), "supply")
    deck = RX_DECK.read_text()
    include = ".include $ROOT/spice/texwur.spice\n"
    if include not in deck:
        raise measure.MeasurementError("the rx deck no longer includes the top level as expected")
    deck = deck.replace(include, head).replace("$ROOT", str(ROOT))
    deck = deck.replace(".save ", ".save v(xdut.vdd_core) ").replace(
        "wrdata rx_port.txt", "wrdata supply_core.txt v(xdut.vdd_core)\nwrdata rx_port.txt")
    nf.run(folder, "supply", deck)
    benches.rx()
    _, tstop, window = benches.stimulus(folder, "flo", "tstop", "window")
    time, (core,) = measure.read_wrdata(folder / "supply_core.txt", 1)
    late = time >= time[-1] - window
    print(f"core_droop_mv = {(vdd - benches.mean(time, core, time[-1] - window, time[-1])) * 1e3:.6g}")
    print(f"core_ripple_mv = {(core[late].max() - core[late].min()) * 1e3:.6g}")


# COMPRESSION

def compression():
    """Gain at one source level, for the compression curve."""
    folder, vdd = benches.environment()
    flo, f_if, level, tstop, window = benches.stimulus(folder, "flo", "f_if", "level", "tstop", "window")
    time, (ip, in_, port_v, port_i) = measure.read_wrdata(folder / "compression.txt", 4)
    benches.complete(time, tstop)
    start, stop = time[-1] - window, time[-1]
    source = measure.source_amplitude(time, port_v, port_i, flo + f_if, start, stop)
    if abs(source / level - 1) > 0.02:
        raise measure.MeasurementError(f"source amplitude {source:g} V against {level:g} V in the deck")
    gain = measure.tone_amplitude(time, ip - in_, f_if, start, stop) / source
    benches.report({"level_dbm": measure.available_dbm(source), "gain_db": measure.db20(gain)})


# OUT-OF-BAND IIP3

IIP3_OFFSETS = (52e6, 102e6)


def iip3():
    """IM3 at f_LO + f_IF from two tones at f_LO + 52 and 102 MHz, referred through the in-band gain."""
    folder, vdd = benches.environment()
    flo, f_if, amplitude, level, tstop, window = benches.stimulus(folder, "flo", "f_if", "amp", "level", "tstop",
                                                                   "window")
    if 2 * IIP3_OFFSETS[0] - IIP3_OFFSETS[1] != f_if:
        raise measure.MeasurementError(f"the tones' IM3 does not fall at f_IF = {f_if:g} Hz")
    time, (ip, in_, qp, qn, port_v, port_i) = measure.read_wrdata(folder / "iip3.txt", 6)
    benches.complete(time, tstop)
    start, stop = time[-1] - window, time[-1]
    baseband = (ip - in_) + 1j * (qp - qn)
    tones = measure.source_tones(time, port_v, port_i, [flo + offset for offset in IIP3_OFFSETS], level, start, stop)
    reference = measure.source_tones(time, port_v, port_i, [flo - f_if], amplitude, start, stop)[0]
    gain = abs(measure.complex_bin(time, baseband, -f_if, start, stop)) / reference
    im3 = abs(measure.complex_bin(time, baseband, f_if, start, stop)) / gain
    tone_dbm, im3_dbm = measure.available_dbm(sum(tones) / 2), measure.available_dbm(im3)
    benches.report({"tone_dbm": tone_dbm, "gain_db": measure.db20(gain), "im3_input_dbm": im3_dbm,
                    "iip3_dbm": tone_dbm + (tone_dbm - im3_dbm) / 2})


# INTERFACE

def cumulative_charge(time, current):
    time, current = np.asarray(time, float), np.asarray(current, float)
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))


def _inside(time, start, stop, *signals):
    time = np.asarray(time, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise measure.MeasurementError(f"the record holds too few points from {start:g} to {stop:g} s")
    return [time[inside]] + [np.asarray(signal, float)[inside] for signal in signals]


def _crossings(time, signal, level):
    rises = measure.rising_edges(time, signal, level)
    falls = measure.rising_edges(time, -signal, -level)
    return np.sort(np.concatenate((rises, falls)))


def edge_capacitance(time, voltage, current, level, start, stop, min_edges):
    """Charge into a pin over its voltage step, averaged over its edges between start and stop.

    Each edge is taken between the points halfway to the edges before and after
    it, where the pin has settled, so the window's first and last crossings only
    bound their neighbours. current flows into the pin.
    """
    time, voltage, current = _inside(time, start, stop, voltage, current)
    charge = cumulative_charge(time, current)
    crossings = _crossings(time, voltage, level)
    settled = (crossings[:-1] + crossings[1:]) / 2
    steps = np.diff(np.interp(settled, time, voltage))
    charges = np.diff(np.interp(settled, time, charge))
    if steps.size < min_edges:
        raise measure.MeasurementError(f"{steps.size} settled edges, fewer than {min_edges}")
    swing = voltage.max() - voltage.min()
    if np.any(np.abs(steps) < swing / 2) or np.any(np.sign(steps[1:]) == np.sign(steps[:-1])):
        raise measure.MeasurementError("the pin does not settle between its edges")
    capacitance = charges / steps
    if np.any(capacitance <= 0):
        raise measure.MeasurementError("charge flows against the pin's voltage step")
    return float(np.mean(capacitance))


def input_threshold(time, input_, output, level, start, stop, rising):
    """Input voltage where the output crosses level once while the input ramps between start and stop."""
    time, input_, output = _inside(time, start, stop, input_, output)
    # a kick of 1 % of the swing from the output's edge is allowed on the ramp
    ramp = input_ if rising else -input_
    if np.any(np.maximum.accumulate(ramp) - ramp > 0.01 * np.ptp(ramp)):
        raise measure.MeasurementError(f"the input does not ramp {'up' if rising else 'down'} from {start:g} s")
    crossings = _crossings(time, output, level)
    if crossings.size != 1:
        raise measure.MeasurementError(f"the output crosses {level:g} V {crossings.size} times on the ramp")
    return float(np.interp(crossings[0], time, input_))


def voltage_at_current(time, voltage, current, target, start, stop):
    """Pin voltage at the one moment between start and stop when the pin current passes target."""
    time, voltage, current = _inside(time, start, stop, voltage, current)
    crossings = _crossings(time, current, target)
    if crossings.size != 1:
        raise measure.MeasurementError(f"the pin current passes {target:g} A {crossings.size} times")
    return float(np.interp(crossings[0], time, voltage))


def interface():
    """Input capacitance of the clocks and en, the ibias pin's voltage at its current, en's threshold."""
    folder, vdd = benches.environment()
    (flo, ibias_pin, clock0, clock1, clock_stop, fall0, fall1, rise0, rise1, edges, gap,
     tstop) = benches.stimulus(folder, "flo", "ibias_pin", "tclock0", "tclock1", "tclockstop", "tfall0", "tfall1",
                               "trise0", "trise1", "tedges", "tgap", "tstop")
    time, (clkp_v, clkp_i, clkn_v, clkn_i) = measure.read_wrdata(folder / "interface_clock.txt", 4)
    btime, (ibias_v, ibias_i) = measure.read_wrdata(folder / "interface_ibias.txt", 2)
    etime, (en_v, en_i, en_l) = measure.read_wrdata(folder / "interface_enable.txt", 3)
    benches.complete(time, clock_stop)
    benches.complete(btime, clock_stop)
    benches.complete(etime, tstop)

    # two clock edges a cycle at 2 f_LO, less the two that bound the window
    clock_edges = int(4 * flo * (clock1 - clock0)) - 3
    # each source's current runs from its positive node through the source, out of the pin
    figures = {
        "clk_p_cap_ff": 1e15 * edge_capacitance(time, clkp_v, -clkp_i, vdd / 2, clock0, clock1, clock_edges),
        "clk_n_cap_ff": 1e15 * edge_capacitance(time, clkn_v, -clkn_i, vdd / 2, clock0, clock1, clock_edges),
        "ibias_v": voltage_at_current(btime, ibias_v, ibias_i, ibias_pin, clock0, clock1),
        "en_falling_v": input_threshold(etime, en_v, en_l, vdd / 2, fall0, fall1, rising=False),
        "en_rising_v": input_threshold(etime, en_v, en_l, vdd / 2, rise0, rise1, rising=True),
        "en_cap_ff": 1e15 * edge_capacitance(etime, en_v, -en_i, vdd / 2, edges - gap / 2, tstop, 4),
        "en_ramp_mv_per_ns": vdd / (fall1 - fall0) * 1e-6,
    }
    figures["ibias_headroom_v"] = vdd - figures["ibias_v"]
    benches.report(figures)


COMMANDS = {"sweep": sweep, "supply": supply, "compression": compression, "iip3": iip3, "interface": interface}

if __name__ == "__main__":
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in COMMANDS:
            raise measure.MeasurementError(f"usage: python3 -m texwur.datasheet {{{','.join(COMMANDS)}}}")
        COMMANDS[sys.argv[1]]()
    except measure.MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
