"""Simulation cost of the tile's start-up run, estimated from a timed transient of a slice of its reduced netlist."""

import re
from dataclasses import dataclass
from pathlib import Path

from .. import ac
from .. import reduce as reducer

FREQUENCY = 2.44e9
POINTS_PER_PERIOD = 80
RUN_NS = 340.0                  # start-up run of the tile
BUDGET_CORE_S = 90.0            # one start-up run, from the plan's CI table
SLICE_STEPS = 2000


class CostError(ValueError):
    pass


@dataclass(frozen=True)
class Slice:
    """Sizes of the slice: the tile's core and tank as kit devices and reduced primitives."""
    nfet_width_um: float = 16.0
    pfet_width_um: float = 32.0
    nfet_length_um: float = 0.15
    pfet_length_um: float = 0.35
    tail_width_um: float = 48.0
    tail_length_um: float = 0.5
    tail_current_a: float = 2.0e-3
    varactor: str = "varactor_u2048"
    bank: str = "mim_array_u4"


@dataclass
class Cost:
    instances: int              # device instances that ngspice simulates, each m=N counted once
    units: int                  # drawn units that they stand for
    steps: int
    seconds: float
    ms_per_step: float
    run_steps: int
    core_seconds: float

    @property
    def margin(self):
        return BUDGET_CORE_S / self.core_seconds


def step_s():
    return 1 / (POINTS_PER_PERIOD * FREQUENCY)


def run_steps():
    return round(RUN_NS * 1e-9 / step_s())


def deck(sizes, reduced):
    """The slice: both pairs and the tail mirror as kit devices, the tile-scale varactor and one
    bank array on each side from their reduced netlists, the inductor and a lasting 3 uA seed."""
    reduced = Path(reduced)
    step = step_s()
    return "\n".join([
        f"cost_slice: core and tank of the tile, {SLICE_STEPS} steps of {step * 1e12:.4g} ps",
        f".lib \"{ac.library('tt')}\" tt",
        f".include \"{(reduced / f'{sizes.varactor}.spice').resolve()}\"",
        f".include \"{(reduced / f'{sizes.bank}.spice').resolve()}\"",
        "Vdd vdd 0 1.8",
        "* core",
        f"Xn1 tp tn 0 0 sky130_fd_pr__nfet_01v8_lvt w={sizes.nfet_width_um:g} l={sizes.nfet_length_um:g}",
        f"Xn2 tn tp 0 0 sky130_fd_pr__nfet_01v8_lvt w={sizes.nfet_width_um:g} l={sizes.nfet_length_um:g}",
        f"Xp1 tp tn tail vdd sky130_fd_pr__pfet_01v8_lvt w={sizes.pfet_width_um:g} l={sizes.pfet_length_um:g}",
        f"Xp2 tn tp tail vdd sky130_fd_pr__pfet_01v8_lvt w={sizes.pfet_width_um:g} l={sizes.pfet_length_um:g}",
        f"Xtail tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={sizes.tail_width_um:g} l={sizes.tail_length_um:g}",
        f"Xref gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={sizes.tail_width_um / 3:g} l={sizes.tail_length_um:g}",
        f"Iref gate 0 {sizes.tail_current_a / 3:g}",
        "* tank",
        "Lt tp lmid 1.53n",
        "Rl lmid tn 1.29",
        "Cvp tp vp 2p",
        "Cvn tn vn 2p",
        "Rvp vp vbias 20k",
        "Rvn vn vbias 20k",
        "Vbias vbias 0 0.9",
        f"Xvar vp vn vtune 0 {sizes.varactor}",
        "Vtune vtune 0 0.9",
        f"Xbankp tp bon bon bon 0 {sizes.bank}",
        f"Xbankn tn bon bon bon 0 {sizes.bank}",
        "Vbon bon 0 1.8",
        "Iseed tp tn sin(0 3u 2.44e9)",
        ".options klu acct",
        f".tran {step:.6g} {SLICE_STEPS * step:.6g} 0 {step:.6g}",
        ".print tran v(tp) v(tn)",
        ".end",
    ]) + "\n"


def count(deck_text, reduced, sizes):
    """Device instances of the slice and the units that they stand for."""
    instances = sum(1 for line in deck_text.splitlines() if line.startswith("X") and not line.startswith(
        (f"Xvar ", "Xbank")))
    units = instances
    for cell, copies in ((sizes.varactor, 1), (sizes.bank, 2)):
        circuit = reducer.read(Path(reduced) / f"{cell}.spice")
        instances += copies * len(circuit.devices)
        units += copies * int(round(sum(device.count for device in circuit.devices)))
    return instances, units


def estimate(folder, reduced="build/reduced", sizes=Slice()):
    text = deck(sizes, reduced)
    instances, units = count(text, reduced, sizes)
    try:
        code, output = ac.run_ngspice(folder, "slice", text)
    except ac.SimulationError as error:
        raise CostError(str(error)) from error
    where = Path(folder) / "slice.log"
    if code != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise CostError(f"ngspice: the slice failed; see {where}")
    try:
        points, seconds = ac.transient_statistics(output, SLICE_STEPS, where)
    except ac.StatisticsError as error:
        raise CostError(str(error)) from error
    return scale(instances, units, points, seconds)


def scale(instances, units, points, seconds):
    """The core-seconds of the start-up run at the slice's cost a step."""
    if points <= 0 or not seconds > 0:
        raise CostError(f"{points} time points in {seconds} s is no timing")
    per_step = seconds / points
    steps = run_steps()
    return Cost(instances, units, points, seconds, 1e3 * per_step, steps, per_step * steps)
