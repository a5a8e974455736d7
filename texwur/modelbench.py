import json
import os
import subprocess
import sys
from pathlib import Path

from texwur import blocks, measure, nf

# printed beside the figures, in the units of the datasheet
PARAMETER_UNITS = {
    "c_in": ("pf", 1e12), "c_x": ("pf", 1e12), "r_bank": ("ohm", 1), "c_bb": ("pf", 1e12),
    "r_lna": ("ohm", 1), "gm_cg": ("ms", 1e3), "r_cg": ("ohm", 1), "c_cg": ("pf", 1e12),
    "gm_cs": ("ms", 1e3), "r_cs": ("ohm", 1), "c_cs": ("pf", 1e12), "c_couple": ("pf", 1e12),
    "c_sw": ("pf", 1e12), "r_mixer": ("ohm", 1), "c_mx": ("pf", 1e12), "r_buffer": ("ohm", 1),
    "k_buffer": ("", 1), "i_buffer": ("ua", 1e6), "r_b": ("ohm", 1), "c_b": ("pf", 1e12),
}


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

    # TRANSISTORS
    common = nf.chain_common(folder, "model_chain", header, netlist)
    gain, values = nf.conversion_gain(folder, "model_chain", common)
    if abs(values["flo"] / flo - 1) > 1e-9:
        raise measure.MeasurementError(f"the chain ran at {values['flo']:g} Hz, the corner asks {flo:g} Hz")

    # BLOCK PARAMETERS
    params = blocks.parameters(folder, header, netlist, flo, values["f_if"])
    extra = {"two_tone_x_mv": params.pop("two_tone_x_mv")}
    params_path = folder / "model_params.json"
    params_path.write_text(json.dumps(params, indent=1) + "\n")

    # MODEL
    figures = model_figures(params_path, folder)
    figures["transistor_gain_db"] = measure.db20(gain)
    figures["gain_error_db"] = measure.gain_error_db(figures["model_gain_db"], figures["transistor_gain_db"])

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
