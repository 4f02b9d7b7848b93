#!/usr/bin/env python3
"""Agreement bench: the convert deck's conversions and a trim search, on the transistors and on the model."""

import os
import sys

import blocks
import calibration
import conversions
import model

CONVERT = blocks.BENCHES / "convert.sp"
CAL = blocks.BENCHES / "cal.sp"
SEARCH_INPUT_V = 0.128     # full scale at the sampling edge of the search, as in the cal deck


def transistor_records(folder, environment, vddd):
    blocks.run_deck(folder, "convert", CONVERT, environment)
    try:
        _, records = conversions.convert_figures(conversions.read_table(folder / "convert.txt"), vddd)
    except conversions.WaveError as error:
        raise blocks.BlockError(str(error)) from None
    return records


def transistor_search(folder, environment, vddd, input_v):
    """The signed code of the cal deck's search on the transistors, with input_v at its sampling edge."""
    name = "cal" if input_v else "cal_zero"
    run = folder / name
    run.mkdir(exist_ok=True)
    blocks.run_deck(run, name, CAL, environment, parameters={"cal_input": input_v, "conversions": 0})
    try:
        return calibration.search(conversions.read_table(run / "cal.txt"), vddd)["code"]
    except conversions.WaveError as error:
        raise blocks.BlockError(str(error)) from None


def compare(records, codes):
    """Figures from the transistor records and the model's codes for the same inputs."""
    figures = {"codes_equal": 0, "conversions": 0}
    for record, code in zip(records, codes, strict=True):
        record["model"] = code
        if record["trim_p"] == 0 and record["trim_n"] == 0:
            figures["conversions"] += 1
            figures["codes_equal"] += code == record["code"]
    for side, other in (("p", "n"), ("n", "p")):
        trimmed = [one for one in records if one[f"trim_{side}"] and not one[f"trim_{other}"]]
        if trimmed:
            figures[f"trim_{side}_shift_codes"] = min((one["model"] - one["expected"] for one in trimmed), key=abs)
    return figures


def main():
    try:
        environment, folder, vddd, seed = model.whole_circuit_run(os.environ)
    except (blocks.BlockError, KeyError, ValueError) as error:
        print(f"agree: environment not set: {error}", file=sys.stderr)
        return 2
    try:
        parameters, _ = model.block_parameters(folder, environment, os.environ, seed)
        # One after another: signoff gives this run one core.
        records = transistor_records(folder, environment, vddd)
        transistor_code = transistor_search(folder, environment, vddd, SEARCH_INPUT_V)
        zero_code = transistor_search(folder, environment, vddd, 0)
        inputs = [model.differential(one["input_mv"], one["trim_p"], one["trim_n"]) for one in records]
        program = model.compile_runner(folder)
        results = compare(records, model.convert(folder, parameters, inputs, seed, program=program))
        model_code = model.cal_codes(folder, parameters, seed, 1, noiseless=True, program=program)[0]
    except (blocks.BlockError, model.ModelError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    for one in records:
        print(f"* input {one['input_mv']:+7.1f} mV  trim_p {one['trim_p']}  trim_n {one['trim_n']}"
              f"  transistors {one['code']:2d}  model {one['model']:2d}")
    print(f"* trim search on the transistors: {transistor_code:+d} with {1e3 * SEARCH_INPUT_V:g} mV at the sampling edge,"
          f" {zero_code:+d} with 0 mV; noiseless model {model_code:+d}")
    for name, value in results.items():
        print(f"{name} = {value}")
    print(f"cal_code_difference = {abs(model_code - zero_code)}")
    print(f"cal_input_code_difference = {abs(transistor_code - zero_code)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
