"""Study: the cost of a transient time step on Magic's full rc netlist of mim_array_u4 and on our reduced one."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from .. import ac, extract
from .. import reduce as reducer

ROOT = Path(__file__).resolve().parents[2]
CELL = "mim_array_u4"
STEP = "5p"
STEPS = 2000
STOP = "10n"                # STEPS x STEP
TIMEOUT_S = 1800
COMMAND = "make study-reduction"


class StudyError(RuntimeError):
    pass


@dataclass
class Timing:
    name: str
    netlist: Path
    resistors: int
    devices: int
    points: int
    seconds: float

    @property
    def ms_per_step(self):
        return 1e3 * self.seconds / self.points


def deck(netlist):
    return "\n".join([
        f"reduction_tran: {CELL} from {netlist.name}, {STEPS} steps of {STEP}, every switch on",
        f".lib \"{ac.library('tt')}\" tt",
        f".include \"{netlist.resolve()}\"",
        f"Xon top bon bon bon 0 {CELL}",
        "Vtop top 0 dc 0 sin(0 10m 2.44e9)",
        "Vbon bon 0 1.8",
        ".options acct",
        f".tran {STEP} {STOP} 0 {STEP}",
        ".print tran i(vtop)",
        ".end",
    ]) + "\n"


def run(name, netlist, folder):
    """ngspice's own count of time points and its transient time for one netlist, one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "tran.spice").write_text(deck(netlist))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "tran.spice"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env=environment)
    except subprocess.TimeoutExpired as error:
        raise StudyError(f"ngspice: no answer in {TIMEOUT_S} s on {netlist}") from error
    output = result.stdout + result.stderr
    (folder / "tran.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise StudyError(f"ngspice: the run on {netlist} failed; see {folder / 'tran.log'}")
    points = re.search(r"^Transient timepoints\s*=?\s*(\d+)", output, re.M)
    seconds = re.search(r"^Transient analysis time\s*=\s*([\d.eE+-]+)", output, re.M)
    if not points or not seconds:
        raise StudyError(f"ngspice: no transient statistics in {folder / 'tran.log'}")
    circuit = reducer.read(netlist)
    if int(points.group(1)) < STEPS:
        raise StudyError(f"ngspice: {points.group(1)} time points on {netlist}, under the {STEPS} asked for")
    return Timing(name, netlist, len(circuit.resistors), len(circuit.devices), int(points.group(1)),
                  float(seconds.group(1)))


def report(timings, today=None):
    full, reduced = timings
    lines = [
        "# Cost of a time step on the reduced MIM array netlist",
        "",
        f"Written by nemo_tiles.studies.reduction (`{COMMAND}`) from its run of {today or date.today()}. "
        f"Each netlist of {CELL} at tt was run in an ngspice transient of {STOP} with the step held to {STEP} "
        f"({STEPS} steps), one thread, every switch on and a 10 mV sine at 2.44 GHz on TOP. The time is "
        "ngspice's own transient analysis time (`.options acct`) over its count of time points.",
        "",
        "| Netlist | Devices | Resistors | Time points | Transient analysis time (s) | ms a step |",
        "|---|---|---|---|---|---|",
    ]
    for timing in timings:
        lines.append(f"| {timing.name} | {timing.devices} | {timing.resistors} | {timing.points} | "
                     f"{timing.seconds:.3f} | {timing.ms_per_step:.3f} |")
    lines += [
        "",
        f"The reduced netlist costs {reduced.ms_per_step / full.ms_per_step * 100:.1f} % of the full one a step "
        f"({full.ms_per_step / reduced.ms_per_step:.0f} times faster).",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemo_tiles.studies.reduction", description=__doc__)
    parser.add_argument("--out", default="build/studies/reduction")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--schematics", default="build/spice")
    parser.add_argument("--report", help="write the report here as well as to the screen")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    try:
        ports = extract.schematic_ports(Path(args.schematics) / f"{CELL}.spice", CELL)
        full = extract.extract(Path(args.gds) / f"{CELL}.gds", CELL, out / "extract", "rc", ports)
        reduced = out / f"{CELL}_reduced.spice"
        reducer.reduce_file(full, reduced)
        timings = [run("Magic's rc netlist", full, out / "full"), run("reduced", reduced, out / "reduced")]
    except (StudyError, extract.ExtractError, reducer.ReductionError, ac.SimulationError) as error:
        print(f"nemo_tiles: {error}", file=sys.stderr)
        return 1
    text = report(timings)
    print(text)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
