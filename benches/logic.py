#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/joisar.sv", ROOT / "rtl/joisar_sar.sv"]
PARAMETERS = ROOT / "tests/cases/model_typical.params"
SEED = 1
TIMEOUT_S = 900         # the logic bench takes about 20 s
ECHOED = 40             # lines of a bench's own output repeated here; its log holds them all

# Each bench prints its figure as its last line.
BENCHES = [("logic_bench", "failures"), ("reset_test", "reset_unknowns")]


class LogicError(Exception):
    pass


def figure(output, name):
    """The count on the last line of a run's output, which must read 'name = N'."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines:
        raise LogicError(f"no output, where '{name} = N' was expected")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[-1])
    if not match:
        raise LogicError(f"last line '{lines[-1][:80]}' is not '{name} = N'")
    return int(match.group(1))


def step(command, log, timeout):
    try:
        done = subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} timed out after {timeout} s") from None
    with open(log, "a") as file:
        file.write(f"$ {' '.join(map(str, command))}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        raise LogicError(f"{command[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def simulate(folder, bench, name, timeout=TIMEOUT_S):
    """Compiles and runs one bench, whose top module is named after its file, with the model.

    Returns the figure and the other lines of its output.
    """
    source = Path(bench)
    program = folder / f"{source.stem}.vvp"
    log = folder / f"{source.stem}.log"
    log.write_text("")
    step(["iverilog", "-g2012", "-Wall", "-s", source.stem, "-o", program, *SOURCES, source], log, timeout)
    output = step(["vvp", "-n", program, f"+joisar_params={PARAMETERS}", f"+joisar_seed={SEED}"], log, timeout)
    try:
        value = figure(output, name)
    except LogicError as error:
        raise LogicError(f"{error}; see {log}") from None
    return value, [line for line in output.splitlines() if line.strip()][:-1]


def folder_from(variables, arguments):
    if variables.get("SIGNOFF_DIR"):
        return Path(variables["SIGNOFF_DIR"]).resolve()
    if len(arguments) == 1:
        return Path(arguments[0]).resolve()
    raise LogicError("set SIGNOFF_DIR or give a run folder")


def main():
    try:
        folder = folder_from(os.environ, sys.argv[1:])
        folder.mkdir(parents=True, exist_ok=True)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 2

    # A bench that can't run gives no figure, so the other one still runs.
    status = 0
    for bench, name in BENCHES:
        try:
            value, lines = simulate(folder, ROOT / "benches" / f"{bench}.sv", name)
        except LogicError as error:
            print(f"logic: {bench}: {error}", file=sys.stderr)
            status = 1
            continue
        for line in lines[:ECHOED]:
            print(f"* {line}")
        if len(lines) > ECHOED:
            print(f"* {len(lines) - ECHOED} more lines in {folder / bench}.log")
        print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
