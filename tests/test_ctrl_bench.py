# ----------------------------------------------------------------------------
# test_ctrl_bench.py   known-answer tests of the controller bench runner
# ----------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import ctrl_bench  # noqa: E402

PASSED = """\
checks = 8447774
conversions = 15191
invalid_frames = 1162
pin_events = 399
resets = 8
failures = 0
- tb/damsac_ctrl_tb.sv:584: Verilog $finish
- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28
- Verilator: $finish at 620ms; walltime 3.598 s; speed 172.874 ms/s
"""

FAILED = """\
FAIL 164.3750 us, frame 4 cycle 14 H, 10 bits: code 000 for vin -0.7976563 V at gain 1, ideal 004
FAIL 21.8750 us, frame 1 cycle 5 H, 10 bits: phi_2s is 1, the timing table has 0
FAIL 41161.8750 us, frame 1029 cycle 13 H, 9 bits: valid is 1, expected 0
checks = 8447774
conversions = 15191
invalid_frames = 1162
pin_events = 399
resets = 8
failures = 3
"""

RESET = """\
UNKNOWN valid is x at 51.300 us, rst_n 1
samples = 4222
valid_pulses = 2
unknown_outputs = 1
tb/damsac_ctrl_reset_tb.sv:140: $finish called at 211250000 (1ps)
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_passing_bench_reads_zero():
    assert ctrl_bench.figure(PASSED, "failures") == 0


def test_failing_bench_reads_its_count():
    assert ctrl_bench.figure(FAILED, "failures") == 3


def test_reset_test_reads_its_count():
    assert ctrl_bench.figure(RESET, "unknown_outputs") == 1


@pytest.mark.parametrize("text", [
    "",
    "checks = 10\n",
    "FAIL 1.0 us: pre is 0\n",
    PASSED.replace("failures = 0", "failures = 0x"),
    PASSED.replace("failures = 0", "failures = "),
    PASSED.replace("failures = 0", "failures = -1"),
    PASSED.replace("failures = 0", "failures = 1.5"),
    PASSED.replace("failures = 0", "failures = nan"),
    PASSED.replace("failures = 0\n", "failures = 0\nconversions = 15191\n"),
    PASSED.replace("checks = 8447774", "failures = 0"),
    PASSED.replace("failures = 0", "failure = 0"),
])
def test_garbled_or_missing_figure_is_refused(text):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.figure(text, "failures")


def test_figure_of_the_other_bench_is_refused():
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.figure(RESET, "failures")


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench, name", [("ctrl", "failures"), ("reset", "unknown_outputs")])
def test_each_bench_builds_from_the_rtl_in_its_own_folder(tmp_path, bench, name):
    build, run, figure = ctrl_bench.commands(bench, tmp_path)
    assert figure == name
    assert ctrl_bench.RTL in build
    assert str(tmp_path / "obj") in " ".join(build + run)
    assert not any("march" in word for word in build)


def test_unknown_bench_is_refused(tmp_path):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.commands("flow", tmp_path)


# ----------------------------------------------------------------------------
# Exit status
# ----------------------------------------------------------------------------

def fake(monkeypatch, build_status, run_status, output):
    answers = iter([(build_status, "build log\n"), (run_status, output)])
    monkeypatch.setattr(ctrl_bench, "execute", lambda command, log: next(answers))


def test_clean_run_exits_zero_and_passes_the_output_on(monkeypatch, tmp_path, capsys):
    fake(monkeypatch, 0, 0, FAILED)
    assert ctrl_bench.main(["ctrl", "--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out == FAILED


@pytest.mark.parametrize("build_status, run_status, output", [
    (1, 0, PASSED),
    (0, 1, PASSED),
    (0, -11, FAILED),
    (0, 0, PASSED.replace("failures = 0", "failures = ?")),
    (0, 0, ""),
])
def test_failed_build_run_or_output_exits_non_zero(monkeypatch, tmp_path, build_status,
                                                   run_status, output):
    fake(monkeypatch, build_status, run_status, output)
    assert ctrl_bench.main(["ctrl", "--dir", str(tmp_path)]) != 0


@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus is not installed")
def test_reset_test_runs_clean(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    assert ctrl_bench.main(["reset", "--dir", str(tmp_path)]) == 0
    assert ctrl_bench.figure(capsys.readouterr().out, "unknown_outputs") == 0
