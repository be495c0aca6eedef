import itertools
import math
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model import measure
from model.params import NOISE_NAMES, read_params, write_params

HERE = Path(__file__).resolve().parent
SOURCES = (HERE / "lna.sv", HERE / "lna_tb.sv")

GAIN_FREQUENCY = 2.44e9
GAIN_LEVEL_DBM = -40.0
TONE_COUNT = 2**14
# below the intercept that c3 implies: at 25 db the output limiter's higher-order products moved
# the result by 0.38 db at ss_cold, at 35 db by 0.01 db
IIP3_BACKOFF_DB = 35.0
# the band-pass of q 5 to 7 leaves few independent samples: over eight seeds at ff_cold the
# noise figure spread 0.08 dB with 2^18 samples and 0.034 dB with 2^20. with seed 1 the first
# 2^19 samples read within 0.015 dB of all 2^20 at every corner
NOISE_COUNT = 2**19
NOISE_SEED = 1
# the compression sweep: 1 db steps from 8 db under the level at which the limiter or the cubic
# alone would compress, on short records, until the gain has fallen 1 db
CODES = (0, 1, 2, 3)
P1DB_COUNT = 2**12
P1DB_STEP_DB = 1.0
P1DB_START_BELOW_DB = 8.0
P1DB_STEPS_MAX = 30
# filter start-up left out of every record, in time constants of the band-pass
SETTLE_TIME_CONSTANTS = 40
SETTLE_MAX = 2**20


class Record(NamedTuple):
    times: np.ndarray
    incident: np.ndarray
    output: np.ndarray


def amplitude_of(power_dbm, resistance=50.0):
    """Incident peak amplitude of a tone of this available power."""
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def intercept_dbm(c3_per_v2, resistance=50.0):
    """Input IP3 per tone of u = x + c3 x^3."""
    return 10 * math.log10((4 / 3) / abs(c3_per_v2) / (2 * resistance) / 1e-3)


def coherent(frequency, count, time_step):
    """Nearest frequency with a whole number of periods in the record."""
    cycles = round(frequency * count * time_step)
    if cycles < 1:
        raise ValueError(f"{frequency} Hz has no whole period in {count} samples")
    return cycles / (count * time_step)


def settle_count(params):
    time_constant = params["q"] / (math.pi * params["centre_hz"])
    count = max(256, math.ceil(SETTLE_TIME_CONSTANTS * time_constant / params["time_step_s"]))
    if count > SETTLE_MAX:
        raise ValueError(f"the band-pass of q {params['q']} would need {count} samples to settle")
    return count


def parse_header(line, path):
    words = line.split()
    if len(words) != 9 or words[:2] != ["#", "lna_model"] or words[3] != "count" \
            or words[5] != "settle" or words[7] != "time_step_s":
        raise ValueError(f"{path} does not start with the model's header")
    try:
        return int(words[4]), int(words[6]), float(words[8])
    except ValueError as error:
        raise ValueError(f"{path} has a garbled header") from error


def read_blocks(path, count, block=None):
    """Samples the testbench wrote (index, incident wave, output a line), block lines at a time."""
    block = block or count
    if count < 1 or count % block:
        raise ValueError(f"{count} samples do not split into blocks of {block}")
    try:
        file = open(path)
    except OSError as error:
        raise ValueError(f"cannot read the samples {path}: {error}") from error

    with file:
        written, settle, time_step = parse_header(file.readline(), path)
        if written != count:
            raise ValueError(f"{path} was written for {written} samples, not {count}")
        if file.readline().split() != ["#", "sample", "incident_v", "rfout_v"]:
            raise ValueError(f"{path} has no column line")

        for start in range(settle, settle + count, block):
            lines = list(itertools.islice(file, block))
            if len(lines) != block:
                raise ValueError(f"{path} is cut short")
            try:
                table = np.array(" ".join(lines).split(), dtype=float)
            except ValueError as error:
                raise ValueError(f"{path} holds a sample that is not a number") from error
            if table.size != 3 * block:
                raise ValueError(f"{path} has lines without exactly three columns")
            table = table.reshape(block, 3)
            if not np.all(np.isfinite(table)):
                raise ValueError(f"{path} holds a sample that is not finite")
            if not np.array_equal(table[:, 0], np.arange(start, start + block)):
                raise ValueError(f"{path} skips or repeats a sample")
            yield Record(table[:, 0] * time_step, table[:, 1], table[:, 2])

        if file.readline().strip() != "# end" or file.read().strip():
            raise ValueError(f"{path} does not end where its header says")


def load_samples(path, count):
    """A whole record in memory."""
    (record,) = list(read_blocks(path, count))
    return record


class Model:
    """lna_model and its testbench, compiled once into a folder."""

    def __init__(self, folder):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not on PATH, so the model cannot run")
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.program = self.folder / "lna_model.vvp"
        self.program.unlink(missing_ok=True)
        result = subprocess.run(
            ["iverilog", "-g2012", "-o", str(self.program), *map(str, SOURCES)],
            capture_output=True, text=True)
        if result.returncode != 0 or not self.program.is_file():
            raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
        self.runs = 0

    def start(self, params_path, stimulus, count, settle=None, code=0, **plusargs):
        """Starts one run and returns what finish() needs."""
        if settle is None:
            settle = settle_count(read_params(params_path))
        self.runs += 1
        samples = self.folder / f"{stimulus}_{self.runs}.txt"
        samples.unlink(missing_ok=True)
        command = ["vvp", "-n", str(self.program), f"+params={Path(params_path).resolve()}",
                   f"+samples={samples}", f"+stimulus={stimulus}", f"+count={int(count)}",
                   f"+settle={int(settle)}", f"+code={int(code)}"]
        command += [f"+{name}={value!r}" for name, value in plusargs.items()]
        process = subprocess.Popen(command, cwd=self.folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True,
                                   errors="replace")
        return process, samples, count

    def finish(self, started, load=True):
        process, samples, count = started
        log, _ = process.communicate()
        if process.returncode != 0 or "FATAL" in log or "ERROR" in log:
            raise RuntimeError(f"vvp stopped (exit {process.returncode}):\n{log.strip()}")
        if not load:
            return samples
        return load_samples(samples, count)

    def run(self, params_path, stimulus, count, settle=None, code=0, **plusargs):
        return self.finish(self.start(params_path, stimulus, count, settle, code, **plusargs))

    def tone(self, params_path, frequency, amplitude, count, settle=None, code=0):
        return self.run(params_path, "tone", count, settle, code, frequency=float(frequency),
                        amplitude=float(amplitude))

    def two_tone(self, params_path, frequency1, frequency2, amplitude1, amplitude2, count,
                 settle=None):
        return self.run(params_path, "two_tone", count, settle,
                        frequency1=float(frequency1), frequency2=float(frequency2),
                        amplitude1=float(amplitude1), amplitude2=float(amplitude2))

    def noise(self, params_path, noise_seed, count, settle=None):
        return self.run(params_path, "noise", count, settle, noise_seed=int(noise_seed))


def quiet_copy(params_path, folder):
    """The same parameters without the model's own noise."""
    params = read_params(params_path)
    source = Path(params_path).resolve()
    path = Path(folder) / f"{source.stem}_quiet.par"
    write_params(path, dict(params, **{name: 0.0 for name in NOISE_NAMES}),
                 f"{source.parent.name}, without noise")
    return path


def two_tone_frequencies(centre, count, time_step):
    """Tones one bin either side of the centre bin, so the products fall on bins too."""
    middle = round(centre * count * time_step)
    return (middle - 1) / (count * time_step), (middle + 1) / (count * time_step)


def characterise(params_path, work_folder, compression=True):
    """Mid-band gain, input IP3 and noise figure of the model at one parameter file, and with
    compression its input P1dB in every code."""
    params = read_params(params_path)
    if params["c3_per_v2"] == 0:
        raise ValueError(f"{params_path}: c3_per_v2 is 0, so the model has no intercept to measure")
    step = params["time_step_s"]
    model = Model(work_folder)
    quiet = quiet_copy(params_path, model.folder)

    # gain, noise on
    frequency = coherent(GAIN_FREQUENCY, TONE_COUNT, step)
    record = model.tone(params_path, frequency, amplitude_of(GAIN_LEVEL_DBM), TONE_COUNT)
    gain = measure.tone_gain_db(record.times, record.incident, record.output, frequency)

    # input IP3, noise off
    frequency1, frequency2 = two_tone_frequencies(GAIN_FREQUENCY, TONE_COUNT, step)
    level = amplitude_of(intercept_dbm(params["c3_per_v2"]) - IIP3_BACKOFF_DB)
    record = model.two_tone(quiet, frequency1, frequency2, level, level, TONE_COUNT)
    iip3 = measure.iip3_dbm(record.times, record.incident, record.output, frequency1, frequency2)

    # noise figure, one source sequence with and without the model's noise
    noisy = model.noise(params_path, NOISE_SEED, NOISE_COUNT)
    clean = model.noise(quiet, NOISE_SEED, NOISE_COUNT)
    figure = measure.noise_figure_db(noisy.incident, noisy.output, clean.incident, clean.output)
    for path in model.folder.glob("noise_*.txt"):
        path.unlink()

    results = {"gain_model_db": gain, "iip3_dbm": iip3, "nf_model_db": figure}

    # every code: small-signal gain and input p1db, noise off
    for code in CODES:
        record = model.tone(quiet, frequency, amplitude_of(GAIN_LEVEL_DBM), TONE_COUNT, code=code)
        small = measure.tone_gain_db(record.times, record.incident, record.output, frequency)
        results[f"gain_model_code{code}_db"] = small
        if compression:
            results[f"p1db_model_code{code}_dbm"] = compression_point(model, quiet, params, code, small)
    return results


def compression_point(model, params_path, params, code, small_db):
    """Input level in dBm of available power at which the gain has fallen 1 dB."""
    step = params["time_step_s"]
    frequency = coherent(GAIN_FREQUENCY, P1DB_COUNT, step)
    # the lower of the levels at which the limiter or the cubic alone would compress
    estimates = [(params["out_limit_v"] / 10 ** (small_db / 20)) ** 2]
    if params["c3_per_v2"] < 0:
        estimates.append((1 - 10 ** (-1 / 20)) / (0.75 * -params["c3_per_v2"]))
    level = math.floor(10 * math.log10(min(estimates) / (2 * 50.0) / 1e-3) - P1DB_START_BELOW_DB)
    previous = None
    for _ in range(P1DB_STEPS_MAX):
        record = model.tone(params_path, frequency, amplitude_of(level), P1DB_COUNT, code=code)
        loss = small_db - measure.tone_gain_db(record.times, record.incident, record.output, frequency)
        if loss >= 1.0:
            if previous is None:
                raise RuntimeError(f"code {code}: the gain has fallen {loss:.2f} dB at the first level")
            low_level, low_loss = previous
            return low_level + (1.0 - low_loss) / (loss - low_loss) * (level - low_level)
        previous = (level, loss)
        level += P1DB_STEP_DB
    raise RuntimeError(f"code {code}: no 1 dB compression up to {level:.1f} dBm")
