"""The mixer's first floorplan (kusp.blocks.placed): the cells it draws for each schematic
element, and the drawn cell's views. The build draws the mixer in its symmetric floorplan
(kusp.blocks.floorplan, tests/test_symmetric.py), which joins nets by the same router."""
import pytest

from kusp.blocks import gilbert_ds, placed
from kusp.component import Element
from kusp.views import lef


def test_a_device_past_48_fingers_is_drawn_as_equal_parallel_parts(kit):
    element = Element("XPIP", ["IFP", "VGINJ", "VDDL", "VDDL"], "sg13_lv_pmos", {"w": "960u", "l": "1u", "ng": "96"})
    cells = placed.element_cells(element, kit)
    assert len(cells) == 2
    for cell, nets in cells:
        assert nets == {"D": "IFP", "G": "VGINJ", "S": "VDDL", "B": "VDDL"}
        (device,) = cell.elements[0].child.elements
        assert device.params == {"w": "480u", "l": "1u", "ng": "48"}


def test_a_long_resistor_is_drawn_as_series_segments_of_its_length(kit):
    element = Element("XRSP", ["IFP", "CMS", "VSS"], "rppd", {"w": "0.5u", "l": "95.885u"})
    ((cell, nets),) = placed.element_cells(element, kit)
    segments = [item for item in cell.elements[0].child.elements]
    assert len(segments) == 5
    total = sum(float(item.params["l"].rstrip("u")) for item in segments)
    assert total == pytest.approx(95.885, rel=0.01)
    assert nets == {"PLUS": "IFP", "MINUS": "CMS", "B": "VSS"}


def test_a_model_without_a_primitive_is_refused(kit):
    with pytest.raises(placed.FloorplanError, match="no primitive draws nokit_res"):
        placed.element_cells(Element("XR1", ["A", "B"], "nokit_res", {}), kit)


def test_the_first_floorplan_draws_the_schematic_with_a_pin_on_every_port(kit):
    schematic = gilbert_ds(kit=kit)
    drawn = placed.draw(schematic, kit=kit, name="mixer_fp_case")
    assert list(drawn.ports) == list(schematic.ports)
    assert all(port.layer == "Metal5" for port in drawn.ports.values())
    assert [element.line() for element in drawn.elements] == [element.line() for element in schematic.elements]
    assert sorted(lef.pins(lef.text(drawn), "mixer_fp_case")) == sorted(schematic.ports)
    # Lines of one row stand at least a pitch apart.
    assert drawn.info["tracks"]["A"] > 0 and drawn.info["tracks"]["B"] > 0


def test_small_devices_of_one_kind_and_bulk_share_a_ring(kit):
    elements = [
        Element("XA", ["A", "G1", "VSS", "VSS"], "sg13_lv_nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
        Element("XB", ["B", "G2", "VSS", "VSS"], "sg13_lv_nmos", {"w": "2u", "l": "1u", "ng": "2"}),
        Element("XC", ["C", "G3", "VDD", "VDD"], "sg13_lv_pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    ]
    assert all(placed._small(element) for element in elements)
    assert not placed._small(Element("XW", ["D", "G", "VSS", "VSS"], "sg13_lv_nmos", {"w": "12u", "l": "0.13u", "ng": "8"}))
    cells = placed.shared_rings(elements, kit)
    assert len(cells) == 2
    (nmos, nets), (pmos, pmos_nets) = cells
    assert nets == {"0_D": "A", "0_G": "G1", "0_S": "VSS", "1_D": "B", "1_G": "G2", "1_S": "VSS", "B": "VSS"}
    assert pmos_nets["B"] == "VDD" and pmos.info["ring_kind"] == "ntap"


class Chains:
    def __init__(self, elements):
        self.elements = elements


def chain(count, tap_after):
    nodes = ["VDD"] + [("VTREF" if index == tap_after else f"rt{index}") for index in range(1, count)] + ["VSS"]
    return Chains([Element(f"XRT{index}", [nodes[index], nodes[index + 1], "VSS"], "rppd", {}) for index in range(count)])


@pytest.mark.parametrize("count, tap_after", [(8, 5), (8, 6), (3, 2), (9, 6)])
def test_a_reference_chain_is_read_from_the_schematic(count, tap_after):
    from kusp.blocks.floorplan import _chain

    found, above = _chain(chain(count, tap_after), "XRT", "VTREF")
    assert [element.name for element in found] == [f"XRT{index}" for index in range(count)]
    assert above == tap_after


def test_a_chain_without_its_tap_is_refused():
    from kusp.blocks.floorplan import FloorplanError, _chain

    with pytest.raises(FloorplanError, match="tap VCMREF"):
        _chain(chain(8, 5), "XRT", "VCMREF")
    with pytest.raises(FloorplanError, match="tap VTREF"):
        _chain(Chains([]), "XRT", "VTREF")
