"""Devices drawn by Magic's generators in batch Tcl, cached, with terminals taken from Magic's extraction."""

import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit as kitmod

TIMEOUT_S = 600


class MagicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Request:
    device: str       # kit model name, such as sky130_fd_pr__nfet_01v8
    params: tuple     # ((name, value), ...) merged over the generator's defaults

    @classmethod
    def make(cls, device, **params):
        return cls(device, tuple(sorted((k, _tcl_value(v)) for k, v in params.items())))


def _tcl_value(value):
    if isinstance(value, float):
        text = f"{value:.4f}".rstrip("0").rstrip(".")
        return text or "0"
    return str(value)


@dataclass
class Device:
    """One drawn device: its GDS, its top cell and the nodes and devices that Magic extracted."""
    request: Request
    cell: str
    gds: Path
    nodes: dict       # name -> {"layer": magic type, "x": um, "y": um}
    devices: list     # [{"model", "w", "l", "x", "y", "gate", "terminals"}]


# TOOL VERSIONS
def _file_digest(path, digest):
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)


def tool_versions(kit):
    """A digest of Magic's executable and the kit's generator and technology files."""
    digest = hashlib.sha256()
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic: not found on PATH")
    magic = Path(os.path.realpath(magic))
    _file_digest(magic, digest)
    library = magic.parent.parent / "lib" / "magic" / "tcl" / "tclmagic.so"
    if library.is_file():
        _file_digest(library, digest)
    for source in kit.generator_sources:
        _file_digest(source, digest)
    return digest.hexdigest()


def request_key(request, versions):
    text = json.dumps([request.device, list(request.params), versions])
    return hashlib.sha256(text.encode()).hexdigest()[:16]


# BATCH SCRIPT
def _script(jobs):
    lines = ["drc off", "snap internal"]
    for key, request, folder in jobs:
        params = " ".join(f"{name} {value}" for name, value in request.params)
        cell = f"dev_{key}"
        lines += [
            f"if {{[catch {{",
            f"  cd {{{folder}}}",
            f"  load {cell} -silent",
            "  box values 0 0 0 0",
            f"  set merged [dict merge [sky130::{request.device}_defaults] {{{params}}}]",
            f"  sky130::{request.device}_draw $merged",
            # Extraction comes first: after a gds write Magic finds no device in a res_xhigh_po unit.
            # A kit cell that a fixed device uses is extracted into the run's folder, never into the kit.
            f"  extract path {{{folder}}}",
            "  extract all",
            f"  gds write {{{folder}/{cell}.gds}}",
            f"}} message]}} {{ puts \"NEMO_FAILED {key} $message\" }} else {{ puts \"NEMO_DRAWN {key}\" }}",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def _run_magic(kit, jobs, workdir):
    script = Path(workdir) / "draw.tcl"
    script.write_text(_script(jobs))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)]
    try:
        result = subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise MagicError(f"magic: cannot start ({error})") from error
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"magic: no answer in {TIMEOUT_S} s") from error
    (Path(workdir) / "magic.out").write_text(result.stdout + result.stderr)
    failed = re.findall(r"^NEMO_FAILED (\S+) (.*)$", result.stdout, re.M)
    if failed:
        key, message = failed[0]
        raise MagicError(f"magic: the generator failed on device {key}: {message}")
    drawn = set(re.findall(r"^NEMO_DRAWN (\S+)$", result.stdout, re.M))
    for key, request, folder in jobs:
        if key not in drawn:
            raise MagicError(f"magic: exit {result.returncode}, device {key} ({request.device}) was not drawn")


# EXTRACTION
def parse_ext(path):
    """Nodes and devices of a Magic .ext file, in um, with those of the cells that it uses."""
    view = _parse_ext(Path(path))
    if not view["devices"]:
        raise MagicError(f"extraction: {path} holds no device")
    return view


def _parse_ext(path, depth=0):
    text = Path(path).read_text()
    scale = re.search(r"^scale (\S+) (\S+) (\S+)$", text, re.M)
    if not scale:
        raise MagicError(f"extraction: {path} has no scale line")
    unit = float(scale.group(3)) * 1e-8
    nodes = {}
    devices = []
    for line in text.splitlines():
        if line.startswith("node ") or line.startswith("substrate "):
            fields = _split(line)
            nodes[fields[1]] = {"layer": fields[6], "x": int(fields[4]) * unit, "y": int(fields[5]) * unit}
        elif line.startswith("use "):
            _use(path, line, unit, depth, nodes, devices)
        elif line.startswith("device "):
            fields = _split(line)
            if fields[2] in kitmod.BIPOLAR_MODELS:
                devices.append(_bipolar(path, fields, unit))
                continue
            params = {}
            index = 7
            while "=" in fields[index]:
                name, value = fields[index].split("=", 1)
                params[name] = value
                index += 1
            substrate = fields[index]
            terminals = fields[index + 1::3]
            if fields[1] == "csubckt":
                # A capacitor has two terminals, its top plate first; the top plate takes the gate's place.
                terminals = terminals[:1] + terminals
            if fields[1] == "rsubckt":
                # A resistor's body takes the gate's place. Magic gives its l alone, the width is in the model's name.
                params.setdefault("w", "0")
            least = 2 if fields[1] == "subckt" else 3        # a varactor is its gate and its well
            if len(terminals) < least:
                raise MagicError(f"extraction: device line with {len(terminals)} terminals in {path}")
            devices.append({
                "model": fields[2],
                "x": int(fields[3]) * unit,
                "y": int(fields[4]) * unit,
                "l": int(params["l"]) * unit,
                "w": int(params["w"]) * unit,
                "substrate": substrate,
                "gate": terminals[0],
                "terminals": terminals[1:3],
            })
    return {"nodes": nodes, "devices": devices}


# BIPOLARS AND USED CELLS IN AN EXTRACTION
USE_DEPTH = 4


def _bipolar(path, fields, unit):
    """A bipolar's device line: its region (the base), one terminal (the emitter) and the substrate
    (the collector), as the kit's technology file declares the pnp; no l or w, the emitter's area instead."""
    index = 7
    while index < len(fields) and "=" in fields[index]:
        index += 1
    groups = [fields[start:start + 3] for start in range(index + 1, len(fields), 3)]
    if len(groups) != 3 or any(len(group) != 3 for group in groups):
        raise MagicError(f"extraction: bipolar {fields[2]} in {path} has {len(groups)} terminals, not base, "
                         "emitter and collector")
    (base, _, _), (emitter, _, sizes), (collector, _, _) = groups
    area, _, perimeter = sizes.partition(",")
    try:
        area, perimeter = int(area) * unit * unit, int(perimeter or 0) * unit
    except ValueError:
        raise MagicError(f"extraction: bipolar {fields[2]} in {path}: emitter size '{sizes}' is no area") from None
    return {"model": fields[2], "kind": "bipolar", "x": int(fields[3]) * unit, "y": int(fields[4]) * unit,
            "l": None, "w": None, "area": area, "perimeter": perimeter, "substrate": fields[index],
            "base": base, "emitter": emitter, "collector": collector,
            "gate": base, "terminals": [emitter, collector]}


def _use(path, line, unit, depth, nodes, devices):
    """Nodes and devices of a used cell, read from its .ext beside path, named by the use and moved into
    the parent's coordinates (Magic's transform a b c d e f: x' = a x + b y + c, y' = d x + e y + f)."""
    fields = _split(line)
    if len(fields) < 9:
        raise MagicError(f"extraction: use line with {len(fields)} fields in {path}")
    cell, name = fields[1], fields[2]
    if "[" in name:
        raise MagicError(f"extraction: {path} uses an array of {cell}, which this reader does not expand")
    if depth >= USE_DEPTH:
        raise MagicError(f"extraction: {path} uses cells more than {USE_DEPTH} deep")
    child = Path(path).parent / f"{cell}.ext"
    if not child.is_file():
        raise MagicError(f"extraction: {path} uses {cell}, but {child} was not written")
    a, b, c, d, e, f = (int(value) for value in fields[3:9])
    sub = _parse_ext(child, depth + 1)

    def moved(x, y):
        return a * x + b * y + c * unit, d * x + e * y + f * unit

    for node, entry in sub["nodes"].items():
        x, y = moved(entry["x"], entry["y"])
        nodes[f"{name}/{node}"] = dict(entry, x=x, y=y)
    for device in sub["devices"]:
        x, y = moved(device["x"], device["y"])
        renamed = dict(device, x=x, y=y, gate=f"{name}/{device['gate']}",
                       terminals=[f"{name}/{terminal}" for terminal in device["terminals"]])
        for key in ("base", "emitter", "collector"):
            if key in device:
                renamed[key] = f"{name}/{device[key]}"
        devices.append(renamed)


def _split(line):
    return [field.strip('"') for field in re.findall(r'"[^"]*"|\S+', line)]


# CACHE
def draw(kit, requests, cache_dir):
    """Each request drawn once: cached devices are read back, the rest drawn in one Magic run."""
    cache_dir = Path(cache_dir).resolve()
    cache_dir.mkdir(parents=True, exist_ok=True)
    versions = tool_versions(kit)
    keyed = {request: request_key(request, versions) for request in dict.fromkeys(requests)}
    missing = [(key, request, cache_dir / key) for request, key in keyed.items()
               if not (cache_dir / key / "view.json").is_file()]
    if missing:
        with tempfile.TemporaryDirectory(dir=cache_dir, prefix="run.") as workdir:
            jobs = []
            for key, request, final in missing:
                folder = Path(workdir) / key
                folder.mkdir()
                jobs.append((key, request, folder))
            _run_magic(kit, jobs, workdir)
            for key, request, folder in jobs:
                _store(key, request, folder, cache_dir / key)
    return {request: _load(request, key, cache_dir / key) for request, key in keyed.items()}


def _store(key, request, folder, final):
    cell = f"dev_{key}"
    gds = folder / f"{cell}.gds"
    ext = folder / f"{cell}.ext"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise MagicError(f"magic: no GDS written for {request.device} {dict(request.params)}")
    if not ext.is_file():
        raise MagicError(f"magic: no extraction written for {request.device} {dict(request.params)}")
    view = parse_ext(ext)
    view.update({"device": request.device, "params": dict(request.params), "cell": cell})
    final.mkdir(parents=True, exist_ok=True)
    shutil.copy(gds, final / f"{cell}.gds")
    for written in folder.glob("*.ext"):           # the device's own and those of kit cells that it uses
        shutil.copy(written, final / written.name)
    (final / "view.json").write_text(json.dumps(view, indent=1))


def _load(request, key, folder):
    view = json.loads((folder / "view.json").read_text())
    return Device(request, view["cell"], folder / f"{view['cell']}.gds", view["nodes"], view["devices"])


# TERMINAL SHAPES
_START_LAYER = {"ndif": "diff", "pdif": "diff", "ndiff": "diff", "pdiff": "diff", "p": "poly", "poly": "poly",
                "xpc": "poly"}
_STACK = [("licon", "li"), ("mcon", "met1")]


def _nearest(region, box):
    pieces = list(region.each())
    if not pieces:
        return db.Region()
    centre = box.center()
    return db.Region(min(pieces, key=lambda polygon: polygon.bbox().center().sq_distance(centre)))


def terminal_shapes(device, layout=None):
    """For each extracted node of a device, the met1 boxes that reach it through licon, li and mcon."""
    layout = layout or db.Layout()
    if layout.cell(device.cell) is None:
        layout.read(str(device.gds))
    cell = layout.cell(device.cell)
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*kitmod.LAYERS[name])
        return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()

    # A poly resistor's body is cut out, so that each end is a poly shape of its own.
    poly = (region("poly") - region("poly_res")).merged()
    diff = region("diff").merged()
    starts = {"poly": poly, "diff": (diff - poly).merged()}
    cuts = {name: region(name) for name in ("licon", "li", "mcon", "met1")}
    shapes = {}
    for name, node in device.nodes.items():
        start = _START_LAYER.get(node["layer"])
        if start is None:
            continue
        probe = db.Region(db.Box(round(node["x"] / dbu), round(node["y"] / dbu),
                                 round(node["x"] / dbu) + 1, round(node["y"] / dbu) + 1))
        reached = starts[start].interacting(probe)
        if reached.is_empty() and node["layer"] == "xpc":
            # Magic's resistor ends start 0.08 um inside the GDS body marker that is cut out above.
            reached = _nearest(starts[start], probe.bbox())
        if reached.is_empty():
            raise MagicError(f"extraction: node {name} of {device.cell} lies on no {start} shape")
        for cut, metal in _STACK:
            reached = cuts[metal].interacting(cuts[cut].interacting(reached))
        shapes[name] = [polygon.bbox().to_dtype(dbu) for polygon in reached.merged().each()]
    return layout, shapes
