import math
import re
from pathlib import Path

NAMES = ("time_step_s", "gain_db", "gain_freq_hz", "centre_hz", "q", "c3_per_v2",
         "noise_v2_per_hz", "seed", "gain_db_code1", "gain_db_code2", "gain_db_code3",
         "noise_v2_per_hz_code1", "noise_v2_per_hz_code2", "noise_v2_per_hz_code3", "out_limit_v",
         "out_knee_order")
NOISE_NAMES = ("noise_v2_per_hz", "noise_v2_per_hz_code1", "noise_v2_per_hz_code2",
               "noise_v2_per_hz_code3")

# the grammar and blanks that lna_model accepts, so both readers stop on the same files
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
TOKEN = re.compile(r"[^ \t\r\n]+")
SEED_MAX = 2**31 - 1


def check_ranges(values, where):
    step = values["time_step_s"]
    if not step > 0:
        raise ValueError(f"{where}: time_step_s must be positive")
    for name in ("gain_freq_hz", "centre_hz"):
        if not 0 < values[name] < 0.5 / step:
            raise ValueError(f"{where}: {name} must lie between 0 and half the sample rate")
    if not values["q"] > 0:
        raise ValueError(f"{where}: q must be positive")
    for name in NOISE_NAMES:
        if not values[name] >= 0:
            raise ValueError(f"{where}: {name} must not be negative")
    if not values["out_limit_v"] > 0:
        raise ValueError(f"{where}: out_limit_v must be positive")
    if not values["out_knee_order"] >= 1:
        raise ValueError(f"{where}: out_knee_order must be 1 or more")
    seed = values["seed"]
    if not (0 <= seed <= SEED_MAX and math.floor(seed) == seed):
        raise ValueError(f"{where}: seed must be a whole number from 0 to {SEED_MAX}")


def read_params(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ValueError(f"cannot read the parameter file {path}: {error}") from error

    # bytes map one to one, and only a line feed ends a line, as in lna_model
    values = {}
    for number, line in enumerate(data.decode("latin-1").split("\n"), 1):
        if "\0" in line:
            raise ValueError(f"{path} line {number}: NUL byte")
        tokens = TOKEN.findall(line.split("#", 1)[0])
        if not tokens:
            continue
        if len(tokens) != 2:
            raise ValueError(f"{path} line {number}: expected a name and one value")
        name, text = tokens
        if name not in NAMES:
            raise ValueError(f"{path} line {number}: unknown name {name}")
        if name in values:
            raise ValueError(f"{path} line {number}: {name} given twice")
        if not NUMBER.fullmatch(text):
            raise ValueError(f"{path} line {number}: {text} is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: {text} is not finite")
        values[name] = value

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    check_ranges(values, path)
    values["seed"] = int(values["seed"])
    return {name: values[name] for name in NAMES}


def write_params(path, values, corner):
    if not isinstance(corner, str) or not corner.strip() or "\n" in corner or "\r" in corner:
        raise ValueError(f"corner must be a name on one line, not {corner!r}")
    names = set(values)
    if names != set(NAMES):
        extra = sorted(names - set(NAMES))
        missing = [name for name in NAMES if name not in names]
        raise ValueError(f"parameters missing {missing}, unknown {extra}")

    numbers = {}
    for name in NAMES:
        try:
            numbers[name] = float(values[name])
        except (TypeError, ValueError) as error:
            raise ValueError(f"{name} = {values[name]!r} is not a number") from error
        if not math.isfinite(numbers[name]):
            raise ValueError(f"{name} = {values[name]!r} is not finite")
    check_ranges(numbers, path)

    lines = [f"# lna model parameters at corner {corner}"]
    for name in NAMES:
        text = str(int(numbers[name])) if name == "seed" else repr(numbers[name])
        lines.append(f"{name:<22} {text}")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")

    # read back with the reader the model's checks mirror
    written = read_params(path)
    if any(written[name] != numbers[name] for name in NAMES):
        raise ValueError(f"{path} does not read back as written")
    return written
