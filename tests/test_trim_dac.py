import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_dac  # noqa: E402

from kusp.sim import simulate  # noqa: E402

DEFAULT_TOLERANCE = 0.20  # the DACs' mirrors against the sizing's nominal currents
CODE0_BOUND_UA = 0.1  # MW at code 0, five gate-bias time constants after LOAD


def pwl_points(line):
    body = re.search(r"PWL\((.*)\)", line).group(1).split()
    return [(float(time.rstrip("n")), float(value)) for time, value in zip(body[::2], body[1::2])]


def sampled_frames(lines):
    """The codes that the register samples: SDI at each SCLK rising edge, framed by LOAD."""
    clock, data, load = (pwl_points(line) for line in lines)
    rises = [time for (time, value), (_, before) in zip(clock[1:], clock) if value > 0.6 >= before]
    loads = [time for (time, value), (_, before) in zip(load[1:], load) if value > 0.6 >= before]

    def sdi(at):
        return [value for time, value in data if time <= at][-1]

    codes = []
    for load_at in loads:
        bits = [sdi(edge) > 0.6 for edge in rises if load_at - 80 < edge < load_at][-7:]
        frame = int("".join("1" if bit else "0" for bit in bits), 2)
        codes.append((frame >> 3, frame & 7))
    return codes


@pytest.mark.parametrize("first, second", [((8, 4), (0, 7)), ((15, 0), (3, 5))])
def test_two_frames_carry_the_codes_in_order(first, second):
    assert sampled_frames(trim_dac.frames(first, second)) == [first, second]


def test_a_supply_deck_without_the_serial_sources_is_refused():
    with pytest.raises(trim_dac.BenchError, match="no VLOAD"):
        trim_dac.two_frames("t\nVSCLK a 0 0\nVSDI b 0 0\n.model to_digital adc_bridge\n", (8, 4), (0, 4))


@pytest.mark.parametrize("log, words", [("mw_ua = 1\nbleed_ua = 2\n", "no mw_wait_ua"), ("mw_ua = x\n", "mw_ua = 'x'")])
def test_a_missing_or_garbled_current_voids_the_run(log, words):
    with pytest.raises(trim_dac.BenchError, match=words):
        trim_dac.read(log)


def test_dac_transfer_at_tt():
    figures = simulate("mixer", "trim_dac", ["mos_tt"], ROOT)["mos_tt"]
    sizing = tomllib.loads((ROOT / "sizing" / "mixer.toml").read_text())
    mw = [figures[f"mw_ua_code{code}"] for code in range(16)]
    bleed = [figures[f"bleed_ua_code{code}"] for code in range(8)]
    print("MW uA by code:", " ".join(f"{value:.2f}" for value in mw))
    print("bleed uA by code:", " ".join(f"{value:.1f}" for value in bleed))
    assert all(later > earlier for earlier, later in zip(mw, mw[1:]))
    assert all(later > earlier for earlier, later in zip(bleed, bleed[1:]))
    weak, circuit_bleed = sizing["weak"], sizing["circuit"]["bleed"]
    assert mw[weak["code"]] == pytest.approx(weak["unit_ua"] * weak["code"], rel=DEFAULT_TOLERANCE)
    assert bleed[circuit_bleed["code"]] == pytest.approx(circuit_bleed["base_ua"] + circuit_bleed["step_ua"] * circuit_bleed["code"], rel=DEFAULT_TOLERANCE)
    assert figures["mw_ua_code0_after_wait"] < CODE0_BOUND_UA
