import dataclasses
import math

import pytest

from kusp.crosscheck import CrossCheckError, Estimate, compare, probed, read_values

TERMS = "gm_ms = 5.5e-3\ngm_mw = 6e-4\ndivider_ms = 0.93\ndivider_mw = 0.88\nshare = 0.9\nz_if = 620\n"


def test_estimate_by_hand():
    found = read_values(TERMS)
    by_hand = 2 / math.pi * (5.5e-3 * 0.93 + 6e-4 * 0.88) * 0.9 * 620
    assert found.gain == pytest.approx(by_hand)
    assert found.gain_db == pytest.approx(20 * math.log10(by_hand))


def test_planted_factor_of_two_fails():
    found = read_values(TERMS)
    bench = found.gain_db + 0.4
    compare(found.gain_db, bench)
    doubled = dataclasses.replace(found, gm_ms=2 * found.gm_ms, gm_mw=2 * found.gm_mw)
    with pytest.raises(CrossCheckError, match="outside 1.5 dB"):
        compare(doubled.gain_db, bench)


@pytest.mark.parametrize("offset, passes", [(1.49, True), (1.51, False), (-1.49, True), (-1.51, False)])
def test_just_inside_and_past_the_window(offset, passes):
    if passes:
        assert compare(7.0, 7.0 + offset) == pytest.approx(offset)
    else:
        with pytest.raises(CrossCheckError):
            compare(7.0, 7.0 + offset)


@pytest.mark.parametrize(
    "text, words",
    [
        (TERMS.replace("share = 0.9\n", ""), "no share"),
        (TERMS.replace("0.93", "nan"), "divider_ms"),
        (TERMS.replace("620", "fast"), "not a number"),
        (TERMS.replace("620", "-620"), "not a positive number"),
        ("", "no gm_ms"),
    ],
)
def test_garbled_operating_point_fails(text, words):
    with pytest.raises(CrossCheckError, match=words):
        read_values(text)


def test_probe_needs_both_quad_switches():
    with pytest.raises(CrossCheckError, match="found 1 of the two"):
        probed(".subckt mixer A\nXQPP IFP GLP TP VSS sg13_lv_nmos w=24u\n.ends mixer\n")
    assert isinstance(Estimate(1, 1, 1, 1, 1, 1).gain, float)


QUAD_AND_BIAS = """.subckt mixer A
XQPP IFP GLP TP VSS sg13_lv_nmos w=24u
XQPN IFN GLN TP VSS sg13_lv_nmos w=24u
XRLBP VLOCM GLP VSS rppd w=0.5u l=38u
XRLBN VLOCM GLN VSS rppd w=0.5u l=38u
.ends mixer
"""


def test_probe_holds_the_quad_at_the_lo_positive_peak():
    # GLP, the gate of XQPP and XQNN, sits 0.23 V over VLOCM and GLN as far under it
    lines = probed(QUAD_AND_BIAS).splitlines()
    assert "XRLBP VLOCM_P GLP VSS rppd w=0.5u l=38u" in lines and "XRLBN VLOCM_N GLN VSS rppd w=0.5u l=38u" in lines
    assert "VSTEERP VLOCM_P VLOCM 0.23" in lines and "VSTEERN VLOCM_N VLOCM -0.23" in lines


def test_probe_needs_both_gate_bias_resistors():
    with pytest.raises(CrossCheckError, match="1 of the two LO gate bias"):
        probed(QUAD_AND_BIAS.replace("XRLBN VLOCM GLN VSS rppd w=0.5u l=38u\n", ""))
    with pytest.raises(CrossCheckError, match="does not bias GLN"):
        probed(QUAD_AND_BIAS.replace("XRLBN VLOCM GLN", "XRLBN VLOCM GLP"))
