"""Study: the fixed capacitance that the wiring of a 16-unit varactor array adds, against the unit's width."""

import argparse
import math
import re
import shutil
import sys
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from .. import ac, build, extract, wiring
from .. import reduce as reducer
from ..primitives import varactor
from ..primitives.varactor import VaractorSpec

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "make study-varactor-wiring"
UNITS = 16
ROW_UNITS = 4
LENGTH = 0.18               # um
WIDTHS = (1.0, 2.0, 5.0)    # um
FREQUENCY = 2.44e9
WELL_V = 0.9
BIAS_STEP = 0.025           # V, gate minus well
BIAS_STEPS = 72             # -0.9 V to +0.9 V
SWEEP = (-0.9, 0.9)
END_TOLERANCE = 1e-6        # V
MIDDLE_TOLERANCE = 0.05     # share of the tuning range between the middle pick and the middle capacitance
TIMEOUT_S = 600
PREFIX = "cv_point"
PAIRS = (("VP", "VN"), ("VP", "W"), ("VN", "W"), ("VP", "B"), ("VN", "B"), ("W", "B"))


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    bias: float     # V, gate minus well
    c_ff: float     # differential
    q: float


@dataclass
class Width:
    width: float
    couplings: dict         # (port, port) -> F, from Magic
    model: dict             # cmin, cmid, cmax -> Point
    extracted: dict

    def per_unit(self, name, kind):
        return getattr(self, kind)[name].c_ff / UNITS

    @property
    def fixed_ff(self):
        return fixed_capacitance(self.couplings) * 1e15 / UNITS

    @property
    def tuning_ff(self):
        return self.per_unit("cmax", "model") - self.per_unit("cmin", "model")


def spec(width):
    return VaractorSpec(cell_name(width), UNITS, width, LENGTH, row_units=ROW_UNITS)


def cell_name(width):
    return f"varactor_u{UNITS}_w{width:g}"


# BUILD AND EXTRACTION
def build_arrays(widths, out):
    """Every array built into out, with the project's device cache copied in first."""
    out = Path(out)
    cache = ROOT / "build" / "devices"
    if cache.is_dir() and not (out / "devices").exists():
        shutil.copytree(cache, out / "devices", ignore=shutil.ignore_patterns("run.*"))
    return build.build_all([spec(width) for width in widths], out)


def couplings(path):
    """Capacitance in F between each pair of ports, summed over Magic's "c" netlist."""
    circuit = reducer.read(path)
    if sorted(circuit.ports) != sorted(varactor.PORTS):
        raise StudyError(f"{path}: ports {' '.join(circuit.ports)}, not {' '.join(varactor.PORTS)}")
    if circuit.resistors:
        raise StudyError(f"{path}: holds {len(circuit.resistors)} resistors; a \"c\" netlist holds none")
    if not circuit.capacitors:
        raise StudyError(f"{path}: holds no capacitor")
    found = {pair: 0.0 for pair in PAIRS}
    for capacitor in circuit.capacitors:
        ends = {capacitor.first, capacitor.second}
        pair = next((pair for pair in PAIRS if set(pair) == ends), None)
        if pair is None:
            raise StudyError(f"{path}:{capacitor.line}: {capacitor.name} joins {capacitor.first} and "
                             f"{capacitor.second}, which are not two ports")
        if not capacitor.value > 0:
            raise StudyError(f"{path}:{capacitor.line}: {capacitor.name} has {capacitor.value} F")
        found[pair] += capacitor.value
    return found


def fixed_capacitance(found):
    """Differential capacitance in F that the port couplings add with W and B at AC ground: VP-VN
    whole, and a quarter of each gate's coupling to W and to B, because a gate swings half of the
    differential voltage and the two halves add in parallel across VP and VN."""
    missing = [pair for pair in PAIRS[:5] if pair not in found]
    if missing:
        raise StudyError(f"no coupling {' '.join('-'.join(pair) for pair in missing)}")
    return (found[("VP", "VN")] + (found[("VP", "W")] + found[("VN", "W")]) / 4
            + (found[("VP", "B")] + found[("VN", "B")]) / 4)


# AC SWEEP
def biases(count=BIAS_STEPS):
    return [round(SWEEP[0] + BIAS_STEP * step, 6) for step in range(count + 1)]


def deck(netlist, cell, points):
    """The drive of the varactor_ac bench: the well at 0.9 V, VP and VN on one gate bias with
    opposite AC halves. KLU is asked for, because the default solver is slow on large netlists."""
    lines = [f"varactor_wiring: differential capacitance and Q of {cell} at {FREQUENCY:g} Hz over gate bias",
             f".lib \"{ac.library('tt')}\" tt",
             f".include \"{Path(netlist).resolve()}\"",
             f"Vw w 0 dc {WELL_V}",
             f"Vp p 0 dc {WELL_V} ac 0.5",
             f"Vn n 0 dc {WELL_V} ac 0.5 180",
             f"Xdut p n w 0 {cell}",
             ".options klu",
             ".control",
             f"let omega = 2 * pi * {FREQUENCY}"]
    for bias in points:
        lines += [f"alter vp dc = {WELL_V + bias:.6f}",
                  f"alter vn dc = {WELL_V + bias:.6f}",
                  f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                  "let y = (i(vn) - i(vp)) / 2",
                  "let c = 1e15 * imag(y) / omega",
                  "let q = imag(y) / real(y)",
                  f"echo \"{PREFIX} {bias:.6f} $&c $&q\"",
                  "destroy"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, where, count=None):
    """The cv_point rows of a run's log, in the order printed."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != PREFIX:
            continue
        if len(fields) != 4:
            raise StudyError(f"{where} line {number}: {PREFIX} needs the bias, capacitance and Q, found "
                             f"{line.strip()!r}")
        try:
            bias, c_ff, q = (float(field) for field in fields[1:])
        except ValueError:
            raise StudyError(f"{where} line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (bias, c_ff, q)) or c_ff <= 0 or q <= 0:
            raise StudyError(f"{where} line {number}: capacitance {c_ff} fF and Q {q} must be finite and positive")
        points.append(Point(bias, c_ff, q))
    if count is not None and len(points) != count:
        raise StudyError(f"{where}: {len(points)} {PREFIX} rows, not {count}")
    if not points:
        raise StudyError(f"{where}: no {PREFIX} row")
    return points


def check_sweep(points, where):
    values = [point.bias for point in points]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise StudyError(f"{where}: the bias does not rise from row to row")
    if abs(values[0] - SWEEP[0]) > END_TOLERANCE or abs(values[-1] - SWEEP[1]) > END_TOLERANCE:
        raise StudyError(f"{where}: the sweep runs from {values[0]} V to {values[-1]} V, not from {SWEEP[0]} V "
                         f"to {SWEEP[1]} V")


def pick(points, where):
    """The points of least and greatest capacitance, and the point nearest the capacitance halfway
    between them."""
    least = min(points, key=lambda point: point.c_ff)
    greatest = max(points, key=lambda point: point.c_ff)
    spread = greatest.c_ff - least.c_ff
    if spread <= 0:
        raise StudyError(f"{where}: the capacitance is {least.c_ff} fF at every bias, so there is no tuning range")
    target = (least.c_ff + greatest.c_ff) / 2
    middle = min(points, key=lambda point: abs(point.c_ff - target))
    if abs(middle.c_ff - target) / spread > MIDDLE_TOLERANCE:
        raise StudyError(f"{where}: no point lies within {100 * MIDDLE_TOLERANCE:.0f} % of the range of the "
                         f"middle capacitance {target:.4g} fF; the sweep is too coarse")
    return {"cmin": least, "cmid": middle, "cmax": greatest}


def run(netlist, cell, folder, points):
    """The sweep of one netlist in its own folder, one thread."""
    if not Path(netlist).is_file():
        raise StudyError(f"ngspice: netlist {netlist} does not exist")
    folder = Path(folder)
    try:
        code, output = ac.run_ngspice(folder, "sweep", deck(netlist, cell, points), TIMEOUT_S)
    except ac.SimulationError as error:
        raise StudyError(str(error)) from error
    log = folder / "sweep.log"
    if code != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise StudyError(f"ngspice: the sweep of {netlist} failed; see {log}")
    return parse(output, log, len(points))


def study(width, out):
    """Magic's couplings and the model's and the extracted netlist's picks for one built array."""
    cell = cell_name(width)
    folder = Path(out) / cell
    paths = {key: Path(out) / kind / f"{cell}.spice" for key, kind in (("spice", "spice"), ("wiring", "wiring"))}
    magic_c = extract.extract(Path(out) / "gds" / f"{cell}.gds", cell, folder / "extract", "c", varactor.PORTS)
    full = wiring.full(paths["wiring"], magic_c, folder / "full.spice")
    found = couplings(magic_c)
    picks = {}
    for kind, netlist in (("model", paths["spice"]), ("extracted", full)):
        points = run(netlist, cell, folder / kind, biases())
        check_sweep(points, f"{cell} {kind}")
        picks[kind] = pick(points, f"{cell} {kind}")
    return Width(width, found, picks["model"], picks["extracted"])


# REPORT
def report(results, today=None):
    if not results:
        raise StudyError("report: no width was studied")
    lines = [
        "# Wiring capacitance of the varactor grid against unit width",
        "",
        f"Written by nemo_tiles.studies.varactor_wiring (`{COMMAND}`) from its run of {today or date.today()}. "
        f"Each array holds {UNITS} cap_var_lvt units of l = {LENGTH} um in rows of {ROW_UNITS}, drawn as the "
        "varactor arrays are, and was extracted with Magic (\"c\"). The model figures are an ngspice AC "
        f"analysis at {FREQUENCY / 1e9:g} GHz at tt of the schematic netlist, and the extracted figures are "
        "the same analysis of the full netlist (the drawn wiring network with Magic's capacitances). The drive "
        f"is that of the varactor_ac bench: W at {WELL_V} V, VP and VN on one bias with opposite AC halves, and "
        f"the gate minus the well swept from {SWEEP[0]} V to {SWEEP[1]} V in {BIAS_STEP * 1e3:g} mV steps.",
        "",
        f"Every figure is given per unit, that is, the array's differential figure over its {UNITS} units "
        "(a unit's own capacitance is four times that). The fixed capacitance is what Magic's couplings "
        "add across VP and VN with W and B at AC ground: VP-VN, and half of VP-W and of VP-B.",
        "",
        "| Width (um) | Model Cmin (fF) | Model Cmax (fF) | Model Cmax/Cmin | Extracted Cmin (fF) "
        "| Extracted Cmax (fF) | Extracted Cmax/Cmin | Fixed (fF) | Fixed over model tuning |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        model = [result.per_unit(name, "model") for name in ("cmin", "cmax")]
        extracted = [result.per_unit(name, "extracted") for name in ("cmin", "cmax")]
        lines.append(f"| {result.width:g} | {model[0]:.3f} | {model[1]:.3f} | {model[1] / model[0]:.2f} | "
                     f"{extracted[0]:.3f} | {extracted[1]:.3f} | {extracted[1] / extracted[0]:.2f} | "
                     f"{result.fixed_ff:.3f} | {result.fixed_ff / result.tuning_ff:.2f} |")
    lines += ["", "As a check, the extracted Cmin exceeds the model's by as much as the fixed capacitance:", ""]
    for result in results:
        step = result.per_unit("cmin", "extracted") - result.per_unit("cmin", "model")
        lines.append(f"- {result.width:g} um: {step:.3f} fF against {result.fixed_ff:.3f} fF.")
    lines += [
        "",
        "Magic's couplings per unit (fF):",
        "",
        "| Width (um) | VP-VN | VP-W | VN-W | VP-B | VN-B |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        values = [result.couplings[pair] * 1e15 / UNITS for pair in PAIRS[:5]]
        lines.append(f"| {result.width:g} | " + " | ".join(f"{value:.3f}" for value in values) + " |")
    lines += [
        "",
        "Q at the middle of each netlist's own range, with the bias at which it was picked:",
        "",
        "| Width (um) | Model Cmid (fF) | Model Q | Extracted Cmid (fF) | Extracted Q | Bias of the extracted pick (V) |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        model, extracted = result.model["cmid"], result.extracted["cmid"]
        lines.append(f"| {result.width:g} | {model.c_ff / UNITS:.3f} | {model.q:.1f} | {extracted.c_ff / UNITS:.3f} | "
                     f"{extracted.q:.1f} | {extracted.bias:+.3f} |")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemo_tiles.studies.varactor_wiring", description=__doc__)
    parser.add_argument("--out", default="build/studies/varactor_wiring")
    parser.add_argument("--report", help="write the report here as well as to the screen")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    try:
        build_arrays(WIDTHS, out)
        results = [study(width, out) for width in WIDTHS]
    except (StudyError, ValueError, extract.ExtractError, ac.SimulationError, OSError) as error:
        print(f"nemo_tiles: {error}", file=sys.stderr)
        return 1
    text = report(results)
    print(text)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
