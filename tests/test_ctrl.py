import os
import subprocess
import sys
from pathlib import Path

import pytest

from rtl import ctrl_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "lna_ctrl.sv"
FAULT = ROOT / "tests" / "faults" / "ctrl_break_before_make.patch"


def case(name):
    return (CASES / name).read_text()


def variant(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "lna_ctrl.sv"
    path.write_text(text.replace(old, new))
    return path


def run(tmp_path, rtl):
    return ctrl_bench.run_benches(rtl, tmp_path / "run")


# reading the benches' output

def test_counts_known():
    assert ctrl_bench.read_counts(case("ctrl_check_failing.log"), ["failures", "clocks"]) == {
        "failures": 7, "clocks": 35436}
    assert ctrl_bench.read_counts(case("ctrl_reset_failing.log"), ["unknown", "samples"]) == {
        "unknown": 100, "samples": 405}


@pytest.mark.parametrize("name", ["ctrl_check_garbled.log", "ctrl_check_twice.log",
                                  "ctrl_check_truncated.log", "ctrl_check_negative.log"])
def test_counts_bad(name):
    with pytest.raises(ValueError):
        ctrl_bench.read_counts(case(name), ["failures", "clocks"])


def test_counts_empty():
    with pytest.raises(ValueError):
        ctrl_bench.read_counts("", ["failures"])


@pytest.mark.parametrize("reset, check, failures, unknown", [
    ("ctrl_reset_failing.log", "ctrl_check_clean.log", 3, 100),
    ("ctrl_reset_clean.log", "ctrl_check_failing.log", 7, 0),
    ("ctrl_reset_failing.log", "ctrl_check_failing.log", 10, 100),
])
def test_failures_of_both_benches(monkeypatch, tmp_path, reset, check, failures, unknown):
    outputs = {ctrl_bench.RESET_BENCH: case(reset), ctrl_bench.CHECK_BENCH: case(check)}
    monkeypatch.setattr(ctrl_bench, "simulate", lambda bench, rtl, folder, *rest: outputs[bench])
    assert ctrl_bench.run_benches(RTL, tmp_path) == {"failures": failures, "unknown": unknown}


@pytest.mark.parametrize("check", ["ctrl_check_short.log", "ctrl_check_unmodelled.log"])
def test_short_run_fails(monkeypatch, tmp_path, check):
    outputs = {ctrl_bench.RESET_BENCH: case("ctrl_reset_clean.log"),
               ctrl_bench.CHECK_BENCH: case(check)}
    monkeypatch.setattr(ctrl_bench, "simulate", lambda bench, rtl, folder, *rest: outputs[bench])
    with pytest.raises(RuntimeError):
        ctrl_bench.run_benches(RTL, tmp_path)


# the benches on lna_ctrl and on broken copies of it

def test_clean(tmp_path):
    assert run(tmp_path, RTL) == {"failures": 0, "unknown": 0}


def test_break_before_make_fault(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "lna_ctrl.sv").write_text(RTL.read_text())
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True,
                   capture_output=True)
    assert run(tmp_path, tmp_path / "rtl" / "lna_ctrl.sv")["failures"] > 0


@pytest.mark.parametrize("old, new", [
    ("MAKE_BREAK_COUNT = 64", "MAKE_BREAK_COUNT = 32"),
    ("MAKE_BREAK_COUNT = 64", "MAKE_BREAK_COUNT = 128"),
    ("WAKE_COUNT = 128", "WAKE_COUNT = 64"),
    ("WAKE_COUNT = 128", "WAKE_COUNT = 256"),
    ("SETTLE_COUNT = 16", "SETTLE_COUNT = 8"),
    ("SETTLE_COUNT = 16", "SETTLE_COUNT = 32"),
    # the old side kept at the break
    ("to_out <= load_side(code_now);", "to_out <= ~load_side(code_now);"),
    # a code taken on its first synchronised sample, and on two
    ("code_same && code_sync == code_last && ", ""),
    ("code_same && ", ""),
    # a take left pending by a power-down
    ("en_last && code_same", "code_same"),
    # the code registers clocked in power-down, by the free clock and without their enable
    ("  always_ff @(posedge held_clk or negedge rst_n)\n    if (!rst_n) begin\n      code_meta <= '0;\n"
     "      code_sync <= '0;\n      code_last <= '0;\n      code_same <= 1'b0;\n    end else if (en) begin",
     "  always_ff @(posedge clk or negedge rst_n)\n    if (!rst_n) begin\n      code_meta <= '0;\n"
     "      code_sync <= '0;\n      code_last <= '0;\n      code_same <= 1'b0;\n    end else begin"),

    # ready held a clock longer after en falls, and raised on the stale count at a wake
    ("ready <= en && en_last && ", "ready <= en_last && "),
    ("ready <= en && en_last && ", "ready <= en && "),
])
def test_broken_copy_fails(tmp_path, old, new):
    figures = run(tmp_path, variant(tmp_path, old, new))
    assert figures["failures"] > 0


def test_open_clock_gate_still_holds(tmp_path):
    # the gate saves power; the enables alone keep every held register still with en low
    figures = run(tmp_path, variant(tmp_path, "if (!clk) gate_open = en;", "if (!clk) gate_open = 1'b1;"))
    assert figures["failures"] == 0


def test_unreset_output_is_unknown(tmp_path):
    figures = run(tmp_path, variant(tmp_path, "      to_dump <= 3'b000;\n", ""))
    assert figures["unknown"] > 0


# the command that signoff runs

def command(rtl, tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "rtl" / "ctrl_bench.py"), str(rtl)],
                          capture_output=True, text=True, cwd=ROOT,
                          env={"PATH": os.environ["PATH"],
                               "SIGNOFF_DIR": str(tmp_path)})


def test_command_prints_figures(tmp_path):
    result = command(RTL, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown = 0"]


@pytest.mark.parametrize("rtl", [CASES / "ctrl_garbled.sv", CASES / "ctrl_absent.sv"])
def test_command_fails_on_bad_rtl(tmp_path, rtl):
    result = command(rtl, tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
