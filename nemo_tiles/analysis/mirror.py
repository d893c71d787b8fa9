"""Current ratios of a mirror array from its unit counts, against the ratios that mirror_dc prints."""

import math
import re

# With the output drains held at half the supply, their source-drain voltage is about 0.25 V under
# the reference leg's, so channel-length modulation reads about 2 % low at L = 0.5 um. A swapped
# pair of legs (3 against 4) is 25 % off and a factor of two is 50 % off.
RATIO_TOLERANCE = 0.05

_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class RatioError(ValueError):
    pass


def figure_name(leg):
    return f"ratio_{leg.lower()}"


def expected_ratios(spec):
    """Each leg's current over the reference leg's, from the units that the placement gives it."""
    units = spec.leg_units()
    reference, *others = spec.legs
    return {figure_name(leg): units[leg] / units[reference] for leg in others}


def read_figures(text, names):
    """The value printed once as "name = number" for each of names; anything else is an error."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise RatioError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise RatioError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise RatioError(f"{name} = {value} is not a finite number")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise RatioError(f"no value printed for {', '.join(missing)}")
    return found


def compare(measured, expected, tolerance=RATIO_TOLERANCE):
    """Lines of measured against expected; raises if any ratio is further off than tolerance."""
    lines, misses = [], []
    for name, want in expected.items():
        if name not in measured:
            raise RatioError(f"no measured value for {name}")
        error = measured[name] / want - 1
        line = f"{name}: {measured[name]:.4f} against {want:.4f} from the units ({100 * error:+.2f} %)"
        lines.append(line)
        if abs(error) > tolerance:
            misses.append(line)
    if misses:
        raise RatioError(f"beyond {100 * tolerance:.0f} %: " + "; ".join(misses))
    return lines
