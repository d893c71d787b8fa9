"""One ngspice run of the bias into a stand-in of the core's reference diode, in its own run folder, for the
bias's studies."""

import argparse
import json
import math
import re
import shlex
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ac, measure
from ..analysis import corners, tank

ROOT = Path(__file__).resolve().parents[2]
BIAS_NETLIST = ROOT / "build" / "xschem" / "bias.spice"
ANALYSIS = ROOT / "doc" / "analysis.md"
WINDOW_SECTION = "Amplitude target and reference current"
INSTANCE = "xbias"              # the bias in every deck
DECK = "bias_tran"
EDGE_S = 20e-9
STEP_S = 0.1e-9                 # largest time step
EN_RISE_S = 0.1e-9
FINAL_WINDOW_S = 20e-9
TIMEOUT_S = 600

# LIMITS
SETTLE_TOLERANCE = 0.01         # of the final current
END_MARGIN_S = 40e-9            # settling this close to the run's end gives no value
AFTER_EVENT_S = 300e-9          # least run after the last event
LEAST_RUNNING_A = 10e-6         # a final current under this is the zero-current state

# The crossings of the slow and fast corners with the other temperature at 1.62 V, not locked corners.
CROSSINGS = (corners.Corner("ss_n40C_1v62", "ss", 1.62, -40, "high", "high"),
             corners.Corner("ff_125C_1v62", "ff", 1.62, 125, "low", "low"))
# Cold and high supply, where the start-up first drawn relaxed against the loop: ff with res and cap high,
# tt with typical passives, and tt at -25 C for mismatch samples.
COLD_CROSSINGS = (corners.Corner("ff_n40C_1v98_rc_high", "ff", 1.98, -40, "high", "high"),
                  corners.Corner("tt_n40C_1v98", "tt", 1.98, -40),
                  corners.Corner("tt_n25C_1v98", "tt", 1.98, -25))
CURRENT = "i(vsense)"
SUPPLY = "i(vbias)"

# STAND-IN OF THE CORE'S REFERENCE DIODE
STAND_IN = ("Vsense vdd vref 0",
            "XMREF iref iref vref vref sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 m=16")

_ERRORS = re.compile(r"^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted|doAnalyses: .*(abort|fail)"
                     r"|^Too (few|many) parameters|Unable to open", re.M | re.I)


class BenchError(RuntimeError):
    pass


# CORNERS
def corner(name):
    """A locked corner by its full name or process, or a crossing by its full name."""
    try:
        locked = corners.locked_corners()
    except corners.CornerError as error:
        raise BenchError(str(error)) from None
    found = [entry for entry in locked if name in (entry.name, entry.process)]
    found += [entry for entry in (*CROSSINGS, *COLD_CROSSINGS) if name == entry.name]
    if len(found) != 1:
        known = ", ".join([entry.name for entry in locked] + [entry.name for entry in (*CROSSINGS, *COLD_CROSSINGS)])
        raise BenchError(f"corner '{name}' is none of {known}")
    return found[0]


# NETLIST
def logical_lines(text):
    """SPICE lines with their continuations joined and comments left out."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckts(text):
    """Subcircuit name (lower case) to (ports, instance lines) of a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {words[1]} opens inside {current}")
            if len(words) < 2:
                raise BenchError("a .subckt line names no subcircuit")
            current = words[1].lower()
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            if current is None:
                raise BenchError("an .ends line closes no subcircuit")
            current = None
        elif current is not None and not head.startswith("."):
            found[current][1].append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current} is not closed")
    return found


def read_netlist(path):
    """The bias's netlist text; it must define bias (VDD VSS EN IREF), bias_ref and bias_opamp."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"bias netlist {path}: cannot be read ({error.strerror or error})") from None
    found = subckts(text)
    missing = [name for name in ("bias", "bias_ref", "bias_opamp") if name not in found]
    if missing:
        raise BenchError(f"bias netlist {path}: no subcircuit {', '.join(missing)}")
    ports = [port.upper() for port in found["bias"][0]]
    if ports != ["VDD", "VSS", "EN", "IREF"]:
        raise BenchError(f"bias netlist {path}: bias has ports {' '.join(ports)}, not VDD VSS EN IREF")
    return text


def instance(text, subckt, name):
    """The words of one instance line of a subcircuit."""
    found = subckts(text)
    if subckt.lower() not in found:
        raise BenchError(f"no subcircuit {subckt} in the bias netlist")
    lines = [line.split() for line in found[subckt.lower()][1] if line.split()[0].lower() == name.lower()]
    if len(lines) != 1:
        raise BenchError(f"subcircuit {subckt} holds {len(lines)} instances named {name}, not one")
    return lines[0]


def instance_model(text, subckt, name):
    """The model (kit subcircuit) of an instance: its last word before the first parameter."""
    words = instance(text, subckt, name)
    plain = [word for word in words[1:] if "=" not in word]
    if not plain or "=" in words[len(plain)]:
        raise BenchError(f"{subckt}.{name}: no model on its line")
    return plain[-1].lower()


def instance_params(text, subckt, name, keys):
    """The numeric parameters keys (lower case) of an instance; a key that is missing or no number fails."""
    words = dict(word.split("=", 1) for word in instance(text, subckt, name)[1:] if "=" in word)
    words = {key.lower(): value for key, value in words.items()}
    params = {}
    for key in keys:
        if key not in words:
            raise BenchError(f"{subckt}.{name}: no {key} on its line")
        try:
            params[key] = float(words[key])
        except ValueError:
            raise BenchError(f"{subckt}.{name}: {key} = {words[key]} is no number") from None
    return params


def find_instance(text, subckt, model_part, net, position):
    """The one instance of a subcircuit whose model holds model_part and whose net at position (0 for the
    first) is net."""
    found = []
    for line in subckts(text).get(subckt.lower(), ((), []))[1]:
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) > position + 1 and model_part in plain[-1].lower() and plain[position].lower() == net.lower():
            found.append(words[0])
    if len(found) != 1:
        raise BenchError(f"subcircuit {subckt} holds {len(found)} {model_part} devices on {net}, not one")
    return found[0]


def probe(text, path, subckt, name, parameter):
    """The ngspice vector of a kit MOSFET's operating value, such as vdsat or gm, for an instance of the
    subcircuit at path (instance names from the top, such as xbias.xopa)."""
    model = instance_model(text, subckt, name)
    return f"@m.{path}.{name.lower()}.m{model}[{parameter}]"


def with_mult(text):
    """The netlist with mult=N added beside m=N where a kit device line gives m alone, as xschem writes its
    lines; the kit's mismatch divides by the square root of mult, never of m. The count of lines changed."""
    out, count = [], 0
    for line in text.splitlines():
        words = line.split()
        keys = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
        if (words and words[0][0] in "xX" and keys.get("m", "1") != "1" and "mult" not in keys
                and "sky130_fd_pr__" in line):
            line = f"{line} mult={keys['m']}"
            count += 1
        out.append(line)
    return "\n".join(out) + "\n", count


def netlist_note(netlist, default=BIAS_NETLIST):
    """Which netlist a study ran on, for its report."""
    if Path(netlist).resolve() == Path(default).resolve():
        return f"on the bias's netlist {netlist}, netlisted by xschem"
    return (f"on the hand SPICE form of the bias, {netlist}, because build/xschem/bias.spice did not exist when the "
            "runs were made. It has the subcircuits and net names that xschem will write")


def command_line(module, argv=None):
    """The command that ran a study, for its report."""
    words = sys.argv[1:] if argv is None else list(argv)
    return " ".join(["python -m", module, *(shlex.quote(word) for word in words)])


def study_main(module, description, out, record, workers, study, report, errors, argv=None, options=()):
    """The command line of a bias study: run it (or read its record with --again), then print its report
    and write it where --report says. The record is kept in the run folder. Each of options is (name,
    default, help), given to the study as a keyword."""
    name = module.rsplit(".", 1)[-1]
    parser = argparse.ArgumentParser(prog=f"python -m {module}", description=description)
    parser.add_argument("--bias", default=str(BIAS_NETLIST), help="the bias's netlist")
    parser.add_argument("--out", default=out)
    parser.add_argument("--workers", type=int, default=workers)
    parser.add_argument("--report", help="write the report here as well as to the screen")
    parser.add_argument("--again", action="store_true", help="write the report again from the study's record")
    for name, default, text in options:
        parser.add_argument(f"--{name}", default=default, help=text)
    args = parser.parse_args(argv)
    saved = Path(args.out) / record
    chosen = {name: getattr(args, name) for name, _, _ in options}
    try:
        if args.again:
            data = json.loads(saved.read_text())
        else:
            data = study(args.out, args.bias, args.workers, log=lambda text: print(text, file=sys.stderr),
                         **chosen)
            data["command"] = command_line(module, argv)
            saved.parent.mkdir(parents=True, exist_ok=True)
            saved.write_text(json.dumps(data, indent=1) + "\n")
        text = report(data, args.out)
    except (BenchError, OSError, ValueError, KeyError, TypeError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    return 0


# ANALYSIS WINDOW
def analysis_window(path=ANALYSIS, section=WINDOW_SECTION):
    """Corner to (least, most) reference current in A, from the table of the hand analysis's section."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot be read ({error.strerror or error})") from None
    match = re.search(rf"^## {re.escape(section)}\s*$(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not match:
        raise BenchError(f"{path}: no section '{section}'")
    rows = [line for line in match.group(1).splitlines() if line.startswith("|")]
    if len(rows) < 3:
        raise BenchError(f"{path}: section '{section}' holds no table")
    header = [cell.strip() for cell in rows[0].strip("|").split("|")]
    column = [index for index, cell in enumerate(header) if cell.startswith("Reference that the bias must deliver")]
    if len(column) != 1 or header[0] != "Corner":
        raise BenchError(f"{path}: the table of '{section}' has no Corner and reference columns")
    window = {}
    for row in rows[2:]:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        if len(cells) != len(header):
            raise BenchError(f"{path}: row '{row}' has {len(cells)} cells, the header {len(header)}")
        found = re.fullmatch(r"([0-9.]+) to ([0-9.]+)", cells[column[0]])
        if not found:
            raise BenchError(f"{path}: '{cells[column[0]]}' at {cells[0]} is no range in mA")
        least, most = float(found.group(1)) * 1e-3, float(found.group(2)) * 1e-3
        if not 0 < least < most:
            raise BenchError(f"{path}: {cells[column[0]]} mA at {cells[0]} is no window")
        window[cells[0]] = (least, most)
    return window


@dataclass(frozen=True)
class Window:
    least: float                # A
    most: float

    def margins(self, current):
        """(above the least, under the most) in A, both positive inside the window."""
        return current - self.least, self.most - current

    def holds(self, current):
        return min(self.margins(current)) >= 0


# DECKS
@dataclass(frozen=True)
class Case:
    corner: corners.Corner
    t_stop: float               # s
    enable: str = "edge"        # edge: EN rises at t_edge and then follows VDD; high: EN follows VDD throughout
    supply: tuple = ()          # (s, V) of a piecewise-linear VDD; empty for the corner's VDD
    initial: tuple = ()         # (node, V) of .ic
    seed: int | None = None     # a mismatch sample
    t_edge: float = EDGE_S
    t_step: float = STEP_S
    last_event: float = EDGE_S  # s, the run must last AFTER_EVENT_S beyond it

    def check(self):
        if self.enable not in ("edge", "high"):
            raise BenchError(f"enable '{self.enable}'; it is edge or high")
        if not 0 < self.t_step <= self.t_stop:
            raise BenchError(f"time step {self.t_step} s must be positive and no longer than the run")
        if self.t_stop < self.last_event + AFTER_EVENT_S - 1e-15:
            raise BenchError(f"a run of {self.t_stop * 1e9:g} ns ends less than {AFTER_EVENT_S * 1e9:g} ns after "
                             f"its last event at {self.last_event * 1e9:g} ns")
        times = [point[0] for point in self.supply]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise BenchError("the supply's times must rise")
        if self.seed is not None and (not isinstance(self.seed, int) or self.seed < 1):
            raise BenchError(f"seed {self.seed!r}; a mismatch sample has a seed of 1 or more")


def header(case):
    """The kit's model files at the case's corner as signoff composes them; a seed turns the kit's mismatch on
    as signoff's mismatch samples do (MC_MM_SWITCH=1 and .option seed)."""
    text = tank.header(case.corner)
    if case.seed is None:
        return text + "\n"
    switched, count = re.subn(r"\bMC_MM_SWITCH=0\b", "MC_MM_SWITCH=1", text)
    if count != 1:
        raise BenchError(f"the kit header sets MC_MM_SWITCH {count} times, not once")
    return f"{switched}\n.option seed={case.seed}\n"


def deck(case, columns, title="Bias transient into a stand-in of the core's reference diode"):
    case.check()
    if any(not name.startswith(("i(", "v(", "@")) for name in columns):
        raise BenchError("a saved column is no voltage, current or device value")
    if case.supply:
        supply = "Vdd vdd 0 pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in case.supply) + ")"
    else:
        supply = "Vdd vdd 0 {vdd}"
    if case.enable == "edge":
        enable = f"Ben en 0 V = v(vdd) * min(1, max(0, (time - {case.t_edge:.6g}) / {EN_RISE_S:.6g}))"
    else:
        enable = "Ben en 0 V = v(vdd)"
    lines = [title,
             "* Run folder files: header.spice (models, .temp, vdd) and bias.spice (the bias's netlist).",
             '.include "header.spice"', '.include "bias.spice"', "",
             "* SUPPLY AND ENABLE", supply, enable, "Vbias vdd vddb 0", "",
             "* STAND-IN OF THE CORE'S REFERENCE DIODE", *STAND_IN, "",
             f"{INSTANCE.upper()} vddb 0 en iref bias"]
    if case.initial:
        lines += ["", "* ZERO-CURRENT STATE",
                  ".ic " + " ".join(f"v({name})={volts:.6g}" for name, volts in case.initial)]
    saved = [CURRENT, SUPPLY, "v(vdd)", *columns]
    lines += ["", ".save " + " ".join(saved),
              f".tran {case.t_step:.6g} {case.t_stop:.6g} 0 {case.t_step:.6g}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata wave.txt " + " ".join(saved),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_run(folder, case, netlist_text, columns):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        (folder / "header.spice").write_text(header(case))
    except (ac.SimulationError, tank.TankError) as error:
        raise BenchError(str(error)) from None
    (folder / "bias.spice").write_text(netlist_text)
    return folder, deck(case, columns)


def check_output(code, output, folder, name=DECK):
    if code != 0:
        raise BenchError(f"ngspice: exit {code} in {folder}; see {name}.log")
    found = _ERRORS.search(output)
    if found:
        raise BenchError(f"ngspice: '{found.group(0).strip()}' in {folder}; see {name}.log")


def run(folder, case, netlist_text, columns=(), timeout=TIMEOUT_S):
    """The waveform of one transient and its wall time in seconds (one thread)."""
    folder, text = write_run(folder, case, netlist_text, columns)
    started = time.monotonic()
    try:
        code, output = ac.run_ngspice(folder, DECK, text, timeout=timeout)
    except ac.SimulationError as error:
        raise BenchError(str(error)) from None
    seconds = time.monotonic() - started
    check_output(code, output, folder)
    waveform = read(folder / "wave.txt", case.t_stop)
    return waveform, seconds


def read(path, t_stop):
    try:
        waveform = measure.read_waveform(path)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if waveform.time[-1] < t_stop * (1 - 1e-6):
        raise BenchError(f"{path}: the run ends at {waveform.time[-1] * 1e9:.3f} ns, short of "
                         f"{t_stop * 1e9:.3f} ns")
    return waveform


def column(waveform, name):
    try:
        return waveform.column(name)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


# MEASUREMENTS
def final_mean(time, values, window_s=FINAL_WINDOW_S):
    end = float(time[-1])
    if end - window_s <= time[0]:
        raise BenchError(f"a run of {end * 1e9:g} ns holds no final window of {window_s * 1e9:g} ns")
    return measure.mean_between(time, values, end - window_s, end)


def settled_from(time, values, final, tolerance=SETTLE_TOLERANCE):
    """The time from which values stay within tolerance of final to the end, interpolated at the band's
    edge; None where the last sample is outside."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    band = tolerance * abs(final)
    error = np.abs(values - final)
    outside = np.flatnonzero(error > band)
    if len(outside) == 0:
        return float(time[0])
    last = int(outside[-1])
    if last == len(values) - 1:
        return None
    before, after = error[last], error[last + 1]
    share = (before - band) / (before - after) if before != after else 1.0
    return float(time[last] + share * (time[last + 1] - time[last]))


@dataclass(frozen=True)
class Settling:
    final_a: float | None       # mean of the final window; None in the zero-current state
    settled_s: float | None     # time from which the current stays within 1 % of final; None where it does not
    reason: str | None          # why there is no value


def settling(time, current, end_margin_s=END_MARGIN_S, tolerance=SETTLE_TOLERANCE):
    current = np.abs(np.asarray(current, float))
    final = final_mean(time, current)
    if not math.isfinite(final):
        raise BenchError("the final current is no number")
    if final < LEAST_RUNNING_A:
        return Settling(None, None, f"the current ends at {final * 1e6:.3g} uA, the zero-current state")
    settled = settled_from(time, current, final, tolerance)
    if settled is None:
        return Settling(final, None, f"the current is more than {100 * tolerance:g} % from its final value at "
                                     "the run's end")
    if settled > time[-1] - end_margin_s:
        return Settling(final, None, f"the current settles {(time[-1] - settled) * 1e9:.1f} ns before the run's "
                                     f"end, within {end_margin_s * 1e9:g} ns of it")
    return Settling(final, settled, None)


def end_mean(waveform, name, window_s=FINAL_WINDOW_S):
    return final_mean(waveform.time, column(waveform, name), window_s)


# POWER-DOWN OPERATING POINT
def powerdown_deck(title="Bias with EN low, IREF pulled to VDD through a stand-in of the core's reference diode"):
    return "\n".join([title, '.include "header.spice"', '.include "bias.spice"', "",
                      "Vdd vdd 0 {vdd}", "Ven en 0 0", "Vbias vdd vddb 0", *STAND_IN,
                      f"{INSTANCE.upper()} vddb 0 en iref bias", "",
                      ".control", "op", "print all", ".endc", ".end"]) + "\n"


@dataclass(frozen=True)
class Powerdown:
    corner: str
    idd_a: float                # from VDD, the bias's port and IREF's sink together
    bias_a: float               # into the bias's VDD port
    iref_a: float               # through the stand-in into IREF
    nodes: dict                 # the bias's nodes (ngspice names) to volts


def printed_values(output):
    """Every 'name = number' line that ngspice's print all wrote, by lower-case name."""
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.#\[\]:-]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise BenchError(f"ngspice printed {match.group(1)} = {match.group(2)}, which is no number") from None
    return values


def read_powerdown(name, code, output, folder):
    check_output(code, output, folder, "bias_powerdown")
    values = printed_values(output)
    missing = [key for key in ("vdd#branch", "vbias#branch", "vsense#branch") if key not in values]
    if missing:
        raise BenchError(f"{folder}: ngspice printed no {', '.join(missing)}; see bias_powerdown.log")
    pattern = re.compile(rf"{INSTANCE}\.((xref|xopa)\.)?[a-z0-9_]+")
    nodes = {key: value for key, value in values.items() if pattern.fullmatch(key)}
    if not nodes:
        raise BenchError(f"{folder}: ngspice printed no node of the bias; see bias_powerdown.log")
    return Powerdown(name, -values["vdd#branch"], values["vbias#branch"], values["vsense#branch"], nodes)


def powerdown(folder, point, netlist_text, timeout=TIMEOUT_S):
    """The supply current and the node voltages of the bias with EN low at one corner."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        (folder / "header.spice").write_text(tank.header(point) + "\n")
        (folder / "bias.spice").write_text(netlist_text)
        code, output = ac.run_ngspice(folder, "bias_powerdown", powerdown_deck(), timeout=timeout)
    except (ac.SimulationError, tank.TankError) as error:
        raise BenchError(str(error)) from None
    return read_powerdown(point.name, code, output, folder)


# RESISTORS ALONE
RESISTORS = (("bias_ref", "XR2A"), ("bias_ref", "XR3A"), ("bias_ref", "XR1"))
RESISTOR_NETS = {"a": "a", "ta": "ta", "vss": "0", "b": "b", "e8": "e8"}


def resistor_deck(netlist_text, volts):
    """R2A, R3A and R1 as the netlist draws them, alone, with A, B and E8 held at volts (node to V)."""
    lines = ["Kit resistors of the bias alone at the bias's voltages", '.include "header.spice"', "",
             f"Va a 0 {volts['a']:.9g}", f"Vb b 0 {volts['b']:.9g}", f"Ve e8 0 {volts['e8']:.9g}"]
    for subckt, name in RESISTORS:
        words = instance(netlist_text, subckt, name)
        nets = [word.lower() for word in words[1:4]]
        unknown = [net for net in nets if net not in RESISTOR_NETS]
        if unknown:
            raise BenchError(f"{subckt}.{name} joins {', '.join(unknown)}, not the nets A, TA, B, E8 and VSS")
        lines.append(" ".join([words[0], *(RESISTOR_NETS[net] for net in nets), *words[4:]]))
    lines += ["", ".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Resistors:
    r2_ohm: float               # R2A and R3A in series
    r1_ohm: float
    tap: float                  # TA over A


def resistors(folder, point, netlist_text, volts, timeout=TIMEOUT_S):
    """R2 and R1 of the kit at the corner and at the bias's own voltages, from an operating point of the
    resistors alone."""
    if not volts["a"] > 0 or not volts["b"] > volts["e8"]:
        raise BenchError(f"A at {volts['a']:.4g} V and B over E8 at {volts['b'] - volts['e8']:.4g} V hold no "
                         "running bias")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        (folder / "header.spice").write_text(tank.header(point) + "\n")
        code, output = ac.run_ngspice(folder, "bias_resistors", resistor_deck(netlist_text, volts), timeout=timeout)
    except (ac.SimulationError, tank.TankError) as error:
        raise BenchError(str(error)) from None
    return read_resistors(code, output, folder, volts)


def read_resistors(code, output, folder, volts):
    check_output(code, output, folder, "bias_resistors")
    values = printed_values(output)
    missing = [key for key in ("va#branch", "vb#branch", "ta") if key not in values]
    if missing:
        raise BenchError(f"{folder}: ngspice printed no {', '.join(missing)}; see bias_resistors.log")
    if not (values["va#branch"] < 0 and values["vb#branch"] < 0):
        raise BenchError(f"{folder}: the resistors draw no current from A and B")
    return Resistors(volts["a"] / -values["va#branch"], (volts["b"] - volts["e8"]) / -values["vb#branch"],
                     values["ta"] / volts["a"])
