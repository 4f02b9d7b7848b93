"""Block simulations that give the real-number model its parameters."""

import re
from pathlib import Path

import conversions
import trim

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
CORE = ROOT / "spice/joisar_core.spice"
GROUPS = (3, 2, 1, 0)
SIDES = ("p", "n")

# CAPACITANCE DECK TIMELINE (ns)
# These follow the sources of capacitance.sp.
TRACKING_MOVES = {3: 1500, 2: 3100, 1: 4700, 0: 6300}
VCM_STEP = 7900
MOVE_LENGTH = 400
MOVE_WEIGHTS = (1, -1, -1, 1)           # up, back, down, back
MOVE_HOLDS = (9500, 10100)
KICK_HOLDS = tuple(10700 + 600 * index for index in range(10))
BEFORE, FIRST, SECOND = 19, 119, 219


class BlockError(Exception):
    pass


# DECKS
def inlined(path):
    """A deck's lines with its own includes put in place, as signoff reads them."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            included = (Path(path).parent / words[1]).resolve()
            if not included.is_file():
                raise BlockError(f"{path} includes {words[1]}, which is not there")
            lines.extend(inlined(included))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def run_deck(folder, name, deck, environment, header=None, parameters=None, sections=None):
    """Runs a project deck with the corner's header and netlist in front; returns its log.

    Each of `parameters` replaces the value of a .param line of the deck that sets it alone,
    and each of `sections` puts its lines after the one comment line of the deck that names it.
    """
    lines = inlined(deck)
    for parameter, value in (parameters or {}).items():
        found = [index for index, line in enumerate(lines)
                 if re.fullmatch(rf"\.param\s+{parameter}\s*=\s*\S+\s*", line, re.IGNORECASE)]
        if len(found) != 1:
            raise BlockError(f"{deck} sets {parameter} on {len(found)} lines of its own")
        lines[found[0]] = f".param {parameter}={value}"
    for marker, added in (sections or {}).items():
        found = [index for index, line in enumerate(lines) if line.strip() == marker]
        if len(found) != 1:
            raise BlockError(f"{deck} has {len(found)} lines '{marker}'")
        lines[found[0] + 1:found[0] + 1] = added
    header = header or environment["header"]
    text = "\n".join([lines[0], f".include {header}", f".include {environment['netlist']}", *lines[1:]])
    try:
        return trim.run_ngspice(folder, name, text + "\n")
    except trim.TrimError as error:
        raise BlockError(str(error)) from None


def printed(log, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise BlockError(f"the log prints {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BlockError(f"{name} = {found[0]} is not a number") from None


# COMPARATOR
def comparator(folder, environment):
    """Trip point at code 0, each bank's step per code and each half unit's step, from five offset searches."""
    searches = {"pretrim": (0, 0), "full_p": (trim.CODES, 0), "full_n": (0, trim.CODES),
                "half_p": (0, 0, 1, 0), "half_n": (0, 0, 0, 1)}
    found = trim.simulate(folder, "banks", searches, environment)
    offset = found["pretrim"]
    return {"offset_mv": offset,
            "trim_p_step_mv": (found["full_p"] - offset) / trim.CODES,
            "trim_n_step_mv": (offset - found["full_n"]) / trim.CODES,
            "half_p_step_mv": found["half_p"] - offset,
            "half_n_step_mv": offset - found["half_n"]}


def noise(folder, environment):
    """Input-referred noise, an estimate from .noise, without mismatch.

    The deck's 1 mV overdrive must lie on the side of the decision that it expects, and a
    sample's offset in that deck is not the one the offset search found, because ngspice
    draws mismatch in the order that each deck sets out its devices. The noise row is
    taken without mismatch too.
    """
    header = Path(environment["header"]).read_text()
    plain = re.sub(r"(?m)^\.param MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=0", header)
    if "MC_MM_SWITCH=0" not in plain:
        raise BlockError("the header sets no MC_MM_SWITCH")
    (folder / "noise_header.spice").write_text(plain)
    log = run_deck(folder, "noise", BENCHES / "noise.sp", environment, header=folder / "noise_header.spice")
    value = printed(log, "input_noise_mv")
    if not value > 0:
        raise BlockError(f"the noise deck gives {value} mV; see {folder / 'noise.log'}")
    return {"noise_mv": value}


# DAC, PARASITIC AND KICKBACK
class Wave:
    def __init__(self, table):
        self.table = table
        self.time = conversions.column(table, "time")

    def __call__(self, name, when_ns):
        return conversions.value_at(self.time, conversions.column(self.table, name), when_ns * 1e-9)

    def vd(self, when_ns):
        return self("v(top_p)", when_ns) - self("v(top_n)", when_ns)


def moved_capacitance(wave, side, node, start):
    """Capacitance in F from an input source's charge over a plate's four moves while tracking.

    The windows are equally long and their weights sum to zero, as do the weights times
    the windows' middles, so a leakage through the source that is steady or drifts
    linearly drops out of both weighted sums.
    """
    edges = [start - 5 + index * MOVE_LENGTH for index in range(len(MOVE_WEIGHTS) + 1)]
    charges = [wave(f"charge_{side}", edge) for edge in edges]
    levels = [wave(node, edge) for edge in edges]
    steps = [after - before for before, after in zip(levels, levels[1:])]
    first = steps[0]
    for weight, step in zip(MOVE_WEIGHTS, steps):
        if abs(step) < 1e-3 or step * first * weight <= 0:
            raise BlockError(f"{node} does not move up, back, down and back from {start} ns"
                             f" ({', '.join(f'{1e3 * one:+.1f}' for one in steps)} mV)")
    charge = sum(weight * (after - before) for weight, before, after in zip(MOVE_WEIGHTS, charges, charges[1:]))
    return charge / sum(weight * step for weight, step in zip(MOVE_WEIGHTS, steps))


def group_capacitances(wave):
    """Each switched group's and each fixed unit's capacitance in F, from charge while tracking."""
    found = {}
    for side in SIDES:
        for group, start in TRACKING_MOVES.items():
            found[side, group] = moved_capacitance(wave, side, f"v(xdac_{side}.bottom{group})", start)
        found[side, "mim"] = moved_capacitance(wave, side, "v(vcm)", VCM_STEP)
        found[side, "fixed"] = found[side, "mim"] - sum(found[side, group] for group in GROUPS)
    for key, value in found.items():
        if not value > 0:
            raise BlockError(f"capacitance {key} is {value:.3g} F")
    return found


def dac_step(capacitances, extra, step_p, step_n):
    """The top plates' differential move from the 8-unit groups' bottom-plate moves, by charge sharing."""
    return (capacitances["p", 3] * step_p / (capacitances["p", "mim"] + extra)
            - capacitances["n", 3] * step_n / (capacitances["n", "mim"] + extra))


def parasitic(capacitances, step_p, step_n, step_vd):
    """Top-plate capacitance that is not MIM, alike on both sides, that gives the differential step.

    step_p and step_n are the 8-unit groups' bottom-plate moves, step_vd the top plates' differential move.
    """
    def predicted(extra):
        return dac_step(capacitances, extra, step_p, step_n)

    low, high = -0.5 * capacitances["p", "mim"], 2.0 * capacitances["p", "mim"]
    if not abs(predicted(high)) < abs(step_vd) < abs(predicted(low)) or predicted(low) * step_vd <= 0:
        raise BlockError(f"a top-plate move of {step_vd * 1e3:.3f} mV fits no parasitic")
    for _ in range(100):
        middle = (low + high) / 2
        if abs(predicted(middle)) > abs(step_vd):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def group_steps(wave, start, end):
    """The 8-unit groups' bottom-plate moves, P then N, from `start` to `end` ns."""
    return [wave(f"v(xdac_{side}.bottom3)", end) - wave(f"v(xdac_{side}.bottom3)", start) for side in SIDES]


def kickback(wave, capacitances, extra, hold):
    """(differential level, kick) in V over the evaluation of a kick hold and the move that ends it.

    The kick is the top plates' differential change less the DAC step that the model computes for the move.
    """
    level = wave.vd(hold + BEFORE)
    step_p, step_n = group_steps(wave, hold + BEFORE, hold + FIRST)
    if min(abs(step_p), abs(step_n)) < 1e-3 or step_p * level >= 0 or step_n * level <= 0:
        raise BlockError(f"the 8-unit group does not move against {1e3 * level:+.1f} mV in the hold at {hold} ns"
                         f" ({1e3 * step_p:+.1f}, {1e3 * step_n:+.1f} mV)")
    change = wave.vd(hold + FIRST) - level
    return level, change - dac_step(capacitances, extra, step_p, step_n)


def dac_figures(table):
    wave = Wave(table)
    capacitances = group_capacitances(wave)

    # parasitic, from the 8-unit move in the cycle of a second evaluation
    # Only the first evaluation after a rest kicks the plates. A second one,
    # 100 ns after it, moved them by under 0.003 mV at tt, so nothing is
    # taken off the move.
    extras = []
    for hold in MOVE_HOLDS:
        step_vd = wave.vd(hold + SECOND) - wave.vd(hold + FIRST)
        steps = group_steps(wave, hold + FIRST, hold + SECOND)
        extras.append(parasitic(capacitances, steps[0], steps[1], step_vd))
    extra = sum(extras) / len(extras)

    figures = {}
    for side in SIDES:
        for group in GROUPS:
            figures[f"c_{side}{group}_ff"] = 1e15 * capacitances[side, group]
    for side in SIDES:
        figures[f"c_fixed_{side}_ff"] = 1e15 * capacitances[side, "fixed"]
    figures["c_parasitic_ff"] = 1e15 * extra

    holds = MOVE_HOLDS + KICK_HOLDS
    for side in SIDES:
        figures[f"pedestal_{side}_mv"] = 1e3 * sum(wave(f"v(top_{side})", hold + BEFORE)
                                                   - wave(f"v(in{side}_source)", hold + BEFORE)
                                                   for hold in holds) / len(holds)

    # kickback less the DAC step
    kicks = sorted(kickback(wave, capacitances, extra, hold) for hold in KICK_HOLDS)
    figures["kick_points"] = len(kicks)
    for index, (level, kick) in enumerate(kicks):
        figures[f"kick_vd_mv_{index}"] = 1e3 * level
        figures[f"kick_mv_{index}"] = 1e3 * kick
    return figures


def top_plate_wires(core=CORE):
    """Each top plate's wire-load estimate in the core netlist, as written there."""
    found = {}
    for line in Path(core).read_text().splitlines():
        words = line.split()
        if not words or words[0].lower() not in ("cwire_top_p", "cwire_top_n"):
            continue
        side = words[0][-1].lower()
        if len(words) != 4 or words[1].lower() != f"top_{side}" or side in found \
                or not re.fullmatch(r"\d+(\.\d*)?(e-?\d+)?[fp]?", words[3], re.IGNORECASE):
            raise BlockError(f"{core}: cannot read the wire load '{line.strip()}'")
        found[side] = words[3]
    if set(found) != set(SIDES):
        raise BlockError(f"{core} gives a wire load on {len(found)} of the two top plates")
    return found


def dac(folder, environment):
    # The deck's plates carry the core's own wire loads, which drop as the blocks' layouts bring their wiring.
    wires = top_plate_wires()
    log = run_deck(folder, "capacitance", BENCHES / "capacitance.sp", environment,
                   parameters={f"wire_top_{side}": wires[side] for side in SIDES})
    if not re.search(r"(?m)^capacitance done\s*$", log):
        raise BlockError("the capacitance deck did not finish")
    try:
        return dac_figures(conversions.read_table(folder / "capacitance.txt"))
    except conversions.WaveError as error:
        raise BlockError(str(error)) from None


# PARAMETER FILE
def parameters(folder, environment):
    """Runs the block simulations and returns the model's parameters."""
    try:
        figures = {**comparator(folder, environment), **noise(folder, environment), **dac(folder, environment)}
    except trim.TrimError as error:
        raise BlockError(str(error)) from None
    return figures


def write_parameters(path, figures, origin):
    lines = [f"# joisar model parameters: {origin}"]
    for name, value in figures.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def environment_from(variables):
    try:
        return trim.environment_from(variables)
    except (KeyError, ValueError) as error:
        raise BlockError(f"environment not set: {error}") from None
