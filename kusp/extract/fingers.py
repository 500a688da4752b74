from .. import decks

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("as", "ad", "ps", "pd")
CTHRESH = 0.1e-15  # F: capacitors under this are dropped


class ReduceError(Exception):
    pass


def number(text):
    """A SPICE number with its scale letter ('2.04p', '6u', '1e15') as a float (kusp.decks)."""
    try:
        return decks.number(text, "a value")
    except decks.DeckError as error:
        raise ReduceError(str(error)) from None


def mos_of(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a MOS line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    models = [index for index, word in enumerate(words) if word.lower() in MOS]
    if not models:
        return None
    if models != [5]:
        raise ReduceError(f"'{line}' is not four nets and the model")
    parameters = {}
    for word in words[6:]:
        key, equal, value = word.partition("=")
        if not equal or not value:
            raise ReduceError(f"'{line}': '{word}' is not a parameter")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise ReduceError(f"'{line}' has no {key}")
    return words[0], words[1:5], words[5].lower(), parameters


def combine(text):
    """The netlist with each group of parallel fingers one device, and (fingers, devices)."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ReduceError("the netlist continues a line with '+', which this reduction does not read")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ReduceError("the netlist holds no .subckt")
    groups, order, out, fingers = {}, [], [], 0
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() == "c":
            if len(words) < 4:
                raise ReduceError(f"'{line}' is not two nets and a value")
            if number(words[3]) < CTHRESH:
                continue
        if words and words[0][0].lower() == "x" and "rppd" in [word.lower() for word in words]:
            if len(words) < 5:
                raise ReduceError(f"'{line}' is not an rppd segment")
            if words[1].lower() == words[2].lower():
                continue
        mos = mos_of(line)
        if mos is None:
            out.append(line)
            continue
        fingers += 1
        if len({net.lower() for net in mos[1]}) == 1:
            continue
        name, (drain, gate, source, bulk), model, parameters = mos
        if number(parameters.get("m", "1")) != 1:
            raise ReduceError(f"{name}: m={parameters['m']} on an extracted finger")
        others = tuple(sorted((key, value) for key, value in parameters.items() if key not in ("w", "m", *JUNCTION)))
        key = (model, gate.lower(), bulk.lower(), frozenset((drain.lower(), source.lower())), round(number(parameters["w"]), 15), others)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model, "w": parameters["w"], "others": others, "m": 0, **{j: 0.0 for j in JUNCTION}}
            order.append(key)
            out.append(key)
        group = groups[key]
        turned = drain.lower() != group["nets"][0].lower()
        group["m"] += 1
        for j in JUNCTION:
            value = number(parameters.get(j, "0"))
            if turned:
                j = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[j]
            group[j] += value
    written = []
    for item in out:
        if isinstance(item, str):
            written.append(item)
            continue
        group = groups[item]
        words = [group["name"], *group["nets"], group["model"], f"w={group['w']}"]
        words += [f"{key}={value}" for key, value in group["others"]]
        words += [f"{j}={group[j] / group['m']:.6g}" for j in JUNCTION if group[j] > 0]
        words.append(f"m={group['m']}")
        written.append(" ".join(words))
    return "\n".join(written) + "\n", (fingers, len(order))
