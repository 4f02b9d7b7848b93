#!/usr/bin/env python3
"""Model bench: block simulations, then the real-number model over a ramp."""

import os
import subprocess
import sys
from pathlib import Path

import blocks
import linearity

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/joisar.sv", ROOT / "rtl/joisar_sar.sv", ROOT / "benches/model_run.sv"]
COMMON_MODE = 0.9
RAMP_POINTS = 4096
RAMP_MV = 136.0        # one LSB past each end of the full scale


class ModelError(Exception):
    pass


def convert(folder, parameters, inputs, seed):
    """Codes of the model for [(vinp, vinn, trim_p, trim_n)], one conversion each."""
    program = folder / "model.vvp"
    listing = folder / "model_inputs.txt"
    codes = folder / "model_codes.txt"
    listing.write_text("".join(f"{p:.7f} {n:.7f} {tp} {tn}\n" for p, n, tp, tn in inputs))
    codes.unlink(missing_ok=True)
    steps = [["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, SOURCES)],
             ["vvp", "-n", str(program), f"+joisar_params={parameters}", f"+joisar_seed={seed}",
              f"+inputs={listing}", f"+codes={codes}"]]
    with open(folder / "model.log", "w") as log:
        for step in steps:
            done = subprocess.run(step, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise ModelError(f"{step[0]} exited with {done.returncode}; see {folder / 'model.log'}")
    if "FATAL" in (folder / "model.log").read_text(errors="replace"):
        raise ModelError(f"the model stopped; see {folder / 'model.log'}")
    found = linearity.read_codes(codes) if codes.exists() else []
    if len(found) != len(inputs):
        raise ModelError(f"{len(found)} codes for {len(inputs)} inputs")
    return found


def differential(input_mv, trim_p=0, trim_n=0):
    half = input_mv * 1e-3 / 2
    return (COMMON_MODE + half, COMMON_MODE - half, trim_p, trim_n)


def block_parameters(folder, environment, variables, seed):
    """Runs the block simulations and writes the model's parameter file; returns its path and figures."""
    figures = blocks.parameters(folder, environment)
    path = folder / "joisar.params"
    blocks.write_parameters(path, figures, f"corner {variables.get('SIGNOFF_CORNER', '?')}, seed {seed}")
    return path, figures


def seed_from(variables):
    text = variables.get("SIGNOFF_SEED", "")
    return int(text) if text.strip() else 1


def main():
    try:
        environment = blocks.environment_from(os.environ)
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        seed = seed_from(os.environ)
    except (blocks.BlockError, KeyError, ValueError) as error:
        print(f"model: environment not set: {error}", file=sys.stderr)
        return 2
    try:
        parameters, figures = block_parameters(folder, environment, os.environ, seed)
        inputs = [differential(level) for level in linearity.ramp(RAMP_POINTS, -RAMP_MV, RAMP_MV)]
        dnl, inl = linearity.linearity(convert(folder, parameters, inputs, seed))
    except (blocks.BlockError, linearity.LinearityError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in ("offset_mv", "trim_p_step_mv", "trim_n_step_mv", "noise_mv", "c_parasitic_ff"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"dnl_lsb = {abs(linearity.worst(dnl)):.4f}")
    print(f"inl_lsb = {abs(linearity.worst(inl)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
