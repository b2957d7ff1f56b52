"""Level-mismatch ratio of four settled PAM4 levels."""

import math
import re
import sys

LEVEL_LINE = re.compile(r"(?im)^[ \t]*level([0-3])[ \t]*=[ \t]*(\S*)")


def rlm(levels):
    """min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2) of levels V0..V3."""
    levels = list(levels)
    if len(levels) != 4:
        raise ValueError(f"{len(levels)} levels instead of four")
    try:
        v0, v1, v2, v3 = (float(level) for level in levels)
    except (TypeError, ValueError) as error:
        raise ValueError(f"levels {levels!r} are not numbers") from error
    if not all(math.isfinite(level) for level in (v0, v1, v2, v3)) or not v0 < v3:
        raise ValueError(f"levels {levels!r} are not finite with V0 < V3")
    middle = (v0 + v3) / 2
    es1 = (v1 - middle) / (v0 - middle)
    es2 = (v2 - middle) / (v3 - middle)
    return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)


def levels_from_log(text):
    """level0..level3 from 'levelN = value' lines of an ngspice log, the last of each winning."""
    found = {}
    for index, value in LEVEL_LINE.findall(text):
        try:
            found[int(index)] = float(value)
        except ValueError as error:
            raise ValueError(f"level{index} = {value!r} is not a number") from error
    missing = [f"level{index}" for index in range(4) if index not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the log")
    return [found[index] for index in range(4)]


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m escarp.levels LOG", file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as handle:
            value = rlm(levels_from_log(handle.read()))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"rlm = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
