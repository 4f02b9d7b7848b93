"""Reads the trim search and the mid-scale transition out of the cal deck's transient."""

import argparse
import sys

from conversions import WaveError, column, conversions, crossings, read_table, value_at

CODE_BITS = 5
MIDSCALE = 16
READ_DELAY = 50e-9      # data is read in the middle of the valid cycle
SETTLED_V = 1e-4        # plates' difference that counts as shorted
CM_BEFORE = 5e-9        # plates' common mode is read this long before the short closes


def signed(code):
    return code - (1 << CODE_BITS) if code >> (CODE_BITS - 1) & 1 else code


def word(table, prefix, width, when, level):
    time = column(table, "time")
    return sum(1 << bit for bit in range(width) if value_at(time, column(table, f"v({prefix}{bit})"), when) > level)


def one(found, what):
    if len(found) != 1:
        raise WaveError(f"{len(found)} {what}")
    return found[0]


# SEARCH
def search(table, vdd):
    """The search's code, its length, its sampled input, the plates at its first comparison and its trials."""
    time, level = column(table, "time"), vdd / 2
    rise = one(crossings(time, column(table, "v(cal_busy)"), level, rising=True), "rises of cal_busy")
    fall = one([edge for edge in crossings(time, column(table, "v(cal_busy)"), level, rising=False) if edge > rise],
               "falls of cal_busy after its rise")
    within = lambda edges: [edge for edge in edges if rise < edge < fall]  # noqa: E731

    valid = one(within(crossings(time, column(table, "v(valid)"), level, rising=True)), "valid pulses in the search")
    hold = one(within(crossings(time, column(table, "v(sample)"), level, rising=False)), "sampling edges in the search")
    comparisons = within(crossings(time, column(table, "v(comp_clk)"), level, rising=True))
    if not comparisons or not hold < comparisons[0]:
        raise WaveError("no comparison after the search's sampling edge")
    clocks = crossings(time, column(table, "v(clk)"), level, rising=True)
    if len(clocks) < 2:
        raise WaveError("the run holds no clock period")
    period = (clocks[-1] - clocks[0]) / (len(clocks) - 1)

    def plates(when):
        return value_at(time, column(table, "v(xcore.top_p)"), when) - value_at(time, column(table, "v(xcore.top_n)"), when)

    def common_mode(when):
        return (value_at(time, column(table, "v(xcore.top_p)"), when)
                + value_at(time, column(table, "v(xcore.top_n)"), when)) / 2

    # The short closes after the hold and before the first comparison.
    closed = one([edge for edge in crossings(time, column(table, "v(cal_short)"), level, rising=True)
                  if hold < edge < comparisons[0]], "closings of the short before the first comparison")
    window = [when for when in time if closed <= when < comparisons[0]]
    unsettled = [when for when in window if abs(plates(when)) > SETTLED_V]

    def source(when):
        return value_at(time, column(table, "v(vinp_source)"), when) - value_at(time, column(table, "v(vinn_source)"), when)

    trials = []
    for edge in comparisons:
        trials.append({"time": edge,
                       "bank_p": word(table, "bank_p", 4, edge, level), "bank_n": word(table, "bank_n", 4, edge, level),
                       "half_p": value_at(time, column(table, "v(half_p)"), edge) > level,
                       "half_n": value_at(time, column(table, "v(half_n)"), edge) > level})
    return {"code": signed(word(table, "data", CODE_BITS, valid + READ_DELAY, level)),
            "valid": valid,
            "end": fall,
            "cycles": round((fall - rise) / period),
            "comparisons": len(comparisons),
            "input_mv": 1e3 * source(hold),
            "plates_mv": 1e3 * plates(comparisons[0]),
            "settle_ns": 1e9 * (max(unsettled) - closed) if unsettled else 0.0,
            "cm_shift_mv": 1e3 * (common_mode(comparisons[0]) - common_mode(closed - CM_BEFORE)),
            "trials": trials}


# TRANSITION
def applied(record):
    """The signed code on the trim pins of a conversion."""
    if record["trim_p"] and record["trim_n"]:
        raise WaveError(f"both banks set in the conversion at {record['valid'] * 1e6:.3f} us")
    return record["trim_p"] - record["trim_n"]


def transition(records):
    """The 15 to 16 transition from conversions around it: (mV, width of its bracket in mV, bracketed).

    Unbracketed, the transition lies beyond the inputs tried, and the nearest input is returned as a bound.
    """
    below = [one["input_mv"] for one in records if one["code"] < MIDSCALE]
    above = [one["input_mv"] for one in records if one["code"] >= MIDSCALE]
    return bracket(below, above, f"code {MIDSCALE}")


def bracket(below, above, what):
    """(mV, width in mV, bracketed) of a transition between inputs that read below it and above it."""
    if not below:
        return min(above), 0.0, False
    if not above:
        return max(below), 0.0, False
    low, high = max(below), min(above)
    if low >= high:
        raise WaveError(f"{what} or more at {high:.4f} mV but less at {low:.4f} mV")
    return (low + high) / 2, high - low, True


def cal_figures(table, vdd):
    found = search(table, vdd)
    records = conversions(table, vdd, after=found["end"])
    if not records:
        raise WaveError("no conversion after the search")
    for record in records:
        if applied(record) != found["code"]:
            raise WaveError(f"code {applied(record)} on the trim pins after a search that found {found['code']}")
    level, width, bracketed = transition(records)
    figures = {"cal_code": found["code"],
               "cal_cycles": found["cycles"],
               "search_comparisons": found["comparisons"],
               "search_input_mv": found["input_mv"],
               "plates_difference_mv": abs(found["plates_mv"]),
               "short_settle_ns": found["settle_ns"],
               "short_cm_shift_mv": found["cm_shift_mv"],
               "transition_mv": level,
               "transition_width_mv": width,
               "transition_bracketed": int(bracketed),
               "cal_residual_mv": abs(level)}
    return figures, found, records


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True, help="logic supply, V")
    arguments = parser.parse_args(argv)
    try:
        figures, found, records = cal_figures(read_table(arguments.table), arguments.vdd)
    except WaveError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    for trial in found["trials"]:
        print(f"* {trial['time'] * 1e6:8.3f} us  bank_p {trial['bank_p']:2d}  bank_n {trial['bank_n']:2d}"
              f"  half_p {int(trial['half_p'])}  half_n {int(trial['half_n'])}")
    for record in records:
        print(f"* {record['valid'] * 1e6:8.3f} us  input {record['input_mv']:+8.4f} mV  code {record['code']:2d}"
              f"  trim {applied(record):+d}")
    if not figures["transition_bracketed"]:
        print("* the transition lies beyond the inputs tried; cal_residual_mv is a lower bound")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
