import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import agree  # noqa: E402


def record(code, expected, trim_p=0, trim_n=0):
    return {"code": code, "expected": expected, "trim_p": trim_p, "trim_n": trim_n}


def test_equal_codes_are_counted_on_untrimmed_conversions():
    records = [record(0, 0), record(31, 31), record(16, 17), record(16, 17, trim_p=8), record(15, 14, trim_n=8)]
    figures = agree.compare(records, [0, 30, 16, 16, 15])
    assert figures["conversions"] == 3
    assert figures["codes_equal"] == 2


def test_model_trim_shifts_keep_their_signs():
    records = [record(17, 17), record(16, 17, trim_p=8), record(15, 14, trim_n=8)]
    figures = agree.compare(records, [17, 16, 15])
    assert figures["trim_p_shift_codes"] == -1
    assert figures["trim_n_shift_codes"] == 1
    figures = agree.compare(records, [17, 18, 13])
    assert figures["trim_p_shift_codes"] == 1
    assert figures["trim_n_shift_codes"] == -1


def test_code_lists_of_different_lengths_fail():
    with pytest.raises(ValueError):
        agree.compare([record(0, 0), record(1, 1)], [0])
