import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import long, measure
from model.fit import limited_fundamental
from model.icarus import (Model, amplitude_of, characterise, coherent, compression_point, intercept_dbm,
                          load_samples, read_blocks, two_tone_frequencies)
from model.params import NAMES, read_params, write_params

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STEP = 1.2807377e-11
SOURCE_DENSITY = 1.380649e-23 * 290 * 50

BAD_FILES = ["model_no_q.par", "model_seed_twice.par", "model_unknown_name.par",
             "model_garbled_value.par", "model_overflow.par", "model_nan.par",
             "model_extra_word.par", "model_negative_q.par", "model_fractional_seed.par",
             "model_centre_above_nyquist.par", "model_empty.par", "model_nul.par",
             "model_absent.par"]


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return Model(tmp_path_factory.mktemp("icarus"))


def band_pass(frequency, centre, q, gain_db, gain_frequency, step):
    """|H| of the bilinear band-pass prewarped at its centre and scaled at gain_frequency."""
    omega = 2 * math.pi * centre
    warp = omega / math.tan(omega * step / 2)

    def shape(f):
        analog = warp * math.tan(math.pi * f * step)
        return 1 / math.sqrt(1 + q**2 * (analog / omega - omega / analog) ** 2)

    return 10 ** (gain_db / 20) * shape(frequency) / shape(gain_frequency)


def two_tone_record(amplitude1, amplitude2, frequency1, frequency2, c3, gain, slope=0.0,
                    count=4096):
    """The products of u = x + c3 x^3, each through a gain log-linear in frequency."""
    times = np.arange(count) * STEP
    lower = 2 * frequency1 - frequency2
    upper = 2 * frequency2 - frequency1

    def through(frequency):
        return gain * math.exp(slope * (frequency - 2.44e9) / 1e9)

    def tone(amplitude, frequency):
        return amplitude * np.cos(2 * np.pi * frequency * times)

    incident = tone(amplitude1, frequency1) + tone(amplitude2, frequency2)
    output = (through(frequency1) * tone(amplitude1, frequency1)
              + through(frequency2) * tone(amplitude2, frequency2)
              + through(lower) * tone(0.75 * c3 * amplitude1**2 * amplitude2, lower)
              + through(upper) * tone(0.75 * c3 * amplitude1 * amplitude2**2, upper))
    return times, incident, output


# parameter files

def test_params_good():
    values = read_params(CASES / "model_good.par")
    assert list(values) == list(NAMES)
    assert values["time_step_s"] == 1.2807377e-11
    assert values["gain_db"] == 21.56
    assert values["c3_per_v2"] == -25.0
    assert values["seed"] == 1 and isinstance(values["seed"], int)


@pytest.mark.parametrize("case", BAD_FILES)
def test_params_bad_python(case):
    with pytest.raises(ValueError):
        read_params(CASES / case)


@pytest.mark.parametrize("case", BAD_FILES)
def test_params_bad_model(model, case):
    with pytest.raises(RuntimeError, match="FATAL"):
        model.tone(CASES / case, 2.44e9, 1e-3, 64, settle=256)


def test_params_other_notation(model):
    assert read_params(CASES / "model_formats.par") == read_params(CASES / "model_good.par")
    first = model.noise(CASES / "model_formats.par", 2, 2048)
    second = model.noise(CASES / "model_good.par", 2, 2048)
    assert np.array_equal(first.output, second.output)


def test_params_round_trip(tmp_path):
    values = read_params(CASES / "model_good.par")
    values["c3_per_v2"] = -1 / 3
    written = write_params(tmp_path / "round.par", values, "tt")
    assert written == values
    assert (tmp_path / "round.par").read_text().startswith("# lna model parameters at corner tt\n")


@pytest.mark.parametrize("change", [{"q": float("nan")}, {"gain_db": float("inf")}, {"seed": 2.5},
                                    {"q": -1.0}, {"extra": 1.0}, {"gain_db": "high"}])
def test_params_write_refuses(tmp_path, change):
    values = dict(read_params(CASES / "model_good.par"), **change)
    with pytest.raises(ValueError):
        write_params(tmp_path / "bad.par", values, "tt")


def test_params_write_refuses_missing_name_and_bad_corner(tmp_path):
    values = read_params(CASES / "model_good.par")
    with pytest.raises(ValueError):
        write_params(tmp_path / "bad.par", {k: v for k, v in values.items() if k != "seed"}, "tt")
    with pytest.raises(ValueError):
        write_params(tmp_path / "bad.par", values, "tt\nq 4")


# band-pass

@pytest.mark.parametrize("frequency", [1.5e9, 2.0e9, 2.2e9, 2.44e9, 3.0e9])
def test_band_pass_gain(model, frequency):
    count = 4096
    frequency = coherent(frequency, count, STEP)
    record = model.tone(CASES / "model_band.par", frequency, 1e-3, count)
    gain = measure.tone_gain_db(record.times, record.incident, record.output, frequency)
    expected = band_pass(frequency, 2.2e9, 2.5, 10.0, 2.44e9, STEP)
    assert gain == pytest.approx(20 * math.log10(expected), abs=0.005)

    # the analog prototype differs by the warp only
    analog = 1 / math.sqrt(1 + 2.5**2 * (frequency / 2.2e9 - 2.2e9 / frequency) ** 2)
    at_gain = 1 / math.sqrt(1 + 2.5**2 * (2.44e9 / 2.2e9 - 2.2e9 / 2.44e9) ** 2)
    assert gain == pytest.approx(10.0 + 20 * math.log10(analog / at_gain), abs=0.05)


def test_band_pass_peak_at_centre(model):
    count = 4096
    gains = {}
    for frequency in (2.1e9, 2.2e9, 2.3e9):
        frequency = coherent(frequency, count, STEP)
        record = model.tone(CASES / "model_band.par", frequency, 1e-3, count)
        gains[frequency] = measure.tone_gain_db(record.times, record.incident, record.output,
                                                frequency)
    assert max(gains, key=gains.get) == pytest.approx(2.2e9, rel=0.01)


# tone measurements

def test_tone_amplitudes_known():
    times = np.arange(4096) * STEP
    frequencies = [coherent(f, 4096, STEP) for f in (2.40e9, 2.44e9, 2.48e9)]
    values = (0.3 + 2.0 * np.cos(2 * np.pi * frequencies[0] * times + 0.4)
              + 0.5 * np.sin(2 * np.pi * frequencies[1] * times)
              + 1e-4 * np.cos(2 * np.pi * frequencies[2] * times - 1.0))
    assert measure.tone_amplitudes(times, values, frequencies) == pytest.approx(
        [2.0, 0.5, 1e-4], rel=1e-9)
    assert measure.tone_amplitudes(times, values, frequencies[::-1]) == pytest.approx(
        [1e-4, 0.5, 2.0], rel=1e-9)


def test_tone_gain_known():
    times = np.arange(4096) * STEP
    frequency = coherent(2.44e9, 4096, STEP)
    incident = 0.01 * np.cos(2 * np.pi * frequency * times)
    output = -8 * 0.01 * np.sin(2 * np.pi * frequency * times)
    assert measure.tone_gain_db(times, incident, output, frequency) == pytest.approx(
        20 * math.log10(8), abs=1e-9)
    assert measure.tone_gain_db(times, output, incident, frequency) == pytest.approx(
        -20 * math.log10(8), abs=1e-9)


@pytest.mark.parametrize("bad", ["nan", "short", "unequal", "repeated"])
def test_measurements_refuse_garbled(bad):
    frequency1, frequency2 = two_tone_frequencies(2.44e9, 4096, STEP)
    times, incident, output = two_tone_record(0.01, 0.01, frequency1, frequency2, -25, 10)
    if bad == "nan":
        output[100] = np.nan
    elif bad == "short":
        times, incident, output = times[:4], incident[:4], output[:4]
    elif bad == "unequal":
        output = output[:-1]
    with pytest.raises(ValueError):
        if bad == "repeated":
            measure.iip3_dbm(times, incident, output, frequency1, frequency1)
        else:
            measure.iip3_dbm(times, incident, output, frequency1, frequency2)
    if bad != "repeated":
        with pytest.raises(ValueError):
            measure.tone_gain_db(times, incident, output, frequency1)


# input IP3

@pytest.mark.parametrize("c3", [-25.0, 25.0, -100.0])
def test_iip3_synthetic_cubic(c3):
    frequency1, frequency2 = two_tone_frequencies(2.44e9, 4096, STEP)
    amplitude = amplitude_of(intercept_dbm(c3) - 30)
    record = two_tone_record(amplitude, amplitude, frequency1, frequency2, c3, 10)
    assert measure.iip3_dbm(*record, frequency1, frequency2) == pytest.approx(
        intercept_dbm(c3), abs=0.01)


def test_iip3_unequal_tones_either_order():
    frequency1, frequency2 = two_tone_frequencies(2.44e9, 4096, STEP)
    amplitude = amplitude_of(intercept_dbm(-25) - 30)
    record = two_tone_record(amplitude, 0.5 * amplitude, frequency1, frequency2, -25, 10,
                             slope=0.3)
    swapped = two_tone_record(0.5 * amplitude, amplitude, frequency2, frequency1, -25, 10,
                              slope=0.3)
    forward = measure.iip3_dbm(*record, frequency1, frequency2)
    backward = measure.iip3_dbm(*swapped, frequency2, frequency1)
    assert forward == pytest.approx(intercept_dbm(-25), abs=0.01)
    assert backward == pytest.approx(forward, abs=1e-6)


def test_iip3_needs_products():
    frequency1, frequency2 = two_tone_frequencies(2.44e9, 4096, STEP)
    record = two_tone_record(0.01, 0.01, frequency1, frequency2, 0.0, 10)
    with pytest.raises(ValueError):
        measure.iip3_dbm(*record, frequency1, frequency2)


@pytest.mark.parametrize("case, c3", [("model_cubic.par", -40.0), ("model_expanding.par", 40.0)])
def test_iip3_through_model(model, case, c3):
    count = 2**14
    frequency1, frequency2 = two_tone_frequencies(2.44e9, count, STEP)
    level = amplitude_of(intercept_dbm(c3) - 25)
    record = model.two_tone(CASES / case, frequency1, frequency2, level, level, count)
    iip3 = measure.iip3_dbm(record.times, record.incident, record.output, frequency1, frequency2)
    assert intercept_dbm(c3) == pytest.approx(-4.77, abs=0.005)
    assert iip3 == pytest.approx(intercept_dbm(c3), abs=0.1)


# noise

def white_pair(ratio, count, seed=5):
    generator = np.random.default_rng(seed)
    source = generator.standard_normal(count)
    own = math.sqrt(ratio) * generator.standard_normal(count)
    return source, source + own, source


def test_noise_figure_known_ratio():
    incident, noisy, clean = white_pair(1.0, 2**18)
    spread = 10 / math.log(10) * 2 * math.sqrt(0.5 / 2**18)
    figure = measure.noise_figure_db(incident, noisy, incident, clean)
    assert figure == pytest.approx(10 * math.log10(2), abs=4 * spread)
    assert measure.noise_figure_db(incident, clean, incident, noisy) == pytest.approx(-figure)


def test_noise_figure_spread_known():
    incident, noisy, clean = white_pair(1.0, 2**18)
    figure, spread = measure.noise_figure_spread_db((noisy**2).reshape(16, -1).sum(axis=1),
                                                    (clean**2).reshape(16, -1).sum(axis=1))
    expected = 10 / math.log(10) * 2 * math.sqrt(0.5 / 2**18)
    assert figure == pytest.approx(measure.noise_figure_db(incident, noisy, incident, clean))
    assert expected / 1.6 < spread < 1.6 * expected


def test_noise_figure_refuses_other_source():
    incident, noisy, clean = white_pair(1.0, 4096)
    with pytest.raises(ValueError):
        measure.noise_figure_db(incident, noisy, incident[::-1], clean)
    with pytest.raises(ValueError):
        measure.noise_figure_db(incident, noisy, incident, np.zeros_like(clean))
    with pytest.raises(ValueError):
        measure.noise_figure_spread_db([1.0, 2.0, 0.0, 1.0], [1.0, 1.0, 1.0, 1.0])


def test_source_noise_density(model):
    record = model.noise(CASES / "model_band.par", 11, 2**16)
    variance = SOURCE_DENSITY / (2 * STEP)
    assert np.var(record.incident) == pytest.approx(variance, rel=0.03)


def test_noise_runs_repeat(model):
    first = model.noise(CASES / "model_good.par", 3, 2048)
    second = model.noise(CASES / "model_good.par", 3, 2048)
    other = model.noise(CASES / "model_good.par", 4, 2048)
    assert np.array_equal(first.output, second.output)
    assert not np.array_equal(first.incident, other.incident)


def cubic_p1db_dbm(c3):
    amplitude_squared = (1 - 10 ** (-1 / 20)) / (0.75 * -c3)
    return 10 * math.log10(amplitude_squared / (2 * 50) / 1e-3)


def test_characterise_known_model(tmp_path):
    result = characterise(CASES / "model_noise.par", tmp_path)
    codes = range(4)
    assert set(result) == {"gain_model_db", "iip3_dbm", "nf_model_db"} \
        | {f"gain_model_code{code}_db" for code in codes} | {f"p1db_model_code{code}_dbm" for code in codes}
    assert result["gain_model_db"] == pytest.approx(20.0, abs=0.02)
    # the steps of the parameter file, and the cubic's own compression point in every code
    for code in codes:
        assert result[f"gain_model_code{code}_db"] == pytest.approx(20.0 - 6.0 * code, abs=0.02)
        assert result[f"p1db_model_code{code}_dbm"] == pytest.approx(cubic_p1db_dbm(-25), abs=0.1)
    assert result["iip3_dbm"] == pytest.approx(intercept_dbm(-25), abs=0.1)
    # 3 standard errors of the 2^18-sample noise run
    assert result["nf_model_db"] == pytest.approx(10 * math.log10(2), abs=0.15)


def test_compression_point_of_the_limiter(model):
    # the limiter sets the compression point, which moves up with each code's step
    ratio = 10 ** (-1 / 20)
    low, high = 0.01, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        if limited_fundamental(middle, 0.5, 5.0) / middle > ratio:
            low = middle
        else:
            high = middle
    incident = low / 10 ** (20.0 / 20)
    expected = 10 * math.log10(incident ** 2 / (2 * 50) / 1e-3)
    params = read_params(CASES / "model_limit.par")
    frequency = coherent(2.44e9, 2**12, params["time_step_s"])
    for code in range(4):
        record = model.tone(CASES / "model_limit.par", frequency, amplitude_of(-40), 2**12, code=code)
        small = measure.tone_gain_db(record.times, record.incident, record.output, frequency)
        assert small == pytest.approx(20.0 - 6.0 * code, abs=0.02)
        found = compression_point(model, CASES / "model_limit.par", params, code, small)
        assert found == pytest.approx(expected + 6.0 * code, abs=0.1)


def test_characterise_refuses_linear_model(tmp_path):
    with pytest.raises(ValueError):
        characterise(CASES / "model_band.par", tmp_path)


# samples files and tools

def test_samples_good(model, tmp_path):
    record = model.tone(CASES / "model_good.par", 2.44e9, 1e-3, 128)
    assert record.incident.size == 128
    assert record.times[1] - record.times[0] == pytest.approx(STEP, rel=1e-12)


@pytest.mark.parametrize("damage", ["absent", "cut", "garbled", "skipped", "count", "header"])
def test_samples_refused(model, tmp_path, damage):
    record_path = model.finish(
        model.start(CASES / "model_good.par", "tone", 128, frequency=2.44e9, amplitude=1e-3),
        load=False)
    lines = record_path.read_text().splitlines()
    path = tmp_path / "samples.txt"
    count = 128
    if damage == "cut":
        lines = lines[:60]
    elif damage == "garbled":
        lines[10] = lines[10].replace("e", "x", 1)
    elif damage == "skipped":
        index, rest = lines[10].split(" ", 1)
        lines[10] = f"{int(index) + 1} {rest}"
    elif damage == "count":
        count = 256
    elif damage == "header":
        lines[0] = "# samples"
    if damage != "absent":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        load_samples(path, count)


def test_samples_in_blocks(model):
    path = model.finish(model.start(CASES / "model_good.par", "noise", 4096, noise_seed=1),
                        load=False)
    whole = load_samples(path, 4096)
    blocks = list(read_blocks(path, 4096, 1024))
    assert len(blocks) == 4
    assert np.array_equal(np.concatenate([block.output for block in blocks]), whole.output)
    assert np.array_equal(np.concatenate([block.times for block in blocks]), whole.times)
    with pytest.raises(ValueError):
        list(read_blocks(path, 4096, 1000))
    path.write_text("\n".join(path.read_text().splitlines()[:3000]) + "\n")
    with pytest.raises(ValueError):
        list(read_blocks(path, 4096, 1024))


def test_long_refuses_missing_file(tmp_path):
    assert long.main([str(tmp_path / "absent.par"), "--work", str(tmp_path)]) == 1


def test_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(RuntimeError, match="iverilog"):
        Model(tmp_path)
