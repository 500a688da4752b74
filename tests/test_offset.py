import math
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import offset  # noqa: E402

from kusp import crosscheck  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
import signoff_run  # noqa: E402

# Kit mismatch coefficients (the kit's mismatch model files): VT of sg13_lv_nmos and
# sg13_lv_pmos per device, mV um; rppd sheet resistance per device, % um; rppd width and
# length, um um^0.5.
NMOS_VT_MV_UM = 3.9
PMOS_VT_MV_UM = 2.2
RPPD_RSH_PCT_UM = 1.5
RPPD_WL_UM = 0.01
SAMPLES = 40  # the if_offset row's samples at tt


def test_the_window_holds_whole_lo_periods():
    assert offset.whole_periods() == 48
    assert offset.whole_periods(*offset.AT_RESET) == 48
    with pytest.raises(offset.BenchError, match="not a whole number"):
        offset.whole_periods(160e-9, 180.1e-9)


@pytest.mark.parametrize("codes, span", [((8, 4), (100e-9, 120e-9)), ((9, 4), (160e-9, 180e-9)), ((8, 3), (160e-9, 180e-9)), ((4, 8), (160e-9, 180e-9))])
def test_the_window_is_earlier_only_at_the_reset_code(codes, span):
    """At the register's reset code (8, 4 here) the LOAD changes no pin; any other code, and
    the two codes the other way round, keep the window after the LOAD."""
    assert offset.window(*codes, reset=(8, 4)) == pytest.approx(span)


def test_the_offset_deck_ends_at_its_window():
    text = offset.deck("h.spice", "n.spice", 8, 4, span=offset.AT_RESET)
    assert "tran 10p 1.2e-07 0 20p" in text and "meas tran vos avg vif from=1e-07 to=1.2e-07" in text
    text = offset.deck("h.spice", "n.spice", 9, 4)
    assert "tran 10p 1.8e-07 0 20p" in text and "from=1.6e-07 to=1.8e-07" in text


@pytest.mark.parametrize("log, words", [("vos_mv = 1.5\nvos_abs_mv = 1.5\ntrim_bias_loaded = 8\n", "no trim_bleed_loaded"), ("vos_mv = nan?\n", "vos_mv = .nan")])
def test_a_missing_or_garbled_figure_voids_the_run(log, words):
    with pytest.raises(offset.BenchError, match=words):
        offset.figures(log)


def test_a_supply_deck_without_control_is_refused():
    with pytest.raises(offset.BenchError, match="no control block"):
        offset.deck("h.spice", "n.spice", 8, 4, supply="supply\nR1 a 0 1k\n.end\n")


def test_a_deck_carries_its_own_title():
    assert offset.deck("h.spice", "n.spice", 8, 4, title="noise, pass 1").splitlines()[0] == "noise, pass 1"
    assert offset.deck("h.spice", "n.spice", 8, 4).startswith("offset: ")


def rppd_sigma(w_um, l_um):
    """Relative sigma of one rppd: sheet resistance over the area, width over the length's root,
    length over the width's root (the r3_cmc model's local variation)."""
    return math.sqrt((RPPD_RSH_PCT_UM / 100 / math.sqrt(w_um * l_um)) ** 2 + (RPPD_WL_UM / math.sqrt(l_um) / w_um) ** 2 + (RPPD_WL_UM / math.sqrt(w_um) / l_um) ** 2)


def hand_sigma_mv(drop_v, z_if, r_load, w_load, l_load, i_quad, w_quad, l_quad, lo_diff_peak, i_inj, w_inj, l_inj, vov_inj=0.2):
    """Sigma of the IF offset from three sources, added as independent.

    - load: the two loads differ by sqrt(2) times one's sigma; the error I R dR/R in series
      with R reaches the node through the divider z_if / R.
    - quad: a VT difference dV between the switches of a pair moves both LO crossings, so the
      pair's duty cycle is off by dV / (pi A), A the LO's differential peak at the gates, and
      its tail current reaches the IF as 2 I dV / (pi A); two pairs, independent.
    - injection: the PMOS pair's VT difference times gm = 2 I / Vov, into z_if.
    """
    load = drop_v * math.sqrt(2) * rppd_sigma(w_load, l_load) * z_if / r_load
    dv_quad = math.sqrt(2) * NMOS_VT_MV_UM * 1e-3 / math.sqrt(w_quad * l_quad)
    quad = math.sqrt(2) * 2 * i_quad * dv_quad / (math.pi * lo_diff_peak) * z_if
    dv_inj = math.sqrt(2) * PMOS_VT_MV_UM * 1e-3 / math.sqrt(w_inj * l_inj)
    injection = 2 * i_inj / vov_inj * dv_inj * z_if
    return 1000 * math.sqrt(load**2 + quad**2 + injection**2)


def load_of(schematic):
    """The IF load's ohms (from the sizing file), width and length in um (from the schematic's XRLDP)."""
    from kusp.blocks.mixer import defaults

    line = next(line for line in Path(schematic).read_text().splitlines() if line.startswith("XRLDP "))
    params = dict(word.split("=") for word in line.split() if "=" in word)
    return float(defaults()["load"]["ohms"]), float(params["w"].rstrip("u")), float(params["l"].rstrip("u"))


def test_load_of_reads_the_schematic(tmp_path):
    case = tmp_path / "mixer.spice"
    case.write_text(".subckt mixer IFP VDDL VSS\nXRLDP VDDL IFP VSS rppd w=2u l=7.415u\n.ends mixer\n")
    ohms, width, length = load_of(case)
    assert (width, length) == (2.0, 7.415) and ohms > 0
    case.write_text(".subckt mixer IFP VDDL VSS\n.ends mixer\n")
    with pytest.raises(StopIteration):
        load_of(case)


@pytest.mark.after_signoff
@pytest.mark.xfail(
    strict=True,
    reason="with the 1100 ohm load the signoff run's sigma at tt reads 1.52 times the hand estimate "
    "(4.31 against 2.84 mV in the CI run at a22f285), past the 1.5 window; at 999 ohm it read 1.48. "
    "The hand count misses a source that the bench has, not yet found",
)
def test_offset_sigma_against_the_hand_estimate(tmp_path):
    """The sigma of vos_mv over the 40 samples at tt of the mixer's signoff run (the if_offset
    row), against the hand estimate from the kit's mismatch coefficients and the load, within
    1.5 times either way. The operating point is the same run's supply bench at tt."""
    supply = signoff_run.printed("supply", "tt")
    steered = crosscheck.estimate(ROOT / "views" / "mixer.spice", tmp_path / "xc")
    drop = 1.2 - supply["if_cm_v"]
    r_load, w_load, l_load = load_of(ROOT / "views" / "mixer.spice")
    i_quad = supply["quad_share_pct"] / 100 * supply["idd_ma"] * 1e-3 / 2
    hand = hand_sigma_mv(
        drop_v=drop, z_if=steered.z_if, r_load=r_load, w_load=w_load, l_load=l_load,
        i_quad=i_quad, w_quad=48, l_quad=0.13, lo_diff_peak=0.46,
        i_inj=i_quad - drop / r_load, w_inj=960, l_inj=1,
    )
    found = signoff_run.samples("offset", "tt", "vos_mv", SAMPLES)
    sigma = statistics.stdev(found)
    ratio = sigma / hand
    print(f"offset sigma: signoff's {sigma:.3f} mV over {len(found)} samples, hand {hand:.3f} mV, ratio {ratio:.2f}")
    assert 1 / 1.5 < ratio < 1.5


@pytest.mark.parametrize("codes, high", [((8, 4), {"TRIM_BIAS3", "TRIM_BLEED2"}), ((1, 3), {"TRIM_BIAS0", "TRIM_BLEED0", "TRIM_BLEED1"}), ((3, 1), {"TRIM_BIAS0", "TRIM_BIAS1", "TRIM_BLEED0"})])
def test_held_trim_puts_the_code_on_the_pins(codes, high):
    """Each pin's source at vdd for a 1 bit and at 0 for a 0 bit; two codes the other way round."""
    lines = [line.split() for line in offset.held_trim(*codes).splitlines() if line.startswith("V")]
    assert len(lines) == 7
    at = {words[1]: words[3] for words in lines}
    assert {pin for pin, value in at.items() if value == "{vdd*1}"} == high
    assert all(value in ("{vdd*0}", "{vdd*1}") for value in at.values())


def test_the_held_deck_has_no_register():
    text = offset.deck("h.spice", "n.spice", 8, 4, span=offset.AT_RESET, trim=offset.held_trim(8, 4))
    assert "d_cosim" not in text and "VHOLD_TRIM_BIAS3 TRIM_BIAS3 0 {vdd*1}" in text
    assert "d_cosim" in offset.deck("h.spice", "n.spice", 9, 4)
