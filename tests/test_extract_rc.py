from pathlib import Path

import pytest

from kusp.extract import ReduceError, main, reduce_rc
from kusp.extract import rc

CASES = Path(__file__).resolve().parent / "cases"


def case(apart):
    return (CASES / "rc_reduce.spice").read_text().replace("{apart}", f"{apart:g}")


def resistances(text, reference, nodes):
    """Each node's resistance to reference through a netlist's resistors."""
    _, _, items = rc.parse(text)
    edges = {}
    for kind, name, pair, value, _ in items:
        if kind == "R" and "0" not in pair:
            key = tuple(sorted(pair))
            edges[key] = edges.get(key, 0.0) + 1.0 / value
    every = sorted({node for key in edges for node in key} | set(nodes) | {reference})
    return rc.to_reference(every, edges, reference, nodes)


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


# FINGERS


@pytest.mark.parametrize("apart, count", [(rc.MERGE_OHMS - 0.01, 1), (rc.MERGE_OHMS + 0.01, 2)])
def test_fingers_merge_within_the_merge_resistance_and_stay_apart_past_it(apart, count):
    text, report = reduce_rc(case(apart))
    found = devices(text)
    assert len(found) == count and report["devices"] == count
    if count == 1:
        assert "m=2" in found[0]


def test_the_node_with_the_nets_own_name_stays_and_the_capacitors_lump_on_the_reference():
    text = case(5.0).replace("Rw8 S S__n0 1", "Rw8 S S__n0 1\nRw10 S__n0 s 0.5")
    reduced, report = reduce_rc(text)
    resistors = [line.split() for line in reduced.splitlines() if line.startswith("R")]
    assert any("s" in words[1:3] for words in resistors)
    capacitors = sorted(tuple(line.split()[1:3]) for line in reduced.splitlines() if line.startswith("C"))
    assert capacitors == [("D", "G"), ("D", "S")]


def test_merged_fingers_keep_the_node_with_the_nets_own_name():
    text = case(1.0).replace("XF1 D__t1 G S__t1", "XF1 D__t1 G S").replace("Rw7 S__t1 S__n0 10", "Rw7 S S__n0 10")
    (words,) = devices(reduce_rc(text)[0])
    assert words[3] == "S"


def test_a_bulk_node_follows_its_net_and_is_not_kept():
    text, _ = reduce_rc(case(5.0))
    assert {words[4] for words in devices(text)} == {"S"}


# HELD RESISTANCE


def test_every_kept_node_keeps_its_resistance_to_the_pin_within_one_percent():
    original = case(5.0)
    text, report = reduce_rc(original)
    before = resistances(original, "D", ["D__t0", "D__t1"])
    after = resistances(text, "D", ["D__t0", "D__t1"])
    assert before["D__t1"] == pytest.approx(10 + 1 / (1 / 7 + 1 / 3000), rel=1e-9)  # hand: the 5 + 2 ohm path beside the two 1500 ohm
    for node in before:
        assert after[node] == pytest.approx(before[node], rel=rc.TOLERANCE)
    assert report["error"] <= rc.TOLERANCE and report["nets"]["d"]["reference"] == "D"


def edges_of(pairs):
    return {tuple(sorted((a, b))): 1.0 / ohms for a, b, ohms in pairs}


@pytest.mark.parametrize("mesh, dropped", [(1000.5, 1), (999.5, 0)])
def test_a_mesh_resistor_just_over_the_drop_value_goes_and_one_just_under_stays(mesh, dropped):
    nodes = ["A", "B", "P"]
    edges = edges_of([("P", "A", 1.0), ("A", "B", 1.0), ("P", "B", mesh)])
    baseline = rc.to_reference(nodes, edges, "P", ["A", "B"])
    left, count = rc.sparsify(nodes, edges, "P", ["A", "B"], baseline, rc.DROP_OHMS, rc.TOLERANCE)
    assert count == dropped and (("B", "P") in left) is (dropped == 0)


def test_a_resistor_over_the_drop_value_stays_where_it_moves_a_node_past_the_tolerance():
    # B hangs on 1 ohm and a 1500 ohm bridge: without the bridge it would be 2 ohm from P, so
    # keeping the tolerance needs the bridge; an only path, too, is never dropped
    nodes = ["A", "B", "C", "P"]
    edges = edges_of([("P", "A", 1.0), ("A", "B", 1.0), ("P", "B", 150.0), ("B", "C", 2000.0)])
    baseline = rc.to_reference(nodes, edges, "P", ["A", "B", "C"])
    left, count = rc.sparsify(nodes, edges, "P", ["A", "B", "C"], baseline, 100.0, rc.TOLERANCE)
    assert count == 0 and len(left) == 4


def test_a_node_without_a_path_to_its_reference_fails():
    text = case(5.0).replace("Rw3 D D__n0 2\n", "").replace("Rw4 D D__n2 1500\n", "")
    with pytest.raises(ReduceError, match="net d: a kept node has no resistor path to D"):
        reduce_rc(text)


# PICKS


@pytest.mark.parametrize("order", [1, -1])
def test_a_pinless_net_takes_its_most_central_kept_node_in_either_order(order):
    nodes = ["X__t0", "X__t1", "X__t2"][::order]
    edges = edges_of([("X__t0", "X__t1", 1.0), ("X__t1", "X__t2", 1.0)])
    assert rc.reference_of("x", nodes, edges, nodes, []) == "X__t1"


@pytest.mark.parametrize("order", [1, -1])
def test_an_inner_node_follows_its_strongest_neighbour_in_either_order(order):
    pairs = [("M", "A", 1.0), ("M", "B", 4.0)][::order]
    follow = {}
    left, edges = rc.eliminate(["A", "B", "M"], edges_of(pairs), {"A", "B"}, follow)
    assert follow == {"M": "A"} and left == ["A", "B"]
    assert 1.0 / edges[("A", "B")] == pytest.approx(5.0)


# INPUTS


@pytest.mark.parametrize("line, words", [("Rw3 D D__n0\n", "is not two nodes and a value"), ("Rw3 D D__n0 2x\n", "not a number"), ("Rw3 D S__n0 2\n", "of two nets"), ("Rw3 D D__n0 -2\n", "no positive value"), ("Q1 D G S npn\n", "is not read")])
def test_a_garbled_line_fails(line, words):
    with pytest.raises(ReduceError, match=words):
        reduce_rc(case(5.0).replace("Rw3 D D__n0 2\n", line))


def test_a_netlist_without_its_end_or_subcircuit_fails():
    with pytest.raises(ReduceError, match="no .ends"):
        reduce_rc(case(5.0).replace(".ends\n", ""))
    with pytest.raises(ReduceError, match="0 .subckt lines"):
        reduce_rc(case(5.0).replace(".subckt cell D G S\n", ""))


def test_a_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "--parasitics", "rc"]) == 1
    assert not (tmp_path / "out.spice").exists()
