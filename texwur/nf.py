import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

from texwur import measure
from texwur.benches import complete

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "texwur.spice"
STIMULUS = ROOT / "benches" / "stimulus.sp"
CLOCK = ROOT / "benches" / "clock.sp"
SETTLE = 0.3e-6
WINDOW = 1e-6

# port positions in the instance lines of spice/texwur.spice
LNA_PHASES = slice(4, 8)
MIXER_PHASES = slice(3, 7)


def top_variant(text, bank_off=False, mixer_held=False):
    """The top level with the bank's gates or the mixer's gates tied to a supply."""
    lines = []
    found = {"lna": False, "mixer": False}
    for line in text.splitlines():
        words = line.split()
        if words and words[-1] in found:
            found[words[-1]] = True
            if words[-1] == "lna" and bank_off:
                words[LNA_PHASES] = ["vss"] * 4
                line = " ".join(words)
            elif words[-1] == "mixer" and mixer_held:
                words[MIXER_PHASES] = ["vdd", "vss", "vss", "vss"]
                line = " ".join(words)
        lines.append(line)
    if not all(found.values()):
        raise measure.MeasurementError("the top level has no lna or no mixer instance")
    return "\n".join(lines) + "\n"


# DECKS

COMMON = """\
.include {header}
.include {netlist}
.include {top}
.include {stimulus}
.include {clock}
ven en 0 {{vdd}}
iref 0 ibias {{ibias_ref}}
.csparam tstop={stop:.6g}
.csparam window={window:.6g}
"""

TRANSIENT = """\
texwur conversion gain for the noise estimate
{common}
vwant rf_src 0 sin(0 {{amp}} {{flo+f_if}})
.save v(bb_ip) v(bb_in) v(rf_in) i(vport)
.control
set num_threads=1
set numdgt=12
print flo f_if amp tstop window > {name}_stimulus.txt
tran 40p $&tstop
wrdata {name}.txt v(bb_ip) v(bb_in) v(rf_in) i(vport)
.endc
.end
"""

# The source resistor keeps the name rsrc, by which its own noise is found.
NOISE = """\
texwur noise with the bank held off and one mixer phase held on
{common}
vwant rf_src 0 dc 0 ac 1
.control
set num_threads=1
noise v(xdut.lna_p, xdut.lna_n) vwant lin 1 {tone:.9g} {tone:.9g} 1
echo SECTION lna
print all
noise v(bb_ip, bb_in) vwant lin 1 {f_if:.9g} {f_if:.9g} 1
echo SECTION post
print all
.endc
.end
"""


def run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=3600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|fatal", result.stdout + result.stderr, re.M | re.I):
        raise measure.MeasurementError(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


# CONVERSION GAIN

def record_gain(folder, name):
    """Amplitude of I at the IF over the source's open-circuit amplitude, from a run's values and record."""
    values = measure.read_printed(folder / f"{name}_stimulus.txt", ["flo", "f_if", "amp", "tstop", "window"])
    tone = values["flo"] + values["f_if"]
    time, (ip, in_, port_v, port_i) = measure.read_wrdata(folder / f"{name}.txt", 4)
    complete(time, values["tstop"])
    start, stop = time[-1] - values["window"], time[-1]
    source = measure.source_amplitude(time, port_v, port_i, tone, start, stop)
    if abs(source / values["amp"] - 1) > 0.01:
        raise measure.MeasurementError(
            f"{name}: source amplitude {source:g} V against {values['amp']:g} V in the deck")
    gain = measure.tone_amplitude(time, ip - in_, values["f_if"], start, stop) / source
    return gain, values


def chain_common(folder, name, header, netlist, **variant):
    """The chain's set-up for a deck of its own, with the top level written beside it."""
    top = folder / f"{name}_top.spice"
    top.write_text(top_variant(TOP.read_text(), **variant))
    return COMMON.format(header=header, netlist=netlist, top=top.name, stimulus=STIMULUS, clock=CLOCK,
                         stop=SETTLE + WINDOW, window=WINDOW)


def conversion_gain(folder, name, common):
    run(folder, name, TRANSIENT.format(common=common, name=name))
    return record_gain(folder, name)


# NOISE RUN

def sections(log, names):
    """Parts of a log that follow 'SECTION name' lines, each found exactly once."""
    parts = re.split(r"^SECTION (\w+)\s*$", log, flags=re.M)
    found = {}
    for name, text in zip(parts[1::2], parts[2::2]):
        if name in found:
            raise measure.MeasurementError(f"section {name} printed twice")
        found[name] = text
    missing = [n for n in names if n not in found]
    if missing:
        raise measure.MeasurementError(f"sections missing from the noise run: {', '.join(missing)}")
    return found


def run_temperature(log):
    temperatures = set(re.findall(r"^Doing analysis at TEMP = ([-+0-9.eE]+)", log, re.M))
    if len(temperatures) != 1:
        raise measure.MeasurementError("the noise run states no temperature, or more than one")
    return float(temperatures.pop())


def noise_point(text, frequency=None):
    """Output and input densities (per root hertz) and the elementary output sources of a printed noise point."""
    values = {}
    for name, value in re.findall(r"^(\S+) = (\S+)\s*$", text, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            raise measure.MeasurementError(f"{name} is not a number: {value}") from None
    if frequency is not None:
        printed = values.get("frequency")
        if printed is None or not abs(printed / frequency - 1) <= 1e-6:
            raise measure.MeasurementError(f"noise point at {printed} Hz, expected {frequency:g} Hz")
    total = values.get("onoise_spectrum")
    sources = {n: v for n, v in values.items() if n.startswith("onoise") and n != "onoise_spectrum"}
    if total is None or not sources:
        raise measure.MeasurementError("noise contributions missing from the noise run")
    if not all(math.isfinite(v) for v in sources.values()) or not math.isfinite(total):
        raise measure.MeasurementError("noise contributions not finite")
    # the elementary sources are the names that no other name extends
    extended = {name[:k] for name in sources for k, char in enumerate(name) if char in "._"}
    leaves = {n: v for n, v in sources.items() if n not in extended}
    every = sum(v ** 2 for v in leaves.values())
    if abs(every - total ** 2) > 0.01 * total ** 2:
        raise measure.MeasurementError("noise contributions do not add up to the total")
    return total, values.get("inoise_spectrum"), leaves


# Noise that the mixer and buffers add, with the buffers' gate bias. With one
# phase held on, the baseband noise of the LNA and its bias also reaches the
# output, which the running mixer would move to f_LO instead, so it is left out.
POST_DEVICES = re.compile(r"\.xdut\.(xmix|xcb\w+|xbias\.(xpcb\w*|xncbr|xrcbr\w*|xrcbf))\.")


def post_density(log, frequency=None):
    """Sum of the mixer and buffer noise sources at the output, in V^2/Hz."""
    _, _, leaves = noise_point(log, frequency)
    post = [v for n, v in leaves.items() if POST_DEVICES.search(n)]
    if not post:
        raise measure.MeasurementError("no mixer or buffer noise sources found")
    return sum(v ** 2 for v in post)


# LNA NOISE BY DEVICE GROUP

LNA_GROUPS = ["m1", "m2", "rx", "loads", "gate_coupling", "bias", "bank", "lna_other"]
CHAIN_GROUPS = ["source", "mixer", "buffers", "chain_other"]


def lna_devices(netlist):
    """Kind and group of each device in the lna subcircuit of a netlist.

    Works on the schematic and on the flattened extracted netlist alike,
    whose devices are renumbered but keep their nets. Bulk and body
    terminals are left out.
    """
    lines = []
    for line in netlist.lower().splitlines():
        line = re.split(r"[;$]", line)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    header = [k for k, line in enumerate(lines) if re.match(r"\.subckt\s+lna\s", line)]
    if len(header) != 1:
        raise measure.MeasurementError("the netlist holds no lna subcircuit, or more than one")
    start = header[0]
    ports = lines[start].split()[2:]
    ports = [p for p in ports if "=" not in p]
    devices = {}
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        words = [w for w in line.split() if "=" not in w]
        name = words[0]
        if name.startswith("x"):
            nodes, model = words[1:-1], words[-1]
        else:
            nodes, model = words[1:-1], name
        if "nfet" in model or (name[0] == "m" and "pfet" not in model and "pmos" not in model):
            kind, terminals = "nfet", nodes[:3]
        elif "pfet" in model or "pmos" in model:
            kind, terminals = "pfet", nodes[:3]
        elif "res" in model or name[0] == "r":
            kind, terminals = "res", nodes[:2]
        elif "cap" in model or name[0] == "c":
            kind, terminals = "cap", nodes[:2]
        else:
            kind, terminals = "other", nodes
        devices[name] = (kind, terminals)
    else:
        raise measure.MeasurementError("the lna subcircuit has no .ends")
    if not devices:
        raise measure.MeasurementError("the lna subcircuit holds no devices")
    return classify(devices, set(ports) | {"x", "g2"})


def classify(devices, anchors):
    """Kind and group of each device, from the nets that it touches.

    A device also reaches every net behind an inner net (one that is not a
    port, x or g2), so a poly unit in series or a replica's resistor string
    goes with the device that it feeds.
    """
    neighbours = defaultdict(set)
    for _, terminals in devices.values():
        inner = [n for n in terminals if n not in anchors]
        for net in inner:
            neighbours[net].update(terminals)

    def reach(terminals):
        seen, todo = set(terminals), [n for n in terminals if n not in anchors]
        while todo:
            for net in neighbours[todo.pop()]:
                if net not in seen:
                    seen.add(net)
                    if net not in anchors:
                        todo.append(net)
        return seen

    groups = {}
    for name, (kind, terminals) in devices.items():
        nets = set(terminals)
        reached = reach(terminals)
        if kind == "nfet" and {"lna_p", "x"} <= nets:
            group = "m1"
        elif kind == "nfet" and "lna_n" in nets and "g2" in nets:
            group = "m2"
        elif kind == "res" and reached == {"x", "vss"}:
            group = "rx"
        elif "vdd" in reached or reached & {"lna_p", "lna_n"}:
            group = "loads"
        elif "g2" in reached:
            group = "gate_coupling"
        elif reached & {"ib_cg", "ib_cs"}:
            group = "bias"
        elif reached & {"ph0", "ph1", "ph2", "ph3"}:
            group = "bank"
        else:
            group = "lna_other"
        groups[name] = (kind, group)
    return groups


def source_group(name, groups):
    lna = re.search(r"\.xdut\.xlna\.([^.]+)", name)
    if lna:
        if lna.group(1) not in groups:
            raise measure.MeasurementError(f"{name} names no device of the lna's netlist")
        return groups[lna.group(1)][1]
    if re.match(r"onoise_rsrc(_|$)", name):
        return "source"
    if ".xdut.xmix." in name:
        return "mixer"
    if re.search(r"\.xdut\.xcb\w+\.", name):
        return "buffers"
    return "chain_other"


def lna_shares(total, leaves, groups):
    """Share of each group in the output noise density, from the elementary sources."""
    shares = dict.fromkeys(LNA_GROUPS + CHAIN_GROUPS, 0.0)
    for name, value in leaves.items():
        shares[source_group(name, groups)] += value ** 2 / total ** 2
    resistors = [n for n, (kind, _) in groups.items() if kind == "res"]
    silent = [n for n in resistors
              if not any(re.search(rf"\.xdut\.xlna\.{re.escape(n)}\.", s) and v > 0 for s, v in leaves.items())]
    if silent:
        raise measure.MeasurementError(f"lna resistors without noise in .noise: {', '.join(silent)}")
    if shares["m1"] == 0 or shares["m2"] == 0 or shares["source"] == 0:
        raise measure.MeasurementError("no noise found from M1, M2 or the source")
    return shares


# ESTIMATE

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner_temperature = float(os.environ["SIGNOFF_TEMP"])
        flo = float(os.environ["SIGNOFF_FLO"])
    except (KeyError, ValueError) as error:
        raise measure.MeasurementError(f"bench environment incomplete: {error}") from None

    def common(name, **variant):
        return chain_common(folder, name, header, netlist, **variant)

    running, values = conversion_gain(folder, "nf_running", common("nf_running"))
    held_off, _ = conversion_gain(folder, "nf_bank_off", common("nf_bank_off", bank_off=True))
    if abs(values["flo"] / flo - 1) > 1e-9:
        raise measure.MeasurementError(f"the deck ran at {values['flo']:g} Hz, the corner asks {flo:g} Hz")
    f_if = values["f_if"]
    tone = flo + f_if
    log = run(folder, "nf_noise", NOISE.format(common=common("nf_noise", bank_off=True, mixer_held=True),
                                               tone=tone, f_if=f_if))
    temperature = run_temperature(log)
    if abs(temperature - corner_temperature) > 0.01:
        raise measure.MeasurementError(f"noise run at {temperature} C, corner at {corner_temperature} C")
    parts = sections(log, ["lna", "post"])

    total, input_density, leaves = noise_point(parts["lna"], tone)
    if input_density is None or input_density <= 0:
        raise measure.MeasurementError("input-referred noise missing from the noise run")
    shares = lna_shares(total, leaves, lna_devices(Path(netlist).read_text()))
    expected = measure.source_density(temperature + 273.15) / input_density ** 2
    if abs(shares["source"] / expected - 1) > 0.01:
        raise measure.MeasurementError(
            f"the source resistor gives {shares['source']:.4g} of the output noise, 4kTR_S gives {expected:.4g}")
    f_lna = measure.lna_noise_factor(input_density ** 2, temperature)

    post = post_density(parts["post"], f_if)
    figures = measure.noise_figure(f_lna, measure.bank_loss(running, held_off), post, running)
    figures["post_density_nv"] = math.sqrt(post) * 1e9
    figures.update({f"lna_share_{name}_pct": 100 * value for name, value in shares.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        print(f"nf: {error}", file=sys.stderr)
        sys.exit(1)
