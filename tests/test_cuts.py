import klayout.db as db
import pytest

import kusp
from kusp.check import CheckError, load
from kusp.check.cuts import cut_counts, single_cuts
from kusp.check.run import own_checks
from kusp.kit import KitError

# Small drawn cases: a Metal1 bar under a Metal2 bar labelled VSS, joined by Via1 cuts of
# 0.19 um at 0.22 um spacing where they overlap.
CUT = 0.19
SPACE = 0.22


def drawn(tmp_path, kit, cuts, landings=1, label="VSS", name="case"):
    """landings separate overlaps of a Metal1 stripe and one Metal2 bar, each with cuts cuts."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def layer(text):
        return layout.layer(*kit.layer(text))

    def box(text, x0, y0, x1, y1):
        cell.shapes(layer(text)).insert(db.DBox(x0, y0, x1, y1))

    box("Metal2.drawing", -0.5, 0.0, 2.0 * landings + 0.5, 0.7)
    for index in range(landings):
        x = 2.0 * index
        box("Metal1.drawing", x, -1.0, x + 0.29, 0.7)
        for count in range(cuts):
            y = 0.05 + count * (CUT + SPACE)
            box("Via1.drawing", x + 0.05, y, x + 0.05 + CUT, y + CUT)
    cell.shapes(layer("Metal2.pin")).insert(db.DText(label, db.DTrans(db.DVector(-0.3, 0.35))))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return load(path, name)


def test_one_cut_on_a_listed_net_fails(tmp_path, kit):
    layout, top = drawn(tmp_path, kit, cuts=1)
    findings, found = single_cuts(layout, top, kit, ["VSS"])
    assert found == {"VSS"}
    assert len(findings) == 1
    assert "VSS lands on Via1 through one cut" in findings[0].text
    assert findings[0].x == pytest.approx(0.145) and findings[0].y == pytest.approx(0.35)


def test_two_cuts_pass(tmp_path, kit):
    layout, top = drawn(tmp_path, kit, cuts=2)
    findings, found = single_cuts(layout, top, kit, ["VSS"])
    assert findings == [] and found == {"VSS"}
    assert [count for _, _, count in cut_counts(layout, top, kit, ["VSS"])["VSS"]] == [2]


def test_each_landing_is_counted_on_its_own(tmp_path, kit):
    # two stripes on one bar with one cut each are two landings of one cut, not one of two
    layout, top = drawn(tmp_path, kit, cuts=1, landings=2)
    findings, _ = single_cuts(layout, top, kit, ["VSS"])
    assert len(findings) == 2


def test_unlisted_net_is_not_counted(tmp_path, kit):
    layout, top = drawn(tmp_path, kit, cuts=1, label="IFP")
    findings, found = single_cuts(layout, top, kit, ["VSS"])
    assert findings == [] and found == set()


class NoVia2:
    """The kit without its Via2 layer."""

    def __init__(self, kit):
        self.kit = kit

    def layer(self, name):
        if name.startswith("Via2."):
            raise KitError(f"the kit has no layer {name}")
        return self.kit.layer(name)


def test_missing_layer_fails(tmp_path, kit):
    layout, top = drawn(tmp_path, kit, cuts=2)
    with pytest.raises(CheckError, match="no layer Via2.drawing"):
        single_cuts(layout, top, NoVia2(kit), ["VSS"])


def test_pair_with_two_cut_tracks(kit, tmp_path):
    # the listed terminal's fingers land through two cuts; the drains, not asked for, through one
    pair = kusp.prims.diff_pair(nets={"S": "VSS", "DA": "TP", "DB": "TN", "B": "VSS"}, kit=kit, two_cuts=("S",))
    ring = kusp.prims.guard_ring(pair, name="pair_ring")
    layout, top = load(ring.write(tmp_path)["gds"], "pair_ring")
    counts = cut_counts(layout, top, kit, ["VSS", "TP"])
    assert counts["VSS"] and min(count for _, _, count in counts["VSS"]) >= 2
    assert counts["TP"] and max(count for _, _, count in counts["TP"]) == 1


@pytest.mark.parametrize("terminals", [("X",), "S"])
def test_two_cuts_names_terminals(kit, terminals):
    with pytest.raises(ValueError, match="two_cuts"):
        kusp.prims.diff_pair(kit=kit, two_cuts=terminals)


# IN KUSP CHECK

def project(tmp_path, own):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "case.toml").write_text('[library]\ncells = ["case"]\nlayout = "build/{cell}.gds"\n')
    (tmp_path / "signoff" / "case.own.toml").write_text(own)
    (tmp_path / "build").mkdir()
    return tmp_path


def test_check_fails_a_single_cut(tmp_path, kit, capsys):
    project(tmp_path, '[cuts]\nnets = ["VSS"]\n')
    drawn(tmp_path / "build", kit, cuts=1)
    assert not own_checks("case", tmp_path)
    out = capsys.readouterr().out
    assert "cuts: case at (0.145, 0.350) um: VSS lands on Via1 through one cut" in out
    assert "cuts: FAIL, 1 finding(s) in 1 cell(s)" in out


def test_check_passes_two_cuts(tmp_path, kit, capsys):
    project(tmp_path, '[cuts]\nnets = ["VSS"]\n')
    drawn(tmp_path / "build", kit, cuts=2)
    assert own_checks("case", tmp_path)
    assert "cuts: pass, 1 cell(s)" in capsys.readouterr().out


def test_listed_net_labelled_nowhere_fails(tmp_path, kit, capsys):
    project(tmp_path, '[cuts]\nnets = ["VSS", "TP"]\n')
    drawn(tmp_path / "build", kit, cuts=2)
    assert not own_checks("case", tmp_path)
    assert "cuts: FAIL, TP is labelled in no checked cell" in capsys.readouterr().out


def test_no_listed_nets_is_said(tmp_path, kit, capsys):
    project(tmp_path, "")
    drawn(tmp_path / "build", kit, cuts=1)
    own_checks("case", tmp_path)
    out = capsys.readouterr().out
    assert "cuts: not run, signoff/case.own.toml lists no nets" in out
    assert "cuts: pass" not in out


@pytest.mark.parametrize("own", ['[cuts]\nnets = "VSS"\n', "[cuts]\nnets = []\n", '[cuts]\nnets = ["VSS"]\nlayers = 2\n', '[cuts\nnets = ["VSS"]\n'])
def test_garbled_cuts_table_fails(tmp_path, kit, own):
    project(tmp_path, own)
    drawn(tmp_path / "build", kit, cuts=2)
    with pytest.raises(CheckError):
        own_checks("case", tmp_path)
