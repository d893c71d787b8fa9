import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from ..ac import SimulationError, run_ngspice
from .corners import Corner
from .tank import PLAN_INDUCTOR, Ledger, Line, TankError, header

ROOT = Path(__file__).resolve().parents[2]
CORE_NETLIST = ROOT / "build" / "xschem" / "vco_core.spice"
VARACTOR_NETLIST = ROOT / "build" / "reduced" / "varactor_w2_u1536.spice"
CORE_PORTS = ("VDD", "VSS", "EN", "B0", "B1", "VTUNE", "TANKP", "TANKN", "OUTP", "OUTN", "IREF")
OUTPUT_LOAD_F = 100e-15         # each output to VSS, as the benches load it

# PARTS OF THE DRAWN CORE
PARTS = {
    "pair": ("XMN1", "XMN2", "XMP1", "XMP2", "XMTAIL"),
    "varactor": ("XCCP", "XCCN", "XVAR", "XRBP", "XRBN", "XSVP", "XSVN"),
    "bank": ("XC0P", "XC0N", "XC1P", "XC1N", "XS0P", "XS0N", "XS1P", "XS1N", "XRP0P", "XRP0N", "XRP1P",
             "XRP1N", "XFP0P", "XFP0N", "XFP1P", "XFP1N"),
    "buffer": ("XCBP", "XCBN", "XRGP", "XRGN", "XMFP", "XMFN", "XMBUFP", "XMBUFN"),
}
# The reference leg and the one-shot are in every part's deck, because they set the mirror gate and the
# hold switches, and none of them touches the tank.
SHARED = ("XMREF", "XMOFF", "XI1N", "XI1P", "XRD", "XCD", "XI2N", "XI2P", "XI3N", "XI3P", "XO1N", "XO2N",
          "XO1P", "XO2P", "XI4N", "XI4P")
TAIL = "XMTAIL"
COUPLING = ("XCCP", "XCCN")
PLATED = "varactor_plated"      # the varactor part with its coupling capacitors' bottom plates
PAIR_LINE = "pair beyond a switch"
WHOLE = "whole"                 # every instance of the core, for the second figure
MIM = "sky130_fd_pr__cap_mim_m3_1"

# DRIVE
POINTS_PER_PERIOD = 80
WINDOW_S = 10e-9                # analysed at the end of the run, whole periods
SETTLE_S = 15e-9                # before the window
SAMPLES_PER_PERIOD = 200
SETTLED_SHARE = 0.01            # a part's move between the window's halves, of every part's conductance
COMMON_MODE_F = 10e-12
TIMEOUT_S = 600

# SOLVER
MAX_RUNS = 14
FREQUENCY_TOLERANCE = 2e-4
BALANCE_TOLERANCE = 3e-3        # net conductance over the tank's
STEP_FACTOR = 1.4
START_REFERENCE_A = 0.6e-3
TUNING_GAIN_GUESS = 400e6       # Hz/V, the first VTUNE step only
VTUNE_STEP_LIMIT = 0.3          # V a run


class DrawnError(TankError):
    pass


# CORE NETLIST
@dataclass(frozen=True)
class Core:
    ports: tuple
    instances: dict             # name -> element line, continuations joined
    path: Path


def read_core(path=CORE_NETLIST):
    """The core's .subckt as xschem writes it. Every instance must belong to a part or be shared."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DrawnError(f"cannot read the core netlist {path} ({error.strerror}); run make netlist") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    ports, instances, inside = None, {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head.startswith("*"):
            continue
        if head == ".subckt":
            if ports is not None:
                raise DrawnError(f"{path}: more than one .subckt")
            ports, inside = tuple(word.upper() for word in words[2:]), True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            if words[0].upper() in instances:
                raise DrawnError(f"{path}: instance {words[0]} twice")
            instances[words[0].upper()] = line
        elif inside:
            raise DrawnError(f"{path}: unparsed line {line!r}")
    if ports is None:
        raise DrawnError(f"{path}: no .subckt")
    if set(CORE_PORTS) - set(ports):
        raise DrawnError(f"{path}: the core lacks ports {', '.join(sorted(set(CORE_PORTS) - set(ports)))}")
    known = set(SHARED).union(*PARTS.values())
    stray = sorted(set(instances) - known)
    if stray:
        raise DrawnError(f"{path}: instances {', '.join(stray)} belong to no part of the ledger")
    missing = sorted(known - set(instances))
    if missing:
        raise DrawnError(f"{path}: the ledger's instances {', '.join(missing)} are not in the core")
    return Core(ports, instances, path)


def parameter(line, name):
    """A numeric name=value of an element line, or None."""
    match = re.search(rf"\b{name}\s*=\s*'?([-+0-9.eE]+)'?(?:\s|$)", line, re.I)
    return float(match.group(1)) if match else None


def terminals(line, count):
    words = line.split()
    if len(words) < count + 2:
        raise DrawnError(f"element {words[0]} has fewer than {count} terminals: {line!r}")
    return [word.upper() for word in words[1:count + 1]]


# BOTTOM PLATES
@dataclass(frozen=True)
class PlateRules:
    area_af_um2: float          # met3 to substrate
    perimeter_af_um: float
    enclosure_um: float         # met3 around capm


def tech_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrawnError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


PLATE_VARIANTS = {"typical": "()", "high": "(hrhc)", "low": "(hrlc)"}    # of the extract style


def plate_rules(cap="typical", path=None):
    """met3's area and perimeter capacitance to substrate at a capacitor corner, and its enclosure of capm,
    from Magic's technology file (aF/um2 and aF/um in the extract style, nm in the drc section)."""
    path = Path(path or tech_file())
    if cap not in PLATE_VARIANTS:
        raise DrawnError(f"capacitor corner '{cap}'; give typical, high or low")
    try:
        text = path.read_text()
    except OSError as error:
        raise DrawnError(f"cannot read Magic's technology file {path} ({error.strerror})") from None
    # Each variants line opens a block that holds for the variants it lists.
    blocks, current = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            current = ("".join(words[1:]).split(","), [])
            blocks.append(current)
        elif current is not None:
            current[1].append(line)
    wanted = PLATE_VARIANTS[cap]
    found = {}
    for key, pattern in (("area", r"^\s*defaultareacap\s+allm3\s+metal3\s+(\S+)\s*$"),
                         ("perimeter", r"^\s*defaultperimeter\s+allm3\s+metal3\s+(\S+)\s*$")):
        matches = [match for names, lines in blocks if wanted in names
                   for match in re.findall(pattern, "\n".join(lines), re.M)]
        found[key] = _one_number(matches, f"met3's {key} capacitance in variant {wanted}", path)
    found["enclosure"] = _one_number(re.findall(r"^\s*surround\s+\*mimcap\s+\*metal3/m3\s+(\S+)\s", text, re.M),
                                     "met3's enclosure of capm", path)
    return PlateRules(found["area"], found["perimeter"], found["enclosure"] / 1000)


def _one_number(matches, what, path):
    if len(matches) != 1:
        raise DrawnError(f"{path}: {len(matches)} lines for {what}, not one")
    try:
        value = float(matches[0])
    except ValueError:
        raise DrawnError(f"{path}: {what} {matches[0]!r} is not a number") from None
    if not value > 0:
        raise DrawnError(f"{path}: {what} is {value}")
    return value


def bottom_plate_f(width_um, length_um, rules):
    """Capacitance to substrate of the met3 bottom plate under one cap_mim_m3_1 of width by length."""
    if not (width_um > 0 and length_um > 0):
        raise DrawnError(f"a MIM of {width_um} by {length_um} um")
    width, length = width_um + 2 * rules.enclosure_um, length_um + 2 * rules.enclosure_um
    return (rules.area_af_um2 * width * length + rules.perimeter_af_um * 2 * (width + length)) * 1e-18


@dataclass(frozen=True)
class Plate:
    instance: str
    node: str                   # the bottom plate's net (c1 of the kit device)
    units: int
    capacitance: float          # F, every unit together


def coupling_plates(core, rules):
    """The bottom plate of each coupling capacitor. The kit device's c1 is its met3 plate, so the plate
    sits on the varactor's gate."""
    plates = []
    for name in COUPLING:
        line = core.instances[name]
        if MIM not in line:
            raise DrawnError(f"{name} is not a {MIM}: {line!r}")
        _, bottom = terminals(line, 2)
        width, length = parameter(line, "w"), parameter(line, "l")
        units = parameter(line, "m") or parameter(line, "mf") or 1
        if width is None or length is None:
            raise DrawnError(f"{name} gives no w and l: {line!r}")
        plates.append(Plate(name, bottom, int(units), int(units) * bottom_plate_f(width, length, rules)))
    return tuple(plates)


# PART DECKS
def part_subckt(core, part, plates=()):
    """A .subckt of the core's ports and VDDC holding one part with the shared instances. The tail's
    source moves to VDDC, so the deck reads the tail current from its own supply."""
    if part == WHOLE:
        names = list(core.instances)
    else:
        names = list(SHARED) + list(PARTS["varactor" if part == PLATED else part])
    lines = [f".subckt vco_part_{part} {' '.join(core.ports)}{'' if 'VDDC' in core.ports else ' VDDC'}"]
    for name in names:
        line = core.instances[name]
        if name == TAIL and "VDDC" not in core.ports:
            words = line.split()
            if len(words) < 5 or words[3].upper() != "VDD":
                raise DrawnError(f"the tail {TAIL} has no source on VDD: {line!r}")
            words[3] = "VDDC"
            line = " ".join(words)
        lines.append(line)
    if part == PLATED:
        for plate in plates:
            lines.append(f"CBOTTOM{plate.instance} {plate.node} VSS {plate.capacitance:.6g}")
    lines.append(f".ends vco_part_{part}")
    return "\n".join(lines)


@dataclass(frozen=True)
class Point:
    corner: Corner
    code: int                   # B1 B0 as a number
    v_tune: float               # V
    i_ref: float                # A into IREF
    amplitude: float            # V, differential peak of TANKP minus TANKN
    frequency: float            # Hz

    def check(self):
        if self.code not in (0, 1, 2, 3):
            raise DrawnError(f"code {self.code}; the bank has codes 0 to 3")
        if not 0 <= self.v_tune <= self.corner.vdd + 1e-9:
            raise DrawnError(f"VTUNE {self.v_tune:.4f} V lies outside 0 V to {self.corner.vdd} V")
        if not (self.i_ref > 0 and self.amplitude > 0 and self.frequency > 0):
            raise DrawnError(f"IREF {self.i_ref}, amplitude {self.amplitude} and frequency {self.frequency} "
                             "must be positive")


def drive_deck(core, point, plates, varactor_netlist=VARACTOR_NETLIST, parts=None):
    parts = list(parts or list(PARTS) + [PLATED])
    corner = point.corner
    step = 1 / (POINTS_PER_PERIOD * point.frequency)
    periods = math.floor(WINDOW_S * point.frequency)
    stop = SETTLE_S + periods / point.frequency
    lines = [f"drawn core driven at {point.amplitude:.4f} V and {point.frequency / 1e6:.2f} MHz, {corner.name}",
             header(corner),
             f".include \"{Path(varactor_netlist).resolve()}\""]
    lines += [part_subckt(core, part, plates) for part in parts]
    lines += [f"Vdd vdd 0 {corner.vdd:g}",
              f"Vddc vddc 0 {corner.vdd:g}",
              f"Ven en 0 {corner.vdd:g}",
              f"Vb0 b0 0 {(point.code & 1) * corner.vdd:g}",
              f"Vb1 b1 0 {(point.code >> 1) * corner.vdd:g}",
              f"Vtune vtune 0 {point.v_tune:.6g}",
              f"Vdrive drive 0 sin(0 {point.amplitude:.6g} {point.frequency:.9g} 0 0 0)"]
    for part in parts:
        nodes = {"VDD": "vdd", "VSS": "0", "EN": "en", "B0": "b0", "B1": "b1", "VTUNE": "vtune",
                 "TANKP": f"tp_{part}", "TANKN": f"tn_{part}", "OUTP": f"op_{part}", "OUTN": f"on_{part}",
                 "IREF": f"iref_{part}", "VDDC": "vddc" if part in ("pair", WHOLE) else "vdd"}
        lines += [f"Iref_{part} iref_{part} 0 {point.i_ref:.6g}",
                  f"Ep_{part} tp_{part} cm_{part} drive 0 0.5",
                  f"En_{part} tn_{part} cm_{part} drive 0 -0.5",
                  f"Ccm_{part} cm_{part} 0 {COMMON_MODE_F:g}",
                  f"Rcm_{part} cm_{part} 0 1g",
                  f"Cop_{part} op_{part} 0 {OUTPUT_LOAD_F:g}",
                  f"Con_{part} on_{part} 0 {OUTPUT_LOAD_F:g}",
                  f"Rop_{part} op_{part} 0 1g",
                  f"Ron_{part} on_{part} 0 1g",
                  f"X{part} {' '.join(nodes[port] for port in core.ports)}"
                  f"{'' if 'VDDC' in core.ports else ' ' + nodes['VDDC']} vco_part_{part}"]
    # The varactor model's cosh overflows at a first Newton step far from the gates' bias.
    gates = terminals(core.instances["XVAR"], 2)
    lines += [f".nodeset v(x{part}.{gate.lower()})={corner.vdd:g}" for part in ("varactor", PLATED, WHOLE)
              if part in parts for gate in gates]
    vectors = " ".join(f"i(ep_{part}) i(en_{part})" for part in parts)
    lines += [f".tran {step:.9g} {stop:.9g} 0 {step:.9g}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata drive.txt v(drive) {vectors} i(vddc)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", parts, stop


@dataclass(frozen=True)
class Admittance:
    conductance: float          # S, differential, in phase with the drive's fundamental
    capacitance: float          # F, differential


@dataclass(frozen=True)
class Drive:
    point: Point
    parts: dict                 # part -> Admittance
    tail_a: float               # mean current of VDDC


def fundamental(time, current, frequency, amplitude, start, periods, samples=SAMPLES_PER_PERIOD):
    """The admittance of current's fundamental against amplitude sin(omega t), over whole periods from
    start. The waveform is resampled on a uniform grid of exactly those periods, because a window cut at
    the run's own time points lets the large capacitive current leak into the conductance."""
    if periods < 1 or start < time[0] - 1e-15 or start + periods / frequency > time[-1] * (1 + 1e-9):
        raise DrawnError(f"{periods} periods from {start * 1e9:.3f} ns do not lie inside the waveform")
    grid = start + numpy.arange(periods * samples) / (samples * frequency)
    values = numpy.interp(grid, time, current)
    phase = 2 * math.pi * frequency * grid
    conductance = 2 * numpy.mean(values * numpy.sin(phase)) / amplitude
    susceptance = 2 * numpy.mean(values * numpy.cos(phase)) / amplitude
    return Admittance(conductance, susceptance / (2 * math.pi * frequency))


def read_drive(path, point, parts, stop):
    """Each part's fundamental admittance over the window's whole periods, checked for a settled drive."""
    try:
        data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise DrawnError(f"{path}: unreadable drive waveform ({error})") from None
    if data.shape[1] != 3 + 2 * len(parts) or len(data) < 100 or not numpy.all(numpy.isfinite(data)):
        raise DrawnError(f"{path}: {data.shape[1]} columns and {len(data)} rows, or a number that is not finite")
    time = data[:, 0]
    if time[-1] < stop - 0.5 / (POINTS_PER_PERIOD * point.frequency):
        raise DrawnError(f"{path}: the run ends at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    period = 1 / point.frequency
    periods = math.floor(WINDOW_S * point.frequency)
    start = time[-1] - periods * period
    half = periods // 2
    found, moves = {}, {}
    for index, part in enumerate(parts):
        # current into TANKP less current into TANKN, over two
        current = (-data[:, 2 + 2 * index] + data[:, 3 + 2 * index]) / 2
        first = fundamental(time, current, point.frequency, point.amplitude, start, half)
        second = fundamental(time, current, point.frequency, point.amplitude, start + half * period, half)
        found[part] = fundamental(time, current, point.frequency, point.amplitude, start, 2 * half)
        moves[part] = (first.conductance, second.conductance)

    # A part counts as settled when it moves by little against all the conductance that the drive sees.
    scale = sum(abs(admittance.conductance) for admittance in found.values())
    for part, (first, second) in moves.items():
        if abs(first - second) > SETTLED_SHARE * scale:
            raise DrawnError(f"{path}: {part} moves from {first * 1e3:.4f} to {second * 1e3:.4f} mS across the "
                             f"window, more than {100 * SETTLED_SHARE:g} % of the {scale * 1e3:.4f} mS driven")
    grid = start + numpy.arange(2 * half * SAMPLES_PER_PERIOD) / (SAMPLES_PER_PERIOD * point.frequency)
    tail = -float(numpy.mean(numpy.interp(grid, time, data[:, -1])))
    return found, tail


def drive(core, point, folder, plates, varactor_netlist=VARACTOR_NETLIST, parts=None):
    """Every part of the core driven by the same differential sine, with a free common mode."""
    point.check()
    deck, parts, stop = drive_deck(core, point, plates, varactor_netlist, parts)
    status, output = run_ngspice(folder, "drive", deck, TIMEOUT_S)
    if status != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise SimulationError(f"ngspice: exit {status} or an error in {folder}; see drive.log")
    found, tail = read_drive(Path(folder) / "drive.txt", point, parts, stop)
    if not tail > 0 and {"pair", WHOLE} & set(parts):
        raise DrawnError(f"{folder}: the tail carries {tail} A")
    return Drive(point, found, tail)


# LEDGER
def ideal_conductance(tail_a, amplitude):
    """An ideal switch steering the tail from side to side: a square wave of the tail current, whose
    fundamental is 4/pi of it."""
    return 4 / math.pi * tail_a / amplitude


def ledger(result, plated=False, inductor=PLAN_INDUCTOR):
    """The tank's lines at the drive's point. The pair's line is what it gives beyond an ideal switch, so
    the differential amplitude is (4/pi) I R of the ledger's R at the balance."""
    point, parts = result.point, result.parts
    frequency = point.frequency
    pair = parts["pair"]
    excess = pair.conductance + ideal_conductance(result.tail_a, point.amplitude)
    varactor = parts["varactor"]
    lines = [Line("inductor", 0.0, inductor.parallel_ohm(frequency)),
             Line("varactor and coupling", varactor.capacitance, 1 / varactor.conductance)]
    if plated:
        extra = parts[PLATED]
        lines.append(Line("coupling bottom plates", extra.capacitance - varactor.capacitance,
                          _ohm(extra.conductance - varactor.conductance)))
    lines += [Line("bank", parts["bank"].capacitance, _ohm(parts["bank"].conductance)),
              Line("buffer", parts["buffer"].capacitance, _ohm(parts["buffer"].conductance)),
              Line(PAIR_LINE, pair.capacitance, _ohm(excess))]
    return Ledger(frequency, point.corner.name, tuple(lines), inductor.parallel_inductance(frequency))


def _ohm(conductance):
    return math.inf if conductance == 0 else 1 / conductance


def sizes(core):
    """(part, instance, device, w, l, m) of every instance of the ledger's parts, as netlisted."""
    found = []
    for part, names in PARTS.items():
        for name in names:
            line = core.instances[name]
            device = next((word for word in reversed(line.split()) if "=" not in word), "")
            device = device.replace("sky130_fd_pr__", "")
            count = parameter(line, "m") or 1
            found.append((part, name, device, parameter(line, "w"), parameter(line, "l"), int(count)))
    return found


# OPERATING POINTS
@dataclass(frozen=True)
class Operating:
    point: Point                # of the last run, at the balance
    tail_a: float
    ledger: Ledger
    plated: Ledger
    runs: int

    @property
    def swing_vpp(self):
        return 2 * self.point.amplitude

    @property
    def frequency(self):
        return self.ledger.resonance


def _secant(history, target, guess_slope):
    """The next x for f(x) = target from [(x, f(x))], the last two points' slope where it has the sign of
    the guess, the guess otherwise."""
    (x1, y1) = history[-1]
    slope = guess_slope
    if len(history) > 1:
        x0, y0 = history[-2]
        if x1 != x0 and (y1 - y0) / (x1 - x0) * guess_slope > 0:
            slope = (y1 - y0) / (x1 - x0)
    return x1 + (target - y1) / slope


def _bracketed(history, target, guess_slope):
    """As _secant, but between the latest point on each side of the target once there is one, for an f
    that rises with x where guess_slope is positive."""
    rising = guess_slope > 0
    under = [entry for entry in history if (entry[1] < target) == rising]
    over = [entry for entry in history if (entry[1] < target) != rising]
    if not under or not over:
        return _secant(history, target, guess_slope)
    (x0, y0), (x1, y1) = under[-1], over[-1]
    if y1 == y0:
        return (x0 + x1) / 2
    return x0 + (target - y0) * (x1 - x0) / (y1 - y0)


def solve(core, corner, code, folder, i_ref=None, v_tune=None, frequency=None, vpp=None, start_vpp=1.6,
          start_frequency=2.44e9, start_tune=None, plates=(), varactor_netlist=VARACTOR_NETLIST):
    """The core's balance at a code: either the swing at a reference current (i_ref) or the reference
    current for a swing (vpp), and either at a tune voltage (v_tune, frequency free) or at a frequency
    (frequency, VTUNE found)."""
    if (i_ref is None) == (vpp is None) or (v_tune is None) == (frequency is None):
        raise DrawnError("give one of i_ref and vpp, and one of v_tune and frequency")
    amplitude = vpp / 2 if vpp is not None else start_vpp / 2
    drive_frequency = frequency if frequency is not None else start_frequency
    tune = v_tune if v_tune is not None else (start_tune if start_tune is not None else corner.vdd / 2)
    reference = i_ref if i_ref is not None else START_REFERENCE_A
    tunes, levels = [], []
    folder = Path(folder)
    for run in range(1, MAX_RUNS + 1):
        point = Point(corner, code, tune, reference, amplitude, drive_frequency)
        result = drive(core, point, folder / f"run_{run}", plates, varactor_netlist)
        found = ledger(result)
        resonance = found.resonance

        # The core balances where the parts' conductance, the inductor's included, is zero.
        pair = result.parts["pair"].conductance
        passive = sum(1 / line.resistance for line in found.lines) - (pair + ideal_conductance(result.tail_a,
                                                                                              amplitude))
        net = pair + passive
        if not pair < 0 < passive:
            raise DrawnError(f"{folder / f'run_{run}'}: the pairs draw {pair * 1e3:.4f} mS against "
                             f"{passive * 1e3:.4f} mS of tank, so the core cannot oscillate")
        if abs(resonance / drive_frequency - 1) < FREQUENCY_TOLERANCE and abs(net / passive) < BALANCE_TOLERANCE:
            return Operating(point, result.tail_a, found, ledger(result, plated=True), run)

        if frequency is None:
            drive_frequency = resonance
        else:
            tunes.append((tune, resonance))
            step = _bracketed(tunes, frequency, TUNING_GAIN_GUESS) - tune
            tune = min(max(tune + max(-VTUNE_STEP_LIMIT, min(VTUNE_STEP_LIMIT, step)), 0.0), corner.vdd)

        # A switching pair's fundamental current barely moves with the swing and grows with the tail, so a
        # step takes it as fixed, within a factor of STEP_FACTOR, until the balance is bracketed.
        level = amplitude if vpp is None else reference
        levels.append((level, net))
        rising = 1.0 if vpp is None else -1.0
        if any(entry[1] < 0 for entry in levels) and any(entry[1] > 0 for entry in levels):
            following = _bracketed(levels, 0.0, rising)
        else:
            ratio = -pair / passive if vpp is None else passive / -pair
            following = level * min(max(ratio, 1 / STEP_FACTOR), STEP_FACTOR)
        if vpp is None:
            amplitude = following
        else:
            reference = following
    raise DrawnError(f"{corner.name} code {code}: no balance within {MAX_RUNS} runs in {folder}")


def solve_all(core, jobs, folder, workers=1, plates=(), varactor_netlist=VARACTOR_NETLIST):
    """solve() for each (tag, corner, code, keywords) of jobs, workers at a time, one folder each."""
    folder = Path(folder)

    def one(job):
        tag, corner, code, keywords = job
        return tag, solve(core, corner, code, folder / tag, plates=plates, varactor_netlist=varactor_netlist,
                          **keywords)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return dict(pool.map(one, jobs))

