import csv
from pathlib import Path

from kusp.sim import figures_of

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "mixer" / "spec"
AFTER = "make test runs these tests after kusp check mixer, whose signoff run writes it"


class RunError(Exception):
    pass


def printed(bench, where, spec=SPEC):
    """Every figure that one run of a bench printed in the mixer's last signoff run: a deck's
    run.log or a command's command.log."""
    folder = Path(spec) / bench / where
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
    if len(logs) != 1:
        raise RunError(f"no signoff run of {bench} at {where}: {folder} holds {len(logs)} of run.log and command.log; {AFTER}")
    log = logs[0]
    figures = figures_of(log.read_text())
    if not figures:
        raise RunError(f"{log} holds no figure")
    return figures


def samples(bench, corner, name, count, spec=SPEC):
    """One printed figure of each of a row's mismatch samples at a corner, in sample order; all count of them or none."""
    values = []
    for index in range(1, count + 1):
        figures = printed(bench, f"{corner}_sample_{index}", spec)
        if name not in figures:
            raise RunError(f"sample {index} of {bench} at {corner} printed no {name}")
        values.append(figures[name])
    if (Path(spec) / bench / f"{corner}_sample_{count + 1}").exists():
        raise RunError(f"{bench} at {corner} holds more than {count} samples")
    return values


def row(name, spec=SPEC):
    """A row's values by where (the corner, as values.csv writes it), from spec/values.csv."""
    table = Path(spec) / "values.csv"
    if not table.is_file():
        raise RunError(f"{table} is missing; {AFTER}")
    found = {}
    with table.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunError(f"{table} has no row, where and value columns")
        for line in reader:
            if line["row"] != name:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RunError(f"{table}: row {name} at {line['where']} holds {line['value']!r}") from None
            found.setdefault(line["where"], []).append(value)
    if not found:
        raise RunError(f"{table} holds no row {name}")
    return found
