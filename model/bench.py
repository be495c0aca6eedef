import contextlib
import math
import os
import sys
import traceback
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from model import fit, icarus, params, transistors  # noqa: E402

TIME_STEP_S = 1 / (32 * 2.44e9)
SEED = 1


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise RuntimeError(f"{name} is not set; the model bench runs under signoff")
    return value


def characterise_corner():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")

    # transistors at this corner
    figures = transistors.run_transistors(folder / "transistors", header, netlist, ROOT)

    # fit and parameter file
    values = fit.model_parameters(figures, TIME_STEP_S, SEED)
    parameter_file = folder / "lna_model.par"
    params.write_params(parameter_file, values, corner)
    centre_hz, q, misfit_db = fit.fit_band_pass(figures["sweep_hz"], figures["sweep_gain_db"],
                                                anchor_hz=2.44e9, band=(2.40e9, 2.48e9))

    # the transistors' compression point, which a sweep that never reaches 1 dB does not give
    try:
        p1db_tran = fit.p1db_dbm(figures["compression_level_dbm"], figures["compression_gain_db"])
    except ValueError as failure:
        print(f"model bench: no compression figures: {failure}", file=sys.stderr)
        p1db_tran = None

    # the model in icarus
    model = icarus.characterise(parameter_file, folder / "icarus", compression=p1db_tran is not None)

    # every code, and compression into the mixer load
    code_errors = [abs(model[f"gain_model_code{code}_db"] - figures["gain_ac_code_db"][code])
                   for code in range(4)]
    coded = {}
    for code in range(4):
        coded[f"gain_ac_code{code}_db"] = figures["gain_ac_code_db"][code]
        coded[f"gain_model_code{code}_db"] = model[f"gain_model_code{code}_db"]
    compression = {}
    if p1db_tran is not None:
        compression = {f"p1db_model_code{code}_dbm": model[f"p1db_model_code{code}_dbm"] for code in range(4)}
        compression.update({
            "p1db_tran_dbm": p1db_tran,
            "p1db_model_dbm": model["p1db_model_code0_dbm"],
            "p1db_error_db": abs(model["p1db_model_code0_dbm"] - p1db_tran),
        })

    return {
        "ibias_ma": figures["ibias_ma"],
        "gain_ac_db": figures["gain_ac_db"],
        "gain_tran_low_db": figures["gain_tran_low_db"],
        "gain_model_db": model["gain_model_db"],
        "gain_error_db": abs(model["gain_model_db"] - figures["gain_tran_low_db"]),
        "centre_ghz": centre_hz / 1e9,
        "band_q": q,
        "band_misfit_db": misfit_db,
        "nf_noise_db": figures["nf_db"],
        "nf_model_db": model["nf_model_db"],
        "nf_error_db": abs(model["nf_model_db"] - figures["nf_db"]),
        "c3_per_v2": values["c3_per_v2"],
        "iip3_fit_dbm": fit.iip3_from_c3(values["c3_per_v2"]),
        "iip3_dbm": model["iip3_dbm"],
        "top_level_dbm": figures["top_level_dbm"],
        "follower_idle_ma": figures["follower_idle_ma"],
        "follower_min_ma": figures["follower_min_ma"],
        "follower_spare": figures["follower_min_ma"] / figures["follower_idle_ma"],
        **coded,
        "gain_code_error_db": max(code_errors),
        "out_limit_v": values["out_limit_v"],
        "out_knee_order": values["out_knee_order"],
        **compression,
    }


def main():
    # every line with an equals sign on stdout is read as a figure, so the work logs to stderr
    try:
        with contextlib.redirect_stdout(sys.stderr):
            results = characterise_corner()
    except Exception:
        traceback.print_exc()
        print("model bench failed", file=sys.stderr)
        return 1

    for name, value in results.items():
        if not math.isfinite(value):
            print(f"model bench: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
