import math
import re
from pathlib import Path

import pytest

RECORD = Path(__file__).resolve().parent.parent / "sizing" / "rc_supply.txt"
CORNERS = ("tt", "ss_hot", "ff_cold")

# The replicas set the MS gates from their own sources: with both on the VSS strap of the devices
# they bias, the MS sources may sit at most this far from the replicas' (3 mV of VGS is about 3 %
# of the MS current at its gm/ID of about 10 per volt).
REPLICA_BOUND_MV = 3.0
# The static drop from a supply's pin to its farthest device terminal at ss_hot.
DROP_LIMIT_MV = 10.0


def lines_of(text):
    """{corner: {figure: value}} of the supply bench's printed lines; a garbled line or a missing
    corner fails."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"supply (\w+): (.+)", line.strip())
        if not match:
            raise ValueError(f"not a supply bench line: {line!r}")
        figures = {}
        for item in match.group(2).split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                raise ValueError(f"{match.group(1)}: {item!r} is not name=number") from None
            if not math.isfinite(figures[name]):
                raise ValueError(f"{match.group(1)}: {item!r} is not a finite number")
        found[match.group(1)] = figures
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ValueError(f"no line for {', '.join(missing)}")
    return found


def test_the_replicas_sit_with_the_ms_sources_at_every_corner():
    record = lines_of(RECORD.read_text())
    for corner in CORNERS:
        figures = record[corner]
        assert figures["ms_over_replica_mv"] == pytest.approx(figures["ms_source_mv"] - figures["replica_source_mv"], abs=0.01)
        assert abs(figures["ms_over_replica_mv"]) <= REPLICA_BOUND_MV, corner


def test_every_supply_drops_10_mv_at_most_at_ss_hot():
    figures = lines_of(RECORD.read_text())["ss_hot"]
    for name in ("vss_drop_mv", "vdd_drop_mv", "vddl_drop_mv"):
        assert figures[name] <= DROP_LIMIT_MV, name


@pytest.mark.parametrize(
    "text, words",
    [
        ("supply tt: a=1\nsupply ss_hot: a=1\n", "no line for ff_cold"),
        ("supply tt: a=1\nsupply ss_hot: a=x\nsupply ff_cold: a=1\n", "'a=x'"),
        ("supply tt: a=1\nsupply ss_hot: a=nan\nsupply ff_cold: a=1\n", "finite"),
        ("supply tt a=1\n", "not a supply bench line"),
    ],
    ids=["missing corner", "garbled value", "nan", "garbled line"],
)
def test_a_garbled_or_short_record_fails(text, words):
    with pytest.raises(ValueError, match=words):
        lines_of(text)
