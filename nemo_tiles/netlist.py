"""SPICE subcircuits written from the placement that draws the layout."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    nodes: tuple        # drain, gate, source, bulk for a MOSFET
    params: tuple       # ((name, value), ...)


def _value(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") if isinstance(value, float) else str(value)


def subcircuit(name, ports, instances, comment=None):
    """One .subckt with every device written out; no instance carries m=."""
    lines = []
    if comment:
        lines.append(f"* {comment}")
    lines.append(f".subckt {name} {' '.join(ports)}")
    for instance in instances:
        if any(key == "m" for key, _ in instance.params):
            raise ValueError(f"netlist: instance {instance.name} carries m=; repeat the instance instead")
        params = " ".join(f"{key}={_value(value)}" for key, value in instance.params)
        lines.append(f"{instance.name} {' '.join(instance.nodes)} {instance.model} {params}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
