import math
import re

import numpy as np
import pytest

from test_benches import ROOT, db, run_bench

CODES = range(4)
STEP_DB = 20 * math.log10(2)
TONE_HZ = 2.44e9
INCIDENT_V = 6.325e-3 / 2
STEER_BENCHES = ["steer_a", "steer_b", "steer_c"]
TONE_BENCHES = ["steer_b", "steer_c"]
DECKS = {bench: (ROOT / "benches" / f"{bench}.sp").read_text() for bench in STEER_BENCHES}


def changes(bench):
    line = re.search(r'^set changes = \(((?: "\d_to_\d")+) \)$', DECKS[bench], re.M)
    assert line, bench
    return re.findall(r"\d_to_\d", line.group(1))


def tone_change(bench):
    line = re.search(r'^set tone_change = "(\d_to_\d)"$', DECKS[bench], re.M)
    assert line, bench
    return line.group(1)


def steer_param(bench, name):
    suffixes = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    value = re.search(rf"^\.param {name}=([0-9.]+)([num]?)$", DECKS[bench], re.M)
    assert value, (bench, name)
    return float(value.group(1)) * suffixes.get(value.group(2), 1)


def load_share(code, groups=(4, 2, 1), fixed=1):
    return (fixed + sum(groups[code:])) / (fixed + sum(groups))


def mixer_divider(output_ohm):
    capacitor = 1 / (2j * np.pi * TONE_HZ * 250e-15)
    return abs(capacitor / (capacitor + output_ohm))


def reflection_db(input_ohm):
    return db((input_ohm - 50) / (input_ohm + 50))


def mu_min(output_ohm):
    # the stand-ins are unilateral, so mu is 1 / |s22|, seen by port 2 through the 1 nf block
    wide = np.linspace(0.1e9, 10e9, 1981)
    impedance = output_ohm + 1 / (2j * np.pi * wide * 1e-9)
    return min(abs((impedance + 50) / (impedance - 50)))


# gain_step bench

def test_gain_step_exact_groups(tmp_path):
    figures, failed = run_bench(tmp_path, "gain_step", "steer_exact.spice")
    assert not failed
    for code in CODES:
        expected = db(8 * load_share(code) * mixer_divider(100))
        assert figures[f"gain_code{code}_db"] == pytest.approx(expected, abs=0.01)
        assert figures[f"s11_code{code}_db"] < -100
        assert figures[f"mu_code{code}"] == pytest.approx(mu_min(100), rel=1e-3)
    for code in (1, 2, 3):
        assert figures[f"step_code{code}_db"] == pytest.approx(code * STEP_DB, abs=0.001)
        assert figures[f"step_err_code{code}_db"] == pytest.approx(0, abs=0.001)
    assert figures["step_err_db"] == pytest.approx(0, abs=0.001)
    assert figures["s11_code_max_db"] < -100
    assert figures["mu_code_min"] == pytest.approx(mu_min(100), rel=1e-3)


@pytest.mark.parametrize("case, groups, fixed, worst", [
    ("steer_wide_d.spice", (4, 2, 1), 1.2, 3),
    ("steer_narrow_c.spice", (4, 2, 0.8), 1, 2),
])
def test_gain_step_worst_error_in_both_orders(tmp_path, case, groups, fixed, worst):
    errors = {code: db(load_share(0, groups, fixed) / load_share(code, groups, fixed)) - code * STEP_DB
              for code in (1, 2, 3)}
    assert max(errors, key=lambda code: abs(errors[code])) == worst
    figures, failed = run_bench(tmp_path, "gain_step", case)
    assert not failed
    for code, error in errors.items():
        assert figures[f"step_err_code{code}_db"] == pytest.approx(error, abs=0.005)
    assert figures["step_err_db"] == pytest.approx(abs(errors[worst]), abs=0.005)


@pytest.mark.parametrize("case, input_ohm, output_ohm, s11_worst, mu_worst", [
    ("steer_match_dump.spice", lambda code: 50 / (1 + 0.2 * code), lambda code: 250 - 50 * code, 3, 0),
    ("steer_match_load.spice", lambda code: 50 / (1 + 0.3 * (3 - code)), lambda code: 100 + 80 * code, 0, 3),
])
def test_gain_step_match_and_stability_worst_in_both_orders(tmp_path, case, input_ohm, output_ohm,
                                                            s11_worst, mu_worst):
    s11 = {code: reflection_db(input_ohm(code)) for code in CODES if input_ohm(code) != 50}
    mu = {code: mu_min(output_ohm(code)) for code in CODES}
    assert max(s11, key=s11.get) == s11_worst
    assert min(mu, key=mu.get) == mu_worst
    figures, failed = run_bench(tmp_path, "gain_step", case)
    assert not failed
    for code in s11:
        assert figures[f"s11_code{code}_db"] == pytest.approx(s11[code], abs=0.01)
        assert figures[f"s11_load_code{code}_db"] == pytest.approx(s11[code], abs=0.01)
    for code in CODES:
        assert figures[f"mu_code{code}"] == pytest.approx(mu[code], rel=1e-3)
    assert figures["s11_code_max_db"] == pytest.approx(s11[s11_worst], abs=0.01)
    assert figures["mu_code_min"] == pytest.approx(mu[mu_worst], rel=1e-3)


def test_gain_step_noise_rises_as_the_gain_falls(tmp_path):
    figures, failed = run_bench(tmp_path, "gain_step", "steer_exact.spice", temp=16.85)
    assert not failed
    # the matched input resistor adds the source's own noise; the 100 ohm output resistor,
    # referred through a gain of 4 times the load share, adds 0.125 / share^2
    for code in CODES:
        expected = 10 * math.log10(2 + 0.125 / load_share(code) ** 2)
        assert figures[f"nf_code{code}_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("case", ["amp_garbled.spice", "steer_no_output.spice"])
def test_gain_step_broken_netlist_fails(tmp_path, case):
    figures, failed = run_bench(tmp_path, "gain_step", case)
    assert failed


# steer benches

def ramp_response(time, time_constant, ramp):
    early = (time - time_constant * (1 - np.exp(-time / time_constant))) / ramp
    late = 1 - time_constant / ramp * (np.exp(-(time - ramp) / time_constant) - np.exp(-time / time_constant))
    return np.where(time < ramp, early, late)


def bump_peak(bench):
    # the stand-ins' bump: a 2 ns copy of the pin less a 50 ns copy, after the bench's edge
    time = np.linspace(0, 100e-9, 200001)
    edge = steer_param(bench, "edge")
    return max(ramp_response(time, 2e-9, edge) - ramp_response(time, 50e-9, edge))


def codes_of(change):
    before, after = change.split("_to_")
    return int(before), int(after)


def rising_pins(change):
    before, after = codes_of(change)
    if after > before:
        return {f"dump{group}" for group in range(before + 1, after + 1)}
    return {f"out{group}" for group in range(after + 1, before + 1)}


def pins_at_start(bench):
    # a pin's first level: its pwl's value at 0, or its dc value
    levels = {}
    for pin, value in re.findall(r"^vto_(\w+) \w+ 0 (?:pwl\(0 )?(\{vdd\}|0)(?=[ )]|$)", DECKS[bench], re.M):
        levels[pin] = value == "{vdd}"
    return levels


def test_steer_benches_make_every_ordered_pair_once():
    every = [change for bench in STEER_BENCHES for change in changes(bench)]
    assert len(every) == len(set(every)) == 12
    assert {codes_of(change) for change in every} == {(a, b) for a in CODES for b in CODES if a != b}
    for bench in STEER_BENCHES:
        sequence = changes(bench)
        assert all(codes_of(first)[1] == codes_of(second)[0] for first, second in zip(sequence, sequence[1:]))
        # the operating point is taken in the first code, which the pins' first levels set
        first = codes_of(sequence[0])[0]
        expected = {f"out{group}": group > first for group in (1, 2, 3)}
        expected |= {f"dump{group}": group <= first for group in (1, 2, 3)}
        assert pins_at_start(bench) == expected, bench
    assert {tone_change(bench) for bench in TONE_BENCHES} == {"0_to_3", "3_to_0"}
    assert all(tone_change(bench) in changes(bench) for bench in TONE_BENCHES)


@pytest.mark.parametrize("bench", STEER_BENCHES)
@pytest.mark.parametrize("case, dump1_pct, out3_pct, dump2_mv, out2_mv", [
    ("steer_dip_early.spice", 6, 3, 15, 8),
    ("steer_dip_late.spice", 2, 8, 5, 12),
])
def test_steer_dips_worst_in_both_orders(tmp_path, bench, case, dump1_pct, out3_pct, dump2_mv, out2_mv):
    figures, failed = run_bench(tmp_path, bench, case)
    assert not failed
    peak = bump_peak(bench)
    assert figures["ibias_ma"] == pytest.approx(4.0, rel=1e-3)
    dips, moves = {}, {}
    for change in changes(bench):
        rising = rising_pins(change)
        dips[change] = dump1_pct if "dump1" in rising else out3_pct if "out3" in rising else 0
        assert figures[f"ibias_dip_{change}_pct"] == pytest.approx(dips[change] * peak, rel=0.02, abs=0.2)
        # group b's pins move in a change that steers it, one at make and the other at break
        before, after = codes_of(change)
        moves[change] = max(dump2_mv, out2_mv) if min(before, after) < 2 <= max(before, after) else 0
        assert figures[f"vcas_dip_{change}_mv"] == pytest.approx(moves[change] * peak, rel=0.02, abs=0.3)
    assert figures["ibias_dip_pct"] == pytest.approx(max(dips.values()) * peak, rel=0.02, abs=0.2)
    assert figures["vcas_dip_mv"] == pytest.approx(max(moves.values()) * peak, rel=0.02, abs=0.3)


def test_steer_dip_orders_differ_in_a_bench():
    # steer_b has both a rising to_dump1 (0 to 3) and a rising to_out3 (3 to 1), so the two dip
    # cases above pick different changes there
    rising = [rising_pins(change) for change in changes("steer_b")]
    assert any("dump1" in pins for pins in rising) and any("out3" in pins for pins in rising)


def settle_after_break(read, made_share, final_share, time_constant):
    # the gain's lag after the break, against its level over the window's last 10 ns
    time = np.linspace(0, read, 250001)
    share = final_share + (made_share - final_share) * np.exp(-time / time_constant)
    level = share[time >= read - 10e-9].mean()
    ratio = share / level
    outside = (ratio < 10 ** (-0.5 / 20)) | (ratio > 10 ** (0.5 / 20))
    return 1e6 * time[outside].max(), level


@pytest.mark.parametrize("bench", TONE_BENCHES)
@pytest.mark.parametrize("case, fall_tau, rise_tau, slower", [
    ("steer_settle_down.spice", 40e-9, 10e-9, "0_to_3"),
    ("steer_settle_up.spice", 10e-9, 60e-9, "3_to_0"),
])
def test_steer_settling_in_both_orders(tmp_path, bench, case, fall_tau, rise_tau, slower):
    # groups a, b and c conduct on both sides before each break: a share of 4.5 / 8
    made = load_share(0) - 3.5 / 8
    read = steer_param(bench, "tone_read")
    expected = {"0_to_3": settle_after_break(read, made, load_share(3), fall_tau),
                "3_to_0": settle_after_break(read, made, load_share(0), rise_tau)}
    assert max(expected, key=lambda change: expected[change][0]) == slower
    change = tone_change(bench)
    settle, level = expected[change]
    figures, failed = run_bench(tmp_path, bench, case)
    assert not failed
    assert figures[f"settle_{change}_us"] == pytest.approx(settle, abs=0.002)
    assert figures["settle_step_us"] == pytest.approx(settle, abs=0.002)
    # a gain of 4 times the load share on the matched input; the tone benches' 20 ps step reads
    # the stand-ins' level 0.7 % low
    assert figures[f"level_{change}_mv"] == pytest.approx(1e3 * 4 * level * INCIDENT_V, rel=0.012)
    assert figures["ibias_dip_pct"] == pytest.approx(0, abs=0.01)
    assert figures["vcas_dip_mv"] == pytest.approx(0, abs=0.01)


def test_steer_settling_reads_past_its_limit():
    # the row's limit is 0.2 us, and the level is taken over the window's last 10 ns
    for bench in TONE_BENCHES:
        assert steer_param(bench, "tone_read") - 10e-9 >= 0.22e-6


@pytest.mark.parametrize("bench", STEER_BENCHES)
def test_steer_prints_its_make_to_break_time(tmp_path, bench):
    figures, failed = run_bench(tmp_path, bench, "steer_settle_down.spice")
    assert not failed
    assert steer_param(bench, "make_break") == pytest.approx(2.0e-6)
    assert figures["make_break_us"] == pytest.approx(1e6 * steer_param(bench, "make_break"), rel=1e-6)


@pytest.mark.parametrize("bench", STEER_BENCHES)
def test_steer_makes_before_it_breaks(tmp_path, bench):
    figures, failed = run_bench(tmp_path, bench, "steer_both_low.spice")
    assert not failed
    assert figures["ibias_dip_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("bench", STEER_BENCHES)
def test_steer_dead_bias_is_a_full_dip(tmp_path, bench):
    figures, failed = run_bench(tmp_path, bench, "steer_dead_bias.spice")
    assert not failed
    assert figures["ibias_ma"] == pytest.approx(1.0, rel=1e-3)
    assert figures["ibias_dip_pct"] == 100


@pytest.mark.parametrize("bench", TONE_BENCHES)
def test_steer_no_tone_at_the_output_gives_no_settling(tmp_path, bench):
    figures, failed = run_bench(tmp_path, bench, "steer_dead_output.spice")
    assert not failed
    assert "settle_step_us" not in figures
    assert f"settle_{tone_change(bench)}_us" not in figures


@pytest.mark.parametrize("bench", STEER_BENCHES)
@pytest.mark.parametrize("case", ["amp_garbled.spice", "steer_no_ls.spice"])
def test_steer_broken_netlist_fails(tmp_path, bench, case):
    figures, failed = run_bench(tmp_path, bench, case)
    assert failed
