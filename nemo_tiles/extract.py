"""Magic's extraction of a built cell, flattened, in batch Tcl: "c" for capacitance, "rc" with wiring resistance."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from . import kit as kitmod

TIMEOUT_S = 900
MODES = ("c", "rc")


class ExtractError(RuntimeError):
    pass


# FLAT LAYOUT
def flatten(gds, cell, target):
    """The cell with every level of its hierarchy pushed into its own top cell, alone in target."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractError(f"extraction: cannot read {gds} ({error})") from error
    top = layout.cell(cell)
    if top is None:
        raise ExtractError(f"extraction: {gds} holds no cell {cell}")
    top.flatten(-1, True)
    for other in [index for index in layout.each_cell_top_down() if index != top.cell_index()]:
        layout.delete_cell(other)
    layout.write(str(target))


# BATCH SCRIPT
def script(gds, cell, mode):
    if mode not in MODES:
        raise ExtractError(f"extraction: mode '{mode}'; the modes are {', '.join(MODES)}")
    lines = [
        "crashbackups stop",
        "drc off",
        "if {[catch {",
        f"  gds read {{{gds}}}",
        f"  if {{[cellname list exists {cell}] eq 0}} {{ error {{the cell {cell} was not read}} }}",
        f"  load {cell}",
        "  select top cell",
        "  expand",
        "  extract do local",
        "  ext2spice lvs",
        "  ext2spice hierarchy off",
        "  ext2spice subcircuit top on",
        "  ext2spice cthresh 0",
    ]
    if mode == "rc":
        lines += [
            "  extresist simplify off",
            "  port makeall",
            "  extract all",
            "  extresist threshold 0",
            "  extresist tolerance 1e-6",
            "  extresist all",
            "  ext2spice extresist on",
        ]
    else:
        lines += ["  extract no resistance", "  extract all"]
    lines += [
        f"  ext2spice -o {{{cell}.spice}}",
        "} message]} { puts \"NEMO_FAILED $message\" } else { puts \"NEMO_EXTRACTED\" }",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


# PORT ORDER
def schematic_ports(path, cell):
    """Ports of the cell's .subckt line in a SPICE file, '+' continuations included."""
    for line in _joined(Path(path).read_text()):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field]
    raise ExtractError(f"extraction: {path} has no .subckt {cell}")


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _order_ports(netlist, cell, ports):
    """The .subckt line rewritten with the ports in the order given. Only the names on that line move,
    so every connection stays as it is."""
    lines = netlist.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    found = _joined("\n".join(lines[start:end]))[0].split()[2:]
    if sorted(found) != sorted(ports):
        raise ExtractError(f"extraction: {netlist} has ports {' '.join(found)}; the schematic has {' '.join(ports)}")
    lines[start:end] = [f".subckt {cell} {' '.join(ports)}"]
    netlist.write_text("\n".join(lines) + "\n")


# RUN
def extract(gds, cell, folder, mode="rc", ports=None, kit=None):
    """Magic's flat netlist of cell from gds, in mode "c" or "rc", written to folder/CELL.spice.
    With ports given, its .subckt line takes that order."""
    kit = kit or kitmod.load()
    gds = Path(gds)
    if not gds.is_file():
        raise ExtractError(f"extraction: {gds} does not exist")
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    flat = folder / f"{cell}.gds"
    flatten(gds, cell, flat)
    tcl = folder / "extract.tcl"
    tcl.write_text(script(flat, cell, mode))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(tcl)]
    (folder / "command").write_text(" ".join(command) + "\n")
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise ExtractError(f"magic: cannot start ({error})") from error
    except subprocess.TimeoutExpired as error:
        raise ExtractError(f"magic: no answer in {TIMEOUT_S} s extracting {cell} ({mode})") from error
    log = folder / "magic.out"
    log.write_text(result.stdout + result.stderr)
    if result.returncode < 0:
        raise ExtractError(f"magic: killed by signal {-result.returncode} extracting {cell} ({mode}); see {log}")
    if result.returncode != 0:
        raise ExtractError(f"magic: exit {result.returncode} extracting {cell} ({mode}); see {log}")
    failed = re.search(r"^NEMO_FAILED (.*)$", result.stdout, re.M)
    if failed:
        raise ExtractError(f"magic: extraction of {cell} ({mode}) failed: {failed.group(1)}")
    if not re.search(r"^NEMO_EXTRACTED$", result.stdout, re.M):
        raise ExtractError(f"magic: extraction of {cell} ({mode}) did not finish; see {log}")
    netlist = folder / f"{cell}.spice"
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise ExtractError(f"magic: no netlist written for {cell} ({mode}); see {log}")
    if not re.search(rf"^\.subckt {re.escape(cell)}(\s|$)", netlist.read_text(), re.M):
        raise ExtractError(f"magic: {netlist} holds no subcircuit {cell}")
    if ports is not None:
        _order_ports(netlist, cell, list(ports))
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemo_tiles.extract", description=__doc__)
    parser.add_argument("gds", nargs="+", help="built layouts, one cell each, named CELL.gds")
    parser.add_argument("--mode", choices=MODES, default="rc")
    parser.add_argument("--out", default="build/extract", help="one run folder a cell is made under it")
    parser.add_argument("--schematics", help="folder of CELL.spice whose port order the netlist takes")
    args = parser.parse_args(argv)
    for gds in map(Path, args.gds):
        cell = gds.stem
        try:
            ports = schematic_ports(Path(args.schematics) / f"{cell}.spice", cell) if args.schematics else None
            netlist = extract(gds, cell, Path(args.out) / cell, args.mode, ports)
        except (ExtractError, kitmod.KitError, OSError) as error:
            print(f"nemo_tiles: {error}", file=sys.stderr)
            return 1
        print(f"{cell}: {netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
