"""The LEF and xschem symbol views: their pins against the SPICE view's ports, read back by
xschem for the symbols, and a missing pin caught. signoff's lef check holds the LEF against
the layout, and its rebuilt check the committed views against a fresh build."""
from pathlib import Path

import pytest

from kusp.views import lef, spice, symbol

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ["gm_ds", "quad", "rf_core", "mixer"]
SYMBOLS = ["gm_ds", "quad", "rf_core", "mixer"]


def ports(cell):
    return spice.subckt_ports((ROOT / "views" / f"{cell}.spice").read_text(), cell)


@pytest.mark.parametrize("cell", DRAWN)
def test_the_lef_has_every_port_of_the_spice_view(cell):
    assert sorted(lef.pins((ROOT / "views" / f"{cell}.lef").read_text(), cell)) == sorted(ports(cell))


def test_a_lef_without_a_pin_is_caught():
    text = (ROOT / "views" / "quad.lef").read_text()
    start = text.index("  PIN LOP")
    end = text.index("  END LOP") + len("  END LOP\n")
    found = lef.pins(text[:start] + text[end:], "quad")
    assert set(ports("quad")) - set(found) == {"LOP"}
    with pytest.raises(ValueError, match="no MACRO quad"):
        lef.pins(text.replace("END quad", "END"), "quad")


@pytest.mark.parametrize("cell", SYMBOLS)
def test_xschem_reads_every_port_of_the_symbol_in_the_spice_order(cell):
    assert symbol.xschem_pins(ROOT / "views" / f"{cell}.sym") == ports(cell)


def test_a_symbol_without_a_pin_is_caught(tmp_path):
    lines = (ROOT / "views" / "mixer.sym").read_text().splitlines()
    kept = [line for line in lines if "name=LOP " not in line]
    assert len(kept) == len(lines) - 1
    (tmp_path / "mixer.sym").write_text("\n".join(kept) + "\n")
    found = symbol.xschem_pins(tmp_path / "mixer.sym")
    assert set(ports("mixer")) - set(found) == {"LOP"}


def test_a_missing_symbol_or_a_missing_subcircuit_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        symbol.xschem_pins(tmp_path / "none.sym")
    with pytest.raises(ValueError, match="no .subckt nokit"):
        spice.subckt_ports(".subckt mixer A B\n.ends\n", "nokit")


def test_a_port_without_metal_has_no_lef(kit):
    from kusp.prims import device

    unit = device(kind="nmos", w="1u", kit=kit)
    with pytest.raises(ValueError, match="B have no metal pin"):
        lef.text(unit)
