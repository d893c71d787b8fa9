import csv
import json
import math
import os
import re
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import reduce as reducer
from ..ac import SimulationError, run_ngspice
from .corners import Corner, CornerError, locked_corners

ROOT = Path(__file__).resolve().parents[2]
VCO_LIMITS = ROOT / "signoff" / "vco.limits.toml"
REPORT = ROOT / "build" / "signoff" / "primitives" / "report.json"
REDUCED = ROOT / "build" / "reduced"

CENTRE_HZ = 2.44e9              # frequency of every bench figure
SIZING_FLOOR_OHM = 235.0        # ss at 2400 MHz, 1.2 Vpp at 2.0 mA
SIZING_AIM_OHM = 248.0          # 10 % of current left
WIRING_SERIES_OHM = 0.1         # tank trunk, differential
SWING_ALLOWANCE = 0.04          # peak detector offset and loop error, share of the swing
CHECK_TOLERANCE = 0.10

# VARACTOR BIAS
# VTUNE drives the well and the gates sit at the tank common mode through their bias resistors, so the
# gate minus the well runs from +0.9 V (Cmax, VTUNE at 0 V) to 0.9 V - VDD (Cmin, VTUNE at VDD).
GATE_V = 0.9
BIAS_STEP_V = 0.025
UNIT_LENGTH = 0.18              # um
MIDDLE_TOLERANCE = 0.05         # share of the range between the middle pick and the middle capacitance

# Fixed capacitance per unit of 16-unit arrays at tt against unit width, from the study "Wiring capacitance
# of the varactor grid against unit width". Only the 1 um unit is drawn at tile scale, so the study's
# ratios scale the tile-scale figure of varactor_u2048 to the other widths.
STUDY_FIXED_FF = {1.0: 0.565, 2.0: 0.594, 5.0: 0.701}
TILE_ARRAY = "varactor_u2048"
TILE_ARRAY_UNITS = 2048
TILE_ARRAY_WIDTH = 1.0
BANK_ARRAY = "mim_array_u4"
BANK_ARRAY_UNITS = 4
BANK_CODES = 4

FIGURE_ROWS = ("cmin_u2048", "q_cmin_u2048", "cmid_u2048", "q_cmid_u2048", "cmax_u2048", "q_cmax_u2048",
               "c_code0_u4", "c_full_u4", "q_full_u4")
NGSPICE_TIMEOUT_S = 600


class TankError(ValueError):
    pass


# LIMITS AND CORNERS
@dataclass(frozen=True)
class Limits:
    range_min_pct: float
    current_max_a: float
    swing_min_vpp: float
    band_hz: tuple
    corners: dict           # name -> Corner


def _spec_row(rows, name, path):
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise TankError(f"{path}: {len(found)} [[spec]] rows named {name}, not one")
    return found[0]


def limits(path=VCO_LIMITS):
    """The tile's rows and corners from its locked limits file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise TankError(f"cannot read the limits file {path} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TankError(f"{path}: not TOML ({error})") from None
    rows = data.get("spec", [])
    try:
        range_min = float(_spec_row(rows, "tuning_range", path)["min"])
        current = _spec_row(rows, "core_current", path)
        current_max = float(current["max"]) * 1e-3
        edges = sorted(float(value) * 1e6 for value in current["at"]["target_mhz"])
        swing_min = float(_spec_row(rows, "swing", path)["min"])
        corners = {corner.name: corner for corner in locked_corners(path)}
    except CornerError as error:
        raise TankError(str(error)) from None
    except (KeyError, TypeError, ValueError) as error:
        raise TankError(f"{path}: a row or corner lacks a field or a number ({error})") from None
    if len(edges) != 2 or not corners:
        raise TankError(f"{path}: core_current needs two target_mhz band edges, and the file a corner")
    return Limits(range_min, current_max, swing_min, tuple(edges), corners)


def corner_named(name, path=VCO_LIMITS):
    """A corner by its full name (ss_125C_1v62) or its process (ss)."""
    corners = limits(path).corners
    if name in corners:
        return corners[name]
    found = [corner for corner in corners.values() if corner.process == name]
    if len(found) != 1:
        raise TankError(f"corner '{name}'; the tile's corners are {', '.join(corners)}")
    return found[0]


def header(corner):
    """The kit's model files for a corner, composed as signoff composes them (process, res and cap corner,
    temperature and supply)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("ngspice: PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    level = {"typical": "nom", "high": "high", "low": "low"}
    rescap = {"typical": "typical", "high": "high", "low": "low"}
    if corner.res not in level or corner.cap not in level:
        raise TankError(f"{corner.name}: res '{corner.res}' and cap '{corner.cap}' must be typical, high or low")
    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{level[corner.res]}.spice",
             f"continuous/parameters_cap_{level[corner.cap]}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
             f"rescap/res_{rescap[corner.res]}__cap_{rescap[corner.cap]}.spice",
             f"rescap/res_{rescap[corner.res]}__cap_{rescap[corner.cap]}__lin.spice"]
    lines = [f"* {corner.name}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise SimulationError(f"ngspice: the kit's model file {path} does not exist")
        lines.append(f".include \"{path}\"")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines)


# INDUCTOR
@dataclass(frozen=True)
class Inductor:
    inductance: float = 1.53e-9     # H
    q: float = 18.2
    q_frequency: float = CENTRE_HZ

    @property
    def series_ohm(self):
        return 2 * math.pi * self.q_frequency * self.inductance / self.q

    def reactance(self, frequency_hz):
        return 2 * math.pi * frequency_hz * self.inductance

    def parallel_ohm(self, frequency_hz):
        """Differential parallel resistance of the series model at frequency_hz, Rs + X^2 / Rs."""
        return self.series_ohm + self.reactance(frequency_hz) ** 2 / self.series_ohm

    def parallel_inductance(self, frequency_hz):
        return self.inductance * (1 + (self.series_ohm / self.reactance(frequency_hz)) ** 2)


PLAN_INDUCTOR = Inductor()
COMPARISON_INDUCTOR = Inductor(2.5e-9, 10.1)


def inductor_parallel_ohm(frequency_hz, inductor=PLAN_INDUCTOR):
    return inductor.parallel_ohm(frequency_hz)


# PRIMITIVE FIGURES FROM SIGNOFF
def primitive_figures(report=REPORT, rows=FIGURE_ROWS):
    """(row, corner) -> value of each bench row that the tank uses, from signoff's report of the primitives
    and the per-corner values beside it. The report must hold the spec check with every row's figure."""
    report = Path(report)
    try:
        data = json.loads(report.read_text())
    except OSError as error:
        raise TankError(f"cannot read signoff's report {report} ({error.strerror}); run make test") from None
    except json.JSONDecodeError as error:
        raise TankError(f"{report}: not JSON ({error.msg} at line {error.lineno})") from None
    try:
        figures = data["checks"]["spec"]["figures"]
    except (KeyError, TypeError):
        raise TankError(f"{report}: no spec check with figures") from None
    missing = [row for row in rows if f"spec.{row}" not in figures]
    if missing:
        raise TankError(f"{report}: the spec check has no figure for {', '.join(missing)}")
    values_path = report.parent / "spec" / "values.csv"
    try:
        text = values_path.read_text()
    except OSError as error:
        raise TankError(f"cannot read {values_path} ({error.strerror})") from None
    reader = csv.DictReader(text.splitlines())
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise TankError(f"{values_path}: the header is not row,where,value,unit")
    found = {}
    for number, entry in enumerate(reader, 2):
        if entry["row"] not in rows or entry.get("netlist", "layout") != "layout":
            continue
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise TankError(f"{values_path} line {number}: {entry['value']!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise TankError(f"{values_path} line {number}: {entry['row']} = {value} must be finite and positive")
        found[(entry["row"], entry["where"])] = value
    for row in rows:
        if not any(value == figures[f"spec.{row}"]["value"] for (name, _), value in found.items() if name == row):
            raise TankError(f"{values_path}: no corner of {row} matches the report's figure "
                            f"{figures[f'spec.{row}']['value']}")
    return found


def figure(figures, row, corner):
    try:
        return figures[(row, corner.name)]
    except KeyError:
        raise TankError(f"signoff's figures hold no {row} at {corner.name}") from None


# ELEMENTS OF THE LEDGER
@dataclass(frozen=True)
class Element:
    capacitance: float = 0.0        # F, differential
    resistance: float = math.inf    # ohm, differential parallel at frequency
    frequency: float = CENTRE_HZ
    series_loss: bool = True        # loss from a series resistance, so the parallel resistance goes as 1/f^2

    def at(self, frequency_hz):
        if not self.series_loss or math.isinf(self.resistance):
            return self.resistance
        return self.resistance * (self.frequency / frequency_hz) ** 2

    def scaled(self, factor):
        return replace(self, capacitance=self.capacitance * factor, resistance=self.resistance / factor)


def lossy(capacitance, q, frequency=CENTRE_HZ):
    """An element of capacitance C and quality factor Q at frequency."""
    return Element(capacitance, q / (2 * math.pi * frequency * capacitance), frequency)


def shunt(capacitance=0.0, resistance=math.inf):
    return Element(capacitance, resistance, series_loss=False)


# VARACTOR UNITS
@dataclass(frozen=True)
class BiasPoint:
    bias: float         # V, gate minus well
    capacitance: float  # F, differential per unit
    q: float


@dataclass(frozen=True)
class VaractorUnit:
    width: float        # um
    corner: str
    points: tuple       # BiasPoint over the VTUNE window, bias rising
    fixed: float        # F, differential per unit, wiring

    def _pick(self):
        least = min(self.points, key=lambda point: point.capacitance)
        greatest = max(self.points, key=lambda point: point.capacitance)
        target = (least.capacitance + greatest.capacitance) / 2
        middle = min(self.points, key=lambda point: abs(point.capacitance - target))
        if abs(middle.capacitance - target) > MIDDLE_TOLERANCE * (greatest.capacitance - least.capacitance):
            raise TankError(f"w = {self.width:g} um at {self.corner}: no bias within "
                            f"{100 * MIDDLE_TOLERANCE:.0f} % of the middle capacitance")
        return least, middle, greatest

    @property
    def cmin(self):
        return self._pick()[0]

    @property
    def cmid(self):
        return self._pick()[1]

    @property
    def cmax(self):
        return self._pick()[2]

    @property
    def tuning(self):
        return self.cmax.capacitance - self.cmin.capacitance

    @property
    def figure(self):
        """Tuning over the least capacitance that the array carries with it, model and wiring."""
        return self.tuning / (self.cmin.capacitance + self.fixed)

    def at_bias(self, bias):
        """C and Q at a gate-minus-well bias inside the window, interpolated linearly between points."""
        points = self.points
        if not points[0].bias - 1e-9 <= bias <= points[-1].bias + 1e-9:
            raise TankError(f"bias {bias:+.3f} V lies outside {points[0].bias:+.3f} to {points[-1].bias:+.3f} V")
        for low, high in zip(points, points[1:]):
            if bias <= high.bias + 1e-9:
                share = min(max((bias - low.bias) / (high.bias - low.bias), 0.0), 1.0)
                return BiasPoint(bias, low.capacitance + share * (high.capacitance - low.capacitance),
                                 low.q + share * (high.q - low.q))
        return points[-1]

    def element(self, units, end):
        """The model part of an array of units at cmin, cmid or cmax, or at a bias in volts."""
        if isinstance(end, str):
            point = {"cmin": self.cmin, "cmid": self.cmid, "cmax": self.cmax}[end]
        else:
            point = self.at_bias(end)
        return lossy(point.capacitance, point.q).scaled(units)


def bias_window(corner):
    """Gate minus well from VTUNE at VDD to VTUNE at 0 V, on the bench's 25 mV grid with VDD's end added."""
    low, high = GATE_V - corner.vdd, GATE_V
    count = math.floor((high - low) / BIAS_STEP_V + 1e-6)
    grid = [round(high - BIAS_STEP_V * step, 6) for step in range(count, -1, -1)]
    return grid if grid[0] - low < 1e-6 else [round(low, 6)] + grid


def varactor_deck(widths, corner):
    lines = [f"tank_varactor: differential capacitance and Q of cap_var_lvt units at {CENTRE_HZ:g} Hz",
             header(corner),
             f"Vw w 0 dc {GATE_V}"]
    for index, width in enumerate(widths):
        lines += [f"Vp{index} p{index} 0 dc {GATE_V} ac 0.5",
                  f"Vn{index} n{index} 0 dc {GATE_V} ac 0.5 180",
                  f"Xp{index} p{index} w 0 sky130_fd_pr__cap_var_lvt w={width:g} l={UNIT_LENGTH:g}",
                  f"Xn{index} n{index} w 0 sky130_fd_pr__cap_var_lvt w={width:g} l={UNIT_LENGTH:g}"]
    lines += [".control", f"let omega = 2 * pi * {CENTRE_HZ}"]
    for bias in bias_window(corner):
        for index in range(len(widths)):
            lines += [f"alter vp{index} dc = {GATE_V + bias:.6f}", f"alter vn{index} dc = {GATE_V + bias:.6f}"]
        lines.append(f"ac lin 1 {CENTRE_HZ} {CENTRE_HZ}")
        for index in range(len(widths)):
            lines += [f"let y = (i(vn{index}) - i(vp{index})) / 2",
                      "let c = imag(y) / omega",
                      "let q = imag(y) / real(y)",
                      f"echo \"unit_point {index} {bias:.6f} $&c $&q\""]
        lines.append("destroy")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_unit_points(text, widths, count, where):
    points = {index: [] for index in range(len(widths))}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "unit_point":
            continue
        try:
            index, bias, capacitance, q = int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])
        except (IndexError, ValueError):
            raise TankError(f"{where} line {number}: unparsed {line.strip()!r}") from None
        if index not in points or not (capacitance > 0 and q > 0 and math.isfinite(capacitance * q)):
            raise TankError(f"{where} line {number}: no unit {index}, or C {capacitance} and Q {q} not positive")
        # two units in series across VP and VN, so the figure per unit of an array is half of theirs
        points[index].append(BiasPoint(bias, capacitance / 2, q))
    for index, found in points.items():
        if len(found) != count:
            raise TankError(f"{where}: {len(found)} unit_point rows for w = {widths[index]:g} um, not {count}")
    return points


def tile_fixed_per_unit(netlist=None):
    """Wiring capacitance per unit of the tile-scale array, with W and B at AC ground: VP-VN whole and a
    quarter of each gate's coupling to W and to B."""
    netlist = Path(netlist or REDUCED / f"{TILE_ARRAY}.spice")
    if not netlist.is_file():
        raise TankError(f"{netlist} does not exist; run make reduced")
    circuit = reducer.read(netlist)
    pairs = {}
    for capacitor in circuit.capacitors:
        key = frozenset((capacitor.first, capacitor.second))
        pairs[key] = pairs.get(key, 0.0) + capacitor.value
    needed = [("VP", "VN"), ("VP", "W"), ("VN", "W"), ("VP", "B"), ("VN", "B")]
    missing = [f"{a}-{b}" for a, b in needed if frozenset((a, b)) not in pairs]
    if missing:
        raise TankError(f"{netlist}: no port coupling {', '.join(missing)}")
    value = lambda a, b: pairs[frozenset((a, b))]
    fixed = (value("VP", "VN") + (value("VP", "W") + value("VN", "W")) / 4
             + (value("VP", "B") + value("VN", "B")) / 4)
    return fixed / TILE_ARRAY_UNITS


def fixed_per_unit(width, tile_fixed):
    """The tile-scale fixed capacitance scaled to another width by the study's ratio, linear between its
    widths."""
    widths = sorted(STUDY_FIXED_FF)
    if not widths[0] <= width <= widths[-1]:
        raise TankError(f"w = {width:g} um lies outside the study's widths {widths[0]:g} to {widths[-1]:g} um")
    for low, high in zip(widths, widths[1:]):
        if low <= width <= high:
            share = (width - low) / (high - low)
            study = STUDY_FIXED_FF[low] + share * (STUDY_FIXED_FF[high] - STUDY_FIXED_FF[low])
            return tile_fixed * study / STUDY_FIXED_FF[TILE_ARRAY_WIDTH]


def varactor_units(widths_um, corner, folder, netlist=None):
    """Per width, the unit's model figures over the VTUNE window at a corner from one ngspice run, with the
    wiring capacitance per unit. Returns {width: VaractorUnit}."""
    corner = corner if isinstance(corner, Corner) else corner_named(corner)
    widths = [float(width) for width in widths_um]
    if not widths:
        raise TankError("no unit width given")
    tile_fixed = tile_fixed_per_unit(netlist)
    fixed = {width: fixed_per_unit(width, tile_fixed) for width in widths}
    folder = Path(folder)
    code, output = run_ngspice(folder, "varactor_units", varactor_deck(widths, corner), NGSPICE_TIMEOUT_S)
    if code != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise SimulationError(f"ngspice: exit {code} or an error in {folder}; see varactor_units.log")
    count = len(bias_window(corner))
    points = parse_unit_points(output, widths, count, folder / "varactor_units.log")
    return {width: VaractorUnit(width, corner.name, tuple(points[index]), fixed[width])
            for index, width in enumerate(widths)}


def pick_width(units, q_floor, greatest=True):
    """The width whose figure (tuning over least capacitance) is greatest, or least, among those whose Q
    at mid-range is at least q_floor."""
    allowed = [unit for unit in units.values() if unit.cmid.q >= q_floor]
    if not allowed:
        raise TankError(f"no unit width reaches Q {q_floor:g} at mid-range")
    chosen = (max if greatest else min)(allowed, key=lambda unit: unit.figure)
    return chosen.width


def tile_array_element(figures, corner, end):
    """varactor_u2048 as signoff measured it (model, wiring and wiring resistance) at cmin, cmid or cmax."""
    corner = corner if isinstance(corner, Corner) else corner_named(corner)
    capacitance = figure(figures, f"{end}_u2048", corner) * 1e-15
    return lossy(capacitance, figure(figures, f"q_{end}_u2048", corner))


# BANK
@dataclass(frozen=True)
class Bank:
    corner: str
    units: int                  # per side
    on_capacitance: float       # F, differential, every switch on
    off_capacitance: float      # F, differential, every switch off
    on_resistance: float        # ohm, differential parallel at 2.44 GHz, every switch on
    off_resistance: float = math.inf    # every switch off
    codes: int = BANK_CODES

    def at_code(self, code):
        """(on, off) elements at a coarse code, the code's share of the units switched on."""
        if not 0 <= code < self.codes:
            raise TankError(f"code {code}; the bank has codes 0 to {self.codes - 1}")
        share = code / (self.codes - 1)
        on = Element(self.on_capacitance * share, self.on_resistance / share if share else math.inf)
        off = Element(self.off_capacitance * (1 - share),
                      self.off_resistance / (1 - share) if share < 1 else math.inf)
        return on, off


def bank_off_q(corner, folder, netlist=None):
    """Q of mim_array_u4 with every switch off at 2.44 GHz, the code-0 half of the mim_ac drive re-run on the
    reduced netlist, because the bench prints no Q at code 0."""
    corner = corner if isinstance(corner, Corner) else corner_named(corner)
    netlist = Path(netlist or REDUCED / f"{BANK_ARRAY}.spice")
    if not netlist.is_file():
        raise TankError(f"{netlist} does not exist; run make reduced")
    deck = "\n".join([f"tank_bank_off: {BANK_ARRAY} with every switch off at {CENTRE_HZ:g} Hz",
                      header(corner),
                      f".include \"{netlist.resolve()}\"",
                      f"Xoff top 0 0 0 0 {BANK_ARRAY}",
                      "Voff top 0 dc 0 ac 1",
                      ".control",
                      f"ac lin 1 {CENTRE_HZ} {CENTRE_HZ}",
                      "let y = -i(voff)",
                      "let c = imag(y) / (2 * pi * 2.44e9)",
                      "let q = imag(y) / real(y)",
                      "echo \"bank_off $&c $&q\"",
                      ".endc", ".end"]) + "\n"
    status, output = run_ngspice(folder, "bank_off", deck, NGSPICE_TIMEOUT_S)
    if status != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise SimulationError(f"ngspice: exit {status} or an error in {folder}; see bank_off.log")
    match = re.search(r"^bank_off (\S+) (\S+)\s*$", output, re.M)
    try:
        q = float(match.group(2))
    except (AttributeError, ValueError):
        raise TankError(f"{folder}: no bank_off line with a number; see bank_off.log") from None
    if not q > 0 or not math.isfinite(q):
        raise TankError(f"{folder}: Q {q} of the bank with every switch off")
    return q


def bank(units, corner, figures=None, off_q=math.inf, codes=BANK_CODES):
    """Two arrays of units each, one per side in series across the tank, scaled from mim_array_u4. off_q
    is the array's Q with every switch off (bank_off_q)."""
    corner = corner if isinstance(corner, Corner) else corner_named(corner)
    if units <= 0:
        raise TankError(f"a bank of {units} units")
    figures = figures if figures is not None else primitive_figures()
    omega = 2 * math.pi * CENTRE_HZ
    full = figure(figures, "c_full_u4", corner) * 1e-15
    code0 = figure(figures, "c_code0_u4", corner) * 1e-15
    single_on = figure(figures, "q_full_u4", corner) / (omega * full)
    single_off = off_q / (omega * code0)
    scale = units / BANK_ARRAY_UNITS
    return Bank(corner.name, units, full * scale / 2, code0 * scale / 2, 2 * single_on / scale,
                2 * single_off / scale, codes)


# LEDGER
@dataclass(frozen=True)
class Parts:
    varactor: Element = Element()           # model part of the array at its bias, with its own wiring
    varactor_fixed: float = 0.0             # F, wiring of the array, lossless
    coupling: float = math.inf              # F, differential, in series with the varactor
    bank_on: Element = Element()
    bank_off: Element = Element()
    pair: Element = shunt()                 # output conductance and capacitance
    buffer: Element = shunt()
    fixed_mim: float = 0.0                  # F
    inductor: Inductor = PLAN_INDUCTOR
    wiring_series_ohm: float = WIRING_SERIES_OHM


@dataclass(frozen=True)
class Line:
    name: str
    capacitance: float      # F, differential
    resistance: float       # ohm, differential parallel


@dataclass(frozen=True)
class Ledger:
    frequency: float
    corner: str
    lines: tuple
    inductance: float       # H, parallel equivalent

    @property
    def capacitance(self):
        return sum(line.capacitance for line in self.lines)

    @property
    def resistance(self):
        return 1 / sum(1 / line.resistance for line in self.lines)

    @property
    def resonance(self):
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance))

    def line(self, name):
        return next(line for line in self.lines if line.name == name)

    def table(self):
        rows = [f"| Part at {self.corner}, {self.frequency / 1e6:.0f} MHz | C (fF) | R (ohm) |", "|---|---|---|"]
        for line in self.lines + (Line("tank", self.capacitance, self.resistance),):
            resistance = "open" if math.isinf(line.resistance) else f"{line.resistance:.0f}"
            rows.append(f"| {line.name} | {line.capacitance * 1e15:.1f} | {resistance} |")
        return "\n".join(rows)


def _series(element, coupling, frequency_hz):
    """A lossy element in series with a lossless capacitor, as a parallel C and R."""
    if element.capacitance <= 0 or math.isinf(coupling):
        return element.capacitance, element.at(frequency_hz)
    omega = 2 * math.pi * frequency_hz
    resistance = element.at(frequency_hz)
    series = math.inf if math.isinf(resistance) else 1 / (omega ** 2 * element.capacitance ** 2 * resistance)
    capacitance = element.capacitance * coupling / (element.capacitance + coupling)
    if math.isinf(series):
        return capacitance, math.inf
    return capacitance, 1 / (omega ** 2 * capacitance ** 2 * series)


def ledger(frequency_hz, corner, parts):
    """Every part of the tank as a differential C and parallel R at frequency_hz, with the inductor's loss
    at that frequency and the trunk's series resistance as a parallel line X^2 / Rs."""
    if frequency_hz <= 0:
        raise TankError(f"frequency {frequency_hz} Hz")
    omega = 2 * math.pi * frequency_hz
    varactor_c, varactor_r = _series(parts.varactor, parts.coupling, frequency_hz)
    fixed_c, _ = _series(Element(parts.varactor_fixed), parts.coupling, frequency_hz)
    lines = [Line("inductor", 0.0, parts.inductor.parallel_ohm(frequency_hz)),
             Line("varactor", varactor_c, varactor_r),
             Line("varactor wiring", fixed_c, math.inf),
             Line("bank on", parts.bank_on.capacitance, parts.bank_on.at(frequency_hz)),
             Line("bank off", parts.bank_off.capacitance, parts.bank_off.at(frequency_hz)),
             Line("pair", parts.pair.capacitance, parts.pair.at(frequency_hz)),
             Line("buffer", parts.buffer.capacitance, parts.buffer.at(frequency_hz)),
             Line("fixed MIM", parts.fixed_mim, math.inf)]
    capacitance = sum(line.capacitance for line in lines)
    if capacitance <= 0:
        raise TankError("the tank holds no capacitance")
    wiring = math.inf if parts.wiring_series_ohm <= 0 else 1 / (omega ** 2 * capacitance ** 2 * parts.wiring_series_ohm)
    lines.append(Line("wiring", 0.0, wiring))
    name = corner.name if isinstance(corner, Corner) else str(corner)
    return Ledger(frequency_hz, name, tuple(lines), parts.inductor.parallel_inductance(frequency_hz))


def resonance(parts, corner, iterations=8):
    """The ledger at the frequency where the tank resonates; the inductor's parallel inductance and every
    series loss depend on frequency, so the frequency is iterated."""
    frequency = CENTRE_HZ
    for _ in range(iterations):
        frequency = ledger(frequency, corner, parts).resonance
    return ledger(frequency, corner, parts)


# TUNING
@dataclass(frozen=True)
class Design:
    varactor_units: float
    unit: VaractorUnit                  # at the corner
    bank: Bank                          # at the corner
    pair: Element = shunt()
    buffer: Element = shunt()
    coupling: float = math.inf          # F, differential
    fixed_mim: float = 0.0              # F
    inductor: Inductor = PLAN_INDUCTOR
    wiring_series_ohm: float = WIRING_SERIES_OHM

    def parts(self, code, end):
        """The parts at a code with the varactor at cmin, cmid or cmax, or at a bias in volts."""
        on, off = self.bank.at_code(code)
        return Parts(self.unit.element(self.varactor_units, end), self.unit.fixed * self.varactor_units,
                     self.coupling, on, off, self.pair, self.buffer, self.fixed_mim, self.inductor,
                     self.wiring_series_ohm)


@dataclass(frozen=True)
class CodeRange:
    code: int
    low: Ledger             # VTUNE at 0 V, varactor at Cmax
    high: Ledger            # VTUNE at VDD, varactor at Cmin

    @property
    def fmin(self):
        return self.low.frequency

    @property
    def fmax(self):
        return self.high.frequency

    @property
    def range_pct(self):
        return range_pct(self.fmin, self.fmax)

    def holds(self, low_hz, high_hz):
        return self.fmin <= low_hz and self.fmax >= high_hz


@dataclass(frozen=True)
class Tuning:
    corner: str
    codes: tuple            # CodeRange, code 0 first
    band_hz: tuple

    @property
    def least(self):
        return least_range(self.codes)

    @property
    def overlaps_pct(self):
        """Overlap of each code with the next, against the centre of the overlap (negative for a gap)."""
        found = []
        for upper, lower in zip(self.codes, self.codes[1:]):
            top, bottom = min(upper.fmax, lower.fmax), max(upper.fmin, lower.fmin)
            found.append(200 * (top - bottom) / (top + bottom))
        return found

    @property
    def band_pct(self):
        return range_pct(*self.band_hz)

    @property
    def band_codes(self):
        return [code.code for code in self.codes if code.holds(*self.band_hz)]

    @property
    def band_margin_hz(self):
        """The tune bench's band margin: largest over codes of the smaller of the two edge margins."""
        low, high = self.band_hz
        return max(min(low - code.fmin, code.fmax - high) for code in self.codes)


def range_pct(fmin, fmax):
    return 200 * (fmax - fmin) / (fmax + fmin)


def least_range(codes):
    return min(codes, key=lambda code: code.range_pct)


def code_frequencies(design, corner, band_hz=None):
    """fmin and fmax of every coarse code at a corner, each at its own resonance."""
    band_hz = band_hz or limits().band_hz
    codes = tuple(CodeRange(code, resonance(design.parts(code, "cmax"), corner),
                            resonance(design.parts(code, "cmin"), corner))
                  for code in range(design.bank.codes))
    name = corner.name if isinstance(corner, Corner) else str(corner)
    return Tuning(name, codes, tuple(band_hz))


def ledger_at(design, corner, code, frequency_hz, steps=40):
    """The ledger at a code with VTUNE set so that the tank resonates at frequency_hz, or None if the code
    does not reach it."""
    points = design.unit.points
    low, high = points[0].bias, points[-1].bias
    if not resonance(design.parts(code, high), corner).frequency <= frequency_hz <= \
            resonance(design.parts(code, low), corner).frequency:
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if resonance(design.parts(code, middle), corner).frequency > frequency_hz:
            low = middle
        else:
            high = middle
    return resonance(design.parts(code, (low + high) / 2), corner)


def change_for_range(design, corner, code, target_pct):
    """The capacitance change at the tank that gives target_pct at a code with the rest held, and the
    varactor units that reach it once their own fixed capacitance is counted (None if no count does)."""
    high = resonance(design.parts(code, "cmin"), corner)
    ratio = ((200 + target_pct) / (200 - target_pct)) ** 2
    needed = high.capacitance * (ratio - 1)

    def reached(units):
        trial = replace(design, varactor_units=units)
        return code_frequencies(trial, corner, (0, 0)).codes[code].range_pct >= target_pct

    units = None
    low, top = 0.0, design.varactor_units
    for _ in range(12):
        if reached(top):
            break
        low, top = top, top * 2
    else:
        return needed, None
    for _ in range(40):
        middle = (low + top) / 2
        low, top = (low, middle) if reached(middle) else (middle, top)
    units = top
    return needed, units


# CURRENT AND SWING
def core_current_a(vpp, tank_resistance_ohm):
    """Tail current for a differential swing of vpp peak to peak in the current-limited regime, where the
    differential amplitude is (4/pi) I R."""
    if tank_resistance_ohm <= 0:
        raise TankError(f"tank resistance {tank_resistance_ohm} ohm")
    return math.pi * vpp / (8 * tank_resistance_ohm)


def current_margin_a(vpp, tank_resistance_ohm, current_max_a=None):
    current_max_a = current_max_a if current_max_a is not None else limits().current_max_a
    return current_max_a - core_current_a(vpp, tank_resistance_ohm)


def floor_holds(tank_resistance_ohm, floor_ohm=SIZING_FLOOR_OHM):
    return tank_resistance_ohm >= floor_ohm


def range_holds(range_percent, rows=None):
    return range_percent >= (rows or limits()).range_min_pct


def current_holds(current_a, rows=None):
    return current_a <= (rows or limits()).current_max_a


def worst_corner(resistances):
    """The corner of least tank resistance, from {corner: ohm}."""
    if not resistances:
        raise TankError("no corner given")
    return min(resistances, key=resistances.get)


@dataclass(frozen=True)
class Swing:
    target_vpp: float
    corner: str             # of least tank resistance
    resistance: float       # ohm
    current_a: float
    margin_a: float


def target_swing(resistances, swing_min_vpp=None, allowance=SWING_ALLOWANCE, current_max_a=None):
    """The amplitude control's target: the least swing that holds swing_min_vpp with the allowance, and the
    current it needs at the corner of least tank resistance."""
    rows = limits() if swing_min_vpp is None or current_max_a is None else None
    swing_min_vpp = swing_min_vpp if swing_min_vpp is not None else rows.swing_min_vpp
    current_max_a = current_max_a if current_max_a is not None else rows.current_max_a
    target = swing_min_vpp * (1 + allowance)
    corner = worst_corner(resistances)
    current = core_current_a(target, resistances[corner])
    return Swing(target, corner, resistances[corner], current, current_max_a - current)


# SECOND SIMULATION
@dataclass(frozen=True)
class Check:
    expected: Ledger        # at the ledger's own resonance
    ledger: Ledger          # at the simulated resonance
    frequency: float        # Hz, simulated resonance
    resistance: float       # ohm, simulated at resonance
    capacitance: float      # F, simulated capacitor side at that frequency

    @property
    def errors(self):
        return {"resonance": self.frequency / self.expected.frequency - 1,
                "resistance": self.resistance / self.ledger.resistance - 1,
                "capacitance": self.capacitance / self.ledger.capacitance - 1}

    def misses(self, tolerance=CHECK_TOLERANCE):
        return {name: error for name, error in self.errors.items() if abs(error) > tolerance}


def wiring_resistors(netlist):
    circuit = reducer.read(netlist)
    return len(circuit.resistors)


def check_parts(figures, corner, pair, code, off_q=math.inf, inductor=PLAN_INDUCTOR):
    """The ledger's parts for one varactor_u2048 at Cmax and a bank of two mim_array_u4 at a code."""
    on, off = bank(BANK_ARRAY_UNITS, corner, figures, off_q).at_code(code)
    return Parts(varactor=tile_array_element(figures, corner, "cmax"), bank_on=on, bank_off=off, pair=pair,
                 inductor=inductor)


def check_deck(corner, parts, switches_on, start_hz, stop_hz, points, varactor_netlist, bank_netlist):
    # The 0.1 ohm trunk is split 0.05 ohm a side in front of every capacitor, as the ledger's line assumes.
    plate = "bon" if switches_on else "boff"
    trunk = parts.wiring_series_ohm / 2
    lines = [f"tank_check: tank of {TILE_ARRAY} and two {BANK_ARRAY} at {corner.name}",
             header(corner),
             f".include \"{Path(varactor_netlist).resolve()}\"",
             f".include \"{Path(bank_netlist).resolve()}\"",
             "Vbon bon 0 dc {vdd}",
             "Vboff boff 0 dc 0",
             "Vtune w 0 dc 0",
             f"Vcm cm 0 dc {GATE_V}"]
    for side in ("t", "c"):
        # full tank (t) and its capacitor side alone (c)
        lines += [f"Rcmp{side} {side}p cm 10meg",
                  f"Rcmn{side} {side}n cm 10meg",
                  f"Rtrp{side} {side}p {side}gp {trunk:g}",
                  f"Rtrn{side} {side}n {side}gn {trunk:g}",
                  f"Xvar{side} {side}gp {side}gn w 0 {TILE_ARRAY}",
                  f"Xbankp{side} {side}gp {plate} {plate} {plate} 0 {BANK_ARRAY}",
                  f"Xbankn{side} {side}gn {plate} {plate} {plate} 0 {BANK_ARRAY}",
                  f"Rpair{side} {side}gp {side}gn {parts.pair.resistance:.6g}",
                  f"Cpair{side} {side}gp {side}gn {parts.pair.capacitance:.6g}"]
    lines += [f"Lind tp tmid {parts.inductor.inductance:.6g}",
              f"Rind tmid tn {parts.inductor.series_ohm:.6g}",
              "Itank tn tp dc 0 ac 1",
              "Vcap cp cn dc 0 ac 1",
              ".control",
              f"ac lin {points} {start_hz} {stop_hz}",
              "let zr = real(v(tp) - v(tn))",
              "let zi = imag(v(tp) - v(tn))",
              "let yr = real(-i(vcap))",
              "let yi = imag(-i(vcap))",
              "wrdata tank_check.dat zr zi yr yi",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_check(path):
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TankError(f"cannot read {path} ({error.strerror})") from None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TankError(f"{path} line {number}: unparsed {line.strip()!r}") from None
        if len(values) != 8:
            raise TankError(f"{path} line {number}: {len(values)} columns, not 8")
        rows.append((values[0], values[1], values[3], values[5], values[7]))
    if len(rows) < 3:
        raise TankError(f"{path}: {len(rows)} frequency points")
    return rows


def ac_check(folder, corner="ss", target_hz=2.4e9, switches_on=True, pair_resistance=1700.0, figures=None,
             varactor_netlist=None, bank_netlist=None, points=401, span=0.08):
    """The ledger of a tank of varactor_u2048 at Cmax, two mim_array_u4 (every switch on or off) and a pair stand-in
    against an ngspice AC run of the same tank on the reduced extracted netlists. The stand-in's capacitance
    puts the ledger's resonance at target_hz."""
    corner = corner if isinstance(corner, Corner) else corner_named(corner)
    figures = figures if figures is not None else primitive_figures()
    varactor_netlist = Path(varactor_netlist or REDUCED / f"{TILE_ARRAY}.spice")
    bank_netlist = Path(bank_netlist or REDUCED / f"{BANK_ARRAY}.spice")
    for netlist in (varactor_netlist, bank_netlist):
        if not netlist.is_file():
            raise TankError(f"{netlist} does not exist; run make reduced")
        if wiring_resistors(netlist) == 0:
            raise TankError(f"{netlist} holds no wiring resistance")

    code = BANK_CODES - 1 if switches_on else 0
    off_q = math.inf if switches_on else bank_off_q(corner, Path(folder) / "bank_off", bank_netlist)
    parts = check_parts(figures, corner, shunt(0.0, pair_resistance), code, off_q)
    bare = ledger(target_hz, corner, parts)
    needed = 1 / ((2 * math.pi * target_hz) ** 2 * parts.inductor.parallel_inductance(target_hz))
    if needed <= bare.capacitance:
        raise TankError(f"the tank holds {bare.capacitance * 1e15:.0f} fF, more than the "
                        f"{needed * 1e15:.0f} fF that resonates at {target_hz / 1e6:.0f} MHz")
    parts = replace(parts, pair=shunt(needed - bare.capacitance, pair_resistance))
    expected = resonance(parts, corner)

    folder = Path(folder)
    deck = check_deck(corner, parts, switches_on, target_hz * (1 - span), target_hz * (1 + span), points,
                      varactor_netlist, bank_netlist)
    status, output = run_ngspice(folder, "tank_check", deck, NGSPICE_TIMEOUT_S)
    if status != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise SimulationError(f"ngspice: exit {status} or an error in {folder}; see tank_check.log")
    rows = read_check(folder / "tank_check.dat")

    for (f0, zr0, zi0, yr0, yi0), (f1, zr1, zi1, yr1, yi1) in zip(rows, rows[1:]):
        if zi0 >= 0 > zi1:
            share = zi0 / (zi0 - zi1)
            frequency = f0 + share * (f1 - f0)
            resistance = zr0 + share * (zr1 - zr0)
            susceptance = yi0 + share * (yi1 - yi0)
            capacitance = susceptance / (2 * math.pi * frequency)
            return Check(expected, ledger(frequency, corner, parts), frequency, resistance, capacitance)
    raise TankError(f"no resonance between {rows[0][0] / 1e6:.0f} and {rows[-1][0] / 1e6:.0f} MHz in {folder}")
