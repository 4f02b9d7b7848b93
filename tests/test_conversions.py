import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import conversions  # noqa: E402

VDD = 1.8
STEP = 1e-9


def synthetic(codes, inputs_mv, gain=0.95, cm_shifts_mv=None, release=None, trims=None):
    """A run of conversions, one per us, each sampled at 0.1 us and valid at 0.7 us."""
    rows, count = [], len(codes)
    cm_shifts_mv = cm_shifts_mv or [0.0] * count
    trims = trims or [(0, 0)] * count
    total = count * 1000 + 200
    for tick in range(total):
        t = tick * STEP
        index = min(count - 1, tick // 1000)
        phase = tick - index * 1000
        sample = 0.0 if 100 <= phase < 700 else VDD
        valid = VDD if 700 <= phase < 800 and tick < count * 1000 else 0.0
        comp_clk = VDD if any(200 + 100 * k <= phase < 250 + 100 * k for k in range(5)) else 0.0
        shown = codes[index - 1] if phase < 700 and index > 0 else codes[index]
        bits = [VDD if shown >> bit & 1 else 0.0 for bit in range(5)]
        vin = inputs_mv[index] / 1e3
        step = 64e-3 * (gain[index] if isinstance(gain, list) else gain)
        moved = 0.0 if phase < 260 else (step if vin > 0 else -step)
        cm = 0.9 + (cm_shifts_mv[index] / 1e3 if phase >= 560 else 0.0)
        top_p, top_n = cm + (vin - moved) / 2, cm - (vin - moved) / 2
        pd = VDD if release is not None and t < release else 0.0
        rows.append([t, valid, *reversed(bits), sample, comp_clk, 0.9 + vin / 2, 0.9 - vin / 2, top_p, top_n,
                     VDD if trims[index][0] else 0.0, VDD if trims[index][1] else 0.0, pd, 0.4675, 0.3325, 0.4])
    names = ["time", "v(valid)", "v(data4)", "v(data3)", "v(data2)", "v(data1)", "v(data0)", "v(sample)",
             "v(comp_clk)", "v(vinp_source)", "v(vinn_source)", "v(xcore.top_p)", "v(xcore.top_n)",
             "v(trim_p3)", "v(trim_n3)", "v(pd)", "v(vrefp)", "v(vrefn)", "v(xcore.vcm)"]
    return names, rows


def write(tmp_path, names, rows, name="run.txt"):
    path = tmp_path / name
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def centre(code):
    return -124.0 + 8 * code


def test_expected_code_at_centres_and_edges():
    assert [conversions.expected_code(centre(code)) for code in (0, 1, 15, 16, 30, 31)] == [0, 1, 15, 16, 30, 31]
    assert conversions.expected_code(-200) == 0
    assert conversions.expected_code(200) == 31
    assert conversions.expected_code(0.1) == 16
    assert conversions.expected_code(-0.1) == 15


def test_codes_read_msb_first(tmp_path):
    codes = [0, 31, 1, 30, 3, 28]
    path = write(tmp_path, *synthetic(codes, [centre(code) for code in codes]))
    figures, records = conversions.convert_figures(conversions.read_table(path), VDD)
    assert [one["code"] for one in records] == codes
    assert figures["codes_exact"] == 6


def test_wrong_codes_are_counted(tmp_path):
    codes = [0, 16, 1, 30]
    path = write(tmp_path, *synthetic(codes, [centre(code) for code in (0, 1, 1, 30)]))
    figures, _ = conversions.convert_figures(conversions.read_table(path), VDD)
    assert figures["codes_exact"] == 3


def test_lsb_from_first_move(tmp_path):
    codes = [3, 28]
    path = write(tmp_path, *synthetic(codes, [centre(code) for code in codes], gain=0.95))
    figures, _ = conversions.convert_figures(conversions.read_table(path), VDD)
    assert figures["lsb_mv"] == pytest.approx(8 * 0.95, rel=1e-3)


def test_step_spread_from_known_moves(tmp_path):
    codes = [0, 31, 14]
    path = write(tmp_path, *synthetic(codes, [centre(code) for code in codes], gain=[1.0, 0.99, 0.98]))
    figures, _ = conversions.convert_figures(conversions.read_table(path), VDD)
    assert figures["step_spread_pct"] == pytest.approx(100 * 1.28 / 63.36, rel=1e-3)
    assert figures["step_smallest_mv"] == pytest.approx(62.72, abs=1e-3)
    assert figures["step_largest_mv"] == pytest.approx(64.0, abs=1e-3)


@pytest.mark.parametrize("gains", [[1.0, 0.98], [0.98, 1.0]])
def test_step_spread_ignores_order(tmp_path, gains):
    codes = [3, 28]
    path = write(tmp_path, *synthetic(codes, [centre(code) for code in codes], gain=gains))
    figures, _ = conversions.convert_figures(conversions.read_table(path), VDD)
    assert figures["step_spread_pct"] == pytest.approx(100 * 1.28 / 63.36, rel=1e-3)
    assert figures["step_smallest_mv"] == pytest.approx(62.72, abs=1e-3)
    assert figures["step_largest_mv"] == pytest.approx(64.0, abs=1e-3)


def test_still_top_plates_fail(tmp_path):
    codes = [3, 28]
    path = write(tmp_path, *synthetic(codes, [centre(code) for code in codes], gain=0.0))
    assert conversions.main(["convert", str(path), "--vdd", "1.8"]) == 1


def test_missing_top_plate_fails(tmp_path):
    names, rows = synthetic([3, 28], [centre(3), centre(28)])
    keep = [index for index, name in enumerate(names) if name != "v(xcore.top_n)"]
    path = write(tmp_path, [names[i] for i in keep], [[row[i] for i in keep] for row in rows])
    assert conversions.main(["convert", str(path), "--vdd", "1.8"]) == 1


@pytest.mark.parametrize("shifts", [[3.0, -5.0], [-5.0, 3.0]])
def test_cm_shift_keeps_sign_of_worst(tmp_path, shifts):
    codes = [10, 21]
    path = write(tmp_path, *synthetic(codes, [centre(code) for code in codes], cm_shifts_mv=shifts))
    figures, _ = conversions.convert_figures(conversions.read_table(path), VDD)
    assert figures["cm_shift_mv"] == pytest.approx(-5.0, abs=1e-3)


def test_trim_shift_has_its_sign(tmp_path):
    codes = [17, 16, 15]
    inputs = [centre(17), centre(17), centre(14)]
    path = write(tmp_path, *synthetic(codes, inputs, trims=[(0, 0), (8, 0), (0, 8)]))
    figures, _ = conversions.convert_figures(conversions.read_table(path), VDD)
    assert figures["codes_exact"] == 1
    assert figures["trim_p_shift_codes"] == -1
    assert figures["trim_n_shift_codes"] == 1


def test_wake_up_counts_from_release_to_first_settled_valid(tmp_path):
    codes = [5, 21, 21, 21]
    inputs = [centre(21)] * 4
    path = write(tmp_path, *synthetic(codes, inputs, release=0.05e-6))
    figures, _ = conversions.wake_figures(conversions.read_table(path), VDD)
    assert figures["wake_up_us"] == pytest.approx(1.7 - 0.05, abs=2e-3)
    assert figures["settled_code"] == 21


def test_wake_up_ignores_a_code_that_matches_only_by_chance(tmp_path):
    codes = [21, 5, 21, 21]
    path = write(tmp_path, *synthetic(codes, [centre(21)] * 4, release=0.05e-6))
    figures, _ = conversions.wake_figures(conversions.read_table(path), VDD)
    assert figures["wake_up_us"] == pytest.approx(2.7 - 0.05, abs=2e-3)


def test_wake_up_fails_when_never_settled(tmp_path):
    codes = [5, 21, 22, 21]
    path = write(tmp_path, *synthetic(codes, [centre(21)] * 4, release=0.05e-6))
    with pytest.raises(conversions.WaveError):
        conversions.wake_figures(conversions.read_table(path), VDD)


def test_missing_file_fails(tmp_path):
    assert conversions.main(["convert", str(tmp_path / "absent.txt"), "--vdd", "1.8"]) == 1


def test_garbled_number_fails(tmp_path):
    names, rows = synthetic([3], [centre(3)])
    path = write(tmp_path, names, rows)
    text = path.read_text().split("\n")
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text))
    assert conversions.main(["convert", str(path), "--vdd", "1.8"]) == 1


def test_missing_column_fails(tmp_path):
    names, rows = synthetic([3], [centre(3)])
    keep = [index for index, name in enumerate(names) if name != "v(data2)"]
    path = write(tmp_path, [names[i] for i in keep], [[row[i] for i in keep] for row in rows])
    assert conversions.main(["convert", str(path), "--vdd", "1.8"]) == 1


def test_nan_fails(tmp_path):
    names, rows = synthetic([3], [centre(3)])
    rows[10][1] = math.nan
    assert conversions.main(["convert", str(write(tmp_path, names, rows)), "--vdd", "1.8"]) == 1


def test_column_finds_a_node_inside_one_instance():
    table = {"time": [0.0, 1.0], "v(xmacro.sample)": [0.0, 1.8], "v(valid)": [0.0, 0.0]}
    assert conversions.column(table, "v(sample)") == [0.0, 1.8]
    assert conversions.column(table, "v(valid)") == [0.0, 0.0]
    table["v(xother.sample)"] = [1.8, 0.0]
    with pytest.raises(conversions.WaveError):
        conversions.column(table, "v(sample)")
    with pytest.raises(conversions.WaveError):
        conversions.column(table, "v(comp_clk)")
