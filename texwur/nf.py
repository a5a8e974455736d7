"""Noise figure estimate of the texwur chain: python3 -m texwur.nf.

Runs three ngspice decks in $SIGNOFF_DIR on the chain of spice/texwur.spice:
a transient with the bank running and one with it held off, which give the
switching conversion gain and the bank's in-band loss, and a .noise deck
with the bank held off and mixer phase 0 held on, which gives the LNA's
noise factor at f_LO + 2 MHz and the mixer and buffer noise at 2 MHz.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from texwur import measure

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "texwur.spice"
F_IF = 2e6
AMPLITUDE = 2e-3
SETTLE = 0.3e-6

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


COMMON = """\
.include {header}
.include {netlist}
.include {top}
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 ibias 20u
rref ibias 0 1meg
vclkp clkp_src 0 pulse(0 {vdd} 0 62.5p 62.5p {half:.6g} {period:.6g})
vclkn clkn_src 0 pulse({vdd} 0 0 62.5p 62.5p {half:.6g} {period:.6g})
rclkp clkp_src clk_p 100
rclkn clkn_src clk_n 100
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p
xdut rf_in clk_p clk_n en ibias bb_ip bb_in bb_qp bb_qn vdd 0 texwur
"""

TRANSIENT = """\
texwur conversion gain for the noise estimate
{common}
vwant src 0 sin(0 {amplitude} {tone:.9g})
rsrc src port 50
vport port rf_in 0
.save v(bb_ip) v(bb_in) v(rf_in) i(vport)
.control
set num_threads=1
tran 40p {stop:.6g}
wrdata {record} v(bb_ip) v(bb_in) v(rf_in) i(vport)
.endc
.end
"""

NOISE = """\
texwur noise with the bank held off and one mixer phase held on
{common}
vwant src 0 dc 0 ac 1
rsrc src rf_in 50
.control
set num_threads=1
noise v(xdut.lna_p, xdut.lna_n) vwant lin 1 {tone:.9g} {tone:.9g}
let lna_input_density = inoise_spectrum * inoise_spectrum
print lna_input_density
noise v(bb_ip, bb_in) vwant lin 1 {f_if:.6g} {f_if:.6g} 1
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


def conversion_gain(folder, name, common, tone):
    record = f"{name}.txt"
    run(folder, name, TRANSIENT.format(common=common, amplitude=AMPLITUDE, tone=tone,
                                       stop=SETTLE + 1e-6, record=record))
    time, (ip, in_, port_v, port_i) = measure.read_wrdata(folder / record, 4)
    start, stop = time[-1] - 1e-6, time[-1]
    source = measure.source_amplitude(time, port_v, port_i, tone, start, stop)
    return measure.tone_amplitude(time, ip - in_, F_IF, start, stop) / source


# Noise that the mixer and buffers add, with the buffers' gate bias. With one
# phase held on, the baseband noise of the LNA and its bias also reaches the
# output, which the running mixer would move to f_LO instead, so it is left out.
POST_DEVICES = re.compile(r"\.xdut\.(xmix|xcb\w+|xbias\.(xpcb\w*|xncbr|xrcbr\w*|xrcbf))\.")


def post_density(log):
    """Sum of the mixer and buffer noise sources at the output, in V^2/Hz."""
    sources = dict((name, float(value)) for name, value in
                   re.findall(r"^(onoise\S*) += ([-+0-9.eE]+)\s*$", log, re.M))
    total = sources.pop("onoise_spectrum", None)
    if total is None or not sources:
        raise measure.MeasurementError("noise contributions missing from the noise run")
    # the elementary sources are the names that no other name extends
    leaves = [n for n in sources
              if not any(o != n and o.startswith((n + ".", n + "_")) for o in sources)]
    every = sum(sources[n] ** 2 for n in leaves)
    if abs(every - total ** 2) > 0.01 * total ** 2:
        raise measure.MeasurementError("noise contributions do not add up to the total")
    post = [n for n in leaves if POST_DEVICES.search(n)]
    if not post:
        raise measure.MeasurementError("no mixer or buffer noise sources found")
    return sum(sources[n] ** 2 for n in post)


def printed(log, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.M)
    if not match:
        raise measure.MeasurementError(f"{name} missing from the noise run")
    return float(match.group(1))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        flo = float(os.environ["SIGNOFF_FLO"])
    except (KeyError, ValueError) as error:
        raise measure.MeasurementError(f"bench environment incomplete: {error}") from None
    text = TOP.read_text()
    tone = flo + F_IF
    period = 0.5 / flo

    def common(name, **variant):
        top = folder / f"{name}_top.spice"
        top.write_text(top_variant(text, **variant))
        return COMMON.format(header=header, netlist=netlist, top=top.name, vdd=vdd,
                             half=period / 2 - 62.5e-12, period=period)

    running = conversion_gain(folder, "nf_running", common("nf_running"), tone)
    held_off = conversion_gain(folder, "nf_bank_off", common("nf_bank_off", bank_off=True), tone)
    log = run(folder, "nf_noise", NOISE.format(common=common("nf_noise", bank_off=True, mixer_held=True),
                                               tone=tone, f_if=F_IF))
    f_lna = printed(log, "lna_input_density") / measure.source_density(temperature)
    post = post_density(log)
    figures = measure.noise_figure(f_lna, running / held_off, post, running, temperature)
    figures["post_density_nv"] = math.sqrt(post) * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        print(f"nf: {error}", file=sys.stderr)
        sys.exit(1)
