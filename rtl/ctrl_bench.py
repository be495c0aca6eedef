import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lna_ctrl.sv"
RESET_BENCH = ROOT / "rtl" / "lna_ctrl_reset_tb.sv"
CHECK_BENCH = ROOT / "rtl" / "lna_ctrl_tb.sv"
MODEL = ROOT / "model" / "lna.sv"
sys.path.insert(0, str(ROOT))

from model.params import write_params  # noqa: E402

# a linear model with steps of exactly 6 dB a code, which is a stimulus and not a corner's model:
# the self-checking bench checks that the model's gain follows the code on the lines, which does
# not depend on the figures, and the model bench judges the figures at every corner
MODEL_STEPS = {
    "time_step_s": 1 / (32 * 2.44e9), "gain_db": 20.0, "gain_freq_hz": 2.44e9,
    "centre_hz": 2.44e9, "q": 5.0, "c3_per_v2": 0.0, "noise_v2_per_hz": 0.0, "seed": 1,
    "gain_db_code1": 14.0, "gain_db_code2": 8.0, "gain_db_code3": 2.0,
    "noise_v2_per_hz_code1": 0.0, "noise_v2_per_hz_code2": 0.0, "noise_v2_per_hz_code3": 0.0,
    "out_limit_v": 10.0, "out_knee_order": 10.0,
}
# every code is visited, so the model is checked in each
MODEL_CHECKS = 4

# both benches run a fixed sequence: fewer lines than these means they ended early
RESET_SAMPLES = 400
CHECK_CLOCKS = 30000

FIGURE = re.compile(r"^(\w+) = (.*)$")


def read_counts(text, names):
    """Counts printed as 'name = N', each of the names exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"{name} = {value} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the bench's output")
    return found


def simulate(bench, rtl, folder, extra=(), plusargs=()):
    """Compiles one bench with the RTL in Icarus, runs it and returns its output."""
    for source in (rtl, bench, *extra):
        if not Path(source).is_file():
            raise FileNotFoundError(f"{source} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / Path(bench).stem
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, extra), str(rtl),
                            str(bench)], capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed on {bench}:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(compiled), *plusargs], capture_output=True, text=True,
                         cwd=folder)
    (folder / f"{compiled.name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed on {bench}:\n{run.stdout}{run.stderr}")
    return run.stdout


def run_benches(rtl, folder):
    reset = read_counts(simulate(RESET_BENCH, rtl, folder), ["unknown", "failures", "samples"])
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "lna_model.par"
    write_params(parameters, MODEL_STEPS, "none, steps of 6 dB for the self-checking bench")
    check = read_counts(simulate(CHECK_BENCH, rtl, folder, [MODEL], [f"+params={parameters}"]),
                        ["failures", "clocks", "model_checks"])
    if reset["samples"] < RESET_SAMPLES:
        raise RuntimeError(f"the reset test ended after {reset['samples']} samples")
    if check["clocks"] < CHECK_CLOCKS:
        raise RuntimeError(f"the self-checking bench ended after {check['clocks']} clocks")
    if check["model_checks"] < MODEL_CHECKS:
        raise RuntimeError(f"the model was checked in {check['model_checks']} settled codes only")
    return {"failures": reset["failures"] + check["failures"], "unknown": reset["unknown"]}


def main(argv):
    rtl = Path(argv[1]) if len(argv) > 1 else RTL
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl"))
    start = time.monotonic()

    # every line with an equals sign on stdout is read as a figure, so the logs go to stderr
    try:
        figures = run_benches(rtl, folder)
    except Exception as error:
        print(f"ctrl bench failed: {error}", file=sys.stderr)
        return 1

    print(f"ctrl bench: {time.monotonic() - start:.1f} s", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
