import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import linearity  # noqa: E402
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "model_ideal.params"
VR_MV = 132.3
LSB_MV = VR_MV / 16          # with no parasitic the 1-unit group moves Vr / 16


def centre(code):
    return (code - 15.5) * LSB_MV


def variant(tmp_path, changes, drop=(), base=IDEAL):
    lines = []
    for line in base.read_text().splitlines():
        name = line.split(" = ")[0]
        if name in drop:
            continue
        lines.append(f"{name} = {changes[name]}" if name in changes else line)
    path = tmp_path / "variant.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def convert(tmp_path, parameters, levels_mv, trims=(0, 0), seed=1):
    return model.convert(tmp_path, parameters, [model.differential(level, *trims) for level in levels_mv], seed)


def test_ideal_model_gives_each_code_at_its_centre(tmp_path):
    codes = list(range(32))
    assert convert(tmp_path, IDEAL, [centre(code) for code in codes]) == codes


def test_tagged_run_keeps_its_own_files(tmp_path):
    levels = [centre(3), centre(28)]
    inputs = [model.differential(level) for level in levels]
    assert model.convert(tmp_path, IDEAL, inputs, 1, tag="ramp") == [3, 28]
    assert model.convert(tmp_path, IDEAL, inputs[:1], 1) == [3]
    assert linearity.read_codes(tmp_path / "ramp_codes.txt") == [3, 28]
    assert len((tmp_path / "ramp_inputs.txt").read_text().splitlines()) == 2
    assert linearity.read_codes(tmp_path / "model_codes.txt") == [3]


def test_ideal_model_transition_between_two_codes(tmp_path):
    edge = centre(20) - LSB_MV / 2
    assert convert(tmp_path, IDEAL, [edge - 0.05, edge + 0.05]) == [19, 20]


def test_offset_raises_the_trip_point(tmp_path):
    parameters = variant(tmp_path, {"offset_mv": 3})
    edge = centre(20) - LSB_MV / 2
    assert convert(tmp_path, parameters, [edge + 2, edge + 4]) == [19, 20]


def test_trim_banks_move_the_trip_point_their_own_ways(tmp_path):
    level = centre(17)
    assert convert(tmp_path, IDEAL, [level], trims=(8, 0)) == [16]
    assert convert(tmp_path, IDEAL, [level], trims=(0, 8)) == [18]


def test_group_capacitance_moves_its_transition(tmp_path):
    # One unit too many in group 2 of the P half moves the code 12 to 11 transition.
    parameters = variant(tmp_path, {"c_p2_ff": 300})
    codes = convert(tmp_path, parameters, [centre(code) for code in range(32)])
    assert codes != list(range(32))


def test_only_the_first_evaluation_after_sampling_kicks(tmp_path):
    # A steady 2 mV kick moves the 16 to 17 transition, which the fifth
    # evaluation decides, by 2 mV; a kick at every evaluation would move it by 8.
    parameters = variant(tmp_path, {"kick_mv_0": 2, "kick_mv_1": 2})
    edge = centre(17) - LSB_MV / 2
    levels = [edge - 2.3, edge - 1.7] * 2
    assert convert(tmp_path, IDEAL, levels) == [16, 16, 16, 16]
    assert convert(tmp_path, parameters, levels) == [16, 17, 16, 17]


def test_noise_draws_repeat_with_the_seed(tmp_path):
    parameters = variant(tmp_path, {"noise_mv": 2})
    levels = [centre(20) - LSB_MV / 2 + 0.1] * 40
    first = convert(tmp_path, parameters, levels, seed=5)
    assert convert(tmp_path, parameters, levels, seed=5) == first
    assert set(first) == {19, 20}


def test_noiseless_plusarg_silences_the_comparator(tmp_path):
    parameters = variant(tmp_path, {"noise_mv": 2})
    levels = [centre(20) - LSB_MV / 2 + 0.1] * 40
    codes = model.convert(tmp_path, parameters, [model.differential(level) for level in levels], 5, noiseless=True)
    assert codes == [20] * 40


@pytest.mark.parametrize("changes, drop", [
    ({"offset_mv": "0.1x"}, ()),
    ({}, ("c_n1_ff",)),
    ({"kick_points": 3}, ()),
    ({"kick_vd_mv_1": -200}, ()),
    ({}, ("half_p_step_mv",)),
    ({"half_n_step_mv": "0.5x"}, ()),
    ({"half_n_step_mv": -0.5}, ()),
])
def test_bad_parameter_file_stops_the_model(tmp_path, changes, drop):
    with pytest.raises(model.ModelError):
        convert(tmp_path, variant(tmp_path, changes, drop), [0.0])


def test_unknown_or_repeated_parameter_stops_the_model(tmp_path):
    for extra in ("gain_error = 1\n", "offset_mv = 1\n"):
        path = tmp_path / "extra.params"
        path.write_text(IDEAL.read_text() + extra)
        with pytest.raises(model.ModelError):
            convert(tmp_path, path, [0.0])


def test_missing_parameter_file_stops_the_model(tmp_path):
    with pytest.raises(model.ModelError):
        convert(tmp_path, tmp_path / "absent.params", [0.0])


def test_verilator_gives_the_icarus_codes(tmp_path):
    # A ramp with a search after every tenth conversion, on a comparator noisy
    # enough for the searches to differ.
    parameters = variant(tmp_path, {"noise_mv": 1.0}, base=CASES / "model_typical.params")
    levels = [-136 + 272 * (index + 0.5) / 400 for index in range(400)]
    lines = []
    for index, level in enumerate(levels):
        lines.append(model.conversion_line(*model.differential(level)))
        if index % 10 == 9:
            lines.append("cal")
    icarus = model.run_lines(tmp_path, model.compile_runner(tmp_path), parameters, lines, 3)
    assert len(set(icarus[10::11])) > 1
    build = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "model_run", "-j", "2",
                            f"-I{model.icarus.INCLUDE}", "--Mdir", str(tmp_path / "verilated"), "-o", "model_run",
                            *map(str, model.SOURCES)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    codes = tmp_path / "verilator_codes.txt"
    run = subprocess.run([str(tmp_path / "verilated" / "model_run"), f"+joisar_params={parameters}", "+joisar_seed=3",
                          f"+inputs={tmp_path / 'model_inputs.txt'}", f"+codes={codes}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert [int(line) for line in codes.read_text().split()] == icarus


def test_bisection_of_several_brackets():
    truth = {"a": 0.3, "b": -1.7}
    calls = []

    def above(levels):
        calls.append(len(levels))
        return [level > truth[key] for key, level in levels]

    found = model.bisected({"a": [-2.0, 2.0], "b": [-3.0, 1.0]}, above, 0.001, KeyError)
    assert found["a"] == pytest.approx(0.3, abs=0.001)
    assert found["b"] == pytest.approx(-1.7, abs=0.001)
    assert calls[0] == 4 and set(calls[1:]) == {2}
    with pytest.raises(KeyError):
        model.bisected({"a": [0.5, 2.0]}, above, 0.001, KeyError)
