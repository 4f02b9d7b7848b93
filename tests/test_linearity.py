import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import linearity  # noqa: E402

POINTS = 4096
SPAN_MV = 136.0


def quantise(levels_mv, transitions_mv):
    return [sum(level >= edge for edge in transitions_mv) for level in levels_mv]


def ideal_transitions():
    return [-128.0 + 8 * code for code in range(1, 32)]


def ramp():
    return linearity.ramp(POINTS, -SPAN_MV, SPAN_MV)


def test_ramp_steps_are_equal_and_centred():
    levels = linearity.ramp(4, -2.0, 2.0)
    assert levels == [-1.5, -0.5, 0.5, 1.5]


def test_ideal_converter_has_no_dnl():
    dnl, inl = linearity.linearity(quantise(ramp(), ideal_transitions()))
    assert len(dnl) == 30 and len(inl) == 31
    assert abs(linearity.worst(dnl)) < 0.02
    assert abs(linearity.worst(inl)) < 0.02


def test_wide_code_gives_its_dnl_with_sign():
    transitions = ideal_transitions()
    transitions[10] += 4.0              # code 10 half an LSB wide, code 11 half an LSB narrow
    dnl, inl = linearity.linearity(quantise(ramp(), transitions))
    assert dnl[10 - 1] == pytest.approx(0.5, abs=0.03)
    assert dnl[11 - 1] == pytest.approx(-0.5, abs=0.03)
    assert inl[11 - 1] == pytest.approx(0.5, abs=0.03)


def test_gain_error_leaves_no_dnl():
    transitions = [edge * 1.03 for edge in ideal_transitions()]
    dnl, inl = linearity.linearity(quantise(ramp(), transitions))
    assert abs(linearity.worst(dnl)) < 0.02
    assert abs(linearity.worst(inl)) < 0.02


def test_bow_gives_inl_in_the_middle():
    transitions = [edge + 2.0 * math.cos(math.pi * edge / 128.0) for edge in ideal_transitions()]
    dnl, inl = linearity.linearity(quantise(ramp(), transitions))
    # End points at -120 and +120 mV move by -1.85 mV, the middle by +2 mV.
    assert inl[15] == pytest.approx((2.0 - 2.0 * math.cos(math.pi * 120 / 128)) / 8, abs=0.03)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert linearity.worst([0.1, -0.4, 0.3]) == -0.4
    assert linearity.worst([0.1, 0.4, -0.3]) == 0.4
    assert linearity.worst([-0.3, 0.4]) == 0.4
    assert linearity.worst([0.4, -0.3]) == 0.4


def test_missing_code_counts_minus_one():
    transitions = ideal_transitions()
    transitions[19] = transitions[20]   # code 20 never appears
    dnl, _ = linearity.linearity(quantise(ramp(), transitions))
    assert dnl[20 - 1] == pytest.approx(-1.0)


def test_ramp_short_of_an_end_fails():
    levels = linearity.ramp(POINTS, -120.0, SPAN_MV)
    with pytest.raises(linearity.LinearityError):
        linearity.linearity(quantise(levels, ideal_transitions()))


def test_code_out_of_range_and_empty_input_fail():
    with pytest.raises(linearity.LinearityError):
        linearity.linearity([0, 5, 32, 31])
    with pytest.raises(linearity.LinearityError):
        linearity.linearity([])


def test_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n1\nx2\n")
    with pytest.raises(linearity.LinearityError):
        linearity.read_codes(path)
    with pytest.raises(linearity.LinearityError):
        linearity.read_codes(tmp_path / "absent.txt")
    assert linearity.main([str(path)]) == 1
