import os
import subprocess
from pathlib import Path

import pytest

from kusp import split

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "split_quad.spice"


def op_of(tmp_path, netlist, lo_v):
    """IF voltages of the stand-in with its quad made ideal, the LO held at lo_v differential."""
    (tmp_path / "dut.spice").write_text(netlist)
    deck = f"""split stand-in
.lib cornerMOSlv.lib mos_tt
.include dut.spice
X1 IFP IFN GLP GLN mixer
VGP GLP 0 {0.8 + lo_v / 2}
VGN GLN 0 {0.8 - lo_v / 2}
.control
op
echo "ifp = $&v(IFP)"
echo "ifn = $&v(IFN)"
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (tmp_path / ".spiceinit").write_text(spiceinit.read_text())
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = {line.split()[0]: float(line.split()[2]) for line in done.stdout.splitlines() if line.split()[:2] in (["ifp", "="], ["ifn", "="])}
    assert set(found) == {"ifp", "ifn"}, done.stdout + done.stderr
    return found


@pytest.mark.parametrize("lo_v, ifp_ua, ifn_ua", [(0.5, 300, 100), (-0.5, 100, 300)])
def test_ideal_quad_steers_each_tail_by_the_lo_sign(tmp_path, lo_v, ifp_ua, ifn_ua):
    # Hand count: with GLP high, TP's 300 uA reaches IFP through XQPP and TN's 100 uA reaches
    # IFN through XQNN, each across 1 kohm from 1.2 V; the LO's other sign swaps them.
    netlist = split.ideal_quad(CASE.read_text(), 0.3)
    assert not any(line.split()[:1] and line.split()[0] in split.QUAD for line in netlist.splitlines())
    found = op_of(tmp_path, netlist, lo_v)
    assert found["ifp"] == pytest.approx(1.2 - ifp_ua * 1e-3, abs=2e-3)
    assert found["ifn"] == pytest.approx(1.2 - ifn_ua * 1e-3, abs=2e-3)


def test_a_netlist_without_the_quad_is_refused():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("XQNN"))
    with pytest.raises(split.SplitError, match="3 of the quad's four"):
        split.ideal_quad(text, 0.3)


def test_ideal_tail_needs_every_tail_device():
    averages = {name: 1.0 for name in split.AVERAGES}
    with pytest.raises(split.SplitError, match="lacks XMSN, XMSP, XMWN, XMWP"):
        split.ideal_tail(CASE.read_text(), 0.5, averages)


def test_ideal_tail_is_linear_about_the_averages():
    text = "\n".join([".subckt mixer TP TN GSP GWP GSN GWN", *(f"{name} TP {gate} 0 0 sg13_lv_nmos w=1u l=0.13u" for name, gate in split.GATES.items()), ".ends"])
    averages = {name: 0.0 for name in split.AVERAGES}
    averages.update(xmsp_id=9.5e-4, xmsp_gm=5.5e-3, xmsp_vg=0.787)
    out = split.ideal_tail(text, 0.5, averages)
    source = next(line for line in out.splitlines() if line.startswith("BTTP"))
    assert "9.500000e-04+5.500000e-03*(v(GSP)-7.870000e-01)" in source
    assert all(line.split()[1] == "THELD" for line in out.splitlines() if line.split()[:1] and line.split()[0] in split.GATES)


@pytest.mark.parametrize("quad, tail, larger", [(0.87, -2.33, "quad and output"), (-1.98, 2.56, "tail")])
def test_larger_source_in_both_orders(quad, tail, larger):
    # the ideal-quad run keeps the tail's IM3, so its lower intercept names the tail
    assert split.larger_source(quad, tail) == larger


@pytest.mark.parametrize("whole, quad, tail, how", [(-0.33, 0.87, -2.33, "opposed"), (-3.0, 0.87, -2.33, "adding"), (-3.0, -2.33, 0.87, "adding")])
def test_parts_opposed_or_adding(whole, quad, tail, how):
    assert split.combine(whole, quad, tail) == how


def test_a_garbled_netlist_is_refused():
    with pytest.raises(split.SplitError, match="0 .ends lines"):
        split.ideal_quad(CASE.read_text().replace(".ends", ".end"), 0.3)
