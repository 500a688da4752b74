import math
import re
from pathlib import Path

import pytest

from kusp.extract import ReduceError, combine, extract, main, number, parasitics_of

CASES = Path(__file__).resolve().parent / "cases"

HEAD = ".subckt cell A B G VSS\n"
TAIL = ".ends\n"


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


def parameters(words):
    return dict(word.split("=") for word in words[6:])


def test_numbers_with_scale_letters():
    assert number("2.04p") == pytest.approx(2.04e-12)
    assert number("6u") == pytest.approx(6e-6)
    assert number("95f") == pytest.approx(95e-15)
    assert number("1e15") == 1e15
    assert number("3meg") == pytest.approx(3e6)
    assert number("6.05a") == pytest.approx(6.05e-18)
    with pytest.raises(ReduceError):
        number("6um")


def test_fingers_in_the_same_sense_add_up():
    text = HEAD + "X0 A G B VSS sg13_lv_nmos ad=2p pd=10u as=1p ps=6u w=6u l=0.13u\nX1 A G B VSS sg13_lv_nmos ad=2p pd=10u as=1p ps=6u w=6u l=0.13u\nC0 A VSS 1f\n" + TAIL
    out, (fingers, count) = combine(text)
    assert (fingers, count) == (2, 1)
    (words,) = devices(out)
    assert words[:6] == ["X0", "A", "G", "B", "VSS", "sg13_lv_nmos"]
    got = parameters(words)
    assert got["w"] == "6u" and got["m"] == "2" and got["l"] == "0.13u"
    assert number(got["ad"]) == pytest.approx(2e-12) and number(got["as"]) == pytest.approx(1e-12)
    assert number(got["pd"]) == pytest.approx(10e-6) and number(got["ps"]) == pytest.approx(6e-6)
    assert "C0 A VSS 1f" in out


@pytest.mark.parametrize("first", [0, 1])
def test_a_turned_finger_adds_its_drain_to_the_first_fingers_drain(first):
    """The drain of the group is the first finger's drain; a finger with drain and source the
    other way round adds its source area to the group's drain, which carries the mean of the
    fingers' areas on that net. Both orders of the lines."""
    upright = "XU A G B VSS sg13_lv_nmos ad=3p pd=9u as=1p ps=5u w=2u l=1u"
    turned = "XT B G A VSS sg13_lv_nmos ad=7p pd=13u as=2p ps=4u w=2u l=1u"
    lines = [upright, turned] if first == 0 else [turned, upright]
    (words,) = devices(combine(HEAD + "\n".join(lines) + "\n" + TAIL)[0])
    got = parameters(words)
    if first == 0:
        assert words[1] == "A"
        assert number(got["ad"]) == pytest.approx((3e-12 + 2e-12) / 2) and number(got["as"]) == pytest.approx((1e-12 + 7e-12) / 2)
        assert number(got["pd"]) == pytest.approx((9e-6 + 4e-6) / 2) and number(got["ps"]) == pytest.approx((5e-6 + 13e-6) / 2)
    else:
        assert words[1] == "B"
        assert number(got["ad"]) == pytest.approx((7e-12 + 1e-12) / 2) and number(got["as"]) == pytest.approx((2e-12 + 3e-12) / 2)
    assert got["m"] == "2"


@pytest.mark.parametrize(
    "other",
    [
        "X1 A G B VSS sg13_lv_nmos w=6u l=0.5u",  # another length
        "X1 A B B VSS sg13_lv_nmos w=6u l=0.13u",  # another gate
        "X1 A G VSS VSS sg13_lv_nmos w=6u l=0.13u",  # another channel net
        "X1 A G B A sg13_lv_nmos w=6u l=0.13u",  # another bulk
        "X1 A G B VSS sg13_lv_pmos w=6u l=0.13u",  # another model
        "X1 A G B VSS sg13_lv_nmos w=3u l=0.13u",  # another finger width
    ],
)
def test_fingers_that_differ_stay_apart(other):
    text = HEAD + "X0 A G B VSS sg13_lv_nmos w=6u l=0.13u\n" + other + "\n" + TAIL
    assert combine(text)[1] == (2, 2)


def test_fingers_of_another_finger_count_stay_apart():
    """A device of 2 fingers of 3 um (w=6u ng=2) and a finger of 3 um are not one size."""
    text = HEAD + "X0 A G B VSS sg13_lv_nmos w=6u l=0.13u ng=2\nX1 A G B VSS sg13_lv_nmos w=3u l=0.13u\n" + TAIL
    assert combine(text)[1] == (2, 2)


@pytest.mark.parametrize(
    "bad",
    [
        "X0 A G B sg13_lv_nmos w=6u l=0.13u",  # three nets
        "X0 A G B VSS sg13_lv_nmos w=6u",  # no length
        "X0 A G B VSS sg13_lv_nmos w=6u l=0.13u ad",  # a word that is no parameter
        "X0 A G B VSS sg13_lv_nmos w=six l=0.13u",  # a width that is no number
        "X0 A G B VSS sg13_lv_nmos w=6u l=0.13u m=2",  # a multiplier on a finger
    ],
)
def test_a_garbled_device_fails(bad):
    with pytest.raises(ReduceError):
        combine(HEAD + bad + "\n" + TAIL)


def test_continued_lines_and_a_missing_subcircuit_fail():
    with pytest.raises(ReduceError):
        combine(HEAD + "X0 A G B VSS sg13_lv_nmos\n+ w=6u l=0.13u\n" + TAIL)
    with pytest.raises(ReduceError):
        combine("X0 A G B VSS sg13_lv_nmos w=6u l=0.13u\n")


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


# A SECOND SIMULATION
# The three fingers of tests/cases/fingers.spice against their combined instance in ngspice: the
# drain current and the drain's capacitance at 1 GHz (the gate and source held) agree within
# 0.1 %. One device of ng=3 with the summed areas gives 19 % less drain capacitance here (the
# kit's card scales the outer fringe by 1/ng), which this test would catch.
DECK = """fingers against their combined instance
.lib {models} mos_tt
.include {netlist}
VG g 0 0.6
VD d 0 0.6 AC 1
XF d g 0 0 fingers
.control
op
print i(VD)
ac lin 1 1e9 1e9
print imag(i(VD))
.endc
.end
"""


def drain(tmp_path, netlist):
    import os
    import shutil
    import subprocess

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "cell.spice").write_text(netlist)
    (tmp_path / "deck.sp").write_text(DECK.format(models=kit / "models" / "cornerMOSlv.lib", netlist="cell.spice"))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"^(i\(vd\)|imag\(i\(vd\)\)) = (\S+)", run.stdout, re.MULTILINE))
    assert run.returncode == 0 and len(found) == 2, run.stdout + run.stderr
    return float(found["i(vd)"]), float(found["imag(i(vd))"]) / (2 * math.pi * 1e9)


def test_the_combined_instance_simulates_as_its_fingers(tmp_path):
    text = (CASES / "fingers.spice").read_text()
    reduced, counts = combine(text)
    assert counts == (3, 1)
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    current, capacitance = drain(tmp_path / "a", text)
    current_r, capacitance_r = drain(tmp_path / "b", reduced)
    assert abs(current) > 1e-4 and abs(capacitance) > 5e-15
    assert current_r == pytest.approx(current, rel=1e-3)
    assert capacitance_r == pytest.approx(capacitance, rel=1e-3)


def test_a_missing_configuration_and_a_failed_signoff_extract_fail(tmp_path):
    with pytest.raises(ReduceError, match="none.toml"):
        extract("mixer", config=str(tmp_path / "none.toml"), folder=str(tmp_path / "x"), out=str(tmp_path / "out.spice"))
    config = tmp_path / "bad.toml"
    config.write_text('[library]\ncells = ["mixer"]\nparasitics = "c"\n')
    with pytest.raises(ReduceError, match="signoff extract"):
        extract("mixer", config=str(config), folder=str(tmp_path / "x"), out=str(tmp_path / "out.spice"))
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("text, words", [("[library]\nparasitics = \"rx\"\n", "'rx'"), ("[[cell]]\nname = \"mixer\"\n", "None"), ("[library\n", "bad.toml")])
def test_a_configuration_without_c_or_rc_parasitics_fails(tmp_path, text, words):
    config = tmp_path / "bad.toml"
    config.write_text(text)
    with pytest.raises(ReduceError, match=re.escape(words)):
        parasitics_of(config, "mixer")


def test_the_cell_parasitics_come_before_the_library_ones(tmp_path):
    config = tmp_path / "two.toml"
    config.write_text('[library]\nparasitics = "rc"\n\n[[cell]]\nname = "mixer"\nparasitics = "c"\n')
    assert parasitics_of(config, "mixer") == "c" and parasitics_of(config, "other") == "rc"


@pytest.mark.parametrize("value, kept", [("0.09f", False), ("0.11f", True), ("9e-17", False), ("1.1e-16", True)])
def test_a_capacitor_under_the_threshold_is_dropped(value, kept):
    out, _ = combine(HEAD + f"C0 A B {value}\n" + TAIL)
    assert ("C0 A B" in out) is kept


def test_shorted_dummies_are_dropped_and_counted():
    text = HEAD + "X0 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u\nX1 n1 n1 VSS rppd w=0.5u l=19u\nX2 A n1 VSS rppd w=0.5u l=19u\nX3 A G B VSS sg13_lv_nmos w=1u l=0.13u\n" + TAIL
    out, counts = combine(text)
    assert counts == (2, 1)  # both fingers seen, one device kept
    assert "X0 " not in out and "X1 " not in out and "X2 A n1 VSS rppd" in out and "X3 A G B VSS" in out


@pytest.mark.parametrize("bad", ["C0 A 1f", "C0 A B big", "X1 A rppd"])
def test_a_garbled_capacitor_or_segment_fails(bad):
    with pytest.raises(ReduceError):
        combine(HEAD + bad + "\n" + TAIL)
