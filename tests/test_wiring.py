import math

import pytest

from kusp import wiring

NETLIST = """* test netlist
.subckt mixer VDD VSS RFP GSP GSN
XMSP TP GSP VSS VSS sg13_lv_nmos w=12u l=0.13u ng=8
XCSP RFP GSP cap_cmim w=14.14u l=14.14u
.ends mixer
"""


def test_a_capacitor_to_vss_for_each_net_inside_the_mixer():
    text = wiring.with_wiring(NETLIST, {"GSP": 15, "TP": 30.5})
    body = text.split(".subckt mixer", 1)[1].split(".ends mixer")[0]
    assert "CWIRE0 GSP VSS 15f" in body and "CWIRE1 TP VSS 30.5f" in body


@pytest.mark.parametrize("capacitances, words", [
    ({"GLP": 10}, "no net GLP"),
    ({"GSP": 0}, "not a positive"),
    ({"GSP": -5}, "not a positive"),
    ({"GSP": "15"}, "not a positive"),
    ({"GSP": math.nan}, "not a positive"),
])
def test_a_net_or_value_it_cannot_add_is_refused(capacitances, words):
    with pytest.raises(wiring.WiringError, match=words):
        wiring.with_wiring(NETLIST, capacitances)


def test_a_netlist_without_one_mixer_is_refused():
    with pytest.raises(wiring.WiringError, match="no subcircuit mixer"):
        wiring.with_wiring(NETLIST.replace("mixer", "other"), {"GSP": 1})
    with pytest.raises(wiring.WiringError, match="2 '.ends mixer'"):
        wiring.with_wiring(NETLIST + ".ends mixer\n", {"GSP": 1})


def test_divider_loss_by_hand_in_both_orders():
    # 0.75 with 300 fF of coupling is 400 fF in all; 100 fF more a side gives 300/500.
    assert wiring.hand_loss_db(0.75, 300, 0, 0) == pytest.approx(0.0)
    assert wiring.hand_loss_db(0.75, 300, 100, 100) == pytest.approx(20 * math.log10(0.6 / 0.75))
    assert wiring.hand_loss_db(0.75, 300, 54.8, 199) == pytest.approx(wiring.hand_loss_db(0.75, 300, 199, 54.8))


@pytest.mark.parametrize("divider, coupling, wire", [(1.0, 300, 10), (0.0, 300, 10), (0.75, 0, 10), (0.75, 300, -1)])
def test_a_divider_it_cannot_take_is_refused(divider, coupling, wire):
    with pytest.raises(wiring.WiringError):
        wiring.hand_loss_db(divider, coupling, wire, wire)


def results(loss_db):
    return {"schematic": {"mos_tt": {"gain_db": 7.7}}, wiring.HAND_CASE: {"mos_tt": {"gain_db": 7.7 + loss_db}}}


def test_hand_check_just_inside_and_just_past_the_window():
    cases = {wiring.HAND_CASE: {"GSP": 100, "GSN": 100}}
    hand = wiring.hand_loss_db(0.75, 300, 100, 100)
    bench, found = wiring.hand_check(results(hand - 0.59), 0.75, 300, cases)
    assert found == pytest.approx(hand) and bench == pytest.approx(hand - 0.59)
    for step in (0.61, -0.61):
        with pytest.raises(wiring.WiringError, match="outside"):
            wiring.hand_check(results(hand + step), 0.75, 300, cases)


def test_hand_check_without_its_cases_fails():
    with pytest.raises(wiring.WiringError, match="lack"):
        wiring.hand_check({"schematic": {}}, 0.75, 300)


def test_report_gives_the_least_margin_over_the_corners_in_both_orders():
    cases = {"schematic": {}, "budget": {"GSP": 15}}
    for first, second in ((6.5, 6.1), (6.1, 6.5)):
        found = {"schematic": {"mos_tt": {"gain_db": 7.7}, "mos_ss": {"gain_db": 6.9}}, "budget": {"mos_tt": {"gain_db": first}, "mos_ss": {"gain_db": second}}}
        text = wiring.report(found, 6.0, 0.9, 300, -2.3, -2.6, "make wiring", {"mos_tt": "tt", "mos_ss": "ss_hot"}, cases)
        assert "| budget | GSP 15 |" in text and text.rstrip().count("+0.10 dB |") == 1


def test_net_capacitance_sums_each_net_to_every_other_net():
    text = "\n".join(
        [
            "* an rc extraction's pieces",
            ".subckt case A B",
            "C0 A__1 B 2e-15",
            "C1 A__2 VSS 0.5f",
            "c2 A__1 A__2 9e-15",  # within one net: left out
            "R0 A__1 A__2 10",
            ".ends case",
        ]
    )
    found = wiring.net_capacitance(text)
    assert found["A"] == pytest.approx(2.5) and found["B"] == pytest.approx(2.0) and found["VSS"] == pytest.approx(0.5)


@pytest.mark.parametrize("line", ["C0 A B", "C0 A B two", "C0 A B 1e-15x"])
def test_net_capacitance_refuses_a_garbled_capacitor(line):
    with pytest.raises(wiring.WiringError, match="line 1"):
        wiring.net_capacitance(line)
