import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

PREFIX = "cv_point"
CELLS = ("u8", "u2048", "w2_u1536")
SWEEP = (-0.9, 0.9)             # V, gate minus well
END_TOLERANCE = 1e-6            # V
MIDDLE_TOLERANCE = 0.05         # share of the tuning range between the middle pick and the middle capacitance


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    bias: float     # V
    c_ff: float
    q: float


def parse(text, cells=CELLS):
    """The cv_point rows of a run's log for each array, in the order printed."""
    sweeps = {cell: [] for cell in cells}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != PREFIX:
            continue
        if len(fields) != 5:
            raise SweepError(f"line {number}: {PREFIX} needs the array, bias, capacitance and Q, found "
                             f"{line.strip()!r}")
        if fields[1] not in sweeps:
            raise SweepError(f"line {number}: {fields[1]} is not one of the arrays {', '.join(cells)}")
        try:
            bias, c_ff, q = (float(field) for field in fields[2:])
        except ValueError:
            raise SweepError(f"line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (bias, c_ff, q)):
            raise SweepError(f"line {number}: a value is not finite in {line.strip()!r}")
        if c_ff <= 0 or q <= 0:
            raise SweepError(f"line {number}: capacitance {c_ff} fF and Q {q} must both be positive")
        sweeps[fields[1]].append(Point(bias, c_ff, q))
    for cell, points in sweeps.items():
        check_sweep(points, cell)
    return sweeps


def check_sweep(points, cell):
    if len(points) < 3:
        raise SweepError(f"{len(points)} {PREFIX} rows of {cell}; the sweep needs at least 3")
    biases = [point.bias for point in points]
    if any(later <= earlier for earlier, later in zip(biases, biases[1:])):
        raise SweepError(f"the bias of {cell} does not rise from row to row")
    low, high = SWEEP
    if abs(biases[0] - low) > END_TOLERANCE or abs(biases[-1] - high) > END_TOLERANCE:
        raise SweepError(f"the sweep of {cell} runs from {biases[0]} V to {biases[-1]} V, not from {low} V "
                         f"to {high} V")


def pick(points):
    """The points of least and greatest capacitance, and the point nearest the capacitance
    halfway between them."""
    least = min(points, key=lambda point: point.c_ff)
    greatest = max(points, key=lambda point: point.c_ff)
    spread = greatest.c_ff - least.c_ff
    if spread <= 0:
        raise SweepError(f"the capacitance is {least.c_ff} fF at every bias, so there is no tuning range")
    target = (least.c_ff + greatest.c_ff) / 2
    middle = min(points, key=lambda point: abs(point.c_ff - target))
    miss = abs(middle.c_ff - target) / spread
    if miss > MIDDLE_TOLERANCE:
        raise SweepError(f"the point nearest the middle capacitance {target:.4g} fF is {middle.c_ff:.4g} fF at "
                         f"{middle.bias} V, {100 * miss:.1f} % of the range away (at most "
                         f"{100 * MIDDLE_TOLERANCE:.0f} %); the sweep is too coarse")
    return {"cmin": least, "cmid": middle, "cmax": greatest}


def figures(picks, cell):
    lines = []
    for name in ("cmin", "cmid", "cmax"):
        point = picks[name]
        lines.append(f"{name}_{cell}_ff = {point.c_ff:.6g}")
        lines.append(f"q_{name}_{cell} = {point.q:.6g}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("varactor_cv: give the run's log, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        picks = {}
        for cell, points in parse(log.read_text()).items():
            try:
                picks[cell] = pick(points)
            except SweepError as error:
                raise SweepError(f"{cell}: {error}") from None
    except OSError as error:
        print(f"varactor_cv: cannot read {log} ({error.strerror})", file=sys.stderr)
        return 1
    except SweepError as error:
        print(f"varactor_cv: {log}: {error}", file=sys.stderr)
        return 1
    for cell, chosen in picks.items():
        for name, point in chosen.items():
            print(f"{name} of {cell} picked at {point.bias:+.3f} V")
    for cell, chosen in picks.items():
        print("\n".join(figures(chosen, cell)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
