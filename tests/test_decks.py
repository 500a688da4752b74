import sys
from pathlib import Path

import pytest

from kusp import decks, sim, split
from kusp.trim import held_sources

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cm_loop  # noqa: E402
import drops  # noqa: E402
import noise  # noqa: E402
import offset  # noqa: E402
import rooms  # noqa: E402
import supply  # noqa: E402
import trim_dac  # noqa: E402
import twotone  # noqa: E402

NETLIST = ROOT / "views" / "mixer.spice"

HELD = """held step
.include {include}
.model register d_cosim simulation="trim_reg.so"
aregister [a b] [c d] register
.options reltol=1e-6
+ trtol=1e9
.control
set num_threads=1
set xtrtol=1e9
tran 10p 1u 0 10p
alter @V1[sin] = [ 0 1 1G ]
.endc
.end
"""


# EVERY COMMITTED DECK


def rendered(folder):
    """Every deck that the benches write, as they write it at tt."""
    header = folder / "header.sp"
    header.write_text("\n".join(sim.header({"section": "mos_tt", "temp": 27, "vdd": 1.2})) + "\n")
    found = {}
    for path in sorted((ROOT / "benches").glob("*.sp")):
        found[path.name] = path.read_text().replace("$ROOT", str(ROOT))
    amplitude = twotone.amplitude_of(-40)
    save, measures = rooms.rooms_control(rooms.rooms_of(NETLIST, twotone.PINS), twotone.START, twotone.STOP)
    found["twotone"] = twotone.DECK.format(
        run="lower", dbm=-40, amplitude=amplitude, negative=-amplitude, header=header, netlist=NETLIST,
        trim=twotone.trim_block(), trim_bias=8, trim_bleed=4, rooms_save=save, rooms_meas=measures,
    )
    for averaging in (False, True):
        found[f"split averaging={averaging}"] = split.deck(twotone, header, NETLIST, -40, twotone.trim_block(), (8, 4), averaging)
    found["supply"] = supply.deck(header, NETLIST, 8, 4, *rooms.rooms_control(rooms.rooms_of(NETLIST, supply.PINS), supply.START, supply.STOP), drops.terminals(NETLIST, supply.PINS))
    found["offset"] = offset.deck(header, NETLIST, 8, 4)
    found["noise pass 1"] = offset.deck(header, NETLIST, 8, 4, control=noise.PASS1_CONTROL)
    found["noise pass 3"] = offset.deck(header, NETLIST, 8, 4, control=noise.PASS3_CONTROL)
    found["trim_dac"] = offset.deck(header, NETLIST, 8, 4, control=trim_dac.control())
    found["cm_loop"] = cm_loop.DECK.format(header=header, netlist=NETLIST, trim=held_sources(8, 4), sense=cm_loop.SENSE.lower(), broken=cm_loop.BROKEN.lower())
    return found


def test_every_deck_that_holds_its_step_sets_xtrtol(tmp_path):
    found = rendered(tmp_path)
    assert len(found) >= 12, sorted(found)
    faults = {name: decks.check(text, tmp_path) for name, text in found.items()}
    assert {name: fault for name, fault in faults.items() if fault} == {}


def test_the_twotone_deck_without_xtrtol_fails(tmp_path):
    text = rendered(tmp_path)["twotone"]
    assert "set xtrtol=1e9\n" in text
    faults = decks.check(text.replace("set xtrtol=1e9\n", ""), tmp_path)
    assert len(faults) == 1 and "sets no xtrtol" in faults[0]


# THE CHECK ON SMALL CASES


@pytest.fixture
def include(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text("R1 a 0 1k\n")
    return path


def test_a_held_step_with_xtrtol_passes(tmp_path, include):
    assert decks.check(HELD.format(include=include), tmp_path) == []


@pytest.mark.parametrize("change, words", [
    (("set xtrtol=1e9\n", ""), "sets no xtrtol"),
    (("set xtrtol=1e9", "set xtrtol=1e8"), "differs"),
    (("set xtrtol=1e9", "set xtrtol=1.000001e9"), "differs"),
])
def test_a_missing_or_other_xtrtol_fails(tmp_path, include, change, words):
    faults = decks.check(HELD.format(include=include).replace(*change), tmp_path)
    assert len(faults) == 1 and words in faults[0]


def test_no_trtol_or_no_xspice_needs_no_xtrtol(tmp_path, include):
    text = HELD.format(include=include).replace("set xtrtol=1e9\n", "")
    assert decks.check(text.replace("+ trtol=1e9\n", ""), tmp_path) == []
    assert decks.check(text.replace("aregister [a b] [c d] register\n", ""), tmp_path) == []


def test_an_xspice_instance_in_an_included_file_counts(tmp_path, include):
    include.write_text("aregister [a b] [c d] register\n")
    text = HELD.format(include=include).replace("aregister [a b] [c d] register\n", "").replace("set xtrtol=1e9\n", "")
    assert decks.check(text, tmp_path)


def test_an_alter_line_in_the_control_block_is_no_xspice_instance(tmp_path, include):
    text = HELD.format(include=include).replace("aregister [a b] [c d] register\n", "").replace("set xtrtol=1e9\n", "")
    assert decks.check(text, tmp_path) == []


def test_suffixed_values_compare_as_numbers(tmp_path, include):
    text = HELD.format(include=include).replace("trtol=1e9", "trtol=1g").replace("set xtrtol=1e9", "set xtrtol = 1000meg")
    assert decks.check(text, tmp_path) == []


@pytest.mark.parametrize("change, words", [
    (("trtol=1e9", "trtol=lots"), "not a number"),
    (("set xtrtol=1e9", "set xtrtol=1e9x"), "not a number"),
    ((".endc\n", ""), "without .endc"),
    ((".control\n", ""), "without .control"),
])
def test_a_garbled_deck_fails(tmp_path, include, change, words):
    with pytest.raises(decks.DeckError, match=words):
        decks.check(HELD.format(include=include).replace(*change), tmp_path)


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="does not exist"):
        decks.check(HELD.format(include=tmp_path / "nothing.spice"), tmp_path)


def test_the_command_fails_on_a_fault_and_on_a_missing_deck(tmp_path, include, capsys):
    good, bad = tmp_path / "good.sp", tmp_path / "bad.sp"
    good.write_text(HELD.format(include=include))
    bad.write_text(HELD.format(include=include).replace("set xtrtol=1e9\n", ""))
    assert decks.main([str(good)]) == 0
    assert decks.main([str(bad)]) == 1
    assert decks.main([str(tmp_path / "none.sp")]) == 2
    assert decks.main([]) == 2
