#!/usr/bin/env python3
"""DAC half bench: the top plate's level for the setting behind every transition, and the half's own DNL."""

import os
import re
import sys
from pathlib import Path

import blocks
import conversions

DECK = blocks.BENCHES / "cdac.sp"
GROUPS = (3, 2, 1, 0)          # moved after bits 4, 3, 2 and 1
CODES = 32

# TIMELINE (ns)
# Each setting lasts SETTING and is followed by as long at VCM, from which
# the level is taken, so that a slow drift of the held charge drops out.
FIRST = 600
SETTING = 60
SETTLED = 55
EDGE = 0.2


def setting(code):
    """Group moves behind the transition from code - 1 to code: +1 to vrefp, -1 to vrefn, 0 at VCM.

    That transition is decided on the lowest bit set in the code, with the group of every
    higher bit moved, and a bit of 1 moves the P half's group to vrefn.
    """
    if not 0 < code < CODES:
        raise ValueError(f"no transition ends at code {code}")
    lowest = (code & -code).bit_length() - 1
    return {group: (-1 if code >> bit & 1 else 1) if bit > lowest else 0
            for bit, group in zip((4, 3, 2, 1), GROUPS)}


def start(code):
    return FIRST + 2 * SETTING * (code - 1)


def sources():
    """The up and dn sources of the deck, one setting for each transition in turn."""
    lines = []
    for name, sign in (("up", 1), ("dn", -1)):
        for group in GROUPS:
            points = ["0 0"]
            for code in range(1, CODES):
                if setting(code)[group] == sign:
                    begin, end = start(code), start(code) + SETTING
                    points += [f"{begin}n 0", f"{begin + EDGE:g}n {{vdd}}", f"{end}n {{vdd}}", f"{end + EDGE:g}n 0"]
            lines.append(f"v{name}{group} {name}{group} 0 pwl({points[0]}")
            lines += [f"+ {' '.join(points[index:index + 4])}" for index in range(1, len(points), 4)]
            lines[-1] += ")"
    return lines


# MEASUREMENT
def transitions(table):
    """Each transition in volts on this half's top plate, from code 1 to 31."""
    time = conversions.column(table, "time")
    top = conversions.column(table, "v(top)")

    def at(when_ns):
        return conversions.value_at(time, top, when_ns * 1e-9)

    found = []
    for code in range(1, CODES):
        begin = start(code)
        baseline = (at(begin - 10) + at(begin + 2 * SETTING - 10)) / 2
        found.append(baseline - at(begin + SETTLED))
    return found


def linearity(levels):
    """DNL and INL in LSB, from code 1 to 30 and 1 to 31, on the line through both ends."""
    if len(levels) != CODES - 1:
        raise conversions.WaveError(f"{len(levels)} transitions, not {CODES - 1}")
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if not lsb > 0:
        raise conversions.WaveError(f"the transitions fall with the code (LSB {lsb:.4g} V)")
    dnl = [(high - low) / lsb - 1 for low, high in zip(levels, levels[1:])]
    inl = [(level - levels[0]) / lsb - index for index, level in enumerate(levels)]
    return lsb, dnl, inl


def summary(levels):
    lsb, dnl, inl = linearity(levels)
    worst = max(range(len(dnl)), key=lambda index: abs(dnl[index]))
    return {"lsb_mv": 1e3 * lsb, "dnl_lsb": abs(dnl[worst]), "dnl_code": worst + 1,
            "inl_lsb": max(abs(value) for value in inl)}


def figures(table):
    return summary(transitions(table))


def main():
    try:
        environment = blocks.environment_from(os.environ)
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except (blocks.BlockError, KeyError) as error:
        print(f"cdac: environment not set: {error}", file=sys.stderr)
        return 2
    try:
        log = blocks.run_deck(folder, "cdac", DECK, environment, sections={"* GROUP MOVES": sources()})
        if not re.search(r"(?m)^cdac done\s*$", log):
            raise blocks.BlockError("the deck did not finish")
        found = figures(conversions.read_table(folder / "cdac.txt"))
    except (blocks.BlockError, conversions.WaveError) as error:
        print(f"cdac: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
