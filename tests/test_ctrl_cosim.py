import math

import pytest

from test_benches import db, run_bench
from test_steering import STEP_DB, load_share, mixer_divider

CLOCK = 31.25e-9
CHANGES = ["0_to_3", "3_to_0", "0_to_1", "1_to_2"]
READINGS = {"code0": 0, "code3": 3, "code0_return": 0, "code1": 1, "code2": 2}

# lna_ctrl's counts under the deck's clock: ready 128 clocks after en, and 84 clocks after the
# first clock edge past a change, which comes 18.75 ns after it; the break comes 16 clocks
# before ready
WAKE_READY_US = 1e6 * 128 * CLOCK
CHANGE_READY_US = 1e6 * (18.75e-9 + 84 * CLOCK)
BREAK_READY_US = 1e6 * 16 * CLOCK

# within the bench's largest step of 5 ns and the output cells' delays
TIME_US = 0.005


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    runs = {}

    def run(case):
        if case not in runs:
            runs[case] = run_bench(tmp_path_factory.mktemp(case), "ctrl_cosim", f"{case}.spice", kit=True)
        return runs[case]
    return run


def settle_us(time_constant, start, band=0.01):
    return 1e6 * time_constant * math.log(start / band)


def gains_db(groups, fixed):
    return {reading: db(8 * load_share(code, groups, fixed) * mixer_divider(100))
            for reading, code in READINGS.items()}


def test_ready_follows_the_product_counts(bench):
    figures, failed = bench("ctrl_change_slow")
    assert not failed
    assert figures["ready_after_wake_us"] == pytest.approx(WAKE_READY_US, abs=0.002)
    for change in CHANGES:
        assert figures[f"ready_after_{change}_us"] == pytest.approx(CHANGE_READY_US, abs=0.002)


@pytest.mark.parametrize("case, margins, worst", [
    # m1's current wakes past ready; gout3's lag after 0 to 3 outlasts the dip after 1 to 2
    ("ctrl_wake_slow", {"wake": WAKE_READY_US - settle_us(0.9e-6, 1),
                        "0_to_3": BREAK_READY_US - settle_us(60e-9, 1),
                        "3_to_0": BREAK_READY_US,
                        "0_to_1": BREAK_READY_US,
                        "1_to_2": BREAK_READY_US - settle_us(50e-9, 0.04)}, "wake"),
    # vbuf sets the wake, vcas's rise after to_out1 falls two changes, m1's dip the third
    ("ctrl_change_slow", {"wake": WAKE_READY_US - settle_us(0.5e-6, 1),
                          "0_to_3": BREAK_READY_US - settle_us(0.1e-6, 0.02),
                          "3_to_0": BREAK_READY_US - settle_us(0.1e-6, 0.06),
                          "0_to_1": BREAK_READY_US - settle_us(0.1e-6, 0.02),
                          "1_to_2": BREAK_READY_US}, "3_to_0"),
])
def test_ready_margin_known_and_worst_in_both_orders(bench, case, margins, worst):
    assert min(margins, key=margins.get) == worst
    figures, failed = bench(case)
    assert not failed
    for rising, margin in margins.items():
        assert figures[f"ready_margin_{rising}_us"] == pytest.approx(margin, abs=TIME_US), rising
    assert figures["ready_margin_us"] == pytest.approx(margins[worst], abs=TIME_US)


@pytest.mark.parametrize("case, groups, fixed, worst", [
    ("ctrl_wake_slow", (4, 2, 1), 1.2, "code3"),
    ("ctrl_change_slow", (4, 2, 0.8), 1, "code2"),
])
def test_gain_steps_known_and_worst_in_both_orders(bench, case, groups, fixed, worst):
    gains = gains_db(groups, fixed)
    errors = {reading: abs(gains["code0"] - gains[reading] - READINGS[reading] * STEP_DB)
              for reading in READINGS if reading != "code0"}
    assert max(errors, key=errors.get) == worst
    figures, failed = bench(case)
    assert not failed
    for reading, gain in gains.items():
        assert figures[f"gain_{reading}_db"] == pytest.approx(gain, abs=0.05), reading
    for reading, error in errors.items():
        assert figures[f"step_err_{reading}_db"] == pytest.approx(error, abs=0.02), reading
    assert figures["step_err_db"] == pytest.approx(errors[worst], abs=0.02)


def test_dead_bias_fails_every_margin(bench):
    figures, failed = bench("ctrl_dead")
    assert not failed
    assert figures["ibias_ma"] == pytest.approx(1.0, rel=1e-3)
    for rising in ["wake"] + CHANGES:
        assert figures[f"ready_margin_{rising}_us"] == -1000
    assert figures["ready_margin_us"] == -1000


def test_failed_compile_fails(tmp_path):
    # a root without the rtl: iverilog finds no source, and the logic never drives a pin
    figures, failed = run_bench(tmp_path, "ctrl_cosim", "ctrl_change_slow.spice", kit=True, root=tmp_path)
    assert failed
    assert figures.get("ready_margin_us", -1) < 0


def test_garbled_netlist_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "ctrl_cosim", "amp_garbled.spice", kit=True)
    assert failed
