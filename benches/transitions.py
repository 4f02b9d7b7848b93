#!/usr/bin/env python3
"""Transitions bench: five code transitions on the transistors and on the model, at one corner."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import blocks
import calibration
import conversions
import model

DECK = blocks.BENCHES / "transitions.sp"
LOWER_CODES = (0, 14, 15, 16, 30)   # a transition is named by the code below it
DECK_SHARES = ((0, 14, 15), (16, 30))   # two decks side by side, so the bench takes two cores
MODEL_SPAN_MV = 8.0                 # the model's bisection, each side of the ideal transition
MODEL_RESOLUTION_MV = 0.001
HALF_WIDTH_MV = 0.4                 # the transistors' bisection, each side of the model's transition
STEPS = 5                           # conversions a transition on the transistors, to 1/32 of the interval
LOGGED_MV = 0.005                   # the log and the waveform each print six digits


class TransitionError(Exception):
    pass


def name(lower):
    return f"{lower}|{lower + 1}"


def ideal_mv(lower):
    return (lower + 1 - conversions.CODES // 2) * conversions.LSB_MV


# MODEL
def model_transitions(folder, parameters, program=None):
    """{lower code: transition in mV} of the noiseless model, each bisected to MODEL_RESOLUTION_MV.

    Each round converts the middle of every interval once, so all of them halve in one run.
    """
    program = program or model.compile_runner(folder)
    brackets = {lower: [ideal_mv(lower) - MODEL_SPAN_MV, ideal_mv(lower) + MODEL_SPAN_MV] for lower in LOWER_CODES}

    def above(levels):
        lines = [model.conversion_line(*model.differential(level)) for _, level in levels]
        codes = model.run_lines(folder, program, parameters, lines, 1, noiseless=True, tag="transitions")
        return [code > lower for (lower, _), code in zip(levels, codes, strict=True)]

    def beyond(lower):
        return TransitionError(f"the model's {name(lower)} transition lies beyond ±{MODEL_SPAN_MV:g} mV"
                               f" of {ideal_mv(lower):+g} mV")

    return model.bisected(brackets, above, MODEL_RESOLUTION_MV, beyond)


# TRANSISTORS
def transition(records, lower):
    """(mV, width of its interval in mV, bracketed) for the transition above `lower` from conversions about it.

    Unbracketed, the transition lies beyond the inputs tried, and the nearest input is returned as a bound.
    """
    if not records:
        raise TransitionError(f"no conversion about {name(lower)}")
    for one in records:
        if one["code"] not in (lower, lower + 1):
            raise TransitionError(f"code {one['code']} at {one['input_mv']:+.4f} mV, next to {name(lower)}")
    below = [one["input_mv"] for one in records if one["code"] == lower]
    above = [one["input_mv"] for one in records if one["code"] == lower + 1]
    try:
        return calibration.bracket(below, above, f"code {lower + 1}")
    except conversions.WaveError as error:
        raise TransitionError(str(error)) from None


def logged_conversions(log):
    """(transition index, lower code, input in mV, code) for each conversion that the deck's control script read."""
    found = []
    for index, lower, level, code in re.findall(
            r"(?m)^transition (\d+) lower (\d+) input (\S+) code (\d+)\s*$", log):
        try:
            found.append((int(index), int(lower), 1e3 * float(level), int(code)))
        except ValueError:
            raise TransitionError(f"the deck logged the input '{level}'") from None
    return found


def transistor_transitions(records, logged, lowers, steps):
    """{lower code: (mV, width, bracketed)} from one deck's conversions, `steps` a transition in the order of `lowers`.

    The control script chose each input from the code it read, so its log must agree with the waveform.
    """
    if len(records) != len(lowers) * steps:
        raise TransitionError(f"{len(records)} conversions where {len(lowers) * steps} were expected")
    if len(logged) != len(records):
        raise TransitionError(f"the deck logged {len(logged)} of {len(records)} conversions")
    for number, (record, (index, lower, level, code)) in enumerate(zip(records, logged)):
        if (index, lower) != (number // steps, lowers[number // steps]):
            raise TransitionError(f"conversion {number} logged for transition {index} at code {lower}")
        if code != record["code"] or abs(level - record["input_mv"]) > LOGGED_MV:
            raise TransitionError(f"conversion {number}: the deck read code {code} at {level:+.4f} mV,"
                                  f" the waveform holds {record['code']} at {record['input_mv']:+.4f} mV")
    return {lower: transition(records[index * steps:(index + 1) * steps], lower)
            for index, lower in enumerate(lowers)}


def transistor_run(folder, environment, vddd, starts_mv, lowers):
    """The deck's bisections of `lowers`, each about its start in starts_mv, run in a folder of their own."""
    folder.mkdir(exist_ok=True)
    settings = {"half_width": HALF_WIDTH_MV * 1e-3, "steps": STEPS, "transitions": len(lowers)}
    for index, lower in enumerate(lowers):
        settings[f"lower_{index}"] = lower
        settings[f"start_{index}"] = f"{starts_mv[lower] * 1e-3:.9f}"
    log = blocks.run_deck(folder, "transitions", DECK, environment, parameters=settings)
    if not re.search(r"(?m)^transitions done\s*$", log):
        raise TransitionError("the transitions deck did not finish")
    try:
        records = conversions.conversions(conversions.read_table(folder / "transitions.txt"), vddd)
    except conversions.WaveError as error:
        raise TransitionError(str(error)) from None
    return transistor_transitions(records, logged_conversions(log), lowers, STEPS)


def transistor_transitions_side_by_side(folder, environment, vddd, starts_mv):
    with ThreadPoolExecutor(max_workers=len(DECK_SHARES)) as pool:
        runs = [pool.submit(transistor_run, folder / f"transitions_{index}", environment, vddd, starts_mv, lowers)
                for index, lowers in enumerate(DECK_SHARES)]
        found = {}
        for run in runs:
            found.update(run.result())
    return found


# FIGURES
def differences(model_mv, transistors):
    """{lower code: model less transistors, mV}; every transition must be in both."""
    if set(model_mv) != set(transistors):
        raise TransitionError(f"transitions {sorted(model_mv)} on the model, {sorted(transistors)} on the transistors")
    return {lower: model_mv[lower] - transistors[lower][0] for lower in model_mv}


def largest(values):
    if not values:
        raise TransitionError("no transition")
    return max(abs(value) for value in values.values())


def main():
    try:
        environment, folder, vddd, seed = model.whole_circuit_run(os.environ)
    except (blocks.BlockError, KeyError, ValueError) as error:
        print(f"transitions: environment not set: {error}", file=sys.stderr)
        return 2
    try:
        parameters, figures = model.block_parameters(folder, environment, os.environ, seed)
        model_mv = model_transitions(folder, parameters)
        transistors = transistor_transitions_side_by_side(folder, environment, vddd, model_mv)
        found = differences(model_mv, transistors)
        worst = largest(found)
    except (blocks.BlockError, model.ModelError, TransitionError) as error:
        print(f"transitions: {error}", file=sys.stderr)
        return 1
    print("* model parameters: " + ", ".join(f"{key} {figures[key]:.2f}" for key in figures if key.startswith("c_")))
    print("* transition   transistors mV   model mV   model less transistors mV")
    for lower in LOWER_CODES:
        level, width, bracketed = transistors[lower]
        print(f"* {name(lower):>6}   {level:+12.4f}   {model_mv[lower]:+10.4f}   {found[lower]:+8.4f}"
              + (f"   interval {width:.4f} mV" if bracketed else "   beyond the inputs tried, a bound"))
    print(f"transition_difference_mv = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
