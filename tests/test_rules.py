import math
import random
import re
import subprocess
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

from kusp import check
from kusp.check import CheckError, rules

DECK_PYTHON = "/opt/eda/bin/python3"


# DRAWING


def tie(x1, y1, x2, y2):
    centre_x, centre_y = (x1 + x2) / 2, (y1 + y2) / 2
    return [
        ("Activ", (x1, y1, x2, y2)),
        ("pSD", (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)),
        ("Cont", (centre_x - 0.08, centre_y - 0.08, centre_x + 0.08, centre_y + 0.08)),
    ]


def nplus(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2))]


def draw(tmp_path, kit, shapes, name="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*kit.layer(layer))).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def lu_b(tmp_path, kit, shapes):
    layout, cell = check.load(draw(tmp_path, kit, shapes), "TOP")
    return rules.lu_b(layout, cell, kit)


def wide_metal(tmp_path, kit, shapes):
    layout, cell = check.load(draw(tmp_path, kit, shapes), "TOP")
    return rules.wide_metal(layout, cell, kit)


# LATCH-UP LU.b


@pytest.mark.parametrize("distance, found", [(19.9, False), (20.0, False), (20.1, True)])
def test_lu_b_along_x(tmp_path, kit, distance, found):
    findings = lu_b(tmp_path, kit, tie(0, 0, 1, 1) + nplus(distance, 0, distance + 1, 1))
    assert bool(findings) == found
    if found:
        assert [finding.check for finding in findings] == ["lu_b"]
        assert "20.100 um from the nearest substrate tie, limit 20 um" in findings[0].text
        assert findings[0].x == pytest.approx(21.1)


@pytest.mark.parametrize("distance, found", [(19.9, False), (20.1, True)])
def test_lu_b_along_y(tmp_path, kit, distance, found):
    findings = lu_b(tmp_path, kit, tie(0, 0, 1, 1) + nplus(0, -distance, 1, 1 - distance))
    assert bool(findings) == found


@pytest.mark.parametrize("offset, found", [(14.071, False), (14.213, True)])
def test_lu_b_on_diagonal(tmp_path, kit, offset, found):
    # The far corner of the area is offset * sqrt(2) from the tie corner: 19.900 and 20.100 um
    findings = lu_b(tmp_path, kit, tie(0, 0, 1, 1) + nplus(offset, offset, offset + 1, offset + 1))
    assert bool(findings) == found
    if found:
        distance = offset * math.sqrt(2)
        assert f"{distance:.3f} um" in findings[0].text
        assert (findings[0].x, findings[0].y) == pytest.approx((offset + 1, offset + 1))


def test_lu_b_exactly_at_limit_off_axis(tmp_path, kit):
    # A 12, 16, 20 triangle
    assert lu_b(tmp_path, kit, tie(0, 0, 1, 1) + nplus(12, 16, 13, 17)) == []
    assert len(lu_b(tmp_path, kit, tie(0, 0, 1, 1) + nplus(12.002, 16, 13.002, 17))) == 1


def test_lu_b_measures_every_part(tmp_path, kit):
    findings = lu_b(tmp_path, kit, tie(0, 0, 1, 1) + nplus(5, 0, 21.1, 1))
    assert len(findings) == 1
    assert "20.100 um" in findings[0].text


def test_lu_b_farthest_between_two_ties(tmp_path, kit):
    # Every vertex of the part beyond reach lies at 20 um; its middle lies 20.5 um from both ties
    findings = lu_b(tmp_path, kit, tie(0, 0, 1, 1) + tie(42, 0, 43, 1) + nplus(5, 0, 38, 1))
    assert len(findings) == 1
    assert "N+ area 20.500 um from the nearest substrate tie" in findings[0].text
    assert findings[0].x == pytest.approx(21.5, abs=0.01)


def test_lu_b_area_without_tie(tmp_path, kit):
    findings = lu_b(tmp_path, kit, nplus(0, 0, 1, 1))
    assert len(findings) == 1
    assert "no substrate tie" in findings[0].text


def test_lu_b_tie_needs_contact(tmp_path, kit):
    bare = [shape for shape in tie(0, 0, 1, 1) if shape[0] != "Cont"]
    findings = lu_b(tmp_path, kit, bare + nplus(5, 0, 6, 1))
    assert len(findings) == 1
    assert "no substrate tie" in findings[0].text


def test_lu_b_tie_inside_nwell_is_no_tie(tmp_path, kit):
    shapes = tie(0, 0, 1, 1) + [("NWell", (-1, -1, 2, 2))] + nplus(5, 0, 6, 1)
    assert "no substrate tie" in lu_b(tmp_path, kit, shapes)[0].text


def test_lu_b_ignores_activ_in_nwell(tmp_path, kit):
    shapes = tie(0, 0, 1, 1) + nplus(40, 0, 41, 1) + [("NWell", (39, -1, 42, 2))]
    assert lu_b(tmp_path, kit, shapes) == []


def test_lu_b_empty_cell(tmp_path, kit):
    assert lu_b(tmp_path, kit, [("Metal1", (0, 0, 1, 1))]) == []


@pytest.mark.parametrize("reverse", [False, True])
def test_lu_b_worst_area_first(tmp_path, kit, reverse):
    areas = [nplus(20.5, 0, 21.5, 1), nplus(0, 21.5, 1, 22.5)]
    if reverse:
        areas.reverse()
    findings = lu_b(tmp_path, kit, tie(0, 0, 1, 1) + areas[0] + areas[1])
    assert [finding.text.split(" from")[0] for finding in findings] == ["N+ area 21.500 um", "N+ area 20.500 um"]
    assert findings[0].y == pytest.approx(22.5)


@pytest.mark.parametrize("reverse", [False, True])
def test_lu_b_nearest_tie(tmp_path, kit, reverse):
    ties = [tie(20.1, 0, 21.1, 1), tie(-25, 0, -24, 1)]
    if reverse:
        ties.reverse()
    findings = lu_b(tmp_path, kit, ties[0] + ties[1] + nplus(0, 0, 1, 1))
    assert len(findings) == 1
    assert "20.100 um from the nearest substrate tie" in findings[0].text
    assert findings[0].x == pytest.approx(0)


# WIDE METAL SPACING


def beside(layer, width, space, run, length=None, neighbour=0.2):
    """A line of the width and a neighbour above it at the space, facing it over the run."""
    length = length or run + 2
    return [(layer, (0, 0, length, width)), (layer, (1, width + space, 1 + run, width + space + neighbour))]


@pytest.mark.parametrize(
    "space, run, found",
    [(0.23, 1.1, True), (0.25, 1.1, False), (0.24, 1.1, False), (0.23, 0.9, False), (0.25, 0.9, False)],
)
def test_metal2_wide_space(tmp_path, kit, space, run, found):
    findings = wide_metal(tmp_path, kit, beside("Metal2", 0.5, space, run))
    assert len(findings) == int(found)
    if found:
        finding = findings[0]
        assert finding.check == "wide_metal"
        assert finding.text == "Metal2 space 0.230 um beside a 0.500 um wide line over a 1.100 um run, limit 0.24 um"
        assert (finding.x, finding.y) == pytest.approx((1.55, 0.615))


@pytest.mark.parametrize("layer", ["Metal3", "Metal4", "Metal5"])
def test_upper_metals_wide_space(tmp_path, kit, layer):
    assert len(wide_metal(tmp_path, kit, beside(layer, 0.5, 0.23, 1.1))) == 1
    assert wide_metal(tmp_path, kit, beside(layer, 0.5, 0.25, 1.1)) == []


def test_metal2_width_at_rule_is_not_wide(tmp_path, kit):
    assert wide_metal(tmp_path, kit, beside("Metal2", 0.39, 0.22, 2)) == []
    assert len(wide_metal(tmp_path, kit, beside("Metal2", 0.4, 0.22, 2))) == 1


@pytest.mark.parametrize(
    "width, space, found",
    [(0.31, 0.21, True), (0.31, 0.23, False), (0.30, 0.21, False), (0.30, 0.23, False)],
)
def test_metal1_wide_space(tmp_path, kit, width, space, found):
    findings = wide_metal(tmp_path, kit, beside("Metal1", width, space, 2))
    assert len(findings) == int(found)
    if found:
        assert findings[0].text == "Metal1 space 0.210 um beside a 0.310 um wide line over a 2.000 um run, limit 0.22 um"


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal5"])
@pytest.mark.parametrize(
    "space, run, found",
    [(0.55, 10.5, True), (0.65, 10.5, False), (0.55, 9.5, False), (0.23, 10.5, True)],
)
def test_very_wide_space(tmp_path, kit, layer, space, run, found):
    findings = wide_metal(tmp_path, kit, beside(layer, 10.5, space, run, length=20, neighbour=0.3))
    assert len(findings) == int(found)
    if found:
        assert "beside a 10.500 um wide line over a 10.500 um run, limit 0.6 um" in findings[0].text


@pytest.mark.parametrize("space, run, found", [(4.9, 60, True), (5.1, 60, False), (4.9, 40, False)])
def test_topmetal2_wide_space(tmp_path, kit, space, run, found):
    findings = wide_metal(tmp_path, kit, beside("TopMetal2", 6, space, run, length=70, neighbour=2))
    assert len(findings) == int(found)
    if found:
        assert findings[0].text == (
            "TopMetal2 space 4.900 um beside a 6.000 um wide line over a 60.000 um run, limit 5 um"
        )


def test_topmetal2_width_at_rule_is_not_wide(tmp_path, kit):
    assert wide_metal(tmp_path, kit, beside("TopMetal2", 5, 4.9, 60, length=70, neighbour=2)) == []


@pytest.mark.parametrize("space, found", [(0.23, True), (0.25, False)])
def test_notch_in_one_shape(tmp_path, kit, space, found):
    arms = [
        ("Metal2", (0, 0, 3, 0.5)),
        ("Metal2", (0, 0.5 + space, 3, 1 + space)),
        ("Metal2", (0, 0, 0.5, 1 + space)),
    ]
    findings = wide_metal(tmp_path, kit, arms)
    assert len(findings) == int(found)
    if found:
        assert findings[0].text == "Metal2 space 0.230 um beside a 0.500 um wide line over a 2.500 um run, limit 0.24 um"


def test_narrow_lines_are_not_checked(tmp_path, kit):
    lines = [("Metal2", (0, 0, 5, 0.3)), ("Metal2", (0, 0.52, 5, 0.82))]
    assert wide_metal(tmp_path, kit, lines) == []


@pytest.mark.parametrize("reverse", [False, True])
def test_two_wide_lines_reported_once_at_the_wider(tmp_path, kit, reverse):
    lines = [("Metal2", (0, 0, 3, 0.5)), ("Metal2", (0, 0.73, 3, 1.53))]
    if reverse:
        lines.reverse()
    findings = wide_metal(tmp_path, kit, lines)
    assert [finding.text for finding in findings] == [
        "Metal2 space 0.230 um beside a 0.800 um wide line over a 3.000 um run, limit 0.24 um"
    ]


@pytest.mark.parametrize("reverse", [False, True])
def test_wide_findings_do_not_depend_on_drawing_order(tmp_path, kit, reverse):
    moved = [(layer, (x1 + 10, y1, x2 + 10, y2)) for layer, (x1, y1, x2, y2) in beside("Metal2", 0.6, 0.22, 1.5)]
    shapes = beside("Metal2", 0.5, 0.23, 1.1) + moved
    if reverse:
        shapes.reverse()
    findings = wide_metal(tmp_path, kit, shapes)
    assert [finding.text.split(" over")[0] for finding in findings] == [
        "Metal2 space 0.230 um beside a 0.500 um wide line",
        "Metal2 space 0.220 um beside a 0.600 um wide line",
    ]


def test_wide_metal_empty_cell(tmp_path, kit):
    assert wide_metal(tmp_path, kit, [("Activ", (0, 0, 1, 1))]) == []


# INPUTS THAT CANNOT BE CHECKED


def test_missing_file(tmp_path):
    with pytest.raises(CheckError, match="no GDS file"):
        check.load(tmp_path / "absent.gds", "TOP")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(13).randbytes(4096))
    with pytest.raises(CheckError, match="cannot be read"):
        check.load(path, "TOP")


def test_missing_cell(tmp_path, kit):
    path = draw(tmp_path, kit, beside("Metal2", 0.5, 0.23, 1.1))
    with pytest.raises(CheckError, match="no cell named ABSENT"):
        check.load(path, "ABSENT")


def test_layer_the_kit_does_not_state(tmp_path, kit):
    layout, cell = check.load(draw(tmp_path, kit, tie(0, 0, 1, 1) + beside("Metal2", 0.5, 0.23, 1.1)), "TOP")
    del kit.layers["TopMetal2.drawing"]
    del kit.layers["pSD.drawing"]
    with pytest.raises(CheckError, match="TopMetal2"):
        rules.wide_metal(layout, cell, kit)
    with pytest.raises(CheckError, match="pSD"):
        rules.lu_b(layout, cell, kit)


def test_rule_the_kit_does_not_state(tmp_path, kit):
    layout, cell = check.load(draw(tmp_path, kit, tie(0, 0, 1, 1)), "TOP")
    del kit.rules["LU_b"]
    del kit.rules["Mn_e_cr"]
    with pytest.raises(CheckError, match="LU_b"):
        rules.lu_b(layout, cell, kit)
    with pytest.raises(CheckError, match="Mn_e_cr"):
        rules.wide_metal(layout, cell, kit)


# AGAINST THE KIT DECK


def nmos_like(x):
    """An N+ area drawn as an nmos is: Activ, a gate across it, and contacts under Metal1 on both sides."""
    return [
        ("Activ", (x, 0, x + 1.2, 1)),
        ("GatPoly", (x + 0.535, -0.18, x + 0.665, 1.18)),
        ("Cont", (x + 0.15, 0.42, x + 0.31, 0.58)),
        ("Cont", (x + 0.89, 0.42, x + 1.05, 0.58)),
        ("Metal1", (x + 0.08, 0.35, x + 0.38, 0.65)),
        ("Metal1", (x + 0.82, 0.35, x + 1.12, 0.65)),
    ]


def deck_drawing(gap, space):
    metal2 = [("Metal2", (0, 5, 3, 5.5)), ("Metal2", (1, 5.5 + space, 3, 5.7 + space))]
    return tie(0, 0, 1, 1) + [("Metal1", (0.35, 0.35, 0.65, 0.65))] + nmos_like(1 + gap) + metal2


def deck_markers(kit, path, run_dir):
    """Run the kit's DRC deck on its latch-up and Metal2 to Metal5 tables; markers as (rule, bounding box)."""
    deck = kit.klayout / "tech" / "drc" / "run_drc.py"
    command = [
        DECK_PYTHON, str(deck), f"--path={path}", "--topcell=TOP", f"--run_dir={run_dir}",
        "--table=latchup", "--table=metaln",
    ]

    # Deck run
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    reports = list(run_dir.glob("*.lyrdb"))
    assert result.returncode in (0, 1) and len(reports) == 1, (
        f"the kit deck did not run (exit {result.returncode}):\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    )

    # Markers
    markers = []
    for item in ElementTree.parse(reports[0]).getroot().iter("item"):
        numbers = [float(value) for value in re.findall(r"-?\d+(?:\.\d+)?", item.findtext("values/value"))]
        xs, ys = numbers[0::2], numbers[1::2]
        markers.append((item.findtext("category").strip("'"), (min(xs), min(ys), max(xs), max(ys))))
    assert result.returncode == (1 if markers else 0), "the deck exits 1 on violations and 0 without"
    return markers


def inside(finding, box, margin=0.01):
    x1, y1, x2, y2 = box
    return x1 - margin <= finding.x <= x2 + margin and y1 - margin <= finding.y <= y2 + margin


def test_kit_deck_agrees(tmp_path, kit):
    # Failing drawing
    failing = tmp_path / "failing"
    failing.mkdir()
    path = draw(failing, kit, deck_drawing(21, 0.22))
    layout, cell = check.load(path, "TOP")
    latchup = rules.lu_b(layout, cell, kit)
    metal = rules.wide_metal(layout, cell, kit)
    markers = deck_markers(kit, path, failing / "deck")

    assert sorted(rule for rule, box in markers) == ["LU.b", "M2.e"]
    boxes = dict(markers)
    assert len(latchup) == 1 and inside(latchup[0], boxes["LU.b"])
    assert len(metal) == 1 and metal[0].text.startswith("Metal2 space 0.220 um") and inside(metal[0], boxes["M2.e"])

    # Clean drawing
    clean = tmp_path / "clean"
    clean.mkdir()
    path = draw(clean, kit, deck_drawing(18.7, 0.25))
    layout, cell = check.load(path, "TOP")
    assert rules.lu_b(layout, cell, kit) == []
    assert rules.wide_metal(layout, cell, kit) == []
    assert deck_markers(kit, path, clean / "deck") == []



# KNOWN MISS
# The reach is a polygon inscribed in the 20 um circle, so a corner of an N+ area up to
# about 1 nm past the limit between two of its vertices is not reported.


@pytest.mark.xfail(strict=True, reason="LU.b misses a distance between 20.000 and 20.001 um off the axes")
def test_lu_b_just_past_limit_between_vertices(tmp_path, kit):
    # the far corner of the area lies 20.0005 um from the corner of the tie
    far_x, far_y = 1 + 14.142, 1 + 14.143
    findings = lu_b(tmp_path, kit, tie(0, 0, 1, 1) + nplus(far_x - 1, far_y - 1, far_x, far_y))
    assert findings
