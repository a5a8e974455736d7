import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from texwur import blocks, measure, model, nf
from texwur.benches import complete

# printed beside the figures, in the units of the datasheet
PARAMETER_UNITS = {
    "c_in": ("pf", 1e12), "c_x": ("pf", 1e12), "r_bank": ("ohm", 1), "c_bb": ("pf", 1e12),
    "r_lna": ("ohm", 1), "gm_cg": ("ms", 1e3), "r_cg": ("ohm", 1), "c_cg": ("pf", 1e12),
    "gm_cs": ("ms", 1e3), "r_cs": ("ohm", 1), "c_cs": ("pf", 1e12), "c_couple": ("pf", 1e12),
    "c_sw": ("pf", 1e12), "r_mixer": ("ohm", 1), "c_mx": ("pf", 1e12), "r_buffer": ("ohm", 1),
    "r_branch": ("ohm", 1), "c_branch": ("pf", 1e12),
    "k_buffer": ("", 1), "i_buffer": ("ua", 1e6), "r_b": ("ohm", 1), "c_b": ("pf", 1e12), "r_top": ("ohm", 1),
}


# The wanted tone and one small tone at each blocker offset, in series at the source. The
# only product that falls on a measured bin is the 52 and 102 MHz pair's IM3 at 2 MHz, about
# 90 dB below the wanted tone at this level with the transistors' out-of-band IIP3 near +2 dBm.
CHAIN = """\
texwur chain for the model's comparison, in band and at the blocker offsets
{common}
vwant rf_src tone1 sin(0 {{amp}} {{flo+f_if}})
{blockers}
.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) i(vport)
.control
set num_threads=1
set numdgt=12
print flo f_if amp tstop window > model_chain_stimulus.txt
tran 40p $&tstop
wrdata model_chain.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) i(vport)
.endc
.end
"""


def chain_deck(common, offsets=model.BLOCKER_OFFSETS):
    nodes = [f"tone{k + 1}" for k in range(len(offsets))] + ["0"]
    blockers = "\n".join(f"vblock{k + 1} {nodes[k]} {nodes[k + 1]} sin(0 {{amp}} {{flo+{offset:.9g}}})"
                          for k, offset in enumerate(offsets))
    return CHAIN.format(common=common, blockers=blockers)


def chain_gains(folder, flo):
    """The transistors' gain to I at f_LO + f_IF and to I + jQ at each blocker offset, from one record."""
    values = measure.read_printed(folder / "model_chain_stimulus.txt", ["flo", "f_if", "amp", "tstop", "window"])
    if abs(values["flo"] / flo - 1) > 1e-9:
        raise measure.MeasurementError(f"the chain ran at {values['flo']:g} Hz, the corner asks {flo:g} Hz")
    if abs(values["f_if"] / model.WANTED_IF - 1) > 1e-9:
        raise measure.MeasurementError(
            f"the chain's IF is {values['f_if']:g} Hz, the block runs and the model take {model.WANTED_IF:g} Hz")
    time, (ip, in_, qp, qn, port_v, port_i) = measure.read_wrdata(folder / "model_chain.txt", 6)
    complete(time, values["tstop"])
    start, stop = time[-1] - values["window"], time[-1]
    wanted = flo + values["f_if"]
    source = measure.source_tones(time, port_v, port_i, [wanted], values["amp"], start, stop)[0]
    gain = measure.tone_amplitude(time, ip - in_, values["f_if"], start, stop) / source
    offsets = model.offset_gains(time, port_v, port_i, (ip - in_) + 1j * (qp - qn), flo, model.BLOCKER_OFFSETS,
                                 values["amp"], start, stop)
    return measure.db20(gain), offsets, values


def model_figures(params_path, folder):
    """Figures of the real-number model for one parameter file, from its own command."""
    result = subprocess.run([sys.executable, "-m", "texwur.model", str(params_path), str(folder)],
                            capture_output=True, text=True, timeout=1800)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasurementError(f"the model failed, see {folder / 'model.log'}")
    figures = measure.parse_printed(result.stdout, "the model's output")
    missing = [n for n in ("model_gain_db", "oob_iip3_dbm") if n not in figures]
    if missing:
        raise measure.MeasurementError(f"the model printed no {', '.join(missing)}")
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        flo = float(os.environ["SIGNOFF_FLO"])
    except (KeyError, ValueError) as error:
        raise measure.MeasurementError(f"bench environment incomplete: {error}") from None

    # The chain transient is the longest run, so the block runs and the model
    # go beside it rather than after it.
    with ThreadPoolExecutor(max_workers=1) as pool:
        chain = pool.submit(nf.run, folder, "model_chain",
                            chain_deck(nf.chain_common(folder, "model_chain", header, netlist)))

        # BLOCK PARAMETERS
        params = blocks.parameters(folder, header, netlist, flo, model.WANTED_IF)
        extra = {"two_tone_x_mv": params.pop("two_tone_x_mv")}
        params_path = folder / "model_params.json"
        params_path.write_text(json.dumps(params, indent=1) + "\n")

        # MODEL
        figures = model_figures(params_path, folder)

        # TRANSISTORS
        chain.result()
    transistor_db, transistor_offsets, _ = chain_gains(folder, flo)
    figures["transistor_gain_db"] = transistor_db
    figures["gain_error_db"] = measure.gain_error_db(figures["model_gain_db"], transistor_db)
    errors = []
    for offset, gain in transistor_offsets.items():
        label = f"p{offset / 1e6:g}"
        figures[f"transistor_offset_{label}_db"] = gain
        errors.append(measure.gain_error_db(figures[f"model_offset_{label}_db"], gain))
    figures["offset_error_db"] = max(errors)

    for name, (unit, scale) in PARAMETER_UNITS.items():
        figures[f"param_{name}_{unit}" if unit else f"param_{name}"] = params[name] * scale
    figures["param_g3_cg"] = params["g3_cg"]
    figures["param_g3_cs"] = params["g3_cs"]
    figures.update(extra)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
