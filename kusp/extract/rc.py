import collections

import numpy as np

from .fingers import JUNCTION, ReduceError, combine, number

MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}
MERGE_OHMS = 4.0  # fingers' drains, sources and bulks this near one another are one device
GATE_MERGE_OHMS = 60.0
DROP_OHMS = 1e3  # mesh resistors over this may go
TOLERANCE = 0.01  # of each kept node's resistance to its net's reference
FLOOR_OHMS = 1e-3
OPEN_OHMS = 1e12  # Magic's open resistors and signoff's shunt


def net_of(node):
    return node.split("__", 1)[0].lower()


# READING


def parse(text):
    """(lines up to .subckt, ports, items) of a flat extracted netlist; an item is
    [kind, name, nodes, value, tail], kind R, C or X, tail the model and parameters of an X."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ReduceError("the netlist continues a line with '+', which this reduction does not read")
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise ReduceError(f"the netlist holds {len(starts)} .subckt lines, not one")
    ports = lines[starts[0]].split()[2:]
    items = []
    for line in lines[starts[0] + 1 :]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".ends":
            return lines[: starts[0] + 1], ports, items
        kind = words[0][0].upper()
        if kind in "RC":
            if len(words) != 4:
                raise ReduceError(f"'{line}' is not two nodes and a value")
            value = number(words[3])
            if value <= 0:
                raise ReduceError(f"'{line}' has no positive value")
            items.append([kind, words[0], words[1:3], value, ""])
        elif kind == "X":
            model = next((index for index, word in enumerate(words) if word.lower() in MODELS), None)
            if model is None or model - 1 != MODELS[words[model].lower()]:
                raise ReduceError(f"'{line}' is not a device of {', '.join(MODELS)}")
            items.append(["X", words[0], words[1:model], None, " ".join(words[model:])])
        else:
            raise ReduceError(f"'{line}' is not read by this reduction")
    raise ReduceError("the .subckt has no .ends")


# NETWORKS


def laplacian(nodes, edges):
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for (a, b), conductance in edges.items():
        i, j = index[a], index[b]
        matrix[i, i] += conductance
        matrix[j, j] += conductance
        matrix[i, j] -= conductance
        matrix[j, i] -= conductance
    return matrix, index


def joined(edges, start):
    """The nodes that resistors join to start."""
    around = collections.defaultdict(list)
    for a, b in edges:
        around[a].append(b)
        around[b].append(a)
    found, stack = {start}, [start]
    while stack:
        for other in around[stack.pop()]:
            if other not in found:
                found.add(other)
                stack.append(other)
    return found


def to_reference(nodes, edges, reference, wanted):
    """{node: ohms} from each wanted node to reference; inf where no resistor path joins them."""
    reach = joined(edges, reference)
    nodes = [node for node in nodes if node in reach]
    matrix, index = laplacian(nodes, {key: value for key, value in edges.items() if key[0] in reach})
    rest = [position for position in range(len(nodes)) if position != index[reference]]
    inverse = np.linalg.inv(matrix[np.ix_(rest, rest)]) if rest else np.zeros((0, 0))
    where = {position: row for row, position in enumerate(rest)}
    result = {}
    for node in wanted:
        if node == reference:
            result[node] = 0.0
        elif node not in reach:
            result[node] = float("inf")
        else:
            result[node] = float(inverse[where[index[node]], where[index[node]]])
    return result


class Net:
    """One net's resistors as conductances between its nodes."""

    def __init__(self, name, resistors, nodes):
        self.name = name
        self.edges = collections.defaultdict(float)
        found = set(nodes)
        for a, b, ohms in resistors:
            found |= {a, b}
            if a != b:
                self.edges[tuple(sorted((a, b)))] += 1.0 / ohms
        self.nodes = sorted(found)
        matrix, self.index = laplacian(self.nodes, self.edges)
        self.pinv = np.linalg.pinv(matrix)
        self.diagonal = np.diag(matrix)

    def access(self, node):
        """A node's resistance to its neighbours tied together: a finger terminal's own contacts."""
        conductance = self.diagonal[self.index[node]]
        return 1.0 / conductance if conductance > 0 else 0.0

    def apart(self, a, b):
        """The resistance between two nodes past each one's access resistance."""
        if a == b:
            return 0.0
        i, j = self.index[a], self.index[b]
        return self.pinv[i, i] + self.pinv[j, j] - 2 * self.pinv[i, j] - self.access(a) - self.access(b)


# FINGERS


def device_key(nodes, tail):
    words = tail.split()
    others = tuple(sorted(word.lower() for word in words[1:] if word.split("=")[0].lower() not in (*JUNCTION, "m")))
    drain, gate, source, bulk = nodes
    return (words[0].lower(), others, net_of(gate), net_of(bulk), frozenset((net_of(drain), net_of(source))))


def merge_fingers(items, nets, merge, gate_merge):
    """{node: node it is shorted to} for the fingers of each device that lie within merge
    ohms of one another on drain, source and bulk and gate_merge on the gate, every pair of a
    group (complete linkage), and (groups, fingers)."""
    devices = collections.defaultdict(list)
    for kind, name, nodes, value, tail in items:
        if kind == "X" and len(nodes) == 4:
            devices[device_key(nodes, tail)].append(nodes)

    def near(a, b, limit):
        if a == b:
            return True
        net = nets.get(net_of(a))
        if net is None or a not in net.index or b not in net.index:
            return False
        return net.apart(a, b) <= limit

    def aligned(first, other):
        drain, gate, source, bulk = other
        if net_of(drain) != net_of(first[0]):
            drain, source = source, drain
        elif net_of(first[0]) == net_of(first[2]) and not near(first[0], drain, merge) and near(first[0], source, merge):
            drain, source = source, drain
        return [drain, gate, source, bulk]

    limits = (merge, gate_merge, merge, merge)
    rename = {}
    count = 0
    for fingers in devices.values():
        groups = []
        for finger in fingers:
            for group in groups:
                candidate = aligned(group[0], finger)
                if all(all(near(x, y, limit) for x, y, limit in zip(aligned(group[0], member), candidate, limits)) for member in group):
                    group.append(finger)
                    break
            else:
                groups.append([finger])
        count += len(groups)
        for group in groups:
            for member in group[1:]:
                for node, head in zip(aligned(group[0], member), group[0]):
                    if node != head:
                        rename.setdefault(node, head)

    def final(node):
        seen = set()
        while node in rename and node not in seen:
            seen.add(node)
            node = rename[node]
        return node

    # A node that bears its net's own name stands for its group, since benches probe it.
    members = collections.defaultdict(set)
    for node in rename:
        members[final(node)].add(node)
    result = {}
    for head, group in members.items():
        bare = sorted(node for node in group | {head} if "__" not in node)
        stand = bare[0] if bare else head
        for node in group | {head}:
            if node != stand:
                result[node] = stand
    return result, (count, sum(len(fingers) for fingers in devices.values()))


# ELIMINATION


def eliminate(nodes, edges, held, follow):
    """Inner nodes eliminated exactly (star to mesh), always the one that adds fewest
    resistors, while none adds any; follow maps each to the neighbour it follows most."""
    adjacency = collections.defaultdict(dict)
    for (a, b), conductance in edges.items():
        adjacency[a][b] = conductance
        adjacency[b][a] = conductance
    inner = {node for node in nodes if node not in held}

    def added(node):
        around = list(adjacency[node])
        missing = sum(1 for i in range(len(around)) for j in range(i + 1, len(around)) if around[j] not in adjacency[around[i]])
        return missing - len(around)

    while True:
        candidates = sorted((added(node), node) for node in inner if adjacency[node])
        if not candidates or candidates[0][0] > 0:
            break
        node = candidates[0][1]
        around = list(adjacency[node].items())
        total = sum(conductance for _, conductance in around)
        follow[node] = max(around, key=lambda pair: pair[1])[0]
        for i in range(len(around)):
            for j in range(i + 1, len(around)):
                (a, ga), (b, gb) = around[i], around[j]
                adjacency[a][b] = adjacency[a].get(b, 0.0) + ga * gb / total
                adjacency[b][a] = adjacency[a][b]
        for other, _ in around:
            del adjacency[other][node]
        del adjacency[node]
        inner.discard(node)
    left = sorted(set(nodes) - {node for node in follow if node in set(nodes)})
    return left, {(a, b): conductance for a in adjacency for b, conductance in adjacency[a].items() if a < b}


def sparsify(nodes, edges, reference, kept, baseline, drop, tolerance):
    """edges without as many of the resistors over drop ohms, weakest first, as keep every kept
    node's resistance to reference within tolerance of baseline: (edges, dropped)."""
    candidates = sorted((conductance, key) for key, conductance in edges.items() if 1.0 / conductance > drop)

    def error(count):
        trial = dict(edges)
        for _, key in candidates[:count]:
            del trial[key]
        after = to_reference(nodes, trial, reference, kept)
        return trial, max((abs(after[node] - baseline[node]) / max(baseline[node], FLOOR_OHMS) for node in kept), default=0.0)

    trial, worst = error(len(candidates))
    if worst <= tolerance:
        return trial, len(candidates)
    low, high, best = 0, len(candidates) - 1, dict(edges)
    while low < high:
        middle = (low + high + 1) // 2
        trial, worst = error(middle)
        if worst <= tolerance:
            low, best = middle, trial
        else:
            high = middle - 1
    return best, low


def reference_of(name, nodes, edges, kept, ports):
    """The net's pin, or else its kept node nearest to all others."""
    pin = next((node for node in kept if node in ports and node.lower() == name), None)
    if pin is not None:
        return pin
    matrix, index = laplacian(nodes, edges)
    pinv = np.linalg.pinv(matrix)
    spots = [index[node] for node in kept]
    diagonal = np.diag(pinv)[spots]
    apart = diagonal[:, None] + diagonal[None, :] - 2 * pinv[np.ix_(spots, spots)]
    return kept[int(np.argmin(apart.max(axis=1)))]


# REDUCTION


def reduce_rc(text, merge=MERGE_OHMS, gate_merge=GATE_MERGE_OHMS, drop=DROP_OHMS, tolerance=TOLERANCE):
    """An "rc" extraction reduced: (netlist text, report)."""
    head, ports, items = parse(text)

    # Wiring resistors by net
    wires = collections.defaultdict(list)
    rest = []
    for item in items:
        kind, name, nodes, value, tail = item
        if kind == "R" and "0" not in nodes:
            if net_of(nodes[0]) != net_of(nodes[1]):
                raise ReduceError(f"{name} joins {nodes[0]} and {nodes[1]} of two nets")
            if value < OPEN_OHMS:
                wires[net_of(nodes[0])].append((nodes[0], nodes[1], value))
            continue
        if kind == "X" and len(nodes) == 4 and len({net_of(node) for node in nodes}) == 1:
            continue  # a shorted dummy, which LVS drops too
        if kind == "X" and len(nodes) == 3 and net_of(nodes[0]) == net_of(nodes[1]):
            continue  # a dummy resistor segment, both ends on one floating net
        rest.append(item)

    # Kept nodes: every terminal but a bulk, which carries no current
    present = collections.defaultdict(set)
    held = collections.defaultdict(set)
    for kind, name, nodes, value, tail in rest:
        for position, node in enumerate(nodes):
            if node == "0":
                continue
            present[net_of(node)].add(node)
            bulk = (kind == "X" and len(nodes) in (3, 4) and position == len(nodes) - 1)
            if not bulk:
                held[net_of(node)].add(node)
    for port in ports:
        present[port.lower()].add(port)
        held[port.lower()].add(port)
    for resistors in wires.values():
        for a, b, _ in resistors:
            for node in (a, b):
                if "__" not in node:
                    held[net_of(node)].add(node)  # the node that bears the net's own name, which benches probe

    nets = {name: Net(name, resistors, present.get(name, set())) for name, resistors in wires.items()}
    rename, (groups, fingers) = merge_fingers(rest, nets, merge, gate_merge)

    follow = {}
    resistors = []
    report = {}
    for name, net in sorted(nets.items()):
        edges = collections.defaultdict(float)
        for (a, b), conductance in net.edges.items():
            a, b = rename.get(a, a), rename.get(b, b)
            if a != b:
                edges[tuple(sorted((a, b)))] += conductance
        nodes = sorted({rename.get(node, node) for node in net.nodes})
        kept = sorted({rename.get(node, node) for node in held.get(name, set())}) or nodes[:1]
        reference = reference_of(name, nodes, edges, kept, ports)
        baseline = to_reference(nodes, edges, reference, kept)
        if any(ohms == float("inf") for ohms in baseline.values()):
            raise ReduceError(f"net {name}: a kept node has no resistor path to {reference}")
        nodes, edges = eliminate(nodes, edges, set(kept), follow)
        dropped = 0
        while True:
            edges, count = sparsify(nodes, edges, reference, kept, baseline, drop, tolerance)
            dropped += count
            before = len(nodes)
            nodes, edges = eliminate(nodes, edges, set(kept), follow)
            if not count and len(nodes) == before:
                break
        after = to_reference(nodes, edges, reference, kept)
        worst = max((abs(after[node] - baseline[node]) / max(baseline[node], FLOOR_OHMS) for node in kept), default=0.0)
        resistors += [(a, b, 1.0 / conductance) for (a, b), conductance in sorted(edges.items())]
        report[name] = dict(resistors=len(wires[name]), nodes=len(net.nodes), kept=len(nodes), left=len(edges), dropped=dropped, error=worst, reference=reference)

    def final(node):
        node = rename.get(node, node)
        seen = set()
        while node in follow and node not in seen:
            seen.add(node)
            node = follow[node]
        return node

    # Writing
    lines = list(head)
    capacitance = collections.defaultdict(float)
    references = {name: entry["reference"] for name, entry in report.items()}
    for kind, name, nodes, value, tail in rest:
        mapped = [node if node == "0" else final(node) for node in nodes]
        if kind == "C":
            mapped = [references.get(net_of(node), node) if node != "0" else node for node in mapped]
        if kind == "X":
            lines.append(" ".join([name, *mapped, tail]))
        elif kind == "R":
            lines.append(f"{name} {mapped[0]} {mapped[1]} {value:.6g}")
        elif mapped[0] != mapped[1]:
            capacitance[tuple(sorted(mapped))] += value
    lines += [f"Rr{index} {a} {b} {ohms:.6g}" for index, (a, b, ohms) in enumerate(resistors)]
    lines += [f"Cr{index} {a} {b} {farads:.6g}" for index, ((a, b), farads) in enumerate(sorted(capacitance.items()))]
    lines.append(".ends")
    text, (count, devices) = combine("\n".join(lines) + "\n")
    summary = dict(fingers=fingers, groups=groups, devices=devices, resistors=len(resistors), wires=sum(len(value) for value in wires.values()), capacitors=len(capacitance), error=max((entry["error"] for entry in report.values()), default=0.0))
    return text, dict(summary, nets=report)
