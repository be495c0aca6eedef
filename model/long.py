import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure
from model.icarus import (GAIN_FREQUENCY, NOISE_SEED, Model, amplitude_of, intercept_dbm,
                          quiet_copy, read_blocks, two_tone_frequencies)
from model.params import read_params

LEVELS_DBM = tuple(range(-50, -14, 5))
SWEEP_COUNT = 2**15
NOISE_COUNT = 2**24
BLOCKS = 16


def parameter_files(paths):
    """Files as given, and every lna_model.par below a folder (any .par if there is none)."""
    found = []
    for path in map(Path, paths):
        if path.is_dir():
            files = sorted(path.rglob("lna_model.par")) or sorted(path.rglob("*.par"))
            if not files:
                raise ValueError(f"{path} holds no parameter file")
            found += files
        elif path.is_file():
            found.append(path)
        else:
            raise ValueError(f"{path} is neither a parameter file nor a folder")
    return found


def corner_name(path):
    return path.parent.name if path.name == "lna_model.par" else path.stem


def sweep(model, params_path, quiet):
    """Input IP3 at each level, and the slope of the products against the level."""
    step = read_params(params_path)["time_step_s"]
    frequency1, frequency2 = two_tone_frequencies(GAIN_FREQUENCY, SWEEP_COUNT, step)
    products = [2 * frequency1 - frequency2, 2 * frequency2 - frequency1]
    intercepts, product_db = [], []
    for level in LEVELS_DBM:
        amplitude = amplitude_of(level)
        record = model.two_tone(quiet, frequency1, frequency2, amplitude, amplitude, SWEEP_COUNT)
        intercepts.append(measure.iip3_dbm(*record, frequency1, frequency2))
        lower, upper = measure.tone_amplitudes(record.times, record.output, products)
        product_db.append(10 * math.log10(lower * upper))
    slope = np.polyfit(LEVELS_DBM, product_db, 1)[0]
    return intercepts, float(slope)


def long_noise(model, params_path, quiet, count):
    """Noise figure of one long source sequence and its standard error over blocks."""
    if count % BLOCKS or count // BLOCKS < 4096:
        raise ValueError(f"the noise run needs a multiple of {BLOCKS} samples, 65536 or more")

    def noise_run(path):
        return model.finish(model.start(path, "noise", count, noise_seed=NOISE_SEED), load=False)

    # the two runs at once, which is the most a shared machine should take
    with ThreadPoolExecutor(max_workers=2) as pool:
        noisy, clean = pool.map(noise_run, (params_path, quiet))

    block = count // BLOCKS

    power_with, power_without = [], []
    for with_noise, without in zip(read_blocks(noisy, count, block),
                                   read_blocks(clean, count, block)):
        if not np.array_equal(with_noise.incident, without.incident):
            raise ValueError("the two noise runs did not see the same source sequence")
        power_with.append(np.sum(with_noise.output**2))
        power_without.append(np.sum(without.output**2))
    noisy.unlink()
    clean.unlink()
    return measure.noise_figure_spread_db(power_with, power_without)


def table(header, rows):
    """A simple reStructuredText table."""
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{text:<{width}}" for text, width in zip(header, widths)).rstrip(),
             rule]
    lines += ["  ".join(f"{text:<{width}}" for text, width in zip(row, widths)).rstrip()
              for row in rows]
    return "\n".join(lines + [rule])


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Long two-tone sweeps and noise runs of the LNA model, outside CI.")
    parser.add_argument("paths", nargs="+", help="parameter files, or folders that hold them")
    parser.add_argument("--work", default="build/model_long", help="folder for the runs")
    parser.add_argument("--noise-count", type=int, default=NOISE_COUNT,
                        help="samples of the noise sequence (default 2^24)")
    options = parser.parse_args(arguments)

    try:
        files = parameter_files(options.paths)
        names = [corner_name(path) for path in files]
        if len(set(names)) != len(names):
            names = [str(path) for path in files]
        model = Model(options.work)
        started = time.time()

        results = []
        for name, path in zip(names, files):
            params = read_params(path)
            if params["c3_per_v2"] == 0:
                raise ValueError(f"{path}: c3_per_v2 is 0, so the model has no intercept")
            folder = model.folder / name.replace("/", "_")
            folder.mkdir(exist_ok=True)
            quiet = quiet_copy(path, folder)
            intercepts, slope = sweep(model, path, quiet)
            figure, spread = long_noise(model, path, quiet, options.noise_count)
            results.append((params, intercepts, slope, figure, spread))
            print(f"{name} done after {time.time() - started:.0f} s", file=sys.stderr)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"model.long: {error}", file=sys.stderr)
        return 1

    rows = [[f"{level}"] + [f"{result[1][index]:.2f}" for result in results]
            for index, level in enumerate(LEVELS_DBM)]
    rows.append(["from c3"] + [f"{intercept_dbm(params['c3_per_v2']):.2f}"
                               for params, *_ in results])
    rows.append(["IM3 slope"] + [f"{result[2]:.3f}" for result in results])
    print("Input IP3 per tone (dBm) against the level of each tone (dBm), noise off, "
          f"{SWEEP_COUNT} samples a level.\n")
    print(table(["level"] + names, rows))

    # the density in the file is (F - 1) k T0 50 from the .noise figure
    source_density = 1.380649e-23 * 290 * 50
    rows = [[name, f"{10 * math.log10(1 + result[0]['noise_v2_per_hz'] / source_density):.3f}",
             f"{result[3]:.3f}", f"{result[4]:.3f}"] for name, result in zip(names, results)]
    print(f"\nNoise figure of {options.noise_count} samples, seed {NOISE_SEED}, with its standard "
          f"error over {BLOCKS} blocks.\n")
    print(table(["corner", ".noise NF (dB)", "model NF (dB)", "standard error (dB)"], rows))
    plural = "" if len(files) == 1 else "s"
    print(f"\n{len(files)} parameter file{plural} in {time.time() - started:.0f} s.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
