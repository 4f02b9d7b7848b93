#!/usr/bin/env python3
"""Model bench: block simulations, then the real-number model over a ramp and in trim searches."""

import math
import os
import sys
from pathlib import Path

import blocks
import icarus
import linearity

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches/model_run.sv"
SOURCES = [*icarus.MODEL_SOURCES, RUNNER]
COMMON_MODE = 0.9
RAMP_POINTS = 4096
RAMP_MV = 136.0        # one LSB past each end of the full scale
MIDSCALE = 16

# The figure is the worst of the searches, so their count sets the rarest
# result it sees. An outcome of 0.5 % probability is missed by 1,000
# searches with a chance of 0.7 %, for about 1.5 s of simulation.
SEARCHES = 1000
BRACKET_MV = 64.0      # the 15 to 16 transition is sought within this of zero
RESOLUTION_MV = 0.005

ModelError = icarus.SimulationError


# RUNS
def read_integers(path):
    try:
        words = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    values = []
    for number, word in enumerate(words, start=1):
        try:
            values.append(int(word))
        except ValueError:
            raise ModelError(f"{path}:{number}: '{word}' is not a code") from None
    return values


def compile_runner(folder):
    log = Path(folder) / "model.log"
    log.write_text("")
    return icarus.compile_bench(folder, RUNNER, log)


def run_lines(folder, program, parameters, lines, seed, noiseless=False, tag="model"):
    """Results of the model runner for its input lines, one a line, kept in TAG_inputs.txt and TAG_codes.txt."""
    listing = Path(folder) / f"{tag}_inputs.txt"
    results = Path(folder) / f"{tag}_codes.txt"
    listing.write_text("".join(f"{line}\n" for line in lines))
    results.unlink(missing_ok=True)
    plusargs = [f"joisar_params={parameters}", f"joisar_seed={seed}", f"inputs={listing}", f"codes={results}"]
    if noiseless:
        plusargs.append("joisar_noiseless")
    icarus.run(program, plusargs, Path(folder) / "model.log")
    found = read_integers(results) if results.exists() else []
    if len(found) != len(lines):
        raise ModelError(f"{len(found)} results for {len(lines)} inputs")
    return found


def conversion_line(vinp, vinn, trim_p, trim_n):
    return f"{vinp:.7f} {vinn:.7f} {trim_p} {trim_n}"


def convert(folder, parameters, inputs, seed, noiseless=False, program=None, tag="model"):
    """Codes of the model for [(vinp, vinn, trim_p, trim_n)], one conversion each.

    `program` is the runner from compile_runner, compiled here when not given.
    """
    lines = [conversion_line(*one) for one in inputs]
    return run_lines(folder, program or compile_runner(folder), parameters, lines, seed, noiseless, tag)


def differential(input_mv, trim_p=0, trim_n=0):
    half = input_mv * 1e-3 / 2
    return (COMMON_MODE + half, COMMON_MODE - half, trim_p, trim_n)


# TRIM SEARCH
def trims(code):
    """trim_p and trim_n for a signed search code."""
    if not -15 <= code <= 15:
        raise ModelError(f"search code {code} lies outside -15 to +15")
    return (code, 0) if code > 0 else (0, -code)


def cal_codes(folder, parameters, seed, searches, noiseless=False, program=None):
    """Signed codes of `searches` trim searches in a row, with the comparator noise seeded by `seed`."""
    if searches < 1:
        raise ModelError("no search asked for")
    codes = run_lines(folder, program or compile_runner(folder), parameters, ["cal"] * searches, seed, noiseless)
    for code in codes:
        trims(code)
    return codes


def transitions_mv(folder, parameters, codes, program=None):
    """The noiseless 15 to 16 transition in mV with each distinct search code on the trim pins.

    Each round converts the middle of every bracket once, so every bracket halves in each run.
    """
    distinct = sorted(set(codes))
    if not distinct:
        raise ModelError("no search code")
    program = program or compile_runner(folder)

    def upper(levels):
        lines = [conversion_line(*differential(level, *trims(code))) for code, level in levels]
        return [found >= MIDSCALE for found in run_lines(folder, program, parameters, lines, 1, noiseless=True)]

    def beyond(code):
        return ModelError(f"the 15 to 16 transition with code {code:+d} lies beyond ±{BRACKET_MV:g} mV")

    return bisected({code: [-BRACKET_MV, BRACKET_MV] for code in distinct}, upper, RESOLUTION_MV, beyond)


def bisected(brackets, above, resolution_mv, beyond):
    """{key: transition in mV} from brackets {key: [low, high]} halved to under resolution_mv.

    above([(key, mV), ...]) tells for each input whether its code lies above the key's
    transition, and each round asks it once for every bracket. beyond(key) is the error
    raised when a bracket's ends do not hold its transition.
    """
    ends = [(key, end) for key, bracket in brackets.items() for end in bracket]
    for (key, end), high in zip(ends, above(ends), strict=True):
        if high != (end == brackets[key][1]):
            raise beyond(key)
    widest = max(high - low for low, high in brackets.values())
    for _ in range(math.ceil(math.log2(widest / resolution_mv))):
        middles = [(key, sum(bracket) / 2) for key, bracket in brackets.items()]
        for (key, middle), high in zip(middles, above(middles), strict=True):
            brackets[key][1 if high else 0] = middle
    return {key: sum(bracket) / 2 for key, bracket in brackets.items()}


def worst_residual(codes, transitions):
    """The largest |transition| over the searches; every code must have its transition."""
    if not codes:
        raise ModelError("no search code")
    missing = sorted(set(codes) - set(transitions))
    if missing:
        raise ModelError(f"no transition for codes {missing}")
    return max(abs(transitions[code]) for code in codes)


# BENCH
def block_parameters(folder, environment, variables, seed):
    """Runs the block simulations and writes the model's parameter file; returns its path and figures."""
    figures = blocks.parameters(folder, environment)
    path = folder / "joisar.params"
    blocks.write_parameters(path, figures, f"corner {variables.get('SIGNOFF_CORNER', '?')}, seed {seed}")
    return path, figures


def seed_from(variables):
    text = variables.get("SIGNOFF_SEED", "")
    return int(text) if text.strip() else 1


def whole_circuit_run(variables):
    """The environment, run folder, logic supply and seed that signoff gives a whole-circuit command bench."""
    return (blocks.environment_from(variables), Path(variables["SIGNOFF_DIR"]).resolve(),
            float(variables["SIGNOFF_VDDD"]), seed_from(variables))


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
        program = compile_runner(folder)
        # The ramp keeps files of its own, which the datasheet's transfer plot reads.
        dnl, inl = linearity.linearity(convert(folder, parameters, inputs, seed, program=program, tag="ramp"))
        codes = cal_codes(folder, parameters, seed, SEARCHES, program=program)
        transitions = transitions_mv(folder, parameters, codes, program=program)
        residual = worst_residual(codes, transitions)
    except (blocks.BlockError, linearity.LinearityError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in ("offset_mv", "trim_p_step_mv", "trim_n_step_mv", "half_p_step_mv", "half_n_step_mv",
                 "noise_mv", "c_parasitic_ff"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"dnl_lsb = {abs(linearity.worst(dnl)):.4f}")
    print(f"inl_lsb = {abs(linearity.worst(inl)):.4f}")
    print("* searches with the model's comparator noise, the .noise estimate, because devices are silent in transient")
    for code in sorted(transitions):
        print(f"* code {code:+3d}  {codes.count(code):4d} searches  transition {transitions[code]:+.4f} mV")
    print(f"cal_searches = {len(codes)}")
    print(f"cal_distinct_codes = {len(transitions)}")
    print(f"cal_residual_mv = {residual:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
