from rooms import NMOS, PMOS, BenchError, measured, net_of, netlist_lines, subcircuit

# SUPPLY DROPS
# The bias point's voltage at every channel terminal of a device on a supply: the drop from each
# supply's pin to its farthest terminal, and the MS sources against the sources of the replicas
# that set the MS gate voltage (the devices with their gate on VBS). On the schematic each such
# terminal is the pin itself; with "rc" parasitics it is a piece NET__* of the supply's net.
SUPPLIES = (("vss", NMOS), ("vdd", PMOS), ("vddl", PMOS))
MS_GATES = {"gsp", "gsn"}
REPLICA_GATE = "vbs"
PRINTED_PER_LINE = 8
FIGURES = ("vss_drop_mv", "vdd_drop_mv", "vddl_drop_mv", "ms_source_mv", "replica_source_mv", "ms_over_replica_mv")


def terminals(netlist, pins):
    """{group: [bench node]} of the channel terminals on each supply (vss, vdd, vddl), and of the
    MS and replica sources (ms, replica), with the bench's Xdut line wiring the ports to pins."""
    ports, lines = subcircuit(netlist_lines(netlist))
    if len(ports) != len(pins):
        raise BenchError(f"the subcircuit has {len(ports)} ports where the bench connects {len(pins)}")
    outside = {port.lower(): pin for port, pin in zip(ports, pins)}
    found = {group: [] for group in ("vss", "vdd", "vddl", "ms", "replica")}
    for line in lines:
        name, *words = line.split()
        positional = [word for word in words if "=" not in word]
        if name[0].lower() != "x" or len(positional) != 5 or positional[4].lower() not in (NMOS, PMOS):
            continue
        drain, gate, source = positional[:3]
        model = positional[4].lower()
        for end in (drain, source):
            node = outside.get(end.lower(), f"xdut.{end}".lower())
            for supply, kind in SUPPLIES:
                if model == kind and net_of(end) == supply:
                    found[supply].append(node)
            if model == NMOS and net_of(end) == "vss":
                if net_of(gate) in MS_GATES:
                    found["ms"].append(node)
                elif net_of(gate) == REPLICA_GATE:
                    found["replica"].append(node)
    if missing := [group for group, nodes in found.items() if not nodes]:
        raise BenchError(f"the netlist {netlist} has no device terminal of {', '.join(missing)}")
    return found


def printed_nodes(found):
    """The inner nodes to print at the bias point, each once (the pins are known)."""
    return sorted({node for nodes in found.values() for node in nodes if node.startswith("xdut.")})


def control(found):
    """print lines of every inner node, and of the two positive supply pins."""
    nodes = [f"v({node})" for node in printed_nodes(found)] + ["v(VDD)", "v(VDDL)"]
    return "\n".join("print " + " ".join(nodes[index : index + PRINTED_PER_LINE]) for index in range(0, len(nodes), PRINTED_PER_LINE))


def voltages(log, found):
    """{node: volts} of every node of found and of the positive supply pins, from a log."""
    wanted = {node.lower() for nodes in found.values() for node in nodes if node != "0"} | {"vdd", "vddl"}
    return dict({node: measured(log, f"v({node})") for node in sorted(wanted)}, **{"0": 0.0})


def figures(log, found):
    """The drops and the MS and replica sources in mV, from the bias point of a run's log."""
    values = voltages(log, found)

    def volts(node):
        return values[node.lower()]

    drops = {
        "vss_drop_mv": max(volts(node) for node in found["vss"]),
        "vdd_drop_mv": max(volts("vdd") - volts(node) for node in found["vdd"]),
        "vddl_drop_mv": max(volts("vddl") - volts(node) for node in found["vddl"]),
    }
    ms = sum(volts(node) for node in found["ms"]) / len(found["ms"])
    replica = sum(volts(node) for node in found["replica"]) / len(found["replica"])
    result = {name: 1000 * value for name, value in drops.items()}
    result.update(ms_source_mv=1000 * ms, replica_source_mv=1000 * replica, ms_over_replica_mv=1000 * (ms - replica))
    return result
