import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)", re.M)


def run_bench(tmp_path, bench, case, temp=27.0, vdd=1.8, params=None, netlist="lna.spice", kit=False, root=ROOT):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = deck.split("\n", 1)
    # the project's root, which signoff writes into a deck for its rtl and other sources
    body = body.replace("$ROOT", str(root))
    body = body.replace(f".include ../netlist/{netlist}", f".include {CASES / case}")
    body = body.replace(".include ../netlist/coil.spice", f".include {ROOT / 'netlist' / 'coil.spice'}")
    # measurement blocks that the deck shares with other benches, beside it in benches/
    body = re.sub(r"^\.include (\w+\.inc)$", lambda line: f".include {ROOT / 'benches' / line.group(1)}",
                  body, flags=re.M)
    assert str(CASES / case) in body

    # corner parameters follow the deck, as signoff appends them, so they override its defaults
    if params:
        lines = "".join(f".param {name}={value}\n" for name, value in params.items())
        assert body.rstrip().endswith(".end")
        body = body.rstrip()[:-len(".end")] + lines + ".end\n"
    text = f"{title}\n.param vdd={vdd}\n.temp {temp}\n{body}"
    # a deck with the kit's devices in the bench itself takes the kit's typical models
    if kit:
        models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        assert models.is_file(), models
        text = f"{title}\n.lib {models} tt\n.param vdd={vdd}\n.temp {temp}\n{body}"
    path = tmp_path / f"{bench}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    failed = result.returncode != 0 or re.search(r"\berror\b", output, re.I) is not None
    return figures, failed


def db(value):
    return 20 * math.log10(abs(value))


def one_pole(frequency, corner):
    return 1 / abs(1 + 1j * frequency / corner)


def high_pass(frequency, corner):
    ratio = 1j * frequency / corner
    return abs(ratio / (1 + ratio))


# gain bench

def test_gain_flat(tmp_path):
    figures, failed = run_bench(tmp_path, "gain", "amp_flat.spice")
    assert not failed
    assert figures["gain_244_db"] == pytest.approx(db(4), abs=0.01)
    assert figures["gain_band_min_db"] == pytest.approx(db(4), abs=0.01)
    assert figures["d1_gain_max"] == pytest.approx(1.5, rel=1e-3)
    assert figures["s11_load_max_db"] < -100


def test_gain_band_worst_at_top_edge(tmp_path):
    figures, failed = run_bench(tmp_path, "gain", "amp_falling.spice")
    assert not failed
    assert figures["gain_244_db"] == pytest.approx(db(4 * one_pole(2.44e9, 2e9)), abs=0.01)
    assert figures["gain_band_min_db"] == pytest.approx(db(4 * one_pole(2.48e9, 2e9)), abs=0.01)
    assert figures["d1_gain_max"] == pytest.approx(1.5 * one_pole(2.40e9, 2e9), rel=1e-3)


def test_gain_band_worst_at_bottom_edge(tmp_path):
    figures, failed = run_bench(tmp_path, "gain", "amp_rising.spice")
    assert not failed
    assert figures["gain_band_min_db"] == pytest.approx(db(4 * high_pass(2.40e9, 3e9)), abs=0.01)
    assert figures["d1_gain_max"] == pytest.approx(1.5 * high_pass(2.48e9, 3e9), rel=1e-3)


def reflection(impedance):
    return abs((impedance - 50) / (impedance + 50))


def test_gain_s11_load_resistive(tmp_path):
    figures, failed = run_bench(tmp_path, "gain", "amp_100_ohm.spice")
    assert not failed
    assert figures["s11_load_max_db"] == pytest.approx(db(1 / 3), abs=0.01)
    # the port divides the 2 v emf to 4/3 v across 100 ohm
    assert figures["gain_244_db"] == pytest.approx(db(4 * 4 / 3), abs=0.01)


@pytest.mark.parametrize("case, impedance, worst", [
    ("amp_series_coil.spice", lambda frequency: 50 + 2j * np.pi * frequency * 2e-9, 2.48e9),
    ("amp_series_cap.spice", lambda frequency: 50 + 1 / (2j * np.pi * frequency * 2e-12), 2.40e9),
])
def test_gain_s11_load_worst_in_both_orders(tmp_path, case, impedance, worst):
    band = np.linspace(2.40e9, 2.48e9, 81)
    s11 = [db(reflection(impedance(frequency))) for frequency in band]
    assert max(s11) == pytest.approx(db(reflection(impedance(worst))), abs=1e-9)
    assert max(s11) - min(s11) > 0.2
    figures, failed = run_bench(tmp_path, "gain", case)
    assert not failed
    assert figures["s11_load_max_db"] == pytest.approx(max(s11), abs=0.01)


def test_gain_missing_probe_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "gain", "amp_no_drain.spice")
    assert failed or "d1_gain_max" not in figures


def test_gain_garbled_netlist_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "gain", "amp_garbled.spice")
    assert failed
    assert "gain_244_db" not in figures
    assert "s11_load_max_db" not in figures


# noise bench

def test_noise_matched_resistor_at_290k(tmp_path):
    figures, failed = run_bench(tmp_path, "noise", "amp_noisy_input.spice", temp=16.85)
    assert not failed
    assert figures["nf_244_db"] == pytest.approx(10 * math.log10(2), abs=0.01)


def test_noise_matched_resistor_at_room_temperature(tmp_path):
    figures, failed = run_bench(tmp_path, "noise", "amp_noisy_input.spice", temp=85)
    assert not failed
    expected = 10 * math.log10(1 + (85 + 273.15) / 290)
    assert figures["nf_244_db"] == pytest.approx(expected, abs=0.01)


def test_noise_noiseless_amplifier_is_0_db(tmp_path):
    figures, failed = run_bench(tmp_path, "noise", "amp_flat.spice")
    assert not failed
    assert figures["nf_244_db"] == pytest.approx(0, abs=0.01)


def test_noise_garbled_netlist_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "noise", "amp_garbled.spice")
    assert failed
    assert "nf_244_db" not in figures


# s-parameter bench

def mu_of(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def series(impedance):
    return np.array([[1, impedance], [0, 1]], dtype=complex)


def shunt(impedance):
    return np.array([[1, 0], [1 / impedance, 1]], dtype=complex)


def sparameters(chain, z0=50.0):
    ((a, b), (c, d)) = chain
    denominator = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / z0 - c * z0 + d) / denominator
    return s11, s12, s21, s22


def with_block(network, frequency):
    block = series(1 / (2j * np.pi * frequency * 1e-9))
    return sparameters(network @ block)


def tee(frequency):
    capacitor = 1 / (2j * np.pi * frequency * 1e-12)
    middle = shunt(1 / (1 / 100 + 1 / capacitor))
    return with_block(series(20) @ middle @ series(10), frequency)


def tee_inductor(frequency):
    inductor = 2j * np.pi * frequency * 10e-9
    middle = shunt(1 / (1 / 100 + 1 / inductor))
    return with_block(series(20) @ middle @ series(10), frequency)


def pad(frequency):
    return with_block(shunt(150) @ series(37.5) @ shunt(150), frequency)


def test_sparam_matched_pad(tmp_path):
    figures, failed = run_bench(tmp_path, "sparam", "pad_6db.spice")
    assert not failed
    # a matched 6 db pad has mu = 4, less the output dc block's reactance at the low end
    assert mu_of(*sparameters(shunt(150) @ series(37.5) @ shunt(150))) == pytest.approx(4.0, rel=1e-3)
    wide = np.linspace(0.1e9, 10e9, 1981)
    assert figures["mu_min"] == pytest.approx(min(mu_of(*pad(f)) for f in wide), rel=0.01)
    assert figures["s11_band_max_db"] < -40


def test_sparam_tee_with_capacitor(tmp_path):
    figures, failed = run_bench(tmp_path, "sparam", "tee_rc.spice")
    assert not failed
    band = np.linspace(2.40e9, 2.48e9, 81)
    s11_band = max(db(tee(f)[0]) for f in band)
    wide = np.linspace(0.1e9, 10e9, 1981)
    mu_wide = min(mu_of(*tee(f)) for f in wide)
    assert figures["s11_band_max_db"] == pytest.approx(s11_band, abs=0.02)
    assert figures["mu_min"] == pytest.approx(mu_wide, rel=0.01)


@pytest.mark.parametrize("case, model", [("tee_rc.spice", tee), ("tee_rl.spice", tee_inductor)])
def test_sparam_worst_picked_in_both_orders(tmp_path, case, model):
    band = np.linspace(2.40e9, 2.48e9, 81)
    s11 = [db(model(f)[0]) for f in band]
    figures, failed = run_bench(tmp_path, "sparam", case)
    assert not failed
    assert figures["s11_band_max_db"] == pytest.approx(max(s11), abs=0.02)
    wide = np.linspace(0.1e9, 10e9, 1981)
    assert figures["mu_min"] == pytest.approx(min(mu_of(*model(f)) for f in wide), rel=0.01)


def test_sparam_cases_have_opposite_slopes():
    rising = db(tee(2.48e9)[0]) - db(tee(2.40e9)[0])
    falling = db(tee_inductor(2.48e9)[0]) - db(tee_inductor(2.40e9)[0])
    assert rising * falling < 0


def test_sparam_garbled_netlist_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "sparam", "amp_garbled.spice")
    assert failed
    assert "mu_min" not in figures


# start-up bench

def supply_at(time_us, current, ramp_us=10, vdd=1.8):
    return vdd * min(time_us / ramp_us, 1) - 0.2 * current


def test_startup_settled(tmp_path):
    figures, failed = run_bench(tmp_path, "startup", "bias_settled.spice")
    assert not failed
    assert figures["ibias_ma"] == pytest.approx(4.0, rel=1e-3)
    assert figures["ibias_err_pct"] == pytest.approx(0, abs=0.05)
    assert figures["ibias_slope_pct_per_us"] == pytest.approx(0, abs=0.05)
    current = (1.8 + 1000 * 4e-3) / 1000.2
    vdd = 1.8 - 0.2 * current
    assert figures["power_mw"] == pytest.approx(vdd * current * 1e3, rel=2e-3)
    assert figures["ibias_peak_ma"] == pytest.approx(4.0, rel=1e-3)
    # half of 4 ma at 5.05 us, with the 1 kohm load on the supply too
    ramp_v = 1.8 * 5.05e-6 / 10e-6
    assert figures["vdd_start_v"] == pytest.approx(ramp_v - 0.2 * (2e-3 + ramp_v / 1000), abs=2e-3)
    assert figures["settle_us"] == 0


def test_startup_slow_ramp_undershoot(tmp_path):
    figures, failed = run_bench(tmp_path, "startup", "bias_slow.spice")
    assert not failed
    assert figures["ibias_ma"] == pytest.approx(5.0, rel=1e-3)
    assert figures["ibias_err_pct"] == pytest.approx(50, abs=0.5)
    assert figures["ibias_peak_ma"] == pytest.approx(5.0, rel=1e-3)
    assert figures["vdd_start_v"] == pytest.approx(supply_at(15, 2.5e-3), abs=2e-3)
    # within 1 % of 5 ma from 19.9 us, 9.9 us after the ramp
    assert figures["settle_us"] == pytest.approx(9.9, abs=0.02)


def test_startup_overshoot(tmp_path):
    figures, failed = run_bench(tmp_path, "startup", "bias_overshoot.spice")
    assert not failed
    assert figures["ibias_ma"] == pytest.approx(5.0, rel=1e-3)
    assert figures["ibias_err_pct"] == pytest.approx(10, abs=0.2)
    assert figures["ibias_peak_ma"] == pytest.approx(5.5, rel=1e-3)
    assert figures["vdd_start_v"] == pytest.approx(supply_at(5 + 0.1 * 2.5 / 5.5, 2.5e-3), abs=2e-3)
    # falls from 5.5 ma at 15 us to 5 ma at 20 us, within 1 % from 19.5 us
    assert figures["settle_us"] == pytest.approx(9.5, abs=0.02)


@pytest.mark.parametrize("case, first_peak_ma, start_us", [
    ("bias_ring_high_last.spice", 6.0, 2 + 2 / 6),
    ("bias_ring_low_last.spice", 4.5, 2 + 2 / 4.5),
])
def test_startup_peak_and_settling_in_both_orders(tmp_path, case, first_peak_ma, start_us):
    figures, failed = run_bench(tmp_path, "startup", case)
    assert not failed
    assert figures["ibias_ma"] == pytest.approx(4.0, rel=1e-3)
    assert figures["ibias_err_pct"] == pytest.approx(0, abs=0.05)
    assert figures["ibias_peak_ma"] == pytest.approx(6.0, rel=1e-3)
    assert figures["vdd_start_v"] == pytest.approx(supply_at(start_us, 2e-3), abs=2e-3)
    # the last excursion ends at 17.08 us, above the band in one case and below in the other
    assert figures["settle_us"] == pytest.approx(7.08, abs=0.02)


@pytest.mark.parametrize("case, start_us", [
    ("bias_glitch.spice", 2 + 0.1 * 2 / 3),
    ("bias_bump.spice", 6.5),
])
def test_startup_first_rise_through_half(tmp_path, case, start_us):
    figures, failed = run_bench(tmp_path, "startup", case)
    assert not failed
    assert figures["ibias_ma"] == pytest.approx(4.0, rel=1e-3)
    assert figures["vdd_start_v"] == pytest.approx(supply_at(start_us, 2e-3), abs=2e-3)


def test_startup_current_from_time_zero(tmp_path):
    figures, failed = run_bench(tmp_path, "startup", "bias_always_on.spice")
    assert not failed
    assert figures["vdd_start_v"] == pytest.approx(-0.2 * 4e-3, abs=1e-4)
    assert figures["settle_us"] == 0


def test_startup_windows_follow_the_ramp(tmp_path):
    figures, failed = run_bench(tmp_path, "startup", "bias_settled.spice", params={"ramp": "2u"})
    assert not failed
    assert figures["ibias_ma"] == pytest.approx(4.0, rel=1e-3)
    assert figures["ibias_err_pct"] == pytest.approx(0, abs=0.05)
    # the step at 5 us comes after the 2 us ramp, at the full supply
    assert figures["vdd_start_v"] == pytest.approx(1.8 - 0.2 * (2e-3 + 1.8 / 1000), abs=2e-3)
    assert figures["settle_us"] == pytest.approx(3.1, abs=0.02)


def test_startup_dead_reference_is_full_error(tmp_path):
    figures, failed = run_bench(tmp_path, "startup", "bias_dead.spice")
    assert not failed
    assert figures["ibias_ma"] == pytest.approx(0.001, rel=1e-2)
    assert figures["ibias_err_pct"] == 100
    assert figures["ibias_peak_ma"] == pytest.approx(0.001, rel=1e-2)
    assert "vdd_start_v" not in figures
    assert "settle_us" not in figures


def test_startup_missing_coil_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "startup", "bias_no_coil.spice")
    assert failed or "ibias_err_pct" not in figures


# transient bench

def test_tran_gain_and_bias(tmp_path):
    figures, failed = run_bench(tmp_path, "tran", "amp_biased.spice")
    assert not failed
    assert figures["gain_tran_db"] == pytest.approx(db(4), abs=0.05)
    assert figures["ibias_ma"] == pytest.approx(4.2, rel=1e-3)


def test_tran_dead_bias_reads_zero(tmp_path):
    figures, failed = run_bench(tmp_path, "tran", "amp_unbiased.spice")
    assert not failed
    assert figures["gain_tran_db"] == pytest.approx(db(4), abs=0.05)
    # 1.8 v across 1 megohm
    assert figures["ibias_ma"] == pytest.approx(1.8e-3, rel=1e-2)


def test_tran_missing_coil_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "tran", "amp_flat.spice")
    assert failed or "ibias_ma" not in figures


def test_tran_garbled_netlist_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "tran", "amp_garbled.spice")
    assert failed
    assert "gain_tran_db" not in figures


# operating-point bench

def test_bias_points_divider(tmp_path):
    figures, failed = run_bench(tmp_path, "bias_points", "bias_divider.spice", vdd=2.0)
    assert not failed
    # the 0.2 ohm supply resistor carries both dividers
    conductance = 1 / 5000 + 1 / 4000
    vdd = 2.0 / (1 + 0.2 * conductance)
    assert figures["m1_drain_v"] == pytest.approx(vdd / 5, rel=1e-3)
    assert figures["replica_v"] == pytest.approx(2 * vdd / 5, rel=1e-3)
    assert figures["cascode_gate_v"] == pytest.approx(3 * vdd / 5, rel=1e-3)
    assert figures["tank_v"] == pytest.approx(4 * vdd / 5, rel=1e-3)
    assert figures["output_v"] == pytest.approx(3 * vdd / 4, rel=1e-3)


def test_bias_points_missing_net_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "bias_points", "amp_flat.spice")
    assert failed or "m1_drain_v" not in figures


# interstage bench

def interstage_tee():
    omega = 2 * np.pi * 2.44e9

    def solve(coil, gate, test_current):
        admittance = 1 / coil
        matrix = np.array([
            [1j * omega * 0.4e-12 + admittance, -admittance, 0],
            [-admittance, admittance + 1 / 200 + 1j * omega * 1.2e-12 + 0.08, 0],
            [0, -0.08, 1 / 300],
        ], dtype=complex)
        currents = np.array([-0.05 * gate, test_current, -test_current], dtype=complex)
        return abs(np.linalg.solve(matrix, currents)[2])

    coil = 1j * omega * 2e-9 + omega * 2e-9 / 10
    short = 1j * omega * 1e-15 + 1e-6
    gain_change = db(solve(coil, 1, 0) / solve(short, 1, 0))
    noise_change = db((solve(short, 0, 1) / solve(short, 1, 0)) / (solve(coil, 0, 1) / solve(coil, 1, 0)))
    return gain_change, noise_change


def test_interstage_tee(tmp_path):
    figures, failed = run_bench(tmp_path, "interstage", "interstage_tee.spice")
    assert not failed
    gain_change, noise_change = interstage_tee()
    assert gain_change > 1 and noise_change > 1
    assert figures["lm_core_gain_db"] == pytest.approx(gain_change, abs=0.01)
    assert figures["lm_m2_noise_db"] == pytest.approx(noise_change, abs=0.01)


def test_interstage_garbled_netlist_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "interstage", "amp_garbled.spice")
    assert failed
    assert "lm_m2_noise_db" not in figures


# lna_core ratio bench: m1's current over 16 times the replica's

@pytest.mark.parametrize("case, ratio", [("core_ratio_high.spice", 1.1), ("core_ratio_low.spice", 0.9)])
def test_core_ratio_known(tmp_path, case, ratio):
    figures, failed = run_bench(tmp_path, "core_ratio", case, netlist="lna_core.spice", kit=True)
    assert not failed
    assert figures["replica_ua"] == pytest.approx(281, rel=1e-3)
    assert figures["m1_ma"] == pytest.approx(16 * 0.281 * ratio, rel=1e-3)
    assert figures["m1_over_replica"] == pytest.approx(ratio, rel=1e-3)


def test_core_ratio_garbled_netlist_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "core_ratio", "amp_garbled.spice", netlist="lna_core.spice", kit=True)
    assert failed or "m1_over_replica" not in figures


# lna_bias mirror bench: each output over iref, and the worst error against the finger ratios

@pytest.mark.parametrize("case, ratios, worst", [
    ("bias_mirror_known.spice", (12.5, 0.8, 3), 20.0),
    ("bias_mirror_rep_worst.spice", (11, 0.95, 2.9), 100 * 3 / 14),
    ("bias_mirror_buf_worst.spice", (14.7, 1.02, 2.2), 20.0),
])
def test_bias_mirror_known(tmp_path, case, ratios, worst):
    figures, failed = run_bench(tmp_path, "bias_mirror", case, netlist="lna_bias.spice", kit=True)
    assert not failed
    assert figures["iref_ua"] == pytest.approx(20, rel=1e-3)
    assert figures["rep_ratio"] == pytest.approx(ratios[0], rel=2e-3)
    assert figures["cas_ratio"] == pytest.approx(ratios[1], rel=2e-3)
    assert figures["buf_ratio"] == pytest.approx(ratios[2], rel=2e-3)
    assert figures["mirror_err_pct"] == pytest.approx(worst, abs=0.1)


def test_bias_mirror_open_reference_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "bias_mirror", "bias_mirror_iref_open.spice", netlist="lna_bias.spice", kit=True)
    assert failed
    assert "mirror_err_pct" not in figures


def test_bias_mirror_garbled_netlist_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "bias_mirror", "bias_mirror_garbled.spice", netlist="lna_bias.spice", kit=True)
    assert failed or "mirror_err_pct" not in figures


# sf_buffer gain bench: out over in at 2.44 ghz into the mixer load, and the sink current

def follower_gain_bar():
    with open(ROOT / "signoff" / "sf_buffer.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["min"] for row in rows if row["name"] == "follower_gain")


def test_sf_buffer_gain_known(tmp_path):
    figures, failed = run_bench(tmp_path, "sf_buffer_gain", "sf_buffer_known.spice", netlist="sf_buffer.spice", kit=True)
    assert not failed
    assert figures["sink_ma"] == pytest.approx(2.4, rel=1e-3)
    assert figures["out_v"] == pytest.approx(0.9, rel=1e-3)
    # the mixer load's 250 ff is driven by an ideal source here, so it takes nothing off the gain
    assert figures["gain_db"] == pytest.approx(db(0.5), abs=1e-3)


@pytest.mark.parametrize("case", ["sf_buffer_dead_sink.spice", "sf_buffer_no_follower.spice"])
def test_sf_buffer_gain_broken_block_misses(tmp_path, case):
    figures, failed = run_bench(tmp_path, "sf_buffer_gain", case, netlist="sf_buffer.spice", kit=True)
    assert not failed
    assert figures["gain_db"] < follower_gain_bar() - 10
    assert figures["sink_ma"] < 1e-3


def test_sf_buffer_gain_garbled_netlist_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "sf_buffer_gain", "amp_garbled.spice", netlist="sf_buffer.spice", kit=True)
    assert failed or "gain_db" not in figures


# cgm_ref start bench: the block alone from a supply ramp, its settled iref into a copy of
# lna_bias's fold, the supply at half of it and the settling time

def test_cgm_ref_start_settled(tmp_path):
    figures, failed = run_bench(tmp_path, "cgm_ref_start", "cgm_ref_settled.spice", netlist="cgm_ref.spice", kit=True)
    assert not failed
    assert figures["iref_ua"] == pytest.approx(20, rel=1e-3)
    assert 0.3 < figures["iref_v"] < 1.0
    # half of 20 ua at 5.05 us, with the 1 kohm load on the supply
    ramp_v = 1.8 * 5.05e-6 / 10e-6
    assert figures["vdd_start_v"] == pytest.approx(ramp_v - 0.2 * (10e-6 + ramp_v / 1000), abs=2e-3)
    # within 1 % of 20 ua from 5.099 us
    assert figures["settle_us"] == pytest.approx(5.1, abs=0.02)


def test_cgm_ref_start_late(tmp_path):
    figures, failed = run_bench(tmp_path, "cgm_ref_start", "cgm_ref_late.spice", netlist="cgm_ref.spice", kit=True)
    assert not failed
    assert figures["iref_ua"] == pytest.approx(15, rel=1e-3)
    # starts 2 us after the ramp, at the settled supply
    assert figures["vdd_start_v"] == pytest.approx(1.8 - 0.2 * (7.5e-6 + 1.8 / 1000), abs=2e-3)
    assert figures["settle_us"] == pytest.approx(12.1, abs=0.02)


def test_cgm_ref_start_dead_reads_low(tmp_path):
    figures, failed = run_bench(tmp_path, "cgm_ref_start", "cgm_ref_dead.spice", netlist="cgm_ref.spice", kit=True)
    assert not failed
    # under the iref_window row's 14 ua by far, and no start voltage or settling time
    assert figures["iref_ua"] == pytest.approx(0.001, rel=1e-2)
    assert "vdd_start_v" not in figures
    assert "settle_us" not in figures


# power-down bench: idle supply current with en low, and two wakes from en

def wake_time_us(time_constant_us, share):
    # time for an exponential tail of the given share of the settled value to fall within 1 %
    return time_constant_us * math.log(share / 0.01)


def overshoot_peak_ma(share):
    time = np.linspace(0, 0.5e-6, 200001)
    current = 4 * (1 - (1 + share) * np.exp(-time / 10e-9) + share * np.exp(-time / 500e-9))
    return current.max()


def test_powerdown_clean_wake(tmp_path):
    figures, failed = run_bench(tmp_path, "powerdown", "pd_clean.spice")
    assert not failed
    assert figures["idle_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["ibias1_ma"] == pytest.approx(4.0, rel=1e-3)
    assert figures["wake_us"] == pytest.approx(wake_time_us(0.5, 1), abs=0.015)
    assert figures["wake2_us"] == pytest.approx(wake_time_us(0.5, 1), abs=0.015)
    assert figures["wake_peak_ma"] == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("case, first, second", [
    ("pd_overshoot_first.spice", 0.5, 0.25),
    ("pd_overshoot_second.spice", 0.25, 0.5),
])
def test_powerdown_overshoot_in_both_orders(tmp_path, case, first, second):
    figures, failed = run_bench(tmp_path, "powerdown", case)
    assert not failed
    assert figures["ibias1_ma"] == pytest.approx(4.0, rel=1e-3)
    assert figures["ibias2_ma"] == pytest.approx(4.0, rel=1e-3)
    assert figures["wake_us"] == pytest.approx(wake_time_us(0.5, first), abs=0.015)
    assert figures["wake2_us"] == pytest.approx(wake_time_us(0.5, second), abs=0.015)
    assert figures["wake_peak_ma"] == pytest.approx(overshoot_peak_ma(0.5), rel=5e-3)


def test_powerdown_slowest_bias_line_sets_the_wake(tmp_path):
    figures, failed = run_bench(tmp_path, "powerdown", "pd_bias_slow.spice")
    assert not failed
    # vcas is the last to settle after the first edge, vbuf after the second
    assert figures["wake_us"] == pytest.approx(wake_time_us(0.4, 1), abs=0.015)
    assert figures["wake2_us"] == pytest.approx(wake_time_us(0.3, 1), abs=0.015)


def test_powerdown_dead_reference_never_wakes(tmp_path):
    figures, failed = run_bench(tmp_path, "powerdown", "pd_dead.spice")
    assert not failed
    assert figures["ibias1_ma"] == pytest.approx(1.0, rel=1e-3)
    assert figures["wake_us"] == 1000
    assert figures["wake2_us"] == 1000
    assert figures["idle_ua"] == pytest.approx(0, abs=1e-3)


def test_powerdown_second_wake_fails_alone(tmp_path):
    figures, failed = run_bench(tmp_path, "powerdown", "pd_once.spice")
    assert not failed
    assert figures["wake_us"] == pytest.approx(wake_time_us(0.5, 1), abs=0.015)
    assert figures["ibias2_ma"] == pytest.approx(1.0, rel=1e-3)
    assert figures["wake2_us"] == 1000


def test_powerdown_missing_coil_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "powerdown", "pd_no_ls.spice")
    assert failed


def test_powerdown_garbled_netlist_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "powerdown", "amp_garbled.spice")
    assert failed
    assert "wake_us" not in figures
