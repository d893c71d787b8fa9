"""Capacitance and Q of a cell at one frequency, from an ngspice AC analysis with the kit's models."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

TIMEOUT_S = 600
CORNERS = ("tt", "ss", "ff", "sf", "fs")


class SimulationError(RuntimeError):
    pass


class StatisticsError(SimulationError):
    """ngspice printed no usable `.options acct` statistics for a transient."""


@dataclass(frozen=True)
class Point:
    capacitance: float      # F
    q: float
    conductance: float      # S


def library(corner="tt"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("ngspice: PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"ngspice: the kit's model library {path} does not exist")
    if corner not in CORNERS:
        raise SimulationError(f"ngspice: corner '{corner}'; the kit's corners are {', '.join(CORNERS)}")
    return path


def deck(netlist, cell, nodes, drive, supplies, frequency, corner):
    lines = [f"ac_point: {cell} at {frequency:.6g} Hz",
             f".lib \"{library(corner)}\" {corner}",
             f".include \"{Path(netlist).resolve()}\"",
             f"Xcell {' '.join(nodes)} {cell}",
             f"Vdrive {drive} 0 dc 0 ac 1"]
    for index, (node, volts) in enumerate(sorted(supplies.items()), 1):
        lines.append(f"Vsupply{index} {node} 0 dc {volts}")
    lines += [".control",
              f"ac lin 1 {frequency} {frequency}",
              "let y = -i(vdrive)",
              f"let c = imag(y) / (2 * pi * {frequency})",
              "let g = real(y)",
              "echo \"ac_point c = $&c g = $&g\"",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text, timeout=TIMEOUT_S):
    """ngspice in batch on the deck text, written as folder/NAME.spice, on one thread; its exit code
    and its output, which is also kept as folder/NAME.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.spice").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError as error:
        raise SimulationError(f"ngspice: cannot start ({error})") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice: no answer in {timeout} s in {folder}") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    return result.returncode, output


def transient_statistics(output, steps, where):
    """ngspice's count of transient time points and its transient analysis time in s, from the
    statistics that `.options acct` prints."""
    points = re.search(r"^Transient timepoints\s*=?\s*(\S+)\s*$", output, re.M)
    seconds = re.search(r"^Transient analysis time\s*=\s*(\S+)\s*$", output, re.M)
    if not points or not seconds:
        raise StatisticsError(f"ngspice: no transient statistics in {where}")
    try:
        count, time = int(points.group(1)), float(seconds.group(1))
    except ValueError:
        raise StatisticsError(f"ngspice: unreadable statistics '{points.group(1)}' time points and "
                              f"'{seconds.group(1)}' s in {where}") from None
    if count < steps:
        raise StatisticsError(f"ngspice: {count} time points in {where}, under the {steps} asked for")
    if not time > 0:
        raise StatisticsError(f"ngspice: a transient analysis time of {time} s in {where}")
    return count, time


def ac_point(netlist, cell, nodes, drive, folder, supplies=None, frequency=2.44e9, corner="tt"):
    """C and Q seen from the drive node against ground, with the cell's ports tied to nodes ('0' is ground)
    and each supply node held at its DC voltage. The run has its own folder and one thread."""
    if not Path(netlist).is_file():
        raise SimulationError(f"ngspice: netlist {netlist} does not exist")
    if drive not in nodes:
        raise SimulationError(f"ngspice: drive node {drive} is on no port of {cell}")
    code, output = run_ngspice(folder, "ac_point", deck(netlist, cell, nodes, drive, supplies or {}, frequency,
                                                         corner))
    if code != 0:
        raise SimulationError(f"ngspice: exit {code} in {folder}; see ac_point.log")
    if re.search(r"^\s*Error", output, re.M | re.I):
        raise SimulationError(f"ngspice: an error in {folder}; see ac_point.log")
    match = re.search(r"^ac_point c = (\S+) g = (\S+)\s*$", output, re.M)
    if not match:
        raise SimulationError(f"ngspice: no result printed in {folder}; see ac_point.log")
    try:
        capacitance, conductance = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise SimulationError(f"ngspice: printed c = {match.group(1)} and g = {match.group(2)}") from None
    if not (math.isfinite(capacitance) and math.isfinite(conductance)) or conductance <= 0:
        raise SimulationError(f"ngspice: c = {capacitance}, g = {conductance} is no lossy capacitance")
    q = 2 * math.pi * frequency * capacitance / conductance
    return Point(capacitance, q, conductance)
