"""One transient of the VCO core from an EN edge, in its own run folder, for the core's studies."""

import json
import re
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from nemo_tiles import ac, reduce
from nemo_tiles.analysis import corners, tank

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "core_tran.spice"
CORE_NETLIST = ROOT / "build" / "xschem" / "vco_core.spice"
VARACTOR_CELL = "varactor_w2_u1536"
VARACTOR_VIEWS = {
    "extracted": ROOT / "build" / "reduced" / f"{VARACTOR_CELL}.spice",
    "schematic": ROOT / "build" / "spice" / f"{VARACTOR_CELL}.spice",
}
EDGE_S = 10e-9
SEED_A = 3e-6
STEP_S = 5e-12                # 80 points a period up to 2.5 GHz
CURRENT = "i(vddc)"           # column of the core current, the tail leg's supply
TIMEOUT_S = 1800
CODES = (0, 1, 2, 3)


@dataclass(frozen=True)
class Point:
    corner: corners.Corner
    code: int                   # B1 B0 as a number, B1 the larger capacitor
    v_tune: float               # V
    i_ref: float                # A, stepped at the EN edge
    t_stop: float               # s
    i_seed: float = SEED_A      # A rms, noise across the tank for the whole run
    t_edge: float = EDGE_S
    t_step: float = STEP_S      # s, largest time step
    vtune_ohm: float = 0.0      # ohm in series with VTUNE's source; 0 for an ideal source

    def params(self):
        if self.code not in CODES:
            raise ac.SimulationError(f"code {self.code}: the bank has codes 0 to 3")
        if not 0 <= self.v_tune <= self.corner.vdd + 1e-9:
            raise ac.SimulationError(f"VTUNE {self.v_tune} V lies outside 0 V to VDD ({self.corner.vdd} V)")
        if not 0 < self.t_step <= self.t_stop:
            raise ac.SimulationError(f"time step {self.t_step} s must be positive and no longer than the run")
        if not self.vtune_ohm >= 0:
            raise ac.SimulationError(f"VTUNE's source resistance {self.vtune_ohm} ohm must not be negative")
        source = f" r_tune={self.vtune_ohm:.6g}" if self.vtune_ohm else ""
        return (f".param t_edge={self.t_edge:.6g} t_stop={self.t_stop:.6g} t_step={self.t_step:.6g} "
                f"i_ref={self.i_ref:.6g} v_tune={self.v_tune:.6g} b0={self.code & 1} b1={self.code >> 1} "
                f"i_seed={self.i_seed:.6g}{source}\n")


def corner(name):
    """A locked corner of the tile by its full name or its process."""
    found = [entry for entry in corners.locked_corners() if name in (entry.name, entry.process)]
    if len(found) != 1:
        raise ac.SimulationError(f"corner '{name}' is not one of the tile's locked corners")
    return found[0]


def varactor_view(folder, view):
    """The varactor array's netlist for the run: its signed-off extraction, or its schematic with the
    units merged into one instance a net (the same circuit at the cost of three instances)."""
    if view not in VARACTOR_VIEWS:
        raise ac.SimulationError(f"varactor view '{view}'; the views are {', '.join(VARACTOR_VIEWS)}")
    source = VARACTOR_VIEWS[view]
    if not source.is_file():
        raise ac.SimulationError(f"{source} does not exist; run make first")
    target = Path(folder) / "varactor.spice"
    if view == "extracted":
        shutil.copyfile(source, target)
    else:
        reduce.reduce_file(source, target)
    return target


def write_run(folder, point, core=CORE_NETLIST, view="extracted"):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    core = Path(core)
    if not core.is_file():
        raise ac.SimulationError(f"core netlist {core} does not exist; run make first")
    (folder / "header.spice").write_text(tank.header(point.corner) + "\n")
    varactor_view(folder, view)
    shutil.copyfile(core, folder / "core.spice")
    (folder / "params.spice").write_text(point.params())
    (folder / "core_tran.spice").write_text(vtune_source(DECK.read_text(), point.vtune_ohm))
    return folder


VTUNE_LINE = re.compile(r"^Vtune vtune 0 \{v_tune\}$", re.M)


def vtune_source(deck, ohm):
    """The deck with VTUNE driven through r_tune (ohm) from its source; the deck itself where ohm is 0."""
    if not ohm:
        return deck
    if len(VTUNE_LINE.findall(deck)) != 1:
        raise ac.SimulationError("the core's deck holds no single line 'Vtune vtune 0 {v_tune}'")
    return VTUNE_LINE.sub("Vtune vtsrc 0 {v_tune}\nRtune vtsrc vtune {r_tune}", deck)


def run(folder, point, core=CORE_NETLIST, view="extracted", timeout=TIMEOUT_S):
    """The waveform file of one run and the run's wall time in seconds (one thread)."""
    return run_written(write_run(folder, point, core, view), timeout)


def error_line(output):
    """The first error line of ngspice's output, or None."""
    found = re.search(r"^\s*Error.*$", output, re.M | re.I)
    return None if found is None else found.group(0).strip()


def run_written(folder, timeout=TIMEOUT_S, errors=error_line):
    """The waveform file and wall time of the deck that write_run left in folder, perhaps edited since; errors
    finds the error line in ngspice's output that fails the run."""
    folder = Path(folder)
    started = time.monotonic()
    code, output = ac.run_ngspice(folder, "run", (folder / "core_tran.spice").read_text(), timeout=timeout)
    seconds = time.monotonic() - started
    if code != 0:
        raise ac.SimulationError(f"ngspice: exit {code} in {folder}; see run.log")
    found = errors(output)
    if found is not None:
        raise ac.SimulationError(f"ngspice: '{found}' in {folder}; see run.log")
    wave = folder / "wave.txt"
    if not wave.is_file() or wave.stat().st_size == 0:
        raise ac.SimulationError(f"ngspice: no waveform written in {folder}")
    return wave, seconds


def read_study_json(path, key, kind, error, hint=""):
    """A study's JSON file whose table holds a non-empty kind (list or dict) under key; error is the
    calling study's exception, and hint is added to the message of a file that cannot be read."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as failure:
        raise error(f"{path}: cannot be read ({failure.strerror or failure}){hint}") from None
    except json.JSONDecodeError as failure:
        raise error(f"{path}: not JSON ({failure})") from None
    found = data.get(key) if isinstance(data, dict) else None
    if not isinstance(found, kind) or not found:
        raise error(f"{path}: no {key}")
    return data
