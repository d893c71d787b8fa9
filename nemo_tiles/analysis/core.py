import math
import re
from dataclasses import dataclass

from .. import kit
from ..ac import SimulationError, library, run_ngspice

FREQUENCY = 2.44e9          # Hz, where every admittance is taken
FINGER_WIDTH = 2.0          # um, the drawn finger of the pair and mirror primitives
UNIT_FINGER_WIDTH = 4.0     # um of W a unit finger of the pair primitives
DIODE = "gate"              # vds that ties the drain to the gate, the DC state of a cross-coupled pair
MARGIN = 2.5
GROWTH_BUDGET = 30e-9       # s, seed to 90 % amplitude in the start-up budget
GROWTH_FRACTION = 0.9

# The inductors are open and the capacitors short at 2.44 GHz, and the other way round at DC, so
# one bench holds a device at its bias and drives one terminal at a time.
CHOKE = 1e6                 # H
BLOCK = 1.0                 # F
LOOP_RESISTANCE = 1e12      # ohm, leaves under 1 nA of bias error at the gate

# The bias search ends within 0.1 % of the asked current, and an answer further off means that the
# operating point did not converge on the loop.
CURRENT_TOLERANCE = 1e-3

_FIELD = re.compile(r"(\w+) = (\S+)")


class CoreError(ValueError):
    pass


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str        # kit corner of the MOSFET models
    vdd: float          # V
    temp: float         # C


CORNERS = {
    "tt_27C_1v80": Corner("tt_27C_1v80", "tt", 1.80, 27.0),
    "ss_125C_1v62": Corner("ss_125C_1v62", "ss", 1.62, 125.0),
    "ff_n40C_1v98": Corner("ff_n40C_1v98", "ff", 1.98, -40.0),
    "ss_n40C_1v62": Corner("ss_n40C_1v62", "ss", 1.62, -40.0),     # the crossing of the headroom rule
}


def corner(name):
    if isinstance(name, Corner):
        return name
    if name not in CORNERS:
        raise CoreError(f"corner '{name}' is none of the locked corners or the crossing "
                        f"({', '.join(CORNERS)})")
    return CORNERS[name]


# RESULTS
@dataclass(frozen=True)
class PairPoint:
    gm: float               # S, real part of drain current over gate voltage
    gds: float              # S, real part of drain current over drain voltage
    cgg: float              # F, gate to AC ground with the drain held
    cdd: float              # F, drain to AC ground with the gate held
    vgs: float              # V, VGS or VSG at the terminals
    vdsat: float            # V, the model's saturation voltage
    vds: float              # V, VDS or VSD at the terminals
    cgd: float              # F, minus the imaginary part of gate current over drain voltage, over omega
    cdg: float              # F, minus the imaginary part of drain current over gate voltage, over omega
    ggg: float              # S, real part of gate current over gate voltage
    ggd: float              # S, minus the real part of gate current over drain voltage
    drain_current: float    # A
    fingers: int

    @property
    def pair_conductance(self):
        """Differential output conductance of two such devices cross-coupled, the transconductance aside."""
        return (self.gds + self.ggg + self.ggd) / 2

    @property
    def pair_capacitance(self):
        """Differential capacitance of two such devices cross-coupled."""
        return (self.cgg + self.cdd + self.cgd + self.cdg) / 2


@dataclass(frozen=True)
class Headroom:
    vgs_n: float            # V
    vsg_p: float            # V
    vdsat_tail: float       # V
    total: float            # V
    vdd: float              # V
    margin: float           # V, vdd - total
    corner: str = ""


@dataclass(frozen=True)
class Pairs:
    gm_n: float                     # S, one device of the nMOS pair
    gm_p: float                     # S, one device of the pMOS pair
    negative_conductance_s: float   # S, differential, (gm_n + gm_p) / 2
    output_conductance_s: float     # S, differential, both pairs
    capacitance_f: float            # F, differential, both pairs
    current_a: float                # A, tail current
    n: PairPoint = None
    p: PairPoint = None
    corner: str = ""

    @property
    def net_conductance_s(self):
        """What an AC run of both pairs shows across the tank, negative for a pair that can oscillate."""
        return self.output_conductance_s - self.negative_conductance_s


@dataclass(frozen=True)
class Sizing:
    corner: str
    fingers_n: int          # unit fingers a side
    fingers_p: int
    width_n_um: float       # W a side
    width_p_um: float
    pairs: Pairs
    margin: float           # negative conductance over tank and output conductance
    tank_conductance_s: float   # S
    table: tuple = ()       # (fingers_n, margin) of every size run


# BENCH
@dataclass(frozen=True)
class _Request:
    device: kit.Mosfet
    finger_width: float     # um
    length: float           # um
    fingers: int
    current: float          # A a finger
    vds: object             # V, or DIODE


def _request(flavour, width_um, length_um, drain_current_a, vds, finger_width=FINGER_WIDTH):
    try:
        device = kit.mosfet(flavour)
    except kit.KitError as error:
        raise CoreError(str(error)) from None
    if not (width_um > 0 and math.isfinite(width_um)):
        raise CoreError(f"{flavour}: width = {width_um} um is no width")
    fingers = max(1, round(width_um / finger_width))
    if width_um / fingers < device.w_min:
        raise CoreError(f"{flavour}: width = {width_um} um; the kit has no model under w = {device.w_min} um "
                        f"({device.w_rule})")
    if length_um < device.l_min:
        raise CoreError(f"{flavour}: length = {length_um} um; the kit models this flavour from "
                        f"l = {device.l_min} um ({device.l_rule})")
    if not (drain_current_a > 0 and math.isfinite(drain_current_a)):
        raise CoreError(f"{flavour}: drain current {drain_current_a} A; the bias needs a positive current")
    if vds is not None and vds != DIODE and not (0 < vds < 5):
        raise CoreError(f"{flavour}: vds = {vds} V; give a magnitude in volts, None for half the supply "
                        f"or '{DIODE}'")
    return _Request(device, width_um / fingers, length_um, fingers, drain_current_a / fingers, vds)


def _bench(index, request, supply):
    """Lines of one device's bench. Copy g drives the gate and copy d the drain; both share one bias,
    so the bias carries twice the current of a finger."""
    n = request.device.polarity == "n"
    source = "0" if n else "sup"
    loop = f"loop{index}"
    twice = 2 * request.current
    inject = f"I{index} 0 {loop} dc {twice:.9g}" if n else f"I{index} {loop} 0 dc {twice:.9g}"
    lines = [f"* {index}: {request.device.name} w={request.finger_width:.6g} l={request.length:.6g}", inject]
    if request.vds == DIODE:
        drain = loop
    else:
        volts = supply / 2 if request.vds is None else request.vds
        level = volts if n else supply - volts
        drain = f"ddc{index}"
        # The model's current falls again at gate drives far beyond the supply, so the operating
        # point is started near the threshold to keep it off that second solution.
        start = 0.6 if n else supply - 0.6
        lines += [f".nodeset v({loop})={start:.6g}",
                  f"Vdrain{index} {drain} 0 dc {level:.9g}",
                  f"F{index} {loop} 0 Vdrain{index} -1",
                  f"R{index} {loop} {source} {LOOP_RESISTANCE:g}"]
    for copy in ("g", "d"):
        tag = f"{copy}{index}"
        lines += [f"L{tag}g {loop} g{tag} {CHOKE:g}",
                  f"L{tag}d {drain} d{tag} {CHOKE:g}",
                  f"C{tag}g g{tag} ag{tag} {BLOCK:g}",
                  f"C{tag}d d{tag} ad{tag} {BLOCK:g}",
                  f"V{tag}ag ag{tag} 0 dc 0 ac {1 if copy == 'g' else 0}",
                  f"V{tag}ad ad{tag} 0 dc 0 ac {1 if copy == 'd' else 0}",
                  f"V{tag}sg g{tag} gp{tag} 0",
                  f"V{tag}sd d{tag} dp{tag} 0",
                  f"X{tag} dp{tag} gp{tag} {source} {source} {request.device.name} "
                  f"w={request.finger_width:.6g} l={request.length:.6g}"]
    return lines


def _control(index, request):
    model = f"@m.xg{index}.m{request.device.name}"
    return [f"let vg{index} = v(gpg{index})",
            f"let vd{index} = v(dpg{index})",
            f"let id{index} = i(vg{index}sd)",
            f"let vdsat{index} = {model}[vdsat]",
            f"echo \"op {index} vg = $&vg{index} vd = $&vd{index} id = $&id{index} vdsat = $&vdsat{index}\""]


def _admittances(index):
    lines = []
    for name, source in (("ygg", f"vg{index}sg"), ("ydg", f"vg{index}sd"),
                         ("ygd", f"vd{index}sg"), ("ydd", f"vd{index}sd")):
        lines += [f"let {name}r{index} = real(i({source}))", f"let {name}i{index} = imag(i({source}))"]
    fields = " ".join(f"{name}r = $&{name}r{index} {name}i = $&{name}i{index}"
                      for name in ("ygg", "ydg", "ygd", "ydd"))
    return lines + [f"echo \"ac {index} {fields}\""]


def deck(requests, where, title):
    lines = [f"{title}: operating points and admittances at {FREQUENCY:.6g} Hz, {where.name}",
             f".lib \"{library(where.process)}\" {where.process}",
             f".temp {where.temp:g}",
             f"Vsup sup 0 dc {where.vdd:.6g}"]
    for index, request in enumerate(requests):
        lines += _bench(index, request, where.vdd)
    lines += [".control", "op"]
    for index, request in enumerate(requests):
        lines += _control(index, request)
    lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for index in range(len(requests)):
        lines += _admittances(index)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_output(text, count):
    """Operating point and admittances of each of count benches, from lines "op I name = value ..." and
    "ac I name = value ..."; anything missing, repeated or not a finite number is an error."""
    found = {"op": {}, "ac": {}}
    wanted = {"op": ("vg", "vd", "id", "vdsat"),
              "ac": tuple(f"{name}{part}" for name in ("ygg", "ydg", "ygd", "ydd") for part in "ri")}
    for line in text.splitlines():
        words = line.split(maxsplit=2)
        if len(words) < 2 or words[0] not in found or not words[1].isdigit():
            continue
        kind, index = words[0], int(words[1])
        if index >= count:
            raise CoreError(f"ngspice printed {kind} for bench {index} of {count}: {line.strip()}")
        if index in found[kind]:
            raise CoreError(f"ngspice printed {kind} of bench {index} twice")
        fields = dict(_FIELD.findall(words[2] if len(words) > 2 else ""))
        values = {}
        for name in wanted[kind]:
            if name not in fields:
                raise CoreError(f"ngspice printed no {name} in: {line.strip()}")
            try:
                values[name] = float(fields[name])
            except ValueError:
                raise CoreError(f"ngspice printed {name} = {fields[name]}, not a number") from None
            if not math.isfinite(values[name]):
                raise CoreError(f"ngspice printed {name} = {fields[name]}, not a finite number")
        found[kind][index] = values
    for kind in found:
        missing = [str(index) for index in range(count) if index not in found[kind]]
        if missing:
            raise CoreError(f"ngspice printed no {kind} result for bench {', '.join(missing)}")
    return [{**found["op"][index], **found["ac"][index]} for index in range(count)]


def _point(request, values, supply):
    n = request.device.polarity == "n"
    drain_current = values["id"] if n else -values["id"]
    if abs(drain_current / request.current - 1) > CURRENT_TOLERANCE:
        raise CoreError(f"{request.device.name}: the bias reached {drain_current:.6g} A a finger against "
                        f"{request.current:.6g} A")
    omega = 2 * math.pi * FREQUENCY
    fingers = request.fingers
    return PairPoint(gm=fingers * values["ydgr"], gds=fingers * values["yddr"],
                     cgg=fingers * values["yggi"] / omega, cdd=fingers * values["yddi"] / omega,
                     vgs=values["vg"] if n else supply - values["vg"], vdsat=abs(values["vdsat"]),
                     vds=values["vd"] if n else supply - values["vd"],
                     cgd=-fingers * values["ygdi"] / omega, cdg=-fingers * values["ydgi"] / omega,
                     ggg=fingers * values["yggr"], ggd=-fingers * values["ygdr"],
                     drain_current=fingers * drain_current, fingers=fingers)


def _points(requests, where, folder, name):
    code, output = run_ngspice(folder, name, deck(requests, where, name))
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*Error", line, re.I)]
    if errors:
        raise SimulationError(f"ngspice: {errors[0]} in {folder}; see {name}.log")
    if code != 0:
        raise SimulationError(f"ngspice: exit {code} in {folder}; see {name}.log")
    try:
        values = read_output(output, len(requests))
    except CoreError as error:
        raise CoreError(f"{error} in {folder}; see {name}.log") from None
    return [_point(request, value, where.vdd) for request, value in zip(requests, values)]


# DEVICES
def pair_point(flavour, width_um, length_um, drain_current_a, corner, folder, vds=None):
    """One device of a pair at drain_current_a, with its gate found by a feedback loop in the bench and its
    drain held at half the supply, at vds, or on its gate (DIODE). W is split into fingers of
    FINGER_WIDTH, as drawn; one finger is run at its share of the current and its figures multiplied."""
    where = _corner_of(corner)
    request = _request(flavour, width_um, length_um, drain_current_a, vds)
    return _points([request], where, folder, "pair_point")[0]


def tail_vdsat(flavour, width_um, length_um, current_a, corner, folder):
    """The model's saturation voltage of the tail at current_a with its drain at half the supply."""
    if _request(flavour, width_um, length_um, current_a, None).device.polarity != "p":
        raise CoreError(f"tail: flavour = {flavour}; the tail is a p-channel mirror unit")
    return pair_point(flavour, width_um, length_um, current_a, corner, folder).vdsat


def headroom(flavour_n, flavour_p, width_n_um, width_p_um, length_n, length_p, tail_current_a, tail_vdsat_v,
             corner, folder):
    """nMOS VGS, pMOS VSG and the tail's saturation voltage against VDD. Each pair device carries half
    the tail current with its drain on its gate, as in the core at rest."""
    where = _corner_of(corner)
    side = tail_current_a / 2
    n, p = _points([_request(flavour_n, width_n_um, length_n, side, DIODE),
                    _request(flavour_p, width_p_um, length_p, side, DIODE)], where, folder, "headroom")
    total = n.vgs + p.vgs + tail_vdsat_v
    return Headroom(n.vgs, p.vgs, tail_vdsat_v, total, where.vdd, where.vdd - total, where.name)


def combine(n, p, tail_current_a, name=""):
    """Differential figures of the nMOS and pMOS pairs together across the tank."""
    return Pairs(gm_n=n.gm, gm_p=p.gm, negative_conductance_s=(n.gm + p.gm) / 2,
                 output_conductance_s=n.pair_conductance + p.pair_conductance,
                 capacitance_f=n.pair_capacitance + p.pair_capacitance, current_a=tail_current_a, n=n, p=p,
                 corner=name)


def cross_coupled(flavour_n, flavour_p, width_n_um, width_p_um, length_n, length_p, tail_current_a, corner,
                  folder):
    """Both pairs at half the tail current a side, each device with its drain on its gate."""
    where = _corner_of(corner)
    side = tail_current_a / 2
    n, p = _points([_request(flavour_n, width_n_um, length_n, side, DIODE),
                    _request(flavour_p, width_p_um, length_p, side, DIODE)], where, folder, "cross_coupled")
    return combine(n, p, tail_current_a, where.name)


# SIZING
def margin_of(pairs, tank_conductance_s):
    return pairs.negative_conductance_s / (tank_conductance_s + pairs.output_conductance_s)


def least_size(candidates, tank_conductance_s, margin=MARGIN, name=""):
    """The candidate (fingers_n, Pairs) of fewest fingers whose margin exceeds margin, with that margin."""
    if not candidates:
        raise CoreError(f"{name}: no pair size to choose from")
    ranked = sorted(candidates, key=lambda candidate: candidate[0])
    for fingers, pairs in ranked:
        reached = margin_of(pairs, tank_conductance_s)
        if reached > margin:
            return fingers, pairs, reached
    best_fingers, best = max(ranked, key=lambda candidate: margin_of(candidate[1], tank_conductance_s))
    raise CoreError(f"{name}: no pair size from {ranked[0][0]} to {ranked[-1][0]} unit fingers meets a margin "
                    f"of {margin} against {tank_conductance_s * 1e3:.4g} mS of tank; the best is "
                    f"{margin_of(best, tank_conductance_s):.3f} at {best_fingers} unit fingers")


def size_pairs(tank_conductance_s, tail_current_a, corner, folder, margin=MARGIN, flavour_n="nfet_01v8_lvt",
               flavour_p="pfet_01v8_lvt", length_n=0.15, length_p=0.35, ratio=2, fingers=range(2, 81, 2)):
    """The least nMOS unit fingers a side (even, as the pair primitive needs) with ratio times as many
    in the pMOS pair, whose negative conductance exceeds margin times the tank's and the pairs' own
    output conductance. Every size is run in one ngspice deck."""
    where = _corner_of(corner)
    if not (tank_conductance_s > 0 and math.isfinite(tank_conductance_s)):
        raise CoreError(f"{where.name}: tank conductance {tank_conductance_s} S is no loss")
    counts = sorted(set(fingers))
    if not counts or counts[0] < 1:
        raise CoreError(f"{where.name}: fingers {list(fingers)}; a side needs at least one unit finger")
    candidates = pair_sweep(tail_current_a, where, folder, counts, flavour_n, flavour_p, length_n, length_p, ratio)
    chosen, pairs, reached = least_size(candidates, tank_conductance_s, margin, where.name)
    table = tuple((count, margin_of(pairs, tank_conductance_s)) for count, pairs in candidates)
    return Sizing(where.name, chosen, ratio * chosen, chosen * UNIT_FINGER_WIDTH,
                  ratio * chosen * UNIT_FINGER_WIDTH, pairs, reached, tank_conductance_s, table)


def pair_sweep(tail_current_a, corner, folder, counts, flavour_n="nfet_01v8_lvt", flavour_p="pfet_01v8_lvt",
               length_n=0.15, length_p=0.35, ratio=2):
    """(nMOS unit fingers a side, Pairs) for every count, all run in one ngspice deck."""
    where = _corner_of(corner)
    side = tail_current_a / 2
    requests = []
    for count in counts:
        requests += [_request(flavour_n, count * UNIT_FINGER_WIDTH, length_n, side, DIODE),
                     _request(flavour_p, ratio * count * UNIT_FINGER_WIDTH, length_p, side, DIODE)]
    points = _points(requests, where, folder, "size_pairs")
    return [(count, combine(points[2 * index], points[2 * index + 1], tail_current_a, where.name))
            for index, count in enumerate(counts)]


def largest_size(sizings):
    """The sizing that sets the pairs over several corners: the most fingers, and of equal sizes the
    least margin."""
    if not sizings:
        raise CoreError("no sizing to choose from")
    return min(sizings, key=lambda sizing: (-sizing.fingers_n, sizing.margin))


def least_margin(results):
    """The result (Headroom or Sizing) of least margin."""
    if not results:
        raise CoreError("no result to choose from")
    return min(results, key=lambda result: result.margin)


# LIMITS
def check_headroom(result):
    line = (f"{result.corner}: VGS {result.vgs_n:.3f} V + VSG {result.vsg_p:.3f} V + tail "
            f"{result.vdsat_tail:.3f} V = {result.total:.3f} V against VDD {result.vdd:.2f} V")
    if not result.total < result.vdd:
        raise CoreError(f"headroom fails: {line}")
    return line


# START-UP
def growth_time(negative_conductance_s, loss_conductance_s, capacitance_f, seed_current_a, final_vpp,
                tank_resistance_ohm):
    """Seconds for the differential envelope to grow from the seed's swing, seed_current_a times
    tank_resistance_ohm, to 90 % of final_vpp / 2. The seed lasts, so the envelope follows
    2 C dA/dt = (g_neg - g_loss) A + I_seed, whose rate is (g_neg - g_loss) / (2 C)."""
    net = negative_conductance_s - loss_conductance_s
    if not net > 0:
        raise CoreError(f"net conductance {-net * 1e3:.4g} mS is not negative: the loss "
                        f"{loss_conductance_s * 1e3:.4g} mS is at least the negative "
                        f"{negative_conductance_s * 1e3:.4g} mS, so the oscillation cannot grow")
    for label, value in (("capacitance", capacitance_f), ("seed current", seed_current_a),
                         ("final swing", final_vpp), ("tank resistance", tank_resistance_ohm)):
        if not (value > 0 and math.isfinite(value)):
            raise CoreError(f"growth: {label} = {value} must be positive")
    rate = net / (2 * capacitance_f)
    seed = seed_current_a * tank_resistance_ohm
    target = GROWTH_FRACTION * final_vpp / 2
    if seed >= target:
        raise CoreError(f"growth: the seed's swing {seed:.4g} V is already at 90 % of {final_vpp} Vpp")
    offset = seed_current_a / net
    return math.log((target + offset) / (seed + offset)) / rate


def check_growth(seconds, budget=GROWTH_BUDGET):
    line = f"growth to 90 % in {seconds * 1e9:.2f} ns against {budget * 1e9:.0f} ns"
    if not seconds < budget:
        raise CoreError(f"growth too slow: {line}")
    return line


def _corner_of(where):
    return corner(where)     # the functions' own argument hides the module's corner()
