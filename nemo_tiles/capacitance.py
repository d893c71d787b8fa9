"""Hand figures of the MIM array from the kit's model coefficients, and the readers that compare them with ngspice."""

import math
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# KIT FILES, RELATIVE TO THE KIT'S ngspice FOLDER
MIM_FILES = {
    "tt": ["sky130_fd_pr__model__r+c.model.spice",
           "r+c/res_typical__cap_typical.spice",
           "r+c/res_typical__cap_typical__lin.spice"],
}


class FigureError(ValueError):
    pass


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})([a-zA-Z]*)", text.strip())
    if not match:
        raise FigureError(f"'{text}' is not a number")
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return float(match.group(1)) * 1e6
    if suffix[:1] not in SCALE:
        raise FigureError(f"'{text}' has an unknown scale '{suffix}'")
    return float(match.group(1)) * SCALE[suffix[:1]]


def kit_parameters(paths, names):
    """Values of the named parameters, from '.param' and '+' continuation lines of the files."""
    found = {}
    for path in paths:
        text = Path(path).read_text()
        for line in text.splitlines():
            line = line.split(";")[0].split("$")[0]
            if not line.lstrip().startswith((".param", "+")):
                continue
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if name in names:
                    found[name] = spice_number(value.strip("'{}"))
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"kit: no value for {', '.join(missing)} in {', '.join(str(path) for path in paths)}")
    return found


def mim_unit_capacitance(params, width, length):
    """Area and fringe capacitance of one cap_mim_m3_1, in farads, as the kit's model computes it."""
    grow = (params["m3_dw"] + params["tol_m3"]) * 1e6
    w, l = width + grow, length + grow
    return params["camimc"] * w * l + params["cpmimc"] * 2 * (w + l)


def mim_parameters(ngspice_dir, corner="tt"):
    paths = [Path(ngspice_dir) / name for name in MIM_FILES[corner]]
    return kit_parameters(paths, ("camimc", "cpmimc", "m3_dw", "tol_m3"))


# NGSPICE OUTPUT
def read_figures(text):
    """Figures printed as 'name = number'; a line of that form whose value is no number fails."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise FigureError(f"ngspice printed {name} = {value}, which is no number") from None
        if not math.isfinite(figures[name]):
            raise FigureError(f"ngspice printed {name} = {value}")
    return figures


def q_from_power(power, vrms, irms):
    """Q of a two-terminal from its mean power and the rms voltage and current across it."""
    apparent = vrms * irms
    if not power > 0:
        raise FigureError(f"mean power {power} W: a passive load takes power")
    if apparent <= power:
        raise FigureError(f"apparent power {apparent} VA is not above the mean power {power} W")
    return math.sqrt(apparent ** 2 - power ** 2) / power


def mismatch(first, second):
    """How far two positive figures differ, as the larger over the smaller, less one."""
    if not (first > 0 and second > 0):
        raise FigureError(f"figures {first} and {second} must both be positive")
    return max(first, second) / min(first, second) - 1
