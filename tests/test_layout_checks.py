from pathlib import Path

import klayout.db as db
import pytest

from flatfold import checks, kit
from flatfold.checks import centroid, rings
from flatfold.checks.centroid import Matched
from flatfold.checks.layout import CheckError, extract
from flatfold.checks.rings import Ring

K = kit.load()
PITCH = 1200    # nm between the fixture's fingers
PAIR = Matched(drains=("DA", "DB"), source="S", dummies=1)


# FIXTURES

def box(cell: db.Cell, name: str, *xy) -> None:
    cell.shapes(cell.layout().layer(*K.layer(name))).insert(db.Box(*xy))


def label(cell: db.Cell, metal: str, text: str, x: int, y: int) -> None:
    cell.shapes(cell.layout().layer(*K.layer(f"{metal}.label"))).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def finger(cell: db.Cell, letter: str, x: int, y: int) -> None:
    """One single-finger device; 'd' a dummy with gate, source and drain on one li1 shape."""
    box(cell, "diff.drawing", x, y, x + 1000, y + 1000)
    box(cell, "poly.drawing", x + 400, y - 200, x + 600, y + 1500)
    box(cell, "licon1.drawing", x + 415, y + 1265, x + 585, y + 1435)
    for cx in (x, x + 630):
        box(cell, "licon1.drawing", cx + 100, y + 400, cx + 270, y + 570)
    if letter == "d":
        box(cell, "li1.drawing", x + 50, y, x + 320, y + 1500)
        box(cell, "li1.drawing", x + 680, y, x + 950, y + 1500)
        box(cell, "li1.drawing", x + 50, y + 1230, x + 950, y + 1470)
        return
    box(cell, "li1.drawing", x + 50, y, x + 320, y + 1000)
    box(cell, "li1.drawing", x + 680, y, x + 950, y + 1000)
    box(cell, "li1.drawing", x + 380, y + 1230, x + 620, y + 1470)
    label(cell, "li1", "S", x + 185, y + 500)
    label(cell, "li1", f"D{letter}", x + 815, y + 500)
    label(cell, "li1", f"G{letter}", x + 500, y + 1350)


def write(tmp_path: Path, rows: list, shift: dict = None, boundary: bool = True) -> Path:
    """Rows of fingers, one pattern string a row ('dABBAd'), each letter moved right by shift[letter] nm."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("fixture")
    for r, pattern in enumerate(rows):
        for i, c in enumerate(pattern):
            finger(cell, c, i * PITCH + (shift or {}).get(c, 0), r * 3000)
    if boundary:
        box(cell, "prBoundary.boundary", -1000, -1000, max(map(len, rows)) * PITCH + 1000, len(rows) * 3000)
    gds = tmp_path / "fixture.gds"
    ly.write(str(gds))
    return gds


def judge(gds: Path, m: Matched = PAIR) -> list:
    _, (island,) = extract(K, gds, "fixture", 1)
    return centroid.judge(island, m)


# CENTROID

def test_equal_centroids_and_dummies_pass(tmp_path):
    assert judge(write(tmp_path, ["dABBAd"])) == []


def test_two_rows_pass(tmp_path):
    assert judge(write(tmp_path, ["dABBAd", "dBAABd"])) == []


def test_centroids_one_grid_step_apart_fail(tmp_path):
    (p,) = judge(write(tmp_path, ["dABBAd"], {"B": 5}))
    assert "centroids of DA and DB are 0.0050 um apart in x" in p


@pytest.mark.parametrize("drains", [("DA", "DB"), ("DB", "DA")])
@pytest.mark.parametrize("shift, failing", [({}, False), ({"A": 5}, True)])
def test_groups_in_either_order_give_one_verdict(tmp_path, drains, shift, failing):
    problems = judge(write(tmp_path, ["dABBAd"], shift), Matched(drains, "S", 1))
    assert bool(problems) == failing
    if failing:
        assert problems == ["the centroids of DA and DB are -0.0050 um apart in x and 0.0000 um in y, "
                            "off the 0.005 um grid"]


@pytest.mark.parametrize("shift, worst", [({"B": 5, "C": 10}, "DA and DC are 0.0100"),
                                          ({"B": 10, "C": 5}, "DA and DB are 0.0100")])
def test_worst_pair_of_three_groups(tmp_path, shift, worst):
    (p,) = judge(write(tmp_path, ["dABCCBAd"], shift), Matched(("DA", "DB", "DC"), "S", 1))
    assert worst in p


# A second set on one centroid, as a cascode's upper devices are, is judged apart from the first
@pytest.mark.parametrize("shift, failing", [({}, False), ({"C": 5}, True), ({"A": 5}, False)])
def test_a_stacked_set_is_judged_on_its_own_centroid(tmp_path, shift, failing):
    m = Matched(("DA",), "S", 1, stacked=((("S", "DB"), ("S", "DC")),))
    problems = judge(write(tmp_path, ["dABCCBAd"], shift), m)
    assert problems == (["the centroids of DB and DC are 0.0050 um apart in x and 0.0000 um in y, "
                         "off the 0.005 um grid"] if failing else [])


@pytest.mark.parametrize("row, end", [("dABBAdd", "left"), ("ddABBAd", "right")])
def test_one_dummy_where_the_spec_says_two_fails(tmp_path, row, end):
    (p,) = judge(write(tmp_path, [row]), Matched(("DA", "DB"), "S", 2))
    assert f"ends in 1 dummy finger on the {end}, the spec's count is 2" in p


def test_two_dummies_at_both_ends_pass(tmp_path):
    assert judge(write(tmp_path, ["ddABBAdd"]), Matched(("DA", "DB"), "S", 2)) == []


def test_a_finger_of_no_declared_group_fails(tmp_path):
    problems = judge(write(tmp_path, ["dABXBAd"]))
    assert any("neither a dummy nor a finger of a declared group" in p and "DX" in p for p in problems)


def test_a_group_without_fingers_fails(tmp_path):
    assert judge(write(tmp_path, ["dAAd"])) == ["group DB has no finger"]


def test_a_cell_with_no_declared_group_fails(tmp_path):
    with pytest.raises(CheckError, match="declares no matched group"):
        judge(write(tmp_path, ["dABBAd"]), Matched((), "S", 1))


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="fixture.gds is missing"):
        extract(K, tmp_path / "fixture.gds", "fixture", 1)


def test_an_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "fixture.gds"
    gds.write_bytes(b"not a GDS stream\n" * 8)
    with pytest.raises(CheckError, match="not a readable GDS"):
        extract(K, gds, "fixture", 1)


def test_a_missing_cell_or_boundary_fails(tmp_path):
    gds = write(tmp_path, ["dABBAd"], boundary=False)
    with pytest.raises(CheckError, match="has no cell other"):
        extract(K, gds, "other", 1)
    with pytest.raises(CheckError, match="0 cell boundaries, not 1"):
        extract(K, gds, "fixture", 1)


# RING

def write_ring(tmp_path: Path, kind: str = "ntap", net: str = "VDD", gap: int = 0, outside: bool = False) -> Path:
    """One finger inside a tap ring contacted on its left side, with a gap of `gap` nm in its right side."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("fixture")
    finger(cell, "A", 0, 0)
    if outside:
        box(cell, "diff.drawing", 3000, 0, 3500, 500)
    inner = db.Box(-500, -500, 1500, 2000)
    outer = inner.enlarged(290, 290)
    tap = db.Region(outer) - db.Region(inner)
    if gap:
        tap -= db.Region(db.Box(inner.right, 700, outer.right, 700 + gap))
    cell.shapes(cell.layout().layer(*K.layer("tap.drawing"))).insert(tap)
    cell.shapes(cell.layout().layer(*K.layer("li1.drawing"))).insert(tap)
    box(cell, "licon1.drawing", outer.left + 60, 600, outer.left + 230, 770)
    box(cell, "mcon.drawing", outer.left + 60, 1000, outer.left + 230, 1170)
    box(cell, "met1.drawing", outer.left, inner.bottom, inner.left, inner.top)
    if net:
        label(cell, "met1", net, outer.left + 145, 1300)
    implant = "nsdm.drawing" if kind == "ntap" else "psdm.drawing"
    box(cell, implant, outer.left - 125, outer.bottom - 125, outer.right + 125, outer.top + 125)
    if kind == "ntap":
        box(cell, "nwell.drawing", outer.left - 180, outer.bottom - 180, outer.right + 180, outer.top + 180)
    right = 4000 if outside else outer.right + 180
    box(cell, "prBoundary.boundary", outer.left - 180, outer.bottom - 180, right, outer.top + 180)
    gds = tmp_path / "fixture.gds"
    ly.write(str(gds))
    return gds


def judge_ring(gds: Path, ring: Ring = Ring("ntap", "VDD")) -> list:
    ex, (island,) = extract(K, gds, "fixture", 1)
    return rings.judge(ex, island.box, ring)


def test_a_closed_tied_ring_passes(tmp_path):
    assert judge_ring(write_ring(tmp_path)) == []


def test_a_ptap_ring_passes(tmp_path):
    assert judge_ring(write_ring(tmp_path, "ptap", "VSS"), Ring("ptap", "VSS")) == []


def test_a_ring_with_a_grid_step_gap_fails(tmp_path):
    (p,) = judge_ring(write_ring(tmp_path, gap=5))
    assert "is open, it encloses nothing" in p


def test_a_ring_tied_to_the_wrong_net_fails(tmp_path):
    assert judge_ring(write_ring(tmp_path, net="VSS")) == ["the ring is tied to VSS, the spec's net is VDD"]


def test_a_ring_tied_to_no_net_fails(tmp_path):
    assert judge_ring(write_ring(tmp_path, net=None)) == ["the ring is tied to no labelled net, the spec's is VDD"]


def test_a_ring_of_the_wrong_kind_fails(tmp_path):
    problems = judge_ring(write_ring(tmp_path), Ring("ptap", "VDD"))
    assert "part of the ptap ring lacks psdm" in problems
    assert "part of the ptap ring lies in an n-well" in problems


def test_diffusion_outside_the_ring_fails(tmp_path):
    (p,) = judge_ring(write_ring(tmp_path, outside=True))
    assert "lies outside the ring" in p


# DRIVER

def test_unbuilt_cells_fail_every_check(tmp_path, capsys):
    from flatfold import spec
    specs = spec.load(Path(__file__).parent / "cases" / "good" / "pair_p_abba.py")
    assert checks.run(specs, tmp_path) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 6
    assert all(l.startswith("FAIL ") and "cannot run" in l and "is missing" in l for l in lines)
    assert [l.split()[1] for l in lines] == ["centroid", "ring", "em"] * 2
