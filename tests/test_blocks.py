import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402

FF = 1e-15
GROUPS_P = {3: 470, 2: 240, 1: 120, 0: 60}
GROUPS_N = {3: 480, 2: 235, 1: 121, 0: 59}
FIXED = {"p": 61, "n": 58}
EXTRA = 43.0
LEAK = 2e-9                              # steady current through each input source
DRIFT = 1e-3                             # its rise, A/s; 1.2 fF on the 8-unit groups from a move and return alone
REFERENCE = 0.0662                       # VREFP less VCM, and VCM less VREFN
END_NS = 16700
PEDESTAL = {"p": -0.6e-3, "n": -0.5e-3}
KICK_LEVELS = [-120, -60, -28, -12, -4, 4, 12, 28, 60, 120]


def kick_of(vd):
    return -0.005 * vd


def mim(side):
    groups = GROUPS_P if side == "p" else GROUPS_N
    return FF * (sum(groups.values()) + FIXED[side])


def tracking_move(t, start):
    """+1 in the up window, -1 in the down window, 0 elsewhere, as the deck moves a plate."""
    if start <= t < start + blocks.MOVE_LENGTH:
        return 1
    if start + 2 * blocks.MOVE_LENGTH <= t < start + 3 * blocks.MOVE_LENGTH:
        return -1
    return 0


def eight_unit_move(bottoms, vcm, sign):
    """Moves the 8-unit groups, up for a positive sign; returns the top plates' differential step."""
    groups = {"p": GROUPS_P, "n": GROUPS_N}
    for side, side_sign in (("p", 1), ("n", -1)):
        bottoms[side, 3] = vcm + sign * side_sign * REFERENCE
    return sign * sum(FF * groups[side][3] * REFERENCE / (mim(side) + EXTRA * FF) for side in "pn")


def synthetic(drift=DRIFT, kick_move=1):
    """A capacitance deck's waveforms with known capacitances, parasitic, pedestals and kickback.

    kick_move is the direction of the move in each kick hold against the decision, 1 as in the deck.
    """
    names = ["time", "v(top_p)", "v(top_n)", "v(inp_source)", "v(inn_source)", "charge_p", "charge_n", "v(vcm)"]
    names += [f"v(xdac_{side}.bottom{group})" for side in "pn" for group in range(4)]
    table = {name: [] for name in names}
    groups = {"p": GROUPS_P, "n": GROUPS_N}
    holds = [(hold, level, 260) for hold, level in zip(blocks.MOVE_HOLDS, (-0.020, 0.020))]
    holds += [(hold, level * 1e-3, 180) for hold, level in zip(blocks.KICK_HOLDS, KICK_LEVELS)]
    for tick in range(0, END_NS * 2 + 1):
        t = tick / 2
        vcm = 0.4 + REFERENCE * tracking_move(t, blocks.VCM_STEP)
        bottoms, charges = {}, {}
        for side, sign in (("p", 1), ("n", -1)):
            seconds = t * 1e-9
            charge = LEAK * seconds + drift * seconds ** 2 / 2 + mim(side) * (vcm - 0.4)
            for group, start in blocks.TRACKING_MOVES.items():
                step = sign * REFERENCE * tracking_move(t, start)
                bottoms[side, group] = vcm + step
                charge += FF * groups[side][group] * step
            charges[side] = charge

        level = holds[0][1]
        for index, (hold, value, _) in enumerate(holds[1:], start=1):
            if t >= holds[index - 1][0] + holds[index - 1][2]:
                level = value
        source = {"p": 0.9 + level / 2, "n": 0.9 - level / 2}
        top = dict(source)
        for number, (hold, value, length) in enumerate(holds):
            if hold <= t < hold + length:
                top = {side: source[side] + PEDESTAL[side] for side in "pn"}
                vd = top["p"] - top["n"]
                change = kick_of(1e3 * vd) * 1e-3 if t >= hold + 70 else 0.0
                if number < 2 and t >= hold + 170:
                    # the second evaluation does not kick
                    change += eight_unit_move(bottoms, vcm, 1 if number == 0 else -1)
                if number >= 2 and hold + 70 <= t < hold + 175 and kick_move:
                    change += eight_unit_move(bottoms, vcm, kick_move * (1 if value < 0 else -1))
                top = {"p": top["p"] + change / 2, "n": top["n"] - change / 2}

        row = [t * 1e-9, top["p"], top["n"], source["p"], source["n"], charges["p"], charges["n"], vcm]
        row += [bottoms[side, group] for side in "pn" for group in range(4)]
        for name, value in zip(names, row):
            table[name].append(value)
    return table


@pytest.fixture(scope="module")
def figures():
    return blocks.dac_figures(synthetic())


def test_group_capacitances_from_charge(figures):
    for group in range(4):
        assert figures[f"c_p{group}_ff"] == pytest.approx(GROUPS_P[group], abs=0.05)
        assert figures[f"c_n{group}_ff"] == pytest.approx(GROUPS_N[group], abs=0.05)
    assert figures["c_fixed_p_ff"] == pytest.approx(FIXED["p"], abs=0.1)
    assert figures["c_fixed_n_ff"] == pytest.approx(FIXED["n"], abs=0.1)


def test_parasitic_from_the_move_after_a_second_evaluation(figures):
    assert figures["c_parasitic_ff"] == pytest.approx(EXTRA, abs=0.2)


def test_pedestals_each_side(figures):
    assert figures["pedestal_p_mv"] == pytest.approx(1e3 * PEDESTAL["p"], abs=1e-3)
    assert figures["pedestal_n_mv"] == pytest.approx(1e3 * PEDESTAL["n"], abs=1e-3)


def test_kickback_table_in_rising_order_with_sign(figures):
    assert figures["kick_points"] == len(KICK_LEVELS)
    levels = [figures[f"kick_vd_mv_{index}"] for index in range(len(KICK_LEVELS))]
    assert levels == sorted(levels)
    offset = 1e3 * (PEDESTAL["p"] - PEDESTAL["n"])
    for index, level in enumerate(KICK_LEVELS):
        assert levels[index] == pytest.approx(level + offset, abs=1e-3)
        assert figures[f"kick_mv_{index}"] == pytest.approx(kick_of(level + offset), abs=1e-3)


@pytest.mark.parametrize("kick_move", [0, -1])
def test_kick_hold_without_the_decisions_move_fails(kick_move):
    with pytest.raises(blocks.BlockError):
        blocks.dac_figures(synthetic(kick_move=kick_move))


def test_parasitic_solve_in_both_directions():
    capacitances = {("p", 3): 480e-15, ("n", 3): 480e-15, ("p", "mim"): 960e-15, ("n", "mim"): 960e-15}
    for sign in (1, -1):
        step = sign * 2 * 480 * 0.066 / (960 + 40)
        found = blocks.parasitic(capacitances, sign * 0.066, -sign * 0.066, step)
        assert found * 1e15 == pytest.approx(40, abs=0.01)
    with pytest.raises(blocks.BlockError):
        blocks.parasitic(capacitances, 0.066, -0.066, -0.06)
    with pytest.raises(blocks.BlockError):
        blocks.parasitic(capacitances, 0.066, -0.066, 0.2)


def test_group_that_does_not_move_fails():
    table = synthetic()
    table["v(xdac_n.bottom1)"] = [0.4] * len(table["time"])
    with pytest.raises(blocks.BlockError):
        blocks.dac_figures(table)


def test_drift_through_the_source_drops_out():
    still = blocks.dac_figures(synthetic(drift=0))
    drifting = blocks.dac_figures(synthetic(drift=-3 * DRIFT))
    for name in [f"c_{side}{group}_ff" for side in "pn" for group in range(4)] + ["c_fixed_p_ff", "c_fixed_n_ff"]:
        assert drifting[name] == pytest.approx(still[name], abs=0.02)


@pytest.mark.parametrize("garble", ["no_down", "down_twice", "vcm_still"])
def test_plate_that_misses_a_move_fails(garble):
    table = synthetic()
    time = table["time"]
    start = blocks.TRACKING_MOVES[2]
    if garble == "no_down":
        # up and back only, as the single move of an older deck
        table["v(xdac_p.bottom2)"] = [0.4 + REFERENCE * max(0, tracking_move(1e9 * when, start)) for when in time]
    elif garble == "down_twice":
        table["v(xdac_p.bottom2)"] = [0.4 - REFERENCE * abs(tracking_move(1e9 * when, start)) for when in time]
    else:
        table["v(vcm)"] = [0.4] * len(time)
    with pytest.raises(blocks.BlockError):
        blocks.dac_figures(table)


def test_missing_charge_fails():
    table = synthetic()
    del table["charge_n"]
    with pytest.raises(blocks.conversions.WaveError):
        blocks.dac_figures(table)


def test_top_plate_wires_from_the_core(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text("* core\n.subckt core top_p top_n vssa\ncwire_top_n top_n vssa 4.5f\ncwire_top_p top_p vssa 12f\n"
                    "cwire_vcm vcm vssa 15f\n.ends\n")
    assert blocks.top_plate_wires(core) == {"p": "12f", "n": "4.5f"}
    assert set(blocks.top_plate_wires()) == {"p", "n"}


@pytest.mark.parametrize("lines", [
    "cwire_top_p top_p vssa 5f\n",                                    # one side only
    "cwire_top_p top_p vssa 5f\ncwire_top_n top_p vssa 5f\n",         # on the wrong plate
    "cwire_top_p top_p vssa 5f\ncwire_top_n top_n vssa {wire}\n",     # not a value
    "cwire_top_p top_p vssa 5f\ncwire_top_n top_n vssa 5f\ncwire_top_p top_p vssa 5f\n",
])
def test_garbled_core_wires_fail(tmp_path, lines):
    core = tmp_path / "core.spice"
    core.write_text(lines)
    with pytest.raises(blocks.BlockError):
        blocks.top_plate_wires(core)


def test_capacitance_deck_takes_the_core_wires(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(blocks.trim, "run_ngspice", lambda folder, name, text: decks.append(text) or "")
    monkeypatch.setattr(blocks, "top_plate_wires", lambda: {"p": "7f", "n": "8f"})
    with pytest.raises(blocks.BlockError):
        blocks.dac(tmp_path, {"header": "h.spice", "netlist": "n.spice"})
    assert ".param wire_top_p=7f\n" in decks[0] and ".param wire_top_n=8f\n" in decks[0]
    assert "cwire_p top_p vssa {wire_top_p}" in decks[0]


def test_printed_figure_must_appear_once_as_a_number():
    assert blocks.printed("a\ninput_noise_mv = 0.25\n", "input_noise_mv") == 0.25
    for log in ("", "input_noise_mv = 0.2\ninput_noise_mv = 0.3\n", "input_noise_mv = x\n"):
        with pytest.raises(blocks.BlockError):
            blocks.printed(log, "input_noise_mv")


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include absent.spice\n.end\n")
    with pytest.raises(blocks.BlockError):
        blocks.inlined(deck)


def test_deck_parameter_is_replaced_on_its_own_line(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param cal_input=0.128\n.param other=1 cal_input_x=2\n.end\n")
    decks = []
    monkeypatch.setattr(blocks.trim, "run_ngspice", lambda folder, name, text: decks.append(text) or "")
    environment = {"header": "h.spice", "netlist": "n.spice"}
    blocks.run_deck(tmp_path, "deck", deck, environment, parameters={"cal_input": 0})
    assert ".param cal_input=0\n" in decks[0]
    assert ".param cal_input=0.128" not in decks[0]
    assert ".param other=1 cal_input_x=2" in decks[0]


@pytest.mark.parametrize("text", ["title\n.end\n", "title\n.param cal_input=1\n.param cal_input=2\n.end\n"])
def test_deck_parameter_set_on_no_line_or_two_fails(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.run_deck(tmp_path, "deck", deck, {"header": "h", "netlist": "n"}, parameters={"cal_input": 0})


def test_comparator_figures_from_one_run(monkeypatch):
    trips = {"pretrim": -0.6, "full_p": 19.2, "full_n": -20.4, "half_p": 0.06, "half_n": -1.27}
    runs = []

    def simulate(folder, name, settings, environment):
        runs.append(settings)
        return {tag: trips[tag] for tag in settings}
    monkeypatch.setattr(blocks.trim, "simulate", simulate)
    figures = blocks.comparator(Path("."), {})
    assert len(runs) == 1
    assert runs[0]["half_p"] == (0, 0, 1, 0) and runs[0]["half_n"] == (0, 0, 0, 1)
    assert figures["trim_p_step_mv"] == pytest.approx(19.8 / 15)
    assert figures["trim_n_step_mv"] == pytest.approx(19.8 / 15)
    assert figures["half_p_step_mv"] == pytest.approx(0.66)
    assert figures["half_n_step_mv"] == pytest.approx(0.67)
