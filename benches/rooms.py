import math
import re
from pathlib import Path

# ROOMS
# VDS less VDSAT of every device of MS, the quad and the injection. The devices are found by the
# nets on their terminals, since an extraction numbers the fingers X0 onwards and may swap drain
# and source finger by finger. With "rc" parasitics a terminal sits on a piece NET__* of its net.
CELL = "mixer"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
TAILS, OUTPUTS = {"tp", "tn"}, {"ifp", "ifn"}
# kind, model, gates, nets of the higher end of the channel, nets of the lower end
KINDS = [
    ("ms", NMOS, {"gsp", "gsn"}, TAILS, {"vss"}),
    ("quad", NMOS, None, OUTPUTS, TAILS),
    ("inj", PMOS, None, {"vddl"}, OUTPUTS),
]
DESCRIBED = {"ms": f"{NMOS} with its gate on GSP or GSN between TP or TN and VSS", "quad": f"{NMOS} between IFP or IFN and TP or TN", "inj": f"{PMOS} between VDDL and IFP or IFN"}
SAVED_PER_LINE = 8


class BenchError(Exception):
    pass


def net_of(node):
    return node.split("__")[0].lower()


def netlist_lines(path, seen=()):
    """The file's lines with continuations joined and comments dropped, its .include files read in."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"the netlist {path} cannot be read: {error}") from None
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s*=\s*", "=", re.split(r"\s[$;]", line)[0]).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.lower().startswith((".include ", ".inc ")):
            name = line.split(None, 1)[1].strip("\"'")
            lines += netlist_lines(path.parent / name, (*seen, path))
        else:
            lines.append(line)
    return lines


def subcircuit(lines, name=CELL):
    """Ports and lines of the first definition of the subcircuit, the one that ngspice keeps."""
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = [word for word in words[2:] if "=" not in word]
            for end in range(start + 1, len(lines)):
                if lines[end].split()[0].lower() == ".ends":
                    return ports, lines[start + 1 : end]
            raise BenchError(f"the subcircuit {name} has no .ends")
    raise BenchError(f"the netlist holds no subcircuit {name}")


def oriented(model, nets):
    """(kind, higher end, lower end) of a device of a room, or None. The higher end is the
    drain of an nmos and the source of the pmos."""
    drain, gate, source = nets[:3]
    for kind, wanted, gates, high, low in KINDS:
        if model != wanted or gates and net_of(gate) not in gates:
            continue
        for one, other in ((drain, source), (source, drain)):
            if net_of(one) in high and net_of(other) in low:
                return kind, one, other
    return None


def rooms_of(netlist, pins):
    """(kind, instance, device, higher end, lower end) of every device of a room, the ends as
    nodes of the bench, whose Xdut line wires the subcircuit's ports to the given pins."""
    ports, lines = subcircuit(netlist_lines(netlist))
    if len(ports) != len(pins):
        raise BenchError(f"the subcircuit {CELL} has {len(ports)} ports where the bench connects {len(pins)}")
    outside = {port.lower(): pin for port, pin in zip(ports, pins)}

    def node(net):
        return outside.get(net.lower(), f"xdut.{net}")

    found, names = [], set()
    for line in lines:
        name, *words = line.split()
        positional = [word for word in words if "=" not in word]
        models = [index for index, word in enumerate(positional) if word.lower() in (NMOS, PMOS)]
        if name[0].lower() != "x" or not models:
            continue
        if models != [4] or len(positional) != 5:
            raise BenchError(f"{name}: '{line}' is not four nets and the model")
        if not re.fullmatch(r"x\w*", name, re.IGNORECASE):
            raise BenchError(f"{name}: the name cannot stand in a measure's name")
        if name.lower() in names:
            raise BenchError(f"{name}: two instances of the subcircuit {CELL} have this name")
        names.add(name.lower())
        model = positional[4].lower()
        kind = oriented(model, positional[:4])
        if kind:
            found.append((kind[0], name.lower(), f"n{model}", node(kind[1]), node(kind[2])))
    for kind, *_ in KINDS:
        if not any(room[0] == kind for room in found):
            raise BenchError(f"the netlist {netlist} holds no {kind} device ({DESCRIBED[kind]})")
    return found


def rooms_control(rooms, start, stop):
    """Save lines and measures of the rooms. A device's VDSAT is a vector over time only when it
    is saved before the run; unsaved, ngspice holds the last point's value alone."""
    parameters = [f"@n.xdut.{name}.{model}[vdss]" for _, name, model, _, _ in rooms]
    chunks = [parameters[index : index + SAVED_PER_LINE] for index in range(0, len(parameters), SAVED_PER_LINE)]
    save = "\n".join(("save all " if index == 0 else "save ") + " ".join(chunk) for index, chunk in enumerate(chunks))
    measures = []
    for (kind, name, _, high, low), parameter in zip(rooms, parameters):
        low_v = "0" if low == "0" else f"v({low})"
        measures += [f"let room_{name} = v({high}) - {low_v} - {parameter}", f"meas tran room_{name} min room_{name} from={start:g} to={stop:g}"]
    return save, "\n".join(measures)


def measured(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                value = float(words[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise BenchError(f"the run printed no {name}, but {words[2]!r}")
            return value
    raise BenchError(f"the run printed no {name}")


def least_rooms(log, rooms):
    """The least room of each kind over its devices, from a run's log."""
    found = {}
    for kind, name, _, _, _ in rooms:
        value = measured(log, f"room_{name}")
        found[f"{kind}_room"] = min(found.get(f"{kind}_room", value), value)
    if missing := [kind for kind, *_ in KINDS if f"{kind}_room" not in found]:
        raise BenchError(f"no device of the kind {', '.join(missing)} was measured")
    return found
