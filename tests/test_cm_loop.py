import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cm_loop  # noqa: E402


def subcircuit(*lines):
    return "\n".join([".subckt mixer VDD VSS IFP IFN", *lines, ".ends"]) + "\n"


def test_the_schematics_input_device_moves_onto_the_probe():
    text = cm_loop.broken(subcircuit("XNCA a1m CMS a1t VSS sg13_lv_nmos w=2u l=1u ng=1", "XRS IFP CMS VSS rppd w=0.5u l=19u"))
    assert "XNCA a1m CMS_LOOP a1t VSS sg13_lv_nmos w=2u l=1u ng=1" in text
    assert "XRS IFP CMS VSS rppd w=0.5u l=19u" in text
    assert "VPROBE CMS_LOOP CMS DC 0 AC 1" in text


def test_an_extractions_fingers_in_lower_case_move_as_one_device():
    """Magic writes internal nets in lower case and each finger as a device, drain and source
    swapped finger by finger."""
    text = cm_loop.broken(subcircuit("X7 a1m cms a1t VSS sg13_lv_nmos w=1u l=1u", "X9 a1t cms a1m VSS sg13_lv_nmos w=1u l=1u"))
    assert text.count("CMS_LOOP") == 3  # two gates and the probe


def test_fingers_on_pieces_of_their_nets_move_as_one_device():
    """With "rc" parasitics each finger's terminals sit on pieces NET__* of the nets."""
    text = cm_loop.broken(subcircuit(
        "X7 a2m__a_1_2t0 cms a2t__a_3_4t1 VSS__label0xt5 sg13_lv_nmos w=2u l=1u",
        "X9 a2t__a_3_4t2 cms__a_5_6t0 a2m__a_1_2t3 VSS__label0xt6 sg13_lv_nmos w=2u l=1u",
        "R1 cms cms__a_5_6t0 3.1",
    ))
    assert "X9 a2t__a_3_4t2 CMS_LOOP a2m__a_1_2t3 VSS__label0xt6 sg13_lv_nmos w=2u l=1u" in text
    assert "R1 cms cms__a_5_6t0 3.1" in text
    assert text.count("CMS_LOOP") == 3


def test_fingers_of_two_devices_on_pieces_fail():
    with pytest.raises(cm_loop.BenchError, match="2 devices"):
        cm_loop.broken(subcircuit(
            "X7 a2m__a_1_2t0 cms a2t__a_3_4t1 VSS sg13_lv_nmos w=2u l=1u",
            "X9 a1m__a_7_8t2 cms__a_5_6t0 a2t__a_3_4t3 VSS sg13_lv_nmos w=2u l=1u",
        ))


@pytest.mark.parametrize(
    "lines",
    [
        ["XRS IFP CMS VSS rppd w=0.5u l=19u"],  # no device on the sense node
        ["X1 a1m CMS a1t VSS sg13_lv_nmos w=1u l=1u", "X2 a2m CMS a2t VSS sg13_lv_nmos w=1u l=1u"],  # two devices
        ["X2 a2m CMS a2t VSS sg13_lv_nmos w=1u l=1u", "X1 a1m CMS a1t VSS sg13_lv_nmos w=1u l=1u"],  # the same, the other order
    ],
)
def test_none_or_two_devices_on_the_sense_node_fail(lines):
    with pytest.raises(cm_loop.BenchError):
        cm_loop.broken(subcircuit(*lines))


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(cm_loop.BenchError):
        cm_loop.broken(".subckt other A\nX1 a CMS b VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
