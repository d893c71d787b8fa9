"""Study: the VCO core on the drawn bias from an EN edge, at cold and high supply and at the locked corners,
against the start-up row."""

import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from datetime import date
from pathlib import Path

import numpy as np

from .. import ac, measure
from . import bias_bench, core_bench, core_startup, spec_rows

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "make study-tile-startup"
RECORD = "tile.json"
DECK = ROOT / "benches" / "tile_tran.spice"
WORKERS = 3
EDGE_S = core_bench.EDGE_S
RUN_AFTER_S = 350e-9            # from the EN edge
DRIFT_SPAN_S = 100e-9           # the frequency's move is taken across the run's last 100 ns
IREF = "i(viref)"
STARTUP_ROW = "startup"
CURRENT_ROW = "core_current"

STEP_S = 4e-12                  # 80 points a period up to 3.1 GHz
VTUNE_OHM = 1000.0              # VTUNE's source, the most that the tile note allows
VIEW = "extracted"              # the varactor array's signed-off reduced extraction, as in the core's studies

# The points: (corner, band code, VTUNE in V). The two crossings at cold and high supply are those where the
# start-up first drawn relaxed, at the codes of the runs that found it and VTUNE 0.3 V; the locked corners take
# the band code and the tuning study's VTUNE for 2400 MHz, as the study "Start-up of the VCO core" gives them.
# None of them is refined to a target here.
POINTS = (("ff_n40C_1v98_rc_high", 1, 0.3), ("tt_n40C_1v98", 3, 0.3), ("tt_27C_1v80", 1, 0.1976),
          ("ss_125C_1v62", 2, 0.168), ("ff_n40C_1v98", 0, 0.3344))


class StudyError(RuntimeError):
    pass


def point(name, code, v_tune):
    corner = bias_bench.corner(name)
    t_stop = EDGE_S + RUN_AFTER_S
    # i_ref is written to the run's parameters and not used: the bias sinks IREF.
    return core_bench.Point(corner, code, v_tune, 0.0, t_stop, t_step=STEP_S, vtune_ohm=VTUNE_OHM)


def write_run(folder, tile_point, core, bias):
    folder = core_bench.write_run(folder, tile_point, core, view=VIEW)
    shutil.copyfile(bias, folder / "bias.spice")
    shutil.copyfile(DECK, folder / "core_tran.spice")
    return folder


# A model's range error in the direct operating point's Newton iterations, which ngspice answers with gmin
# stepping, and any inside that stepping, up to its completion.
_GMIN = re.compile(r"(^Error: [^\n]* out of range for [^\n]*\n[ \t]+in line [^\n]*\n\s*)*"
                   r"^Note: Starting dynamic gmin stepping$(.*?)^Note: Dynamic gmin stepping completed$", re.M | re.S)


def error_line(output):
    """The first error line of ngspice's output outside a kit model's range error just before or inside a gmin
    stepping that ngspice completed, or None. There the direct Newton iterations or a step of the homotopy
    left the model's range, and the completed stepping leaves that behind."""
    return core_bench.error_line(_GMIN.sub("", output))


def gmin_stepped(folder):
    """Whether the operating point of the run in folder needed gmin stepping, from its log."""
    log = Path(folder) / "run.log"
    try:
        return bool(_GMIN.search(log.read_text()))
    except OSError as error:
        raise StudyError(f"{log}: cannot be read ({error.strerror or error})") from None


# MEASUREMENTS
def frequency_move_pct(waveform, span_s=DRIFT_SPAN_S, window_s=measure.FINAL_WINDOW_S):
    """The frequency over the run's last window against that over the window span_s earlier, in %."""
    _, times = core_startup.tank_crossings(waveform)
    end = float(waveform.time[-1])
    try:
        late = measure.frequency(times, end - window_s, end)
        early = measure.frequency(times, end - span_s - window_s, end - span_s)
    except measure.NoValue:
        return None
    return 100 * (late / early - 1)


@dataclass
class Result:
    corner: str
    code: int
    v_tune: float
    settle_ns: float | None
    reason: str | None
    frequency_mhz: float | None
    swing_vpp: float | None
    out_swing_vpp: float | None
    core_ma: float | None           # mean over the final window, as the start-up measurement takes it
    core_mean_ma: float             # mean over the run's last 100 ns, whatever the start-up measurement says
    move_pct: float | None          # frequency over the last 20 ns against that 100 ns earlier
    iref_ma: float                  # mean over the last 20 ns
    iref_settle_ns: float | None    # within 1 % of that from here on, after the edge
    iref_swing_pct: float | None    # peak to peak over the last 100 ns, % of its mean
    seconds: float
    gmin_stepped: bool = False      # the operating point needed ngspice's gmin stepping


def measure_run(wave, tile_point, seconds, stepped=False):
    waveform = measure.read_waveform(wave)
    found = measure.startup(waveform, tile_point.t_edge, current=core_bench.CURRENT)
    steady = measure.steady(waveform, floor=False)
    iref = np.abs(waveform.column(IREF))
    settled = bias_bench.settling(waveform.time, iref)
    end = float(waveform.time[-1])
    inside = waveform.time >= end - DRIFT_SPAN_S
    iref_mean = measure.mean_between(waveform.time, iref, end - DRIFT_SPAN_S, end)
    core = np.abs(waveform.column(core_bench.CURRENT))
    return Result(tile_point.corner.name, tile_point.code, tile_point.v_tune, found.settle_ns, found.reason,
                  found.frequency_mhz if found.frequency_mhz is not None else steady.frequency_mhz,
                  found.swing_vpp if found.swing_vpp is not None else steady.swing_vpp, found.out_swing_vpp,
                  found.core_ma, 1e3 * measure.mean_between(waveform.time, core, end - DRIFT_SPAN_S, end),
                  frequency_move_pct(waveform), 1e3 * bias_bench.final_mean(waveform.time, iref),
                  None if settled.settled_s is None else (settled.settled_s - tile_point.t_edge) * 1e9,
                  100 * float(np.ptp(iref[inside])) / iref_mean if iref_mean > 0 else None, seconds, stepped)


# STUDY
def study(out, core=core_bench.CORE_NETLIST, bias=bias_bench.BIAS_NETLIST, workers=WORKERS, points=POINTS,
          log=print):
    for path in (core, bias):
        if not Path(path).is_file():
            raise StudyError(f"{path} does not exist; run make netlist")
    bias_bench.read_netlist(bias)
    started = time.monotonic()

    def one(entry):
        tile_point = point(*entry)
        folder = write_run(Path(out) / tile_point.corner.name, tile_point, core, bias)
        wave, seconds = core_bench.run_written(folder, errors=error_line)
        log(f"tile_startup: {tile_point.corner.name} done in {seconds:.0f} s")
        return measure_run(wave, tile_point, seconds, gmin_stepped(folder))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, points))
    return {"date": date.today().isoformat(), "core": _relative(core), "bias": _relative(bias), "workers": workers,
            "vtune_ohm": VTUNE_OHM,
            "wall_s": time.monotonic() - started, "ngspice_s": sum(item.seconds for item in results),
            "results": [asdict(item) for item in results]}


def _relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# REPORT
def _value(value, digits):
    return "no value" if value is None else f"{value:.{digits}f}"


def report(data, folder):
    results = [Result(**entry) for entry in data["results"]]
    startup = spec_rows.row(STARTUP_ROW)
    current = spec_rows.row(CURRENT_ROW)
    lines = ["# Start-up of the tile on the drawn bias", "",
             "The VCO core on its schematic, with the varactor array's signed-off reduced extraction, and the drawn "
             "bias sinking IREF. EN comes from a logic buffer (two inverters of kit devices driven "
             f"by an edge of 100 ps), VTUNE through {data['vtune_ohm']:g} ohm from its source, the tank is 1.53 nH "
             "in series with 1.29 ohm, and each output carries 100 fF. The tank carries fixed-seed noise for the whole run, as in the "
             "core's start-up bench.", "",
             f"Written by nemo_tiles.studies.tile_startup (`{data['command']}`, the recipe of `{COMMAND}`) from its "
             f"runs of {data['date']} in {folder}, on {data['core']} and {data['bias']}. Each point is one "
             f"transient of {RUN_AFTER_S * 1e9:g} ns from the EN edge with a largest step of "
             f"{STEP_S * 1e12:g} ps and the kit's models as signoff composes them. "
             f"{len(results)} transients, {data['workers']} at a time, one thread each, took "
             f"{data['ngspice_s']:.0f} core-seconds.", "",
             f"The start-up time is the specification's: from the EN edge until the swing stays at or above 90 % of "
             f"its final value and the ten-cycle frequency within 0.1 % of its final value, measured by "
             f"nemo_tiles.measure.startup as signoff's startup measurement takes it. The row {startup.name} allows "
             f"{startup.limit_text}; {current.name} allows {current.limit_text}. The frequency's move is that over "
             f"the last 20 ns against the 20 ns that end {DRIFT_SPAN_S * 1e9:g} ns earlier. IREF settles when it "
             "stays within 1 % of its mean over the last 20 ns.", "",
             "| Corner | Code | VTUNE (V) | Start-up (ns) | Margin (ns) | Frequency (MHz) | Move, last 100 ns (%) "
             "| Swing (Vpp) | OUTP - OUTN (Vpp) | Core current (mA) | IREF (mA) | IREF settled (ns) "
             "| IREF peak to peak, last 100 ns (%) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in results:
        margin = startup.margin(item.settle_ns)
        lines.append(f"| {item.corner} | {item.code} | {item.v_tune:.3f} | {_value(item.settle_ns, 1)} | "
                     f"{'no value' if margin is None else f'{margin:+.1f}'} | {_value(item.frequency_mhz, 1)} | "
                     f"{_value(item.move_pct, 3)} | {_value(item.swing_vpp, 3)} | {_value(item.out_swing_vpp, 3)} | "
                     f"{_value(item.core_ma if item.core_ma is not None else item.core_mean_ma, 3)} | "
                     f"{item.iref_ma:.4f} | {_value(item.iref_settle_ns, 1)} | {_value(item.iref_swing_pct, 2)} |")
    lines.append("")
    for item in results:
        if item.settle_ns is None:
            lines.append(f"- Miss: {item.corner} gives no start-up time, because {item.reason}.")
        elif not startup.holds(item.settle_ns):
            lines.append(f"- Miss: {item.corner} starts in {item.settle_ns:.1f} ns, over the row.")
    stepped = [item.corner for item in results if item.gmin_stepped]
    if stepped:
        lines.append("- The operating point at " + ", ".join(stepped) + " needed ngspice's gmin stepping, which "
                     "completed. A kit model's range error in the direct iterations or at a step of the stepping "
                     "is left behind there; any other error fails the run.")
    held = [item for item in results if startup.holds(item.settle_ns)]
    lines.append(f"- The start-up row holds at {len(held)} of {len(results)} points.")
    narrow = [item for item in results if item.out_swing_vpp is not None
              and item.out_swing_vpp < core_startup.OUTPUT_LEAST_VPP]
    if narrow:
        lines.append("- Miss: OUTP minus OUTN lies under the tile's output condition of "
                     f"{core_startup.OUTPUT_LEAST_VPP:g} Vpp at " + ", ".join(
                         f"{item.corner} ({item.out_swing_vpp:.3f} Vpp)" for item in narrow) + ".")
    over = [item for item in results if not current.holds(item.core_ma if item.core_ma is not None
                                                           else item.core_mean_ma)]
    if over:
        lines.append("- The core current exceeds its row at " + ", ".join(
            f"{item.corner} ({item.core_ma if item.core_ma is not None else item.core_mean_ma:.3f} mA)"
            for item in over) + ": the tail carries three times IREF until the amplitude control is built, "
            "which the pending list holds as vco:spec:core_current.")
    lines += ["", "## Not run", "",
              "- Points tuned to a target frequency, both band edges, mismatch samples and supply ramps or dips "
              "on the whole tile.",
              "- The amplitude control and the layout, which are not built."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    def run(out, bias, workers, log):
        return study(out, bias=bias, workers=workers, log=log)
    return bias_bench.study_main("nemo_tiles.studies.tile_startup", __doc__, "build/studies/tile_startup", RECORD,
                                 WORKERS, run, report, (StudyError, ac.SimulationError, measure.MeasureError,
                                                        spec_rows.RowError), argv)


if __name__ == "__main__":
    sys.exit(main())
