import math
import random
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import transistors
from model.fit import (LIMIT_RANGE_V, band_pass_db, fit_band_pass, fit_c3, fit_out_limit, iip3_from_c3,
                       limited_fundamental, model_parameters, noise_density, out_limit_or_none, p1db_dbm)
from model.transistors import (LEVELS_DBM, PERIOD_S, follower_probes, measure_levels, read_figures,
                               read_table, run_transistors)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KT0_50 = 1.380649e-23 * 290 * 50
BAND = (2.40e9, 2.48e9)
SPAN = np.linspace(2.36e9, 2.52e9, 33)
PARAMETER_NAMES = ["time_step_s", "gain_db", "gain_freq_hz", "centre_hz", "q", "c3_per_v2",
                   "noise_v2_per_hz", "seed", "gain_db_code1", "gain_db_code2", "gain_db_code3",
                   "noise_v2_per_hz_code1", "noise_v2_per_hz_code2", "noise_v2_per_hz_code3",
                   "out_limit_v", "out_knee_order"]


def incident_of(level_dbm):
    return math.sqrt(100 * 1e-3 * 10 ** (level_dbm / 10))


def compressed(incident, small_signal, c3):
    incident = np.asarray(incident)
    return small_signal * incident * (1 + 0.75 * c3 * incident ** 2)


# band-pass fit

@pytest.mark.parametrize("centre_hz, q", [(2.45e9, 4.0), (2.28e9, 7.0), (2.47e9, 5.2)])
@pytest.mark.parametrize("anchor_hz", [None, 2.44e9])
def test_band_pass_recovers_centre_and_q(centre_hz, q, anchor_hz):
    gain_db = band_pass_db(SPAN, centre_hz, q, 22.0)
    fitted_centre, fitted_q, misfit = fit_band_pass(SPAN, gain_db, anchor_hz=anchor_hz, band=BAND)
    assert fitted_centre == pytest.approx(centre_hz, rel=1e-5)
    assert fitted_q == pytest.approx(q, rel=1e-4)
    assert misfit < 1e-6


def test_band_pass_points_in_any_order():
    gain_db = band_pass_db(SPAN, 2.35e9, 6.0, 21.5)
    order = list(range(SPAN.size))
    random.Random(3).shuffle(order)
    forward = fit_band_pass(SPAN, gain_db, anchor_hz=2.44e9, band=BAND)
    shuffled = fit_band_pass(SPAN[order], gain_db[order], anchor_hz=2.44e9, band=BAND)
    backward = fit_band_pass(SPAN[::-1], gain_db[::-1], anchor_hz=2.44e9, band=BAND)
    assert shuffled == forward
    assert backward == forward


def test_band_pass_misfit_of_a_ripple():
    # a 0.05 db ripple on every other point leaves the curve in place and shows as its rms
    ripple = 0.05 * (-1) ** np.arange(SPAN.size)
    gain_db = band_pass_db(SPAN, 2.40e9, 5.0, 20.0) + ripple
    centre_hz, q, misfit = fit_band_pass(SPAN, gain_db, band=BAND)
    assert centre_hz == pytest.approx(2.40e9, rel=1e-3)
    assert q == pytest.approx(5.0, rel=0.02)
    assert misfit == pytest.approx(0.05, rel=0.1)


def test_band_pass_anchor_holds_the_gain_there():
    # a 0.2 db spike at the anchor: the free fit passes under it, the anchored one through it
    gain_db = band_pass_db(SPAN, 2.40e9, 5.0, 20.0)
    gain_db[16] += 0.2
    for anchor_hz, least, most in ((None, 0.15, 0.2), (SPAN[16], 0.0, 1e-9)):
        centre_hz, q, _ = fit_band_pass(SPAN, gain_db, anchor_hz=anchor_hz)
        curve_db = band_pass_db(SPAN, centre_hz, q, 0.0)
        offset_db = np.median(gain_db - curve_db) if anchor_hz is None else gain_db[16] - curve_db[16]
        assert least <= gain_db[16] - curve_db[16] - offset_db <= most


@pytest.mark.parametrize("frequencies, gain_db, options", [
    (SPAN, np.where(SPAN == 2.44e9, np.nan, 20.0), {}),
    (SPAN, band_pass_db(SPAN, 2.4e9, 5, 20)[:-1], {}),
    (SPAN[:4], band_pass_db(SPAN[:4], 2.4e9, 5, 20), {}),
    (np.r_[SPAN[:5], SPAN[4]], np.r_[band_pass_db(SPAN[:5], 2.4e9, 5, 20), 19.0], {}),
    (SPAN, np.full(SPAN.size, 20.0) + 1e-3 * np.arange(SPAN.size), {}),
    (SPAN, ["20 db"] * SPAN.size, {}),
    (-SPAN, band_pass_db(SPAN, 2.4e9, 5, 20), {}),
    (SPAN, band_pass_db(SPAN, 2.4e9, 5, 20), {"anchor_hz": 2.6e9}),
    (SPAN, band_pass_db(SPAN, 2.4e9, 5, 20), {"band": (2.6e9, 2.7e9)}),
], ids=["nan", "lengths", "too_few", "repeated", "rising_line", "text", "negative", "anchor_out",
        "band_out"])
def test_band_pass_bad_input_raises(frequencies, gain_db, options):
    with pytest.raises(ValueError):
        fit_band_pass(frequencies, gain_db, **options)


# third-order coefficient

@pytest.mark.parametrize("c3", [-36.6, -100.0, 20.0])
def test_c3_recovers_a_known_cubic(c3):
    incident = [incident_of(level) for level in LEVELS_DBM]
    output = compressed(incident, 11.8, c3)
    assert fit_c3(incident, output) == pytest.approx(c3, rel=1e-6)


def test_c3_sign_follows_compression():
    incident = [incident_of(level) for level in LEVELS_DBM]
    assert fit_c3(incident, compressed(incident, 10, -50)) < 0
    assert fit_c3(incident, compressed(incident, 10, 50)) > 0


def test_c3_levels_in_either_order():
    incident = np.array([incident_of(level) for level in LEVELS_DBM])
    # unequal gains off a pure cubic, so the fit has a residual to spread
    output = compressed(incident, 11.8, -36.6) * np.array([1.0, 1.001, 0.998, 1.002, 0.999])
    rising = fit_c3(incident, output)
    assert fit_c3(incident[::-1], output[::-1]) == rising
    assert fit_c3(incident[[2, 0, 4, 1, 3]], output[[2, 0, 4, 1, 3]]) == rising


@pytest.mark.parametrize("incident, output", [
    ([0.01, 0.02], [0.1, 0.2]),
    ([0.01, 0.02, 0.03], [0.1, 0.2]),
    ([0.01, 0.02, 0.0], [0.1, 0.2, 0.0]),
    ([0.01, 0.02, 0.03], [0.1, -0.2, 0.3]),
    ([0.01, 0.02, float("nan")], [0.1, 0.2, 0.3]),
    ([0.01, 0.01, 0.01], [0.1, 0.1, 0.1]),
    ("0.01 0.02 0.03", [0.1, 0.2, 0.3]),
], ids=["two_levels", "lengths", "zero", "negative", "nan", "one_level", "text"])
def test_c3_bad_input_raises(incident, output):
    with pytest.raises(ValueError):
        fit_c3(incident, output)


# intercept and noise density

def test_iip3_known_answers():
    # c3 = -4/3 puts the intercept at 1 v incident, 10 mw available
    assert iip3_from_c3(-4 / 3) == pytest.approx(10.0, abs=1e-9)
    assert iip3_from_c3(4 / 3) == pytest.approx(10.0, abs=1e-9)
    assert iip3_from_c3(-100) == pytest.approx(10 * math.log10(4 / 300 / 100 / 1e-3), abs=1e-9)
    assert iip3_from_c3(-400) == pytest.approx(iip3_from_c3(-100) - 6.0206, abs=1e-4)
    assert iip3_from_c3(0) == math.inf


@pytest.mark.parametrize("c3", [float("nan"), float("inf"), "a lot", None])
def test_iip3_bad_input_raises(c3):
    with pytest.raises(ValueError):
        iip3_from_c3(c3)


def test_noise_density_known_answers():
    assert noise_density(10 * math.log10(2)) == pytest.approx(KT0_50, rel=1e-9)
    assert noise_density(3.0103) == pytest.approx(KT0_50, rel=1e-4)
    assert noise_density(10.0) == pytest.approx(9 * KT0_50, rel=1e-9)
    assert noise_density(0.0) == 0.0


@pytest.mark.parametrize("nf_db", [-0.5, float("nan"), "3 db", None])
def test_noise_density_bad_input_raises(nf_db):
    with pytest.raises(ValueError):
        noise_density(nf_db)


# parameter set

def synthetic_figures():
    incident = np.array([incident_of(level) for level in LEVELS_DBM])
    return {
        "gain_ac_db": 21.5,
        "sweep_hz": SPAN,
        "sweep_gain_db": band_pass_db(SPAN, 2.35e9, 6.1, 22.4),
        "incident_v": incident,
        "output_v": compressed(incident, 11.8, -36.6),
        "nf_db": 10 * math.log10(2),
        "gain_ac_code_db": [21.5, 15.5, 9.5, 3.5],
        "nf_code_db": [10 * math.log10(2), 10.0, 20.0, 30.0],
        "compression_incident_v": SWEPT,
        "compression_output_v": limited(SWEPT, 11.8, -36.6, 0.47),
    }


SWEPT = np.array([incident_of(level) for level in (-40, -25, -23, -21, -19, -17, -15, -13)])


def limited(incident, small_signal, c3, limit_v, knee=5.0):
    return np.array([limited_fundamental(amplitude, limit_v, knee)
                     for amplitude in compressed(incident, small_signal, c3)])


def test_model_parameters_in_file_order():
    time_step_s = 1 / (32 * 2.44e9)
    parameters = model_parameters(synthetic_figures(), time_step_s, 1)
    assert list(parameters) == PARAMETER_NAMES
    assert parameters["time_step_s"] == time_step_s
    assert parameters["gain_db"] == 21.5
    assert parameters["gain_freq_hz"] == 2.44e9
    assert parameters["centre_hz"] == pytest.approx(2.35e9, rel=1e-5)
    assert parameters["q"] == pytest.approx(6.1, rel=1e-4)
    assert parameters["c3_per_v2"] == pytest.approx(-36.6, rel=1e-6)
    assert parameters["noise_v2_per_hz"] == pytest.approx(KT0_50, rel=1e-9)
    assert parameters["seed"] == 1 and isinstance(parameters["seed"], int)
    assert [parameters[f"gain_db_code{code}"] for code in (1, 2, 3)] == [15.5, 9.5, 3.5]
    assert parameters["noise_v2_per_hz_code3"] == pytest.approx(999 * KT0_50, rel=1e-9)
    assert parameters["out_limit_v"] == pytest.approx(0.47, rel=1e-3)
    assert parameters["out_knee_order"] == 5.0


@pytest.mark.parametrize("change", [
    {"nf_db": None},
    {"gain_ac_db": float("nan")},
    {"output_v": [0.1, 0.2]},
    {"gain_ac_code_db": [21.5, 15.5, 9.5]},
    {"nf_code_db": None},
    {"compression_output_v": None},
])
def test_model_parameters_bad_figures_raise(change):
    figures = synthetic_figures()
    for name, value in change.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises(ValueError):
        model_parameters(figures, 1 / (32 * 2.44e9), 1)


@pytest.mark.parametrize("time_step_s, seed", [(0.0, 1), (-1e-11, 1), (1e-11, 1.5), (1e-11, "1"), (1e-11, True)])
def test_model_parameters_bad_settings_raise(time_step_s, seed):
    with pytest.raises(ValueError):
        model_parameters(synthetic_figures(), time_step_s, seed)


# output limit and compression point

@pytest.mark.parametrize("limit_v, c3, knee", [(0.47, -36.6, 5.0), (0.2, -36.6, 3.0), (0.9, -5.0, 8.0)])
def test_out_limit_recovers_a_known_limit_and_knee(limit_v, c3, knee):
    output = limited(SWEPT, 11.8, c3, limit_v, knee)
    found_limit, found_knee = fit_out_limit(SWEPT, output, c3)
    assert found_limit == pytest.approx(limit_v, rel=1e-3)
    assert found_knee == knee


def test_out_limit_levels_in_either_order():
    output = limited(SWEPT, 11.8, -36.6, 0.47, 4.0)
    found_limit, found_knee = fit_out_limit(SWEPT[::-1], output[::-1], -36.6)
    assert found_limit == pytest.approx(0.47, rel=1e-3) and found_knee == 4.0


@pytest.mark.parametrize("incident, output", [
    (SWEPT, compressed(SWEPT, 11.8, -36.6)),
    (SWEPT[:2], compressed(SWEPT[:2], 11.8, -36.6)),
    (SWEPT, [1.0] * 7),
    (SWEPT, -compressed(SWEPT, 11.8, -36.6)),
    ("levels", compressed(SWEPT, 11.8, -36.6)),
])
def test_out_limit_bad_sweep_raises(incident, output):
    with pytest.raises(ValueError):
        fit_out_limit(incident, output, -36.6)


def test_out_limit_of_an_uncompressed_sweep_is_the_top_of_its_range():
    assert out_limit_or_none(SWEPT, compressed(SWEPT, 11.8, -36.6), -36.6) == (LIMIT_RANGE_V[1], 10.0)
    assert out_limit_or_none(SWEPT, limited(SWEPT, 11.8, -36.6, 0.47), -36.6) == (pytest.approx(0.47, rel=1e-3), 5.0)
    with pytest.raises(ValueError):
        out_limit_or_none(SWEPT[:2], compressed(SWEPT[:2], 11.8, -36.6), -36.6)


def test_limiter_is_linear_when_small_and_bounded_when_large():
    assert limited_fundamental(1e-3, 0.5, 5.0) == pytest.approx(1e-3, rel=1e-9)
    assert limited_fundamental(50.0, 0.5, 5.0) == pytest.approx(4 / math.pi * 0.5, rel=0.02)


def test_p1db_known_and_either_order():
    levels = [-40, -24, -22, -20, -18]
    gains = [23.7, 23.6, 23.3, 22.9, 22.0]
    assert p1db_dbm(levels, gains) == pytest.approx(-20 + 0.2 / 0.9 * 2, abs=1e-9)
    assert p1db_dbm(levels[::-1], gains[::-1]) == pytest.approx(-20 + 0.2 / 0.9 * 2, abs=1e-9)


@pytest.mark.parametrize("levels, gains", [
    ([-40, -30, -20], [20.0, 19.9, 19.5]),
    ([-40, -30, -20], [20.0, float("nan"), 17.0]),
    ([-40, -40, -20], [20.0, 19.9, 18.0]),
    ([-40, -30], [20.0]),
    ([-40, "x"], [20.0, 19.0]),
])
def test_p1db_bad_sweep_raises(levels, gains):
    with pytest.raises(ValueError):
        p1db_dbm(levels, gains)


# tone levels, measured from a synthetic transient

def synthetic_tone(c3=-50.0, small_signal=4.0, stop_fraction=1.0):
    level_s = transistors.LEVEL_PERIODS * PERIOD_S
    stop_s = len(LEVELS_DBM) * level_s * stop_fraction
    times = np.linspace(0, stop_s, int(stop_s / 5e-12) + 1)
    # a sample on a level's last edge still belongs to it, since each step starts from zero
    index = np.clip(np.ceil(times / level_s).astype(int) - 1, 0, len(LEVELS_DBM) - 1)
    incident = np.array([incident_of(level) for level in LEVELS_DBM])[index]
    phase = 2 * np.pi * 2.44e9 * times
    emf = 2 * incident * np.sin(phase)
    output = 0.9 + compressed(incident, small_signal, c3) * np.sin(phase - 0.7)
    follower = 2e-3 + 1.5e-3 * (output - 0.9)
    return times, emf, output, follower


def test_levels_known_gain_and_follower():
    times, emf, output, follower = synthetic_tone()
    figures = measure_levels(times, emf, output, follower, LEVELS_DBM)
    incident = np.array([incident_of(level) for level in LEVELS_DBM])
    assert figures["incident_v"] == pytest.approx(incident, rel=1e-6)
    assert figures["output_v"] == pytest.approx(compressed(incident, 4.0, -50.0), rel=1e-6)
    assert figures["gain_tran_low_db"] == pytest.approx(20 * math.log10(4 * (1 - 37.5 * incident[0] ** 2)), abs=1e-5)
    assert fit_c3(figures["incident_v"], figures["output_v"]) == pytest.approx(-50.0, rel=1e-4)
    # the follower swings 1.5 ma per volt of output around 2 ma, least at the top level's peak
    assert figures["follower_idle_ma"] == pytest.approx(2.0, rel=1e-4)
    top = compressed(incident[-1], 4.0, -50.0)
    assert figures["follower_min_ma"] == pytest.approx(2.0 - 1.5 * top, rel=2e-3)
    assert figures["top_level_dbm"] == LEVELS_DBM[-1]


def test_levels_cut_short_raise():
    with pytest.raises(RuntimeError, match="ends"):
        measure_levels(*synthetic_tone(stop_fraction=0.9), LEVELS_DBM)


def test_levels_out_of_order_raise():
    with pytest.raises(ValueError):
        measure_levels(*synthetic_tone(), list(LEVELS_DBM)[::-1])


def test_levels_unequal_columns_raise():
    times, emf, output, follower = synthetic_tone()
    with pytest.raises(RuntimeError):
        measure_levels(times, emf[:-3], output, follower, LEVELS_DBM)


# ngspice output parsing

def test_read_figures():
    output = "Circuit: x\nibias_ma = 4.306051e+00\nnf_db = 2.948600e+00\n"
    assert read_figures(output, ["ibias_ma", "nf_db"], "deck") == {"ibias_ma": 4.306051, "nf_db": 2.9486}
    with pytest.raises(RuntimeError, match="gain_ac_db"):
        read_figures(output, ["gain_ac_db"], "deck")
    with pytest.raises(RuntimeError):
        read_figures("nf_db = nan\n", ["nf_db"], "deck")
    with pytest.raises(RuntimeError):
        read_figures("nf_db = 2.9x\n", ["nf_db"], "deck")


@pytest.mark.parametrize("text", [
    "",
    " frequency gain\n 2.4e9 20.1\n",
    " frequency loss\n 2.4e9 20.1\n 2.5e9 19.9\n",
    " frequency gain\n 2.4e9 20.1\n 2.5e9\n 2.6e9 19.5\n",
    " frequency gain\n 2.4e9 20.1\n 2.5e9 19.9x\n",
    " frequency gain\n 2.4e9 20.1\n 2.5e9 nan\n",
], ids=["empty", "one_row", "wrong_name", "short_row", "garbled", "nan"])
def test_read_table_bad_file_raises(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        read_table(path, ["gain"])


def test_read_table_missing_file_raises(tmp_path):
    with pytest.raises(RuntimeError):
        read_table(tmp_path / "sweep.txt", ["gain"])


def test_read_table(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" frequency       gain\n 2.40000000e+09  2.00000000e+01 \n 2.50000000e+09  1.95000000e+01 \n")
    assert read_table(path, ["gain"]).tolist() == [[2.4e9, 20.0], [2.5e9, 19.5]]


# the follower's devices, found by their nets

def test_follower_probes_by_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other in out vdd vss\n"
                       "X0 vdd in out vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n"
                       ".ends other\n"
                       ".subckt sf_buffer in out vbuf vdd vss\n"
                       "X0 vdd in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 w=5 l=0.15\n"
                       "X1 vss vbuf out vss sky130_fd_pr__nfet_01v8 w=4 l=0.5\n"
                       "X2 out in vdd vss\n+ sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n"
                       "X3 vdd vdd vdd vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n"
                       ".ends sf_buffer\n")
    assert follower_probes(netlist) == ["@m.xdut.xbuf.x0.msky130_fd_pr__nfet_01v8_lvt[id]",
                                        "@m.xdut.xbuf.x2.msky130_fd_pr__nfet_01v8_lvt[id]"]


def test_follower_probes_on_the_schematic():
    assert follower_probes(ROOT / "netlist" / "sf_buffer.spice") == [
        "@m.xdut.xbuf.xfollower.msky130_fd_pr__nfet_01v8_lvt[id]"]


def test_follower_probes_without_a_follower_raise(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sf_buffer in out vbuf vdd vss\nX1 vss vbuf out vss sky130_fd_pr__nfet_01v8 w=4 l=0.5\n"
                       ".ends sf_buffer\n")
    with pytest.raises(RuntimeError, match="no follower"):
        follower_probes(netlist)


# transistor runs on stand-in circuits

def project_copy(tmp_path, case):
    """A project folder whose netlist/lna.spice is the stand-in, as a fault test copies one."""
    root = tmp_path / "project"
    (root / "netlist").mkdir(parents=True)
    shutil.copy(ROOT / "netlist" / "coil.spice", root / "netlist" / "coil.spice")
    shutil.copy(CASES / case, root / "netlist" / "lna.spice")
    return root


def run_case(tmp_path, case):
    root = project_copy(tmp_path, case)
    return run_transistors(tmp_path / "run", CASES / "model_header.spice", CASES / "model_cells.spice", root)


def tank_gain_db(frequency):
    detune = frequency / 2.40e9 - 2.40e9 / frequency
    return 20 - 10 * np.log10(1 + 25 * detune ** 2)


@pytest.fixture(scope="module")
def band_pass_run(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("band_pass"), "model_band_pass.spice")


def test_run_small_signal(band_pass_run):
    figures = band_pass_run
    assert figures["ibias_ma"] == pytest.approx(4.3, rel=1e-3)
    assert figures["gain_ac_db"] == pytest.approx(tank_gain_db(2.44e9), abs=1e-3)
    assert figures["sweep_hz"] == pytest.approx(SPAN, rel=1e-9)
    assert figures["sweep_gain_db"] == pytest.approx(tank_gain_db(SPAN), abs=1e-3)
    # the stand-in's own 50 ohm input at 290 k doubles the noise factor
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2), abs=0.01)


def test_run_band_pass_fit(band_pass_run):
    figures = band_pass_run
    centre_hz, q, misfit = fit_band_pass(figures["sweep_hz"], figures["sweep_gain_db"], anchor_hz=2.44e9, band=BAND)
    assert centre_hz == pytest.approx(2.40e9, rel=1e-4)
    assert q == pytest.approx(5.0, rel=1e-3)
    assert misfit < 1e-3


def test_run_levels(band_pass_run):
    figures = band_pass_run
    incident = np.array([incident_of(level) for level in LEVELS_DBM])
    assert list(figures["level_dbm"]) == list(LEVELS_DBM)
    assert figures["top_level_dbm"] == LEVELS_DBM[-1]
    assert figures["incident_v"] == pytest.approx(incident, rel=1e-4)
    # the 10 ps step pulls the tank's centre down a little, so the transient gain sits a few
    # hundredths of a db under the .ac gain
    expected_db = tank_gain_db(2.44e9) + 20 * np.log10(1 - 75 * incident ** 2)
    assert figures["level_gain_db"] == pytest.approx(expected_db, abs=0.06)
    assert figures["gain_tran_low_db"] == pytest.approx(figures["gain_ac_db"], abs=0.06)
    # the top level of -27 dbm compresses the stand-in by 0.13 db, so the step's error of a few
    # thousandths of a db reads c3 about 2 % low
    assert fit_c3(figures["incident_v"], figures["output_v"]) == pytest.approx(-100, rel=0.03)


def test_run_follower(band_pass_run):
    figures = band_pass_run
    assert figures["follower_idle_ma"] == pytest.approx(2.0, rel=1e-3)
    assert figures["follower_min_ma"] == pytest.approx(2.0 - 4 * figures["output_v"][-1], abs=0.01)


def test_run_model_parameters(band_pass_run):
    parameters = model_parameters(band_pass_run, 1 / (32 * 2.44e9), 7)
    assert list(parameters) == PARAMETER_NAMES
    assert parameters["gain_db"] == pytest.approx(tank_gain_db(2.44e9), abs=1e-3)
    assert parameters["centre_hz"] == pytest.approx(2.40e9, rel=1e-4)
    assert parameters["q"] == pytest.approx(5.0, rel=1e-3)
    assert parameters["c3_per_v2"] == pytest.approx(-100, rel=0.03)
    assert parameters["noise_v2_per_hz"] == pytest.approx(KT0_50, rel=0.01)
    assert parameters["seed"] == 7
    # the stand-in's own limiter of 0.5 v, and its gain in every code
    assert parameters["out_limit_v"] == pytest.approx(0.5, rel=0.05)
    assert parameters["out_knee_order"] in (4.0, 5.0, 6.0)
    assert [parameters[f"gain_db_code{code}"] for code in (1, 2, 3)] == pytest.approx([parameters["gain_db"]] * 3, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("model_dead_bias.spice", "dead"),
    ("model_no_follower.spice", "error"),
    ("amp_garbled.spice", "exited"),
    ("amp_flat.spice", "error"),
])
def test_run_failing_case_raises(tmp_path, case, message):
    with pytest.raises(RuntimeError, match=message):
        run_case(tmp_path, case)


def test_run_without_the_project_netlist_raises(tmp_path):
    root = project_copy(tmp_path, "model_band_pass.spice")
    (root / "netlist" / "lna.spice").unlink()
    with pytest.raises(RuntimeError, match="missing"):
        run_transistors(tmp_path / "run", CASES / "model_header.spice", CASES / "model_cells.spice", root)


def test_run_levels_out_of_order_raise(tmp_path):
    root = project_copy(tmp_path, "model_band_pass.spice")
    with pytest.raises(ValueError):
        run_transistors(tmp_path / "run", CASES / "model_header.spice", CASES / "model_cells.spice", root,
                        levels_dbm=(-23, -30, -40))
