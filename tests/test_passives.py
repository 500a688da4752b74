"""The passive primitives: rppd resistors and cmim capacitors at both ends of their ranges, and
a value just past each end refused by name. DRC and LVS of the signed-off cells are signoff's
(signoff/prims.toml)."""
import pytest

from kusp.prims import capacitor, guard_ring, resistor


def lines(component):
    return [element.line() for element in component.elements]


def test_a_minimum_resistor_is_one_segment_between_plus_and_minus(kit):
    core = resistor(w="0.5u", l="0.5u", segments=1, dummies=0, kit=kit)
    assert lines(core) == ["XR1 PLUS MINUS B rppd w=0.5u l=0.5u"]
    ring = guard_ring(core, kind="ptap", kit=kit)
    assert list(ring.ports) == ["PLUS", "MINUS", "B"]
    assert ring.ports["B"].layer == "Metal1"


def test_a_series_chain_alternates_its_ends_and_keeps_dummies_out_of_the_netlist(kit):
    core = resistor(w="0.5u", l="18.96u", segments=3, connection="series", dummies=1, kit=kit)
    assert lines(core) == [
        "XR1 PLUS n1 B rppd w=0.5u l=18.96u",
        "XR2 n2 n1 B rppd w=0.5u l=18.96u",
        "XR3 n2 MINUS B rppd w=0.5u l=18.96u",
    ]
    # PLUS at the first active segment's bottom, MINUS at the third's top: three segments and
    # two dummies drawn.
    assert core.ports["PLUS"].box.bottom < 0 < core.ports["MINUS"].box.bottom
    assert len(list(core.cell.each_inst())) == 5


def test_a_parallel_resistor_of_the_largest_segments(kit):
    core = resistor(w="10u", l="100u", segments=16, connection="parallel", dummies=2, kit=kit)
    assert lines(core) == ["XR{} PLUS MINUS B rppd w=10u l=100u".format(index) for index in range(1, 17)]
    assert core.ports["PLUS"].box.width() > 15 * 10


@pytest.mark.parametrize(
    "arguments, words",
    [
        (dict(w="0.495u"), "w '0.495u' is below"),
        (dict(w="10.005u"), "w '10.005u' is above"),
        (dict(l="0.495u"), "l '0.495u' is below"),
        (dict(l="100.005u"), "l '100.005u' is above"),
        (dict(l="18.962u"), "l '18.962u' is off the 0.005 um grid"),
        (dict(segments=0), "segments 0"),
        (dict(segments=17), "segments 17"),
        (dict(dummies=3), "dummies 3"),
        (dict(dummies=-1), "dummies -1"),
        (dict(connection="star"), "connection 'star'"),
        (dict(segments=2.0), "segments 2.0"),
    ],
)
def test_a_resistor_it_cannot_draw_is_refused_by_name(kit, arguments, words):
    with pytest.raises(ValueError, match=words):
        resistor(kit=kit, **arguments)


def test_capacitors_at_both_ends_are_units_in_parallel(kit):
    small = capacitor(w="2.5u", l="2.5u", units=1, kit=kit)
    assert lines(small) == ["XC1 PLUS MINUS cap_cmim w=2.5u l=2.5u"]
    large = capacitor(w="75u", l="75u", units=16, kit=kit)
    assert lines(large) == [f"XC{index} PLUS MINUS cap_cmim w=75u l=75u" for index in range(1, 17)]
    assert large.info["capacitor"]["columns"] == 4
    assert (large.ports["PLUS"].layer, large.ports["MINUS"].layer) == ("TopMetal1", "Metal5")
    assert large.bbox().width() == pytest.approx(large.bbox().height())


@pytest.mark.parametrize(
    "arguments, words",
    [
        (dict(w="2.495u"), "w '2.495u' is below 2.5 um"),
        (dict(l="75.005u"), "l '75.005u' is above 75 um"),
        (dict(w="14.142u"), "off the 0.005 um grid"),
        (dict(units=0), "units 0"),
        (dict(units=17), "units 17"),
        (dict(units=4, columns=5), "columns 5"),
        (dict(units=4, columns=0), "columns 0"),
    ],
)
def test_a_capacitor_it_cannot_draw_is_refused_by_name(kit, arguments, words):
    with pytest.raises(ValueError, match=words):
        capacitor(kit=kit, **arguments)
