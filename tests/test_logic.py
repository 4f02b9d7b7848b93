import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

LOGIC = ROOT / "benches/logic.py"


def bench(tmp_path, name, body):
    path = tmp_path / f"{name}.sv"
    path.write_text(f"module {name};\n{body}\nendmodule\n")
    return path


# READING THE OUTPUT
def test_good_output_gives_its_count():
    output = "transfer: transitions from -120.8 to 118.9 mV\nFAIL ramp: code 4 for -88.077 mV\nfailures = 1\n\n"
    assert logic.figure(output, "failures") == 1
    assert logic.figure("reset_unknowns = 0\n", "reset_unknowns") == 0


@pytest.mark.parametrize("output", [
    "",
    "transfer: transitions from -120.8 to 118.9 mV\n",
    "failures = 0\nFAIL long idle: 1 valid pulses with no start\n",
    "reset_unknowns = 0\n",
])
def test_missing_line_is_refused(output):
    with pytest.raises(logic.LogicError):
        logic.figure(output, "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = 1x", "failures = -1", "failures = 2.5", "failures: 0"])
def test_garbled_number_is_refused(line):
    with pytest.raises(logic.LogicError):
        logic.figure(f"{line}\n", "failures")


# RUNS THAT DO NOT FINISH
def test_crashed_run_is_refused_after_a_good_line(tmp_path):
    source = bench(tmp_path, "crash", 'initial begin $display("failures = 0"); $fatal(1, "stopped"); end')
    with pytest.raises(logic.LogicError, match="vvp exited"):
        logic.simulate(tmp_path, source, "failures")


def test_run_that_ends_early_is_refused(tmp_path):
    source = bench(tmp_path, "early", 'initial begin $display("FAIL ramp: cut short"); $finish(0); end')
    with pytest.raises(logic.LogicError, match="not 'failures = N'"):
        logic.simulate(tmp_path, source, "failures")


def test_compile_failure_is_refused(tmp_path):
    source = bench(tmp_path, "broken", "initial begin $display(\"failures = 0\") end")
    with pytest.raises(logic.LogicError, match="iverilog exited"):
        logic.simulate(tmp_path, source, "failures")


def test_hanging_run_times_out(tmp_path):
    source = bench(tmp_path, "hang", "logic tick = 1'b0;\nalways #1 tick = !tick;")
    with pytest.raises(logic.LogicError, match="timed out"):
        logic.simulate(tmp_path, source, "failures", timeout=2)


def test_missing_tool_gives_no_figure(tmp_path):
    done = subprocess.run([sys.executable, str(LOGIC), str(tmp_path / "run")], capture_output=True, text=True,
                          env={"PATH": str(tmp_path)}, cwd=ROOT)
    assert done.returncode != 0
    assert "not found" in done.stderr
    assert " = " not in done.stdout


# THE REAL BENCHES
def test_benches_pass_on_the_rtl(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, str(LOGIC)], capture_output=True, text=True, env=environment, cwd=ROOT,
                          timeout=logic.TIMEOUT_S)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "failures = 0" in lines, done.stdout
    assert "reset_unknowns = 0" in lines, done.stdout
