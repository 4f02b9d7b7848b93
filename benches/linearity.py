"""DNL and INL of a converter from its codes over a uniform ramp."""

import argparse
import sys

CODES = 32


class LinearityError(Exception):
    pass


def ramp(points, low, high):
    """Inputs at the middles of `points` equal steps from low to high."""
    if points < 2 or not high > low:
        raise LinearityError("a ramp needs two points and a rising range")
    return [low + (high - low) * (index + 0.5) / points for index in range(points)]


def read_codes(path):
    try:
        with open(path) as handle:
            words = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise LinearityError(f"cannot read {path}: {error.strerror}") from None
    codes = []
    for number, word in enumerate(words, start=1):
        if not word.isdigit():
            raise LinearityError(f"{path}:{number}: '{word}' is not a code")
        codes.append(int(word))
    return codes


def histogram(codes):
    if not codes:
        raise LinearityError("no codes")
    counts = [0] * CODES
    for code in codes:
        if not 0 <= code < CODES:
            raise LinearityError(f"code {code} lies outside 0 to {CODES - 1}")
        counts[code] += 1
    if counts[0] == 0 or counts[-1] == 0:
        raise LinearityError("the ramp does not reach both end codes")
    return counts


def linearity(codes):
    """DNL of codes 1 to 30 and INL at transitions 1 to 31, in LSB, from a ramp that runs past both ends.

    The mean count of the inner codes is one LSB, so the INL is taken between the end transitions.
    """
    counts = histogram(codes)
    inner = counts[1:-1]
    lsb = sum(inner) / len(inner)
    dnl = [count / lsb - 1 for count in inner]
    inl = [0.0]
    for step in dnl:
        inl.append(inl[-1] + step)
    return dnl, inl


def worst(values):
    return max(values, key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="one code a line, in ramp order")
    arguments = parser.parse_args(argv)
    try:
        dnl, inl = linearity(read_codes(arguments.codes))
    except LinearityError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {abs(worst(dnl)):.4f}")
    print(f"inl_lsb = {abs(worst(inl)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
