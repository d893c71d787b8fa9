"""Study: resistance of res_xhigh_u2 at -40, 27 and 125 C at tt in ngspice, against the drift that the
kit's temperature coefficients imply."""

import argparse
import os
import subprocess
import sys
from datetime import date
from pathlib import Path

from .. import ac, resistance
from .. import kit as kitmod
from ..capacitance import read_figures
from ..primitives.catalog import RESISTORS

ROOT = Path(__file__).resolve().parents[2]
CELL = "res_xhigh_u2"
TEMPERATURES = (-40, 27, 125)
VOLTS = 0.6
TIMEOUT_S = 300
COMMAND = "make study-res-temperature"
BASE = "sky130_fd_pr__res_xhigh_po"     # the combined models' unit, which every width calls


class StudyError(RuntimeError):
    pass


def deck(netlist):
    lines = [f"res_temperature: {CELL} at tt with {VOLTS} V from P to N",
             f".lib \"{ac.library('tt')}\" tt",
             f".include \"{Path(netlist).resolve()}\"",
             f"Xres p 0 0 {CELL}",
             f"Vres p 0 {VOLTS}",
             ".control"]
    for index, temperature in enumerate(TEMPERATURES):
        lines += [f"set temp = {temperature}", "op", f"let r{index} = -v(p) / i(vres)", f"echo \"r{index} = $&r{index}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "res_temperature.spice").write_text(deck(netlist))
    result = subprocess.run(["ngspice", "-b", "res_temperature.spice"], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT_S, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "res_temperature.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"ngspice exit {result.returncode}; see {folder / 'res_temperature.log'}")
    figures = read_figures(result.stdout)
    missing = [f"r{index}" for index in range(len(TEMPERATURES)) if f"r{index}" not in figures]
    if missing:
        raise StudyError(f"ngspice printed no {', '.join(missing)}; see {folder / 'res_temperature.log'}")
    return {temperature: figures[f"r{index}"] for index, temperature in enumerate(TEMPERATURES)}


def kit_drift(kit_root, spec):
    """The cell's resistance at each temperature from the kit's tc1 and tc2 on the body and on both ends,
    scaled from its hand resistance at 27 C."""
    unit = resistance.unit_resistance(kit_root, "combined", resistance_model(spec), spec.width, spec.length)
    body = resistance.temperature_coefficients(kit_root, "combined", BASE, "rbody")
    end = resistance.temperature_coefficients(kit_root, "combined", BASE, "rend1")
    scaled = lambda coefficients, temperature: (resistance.temperature_factor(coefficients, temperature)
                                                / resistance.temperature_factor(coefficients, 27))
    drift, ends_only = {}, {}
    for temperature in TEMPERATURES:
        ends = unit.ends * scaled(end, temperature)
        drift[temperature] = spec.units * (unit.body * scaled(body, temperature) + ends)
        ends_only[temperature] = spec.units * (unit.body + ends)
    return drift, ends_only, body, end, unit


def resistance_model(spec):
    return kitmod.poly_resistor(spec.flavour).model(spec.width)


def report(printed, implied, ends_only, body, end, unit, spec, today=None):
    rows = "\n".join(
        f"| {temperature} | {printed[temperature]:.1f} | {100 * (printed[temperature] / printed[27] - 1):+.1f} | "
        f"{implied[temperature]:.1f} | {100 * (implied[temperature] / implied[27] - 1):+.1f} | "
        f"{100 * (ends_only[temperature] / ends_only[27] - 1):+.1f} |"
        for temperature in TEMPERATURES)
    tnom = lambda value: f"{value:g} C" if value is not None else "27 C (left out)"
    return "\n".join([
        "# Temperature drift of the res_xhigh_po resistor",
        "",
        f"Written by nemo_tiles.studies.res_temperature (`{COMMAND}`) from its run of {today or date.today()}. "
        f"The schematic netlist of {CELL} ({spec.units} units of w = {spec.width:g} um, l = {spec.length:g} um) "
        f"was run in ngspice at tt with the kit's combined models, the ones that signoff uses, with {VOLTS} V from "
        f"P to N, at {', '.join(str(value) for value in TEMPERATURES)} C. The kit's column scales the hand "
        "resistance at 27 C by the tc1 and tc2 that the models give the body and each end, read from "
        "libs.tech/combined/continuous/models_resistors.spice.",
        "",
        "| Temperature (C) | ngspice (ohm) | ngspice change (%) | kit's coefficients (ohm) | kit's change (%) "
        "| ends' coefficients alone, change (%) |",
        "|---|---|---|---|---|---|",
        rows,
        "",
        f"The body is {unit.body:.1f} ohm of each {unit.total:.1f} ohm unit at 27 C, with tc1 = {body['tc1']:.3g}/K "
        f"and tc2 = {body['tc2']:.3g}/K2 about {tnom(body['tnom'])}. Each end is {unit.ends / 2:.1f} ohm, with "
        f"tc1 = {end['tc1']:.3g}/K and tc2 = {end['tc2']:.3g}/K2 about {tnom(end['tnom'])}.",
        "",
        "ngspice keeps only the ends' drift, as the last column shows. The body is a behavioural resistor (its "
        "value depends on the voltage across it), and ngspice drops the temperature coefficients of such a "
        "resistor. A bias analysis must take the drift of the kit's column.",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemo_tiles.studies.res_temperature", description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "spice" / f"{CELL}.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "studies" / "res_temperature"))
    parser.add_argument("--report", help="write the report here as well as to the screen")
    args = parser.parse_args(argv)
    spec = next(spec for spec in RESISTORS if spec.name == CELL)
    kit_root = Path(os.environ["PDK_ROOT"]) / "sky130A"
    printed = simulate(args.netlist, args.out)
    implied, ends_only, body, end, unit = kit_drift(kit_root, spec)
    text = report(printed, implied, ends_only, body, end, unit, spec)
    print(text)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
