import dataclasses

import pytest

from kusp.blocks.gilbert_ds import sizing
from kusp.sizing import mixer
from kusp.sizing.tables import TableError, TableSpec, read_table

CASES = "tests/cases/g3"


@pytest.fixture(scope="module")
def data(tmp_path_factory):
    corners = mixer.corners_of("signoff/mixer.limits.toml")
    return mixer.measure(corners, tmp_path_factory.mktemp("sizing"))


def committed():
    values = sizing()
    strong, weak, quad = values["strong"], values["weak"], values["quad"]
    return mixer.Design(
        strong["bias_law"],
        float(strong["w"].rstrip("u")),
        strong["current_ua"] * 1e-6 / float(strong["w"].rstrip("u")),
        values["tail"]["v_tail"],
        quad["current_ua"] * 1e-6,
        float(quad["w"].rstrip("u")),
    )


@pytest.fixture(scope="module")
def design(data):
    return mixer.evaluate(committed(), data, mixer.Limits())


def margin(design, constraint, corner):
    return next(item for item in design.margins if item.constraint == constraint and item.corner == corner)


# THE COMMITTED DESIGN

def test_committed_design_meets_every_constraint(design):
    mixer.check(design)


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_extreme_corners(design, corner):
    assert margin(design, "ds_residual", corner).value <= 0.5
    assert margin(design, "ms_headroom", corner).value >= 0.1
    assert margin(design, "quad_headroom", corner).value >= 0.1
    assert margin(design, "modulation", corner).value <= 0.5


def test_weak_device_matches_committed(design):
    values = sizing()
    assert f"{design.w_weak:g}u" == values["weak"]["w"]
    assert round(design.load_ohms) == values["load"]["ohms"]


def test_supply_by_hand(design):
    # 2 (I_MS + I_MW) per side pair, plus a sixteenth of every copied branch and IREF
    values = sizing()
    strong, weak, bleed, quad = (values[part]["current_ua"] for part in ("strong", "weak", "bleed", "quad"))
    by_hand = 2 * (strong + weak) + (strong + weak + bleed + quad) / 16 + 20
    assert margin(design, "supply", "tt").value == pytest.approx(by_hand / 1000, abs=0.002)
    assert strong + weak - bleed == pytest.approx(quad, abs=1)


# JUST PAST EACH LIMIT

PAST = [
    ("supply", "supply_ma", -1),
    ("quad_share", "quad_share_pct", +1),
    ("modulation", "modulation", -1),
    ("ms_headroom", "headroom_v", +1),
    ("ds_residual", "residual", -1),
    ("gain_min", "gain_min_db", +1),
    ("gain_max", "gain_max_db", -1),
]


@pytest.mark.parametrize("constraint, field, sense", PAST)
def test_just_past_limit_fails_and_names_it(data, design, constraint, field, sense):
    chosen = [item for item in design.margins if item.constraint == constraint and item.corner != "tt"] or [
        item for item in design.margins if item.constraint == constraint
    ]
    worst = min(chosen, key=lambda item: item.margin)
    limits = dataclasses.replace(mixer.Limits(), **{field: worst.value + sense * 1e-3})
    again = mixer.evaluate(committed(), data, limits)
    with pytest.raises(mixer.SizingError, match=constraint):
        mixer.check(again)


@pytest.mark.parametrize("low, high", [(9.01, 10.0), (8.0, 8.99)])
def test_load_sets_middle_of_gain_window(data, low, high):
    # the typical gain rows can only be missed through the rounding of the load
    limits = dataclasses.replace(mixer.Limits(), gain_tt_db=(low, high))
    again = mixer.evaluate(committed(), data, limits)
    gain = margin(again, "gain_low", "tt").value
    assert gain == pytest.approx((low + high) / 2, abs=1e-6)


# The LO level sits halfway between what steers the quad and what the quad headroom allows,
# so these two share their room and are missed together.


def test_quad_headroom_just_past(data, design):
    shared = sum(min(item.margin for item in design.margins if item.constraint == name) for name in ("lo_drive", "quad_headroom"))
    limits = dataclasses.replace(mixer.Limits(), headroom_v=mixer.Limits().headroom_v + shared + 0.006)
    with pytest.raises(mixer.SizingError, match="quad_headroom") as error:
        mixer.check(mixer.evaluate(committed(), data, limits))
    assert "lo_drive" in str(error.value)


def test_lo_drive_just_past(data, design, monkeypatch):
    shared = sum(min(item.margin for item in design.margins if item.constraint == name) for name in ("lo_drive", "quad_headroom"))
    monkeypatch.setattr(mixer, "SWITCH_RESERVE", mixer.SWITCH_RESERVE + shared + 0.006)
    with pytest.raises(mixer.SizingError, match="lo_drive"):
        mixer.check(mixer.evaluate(committed(), data, mixer.Limits()))


def test_solver_fails_naming_the_constraint(data, monkeypatch):
    start = committed()
    grid = {"law": [start.law], "w_strong": [start.w_strong], "density": [start.density], "v_tail": [start.v_tail],
            "i_quad": [start.i_quad], "w_quad": [start.w_quad]}
    monkeypatch.setattr(mixer, "GRID", grid)
    assert mixer.solve(data).w_strong == start.w_strong
    with pytest.raises(mixer.SizingError, match="supply at"):
        mixer.solve(data, dataclasses.replace(mixer.Limits(), supply_ma=1.0))


# WORST CORNER

def test_worst_corner_in_both_orders():
    one = mixer.Margin("ms_headroom", "ss_hot", 0.11, 0.1, "V", "min", 0.02)
    two = mixer.Margin("ms_headroom", "ff_cold", 0.13, 0.1, "V", "min", 0.02)
    assert mixer.worst_corner([one, two], "ms_headroom").corner == "ss_hot"
    assert mixer.worst_corner([two, one], "ms_headroom").corner == "ss_hot"
    high = mixer.Margin("supply", "tt", 3.9, 4.0, "mA", "max", 0.2)
    low = mixer.Margin("supply", "ss_hot", 2.0, 4.0, "mA", "max", 0.2)
    assert mixer.worst_corner([low, high], "supply").corner == "tt"
    assert mixer.worst_corner([high, low], "supply").corner == "tt"
    with pytest.raises(mixer.SizingError):
        mixer.worst_corner([one], "supply")


# TABLE FILES

def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="no table file"):
        read_table(tmp_path / "none.txt", TableSpec())


def test_garbled_table(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("this is no sweep\n1 2 x\n")
    with pytest.raises(TableError):
        read_table(path, TableSpec())


def test_short_table(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("\n".join("0 1 0 1 0 1 0 1 0 1" for _ in range(5)) + "\n")
    with pytest.raises(TableError, match="rows"):
        read_table(path, TableSpec())


def test_density_outside_sweep(data):
    table = data.strong[("tt", 0.4)]
    with pytest.raises(TableError, match="outside"):
        table.vgs_for_density(1.0)


def test_tail_intercept_by_hand():
    from kusp.sizing.mixer import SizingError, tail_iip3_dbm

    # g1 10 mS, g3 -0.1 A/V^3: A^2 = 4/3 * 0.1 V^2, A^2 / 200 ohm = 0.667 mW, -1.76 dBm
    assert tail_iip3_dbm(10e-3, -0.1) == pytest.approx(-1.761, abs=0.005)
    # either sign of g3, and a doubled g3 costs 3 dB, a doubled g1 gains 3 dB
    assert tail_iip3_dbm(10e-3, 0.1) == pytest.approx(tail_iip3_dbm(10e-3, -0.1))
    assert tail_iip3_dbm(10e-3, -0.2) == pytest.approx(-1.761 - 3.010, abs=0.005)
    assert tail_iip3_dbm(20e-3, -0.1) == pytest.approx(-1.761 + 3.010, abs=0.005)
    assert tail_iip3_dbm(10e-3, 0.0) == float("inf")
    with pytest.raises(SizingError, match="not positive"):
        tail_iip3_dbm(0.0, -0.1)
