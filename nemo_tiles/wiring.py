"""A cell's full extracted netlist from its drawn wiring network and Magic's "c" capacitances."""

import argparse
import sys
from pathlib import Path

from . import reduce
from .reduce import ReductionError


def _port(node, ports):
    """The port whose net holds a node of the wiring network (PORT or PORT__k)."""
    name = node.split("__", 1)[0]
    return name if name in ports else None


def _classes(devices, ports, where):
    counts = {}
    for device in devices:
        nets = []
        for node in device.nodes:
            port = _port(node, ports)
            if port is None:
                raise ReductionError(f"{where}: {device.name} has its terminal {node} on no port's net")
            nets.append(port)
        sizes = tuple(sorted((key, round(value, 6)) for key, value in device.params.items() if key in ("w", "l")))
        key = (device.model, tuple(nets), sizes)
        counts[key] = counts.get(key, 0) + device.count
    return counts


def full(wiring_path, magic_path, target):
    """Every unit and resistor of the wiring network with the capacitors of Magic's "c" netlist
    between the port nets. The two must hold the same ports and the same devices on them."""
    wiring = reduce.read(wiring_path)
    magic = reduce.read(magic_path)
    if magic.name != wiring.name:
        raise ReductionError(f"{magic_path}: subcircuit {magic.name}, not {wiring.name}")
    if sorted(magic.ports) != sorted(wiring.ports):
        raise ReductionError(f"{magic_path}: ports {' '.join(magic.ports)}, not {' '.join(wiring.ports)}")
    if magic.resistors:
        raise ReductionError(f"{magic_path}: holds {len(magic.resistors)} resistors; the capacitances must come "
                             f"from a \"c\" extraction")
    if wiring.capacitors:
        raise ReductionError(f"{wiring_path}: a wiring network holds no capacitor, found {len(wiring.capacitors)}")
    drawn = _classes(wiring.devices, wiring.ports, wiring_path)
    extracted = _classes(magic.devices, magic.ports, magic_path)
    if drawn != extracted:
        missing = sorted(set(drawn.items()) ^ set(extracted.items()))
        raise ReductionError(f"{magic_path}: Magic's devices differ from the wiring network's "
                             f"(first difference {missing[0]})")
    for capacitor in magic.capacitors:
        for node in (capacitor.first, capacitor.second):
            if node not in wiring.ports:
                raise ReductionError(f"{magic_path} line {capacitor.line}: {capacitor.name} ends on {node}, "
                                     f"which is no port")

    lines = Path(wiring_path).read_text().splitlines()
    end = next((index for index, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if end is None:
        raise ReductionError(f"{wiring_path}: no .ends line")
    added = [f"* capacitances from Magic's \"c\" extraction in {magic_path}"]
    added += [f"Cm{index} {capacitor.first} {capacitor.second} {capacitor.value:.9g}"
              for index, capacitor in enumerate(magic.capacitors, 1)]
    text = [f"* full netlist written by nemo_tiles.wiring from {wiring_path} and {magic_path}"]
    text += lines[:end] + added + lines[end:]
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(text) + "\n")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemo_tiles.wiring", description=__doc__)
    parser.add_argument("wiring", help="the cell's wiring network, from the build")
    parser.add_argument("magic", help="Magic's \"c\" netlist of the same cell")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        full(args.wiring, args.magic, args.output)
    except (ReductionError, OSError) as error:
        print(f"nemo_tiles: {error}", file=sys.stderr)
        return 1
    print(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
