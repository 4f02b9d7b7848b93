import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402
import transitions  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "model_ideal.params"
LSB_MV = 132.3 / 16          # the ideal model's 1-unit step, Vr / 16


def record(input_mv, code):
    return {"input_mv": input_mv, "code": code}


def bisected(lower, level_mv, start_mv, steps=transitions.STEPS):
    """The records and log lines of the deck's bisection about start_mv for a transition at level_mv."""
    low, high = start_mv - transitions.HALF_WIDTH_MV, start_mv + transitions.HALF_WIDTH_MV
    records = []
    value = start_mv
    for _ in range(steps):
        code = lower + 1 if value > level_mv else lower
        records.append(record(value, code))
        if code > lower:
            high = value
        else:
            low = value
        value = (low + high) / 2
    return records


def deck_run(levels_mv, starts_mv, lowers):
    records, log = [], []
    for index, lower in enumerate(lowers):
        found = bisected(lower, levels_mv[lower], starts_mv[lower])
        records += found
        log += [f"transition {index} lower {lower} input {one['input_mv'] * 1e-3:.9g} code {one['code']}"
                for one in found]
    return records, "\n".join(["ngspice", *log, "transitions done"]) + "\n"


# MODEL
def test_ideal_model_transitions(tmp_path):
    found = transitions.model_transitions(tmp_path, IDEAL)
    assert sorted(found) == sorted(transitions.LOWER_CODES)
    for lower, level in found.items():
        assert level == pytest.approx((lower + 1 - 16) * LSB_MV, abs=0.002)


def test_model_transition_moves_with_the_offset(tmp_path):
    lines = ["offset_mv = 3" if line.startswith("offset_mv") else line for line in IDEAL.read_text().splitlines()]
    parameters = tmp_path / "offset.params"
    parameters.write_text("\n".join(lines) + "\n")
    assert transitions.model_transitions(tmp_path, parameters)[15] == pytest.approx(3, abs=0.002)


def test_garbled_model_parameters_fail(tmp_path):
    parameters = tmp_path / "garbled.params"
    parameters.write_text(IDEAL.read_text().replace("c_p3_ff", "c_p3_fF"))
    with pytest.raises(transitions.model.ModelError):
        transitions.model_transitions(tmp_path, parameters)


# TRANSISTORS
def test_transition_between_the_nearest_codes():
    records = [record(-8.0, 14), record(-7.5, 15), record(-7.75, 15), record(-7.875, 14)]
    level, width, bracketed = transitions.transition(records, 14)
    assert level == pytest.approx(-7.8125)
    assert width == pytest.approx(0.125)
    assert bracketed


def test_unbracketed_transition_gives_the_nearest_input_as_bound():
    assert transitions.transition([record(0.2, 16), record(0.1, 16)], 15) == (0.1, 0.0, False)
    assert transitions.transition([record(-0.2, 15), record(-0.1, 15)], 15) == (-0.1, 0.0, False)


@pytest.mark.parametrize("records", [
    [],
    [record(0.0, 15), record(0.1, 17)],                  # a code two away
    [record(0.1, 15), record(0.0, 16)],                  # the upper code below the lower one
])
def test_garbled_conversions_fail(records):
    with pytest.raises(transitions.TransitionError):
        transitions.transition(records, 15)


def test_decks_share_the_transitions_between_them():
    shared = [lower for lowers in transitions.DECK_SHARES for lower in lowers]
    assert sorted(shared) == sorted(transitions.LOWER_CODES)
    assert all(len(lowers) <= 5 for lowers in transitions.DECK_SHARES)     # the deck's slots


def test_bisection_from_the_deck_finds_each_transition():
    levels = {0: -119.83, 14: -7.77, 15: 0.061, 16: 8.12, 30: 119.71}
    starts = {0: -119.7, 14: -7.9, 15: 0.0, 16: 8.0, 30: 119.9}
    lowers = transitions.LOWER_CODES
    records, log = deck_run(levels, starts, lowers)
    found = transitions.transistor_transitions(records, transitions.logged_conversions(log), lowers, transitions.STEPS)
    width = 2 * transitions.HALF_WIDTH_MV / 2 ** transitions.STEPS
    for lower, level in levels.items():
        assert found[lower][2]
        assert found[lower][1] == pytest.approx(width)
        assert abs(found[lower][0] - level) <= width / 2


def test_log_that_disagrees_with_the_waveform_fails():
    levels = {0: -119.83, 14: -7.77, 15: 0.061, 16: 8.12, 30: 119.71}
    lowers, steps = transitions.LOWER_CODES, transitions.STEPS
    records, log = deck_run(levels, levels, lowers)
    logged = transitions.logged_conversions(log)
    with pytest.raises(transitions.TransitionError):
        transitions.transistor_transitions(records[:-1], logged, lowers, steps)
    with pytest.raises(transitions.TransitionError):
        transitions.transistor_transitions(records, logged[:-1], lowers, steps)
    wrong_code = [dict(one) for one in records]
    wrong_code[3]["code"] += 1
    with pytest.raises(transitions.TransitionError):
        transitions.transistor_transitions(wrong_code, logged, lowers, steps)
    swapped = logged[steps:2 * steps] + logged[:steps] + logged[2 * steps:]
    with pytest.raises(transitions.TransitionError):
        transitions.transistor_transitions(records, swapped, lowers, steps)
    with pytest.raises(transitions.TransitionError):
        transitions.transistor_transitions(records, logged, (16, 30), steps)


def test_garbled_log_line_fails():
    with pytest.raises(transitions.TransitionError):
        transitions.logged_conversions("transition 0 lower 0 input -0.1x code 1\n")


def test_deck_sets_every_setting_on_a_line_of_its_own(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(blocks.trim, "run_ngspice", lambda folder, name, text: decks.append(text) or "")
    with pytest.raises(transitions.TransitionError):
        transitions.transistor_run(tmp_path / "run", {"header": "h.spice", "netlist": "n.spice"}, 1.8,
                                   {lower: transitions.ideal_mv(lower) + 0.1 for lower in (16, 30)}, (16, 30))
    text = decks[0]
    assert f".param start_0={(transitions.ideal_mv(16) + 0.1) * 1e-3:.9f}\n" in text
    assert ".param lower_1=30\n" in text
    assert ".param transitions=2\n" in text
    assert f".param steps={transitions.STEPS}\n" in text


# FIGURES
def test_difference_is_model_less_transistors_and_worst_in_magnitude():
    model_mv = {0: -119.5, 14: -8.0}
    for transistors in ({0: (-119.6, 0.02, True), 14: (-7.7, 0.02, True)},
                        {14: (-7.7, 0.02, True), 0: (-119.6, 0.02, True)}):
        found = transitions.differences(model_mv, transistors)
        assert found[0] == pytest.approx(0.1)
        assert found[14] == pytest.approx(-0.3)
        assert transitions.largest(found) == pytest.approx(0.3)
    assert transitions.largest({0: 0.4, 14: -0.2}) == pytest.approx(0.4)


def test_missing_transition_fails():
    with pytest.raises(transitions.TransitionError):
        transitions.differences({0: -119.5, 14: -8.0}, {0: (-119.6, 0.02, True)})
    with pytest.raises(transitions.TransitionError):
        transitions.largest({})
