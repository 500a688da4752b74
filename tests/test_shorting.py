from pathlib import Path

import pytest

from kusp import shorting
from kusp.shorting import ShortingError, second_check, shorted

CASE = Path(__file__).resolve().parent / "cases" / "shorting_rc.spice"


def values(text):
    return {words[0]: words[3] for words in (line.split() for line in text.splitlines()) if words and words[0].startswith("R")}


def test_a_group_shorts_its_own_pieces_alone():
    text, count = shorted(CASE.read_text(), ("TP",))
    assert count == 1
    found = values(text)
    assert found["R2"] == shorting.SHORT_OHMS
    # between two nets (TP to IFP) and on other nets, resistors stay
    assert found["R4"] == "1e12" and found["R0"] == "12.5" and found["R3"] == "40m"


def test_all_shorts_every_resistor_just_under_the_open_value_and_keeps_those_at_it():
    text, count = shorted(CASE.read_text(), None)
    found = values(text)
    # R1 is 999.999999999 G, a milliohm under 1e12; R4 is 1e12 itself
    assert found["R1"] == shorting.SHORT_OHMS
    assert found["R4"] == "1e12"
    assert count == 5


def test_units_are_read():
    text, _ = shorted(CASE.read_text(), ("VDD", "IFP"))
    found = values(text)
    assert found["R5"] == shorting.SHORT_OHMS and found["R3"] == shorting.SHORT_OHMS


def test_a_listed_net_without_resistors_fails():
    with pytest.raises(ShortingError, match="no resistor on GSP"):
        shorted(CASE.read_text(), ("TP", "GSP"))


@pytest.mark.parametrize("line, words", [("R9 TP__a1 TP__a2", "two nodes and a value"), ("R9 TP__a1 TP__a2 3.2.1", "no resistance")])
def test_a_garbled_resistor_fails(line, words):
    with pytest.raises(ShortingError, match=words):
        shorted(CASE.read_text() + line + "\n", ("TP",))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        shorting.run(tmp_path / "none.spice", CASE, groups={"rc": ()}, corners=[])


def results(all_db, c_db):
    return {"all": {"mos_tt": {"gain_db": all_db}}, "c": {"mos_tt": {"gain_db": c_db}}}


@pytest.mark.parametrize("all_db, c_db", [(6.30, 6.11), (6.11, 6.30)])
def test_the_second_simulation_holds_within_its_window_in_both_orders(all_db, c_db):
    assert second_check(results(all_db, c_db)) == (all_db, c_db)


@pytest.mark.parametrize("all_db, c_db", [(6.32, 6.11), (6.11, 6.32)])
def test_the_second_simulation_just_past_its_window_fails(all_db, c_db):
    with pytest.raises(ShortingError, match="outside 0.2 dB"):
        second_check(results(all_db, c_db))


def test_a_missing_case_fails():
    with pytest.raises(ShortingError, match="lack"):
        second_check({"all": {"mos_tt": {"gain_db": 6.0}}})


def test_the_decks_take_signoffs_spice_options():
    deck = shorting.with_options("conv: title\n.include x\n", "klu rshunt=1e12")
    assert deck.splitlines()[:2] == ["conv: title", ".options klu rshunt=1e12"]
    assert shorting.with_options("conv: title\n", "") == "conv: title\n"
