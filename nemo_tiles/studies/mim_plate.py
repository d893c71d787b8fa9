"""Study: the bottom plates of a switched MIM array with its switches off, across an enable edge."""

import argparse
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from ..capacitance import FigureError, mismatch, read_figures

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "study_mim_plate.spice"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
CELL = "mim_array_u4"

PROBE_V = 0.01              # V, amplitude of the probe in the deck
PROBE_HZ = 250e6
STOP = "3u"                 # run length; the last window ends 4 ns before it
END_WINDOW = ("2.98u", "2.996u")
TANK_F = 2.78e-12           # differential tank capacitance of the plan's budget
# ngspice gives the switch's drain capacitance about 12 % higher in a transient than in an AC
# analysis (3.59 fF against 3.20 fF for one 7 um finger at tt), so the two analyses of the whole
# array differ by about 11 %. The bound still catches a factor of 2 or a probe read wrongly.
AC_AGREEMENT = 0.20

POINTS = ("before", "wake", "start", "held", "asleep", "rewake", "end")
POINT_TEXT = {"before": "before the first edge", "wake": "40 ns", "start": "330 ns",
              "held": "990 ns", "asleep": "asleep, 1.41 us", "rewake": "second burst, 1.56 us",
              "end": "2.99 us"}
FIGURES = ("c_ac_ff",) + tuple(f"ipp_{point}_a" for point in POINTS) + tuple(f"plate_{point}_v" for point in POINTS)


class StudyError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


@dataclass
class Result:
    corner: Corner
    plate: dict             # point -> V
    capacitance: dict       # point -> F
    ac: float               # F, at 0 V from the AC analysis

    @property
    def wake_step(self):
        return self.capacitance["wake"] - self.capacitance["before"]

    @property
    def drift(self):
        return self.capacitance["held"] - self.capacitance["start"]

    @property
    def between_bursts(self):
        return self.capacitance["rewake"] - self.capacitance["wake"]


# CORNERS AND MODELS
def corners(limits=LIMITS):
    data = tomllib.loads(Path(limits).read_text())
    if not data.get("corner"):
        raise StudyError(f"{limits}: no [[corner]] entries")
    return [Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                   entry.get("res", "typical"), entry.get("cap", "typical")) for entry in data["corner"]]


def corner_text(corner, ngspice_dir):
    """Model includes for the corner: MOSFETs by process, resistors and capacitors by their own corner."""
    passives = f"res_{corner.res}__cap_{corner.cap}"
    files = [f"corners/{corner.process}.spice", f"r+c/{passives}.spice", f"r+c/{passives}__lin.spice",
             f"corners/{corner.process}/specialized_cells.spice"]
    for name in files:
        if not (Path(ngspice_dir) / name).is_file():
            raise StudyError(f"kit: no model file {name} for corner {corner.name} in {ngspice_dir}")
    lines = [f"* models of {corner.name}", ".param mc_mm_switch=0", ".param mc_pr_switch=0"]
    lines += [f'.include "{Path(ngspice_dir) / name}"' for name in files]
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


# RUN
def deck_text(stop=STOP, end_window=END_WINDOW):
    text = DECK.read_text()
    for token, value in (("@STOP@", stop), ("@END_FROM@", end_window[0]), ("@END_TO@", end_window[1])):
        if token not in text:
            raise StudyError(f"{DECK}: no {token} in the deck")
        text = text.replace(token, value)
    return text


def run(corner, netlist, folder, ngspice_dir, stop=STOP, end_window=END_WINDOW, names=FIGURES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "corner.spice").write_text(corner_text(corner, ngspice_dir))
    (folder / "cell.spice").write_text(Path(netlist).read_text())
    (folder / "study.spice").write_text(deck_text(stop, end_window))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "study.spice"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    output = result.stdout + result.stderr
    (folder / "study.log").write_text(output)
    if result.returncode != 0:
        raise StudyError(f"{corner.name}: ngspice exited with {result.returncode} (see {folder / 'study.log'})")
    return figures_of(output, names, corner.name)


def figures_of(text, names, where):
    figures = read_figures(text)
    missing = [name for name in names if name not in figures]
    if missing:
        raise StudyError(f"{where}: ngspice printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


# ANALYSIS
def probe_capacitance(current_pp, amplitude=PROBE_V, frequency=PROBE_HZ):
    """Capacitance that draws current_pp peak to peak from a sine of the given amplitude."""
    if not current_pp > 0:
        raise StudyError(f"probe current {current_pp} A peak to peak: the array draws no current")
    return current_pp / (2 * amplitude * 2 * math.pi * frequency)


def frequency_shift(delta_c, tank=TANK_F):
    """Relative frequency change when each side of a differential tank gains delta_c to ground."""
    return -delta_c / (4 * tank)


def analyse(corner, figures, points=POINTS):
    plate = {point: figures[f"plate_{point}_v"] for point in points}
    capacitance = {point: probe_capacitance(figures[f"ipp_{point}_a"]) for point in points}
    return Result(corner, plate, capacitance, figures["c_ac_ff"] * 1e-15)


def ac_check(result, tolerance=AC_AGREEMENT):
    """The transient capacitance before the edge against the AC analysis at 0 V."""
    off = mismatch(result.capacitance["before"], result.ac)
    return off <= tolerance, off


# REPORT
def report(results, length=STOP):
    lines = ["# Floating bottom plates of the switched MIM array", "",
             f"Written by nemo_tiles.studies.mim_plate from its run of {date.today().isoformat()} on the "
             f"schematic netlist of {CELL}, {length} at each locked corner, with every switch off. "
             "The tank common mode on TOP rises to half the supply at 10 to 30 ns, falls to 0 V at "
             "1 us and rises again at 1.5 us.", ""]
    lines += ["Plate BP0 (V):", "", "| Corner | " + " | ".join(POINT_TEXT[p] for p in POINTS) + " |",
              "|---|" + "---|" * len(POINTS)]
    for result in results:
        lines.append(f"| {result.corner.name} | " + " | ".join(f"{result.plate[p]:.4f}" for p in POINTS) + " |")
    lines += ["", "Capacitance from TOP to VSS (fF), with the AC analysis at 0 V for comparison:", "",
              "| Corner | " + " | ".join(POINT_TEXT[p] for p in POINTS) + " | AC at 0 V | Agreement |",
              "|---|" + "---|" * (len(POINTS) + 2)]
    for result in results:
        good, off = ac_check(result)
        lines.append(f"| {result.corner.name} | "
                     + " | ".join(f"{1e15 * result.capacitance[p]:.1f}" for p in POINTS)
                     + f" | {1e15 * result.ac:.1f} | {100 * off:.1f} % {'within' if good else 'OUTSIDE'} "
                     f"{100 * AC_AGREEMENT:.0f} % |")
    lines += ["", "Changes, with the frequency change of a 2.78 pF tank with one such array on each side:", "",
              "| Corner | At the first edge (fF) | Frequency | 330 ns to 990 ns (fF) | Frequency | "
              "Second burst against first (fF) | Frequency |", "|---|---|---|---|---|---|---|"]
    for result in results:
        cells = []
        for change in (result.wake_step, result.drift, result.between_bursts):
            cells += [f"{1e15 * change:+.2f}", f"{100 * frequency_shift(change):+.4f} %"]
        lines.append(f"| {result.corner.name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemo_tiles.studies.mim_plate", description=__doc__)
    parser.add_argument("--netlist", default=f"build/spice/{CELL}.spice")
    parser.add_argument("--out", default="build/studies/mim_plate")
    parser.add_argument("--report", help="write the report here as well as to the screen")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("mim_plate: PDK_ROOT is not set", file=sys.stderr)
        return 1
    ngspice_dir = Path(pdk_root) / "sky130A" / "libs.tech" / "ngspice"
    if not Path(args.netlist).is_file():
        print(f"mim_plate: no netlist {args.netlist}; run make cells first", file=sys.stderr)
        return 1
    try:
        entries = corners()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = [pool.submit(run, corner, args.netlist, Path(args.out) / corner.name, ngspice_dir)
                    for corner in entries]
            results = [analyse(corner, job.result()) for corner, job in zip(entries, runs)]
    except (StudyError, FigureError) as error:
        print(f"mim_plate: {error}", file=sys.stderr)
        return 1
    text = report(results)
    print(text, end="")
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    return 0 if all(ac_check(result)[0] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
