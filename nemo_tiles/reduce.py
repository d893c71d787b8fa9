"""Reduced extracted netlist: parallel kit devices merged with m=N, wiring resistance lumped per port and group."""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

OPEN_RATIO = 1e-9           # a branch under this share of the net's largest conductance is dropped as open
ROUND_OFF = 1e-9            # relative round-off allowed below zero in a spread resistor
SIZE_PARAMS = ("w", "l")
MOSFET_SIZE_PARAMS = ("w", "l", "nf")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")


class ReductionError(ValueError):
    pass


# PARSING
@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict            # name -> float
    line: int

    @property
    def mosfet(self):
        return len(self.nodes) == 4 and re.search(r"[np]fet", self.model) is not None

    @property
    def tag(self):
        return self.name.rsplit("__", 1)[1] if "__" in self.name else ""

    @property
    def count(self):
        return self.params.get("m", 1.0)


@dataclass
class Element:
    name: str
    first: str
    second: str
    value: float
    line: int


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def number(text, where):
    """A SPICE value with its scale suffix; trailing unit letters are ignored, as SPICE does."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ReductionError(f"{where}: '{text}' is no number")
    value = float(match.group(1))
    letters = match.group(2).lower()
    if letters.startswith("meg"):
        return value * SCALE["meg"]
    if letters and letters[0] in SCALE:
        return value * SCALE[letters[0]]
    return value


def _logical_lines(path, text):
    """(line number, text) of each statement, with '+' continuations joined and comments removed."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ReductionError(f"{path}:{index}: a continuation line with nothing to continue")
            lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([index, stripped])
    return lines


def read(path):
    """The one subcircuit of a flat SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise ReductionError(f"{path}: no such file")
    circuit = None
    finished = False
    for line, text in _logical_lines(path, path.read_text()):
        where = f"{path}:{line}"
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if circuit is not None:
                raise ReductionError(f"{where}: a second .subckt; a flat netlist holds one subcircuit")
            if len(fields) < 2:
                raise ReductionError(f"{where}: .subckt without a name")
            ports = [name for name in fields[2:] if "=" not in name]
            if len(set(ports)) != len(ports):
                raise ReductionError(f"{where}: a port is named twice in {' '.join(ports)}")
            circuit = Circuit(fields[1], ports)
        elif keyword == ".ends":
            if circuit is None:
                raise ReductionError(f"{where}: .ends before any .subckt")
            finished = True
        elif keyword == ".end":
            break
        elif circuit is None or finished:
            raise ReductionError(f"{where}: '{text[:60]}' lies outside the subcircuit")
        elif keyword[0] == "x":
            circuit.devices.append(_device(fields, where, line))
        elif keyword[0] in "rc":
            if len(fields) != 4:
                raise ReductionError(f"{where}: {fields[0]} has {len(fields)} fields; an R or C element has "
                                     "its name, two nodes and a value")
            element = Element(fields[0], fields[1], fields[2], number(fields[3], where), line)
            if keyword[0] == "r":
                if element.value <= 0:
                    raise ReductionError(f"{where}: {fields[0]} has a resistance of {fields[3]}; it must be above 0")
                circuit.resistors.append(element)
            else:
                circuit.capacitors.append(element)
        else:
            raise ReductionError(f"{where}: cannot read '{text[:60]}'; only X, R and C elements are reduced")
    if circuit is None:
        raise ReductionError(f"{path}: no .subckt")
    if not finished:
        raise ReductionError(f"{path}: .subckt {circuit.name} has no .ends")
    return circuit


def _device(fields, where, line):
    positional = [name for name in fields[1:] if "=" not in name]
    assigned = [name for name in fields[1:] if "=" in name]
    if fields[1 + len(positional):] != assigned:
        raise ReductionError(f"{where}: {fields[0]} has a node after its parameters")
    if len(positional) < 2:
        raise ReductionError(f"{where}: {fields[0]} has {len(positional)} fields before its parameters; a device "
                             "has at least one node and its model")
    params = {}
    for pair in assigned:
        name, value = pair.split("=", 1)
        if not name or name.lower() in params:
            raise ReductionError(f"{where}: {fields[0]} has a bad or repeated parameter '{pair}'")
        params[name.lower()] = number(value, where)
    if params.get("m", 1.0) <= 0 or params.get("m", 1.0) != round(params.get("m", 1.0)):
        raise ReductionError(f"{where}: {fields[0]} has m = {params['m']}; m counts devices")
    return Device(fields[0], positional[:-1], positional[-1], params, line)


# NETS
class _Union:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


@dataclass
class Net:
    name: str
    port: str               # "" for a net without a port
    nodes: list             # every input node of the net
    resistors: list


def nets(circuit, path="netlist"):
    """The connected components of the nodes through R elements, each named by its port or numbered."""
    union = _Union()
    order = {}

    def note(node):
        order.setdefault(node, len(order))
        union.find(node)

    for port in circuit.ports:
        note(port)
    for device in circuit.devices:
        for node in device.nodes:
            note(node)
    for element in circuit.resistors + circuit.capacitors:
        note(element.first)
        note(element.second)
    for element in circuit.resistors:
        union.join(element.first, element.second)

    members = defaultdict(list)
    for node in order:
        members[union.find(node)].append(node)
    taken = set(circuit.ports)
    found = {}
    index = 0
    for root, nodes in sorted(members.items(), key=lambda item: order[item[1][0]]):
        ports = [node for node in nodes if node in circuit.ports]
        if len(ports) > 1:
            raise ReductionError(f"{path}: ports {' and '.join(ports)} are shorted through the wiring resistance")
        if ports:
            name = ports[0]
        else:
            index += 1
            name = f"net{index}"
            while name in taken:
                index += 1
                name = f"net{index}"
        taken.add(name)
        found[root] = Net(name, ports[0] if ports else "", nodes, [])
    for element in circuit.resistors:
        found[union.find(element.first)].resistors.append(element)
    return {node: found[union.find(node)] for node in order}


# GROUPS
@dataclass
class Group:
    model: str
    tag: str
    sizes: tuple            # ((name, value), ...)
    nets: tuple             # net name of each terminal, drain and source in canonical order
    count: float = 0.0
    totals: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=lambda: defaultdict(set))      # terminal position -> input nodes
    first: str = ""

    @property
    def idle(self):
        return len(set(self.nets)) == 1


def groups(circuit, net_of):
    found = {}
    for device in circuit.devices:
        nodes = list(device.nodes)
        params = dict(device.params)
        size_names = MOSFET_SIZE_PARAMS if device.mosfet else SIZE_PARAMS
        if device.mosfet and net_of[nodes[0]].name > net_of[nodes[2]].name:
            nodes[0], nodes[2] = nodes[2], nodes[0]
            params = {SWAPPED.get(name, name): value for name, value in params.items()}
        count = params.pop("m", 1.0)
        sizes = tuple((name, params.pop(name)) for name in size_names if name in params)
        terminals = tuple(net_of[node].name for node in nodes)
        key = (device.model, device.tag, sizes, terminals, tuple(sorted(params)))
        group = found.get(key)
        if group is None:
            group = found[key] = Group(device.model, device.tag, sizes, terminals, first=device.name)
            group.totals = {name: 0.0 for name in params}
        group.count += count
        for name, value in params.items():
            group.totals[name] += value * count
        for position, node in enumerate(nodes):
            group.nodes[position].add(node)
    return list(found.values())


# RESISTOR NETWORKS
def _laplacian(net):
    index = {node: position for position, node in enumerate(net.nodes)}
    rows, columns, values = [], [], []
    for element in net.resistors:
        a, b = index[element.first], index[element.second]
        if a == b:
            continue
        g = 1.0 / element.value
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [g, g, -g, -g]
    size = len(net.nodes)
    return sparse.csr_matrix((values, (rows, columns)), shape=(size, size)), index


def _collapse(laplacian, sets):
    """The Laplacian with each set of node indices shorted into one node, those nodes first; and the
    column of each original node in the result."""
    size = laplacian.shape[0]
    column = np.full(size, -1)
    for position, members in enumerate(sets):
        column[list(members)] = position
    rest = np.flatnonzero(column < 0)
    column[rest] = len(sets) + np.arange(len(rest))
    aggregate = sparse.csr_matrix((np.ones(size), (np.arange(size), column)), shape=(size, len(sets) + len(rest)))
    return (aggregate.T @ laplacian @ aggregate).tocsc(), column


def kron(laplacian, sets):
    """Conductance matrix between the node sets, each set shorted, every other node eliminated."""
    collapsed, _ = _collapse(laplacian, sets)
    count = len(sets)
    boundary = collapsed[:count, :count].toarray()
    if collapsed.shape[0] == count:
        return boundary
    coupling = collapsed[count:, :count].toarray()
    interior = sparse_linalg.splu(collapsed[count:, count:].tocsc())
    return boundary - collapsed[:count, count:] @ interior.solve(coupling)


def _grounded_solve(laplacian, grounded, current):
    """Node voltages with the grounded nodes held at zero and the current vector fed in elsewhere."""
    free = np.setdiff1d(np.arange(laplacian.shape[0]), grounded)
    voltage = np.zeros(laplacian.shape[0])
    if free.size:
        reduced = laplacian[free][:, free].tocsc()
        voltage[free] = sparse_linalg.splu(reduced).solve(current[free])
    return voltage


def spread(laplacian, group_nodes, other_nodes):
    """R_uniform - R_shorted from one set of nodes to the others grounded, and both terms: R_uniform with
    every node of the set fed an equal share of the current, R_shorted with the set shorted."""
    group_nodes = sorted(group_nodes)
    other_nodes = sorted(other_nodes)
    current = np.zeros(laplacian.shape[0])
    current[group_nodes] = 1.0 / len(group_nodes)
    voltage = _grounded_solve(laplacian.tocsr(), other_nodes, current)
    uniform = float(np.mean(voltage[group_nodes]))
    if set(group_nodes) & set(other_nodes):
        shorted = 0.0
    else:
        collapsed, column = _collapse(laplacian, [group_nodes, other_nodes])
        current = np.zeros(collapsed.shape[0])
        current[0] = 1.0
        shorted = float(_grounded_solve(collapsed.tocsr(), [1], current)[0])
    return uniform - shorted, uniform, shorted


def clamp(value, uniform, shorted, where):
    """The spread resistor with round-off below zero taken as zero; a clearly negative one is an error,
    because Thomson's principle keeps R_uniform at or above R_shorted."""
    if value < -ROUND_OFF * max(uniform, shorted):
        raise ReductionError(f"{where}: the spread resistor came out {value:.3g} ohm (R_uniform {uniform:.6g}, "
                             f"R_shorted {shorted:.6g})")
    return max(value, 0.0)


# REDUCTION
@dataclass
class Summary:
    devices_in: int = 0
    instances_out: int = 0
    resistors_in: int = 0
    resistors_out: int = 0
    capacitors_in: int = 0
    capacitors_out: int = 0
    capacitors_dropped: int = 0
    capacitance_dropped: float = 0.0
    spreads: dict = field(default_factory=dict)         # (net, group index) -> ohm


def _clusters(terminals):
    """Terminals that share an input node joined into one supernode."""
    union = _Union()
    for index in range(len(terminals)):
        union.find(index)
    owner = {}
    for index, (_, nodes) in enumerate(terminals):
        for node in nodes:
            if node in owner:
                union.join(index, owner[node])
            owner[node] = index
    joined = defaultdict(list)
    for index in range(len(terminals)):
        joined[union.find(index)].append(index)
    return sorted(joined.values())


def reduce(circuit, path="netlist"):
    """The reduced circuit as (resistors, capacitors, instances, summary); resistors and capacitors are
    (node, node, value), instances (name, nodes, model, params)."""
    net_of = nets(circuit, path)
    found = groups(circuit, net_of)
    summary = Summary(len(circuit.devices), len(found), len(circuit.resistors), 0, len(circuit.capacitors))
    by_name = {}
    for net in net_of.values():
        by_name.setdefault(net.name, net)

    resistors = []
    first_node = {}
    instance_node = {}
    for net in by_name.values():
        names = iter(f"{net.name}__{index}" for index in range(1, 1 << 30))

        # A dummy, with every terminal on this one net, carries no current. Shorting its scattered nodes
        # would short the wiring between them, so it is left out and tied to the net's first node.
        terminals = [("port", {net.port})] if net.port else []
        terminals += [((number_, position), group.nodes[position]) for number_, group in enumerate(found)
                      if not group.idle for position, name in enumerate(group.nets) if name == net.name]
        if not terminals:
            first_node[net.name] = net.name
            continue
        clusters = _clusters(terminals)
        cluster_node = []
        for members in clusters:
            if net.port and 0 in members:
                cluster_node.append(net.port)
            elif not net.port and not cluster_node:
                cluster_node.append(net.name)
            else:
                cluster_node.append(next(names))
        first_node[net.name] = net.port or cluster_node[0]
        cluster_of = {member: position for position, members in enumerate(clusters) for member in members}

        if len(terminals) == 1 or not net.resistors:
            for index, (kind, _) in enumerate(terminals):
                if kind != "port":
                    instance_node[kind] = cluster_node[cluster_of[index]]
            continue

        laplacian, index_of = _laplacian(net)
        sets = [sorted({index_of[node] for member in members for node in terminals[member][1]})
                for members in clusters]
        conductance = kron(laplacian, sets)
        branches = [(a, b, -conductance[a, b]) for a in range(len(sets)) for b in range(a + 1, len(sets))]
        largest = max((g for _, _, g in branches), default=0.0)
        for a, b, g in branches:
            if largest > 0 and g >= OPEN_RATIO * largest:
                resistors.append((cluster_node[a], cluster_node[b], 1.0 / g))

        for index, (kind, nodes) in enumerate(terminals):
            if kind == "port":
                continue
            own = sorted(index_of[node] for node in nodes)
            others = sorted({index_of[node] for other, (_, members) in enumerate(terminals) if other != index
                             for node in members})
            value = clamp(*spread(laplacian, own, others), f"{path}: net {net.name}: {found[kind[0]].first}'s group")
            summary.spreads[kind] = value
            supernode = cluster_node[cluster_of[index]]
            if value > 0:
                node = next(names)
                resistors.append((supernode, node, value))
                instance_node[kind] = node
            else:
                instance_node[kind] = supernode

    # CAPACITORS
    summed = defaultdict(float)
    for element in circuit.capacitors:
        first, second = net_of[element.first], net_of[element.second]
        if first is second:
            summary.capacitors_dropped += 1
            summary.capacitance_dropped += element.value
            continue
        ends = tuple(sorted((first_node[first.name], first_node[second.name])))
        summed[ends] += element.value
    capacitors = [(a, b, value) for (a, b), value in summed.items()]

    # INSTANCES
    instances = []
    for number_, group in enumerate(found, 1):
        nodes = [instance_node.get((number_ - 1, position), first_node[net]) for position, net in enumerate(group.nets)]
        params = list(group.sizes)
        params += [(name, total / group.count) for name, total in sorted(group.totals.items())]
        params.append(("m", group.count))
        name = f"X{number_}" + (f"__{group.tag}" if group.tag else "")
        instances.append((name, nodes, group.model, params))

    summary.resistors_out = len(resistors)
    summary.capacitors_out = len(capacitors)
    return resistors, capacitors, instances, summary


# SERIES RESISTANCE
def port_resistance(circuit, path="netlist"):
    """For each port, the resistance through the wiring from the port to every device terminal on its net,
    other terminals open: {port: {(instance, terminal position): ohm}}."""
    net_of = nets(circuit, path)
    found = {}
    for port in circuit.ports:
        net = net_of[port]
        laplacian, index_of = _laplacian(net)
        figures = {}
        for device in circuit.devices:
            for position, node in enumerate(device.nodes):
                if net_of[node] is not net:
                    continue
                if node == port:
                    figures[(device.name, position)] = 0.0
                    continue
                current = np.zeros(len(net.nodes))
                current[index_of[node]] = 1.0
                voltage = _grounded_solve(laplacian, [index_of[port]], current)
                figures[(device.name, position)] = float(voltage[index_of[node]])
        found[port] = figures
    return found


def farthest(figures):
    """The terminal of greatest resistance and that resistance, from one port's entry of port_resistance."""
    if not figures:
        raise ReductionError("no device terminal lies on the port's net")
    key = max(figures, key=lambda name: (figures[name], name))
    return key, figures[key]


# OUTPUT
def _format(value):
    return f"{value:.9g}"


def write(circuit, reduced, source, target):
    resistors, capacitors, instances, summary = reduced
    lines = [f"* reduced by nemo_tiles.reduce from {source}",
             f"* {summary.devices_in} devices to {summary.instances_out} instances, {summary.resistors_in} resistors "
             f"to {summary.resistors_out}, {summary.capacitors_in} capacitors to {summary.capacitors_out} "
             f"({summary.capacitors_dropped} within one net dropped, {summary.capacitance_dropped * 1e15:.4g} fF)",
             f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for index, (a, b, value) in enumerate(resistors, 1):
        lines.append(f"Rw{index} {a} {b} {_format(value)}")
    for index, (a, b, value) in enumerate(capacitors, 1):
        lines.append(f"Cw{index} {a} {b} {_format(value)}")
    for name, nodes, model, params in instances:
        values = " ".join(f"{key}={_format(value)}" for key, value in params)
        lines.append(f"{name} {' '.join(nodes)} {model} {values}")
    lines.append(f".ends {circuit.name}")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(lines) + "\n")


def reduce_file(source, target):
    circuit = read(source)
    reduced = reduce(circuit, source)
    write(circuit, reduced, source, target)
    return reduced[3]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemo_tiles.reduce", description=__doc__)
    parser.add_argument("input", help="flat extracted subcircuit")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        summary = reduce_file(args.input, args.output)
    except (ReductionError, OSError) as error:
        print(f"nemo_tiles: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}: {summary.devices_in} devices to {summary.instances_out} instances, "
          f"{summary.resistors_in} resistors to {summary.resistors_out}, "
          f"{summary.capacitors_dropped} capacitors within one net dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
