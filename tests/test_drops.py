import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import drops  # noqa: E402
import supply  # noqa: E402
from rooms import BenchError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "supply_drops.spice"
BIAS = {"xdut.vss__label0xt1": 0.010, "xdut.vss__label0xt2": 0.012, "xdut.vss__label0xt3": 0.011, "xdut.vdd__label1xt4": 1.19, "xdut.vddl__label2xt5": 1.195, "vdd": 1.2, "vddl": 1.2}


def log_of(bias):
    return "\n".join(f"v({node}) = {value:.9e}" for node, value in bias.items()) + "\n"


def test_the_terminals_of_each_group():
    found = drops.terminals(CASE, supply.PINS)
    assert found == {
        "vss": ["xdut.vss__label0xt1", "xdut.vss__label0xt2", "xdut.vss__label0xt3", "0"],
        "vdd": ["xdut.vdd__label1xt4"],
        "vddl": ["xdut.vddl__label2xt5", "VDDL"],
        "ms": ["xdut.vss__label0xt1", "xdut.vss__label0xt2"],
        "replica": ["xdut.vss__label0xt3"],
    }
    lines = drops.control(found).splitlines()
    printed = [word for line in lines for word in line.split()[1:]]
    assert all(line.startswith("print ") for line in lines)
    assert printed == ["v(xdut.vdd__label1xt4)", "v(xdut.vddl__label2xt5)", "v(xdut.vss__label0xt1)", "v(xdut.vss__label0xt2)", "v(xdut.vss__label0xt3)", "v(VDD)", "v(VDDL)"]


@pytest.mark.parametrize("first, second", [(0.010, 0.012), (0.012, 0.010)])
def test_the_farthest_terminal_of_each_supply(first, second):
    found = drops.terminals(CASE, supply.PINS)
    bias = dict(BIAS, **{"xdut.vss__label0xt1": first, "xdut.vss__label0xt2": second})
    figures = drops.figures(log_of(bias), found)
    assert figures == {
        "vss_drop_mv": pytest.approx(12.0),
        "vdd_drop_mv": pytest.approx(10.0),
        "vddl_drop_mv": pytest.approx(5.0),
        "ms_source_mv": pytest.approx(11.0),
        "replica_source_mv": pytest.approx(11.0),
        "ms_over_replica_mv": pytest.approx(0.0, abs=1e-9),
    }
    assert list(figures) == list(drops.FIGURES)


@pytest.mark.parametrize("ms, replica", [(0.004, 0.0171), (0.0171, 0.004)])
def test_the_ms_sources_against_the_replica_in_both_orders(ms, replica):
    found = drops.terminals(CASE, supply.PINS)
    bias = dict(BIAS, **{"xdut.vss__label0xt1": ms, "xdut.vss__label0xt2": ms, "xdut.vss__label0xt3": replica})
    figures = drops.figures(log_of(bias), found)
    assert figures["ms_over_replica_mv"] == pytest.approx(1000 * (ms - replica))
    assert figures["vss_drop_mv"] == pytest.approx(1000 * max(ms, replica))


def test_a_pin_side_terminal_counts_no_drop():
    # A terminal on the pin itself sits at the pin's voltage: the drop is the largest of the rest.
    found = drops.terminals(CASE, supply.PINS)
    bias = dict(BIAS, **{"xdut.vddl__label2xt5": 1.2001})
    assert drops.figures(log_of(bias), found)["vddl_drop_mv"] == pytest.approx(0.0)


@pytest.mark.parametrize(
    "change, words",
    [
        (("xdut.vss__label0xt3", None), "printed no v(xdut.vss__label0xt3)"),
        (("xdut.vdd__label1xt4", "1.1.9"), "but '1.1.9'"),
        (("xdut.vdd__label1xt4", "nan"), "but 'nan'"),
        (("vddl", None), "printed no v(vddl)"),
    ],
    ids=["missing", "garbled", "nan", "missing pin"],
)
def test_a_missing_or_garbled_voltage_fails(change, words):
    found = drops.terminals(CASE, supply.PINS)
    node, text = change
    lines = [line for line in log_of(BIAS).splitlines() if not line.startswith(f"v({node})")]
    if text is not None:
        lines.append(f"v({node}) = {text}")
    with pytest.raises(BenchError, match=words.replace("(", r"\(").replace(")", r"\)")):
        drops.figures("\n".join(lines) + "\n", found)


def test_a_netlist_without_a_replica_fails(tmp_path):
    netlist = tmp_path / "mixer.spice"
    netlist.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("X2 ")) + "\n")
    with pytest.raises(BenchError, match="has no device terminal of replica"):
        drops.terminals(netlist, supply.PINS)
