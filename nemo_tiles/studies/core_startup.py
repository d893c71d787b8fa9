"""Study: start-up of the VCO core from its EN edge at both band edges and the three corners, with the projected
drift of its switched plates."""

import argparse
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from datetime import date
from pathlib import Path

import numpy as np

from .. import ac, measure
from . import core_bench, spec_rows

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "make study-core-startup"
TUNING_JSON = ROOT / "build" / "studies" / "core_tuning" / "tuning.json"
RUNS_JSON = "runs.json"
FROZEN_CORE = "vco_core.spice"  # the study's copy of the core netlist, in its folder
CORNERS = ("tt", "ss", "ff")
TARGETS_MHZ = (2400, 2480)
I_REF = 0.62e-3                 # A, stepped at the EN edge
T_STOP = 340e-9
WORKERS = 3

# FREQUENCY
TARGET_TOLERANCE = 0.002        # share of the target
REFINEMENTS = 2
VTUNE_RESOLUTION = 1e-4         # V, a refinement smaller than this is not run

# SEED CASES
SEED_CORNER = "tt"
SEED_TARGET = 2400
SEEDS_A = (30e-6, 0.0)
# Where a run gives no value, the same point is run again without the seed, to tell the seed's effect
# from the core's own settling. That run is no bench figure.
UNSEEDED_A = 0.0

# ROWS AND CONDITIONS
ROWS = ("startup", "core_current", "swing")
ROW_FIELDS = {"startup": "settle_ns", "core_current": "core_ma", "swing": "swing_vpp"}
ROW_DIGITS = {"startup": 1, "core_current": 4, "swing": 3}     # decimals in the reports
OUTPUT_LEAST_VPP = 0.6          # OUTP minus OUTN, the tile's output condition
BUDGET_S = 90.0                 # core-seconds for one start-up run

# BIAS NODES
BIAS_NODES = ("v(xdut.bp0)", "v(xdut.bn0)", "v(xdut.bp1)", "v(xdut.bn1)", "v(xdut.gbp)", "v(xdut.gbn)",
              "v(xdut.ns)", "v(xdut.cs)", "v(iref)")
BIAS_TOLERANCES_V = (5e-3, 1e-3)
BIAS_TIMES_NS = (5, 20, 50, 100, 150, 200, 250, 300)
SUPPLY = "i(vdd)"
BEFORE_EDGE_S = (1e-9, 0.1e-9)  # average of the supply current from 1 ns to 0.1 ns before the edge
SEED_WINDOW_S = (8e-9, 0.1e-9)  # tank swing that the seed alone drives, from 8 ns to 0.1 ns before the edge

# PROJECTED DRIFT
PLATE_RESISTORS = {0: (("XRP0P", "BP0"), ("XRP0N", "BN0")), 1: (("XRP1P", "BP1"), ("XRP1N", "BN1"))}
PLATE_RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
PLATES = {f"v(xdut.{plate.lower()})": bit for bit, pair in PLATE_RESISTORS.items() for _, plate in pair}
# The resistors' return is the plates' DC equilibrium. It overstates the drift, because the off switch's
# drain junction rectifies a little and holds its plate slightly above it.
RETURN_V = 0.0
LIFT_V = 0.1                    # return of one bit's plate resistors in its lifted run

# GROWTH
# The growth time constant is fitted to the cycles whose swing lies between these shares of the
# final swing, where the oscillation grows exponentially and does not yet limit. The lower share
# must lie well above the swing that the largest seed drives alone, which the report gives.
GROWTH_SHARES = (0.04, 0.4)
GROWTH_LEAST_CYCLES = 3
HALF_SHARE = 0.5                # the seed cases compare when the swing first reaches half its final value
WOBBLE_WINDOW_S = 40e-9         # the ten-cycle frequency's spread is taken over the run's end


class StudyError(RuntimeError):
    pass


# TUNING
@dataclass(frozen=True)
class Tuning:
    corner: str
    code: int | None            # None where no code holds the band
    v_tune: dict                # target MHz to V
    curve: tuple                # (VTUNE, MHz) of the band code, in rising VTUNE


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def code_curve(points, code, where):
    """(VTUNE, MHz) of the tune points of one code that have a value, in rising VTUNE."""
    if not isinstance(points, list):
        raise StudyError(f"{where}: points are not a list")
    rows = []
    for point in points:
        if not isinstance(point, dict) or not {"code", "v_tune", "frequency_mhz"} <= set(point):
            raise StudyError(f"{where}: a point lacks code, v_tune or frequency_mhz")
        if point["code"] != code or point["frequency_mhz"] is None:
            continue
        if not (_number(point["v_tune"]) and _number(point["frequency_mhz"])):
            raise StudyError(f"{where}: a point of code {code} holds a value that is not a number")
        rows.append((float(point["v_tune"]), float(point["frequency_mhz"])))
    rows.sort()
    if len(rows) < 2:
        raise StudyError(f"{where}: code {code} has {len(rows)} tune points with a value; a secant needs 2")
    if any(later[0] == earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise StudyError(f"{where}: code {code} has two points at one VTUNE")
    return tuple(rows)


def read_tuning(path, targets=TARGETS_MHZ):
    """The band code, its VTUNE at each target and its tuning curve, by corner, from the tuning study."""
    path = Path(path)
    data = core_bench.read_study_json(path, "corners", dict, StudyError, "; run make study-core-tuning")
    corners = data["corners"]
    found = {}
    for name, record in corners.items():
        where = f"{path}: corner {name}"
        if not isinstance(record, dict) or not {"band_code", "v_tune", "points"} <= set(record):
            raise StudyError(f"{where} lacks band_code, v_tune or points")
        code = record["band_code"]
        if code is None:
            found[name] = Tuning(name, None, {}, ())
            continue
        if code not in core_bench.CODES or isinstance(code, bool):
            raise StudyError(f"{where} names band code {code!r}")
        voltages = record["v_tune"]
        if not isinstance(voltages, dict):
            raise StudyError(f"{where}: v_tune is not a table of targets")
        v_tune = {}
        for target in targets:
            value = voltages.get(str(target))
            if not _number(value):
                raise StudyError(f"{where} gives no VTUNE for {target} MHz")
            v_tune[target] = float(value)
        found[name] = Tuning(name, code, v_tune, code_curve(record["points"], code, where))
    return found


# REFINEMENT
def off_target(frequency_mhz, target_mhz):
    return frequency_mhz / target_mhz - 1


def on_target(frequency_mhz, target_mhz, tolerance=TARGET_TOLERANCE):
    return abs(off_target(frequency_mhz, target_mhz)) <= tolerance


def curve_slope(curve, v_tune):
    """MHz/V of the segment of the tuning curve that holds v_tune, or of the end segment beyond it."""
    if len(curve) < 2:
        raise StudyError(f"a tuning curve of {len(curve)} points has no slope")
    voltages = [point[0] for point in curve]
    index = min(max(int(np.searchsorted(voltages, v_tune)) - 1, 0), len(curve) - 2)
    (v_low, f_low), (v_high, f_high) = curve[index], curve[index + 1]
    return (f_high - f_low) / (v_high - v_low)


def next_v_tune(target_mhz, tries, curve, vdd):
    """VTUNE of the next run from the runs so far, (VTUNE, MHz) in order: a secant through the last two
    runs, or through the code's tuning curve at the last run where there is one run only or the two
    disagree with the curve's sense. The result stays within 0 V to VDD."""
    if not tries:
        raise StudyError("no run to refine from")
    v_tune, frequency = tries[-1]
    reference = curve_slope(curve, v_tune)
    if reference == 0 or not math.isfinite(reference):
        raise StudyError(f"the tuning curve is flat at VTUNE {v_tune:.3f} V")
    slope = reference
    if len(tries) >= 2:
        v_before, f_before = tries[-2]
        if v_tune != v_before and frequency != f_before:
            secant = (frequency - f_before) / (v_tune - v_before)
            if secant * reference > 0:
                slope = secant
    return min(max(v_tune + (target_mhz - frequency) / slope, 0.0), vdd)


# WAVEFORM FIGURES
def tank_crossings(waveform):
    differential = waveform.column(measure.TANK[0]) - waveform.column(measure.TANK[1])
    return differential, measure.crossings(waveform.time, differential)


def final_frequency(time, times, window_s=measure.FINAL_WINDOW_S):
    """MHz over the last window_s, whatever the start-up measurement says of the run."""
    end = time[-1]
    count = np.count_nonzero(times >= end - window_s) - 1
    if count < measure.CYCLES:
        raise measure.NoValue(f"{max(count, 0)} whole cycles in the last {window_s * 1e9:.4g} ns, "
                              f"at least {measure.CYCLES} needed")
    return measure.frequency(times, end - window_s, end) / 1e6


def final_swing(swings, times, end, window_s=measure.FINAL_WINDOW_S):
    inside = np.flatnonzero(times[:-1] >= end - window_s)
    if len(inside) == 0:
        raise measure.NoValue(f"no whole cycle in the last {window_s * 1e9:.4g} ns")
    return float(np.mean(swings[inside]))


def stays_from(times, swings, least, edge_s):
    """Seconds after the edge from which every cycle's swing stays at or above least; None where the last
    cycle is below it. Cycle k runs from times[k] to times[k + 1]."""
    times, swings = np.asarray(times, float), np.asarray(swings, float)
    if len(swings) != len(times) - 1:
        raise StudyError(f"{len(swings)} cycle swings against {len(times)} crossings")
    if len(swings) == 0:
        raise StudyError("no whole cycle")
    low = np.flatnonzero(swings < least)
    if len(low) == 0:
        return max(float(times[0]) - edge_s, 0.0)
    if low[-1] == len(swings) - 1:
        return None
    return max(float(times[low[-1] + 1]) - edge_s, 0.0)


def first_reaches(times, swings, level, edge_s):
    """Seconds after the edge at which a cycle starting after it first swings level or more; None if none does."""
    times, swings = np.asarray(times, float), np.asarray(swings, float)
    if len(swings) != len(times) - 1:
        raise StudyError(f"{len(swings)} cycle swings against {len(times)} crossings")
    found = np.flatnonzero((times[:-1] >= edge_s) & (swings >= level))
    return None if len(found) == 0 else float(times[found[0]]) - edge_s


def wobble(times, final_hz, window_s=WOBBLE_WINDOW_S):
    """Peak to peak of the ten-cycle frequency over the last window_s, as a share of the final frequency."""
    times = np.asarray(times, float)
    if not final_hz > 0:
        raise StudyError(f"final frequency {final_hz} Hz")
    starts, running = measure.running_frequency(times)
    inside = running[starts >= times[-1] - window_s] if len(times) else running
    if len(inside) < 2:
        raise measure.NoValue(f"{len(inside)} ten-cycle frequencies in the last {window_s * 1e9:.4g} ns")
    return float(np.ptp(inside)) / final_hz


def growth_time(times, swings, final_vpp, edge_s, shares=GROWTH_SHARES):
    """Growth time constant of the swing, a least-squares line through the log of the swing of the cycles
    after the edge whose swing lies between the two shares of the final swing."""
    times, swings = np.asarray(times, float), np.asarray(swings, float)
    if not final_vpp > 0:
        raise StudyError(f"final swing {final_vpp} Vpp; a growth needs an oscillation")
    starts = times[:-1]
    after = starts >= edge_s
    first_high = np.flatnonzero(after & (swings > shares[1] * final_vpp))
    stop = first_high[0] if len(first_high) else len(swings)
    chosen = np.flatnonzero(after & (swings >= shares[0] * final_vpp) & (np.arange(len(swings)) < stop))
    if len(chosen) < GROWTH_LEAST_CYCLES:
        raise measure.NoValue(f"{len(chosen)} cycles grow between {100 * shares[0]:g} % and {100 * shares[1]:g} % of "
                              f"the final swing, at least {GROWTH_LEAST_CYCLES} needed")
    middles = (times[chosen] + times[chosen + 1]) / 2
    rate = np.polyfit(middles, np.log(swings[chosen]), 1)[0]
    if not rate > 0:
        raise measure.NoValue("the swing does not grow between those shares")
    return 1 / rate


# BIAS NODES
def cycle_average(time, values, times):
    """Mean of a sampled signal over each cycle between successive crossings, at each cycle's middle."""
    time, values, times = np.asarray(time, float), np.asarray(values, float), np.asarray(times, float)
    if len(time) != len(values) or len(time) < 2:
        raise StudyError(f"{len(values)} samples against {len(time)} times")
    if not np.all(np.isfinite(values)):
        raise StudyError("a sample is not a number")
    if len(times) < 2:
        raise StudyError(f"{len(times)} crossings, no whole cycle")
    if times[0] < time[0] or times[-1] > time[-1]:
        raise StudyError("a crossing lies outside the samples")
    integral = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))))
    before = np.clip(np.searchsorted(time, times, side="right") - 1, 0, len(time) - 2)
    at = np.interp(times, time, values)
    exact = integral[before] + (values[before] + at) / 2 * (times - time[before])
    return (times[:-1] + times[1:]) / 2, np.diff(exact) / np.diff(times)


def settled_from(middles, averages, final_v, tolerance_v, edge_s):
    """Seconds after the edge from which the cycle averages stay within tolerance_v of final_v, taken
    from the middle of the first cycle of that stretch; None where the last cycle is outside."""
    middles, averages = np.asarray(middles, float), np.asarray(averages, float)
    if len(middles) != len(averages) or len(middles) == 0:
        raise StudyError(f"{len(averages)} cycle averages against {len(middles)} cycle times")
    outside = np.flatnonzero(np.abs(averages - final_v) > tolerance_v)
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(averages) - 1:
        return None
    return max(float(middles[outside[-1] + 1]) - edge_s, 0.0)


def final_average(times, averages, start_s):
    """Mean over the whole cycles that start at or after start_s, each weighted by its length, so that no
    part of a cycle's ripple is left in it."""
    times, averages = np.asarray(times, float), np.asarray(averages, float)
    inside = np.flatnonzero(times[:-1] >= start_s)
    if len(inside) == 0:
        raise StudyError(f"no whole cycle after {start_s * 1e9:.4g} ns")
    lengths = np.diff(times)[inside]
    return float(np.sum(averages[inside] * lengths) / np.sum(lengths))


@dataclass(frozen=True)
class BiasNode:
    name: str
    final_v: float
    settle_ns: tuple            # per tolerance, None where it never settles
    samples: tuple              # cycle average at each of BIAS_TIMES_NS after the edge


def bias_node(waveform, name, times, edge_s, tolerances=BIAS_TOLERANCES_V, at_ns=BIAS_TIMES_NS,
              window_s=measure.FINAL_WINDOW_S):
    time = waveform.time
    values = waveform.column(name)
    middles, averages = cycle_average(time, values, times)
    final_v = final_average(times, averages, time[-1] - window_s)
    settle = tuple(None if (value := settled_from(middles, averages, final_v, tolerance, edge_s)) is None
                   else value * 1e9 for tolerance in tolerances)
    samples = tuple(float(np.interp(edge_s + value * 1e-9, middles, averages)) for value in at_ns)
    return BiasNode(name, final_v, settle, samples)


def swing_before(waveform, edge_s, span=SEED_WINDOW_S):
    """Peak to peak of TANKP minus TANKN before the edge, where the seed alone drives the tank."""
    start, stop = edge_s - span[0], edge_s - span[1]
    time = waveform.time
    if start < time[0]:
        raise StudyError(f"{waveform.path}: the run starts {time[0] * 1e9:.3g} ns, after {start * 1e9:.3g} ns")
    inside = (time >= start) & (time <= stop)
    differential = waveform.column(measure.TANK[0]) - waveform.column(measure.TANK[1])
    return float(np.ptp(differential[inside]))


def before_edge(waveform, edge_s, column=SUPPLY, span=BEFORE_EDGE_S):
    """Current drawn from the supply before the edge, in A (positive)."""
    start, stop = edge_s - span[0], edge_s - span[1]
    if start < waveform.time[0]:
        raise StudyError(f"{waveform.path}: the run starts {waveform.time[0] * 1e9:.3g} ns, after "
                         f"{start * 1e9:.3g} ns")
    return -measure.mean_between(waveform.time, waveform.column(column), start, stop)


# ONE RUN
@dataclass
class Run:
    corner: str
    target_mhz: int
    code: int
    v_tune: float
    i_seed: float
    t_stop: float
    folder: str
    seconds: float | None               # None for a run reused from its folder
    startup: dict                       # measure.Startup as a table
    final_mhz: float | None = None
    final_reason: str | None = None
    swing_vpp: float | None = None      # over the last 20 ns, whatever the start-up measurement says
    amplitude_ns: float | None = None   # swing at or above 90 % of final from here on
    half_ns: float | None = None        # swing first at half its final value
    wobble_pct: float | None = None     # peak to peak of the ten-cycle frequency over the run's end
    output_ns: float | None = None      # OUTP minus OUTN at or above 0.6 Vpp from here on
    growth_ns: float | None = None
    growth_reason: str | None = None
    bias: list = field(default_factory=list)
    idd_before_a: float | None = None
    seed_vpp: float | None = None       # tank swing before the edge
    lifted: list = field(default_factory=list)          # Lift of each bit
    steady_mhz: float | None = None     # measure.steady over the last 20 ns, the lifted runs' reference
    sensitivity: dict = field(default_factory=dict)     # plate column to 1/V
    drift: dict = field(default_factory=dict)           # measure.Drift of the four plates as a table
    vtune_ohm: float = 0.0              # in series with VTUNE's source; 0 for an ideal source

    @property
    def valid(self):
        return self.startup.get("reason") is None

    @property
    def drift_pct(self):
        return self.drift.get("drift_pct")

    def figure(self, name):
        return self.startup.get(name)


def analyse(wave, point, folder, seconds, target_mhz):
    waveform = measure.read_waveform(wave)
    edge = point.t_edge
    startup = measure.startup(waveform, edge, current=core_bench.CURRENT)
    run = Run(point.corner.name, target_mhz, point.code, point.v_tune, point.i_seed, point.t_stop, str(folder),
              seconds, asdict(startup), vtune_ohm=point.vtune_ohm)
    differential, times = tank_crossings(waveform)
    times = times[times >= edge]
    try:
        run.final_mhz = final_frequency(waveform.time, times)
        run.wobble_pct = 100 * wobble(times, run.final_mhz * 1e6)
    except measure.NoValue as reason:
        run.final_reason = str(reason)
    if len(times) > measure.CYCLES:
        swings = measure.envelope(waveform.time, differential, times)
        end = waveform.time[-1]
        try:
            run.swing_vpp = final_swing(swings, times, end)
        except measure.NoValue:
            run.swing_vpp = None
        if run.swing_vpp and run.swing_vpp >= measure.DEAD_SWING_VPP:
            run.amplitude_ns = _ns(stays_from(times, swings, measure.AMPLITUDE_SHARE * run.swing_vpp, edge))
            run.half_ns = _ns(first_reaches(times, swings, HALF_SHARE * run.swing_vpp, edge))
            try:
                run.growth_ns = growth_time(times, swings, run.swing_vpp, edge) * 1e9
            except measure.NoValue as reason:
                run.growth_reason = str(reason)
            output = waveform.column(measure.OUTPUTS[0]) - waveform.column(measure.OUTPUTS[1])
            run.output_ns = _ns(stays_from(times, measure.envelope(waveform.time, output, times),
                                           OUTPUT_LEAST_VPP, edge))
            run.bias = [asdict(bias_node(waveform, name, times, edge)) for name in BIAS_NODES]
    run.idd_before_a = before_edge(waveform, edge)
    run.seed_vpp = swing_before(waveform, edge)
    return run


def _ns(seconds):
    return None if seconds is None else seconds * 1e9


def simulate(folder, point, target_mhz, core, reuse=False):
    """One start-up run and its figures; with reuse, a folder that already holds this point's waveform
    is read again instead of simulated."""
    folder = Path(folder)
    wave = folder / "wave.txt"
    if reuse and wave.is_file() and (folder / "params.spice").is_file() and (folder / "core.spice").is_file() \
            and (folder / "params.spice").read_text() == point.params() \
            and (folder / "core.spice").read_bytes() == Path(core).read_bytes():
        return analyse(wave, point, folder, None, target_mhz)
    wave, seconds = core_bench.run(folder, point, core)
    return analyse(wave, point, folder, seconds, target_mhz)


def point_of(run):
    return core_bench.Point(core_bench.corner(run.corner), run.code, run.v_tune, I_REF, run.t_stop, i_seed=run.i_seed,
                            vtune_ohm=run.vtune_ohm)


# PLATE LIFT
def lift_plates(text, bit, volts=LIFT_V):
    """The core netlist with the return of one bit's two plate resistors moved from VSS to a new net LIFT,
    which a source holds at volts."""
    if bit not in PLATE_RESISTORS:
        raise StudyError(f"bit {bit}; the bank has bits 0 and 1")
    if re.search(r"\bLIFT\b", text, re.I):
        raise StudyError("the core netlist already names a net LIFT")
    for name, plate in PLATE_RESISTORS[bit]:
        line = re.compile(rf"^({name}[ \t]+{plate}[ \t]+)VSS([ \t]+VSS[ \t]+{PLATE_RESISTOR_MODEL}\b)", re.I | re.M)
        count = len(line.findall(text))
        if count != 1:
            raise StudyError(f"the core netlist holds {count} lines '{name} {plate} VSS VSS {PLATE_RESISTOR_MODEL}', "
                             "one expected")
        text = line.sub(r"\1LIFT\2", text)
    ends = re.compile(r"^\.ends\b", re.I | re.M)
    count = len(ends.findall(text))
    if count != 1:
        raise StudyError(f"the core netlist holds {count} .ends lines, one expected")
    return ends.sub(lambda match: f"VLIFT LIFT VSS {volts:g}\n{match.group(0)}", text)


@dataclass(frozen=True)
class Lift:
    bit: int
    folder: str
    seconds: float | None               # None for a run reused from its folder
    frequency_mhz: float | None         # measure.steady over the last 20 ns
    reason: str | None = None


def ngspice(folder):
    """Wall time in seconds of the deck that core_bench.write_run left in folder."""
    return core_bench.run_written(folder)[1]


def run_lifted(folder, point, bit, core, reuse=False):
    """The point run again with one bit's plate resistors returned to LIFT, and its final frequency."""
    folder = Path(folder)
    wave = folder / "wave.txt"
    lifted = lift_plates(Path(core).read_text(), bit)
    if reuse and wave.is_file() and (folder / "params.spice").is_file() and (folder / "core.spice").is_file() \
            and (folder / "params.spice").read_text() == point.params() \
            and (folder / "core.spice").read_text() == lifted:
        seconds = None
    else:
        core_bench.write_run(folder, point, core)
        copy = folder / "core.spice"
        copy.write_text(lift_plates(copy.read_text(), bit))
        seconds = ngspice(folder)
    # The frequency is all that a lifted run gives, so the swing floor of the swing row is left out.
    steady = measure.steady(measure.read_waveform(wave), floor=False)
    return Lift(bit, str(folder), seconds, steady.frequency_mhz, steady.reason)


def plate_sensitivities(base_mhz, lifts):
    """1/V of each plate column: the joint sensitivity of a bit's pair, half to each plate."""
    joint = {lift.bit: measure.sensitivity(base_mhz * 1e6, lift.frequency_mhz * 1e6, RETURN_V, LIFT_V)
             for lift in lifts}
    return {column: joint[bit] / 2 for column, bit in PLATES.items() if bit in joint}


def plate_drift(run, lifts):
    """The run's sensitivities from its lifted runs and the projected drift of its four plates, kept on run."""
    run.lifted = [asdict(lift) for lift in lifts]
    if not run.valid:
        run.drift = asdict(measure.Drift(reason="the start-up run gives no value"))
        return run
    missing = [lift for lift in lifts if lift.frequency_mhz is None]
    if missing or sorted(lift.bit for lift in lifts) != sorted(PLATE_RESISTORS):
        reasons = [f"the B{lift.bit} lifted run gives no frequency ({lift.reason})" for lift in missing]
        run.drift = asdict(measure.Drift(reason="; ".join(reasons) or "a bit has no lifted run"))
        return run
    waveform = measure.read_waveform(Path(run.folder) / "wave.txt")
    steady = measure.steady(waveform, floor=False)
    run.steady_mhz = steady.frequency_mhz
    if steady.frequency_mhz is None:
        run.drift = asdict(measure.Drift(reason=f"the run gives no steady frequency ({steady.reason})"))
        return run
    run.sensitivity = plate_sensitivities(steady.frequency_mhz, lifts)
    nodes = [measure.SlowNode(column, RETURN_V, run.sensitivity[column]) for column in PLATES]
    run.drift = asdict(measure.projected_drift(waveform, nodes))
    return run


# CHAINS OF RUNS
@dataclass
class Chain:
    corner: str
    target_mhz: int
    code: int
    v_tune_start: float
    runs: list                          # in order; the last is the one reported

    @property
    def reported(self):
        return self.runs[-1]

    @property
    def refinements(self):
        return len(self.runs) - 1


def refine(out, corner, tuning, target_mhz, core, reuse=False, log=print, t_stop=T_STOP, vtune_ohm=0.0):
    """Start-up runs at one target, refining VTUNE while the run's final frequency is off the target; vtune_ohm
    lies in series with VTUNE's source."""
    v_tune = tuning.v_tune[target_mhz]
    runs, tries = [], []
    for attempt in range(REFINEMENTS + 1):
        point = core_bench.Point(corner, tuning.code, round(v_tune, 6), I_REF, t_stop, vtune_ohm=vtune_ohm)
        run = simulate(Path(out) / corner.name / f"{target_mhz}_{attempt}", point, target_mhz, core, reuse)
        log(describe(run))
        runs.append(run)
        if run.final_mhz is None or on_target(run.final_mhz, target_mhz) or attempt == REFINEMENTS:
            break
        tries.append((point.v_tune, run.final_mhz))
        following = next_v_tune(target_mhz, tries, tuning.curve, corner.vdd)
        if abs(following - point.v_tune) < VTUNE_RESOLUTION:
            break
        v_tune = following
    return Chain(corner.name, target_mhz, tuning.code, tuning.v_tune[target_mhz], runs)


def describe_drift(run):
    where = f"{run.corner} {run.target_mhz} MHz"
    if run.drift_pct is None:
        return f"{where}: no projected drift, {run.drift.get('reason')}"
    return f"{where}: projected drift {_small(run.drift_pct)} %, largest {_node(run.drift['largest'])}"


def describe(run):
    where = (f"{run.corner} {run.target_mhz} MHz code {run.code} VTUNE {run.v_tune:.4f} V "
             f"seed {run.i_seed * 1e6:g} uA {run.t_stop * 1e9:g} ns")
    took = "reused" if run.seconds is None else f"{run.seconds:.0f} s"
    final = "no final frequency" if run.final_mhz is None else f"final {run.final_mhz:.2f} MHz"
    if not run.valid:
        return f"{where}: no value, {run.startup['reason']}; {final} ({took})"
    return (f"{where}: settle {run.figure('settle_ns'):.1f} ns, {run.figure('frequency_mhz'):.2f} MHz, "
            f"{run.figure('swing_vpp'):.3f} Vpp, {run.figure('core_ma'):.3f} mA ({took})")


# STUDY
@dataclass
class Study:
    chains: list
    seeds: list                         # runs at other seeds, at the first chain's point
    unseeded: list                      # runs without the seed at the points that gave no value
    timed: Run | None                   # the first run, simulated alone
    skipped: list                       # (corner, reason) of corners with no start-up run
    wall_s: float
    workers: int
    core: str = str(core_bench.CORE_NETLIST)
    load: float | None = None           # one-minute load average at the end of the first run
    vtune_ohm: float = 0.0              # in series with VTUNE's source


def study(out, tuning_path=TUNING_JSON, corner_names=CORNERS, core=core_bench.CORE_NETLIST, workers=WORKERS,
          reuse=False, log=print, targets=TARGETS_MHZ, vtune_ohm=0.0):
    """The start-up chains at each corner and target, with vtune_ohm in series with VTUNE's source."""
    unknown = [target for target in targets if target not in TARGETS_MHZ]
    if unknown or not targets:
        raise StudyError(f"targets {list(targets)}; the study runs {' and '.join(map(str, TARGETS_MHZ))} MHz")
    started = time.monotonic()
    tuning = read_tuning(tuning_path)
    jobs, skipped = [], []
    for name in corner_names:
        corner = core_bench.corner(name)
        entry = tuning.get(corner.name)
        if entry is None:
            raise StudyError(f"{tuning_path}: no corner {corner.name}")
        if entry.code is None:
            skipped.append((corner.name, "no code holds the band in the tuning study"))
            continue
        jobs += [(corner, entry, target) for target in targets]
    if not jobs:
        raise StudyError("no corner has a band code, so there is nothing to run")

    # Every run takes the core from one copy made here, because another build may rewrite the shared
    # netlist while the study runs.
    if not Path(core).is_file():
        raise StudyError(f"core netlist {core} does not exist; run make netlist")
    frozen = Path(out) / FROZEN_CORE
    frozen.parent.mkdir(parents=True, exist_ok=True)
    if Path(core).resolve() != frozen.resolve():
        shutil.copyfile(core, frozen)
    source, core = core, frozen

    # the first chain runs alone, so that its first run's wall time is that of one thread
    first = refine(out, *jobs[0], core, reuse, log, vtune_ohm=vtune_ohm)
    load = os.getloadavg()[0]
    chains = [first]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        def lift(chain):
            base = chain.reported
            if not base.valid:
                return []
            return [pool.submit(run_lifted, Path(out) / base.corner / f"{chain.target_mhz}_lift_b{bit}",
                                point_of(base), bit, core, reuse) for bit in PLATE_RESISTORS]

        lifting = [lift(first)]
        pending = [pool.submit(refine, out, *job, core, reuse, log, vtune_ohm=vtune_ohm) for job in jobs[1:]]
        seeded = []
        if first.corner == core_bench.corner(SEED_CORNER).name and first.target_mhz == SEED_TARGET:
            base = first.reported
            for seed in SEEDS_A:
                point = core_bench.Point(core_bench.corner(SEED_CORNER), base.code, base.v_tune, I_REF, T_STOP,
                                         i_seed=seed, vtune_ohm=vtune_ohm)
                seeded.append(pool.submit(simulate, Path(out) / first.corner / f"{SEED_TARGET}_seed_{seed * 1e6:g}u",
                                          point, SEED_TARGET, core, reuse))
        for job in pending:
            chains.append(job.result())
            lifting.append(lift(chains[-1]))
        again = []
        for chain in chains:
            base = chain.reported
            if base.valid:
                continue
            point = core_bench.Point(core_bench.corner(base.corner), base.code, base.v_tune, I_REF, T_STOP,
                                     i_seed=UNSEEDED_A, vtune_ohm=vtune_ohm)
            again.append(pool.submit(simulate, Path(out) / base.corner / f"{chain.target_mhz}_unseeded", point,
                                     chain.target_mhz, core, reuse))
        seeds = [job.result() for job in seeded]
        for run in seeds:
            log(describe(run))
        for chain, jobs_of_chain in zip(chains, lifting):
            plate_drift(chain.reported, [job.result() for job in jobs_of_chain])
            log(describe_drift(chain.reported))
        unseeded = [job.result() for job in again]
        for run in unseeded:
            log(describe(run))
    return Study(chains, seeds, unseeded, first.runs[0], skipped, time.monotonic() - started, workers, str(source),
                 load, vtune_ohm)


def record(result, day):
    def runs_of(chains):
        return [asdict(chain.reported) for chain in chains]
    return {"date": day, "workers": result.workers, "wall_s": result.wall_s,
            "runs": runs_of(result.chains),
            "chains": [{"corner": chain.corner, "target_mhz": chain.target_mhz, "code": chain.code,
                        "v_tune_start": chain.v_tune_start, "refinements": chain.refinements,
                        "tries": [asdict(run) for run in chain.runs]} for chain in result.chains],
            "seeds": [asdict(run) for run in result.seeds],
            "unseeded": [asdict(run) for run in result.unseeded],
            "timed": None if result.timed is None else asdict(result.timed), "load": result.load,
            "skipped": [list(item) for item in result.skipped], "vtune_ohm": result.vtune_ohm}


# REPORT
def _value(value, digits):
    return "no value" if value is None else f"{value:.{digits}f}"


def _margin(row, value, digits):
    margin = row.margin(value)
    return "no value" if margin is None else f"{margin:+.{digits}f}"


def _settle(values):
    return " / ".join("not settled" if value is None else f"{value:.1f}" for value in values)


def _signed(value, digits):
    return "no value" if value is None else f"{round(value, digits) + 0.0:+.{digits}f}"


def _small(value):
    return "no value" if value is None else f"{value + 0.0:+.3g}"


def drift_margin(drift_pct):
    return None if drift_pct is None else measure.DRIFT_LIMIT_PCT - abs(drift_pct)


def run_count(result):
    runs = [run for chain in result.chains for run in chain.runs] + result.seeds + result.unseeded
    return len(runs) + sum(len(chain.reported.lifted) for chain in result.chains)


def _seed(amps):
    return f"{amps * 1e6:g} uA"


def failures(runs, rows):
    """(row, run) of every row that a run fails, no value included."""
    found = []
    for run in runs:
        for row in rows:
            if row.applies(run.corner) and not row.holds(run.figure(ROW_FIELDS[row.name])):
                found.append((row, run))
    return found


def _relative(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _spread(run):
    return _value(run.wobble_pct, 4)


def report(result, rows, folder, tuning_path, day, command=COMMAND):
    runs = [chain.reported for chain in result.chains]
    lines = [
        "# Start-up of the VCO core" + (f" with VTUNE through {result.vtune_ohm:g} ohm" if result.vtune_ohm else ""),
        "",
        "The core starts from its EN edge. The edge turns off the pull-up on the mirror gate and steps IREF, so the "
        "tail comes up at about three times IREF. The varactor's gates sit on TANKP and TANKN, the nMOS pair's "
        "sources sit on NS above a resistor of about 129 ohm, and each switched plate of the bank (BP0, BN0, BP1, "
        "BN1) returns to VSS through about 12 kohm. No node is held at the edge and let go later, so the start-up "
        "is the growth of the oscillation from the lasting seed and the settling of each node to its own bias.",
        "",
        f"Written by nemo_tiles.studies.core_startup (`{command}`) from its runs of {day} in {folder}. We ran "
        f"the core's transient bench on the netlist {_relative(result.core)}, copied once into the study's folder "
        f"at its start: {T_STOP * 1e9:g} ns, EN and IREF "
        f"({I_REF * 1e3:g} mA) stepped at "
        f"{core_bench.EDGE_S * 1e9:g} ns, a seed of {_seed(core_bench.SEED_A)} rms of fixed-seed noise across the "
        "tank for the whole run, 1.53 nH with 1.29 ohm across TANKP and TANKN, 100 fF on OUTP and OUTN, a largest "
        f"step of {core_bench.STEP_S * 1e12:g} ps, and the varactor array ({core_bench.VARACTOR_CELL}) as its "
        "signed-off reduced extraction. The figures are those of the startup "
        "bench's measurement, with core_ma (the current of the tail leg's supply VDDC) and swing_vpp averaged over "
        "the last 20 ns. Each corner's code and "
        f"VTUNE come from the tuning study ({tuning_path}). Where a run's frequency over its last 20 ns is more "
        f"than {100 * TARGET_TOLERANCE:g} % from the target, we moved VTUNE by a secant step (first on the code's "
        f"tuning curve, then through the last two runs) and repeated the run, at most {REFINEMENTS} times. For the "
        "projected drift, we ran each reported point twice more with the same seed, once with the B0 plates' "
        f"resistors returned to {LIFT_V:g} V instead of VSS and once with the B1 plates'. Each ngspice run has one "
        f"thread and its own folder, with {result.workers} runs at a time, {run_count(result)} runs in all."
        + (f" VTUNE comes through {result.vtune_ohm:g} ohm in series with its source in every run of this study, "
           "so the varactor's well settles through that resistance." if result.vtune_ohm else ""),
        "",
        "## Code and frequency",
        "",
        "| Corner | Target (MHz) | Code | VTUNE of the tuning study (V) | VTUNE run (V) | Refinements | "
        "Frequency over the last 20 ns (MHz) | From the target (%) | Ten-cycle frequency spread over the last "
        f"{WOBBLE_WINDOW_S * 1e9:g} ns (%) | Run folder |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for chain in result.chains:
        run = chain.reported
        off = "no value" if run.final_mhz is None else f"{100 * off_target(run.final_mhz, chain.target_mhz):+.3f}"
        lines.append(f"| {chain.corner} | {chain.target_mhz} | {chain.code} | {chain.v_tune_start:.4f} | "
                     f"{run.v_tune:.4f} | {chain.refinements} | {_value(run.final_mhz, 2)} | {off} | {_spread(run)} | "
                     f"{Path(run.folder).name} |")
    missed = [chain for chain in result.chains
              if chain.reported.final_mhz is None or not on_target(chain.reported.final_mhz, chain.target_mhz)]
    lines.append("")
    if missed:
        lines.append("These runs end more than the tolerance from their target after the refinements: "
                     + ", ".join(f"{chain.corner} at {chain.target_mhz} MHz" for chain in missed) + ".")
    else:
        lines.append(f"Every run ends within {100 * TARGET_TOLERANCE:g} % of its target.")
    for name, reason in result.skipped:
        lines.append(f"{name} has no run: {reason}.")

    lines += ["", "## Start-up figures", "",
              f"| Corner | Target (MHz) | settle_ns | Swing at or above {100 * measure.AMPLITUDE_SHARE:g} % of final "
              "from (ns) | core_ma | swing_vpp | Frequency (MHz) | OUTP (Vpp) | OUTN (Vpp) | OUTP-OUTN (Vpp) | "
              "drift_pct (%) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        lines.append(f"| {run.corner} | {run.target_mhz} | {_value(run.figure('settle_ns'), 1)} | "
                     f"{_value(run.amplitude_ns, 1)} | "
                     f"{_value(run.figure('core_ma'), 4)} | {_value(run.figure('swing_vpp'), 3)} | "
                     f"{_value(run.figure('frequency_mhz'), 2)} | {_value(run.figure('outp_vpp'), 3)} | "
                     f"{_value(run.figure('outn_vpp'), 3)} | {_value(run.figure('out_swing_vpp'), 3)} | "
                     f"{_small(run.drift_pct)} |")
    reasons = [run for run in runs if not run.valid]
    if reasons:
        lines += ["", "The measurement gives no value for these runs:", ""]
        lines += [f"- {run.corner} at {run.target_mhz} MHz: {run.startup['reason']}." for run in reasons]

    by_name = {row.name: row for row in rows}
    lines += ["", "Margins to the locked rows, to the output condition of the tile's description (OUTP minus "
              f"OUTN at least {OUTPUT_LEAST_VPP} Vpp within 300 ns of the edge) and to the projected drift limit "
              f"({measure.DRIFT_LIMIT_PCT:g} % in magnitude). A negative margin fails.", "",
              f"| Corner | Target (MHz) | startup ({by_name['startup'].limit_text}) | "
              f"core_current ({by_name['core_current'].limit_text}) | swing ({by_name['swing'].limit_text}) | "
              f"OUTP-OUTN (min {OUTPUT_LEAST_VPP} Vpp) | OUTP-OUTN at or above {OUTPUT_LEAST_VPP} Vpp from (ns) | "
              f"drift_pct (max {measure.DRIFT_LIMIT_PCT:g} %) |",
              "|---|---|---|---|---|---|---|---|"]
    for run in runs:
        out_swing = run.figure("out_swing_vpp")
        lines.append(f"| {run.corner} | {run.target_mhz} | {_margin(by_name['startup'], run.figure('settle_ns'), 1)} | "
                     f"{_margin(by_name['core_current'], run.figure('core_ma'), 4)} | "
                     f"{_margin(by_name['swing'], run.figure('swing_vpp'), 3)} | "
                     f"{'no value' if out_swing is None else f'{out_swing - OUTPUT_LEAST_VPP:+.3f}'} | "
                     f"{_value(run.output_ns, 1)} | {_signed(drift_margin(run.drift_pct), 5)} |")
    lines.append("")
    lines += verdict_lines(runs, rows, by_name["startup"].most)
    lines += unseeded_section(result)
    lines += bias_section(result.chains)
    lines += drift_section(runs)
    lines += seed_section(result)
    lines += cost_section(result)
    lines += ["", "## Not run", "",
              "- The schematic view of the varactor array (every figure here is on its reduced extraction).",
              "- Mismatch samples, the 3 us run of the tile's description and the VDD ramp with EN high.",
              "- The bias (op-amp, PTAT leg, amplitude control): IREF is an ideal current step.",
              "- The projected drift of the seed runs and of the runs without the seed, which have no lifted runs."]
    for name, reason in result.skipped:
        lines.append(f"- {name}: {reason}.")
    return "\n".join(lines) + "\n"


def verdict_lines(runs, rows, window_ns):
    lines = []
    failing = failures(runs, rows)
    for row in rows:
        mine = [run for failed, run in failing if failed is row]
        if mine:
            lines.append(f"- {row.name} fails at " + ", ".join(
                f"{run.corner} {run.target_mhz} MHz ({_value(run.figure(ROW_FIELDS[row.name]), ROW_DIGITS[row.name])})"
                for run in mine)
                + ".")
    held = [row.name for row in rows if not any(failed is row for failed, _ in failing)]
    if held:
        lines.append(f"- {', '.join(held)} {'holds' if len(held) == 1 else 'hold'} in every run.")
    missing, low, late = [], [], []
    for run in runs:
        swing = run.figure("out_swing_vpp")
        if swing is None:
            missing.append(run)
        elif swing < OUTPUT_LEAST_VPP:
            low.append(run)
        elif run.output_ns is None or run.output_ns > window_ns:
            late.append(run)
    for found, words in ((missing, "has no value"), (low, f"stays under {OUTPUT_LEAST_VPP} Vpp"),
                         (late, f"reaches {OUTPUT_LEAST_VPP} Vpp later than {window_ns:g} ns")):
        if found:
            lines.append(f"- OUTP minus OUTN {words} at " + ", ".join(f"{run.corner} {run.target_mhz} MHz"
                                                                      for run in found) + ".")
    if not missing + low + late:
        lines.append(f"- OUTP minus OUTN stays at or above {OUTPUT_LEAST_VPP} Vpp within {window_ns:g} ns of the "
                     "edge in every run.")
    none = [run for run in runs if run.drift_pct is None]
    over = [run for run in runs if run.drift_pct is not None and drift_margin(run.drift_pct) <= 0]
    if none:
        lines.append("- The projected drift has no value at " + ", ".join(f"{run.corner} {run.target_mhz} MHz"
                                                                        for run in none) + ".")
    if over:
        lines.append(f"- The projected drift reaches {measure.DRIFT_LIMIT_PCT:g} % in magnitude at " + ", ".join(
            f"{run.corner} {run.target_mhz} MHz ({_small(run.drift_pct)} %)" for run in over) + ".")
    if not none + over:
        lines.append(f"- The projected drift stays under {measure.DRIFT_LIMIT_PCT:g} % in magnitude in every run.")
    return lines


def unseeded_section(result):
    if not result.unseeded:
        return []
    lines = ["", "## Runs without the seed", "",
             "Where a run gives no value, we ran the same point again with no seed. These runs are no bench "
             "figure. They tell the seed's effect on the final window from the core's own settling.", "",
             "| Corner | Target (MHz) | settle_ns | core_ma | swing_vpp | Frequency (MHz) | Spread with the seed (%) | "
             "Spread without (%) | Run folder |", "|---|---|---|---|---|---|---|---|---|"]
    seeded = {(chain.corner, chain.target_mhz): chain.reported for chain in result.chains}
    for run in result.unseeded:
        base = seeded[(run.corner, run.target_mhz)]
        lines.append(f"| {run.corner} | {run.target_mhz} | {_value(run.figure('settle_ns'), 1)} | "
                     f"{_value(run.figure('core_ma'), 3)} | {_value(run.figure('swing_vpp'), 3)} | "
                     f"{_value(run.figure('frequency_mhz'), 2)} | {_spread(base)} | {_spread(run)} | "
                     f"{Path(run.folder).name} |")
    lines.append("")
    lines += [f"- {run.corner} at {run.target_mhz} MHz without the seed: no value, {run.startup['reason']}."
              for run in result.unseeded if not run.valid]
    lines.append(f"The spread is the peak to peak of the ten-cycle frequency over the last {WOBBLE_WINDOW_S * 1e9:g} "
                 f"ns. The measurement refuses a run whose two halves of the final 20 ns differ by more than "
                 f"{100 * measure.DRIFT_SHARE * measure.FREQUENCY_TOLERANCE:g} %.")
    return lines


def bias_section(chains):
    runs = [chain.reported for chain in chains]
    tolerances = " / ".join(f"{tolerance * 1e3:g} mV" for tolerance in BIAS_TOLERANCES_V)
    lines = ["", "## Bias nodes", "",
             "Each node's value is averaged over every cycle of the tank, between successive rising crossings "
             "of TANKP minus TANKN, and compared with its mean over the whole cycles of the last 20 ns. The table "
             "gives the time after the edge from which the cycle average stays within "
             f"{' and '.join(f'{tolerance * 1e3:g} mV' for tolerance in BIAS_TOLERANCES_V)} of that value.", "",
             "| Corner | Target (MHz) | settle_ns | " + " | ".join(f"{_node(name)} {tolerances} (ns)"
                                                           for name in BIAS_NODES) + " |",
             "|---|---|---|" + "---|" * len(BIAS_NODES)]
    for run in runs:
        cells = [_settle(node["settle_ns"]) for node in run.bias] or ["no cycles"] * len(BIAS_NODES)
        lines.append(f"| {run.corner} | {run.target_mhz} | {_value(run.figure('settle_ns'), 1)} | "
                     + " | ".join(cells) + " |")
    lines.append("")
    for group, words in ((PLATES, "the switched plates"), (tuple(name for name in BIAS_NODES if name not in PLATES),
                                                            "the other nodes")):
        latest = latest_settling(runs, group)
        if latest is None:
            continue
        run, name, value = latest
        if value is None:
            lines.append(f"Among {words}, {_node(name)} at {run.corner} {run.target_mhz} MHz is still more than "
                         f"{BIAS_TOLERANCES_V[-1] * 1e3:g} mV from its final value at the run's end.")
        else:
            lines.append(f"Among {words}, the last to stay within {BIAS_TOLERANCES_V[-1] * 1e3:g} mV is {_node(name)} "
                         f"at {run.corner} {run.target_mhz} MHz, {value:.1f} ns after the edge.")
    if runs:
        off = [f"B{bit} at {run.corner} {run.target_mhz} MHz" for bit in PLATE_RESISTORS for run in runs
               if not run.code >> bit & 1]
        lines.append("A bank switch that is on holds its plate at VSS, so a bit's plates move only where the bit is "
                     "low: " + (", ".join(off) if off else "in none of these runs") + ".")
    lines += ["", "Cycle averages (V) against time after the edge:", "",
              "| Corner | Target (MHz) | Node | " + " | ".join(f"{value} ns" for value in BIAS_TIMES_NS)
              + " | last 20 ns |", "|---|---|---|" + "---|" * (len(BIAS_TIMES_NS) + 1)]
    for run in runs:
        for node in run.bias:
            lines.append(f"| {run.corner} | {run.target_mhz} | {_node(node['name'])} | "
                         + " | ".join(f"{value:.4f}" for value in node["samples"]) + f" | {node['final_v']:.4f} |")
    return lines


def latest_settling(runs, names):
    """(run, node, ns) of the node among names that stays within the finest tolerance last, ns None where a
    node never does; None where no run has cycle averages."""
    found = [(run, node["name"], node["settle_ns"][-1]) for run in runs for node in run.bias if node["name"] in names]
    if not found:
        return None
    unsettled = [entry for entry in found if entry[2] is None]
    return unsettled[0] if unsettled else max(found, key=lambda entry: entry[2])


def _node(name):
    return re.sub(r"^v\((?:xdut\.)?(.*)\)$", r"\1", name).upper()


def drift_section(runs):
    lines = ["", "## Projected drift", "",
             "The bank's switched plates are the slow nodes that set the frequency. The varactor's gates are "
             "the tank nodes themselves and need no projection."]
    latest = latest_settling(runs, tuple(name for name in BIAS_NODES if name not in PLATES))
    if latest is not None and latest[2] is not None:
        run, name, value = latest
        window = (run.t_stop - core_bench.EDGE_S - measure.FINAL_WINDOW_S) * 1e9
        lines[-1] += (f" The other nodes stay within {BIAS_TOLERANCES_V[-1] * 1e3:g} mV of their final values "
                      f"from {value:.1f} ns after the edge at the latest ({_node(name)} at {run.corner} "
                      f"{run.target_mhz} MHz), {window - value:.1f} ns before the last 20 ns begin, so we project "
                      "none of them.")
    lines += ["",
              "We project the frequency still to come as each plate moves from its cycle average over the last "
              f"20 ns to its DC equilibrium, the return of its resistor at {RETURN_V:g} V. That equilibrium "
              "overstates the drift, because the off switch's drain junction rectifies a little and holds its "
              "plate slightly above VSS.",
              "",
             "The sensitivity of a bit's pair of plates is the relative change of frequency over the last 20 ns "
             f"from the reported run to the run of the same point with that pair's resistors returned to {LIFT_V:g} "
             "V, over those volts. Each plate of the pair takes half of it. A plate whose bit is on is held by its "
             "switch, so its lift moves the frequency little.", "",
             "| Corner | Target (MHz) | Code | Frequency (MHz) | B0 lifted (MHz) | B1 lifted (MHz) | B0 pair (1/V) | "
             f"B1 pair (1/V) | drift_pct (%) | Largest | Margin to {measure.DRIFT_LIMIT_PCT:g} % | "
             "Lifted run folders |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        lifted = {lift["bit"]: lift for lift in run.lifted}
        pairs = [sum(value for column, value in run.sensitivity.items() if PLATES[column] == bit)
                 if bit in lifted and run.sensitivity else None for bit in PLATE_RESISTORS]
        largest = run.drift.get("largest")
        lines.append(f"| {run.corner} | {run.target_mhz} | {run.code} | {_value(run.steady_mhz, 3)} | "
                     + " | ".join(_value(lifted[bit]["frequency_mhz"], 3) if bit in lifted else "not run"
                                  for bit in PLATE_RESISTORS) + " | "
                     + " | ".join(_small(pair) for pair in pairs)
                     + f" | {_small(run.drift_pct)} | {'none' if largest is None else _node(largest)} | "
                     f"{_signed(drift_margin(run.drift_pct), 5)} | "
                     + (", ".join(Path(lifted[bit]["folder"]).name for bit in sorted(lifted)) or "none") + " |")
    reasons = [f"- {run.corner} at {run.target_mhz} MHz has no projected drift: {run.drift.get('reason')}."
               for run in runs if run.drift_pct is None]
    if reasons:
        lines += [""] + reasons
    for run in runs:
        if run.drift_pct is None:
            continue
        lines += ["", f"### {run.corner} at {run.target_mhz} MHz", "",
                  "| Plate | Bit | Cycle average over the last 20 ns (mV) | Equilibrium (mV) | Sensitivity (1/V) | "
                  "Contribution (%) |", "|---|---|---|---|---|---|"]
        for column, average, equilibrium, pct in run.drift["contributions"]:
            bit = PLATES[column]
            state = "on" if run.code >> bit & 1 else "off"
            lines.append(f"| {_node(column)} | B{bit} {state} | {average * 1e3:.3f} | {equilibrium * 1e3:.3f} | "
                         f"{_small(run.sensitivity[column])} | {_small(pct)} |")
        lines.append(f"| Sum | | | | | {_small(run.drift_pct)} |")
        lines.append(f"| Margin to {measure.DRIFT_LIMIT_PCT:g} % | | | | | {_signed(drift_margin(run.drift_pct), 5)} |")
    return lines


def seed_section(result):
    if not result.seeds:
        return ["", "## Seed", "", f"The seed cases were not run, because the first chain is not {SEED_CORNER} at "
                f"{SEED_TARGET} MHz."]
    base = result.chains[0].reported
    runs = [base] + result.seeds
    lines = ["", "## Seed", "",
             f"Both seed cases run at {base.corner}, {SEED_TARGET} MHz, code {base.code} and VTUNE "
             f"{base.v_tune:.4f} V, as the run above. The growth time constant is fitted to the cycles whose swing "
             f"lies between {100 * GROWTH_SHARES[0]:g} % and {100 * GROWTH_SHARES[1]:g} % of the final swing.", "",
             f"| Seed | Tank swing before the edge (mVpp) | settle_ns | Swing first at {100 * HALF_SHARE:g} % of final (ns) | Swing at or above "
             f"{100 * measure.AMPLITUDE_SHARE:g} % of final from (ns) | Growth time constant (ns) | Frequency spread "
             "(%) | Frequency (MHz) | swing_vpp | Run folder |", "|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        growth = _value(run.growth_ns, 2) if run.growth_reason is None else f"no value ({run.growth_reason})"
        seed = _value(None if run.seed_vpp is None else run.seed_vpp * 1e3, 3)
        lines.append(f"| {_seed(run.i_seed)} | {seed} | {_value(run.figure('settle_ns'), 1)} | {_value(run.half_ns, 2)} | "
                     f"{_value(run.amplitude_ns, 2)} | {growth} | {_spread(run)} | "
                     f"{_value(run.figure('frequency_mhz'), 2)} | {_value(run.figure('swing_vpp'), 3)} | "
                     f"{Path(run.folder).name} |")
    lines.append("")
    for run in result.seeds:
        if not run.valid:
            lines.append(f"- The {_seed(run.i_seed)} run gives no value: {run.startup['reason']}.")
    larger = [run for run in result.seeds if run.i_seed > base.i_seed]
    if larger and base.growth_ns is not None and base.half_ns is not None and larger[0].half_ns is not None:
        run = larger[0]
        ratio = run.i_seed / base.i_seed
        expected = math.log(ratio) * base.growth_ns
        lines.append(f"- A seed {ratio:g} times larger moves the half swing by {run.half_ns - base.half_ns:+.2f} ns, "
                     f"against ln({ratio:g}) growth time constants of the {_seed(base.i_seed)} run, "
                     f"{expected:.2f} ns.")
        settle, settle_base = run.figure("settle_ns"), base.figure("settle_ns")
        if settle is not None and settle_base is not None:
            lines.append(f"- settle_ns moves by {settle - settle_base:+.2f} ns.")
    none = [run for run in result.seeds if run.i_seed == 0]
    if none and none[0].half_ns is not None and base.half_ns is not None:
        lines.append(f"- Without a seed the swing grows from the simulator's rounding and reaches half its final "
                     f"value {none[0].half_ns - base.half_ns:+.2f} ns from the {_seed(base.i_seed)} run.")
    return lines


def cost_section(result):
    timed = result.timed
    lines = ["", "## Cost of one run", ""]
    if timed is None or timed.seconds is None:
        return lines + ["The first run was read from an earlier run's folder, so it was not timed."]
    fits = "fits" if timed.seconds <= BUDGET_S else "does not fit"
    others = [run.seconds for chain in result.chains for run in chain.runs if run is not timed and run.seconds]
    others += [run.seconds for run in result.seeds + result.unseeded if run.seconds]
    others += [lift["seconds"] for chain in result.chains for lift in chain.reported.lifted if lift["seconds"]]
    load = "" if result.load is None else (f" The machine's one-minute load average was {result.load:.1f} on "
                                           f"{os.cpu_count()} cores at its end.")
    lines.append(f"The first run ({timed.corner}, {timed.target_mhz} MHz, {timed.t_stop * 1e9:g} ns) ran alone in "
                 f"this study on one thread in {timed.seconds:.1f} s of wall time, so one start-up run {fits} the "
                 f"{BUDGET_S:g} core-seconds of the plan.{load}")
    if others:
        lines.append(f"The other {T_STOP * 1e9:g} ns runs, {result.workers} at a time on a shared machine, took "
                     f"{min(others):.0f} to {max(others):.0f} s each.")
    lines.append(f"The study's {run_count(result)} runs took {result.wall_s / 60:.1f} minutes of wall time.")
    return lines


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemo_tiles.studies.core_startup", description=__doc__)
    parser.add_argument("--tuning", default=str(TUNING_JSON), help="tuning.json of the tuning study")
    parser.add_argument("--core", default=str(core_bench.CORE_NETLIST), help="the core's netlist")
    parser.add_argument("--out", default="build/studies/core_startup")
    parser.add_argument("--report", help="write the report here as well as to the screen")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--reuse", action="store_true", help="read runs whose folder holds the same point again")
    parser.add_argument("--targets", nargs="+", type=int, default=list(TARGETS_MHZ), help="target frequencies, MHz")
    parser.add_argument("--vtune-ohm", type=float, default=0.0,
                        help="resistance in series with VTUNE's source, ohm (0 for an ideal source)")
    args = parser.parse_args(argv)
    try:
        rows = [spec_rows.row(name) for name in ROWS]
        result = study(args.out, args.tuning, args.corners, args.core, workers=args.workers, reuse=args.reuse,
                       log=lambda text: print(text, file=sys.stderr, flush=True), targets=tuple(args.targets),
                       vtune_ohm=args.vtune_ohm)
    except (StudyError, spec_rows.RowError, ac.SimulationError, measure.MeasureError) as error:
        print(f"core_startup: {error}", file=sys.stderr)
        return 1
    day = date.today().isoformat()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / RUNS_JSON).write_text(json.dumps(record(result, day), indent=1) + "\n")
    command = COMMAND if not args.vtune_ohm and tuple(args.targets) == TARGETS_MHZ else \
        "python -m nemo_tiles.studies.core_startup " + " ".join(sys.argv[1:] if argv is None else argv)
    text = report(result, rows, args.out, args.tuning, day, command)
    print(text, end="")
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
