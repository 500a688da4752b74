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
