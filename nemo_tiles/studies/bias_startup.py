"""Study: the bias's start-up from an EN edge, a supply ramp, two supply dips and its zero-current state, at the
locked corners and at cold and high supply, over mismatch samples at cold and high supply, and its supply
current with EN low."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from datetime import date
from pathlib import Path

import numpy as np

from .. import measure
from . import bias_bench, spec_rows

COMMAND = "make study-bias-startup"
RECORD = "startup.json"
CORNERS = ("tt_27C_1v80", "ss_125C_1v62", "ff_n40C_1v98")
# At -40 C and 1.98 V the start-up first drawn fired again on the loop's own undershoot; these stay as rows.
COLD = ("ff_n40C_1v98_rc_high", "tt_n40C_1v98")
CASES = ("edge", "ramp", "shallow", "deep", "zero")
WORKERS = 4
EDGE_S = bias_bench.EDGE_S
RUN_AFTER_S = 1e-6              # each run lasts this long after its last event
# A largest step of 0.1 ns damps the first overshoot enough to hide that relaxation at tt, -40 C, 1.98 V;
# trapezoidal and Gear integration agree from 20 ps down.
STEP_S = 20e-12

# MISMATCH SAMPLES
MISMATCH_CORNER = "tt_n25C_1v98"
SEEDS = tuple(range(1, 41))

# A case holds where it settles and its current's peak to peak over the run's last 200 ns is at most twice the
# settling band, in % of its mean there.
SWING_WINDOW_S = 200e-9
SWING_LIMIT_PCT = 2 * 100 * bias_bench.SETTLE_TOLERANCE

# SUPPLY CASES
RAMP_S = 1e-6
DIP_START_S = 400e-9
DIP_EDGE_S = 10e-9
SHALLOW_V = 0.5                 # below the corner's VDD
SHALLOW_HOLD_S = 1e-6
DEEP_FLOOR_V = 1.0
DEEP_HOLD_S = 200e-9

# ZERO-CURRENT STATE
# Every node of the bias starts at its EN-low value, and the named nodes at the values below, except the
# enable and start-up logic, which the operating point at t = 0 solves with EN high.
FREE_NODES = ("xbias.enb", "xbias.su")
AT_VDD = ("xbias.vg", "xbias.pb")
AT_ZERO = ("xbias.xref.a", "xbias.xref.b", "xbias.xref.e8", "xbias.ta", "xbias.tb", "xbias.xref.vo",
           "xbias.xref.nb")

# POWER-DOWN
# The bias's share of the tile's power-down rows, whose limits the report prints beside it.
POWERDOWN_A = {"tt_27C_1v80": 0.3e-6, "ff_n40C_1v98": 5e-6}
POWERDOWN_ROWS = {"tt_27C_1v80": "powerdown_tt", "ff_n40C_1v98": "powerdown_ff"}
SETTLING_ROW = "opamp_settling"

COLUMNS = ("v(xbias.xref.a)", "v(xbias.xref.b)", "v(xbias.xref.e8)", "v(xbias.vg)", "v(xbias.su)")


@dataclass(frozen=True)
class Plan:
    name: str
    case: bias_bench.Case
    start_s: float              # the EN edge, the ramp's start or the release of the zero-current state
    valid_s: float | None       # VDD valid again: the ramp's end or the dip's recovery
    event: tuple | None         # (s, s) of the dip from its fall to the end of its return
    hold_end: float | None = None   # s, where the dip's floor ends


def plans(point, nodes=None, seed=None):
    """The cases at one corner; nodes are the bias's EN-low node voltages for the zero-current state, and seed
    draws a mismatch sample."""
    vdd = point.vdd
    found = {"edge": Plan("edge", bias_bench.Case(point, EDGE_S + RUN_AFTER_S, seed=seed, t_step=STEP_S), EDGE_S,
                          None, None)}
    ramp_end = EDGE_S + RAMP_S
    found["ramp"] = Plan("ramp", bias_bench.Case(point, ramp_end + RUN_AFTER_S, "high",
                                                 ((0.0, 0.0), (EDGE_S, 0.0), (ramp_end, vdd)), seed=seed,
                                                 t_step=STEP_S, last_event=ramp_end), EDGE_S, ramp_end, None)
    for name, floor, hold in (("shallow", vdd - SHALLOW_V, SHALLOW_HOLD_S), ("deep", DEEP_FLOOR_V, DEEP_HOLD_S)):
        down = DIP_START_S + DIP_EDGE_S
        back = down + hold + DIP_EDGE_S
        supply = ((0.0, vdd), (DIP_START_S, vdd), (down, floor), (down + hold, floor), (back, vdd))
        found[name] = Plan(name, bias_bench.Case(point, back + RUN_AFTER_S, "edge", supply, seed=seed, t_step=STEP_S,
                                                 last_event=back), EDGE_S, back, (DIP_START_S, back), down + hold)
    if nodes is not None:
        found["zero"] = Plan("zero", bias_bench.Case(point, RUN_AFTER_S, "high", initial=zero_state(nodes, vdd),
                                                     seed=seed, t_step=STEP_S, last_event=0.0), 0.0, None, None)
    return found


def zero_state(nodes, vdd):
    """(node, V) of .ic: the EN-low voltages with VG and PB at VDD and the branches and taps at 0 V."""
    missing = [name for name in (*AT_VDD, *AT_ZERO, *FREE_NODES) if name not in nodes]
    if missing:
        raise bias_bench.BenchError(f"the EN-low operating point holds no {', '.join(missing)}")
    forced = {name: volts for name, volts in nodes.items() if name not in FREE_NODES}
    forced.update({name: vdd for name in AT_VDD})
    forced.update({name: 0.0 for name in AT_ZERO})
    return tuple(sorted(forced.items()))


# MEASUREMENTS
@dataclass
class Result:
    corner: str
    case: str
    final_ma: float | None
    from_start_ns: float | None
    valid_at_ns: float | None       # when VDD is valid again; None where it is valid throughout
    from_valid_ns: float | None
    held: bool                      # within 1 % already when VDD came back
    least_pct: float | None         # least current during the dip, % of final
    floor_pct: float | None         # mean over the last 20 ns of the dip's floor, % of final
    start_na: float                 # the reference current at t = 0
    ptat_mv: float                  # V(B) - V(E8) at the end
    reason: str | None
    seconds: float
    swing_pct: float | None = None  # peak to peak over the run's last 200 ns, % of its mean there
    seed: int | None = None         # a mismatch sample's seed
    su_below_v: float | None = None # VDD less the injector's gate SU over the last 20 ns

    @property
    def holds(self):
        return self.reason is None and self.swing_pct is not None and self.swing_pct <= SWING_LIMIT_PCT


def end_swing_pct(time, current, window_s=SWING_WINDOW_S):
    """Peak to peak of current over the run's last window_s, in % of its mean there."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    end = float(time[-1])
    if end - window_s <= time[0]:
        raise bias_bench.BenchError(f"a run of {end * 1e9:g} ns holds no last {window_s * 1e9:g} ns")
    inside = time >= end - window_s
    mean = measure.mean_between(time, current, end - window_s, end)
    if not mean > 0:
        return None
    return 100 * float(np.max(current[inside]) - np.min(current[inside])) / mean


def measure_case(waveform, plan, seconds):
    current = np.abs(bias_bench.column(waveform, bias_bench.CURRENT))
    found = bias_bench.settling(waveform.time, current)
    ptat = bias_bench.end_mean(waveform, "v(xbias.xref.b)") - bias_bench.end_mean(waveform, "v(xbias.xref.e8)")
    least = floor = None
    if plan.event is not None and found.final_a is not None:
        inside = (waveform.time >= plan.event[0]) & (waveform.time <= plan.event[1])
        least = 100 * float(np.min(current[inside])) / found.final_a
        end = plan.hold_end
        floor = 100 * measure.mean_between(waveform.time, current, end - bias_bench.FINAL_WINDOW_S,
                                                      end) / found.final_a
    from_start = from_valid = None
    held = False
    if found.settled_s is not None:
        from_start = (found.settled_s - plan.start_s) * 1e9
        if plan.valid_s is not None:
            held = found.settled_s <= plan.valid_s
            from_valid = max(found.settled_s - plan.valid_s, 0.0) * 1e9
    final = None if found.final_a is None else found.final_a * 1e3
    valid_at = None if plan.valid_s is None else plan.valid_s * 1e9
    swing = end_swing_pct(waveform.time, current) if found.final_a is not None else None
    su_below = bias_bench.end_mean(waveform, "v(vdd)") - bias_bench.end_mean(waveform, "v(xbias.su)")
    return Result(plan.case.corner.name, plan.name, final, from_start, valid_at, from_valid, held, least, floor,
                  float(current[0]) * 1e9, ptat * 1e3, found.reason, seconds, swing, plan.case.seed, su_below)


@dataclass
class Powerdown:
    corner: str
    idd_na: float
    bias_na: float
    iref_na: float
    limit_na: float | None

    @property
    def margin_na(self):
        return None if self.limit_na is None else self.limit_na - self.idd_na

    @property
    def holds(self):
        return self.limit_na is None or self.idd_na <= self.limit_na


def powerdown_verdict(found, limits=POWERDOWN_A):
    limit = limits.get(found.corner)
    return Powerdown(found.corner, found.idd_a * 1e9, found.bias_a * 1e9, found.iref_a * 1e9,
                     None if limit is None else limit * 1e9)


# STUDY
def study(out, netlist, workers=WORKERS, names=CORNERS + COLD, cases=CASES, seeds=SEEDS,
          mismatch_corner=MISMATCH_CORNER, log=print):
    """Every case at each corner of names, and the edge case of each mismatch seed at mismatch_corner."""
    netlist_text = bias_bench.read_netlist(netlist)
    sampled_text, _ = bias_bench.with_mult(netlist_text)
    points = {name: bias_bench.corner(name) for name in names}
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        downs = {name: pool.submit(bias_bench.powerdown, Path(out) / name / "powerdown", point, netlist_text)
                 for name, point in points.items()}
        downs = {name: job.result() for name, job in downs.items()}
        listed = [(plan, netlist_text) for name, point in points.items()
                  for key, plan in plans(point, downs[name].nodes).items() if key in cases]
        if seeds:
            point = bias_bench.corner(mismatch_corner)
            listed += [(plans(point, seed=seed)["edge"], sampled_text) for seed in seeds]

        def one(job):
            plan, text = job
            name = plan.name if plan.case.seed is None else f"edge_seed{plan.case.seed}"
            folder = Path(out) / plan.case.corner.name / name
            waveform, seconds = bias_bench.run(folder, plan.case, text, COLUMNS)
            log(f"bias_startup: {plan.case.corner.name} {name} done in {seconds:.1f} s")
            return measure_case(waveform, plan, seconds)

        results = list(pool.map(one, listed))
    wall = time.monotonic() - started
    return {"date": date.today().isoformat(), "netlist": str(netlist), "workers": workers, "wall_s": wall,
            "ngspice_s": sum(item.seconds for item in results), "runs": len(results),
            "mismatch_corner": mismatch_corner if seeds else None,
            "results": [asdict(item) for item in results],
            "powerdown": [asdict(powerdown_verdict(item)) for item in downs.values()]}


# REPORT
def _value(value, digits=1):
    return "no value" if value is None else f"{value:.{digits}f}"


def _corner_note(name):
    point = bias_bench.corner(name)
    passives = "typical passives" if (point.res, point.cap) == ("typical", "typical") else \
        f"res {point.res} and cap {point.cap}"
    return f"{point.process}, {point.temp:g} C, {point.vdd:g} V, {passives}"


def settling_table(results):
    lines = ["| Corner | Case | Final (mA) | From the start (ns) | From VDD valid (ns) | Least during the dip "
             "(% of final) | At the end of the dip's floor (% of final) | Peak to peak, last 200 ns (% of mean) "
             "| V(B) - V(E8) at the end (mV) | VDD - SU at the end (V) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for item in results:
        valid = "" if item.valid_at_ns is None else _value(item.from_valid_ns)
        if item.held:
            valid += " (within 1 % when VDD returns)"
        lines.append(f"| {item.corner} | {item.case} | {_value(item.final_ma, 4)} | {_value(item.from_start_ns)} | "
                     f"{valid} | {_value(item.least_pct, 1) if item.least_pct is not None else ''} | "
                     f"{_value(item.floor_pct, 1) if item.floor_pct is not None else ''} | "
                     f"{_value(item.swing_pct, 2)} | {item.ptat_mv:.2f} | {_value(item.su_below_v, 3)} |")
    return lines


def miss_lines(results):
    lines = []
    for item in results:
        who = f"{item.corner} {item.case}" + ("" if item.seed is None else f" seed {item.seed}")
        if item.reason is not None:
            lines.append(f"- Miss: {who} gives no value, because {item.reason}.")
        elif not item.holds:
            lines.append(f"- Miss: {who} swings by {_value(item.swing_pct, 2)} % peak to peak over the run's last "
                         f"{SWING_WINDOW_S * 1e9:g} ns, more than {SWING_LIMIT_PCT:g} %.")
    return lines


def report(data, folder):
    results = [Result(**entry) for entry in data["results"]]
    downs = [Powerdown(**entry) for entry in data["powerdown"]]
    settling_row = spec_rows.row(SETTLING_ROW)
    nominal = [item for item in results if item.seed is None]
    samples = [item for item in results if item.seed is not None]
    lines = ["# Start-up of the bias", "",
             "The bias's loop has a zero-current state, which is a DC solution with EN high. The start-up circuit "
             "copies the branch current through a pMOS from VG into a resistor; the copy's node SU is the gate of "
             "the injector XMINJ, a pMOS from VDD into the op-amp's first-stage output. While the current is low, "
             "SU lies low and XMINJ pulls that output up, so that VG falls and the branches turn on. As the current "
             "rises SU rises with it, and the injection fades; with the loop running SU sits within about 0.1 V of "
             "VDD and XMINJ is off. EN low cuts every path.", "",
             f"Written by nemo_tiles.studies.bias_startup (`{data['command']}`, the recipe of `{COMMAND}`) "
             f"from its runs of {data['date']} in {folder}, {bias_bench.netlist_note(data['netlist'])}. "
             f"Every case is one transient with the kit's models as "
             "signoff composes them, into the stand-in of the core's reference diode (pfet_01v8_lvt, L 0.5 um, "
             f"W 8 um, 16 units), with a largest step of {STEP_S * 1e12:g} ps. The reference current is the "
             "stand-in's current, and its final value is its mean over the last 20 ns of a run that lasts "
             f"{RUN_AFTER_S * 1e9:.0f} ns after its last event. A case settles at the time from which the current "
             "stays within 1 % of its final value to the run's end. A case that ends in the zero-current state "
             "(under 10 uA), outside 1 % at its end, or settling within 40 ns of its end gives no value. A case "
             f"holds where it settles and its current's peak to peak over the run's last {SWING_WINDOW_S * 1e9:g} "
             f"ns is at most {SWING_LIMIT_PCT:g} % of its mean there. "
             f"{data['runs']} transients and {len(downs)} operating points, {data['workers']} at a time, one "
             f"thread each, took {data['ngspice_s']:.0f} core-seconds.", "",
             "The cases at each corner:",
             f"- edge: EN rises at {EDGE_S * 1e9:g} ns in 0.1 ns and then follows VDD.",
             f"- ramp: VDD rises from 0 V to the corner's VDD in {RAMP_S * 1e6:g} us from {EDGE_S * 1e9:g} ns, with "
             "EN tied to VDD. VDD is valid at the ramp's end.",
             f"- shallow: from the edge case's burst, VDD falls by {SHALLOW_V} V in {DIP_EDGE_S * 1e9:g} ns at "
             f"{DIP_START_S * 1e9:g} ns, stays {SHALLOW_HOLD_S * 1e6:g} us and returns in "
             f"{DIP_EDGE_S * 1e9:g} ns, with EN following VDD. VDD is valid at the return's end.",
             f"- deep: the same with VDD falling to {DEEP_FLOOR_V} V for {DEEP_HOLD_S * 1e9:g} ns.",
             "- zero: EN high from t = 0 and every node of the bias forced by .ic to its value in the EN-low "
             "operating point at the same corner, with VG and PB at VDD and A, B, E8, TA, TB, VO and NB at 0 V. "
             "ENB and SU, the enable and the start-up's sense, are left to the operating point at t = 0.", "",
             "The corners are the three locked ones and two crossings at cold and high supply, where a start-up "
             "that acts on the supply's level fires again on the loop's own undershoot: "
             + "; ".join(f"{name} ({_corner_note(name)})" for name in COLD) + ".", "",
             "## Settling of the reference current", "",
             "The time from the start is from the EN edge (edge, shallow and deep), from the ramp's start (ramp) or "
             "from the release at t = 0 (zero). The time from VDD valid is from the ramp's end or the dip's "
             "recovery.", ""]
    lines += settling_table(nominal)
    lines += [""] + (miss_lines(nominal) or ["- Every case settles to 1 % of its final current and holds there."])
    zeros = [item for item in nominal if item.case == "zero"]
    if zeros:
        lines += ["- At t = 0 the zero-current cases carry " + ", ".join(f"{item.start_na:.3g} nA at {item.corner}"
                                                                        for item in zeros) + " of reference current.",
                  "- From the zero-current state the PTAT resistor's voltage, V(B) - V(E8) inside the reference, "
                  "ends at " + ", ".join(f"{item.ptat_mv:.2f} mV at {item.corner}" for item in zeros) + "."]

    edges = [item for item in nominal if item.case == "edge" and item.corner in CORNERS]
    lines += ["", f"The specification's stretch row {settling_row.name} bounds the loop's settling to 1 % after the "
              f"enable edge at {settling_row.most:g} ns. The edge case at each locked corner against it:", "",
              "| Corner | Settled (ns after the edge) | Margin (ns) |", "|---|---|---|"]
    for item in edges:
        margin = settling_row.margin(item.from_start_ns)
        lines.append(f"| {item.corner} | {_value(item.from_start_ns)} | "
                     f"{'no value' if margin is None else f'{margin:+.1f}'} |")
    late = [item.corner for item in edges if not settling_row.holds(item.from_start_ns)]
    lines += [""] + ([f"- Miss: the row does not hold at {', '.join(late)}."] if late
                     else ["- The row holds at every locked corner."])

    if samples:
        corner = data.get("mismatch_corner") or samples[0].corner
        held = [item for item in samples if item.holds]
        slowest = max(held, key=lambda item: item.from_start_ns) if held else None
        widest = max(samples, key=lambda item: -1 if item.swing_pct is None else item.swing_pct)
        finals = [item.final_ma for item in samples if item.final_ma is not None]
        lines += ["", f"## Mismatch samples at {corner}", "",
                  f"The edge case at {_corner_note(corner)}, with the kit's mismatch on (MC_MM_SWITCH=1, mult beside "
                  f"each m) and one fixed seed a sample, seeds {min(item.seed for item in samples)} to "
                  f"{max(item.seed for item in samples)}.", "",
                  "| Seed | Final (mA) | Settled (ns after the edge) | Peak to peak, last 200 ns (% of mean) |",
                  "|---|---|---|---|"]
        for item in sorted(samples, key=lambda item: item.seed):
            lines.append(f"| {item.seed} | {_value(item.final_ma, 4)} | {_value(item.from_start_ns)} | "
                         f"{_value(item.swing_pct, 2)} |")
        lines += ["", f"- {len(held)} of {len(samples)} samples settle and hold."]
        if slowest is not None:
            lines.append(f"- The slowest that holds is seed {slowest.seed}, {slowest.from_start_ns:.1f} ns after the "
                         "edge.")
        lines.append(f"- The widest peak to peak is seed {widest.seed}, {_value(widest.swing_pct, 2)} %.")
        if finals:
            lines.append(f"- The final currents lie from {min(finals):.4f} to {max(finals):.4f} mA.")
        lines += miss_lines(samples)

    lines += ["", "## Supply current with EN low", "",
              "An operating point at each corner with EN at 0 V and IREF pulled to VDD through the stand-in diode. "
              "The current from VDD is the bias's own supply and what its output sinks at IREF through the "
              "stand-in, together. The tile's power-down rows allow "
              + " and ".join(f"{spec_rows.row(row).most:g} uA at {name}" for name, row in POWERDOWN_ROWS.items())
              + " for the whole tile, and the bias is held to "
              + " and ".join(f"{limit * 1e6:g} uA" for limit in POWERDOWN_A.values()) + " of them. The other "
              "corners have no row.",
              "", "| Corner | From VDD (nA) | Bias supply (nA) | Into IREF (nA) | Limit (nA) | Margin (nA) |",
              "|---|---|---|---|---|---|"]
    for item in downs:
        limit = "" if item.limit_na is None else f"{item.limit_na:g}"
        margin = "" if item.margin_na is None else f"{item.margin_na:+.2f}"
        lines.append(f"| {item.corner} | {item.idd_na:.3f} | {item.bias_na:.3f} | {item.iref_na:.3f} | {limit} | "
                     f"{margin} |")
    over = [item.corner for item in downs if not item.holds]
    lines += [""] + ([f"- Miss: the current with EN low exceeds the bias's share at {', '.join(over)}."] if over
                     else ["- The bias's share holds at tt and ff."])
    lines += ["", "## Not run", "",
              "- The core as the load of IREF (the study \"Start-up of the tile on the drawn bias\" runs it).",
              "- Mismatch samples at other corners than the one above, and of cases other than the edge.",
              "- A falling EN edge as a transient. The power-down figures are operating points.",
              "- A ramp slower than 1 us and dips of other depths and lengths."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    return bias_bench.study_main("nemo_tiles.studies.bias_startup", __doc__, "build/studies/bias_startup", RECORD,
                                 WORKERS, study, report, (spec_rows.RowError,), argv)


if __name__ == "__main__":
    sys.exit(main())
