import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cdac  # noqa: E402
import conversions  # noqa: E402

UNIT = 4.0e-3                          # top-plate move of one unit on one half
EXACT = {3: 8, 2: 4, 1: 2, 0: 1}


def table(weights, drift=0.0, polarity=1):
    """A cdac deck's waveform: a held plate at 0.9 V that moves with each setting, and a steady drift."""
    rows = []
    for tick in range(0, 6900 * 2 + 1):
        t = tick / 2
        level = 0.9 + drift * t * 1e-9
        for code in range(1, cdac.CODES):
            if cdac.start(code) <= t < cdac.start(code) + cdac.SETTING:
                moves = cdac.setting(code)
                level += polarity * UNIT * sum(moves[group] * weights[group] for group in cdac.GROUPS)
        rows.append((t * 1e-9, level))
    return {"time": [row[0] for row in rows], "v(top)": [row[1] for row in rows]}


def test_settings_follow_the_bits():
    assert cdac.setting(16) == {3: 0, 2: 0, 1: 0, 0: 0}
    assert cdac.setting(1) == {3: 1, 2: 1, 1: 1, 0: 1}
    assert cdac.setting(31) == {3: -1, 2: -1, 1: -1, 0: -1}
    assert cdac.setting(24) == {3: -1, 2: 0, 1: 0, 0: 0}
    assert cdac.setting(10) == {3: 1, 2: -1, 1: 1, 0: 0}
    for code in (0, 32):
        with pytest.raises(ValueError):
            cdac.setting(code)


def test_sources_move_one_group_each_way():
    text = "\n".join(cdac.sources())
    assert text.count("pwl(") == 8
    up3 = text[text.index("vup3"):text.index("vup2")]
    dn3 = text[text.index("vdn3"):text.index("vdn2")]
    # group 3 goes up for codes 1 to 15 and down for codes 17 to 31
    assert "+ 600n 0 600.2n {vdd}" in up3 and "+ 600n 0" not in dn3
    assert f"{cdac.start(31)}n 0" in dn3 and f"{cdac.start(31)}n 0" not in up3
    assert f"{cdac.start(16)}n" not in up3 + dn3


def test_exact_weights_give_no_dnl():
    found = cdac.figures(table(EXACT))
    assert found["lsb_mv"] == pytest.approx(1e3 * UNIT, rel=1e-6)
    assert found["dnl_lsb"] < 1e-6
    assert found["inl_lsb"] < 1e-6


def test_large_group_error_at_mid_scale():
    # With group 3 at 8.5 units, codes 15 and 16 are 1.5 units wide against a 31/30 unit LSB.
    found = cdac.figures(table({**EXACT, 3: 8.5}))
    assert found["lsb_mv"] == pytest.approx(1e3 * UNIT * 31 / 30, rel=1e-6)
    assert found["dnl_lsb"] == pytest.approx(1.5 * 30 / 31 - 1, abs=1e-6)
    assert found["dnl_code"] in (15, 16)


def widened(changes):
    """Exact transitions from code 1 to 31 with some codes made wider or narrower, in LSB."""
    levels, level = [], 0.0
    for code in range(1, cdac.CODES):
        levels.append(level * UNIT)
        level += 1 + changes.get(code, 0.0)
    return levels


def test_worst_code_in_either_order():
    # Both ends keep their places, so the LSB stays one unit and the DNL is the change.
    first = cdac.summary(widened({3: 0.4, 27: -0.6, 28: 0.2}))
    second = cdac.summary(widened({3: -0.6, 4: 0.2, 27: 0.4}))
    assert (first["dnl_lsb"], first["dnl_code"]) == (pytest.approx(0.6), 27)
    assert (second["dnl_lsb"], second["dnl_code"]) == (pytest.approx(0.6), 3)


def test_drift_of_the_held_charge_drops_out():
    found = cdac.figures(table(EXACT, drift=2e3))          # 2 mV/us
    assert found["dnl_lsb"] < 1e-4


def test_reversed_polarity_fails():
    with pytest.raises(conversions.WaveError, match="fall"):
        cdac.figures(table(EXACT, polarity=-1))


def test_garbled_waveform_fails():
    good = table(EXACT)
    with pytest.raises(conversions.WaveError):
        cdac.figures({"time": good["time"]})
    short = {name: values[: len(values) // 2] for name, values in good.items()}
    with pytest.raises(conversions.WaveError):
        cdac.figures(short)
    with pytest.raises(conversions.WaveError):
        cdac.linearity([0.0] * 30)


def test_missing_file_fails(tmp_path):
    with pytest.raises(conversions.WaveError):
        conversions.read_table(tmp_path / "cdac.txt")
