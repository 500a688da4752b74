from pathlib import Path

import pytest

from kusp.codes import CodesError, ends, least, table


def row(corner, ms, quad, injection, margin=80.0):
    return dict(corner=corner, bias=8, bleed=4, idd_ma=2.5, quad_share_pct=48.0, if_cm_v=0.9, ms_room_v=ms, quad_room_v=quad, inj_room_v=injection, pm_deg=margin)


def test_least_room_in_both_orders():
    rows = [row("a", 0.15, 0.20, 0.13), row("b", 0.16, 0.12, 0.30)]
    assert least(rows)["corner"] == "b"
    assert least(list(reversed(rows)))["corner"] == "b"
    with pytest.raises(CodesError):
        least([])


@pytest.mark.parametrize("room, marked", [(0.1, False), (0.0999, True)])
def test_room_just_past_its_limit_is_marked(room, marked):
    text = table([row("tt", 0.2, room, 0.2)], "test")
    assert (f"{room:.3f}*" in text) is marked


@pytest.mark.parametrize("margin, marked", [(50.0, False), (49.9, True)])
def test_margin_just_past_its_limit_is_marked(margin, marked):
    text = table([row("tt", 0.2, 0.2, 0.2, margin)], "test")
    assert (f"{margin:.1f}*" in text) is marked


def test_ends_of_the_committed_sizing():
    assert ends(Path(__file__).resolve().parent.parent / "sizing" / "mixer.toml") == ((0, 8, 15), (0, 4, 7))


def test_ends_of_a_sizing_without_codes(tmp_path):
    path = tmp_path / "mixer.toml"
    path.write_text('[weak]\ncode = 8\n[bleed]\ncode = 4\n')
    with pytest.raises(CodesError, match="codes"):
        ends(path)


@pytest.mark.parametrize("text", ["[weak\ncode = ", None])
def test_ends_of_a_garbled_or_missing_sizing(tmp_path, text):
    path = tmp_path / "mixer.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CodesError, match="cannot be read"):
        ends(path)
