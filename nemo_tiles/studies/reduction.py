"""Study: the cost of a transient time step on the full netlists of mim_array_u4 and varactor_u2048 and on our reduced ones."""

import argparse
import re
import sys
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from .. import ac, extract
from .. import reduce as reducer

ROOT = Path(__file__).resolve().parents[2]
STEP = "5p"
STEP_S = 5e-12
STEPS = 2000
TIMEOUT_S = 1800
COMMAND = "make study-reduction"


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    cell: str
    drive: str              # words for the report
    lines: tuple            # instance and sources of the deck
    probe: str              # source whose current is printed


MIM = Case("mim_array_u4", "every switch on and a 10 mV sine at 2.44 GHz on TOP",
           ("Xon top bon bon bon 0 mim_array_u4",
            "Vtop top 0 dc 0 sin(0 10m 2.44e9)",
            "Vbon bon 0 1.8"), "vtop")
VARACTOR_DRIVE = "VP and VN driven by opposite 10 mV sines at 2.44 GHz about 0.9 V, W held at 0.9 V and B at 0"


def varactor(cell):
    return Case(cell, VARACTOR_DRIVE,
                (f"Xvar vp vn w 0 {cell}",
                 "Vp vp 0 dc 0.9 sin(0.9 10m 2.44e9 0 0 0)",
                 "Vn vn 0 dc 0.9 sin(0.9 10m 2.44e9 0 0 180)",
                 "Vw w 0 dc 0.9"), "vp")


VARACTORS = (varactor("varactor_u8"), varactor("varactor_u2048"))



class StepFailure(StudyError):
    """ngspice gave up on a transient with its own 'timestep too small' message."""


@dataclass
class Timing:
    cell: str
    name: str
    netlist: Path
    resistors: int
    devices: int
    steps: int
    points: int = 0
    seconds: float = 0.0
    failure: str = ""

    @property
    def ms_per_step(self):
        if self.failure:
            raise StudyError(f"{self.cell} {self.name}: no time a step, the run failed ({self.failure})")
        return 1e3 * self.seconds / self.points


def stop(steps):
    return f"{steps * STEP_S * 1e9:.6g}n"


def deck(case, netlist, steps):
    # KLU is asked for in every deck, because ngspice's default sparse solver took over five
    # minutes for one AC point of the full varactor_u2048 netlist where KLU took ten seconds.
    return "\n".join([
        f"reduction_tran: {case.cell} from {netlist.name}, {steps} steps of {STEP}",
        f".lib \"{ac.library('tt')}\" tt",
        f".include \"{netlist.resolve()}\"",
        *case.lines,
        ".options klu acct",
        f".tran {STEP} {stop(steps)} 0 {STEP}",
        f".print tran i({case.probe})",
        ".end",
    ]) + "\n"


def run(case, name, netlist, folder, steps=STEPS):
    """ngspice's own count of time points and its transient time for one netlist, one thread."""
    try:
        code, output = ac.run_ngspice(folder, "tran", deck(case, netlist, steps), TIMEOUT_S)
    except ac.SimulationError as error:
        raise StudyError(str(error)) from error
    stuck = re.search(r"Timestep too small; (.*)$", output, re.M)
    if code != 0 and stuck:
        raise StepFailure(f"timestep too small, {stuck.group(1).strip()}")
    if code != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise StudyError(f"ngspice: the run on {netlist} failed; see {folder / 'tran.log'}")
    points, seconds = ac.transient_statistics(output, steps, folder / "tran.log")
    circuit = reducer.read(netlist)
    return Timing(case.cell, name, netlist, len(circuit.resistors), len(circuit.devices), steps, points, seconds)


def attempt(case, name, netlist, folder, steps=STEPS):
    """A timing, or a failed one when ngspice stopped on a time step too small. Every other
    failure stops the study."""
    try:
        return run(case, name, netlist, folder, steps)
    except StepFailure as error:
        circuit = reducer.read(netlist)
        return Timing(case.cell, name, netlist, len(circuit.resistors), len(circuit.devices), steps,
                      failure=str(error))


def report(timings, today=None):
    cells = list(dict.fromkeys(timing.cell for timing in timings))
    pairs = {cell: [timing for timing in timings if timing.cell == cell] for cell in cells}
    for cell, pair in pairs.items():
        if len(pair) != 2:
            raise StudyError(f"report: {len(pair)} timings of {cell}; a cell needs its full and reduced netlist")
    lines = [
        "# Cost of a time step on the reduced netlists",
        "",
        f"Written by nemo_tiles.studies.reduction (`{COMMAND}`) from its run of {today or date.today()}. "
        f"Each netlist was run at tt in an ngspice transient with the step held to {STEP}, on one thread and "
        "with the KLU solver (`.options klu`). The time is ngspice's own transient analysis time "
        "(`.options acct`) over its count of time points.",
        "",
        f"- {MIM.cell} has {MIM.drive}. Its full netlist is Magic's rc netlist.",
        f"- {' and '.join(case.cell for case in VARACTORS)} have {VARACTOR_DRIVE}. Their full netlist is the drawn "
        "wiring network with Magic's \"c\" capacitances, and both netlists are those that `make reduced` wrote.",
        "",
        "| Cell | Netlist | Devices | Resistors | Steps asked | Time points | Transient analysis time (s) "
        "| ms a step |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for timing in timings:
        if timing.failure:
            lines.append(f"| {timing.cell} | {timing.name} | {timing.devices} | {timing.resistors} | {timing.steps} | "
                         "failed | failed | none |")
        else:
            lines.append(f"| {timing.cell} | {timing.name} | {timing.devices} | {timing.resistors} | {timing.steps} | "
                         f"{timing.points} | {timing.seconds:.3f} | {timing.ms_per_step:.3f} |")
    lines.append("")
    for cell, (full, reduced) in pairs.items():
        failed = [timing for timing in (full, reduced) if timing.failure]
        for timing in failed:
            lines.append(f"- The {timing.name} netlist of {cell} gave no figure: ngspice stopped with "
                         f"{timing.failure}. The study exits with an error for it.")
        if not failed:
            lines.append(f"- The reduced netlist of {cell} costs {reduced.ms_per_step / full.ms_per_step * 100:.2g} % "
                         f"of the full one a step ({full.ms_per_step / reduced.ms_per_step:.0f} times faster).")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemo_tiles.studies.reduction", description=__doc__)
    parser.add_argument("--out", default="build/studies/reduction")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--schematics", default="build/spice")
    parser.add_argument("--full", default="build/full", help="full varactor netlists from `make reduced`")
    parser.add_argument("--reduced", default="build/reduced", help="reduced netlists from `make reduced`")
    parser.add_argument("--report", help="write the report here as well as to the screen")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    try:
        # MIM ARRAY
        ports = extract.schematic_ports(Path(args.schematics) / f"{MIM.cell}.spice", MIM.cell)
        full = extract.extract(Path(args.gds) / f"{MIM.cell}.gds", MIM.cell, out / "extract", "rc", ports)
        reduced = out / f"{MIM.cell}_reduced.spice"
        reducer.reduce_file(full, reduced)
        timings = [run(MIM, "Magic's rc netlist", full, out / "full"),
                   run(MIM, "reduced", reduced, out / "reduced")]

        # VARACTOR ARRAYS
        for case in VARACTORS:
            netlists = {}
            for kind, folder in (("full", args.full), ("reduced", args.reduced)):
                netlists[kind] = Path(folder).resolve() / f"{case.cell}.spice"
                if not netlists[kind].is_file():
                    raise StudyError(f"{netlists[kind]} does not exist; run `make reduced` first")
            timings += [attempt(case, "full", netlists["full"], out / f"{case.cell}_full"),
                        attempt(case, "reduced", netlists["reduced"], out / f"{case.cell}_reduced")]
    except (StudyError, extract.ExtractError, reducer.ReductionError, ac.SimulationError) as error:
        print(f"nemo_tiles: {error}", file=sys.stderr)
        return 1
    text = report(timings)
    print(text)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    failed = [f"{timing.cell} {timing.name}" for timing in timings if timing.failure]
    if failed:
        print(f"nemo_tiles: no figure for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
