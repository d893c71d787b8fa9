"""The tile's sizing from the kit's models and the primitives' signed-off figures, written by `make analysis`."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from datetime import date
from pathlib import Path

from .. import ac, kit, resistance
from . import bias, core, cost, noise, tank

COMMAND = "make analysis"
CORNERS = ("tt_27C_1v80", "ss_125C_1v62", "ff_n40C_1v98")
SLOW = "ss_125C_1v62"
CROSSING = "ss_n40C_1v62"
BAND_HZ = (2.40e9, 2.48e9)
OFFSET_HZ = 600e3
NOISE_FACTOR = 2.0
MARGIN_SHARE = 0.10             # a row with less margin than this is explained in the report

# SEARCH
VARACTOR_WIDTH_UM = 1.0
VARACTOR_UNITS = range(1408, 2817, 32)
BANK_UNITS = (1, 2)
BUFFER_F = 30e-15               # buffer input across the tank, until the buffer is drawn
MIRROR_RATIO = 3                # tail over reference, M5 over M6
BIAS_UNITS = (2, 3, 4)          # res_xhigh_po units of 550 ohm in the VBE/R resistor
PTAT_RESISTOR = (1, 5.73, 1.1)  # units, width and length of the PTAT leg's resistor
SEED_A = 3e-6


class AnalysisError(ValueError):
    pass


# TANK SEARCH
@dataclass
class Choice:
    varactor_units: int
    bank_units: int
    code: int                   # the coarse code that holds both band edges at ss
    tunings: dict               # corner -> tank.Tuning
    edges: dict                 # corner -> {frequency: Ledger at the band code}


def designs(units, banks, pairs, varactor_units, bank_units):
    return {corner: tank.Design(varactor_units, units[corner], banks[corner][bank_units], pair=pairs[corner],
                                buffer=tank.shunt(BUFFER_F))
            for corner in CORNERS}


def band_edges(design, corner, code):
    edges = {}
    for frequency in BAND_HZ:
        found = tank.ledger_at(design, corner, code, frequency)
        if found is None:
            return None
        edges[frequency] = found
    return edges


def best_code(design, corner, tuning):
    """Of the codes that hold the band, the one whose lossier edge has the most tank resistance."""
    found = None
    for code in tuning.band_codes:
        edges = band_edges(design, corner, code)
        if edges is None:
            continue
        worst = min(ledger.resistance for ledger in edges.values())
        if found is None or worst > found[0]:
            found = (worst, code, edges)
    return found


def search(units, banks, pairs, range_min_pct):
    """The varactor count and bank size whose least code range meets the row at every corner, whose
    codes hold the band at every corner, and which leave the most tank resistance at the lossier band
    edge of the worst corner."""
    best = None
    for bank_units in BANK_UNITS:
        for varactor_units in VARACTOR_UNITS:
            trial = designs(units, banks, pairs, varactor_units, bank_units)
            tunings = {corner: tank.code_frequencies(trial[corner], corner) for corner in CORNERS}
            if any(tuning.least.range_pct < range_min_pct or not tuning.band_codes for tuning in tunings.values()):
                continue
            picks = {corner: best_code(trial[corner], corner, tunings[corner]) for corner in CORNERS}
            if any(pick is None for pick in picks.values()):
                continue
            score = min(pick[0] for pick in picks.values())
            if best is None or score > best[0]:
                best = (score, Choice(varactor_units, bank_units, picks[SLOW][1], tunings,
                                      {corner: pick[2] for corner, pick in picks.items()}))
    if best is None:
        raise AnalysisError(f"no varactor count in {VARACTOR_UNITS.start} to {VARACTOR_UNITS.stop} and bank of "
                            f"{BANK_UNITS} units meets the range row and holds the band at every corner")
    return best[1]


# PAIRS
PAIR_FINGERS = range(2, 81, 2)
PAIR_CAPACITANCE_BUDGET_F = 0.7e-12     # the pairs' share of the tank in the plan's capacitance split
TAIL_UNITS = 48                         # pfet_01v8_lvt units of 8 um at l 0.5 in the tail leg
TAIL_UNIT_WIDTH_UM = 8.0
TAIL_LENGTH_UM = 0.5


@dataclass
class PairChoice:
    fingers: int
    margin: float               # at ss, against the tank without the pairs
    met: bool                   # the start-up margin of 2.5 is reached
    by_corner: dict             # corner -> core.Pairs at the chosen size


def choose_pairs(tank_conductance_s, tail_current_a, folder):
    """The least size that reaches the start-up margin at ss, or, where none does within the pairs'
    capacitance budget, the size of greatest margin inside that budget."""
    sweep = core.pair_sweep(tail_current_a, SLOW, Path(folder) / "sweep", list(PAIR_FINGERS))
    fitting = [(count, pairs) for count, pairs in sweep if pairs.capacitance_f <= PAIR_CAPACITANCE_BUDGET_F]
    if not fitting:
        raise AnalysisError(f"no pair size of {PAIR_FINGERS.start} fingers or more fits "
                            f"{PAIR_CAPACITANCE_BUDGET_F * 1e12:.2f} pF")
    meeting = [(count, pairs) for count, pairs in fitting if core.margin_of(pairs, tank_conductance_s) > core.MARGIN]
    if meeting:
        count, _ = meeting[0]
    else:
        count, _ = max(fitting, key=lambda entry: (core.margin_of(entry[1], tank_conductance_s), -entry[0]))
    margin = core.margin_of(dict(sweep)[count], tank_conductance_s)
    width_n, width_p = count * core.UNIT_FINGER_WIDTH, 2 * count * core.UNIT_FINGER_WIDTH
    by_corner = {name: core.cross_coupled("nfet_01v8_lvt", "pfet_01v8_lvt", width_n, width_p, 0.15, 0.35,
                                          tail_current_a, name, Path(folder) / name)
                 for name in CORNERS}
    return PairChoice(count, margin, bool(meeting), by_corner)


def pair_element(pairs):
    return tank.shunt(pairs.capacitance_f, 1 / pairs.output_conductance_s)


# IDEALISED CORE
def idealised_swing(resistance, capacitance, current_a, folder, corner="ss"):
    """Differential peak-to-peak swing of the tank driven by a current-limited negative conductance of
    tail current_a, from a transient: a second figure for (4/pi) I R."""
    inductance = 1 / ((2 * math.pi * 2.4e9) ** 2 * capacitance)
    step = 1 / (80 * 2.4e9)
    deck = "\n".join([
        "idealised core: a current-limited cross-coupled pair on the ledger's tank",
        f"Lt tp tn {inductance:.6g}",
        f"Ct tp tn {capacitance:.6g}",
        f"Rt tp tn {resistance:.6g}",
        "Vground tn 0 0",
        f"Bcore tn tp I={current_a:.6g}*tanh(v(tp,tn)/0.01)",
        ".ic v(tp)=0.005 v(tn)=-0.005",
        f".tran {step:.6g} 150n 0 {step:.6g} uic",
        ".measure tran top max v(tp) from=140n to=150n",
        ".measure tran bottom min v(tp) from=140n to=150n",
        ".end",
    ]) + "\n"
    code, output = ac.run_ngspice(folder, "idealised", deck)
    found = {name: re.search(rf"^{name}\s*=\s*(\S+)", output, re.M) for name in ("top", "bottom")}
    if code != 0 or not all(found.values()):
        raise AnalysisError(f"ngspice: the idealised core gave no swing; see {Path(folder) / 'idealised.log'}")
    return float(found["top"].group(1)) - float(found["bottom"].group(1))


# BIAS
def choose_bias(tail_current_a, folder):
    """The least count of resistor units whose VBE/R plus PTAT current, with the kit's drift, still gives
    the tail current at ss through the mirror; the control trims the other corners down."""
    units, width, length = PTAT_RESISTOR
    ptat = bias.Resistor(units, width, length, "res_xhigh_po")
    model = kit.poly_resistor("res_xhigh_po").model(bias.WIDTH)
    unit_ohm = resistance.unit_resistance(bias.kit_root(), "combined", model, bias.WIDTH, bias.LENGTH).total
    tried = {}
    for count in sorted(BIAS_UNITS, reverse=True):
        ohm = unit_ohm * count
        points = bias.bias_currents(ohm, ptat, Path(folder) / f"units_{count}")
        tried[count] = (ohm, points)
        if MIRROR_RATIO * points[SLOW].sum_kit >= tail_current_a:
            return count, ohm, points, tried
    count = min(BIAS_UNITS)
    return count, tried[count][0], tried[count][1], tried


# REPORT
def margin_note(name, value, limit, kind, cause):
    share = (limit - value) / limit if kind == "max" else (value - limit) / limit
    if share >= MARGIN_SHARE:
        return None
    return f"- {name}: {100 * share:.1f} % of margin. {cause}"


def largest_losses(ledger, count=3):
    """The lines of least parallel resistance, which set the tank's loss, in words."""
    lossy = sorted((line for line in ledger.lines if not math.isinf(line.resistance)), key=lambda line: line.resistance)
    return ", ".join(f"{line.name} {line.resistance:.0f} ohm" for line in lossy[:count])


def analyse(out):
    out = Path(out)
    rows = tank.limits()
    figures = tank.primitive_figures()

    # KIT RUNS OF THE TANK PARTS
    widths = [1, 2, 3, 4, 5]
    width_table = tank.varactor_units(widths, "ss", out / "units_widths")
    units = {corner: tank.varactor_units([VARACTOR_WIDTH_UM], corner, out / corner / "units")[VARACTOR_WIDTH_UM]
             for corner in CORNERS}
    off_q = {corner: tank.bank_off_q(corner, out / corner / "bank_off") for corner in CORNERS}
    banks = {corner: {count: tank.bank(count, corner, figures, off_q[corner]) for count in BANK_UNITS}
             for corner in CORNERS}

    # TANK AND PAIRS, TWICE
    pairs = {corner: tank.shunt(0.7e-12, 1700.0) for corner in CORNERS}
    target = rows.swing_min_vpp * (1 + tank.SWING_ALLOWANCE)
    for rounds in range(2):
        choice = search(units, banks, pairs, rows.range_min_pct)
        slow = choice.edges[SLOW]
        worst = min(ledger.resistance for ledger in slow.values())
        tail = tank.core_current_a(target, worst)
        pair_line = min(slow.values(), key=lambda ledger: ledger.resistance).line("pair")
        without_pairs = 1 / worst - 1 / pair_line.resistance
        chosen = choose_pairs(without_pairs, tail, out / f"pairs_{rounds}")
        pairs = {corner: pair_element(chosen.by_corner[corner]) for corner in CORNERS}
    choice = search(units, banks, pairs, rows.range_min_pct)
    trial = designs(units, banks, pairs, choice.varactor_units, choice.bank_units)
    resistances = {corner: min(ledger.resistance for ledger in choice.edges[corner].values()) for corner in CORNERS}
    swing = tank.target_swing(resistances)
    tail = swing.current_a

    # START-UP, HEADROOM, BIAS, NOISE, COST
    fingers = chosen.fingers
    width_n, width_p = fingers * core.UNIT_FINGER_WIDTH, 2 * fingers * core.UNIT_FINGER_WIDTH
    tail_width = TAIL_UNITS * TAIL_UNIT_WIDTH_UM
    vdsat = core.tail_vdsat("pfet_01v8_lvt", tail_width, TAIL_LENGTH_UM, tail, CROSSING, out / "tail")
    room = core.headroom("nfet_01v8_lvt", "pfet_01v8_lvt", width_n, width_p, 0.15, 0.35, tail, vdsat, CROSSING,
                         out / "headroom")
    regular = core.headroom("nfet_01v8", "pfet_01v8", width_n, width_p, 0.15, 0.35, tail, vdsat, CROSSING,
                            out / "headroom_regular")
    slow_pairs = core.cross_coupled("nfet_01v8_lvt", "pfet_01v8_lvt", width_n, width_p, 0.15, 0.35, tail, SLOW,
                                    out / "pairs_final")
    slow_edge = min(choice.edges[SLOW].values(), key=lambda ledger: ledger.resistance)
    tank_conductance = 1 / slow_edge.resistance - slow_pairs.output_conductance_s
    growth = core.growth_time(slow_pairs.negative_conductance_s, 1 / slow_edge.resistance, slow_edge.capacitance,
                              SEED_A, target, slow_edge.resistance)
    bias_units, bias_ohm, bias_points, bias_tried = choose_bias(tail, out / "bias")
    spreads = {kind: bias.spread({name: getattr(point, kind) for name, point in bias_points.items()})
               for kind in ("vbe_r_ngspice", "sum_ngspice", "vbe_r_kit", "sum_kit")}
    trim = bias.trim_range({name: point.sum_kit for name, point in bias_points.items()})
    trim_ngspice = bias.trim_range({name: point.sum_ngspice for name, point in bias_points.items()})
    slice_sizes = cost.Slice(nfet_width_um=width_n, pfet_width_um=width_p, tail_width_um=tail_width,
                             tail_current_a=tail)
    estimate = cost.estimate(out / "cost", sizes=slice_sizes)

    # SECOND SIMULATIONS
    check = tank.ac_check(out / "tank_check", "ss", 2.4e9)
    ideal_vpp = idealised_swing(slow_edge.resistance, slow_edge.capacitance, tank.core_current_a(target,
                                slow_edge.resistance), out / "idealised")
    loop = bias.vbe_r(1100.0, "tt_27C_1v80", out / "vbe_r")
    cells = bias.vbe_r_cells(Path("build/spice"), "tt_27C_1v80", out / "vbe_r_cells")

    return locals()


def write(found, path, today=None):
    rows = tank.limits()
    choice, swing, chosen = found["choice"], found["swing"], found["chosen"]
    lines = [
        "# Hand analysis of the VCO tile",
        "",
        f"Generated by nemo_tiles.analysis.report (`{COMMAND}`) on {today or date.today()}. Device figures come "
        "from ngspice runs of the kit's models at the locked corners, the primitives' figures from signoff's "
        "report of `signoff run signoff/primitives.toml` on the extracted netlists, and the resistor's "
        "temperature drift from the kit's coefficients. The inductor is 1.53 nH with Q 18.2 at 2.44 GHz. The "
        f"buffer is not drawn yet and stands in as {BUFFER_F * 1e15:.0f} fF across the tank.",
        "",
        "## Sizing",
        "",
        "| Part | Size |",
        "|---|---|",
        f"| nMOS pair | nfet_01v8_lvt, {found['width_n']:g} um a side ({chosen.fingers} unit fingers), l 0.15 um |",
        f"| pMOS pair | pfet_01v8_lvt, {found['width_p']:g} um a side, l 0.35 um |",
        f"| Tail | pfet_01v8_lvt, {TAIL_UNITS} units of {TAIL_UNIT_WIDTH_UM:g} um at l {TAIL_LENGTH_UM:g} um "
        f"({found['tail_width']:g} um), reference leg a third of it |",
        f"| Tail current | {found['tail'] * 1e3:.2f} mA, set for the target swing at the least tank resistance |",
        f"| Varactor | {choice.varactor_units} units of cap_var_lvt, w {VARACTOR_WIDTH_UM:g} um, l 0.18 um, in "
        "the varactor grid, no coupling capacitor in this sizing |",
        f"| Bank | {choice.bank_units} unit(s) of 12 um cap_mim_m3_1 a side a code step, switches 28 fingers of "
        "7 um a unit |",
        f"| Buffer input | {BUFFER_F * 1e15:.0f} fF (stand-in) |",
        f"| Bias resistor | {found['bias_units']} res_xhigh_po units of 5.73 x 1.47 um ({found['bias_ohm']:.0f} ohm "
        "at tt) |",
        f"| PTAT leg | pnp_05v5 1:8 (pnp_u9), {PTAT_RESISTOR[0]} res_xhigh_po unit of {PTAT_RESISTOR[1]:g} x "
        f"{PTAT_RESISTOR[2]:g} um |",
        "",
        "## Expected figures",
        "",
        "| Corner | Band code | Tank at 2400 / 2480 MHz (ohm) | Current for 1.2 Vpp (mA) | Margin to "
        f"{rows.current_max_a * 1e3:.1f} mA | Least code range (%) | Band margin (MHz) | Tank Q | "
        f"Phase noise at 600 kHz (dBc/Hz) | FOM (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    notes = []
    for corner in CORNERS:
        edges = choice.edges[corner]
        low, high = edges[BAND_HZ[0]], edges[BAND_HZ[1]]
        worst = min(low.resistance, high.resistance)
        current = tank.core_current_a(rows.swing_min_vpp, worst)
        tuning = choice.tunings[corner]
        q = worst * 2 * math.pi * BAND_HZ[0] * low.capacitance
        point = tank.corner_named(corner)
        temperature = point.temp + 273.15
        phase = noise.leeson_dbc(OFFSET_HZ, 2.44e9, q, swing_vpp=swing.target_vpp, tank_resistance_ohm=worst,
                                 noise_factor=NOISE_FACTOR, temperature_k=temperature)
        power_mw = point.vdd * found["tail"] * 1e3
        fom = noise.fom_db(phase, OFFSET_HZ, 2.44e9, power_mw)
        code = best_code(found["trial"][corner], corner, tuning)[1]
        lines.append(f"| {corner} | {code} | {low.resistance:.1f} / {high.resistance:.1f} | {current * 1e3:.3f} | "
                     f"{(rows.current_max_a - current) * 1e3:.3f} | {tuning.least.range_pct:.2f} | "
                     f"{tuning.band_margin_hz / 1e6:.1f} | {q:.1f} | {phase:.1f} | {fom:.1f} |")
        lossy = min(edges.values(), key=lambda ledger: ledger.resistance)
        losses = (f"The tank at {lossy.frequency / 1e6:.0f} MHz sets it, and its largest losses are "
                  f"{largest_losses(lossy)}.")
        for note in (margin_note(f"Current at {corner}", current, rows.current_max_a, "max", losses),
                     margin_note(f"Range at {corner}", tuning.least.range_pct, rows.range_min_pct, "min",
                                 "The varactor wiring's fixed capacitance sets it; a wider unit or fewer fixed "
                                 "femtofarads would buy margin."),
                     margin_note(f"Phase noise at {corner} (stretch row)", -phase, -noise.limit(noise.PHASE_NOISE)[1],
                                 "min", f"The tank Q of {q:.1f} sets it. {losses}"),
                     margin_note(f"FOM at {corner}", fom, noise.limit(noise.FOM)[0], "min",
                                 f"The phase noise and the core current set it. {losses}")):
            if note:
                notes.append(note)
    lines += ["", f"The amplitude control's target is {swing.target_vpp:.3f} Vpp (1.2 Vpp with "
              f"{100 * tank.SWING_ALLOWANCE:.0f} % for the detector and loop), which takes "
              f"{swing.current_a * 1e3:.3f} mA at {swing.corner} ({swing.resistance:.1f} ohm), "
              f"{swing.margin_a * 1e3:.3f} mA under the {rows.current_max_a * 1e3:.1f} mA row. The core current at "
              f"1.2 Vpp at ss is {tank.core_current_a(rows.swing_min_vpp, found['resistances'][SLOW]) * 1e3:.3f} mA, "
              f"a margin of {(rows.current_max_a - tank.core_current_a(rows.swing_min_vpp, found['resistances'][SLOW])) * 1e3:.3f} mA. "
              f"Phase noise uses Leeson's expression with a noise factor of {NOISE_FACTOR:g}, and the FOM the core's "
              "supply power, as expression (1) of \"A Low-Power Low-Phase-Noise LC VCO With MEMS Cu Inductors\" "
              "takes it.", ""]
    at_floor = choice.edges[SLOW][BAND_HZ[0]]
    lines += ["## Tank at ss, 2400 MHz", "", at_floor.table(), "",
              f"The sizing floor is {tank.SIZING_FLOOR_OHM:g} ohm here and the aim {tank.SIZING_AIM_OHM:g} ohm. "
              f"The tank reaches {at_floor.resistance:.1f} ohm, "
              + ("so the floor holds." if tank.floor_holds(at_floor.resistance) else
                 f"short of the floor. Its largest losses are {largest_losses(at_floor)}. The pairs are sized "
                 "for the start-up margin, and their output conductance is one of the largest losses, so the "
                 "margin and the current row pull against each other at ss."), ""]
    lines += ["## Varactor unit at ss", "",
              "| w (um) | Cmin (fF) | Cmax (fF) | Q mid | Fixed (fF) | Tuning over Cmin plus fixed |",
              "|---|---|---|---|---|---|"]
    for width, unit in found["width_table"].items():
        lines.append(f"| {width:g} | {unit.cmin.capacitance * 1e15:.3f} | {unit.cmax.capacitance * 1e15:.3f} | "
                     f"{unit.cmid.q:.1f} | {unit.fixed * 1e15:.3f} | {unit.figure:.3f} |")
    lines += ["", f"The search over the tank takes w {VARACTOR_WIDTH_UM:g} um: its Q at ss outweighs its larger "
              "share of fixed capacitance in the tank resistance.", ""]
    pairs = found["slow_pairs"]
    margin = pairs.negative_conductance_s / (found["tank_conductance"] + pairs.output_conductance_s)
    lines += ["## Start-up and headroom", "",
              f"- The pairs give {pairs.negative_conductance_s * 1e3:.2f} mS of negative conductance at ss against "
              f"{found['tank_conductance'] * 1e3:.2f} mS of tank loss and {pairs.output_conductance_s * 1e3:.2f} mS "
              f"of their own, a start-up margin of {margin:.2f} against the plan's {core.MARGIN:g}"
              + ("." if chosen.met else ". No size inside the pairs' 0.7 pF share reaches it, so the size of "
                 "greatest margin is taken; a larger tail current or a lossless tank would buy margin."),
              f"- The oscillation grows from a {SEED_A * 1e6:g} uA seed to 90 % of the target swing in "
              f"{found['growth'] * 1e9:.1f} ns against the 30 ns budget.",
              f"- At ss, -40 C and 1.62 V, nMOS VGS {found['room'].vgs_n:.3f} V, pMOS VSG {found['room'].vsg_p:.3f} V "
              f"and tail saturation {found['room'].vdsat_tail:.3f} V sum to {found['room'].total:.3f} V "
              f"(margin {found['room'].margin:+.3f} V). Regular devices of the same size give "
              f"{found['regular'].total:.3f} V.", ""]
    points = found["bias_points"]
    lines += ["## Bias", "",
              "| Corner | VBE/R, ngspice (mA) | Sum, ngspice (mA) | VBE/R, kit drift (mA) | Sum, kit drift (mA) | "
              "Tail from the sum (mA) |",
              "|---|---|---|---|---|---|"]
    for corner, point in points.items():
        lines.append(f"| {corner} | {point.vbe_r_ngspice * 1e3:.3f} | {point.sum_ngspice * 1e3:.3f} | "
                     f"{point.vbe_r_kit * 1e3:.3f} | {point.sum_kit * 1e3:.3f} | "
                     f"{MIRROR_RATIO * point.sum_kit * 1e3:.3f} |")
    spreads = found["spreads"]
    lines += ["", f"- VBE/R spreads {spreads['vbe_r_kit'].ratio:.3f} times over the corners with the kit's drift "
              f"and {spreads['vbe_r_ngspice'].ratio:.3f} times in ngspice, which drops the body's temperature "
              f"coefficient. With the PTAT leg the sum spreads {spreads['sum_kit'].ratio:.3f} and "
              f"{spreads['sum_ngspice'].ratio:.3f} times.",
              f"- The amplitude control must take {100 * found['trim'].fraction:.1f} % of the reference out at "
              f"{found['trim'].greatest} with the kit's drift, and {100 * found['trim_ngspice'].fraction:.1f} % in "
              "ngspice, inside its bound of half the reference.",
              f"- The resistor of {found['bias_units']} units gives {MIRROR_RATIO * points[SLOW].sum_kit * 1e3:.2f} mA "
              f"of tail at ss against the {found['tail'] * 1e3:.2f} mA that the target swing needs, so the control "
              f"must also take {100 * (1 - found['tail'] / (MIRROR_RATIO * points[SLOW].sum_kit)):.1f} % out there; "
              "one more unit would leave the tail short at ss.", ""]
    estimate = found["estimate"]
    lines += ["## Simulation cost", "",
              f"- The reduced netlist of the core and tank simulates {estimate.instances} device instances for "
              f"{estimate.units} drawn units.",
              f"- A timed slice ran {estimate.steps} steps at {estimate.ms_per_step:.3f} ms a step on one thread, so "
              f"a start-up run of {cost.RUN_NS:g} ns at {cost.POINTS_PER_PERIOD} points a period ({estimate.run_steps} "
              f"steps) takes about {estimate.core_seconds:.0f} core-seconds against the plan's "
              f"{cost.BUDGET_CORE_S:g}. The bias, op-amp and buffer are not in the slice yet.", ""]
    check, loop, cells = found["check"], found["loop"], found["cells"]
    errors = check.errors
    lines += ["## Second simulations", "",
              f"- Tank at ss and 2400 MHz against an AC run of the reduced extracted primitives: resonance "
              f"{100 * errors['resonance']:+.2f} %, parallel resistance {100 * errors['resistance']:+.2f} %, "
              f"capacitance {100 * errors['capacitance']:+.2f} %.",
              f"- Current: a transient of an idealised core (a current-limited negative conductance on the ss "
              f"tank at 2400 MHz) swings {found['ideal_vpp']:.3f} Vpp at the current the ledger gives for "
              f"{found['target']:.3f} Vpp.",
              f"- VBE/R at tt: {loop.ngspice_a * 1e3:.4f} mA in the analysis loop against {cells * 1e3:.4f} mA on the "
              "pnp_u1 and res_xhigh_u2 netlists.", ""]
    lines += ["## Rows with less than 10 % margin", ""]
    lines += notes or ["- None."]
    lines.append("")
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemo_tiles.analysis.report", description=__doc__)
    parser.add_argument("--out", default="build/analysis")
    parser.add_argument("--report", default="doc/analysis.md")
    args = parser.parse_args(argv)
    try:
        found = analyse(args.out)
        write(found, args.report)
    except (AnalysisError, tank.TankError, core.CoreError, bias.BiasError, noise.NoiseError, cost.CostError,
            ac.SimulationError) as error:
        print(f"nemo_tiles: {error}", file=sys.stderr)
        return 1
    print(args.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
