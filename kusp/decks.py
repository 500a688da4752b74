import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
MAX_DEPTH = 8


class DeckError(Exception):
    pass


def number(text, what):
    found = NUMBER.match(text.strip())
    if not found:
        raise DeckError(f"{what}: {text!r} is not a number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped, as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("$") or line.startswith("*") or not line:
            continue
        line = re.split(r"\s\$\s", line)[0]
        if line.startswith("+"):
            if not lines:
                raise DeckError("a continuation line opens the deck")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def options(line, what):
    """key=value pairs of a .option(s) or option line."""
    pairs = re.findall(r"(\w+)\s*=\s*(\S+)", line.split(None, 1)[1] if len(line.split()) > 1 else "")
    return {key.lower(): value for key, value in pairs}


def scan(text, folder, depth=0):
    """(trtol, xtrtol, xspice) of a deck's text; the title line is its first line."""
    if depth > MAX_DEPTH:
        raise DeckError(f"includes nest deeper than {MAX_DEPTH}")
    lines = logical_lines(text)
    body = lines[1:] if depth == 0 else lines
    trtol, xtrtol, xspice, control = None, None, [], False
    for line in body:
        words = line.split()
        head = words[0].lower()
        if head == ".control":
            control = True
            continue
        if head == ".endc":
            if not control:
                raise DeckError(".endc without .control")
            control = False
            continue
        if head in (".option", ".options", "option", "options"):
            found = options(line, head)
            if "trtol" in found:
                trtol = number(found["trtol"], "trtol")
            continue
        if control:
            if head == "set":
                found = options(line, head)
                if "xtrtol" in found:
                    xtrtol = number(found["xtrtol"], "xtrtol")
            continue
        if head in (".include", ".inc"):
            if len(words) < 2:
                raise DeckError(f"{line!r} names no file")
            path = Path(words[1].strip("\"'"))
            path = path if path.is_absolute() else folder / path
            if not path.is_file():
                raise DeckError(f"the included file {path} does not exist")
            inner_trtol, _, inner_xspice = scan(path.read_text(), path.parent, depth + 1)
            trtol = inner_trtol if inner_trtol is not None else trtol
            xspice += inner_xspice
            continue
        if head[0] == "a":
            xspice.append(words[0])
    if control:
        raise DeckError(".control without .endc")
    return trtol, xtrtol, xspice


def check(text, folder="."):
    """The faults of one deck, an empty list when it holds its step as it says.

    With trtol set and an XSPICE instance in the deck or in a file it includes, ngspice sets
    trtol to 1 unless the control block sets xtrtol ("Reducing trtol to 1 for xspice 'A'
    devices" in its log), and the step then follows the signal.
    """
    trtol, xtrtol, xspice = scan(text, Path(folder))
    if trtol is None or not xspice:
        return []
    if xtrtol is None:
        return [f"trtol={trtol:g} is set and XSPICE instances ({', '.join(xspice[:3])}) are present, but the control block sets no xtrtol, so ngspice uses trtol=1"]
    if abs(xtrtol - trtol) > 1e-9 * abs(trtol):
        return [f"xtrtol={xtrtol:g} differs from trtol={trtol:g}"]
    return []


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m kusp.decks DECK...", file=sys.stderr)
        return 2
    status = 0
    for name in argv:
        path = Path(name)
        try:
            faults = check(path.read_text(), path.parent)
        except (OSError, DeckError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 2
            continue
        for fault in faults:
            print(f"{name}: {fault}")
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
