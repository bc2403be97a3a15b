import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from flatfold import checks, kit, spec
from flatfold.checks import em
from flatfold.checks.layout import CheckError, extract

K = kit.load()
ROOT = Path(__file__).resolve().parents[1]
LEF = K.root / em.LEF
MET2_J = 2.8        # mA/um, the LEF's DCCURRENTDENSITY AVERAGE of met2
MA = 1e-3           # A


# FIXTURES

def box(cell: db.Cell, name: str, *xy) -> None:
    cell.shapes(cell.layout().layer(*K.layer(name))).insert(db.Box(*xy))


def label(cell: db.Cell, metal: str, text: str, x: int, y: int) -> None:
    cell.shapes(cell.layout().layer(*K.layer(f"{metal}.label"))).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def write(tmp_path: Path, draw) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("fixture")
    draw(cell)
    box(cell, "prBoundary.boundary", -3000, -3000, 13000, 13000)
    gds = tmp_path / "fixture.gds"
    ly.write(str(gds))
    return gds


def straps(widths: dict):
    """A 10 um met2 strap a net, stacked upwards in the order given, each labelled at its left end."""
    def draw(cell):
        y = 0
        for net, w in widths.items():
            box(cell, "met2.drawing", 0, y, 10000, y + w)
            label(cell, "met2", net, 100, y + w // 2)
            y += w + 1000
    return draw


def judge(gds: Path, current: dict, lef: Path = LEF) -> tuple:
    ex, islands = extract(K, gds, "fixture", 1)
    return em.judge(ex, islands, current, em.densities(lef))


# STRAPS

@pytest.mark.parametrize("width, failing", [(140, False), (135, True)])
def test_a_strap_at_its_width_passes_and_one_grid_step_narrower_fails(tmp_path, width, failing):
    problems, (load,) = judge(write(tmp_path, straps({"S": width})), {"S": 0.14 * MET2_J * MA})
    assert load.need == pytest.approx(0.14)
    if failing:
        assert problems == ["net S on met2, 0.135 um wide at (5.000, 0.067) um, needs 0.1400 um for 392 uA"]
    else:
        assert problems == [] and load.margin == pytest.approx(1.0)


@pytest.mark.parametrize("widths, worst", [({"S": 200, "T": 300}, "S"), ({"S": 300, "T": 200}, "T")])
def test_the_least_of_two_margins_is_found_in_either_order(tmp_path, widths, worst):
    problems, loads = judge(write(tmp_path, straps(widths)), {"S": 0.14 * MET2_J * MA, "T": 0.14 * MET2_J * MA})
    assert problems == []
    assert em.least(loads).startswith(f"least margin 1.43, net {worst} on met2, 0.200 um wide")


@pytest.mark.parametrize("notch", [(5000, 5200), (0, 5000)])
def test_a_notch_or_a_narrow_arm_of_an_l_fails_where_it_is(tmp_path, notch):
    def draw(cell):
        straps({"S": 300})(cell)
        cut = db.Region(db.Box(notch[0], 150, notch[1], 300))
        layer = cell.layout().layer(*K.layer("met2.drawing"))
        shapes = db.Region(cell.shapes(layer)) - cut
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(shapes)
    (p,) = judge(write(tmp_path, draw), {"S": 0.2 * MET2_J * MA})[0]
    where = re.fullmatch(r"net S on met2, 0.150 um wide at \(([0-9.]+), 0.075\) um, needs 0.2000 um for 560 uA", p)
    assert notch[0] <= float(where.group(1)) * 1000 <= notch[1]


# VIA GROUPS

@pytest.mark.parametrize("cuts, amps, failing", [(1, 0.48e-3, False), (1, 0.5e-3, True), (2, 0.5e-3, False)])
def test_a_via_group_one_cut_short_fails(tmp_path, cuts, amps, failing):
    def draw(cell):
        box(cell, "met2.drawing", 0, 0, 5000, 1000)
        box(cell, "met3.drawing", 0, 0, 5000, 1000)
        for i in range(cuts):
            box(cell, "via2.drawing", 1000 + 400 * i, 400, 1200 + 400 * i, 600)
        label(cell, "met3", "S", 4000, 500)
    problems, _ = judge(write(tmp_path, draw), {"S": amps})     # 0.48 mA a cut
    assert problems == (["net S on via2, 1 cut at (1.100, 0.500) um, needs 2 cuts for 500 uA"] if failing else [])


# COLUMNS

def stack(s2_width: int):
    """Four fingers on one diffusion, columns S D S D S, each column up on met1 to its net's met2 strap, and a
    dummy on S on a diffusion of its own."""
    def draw(cell):
        box(cell, "diff.drawing", 0, 0, 3700, 2000)
        for x in (500, 1300, 2100, 2900):
            box(cell, "poly.drawing", x, -200, x + 300, 2200)
        for i, x in enumerate((250, 1050, 1850, 2650, 3450)):
            source = i % 2 == 0
            w = s2_width if i == 2 else 300
            box(cell, "li1.drawing", x - 135, 0, x + 135, 2000)
            for y in (300, 800, 1300):
                box(cell, "licon1.drawing", x - 85, y, x + 85, y + 170)
                box(cell, "mcon.drawing", x - 85, y, x + 85, y + 170)
            strap = (2300, 3300) if source else (-1300, -300)
            reach = (0, strap[1]) if source else (strap[0], 2000)
            box(cell, "met1.drawing", x - w // 2, reach[0], x + w - w // 2, reach[1])
            for y in (strap[0] + 100, strap[0] + 420, strap[0] + 740):
                box(cell, "via.drawing", x - 75, y, x + 75, y + 150)
        box(cell, "diff.drawing", 4200, 0, 5200, 2000)
        box(cell, "poly.drawing", 4550, -200, 4850, 2500)
        box(cell, "li1.drawing", 4250, 0, 5150, 2450)
        for x, y in ((4300, 800), (4900, 800), (4615, 2250)):
            box(cell, "licon1.drawing", x, y, x + 170, y + 170)
        box(cell, "mcon.drawing", 4300, 800, 4470, 970)
        box(cell, "met1.drawing", 4235, 0, 4535, 3300)
        box(cell, "via.drawing", 4310, 2400, 4460, 2550)
        for net, (y0, y1) in (("S", (2300, 3300)), ("D", (-1300, -300))):
            box(cell, "met2.drawing", -200, y0, 5400, y1)
            label(cell, "met2", net, 1850, (y0 + y1) // 2)
    return draw


def test_a_column_between_two_fingers_carries_two_shares(tmp_path):
    finger = 0.3 * MET2_J * MA / 2      # met1's figure equals met2's
    problems, loads = judge(write(tmp_path, stack(300)), {"S": 4 * finger, "D": 2 * finger})
    assert problems == []
    source = sorted((l.where.x, l.current) for l in loads if l.net == "S" and l.layer == "met1")
    assert [x for x, _ in source] == [250, 1850, 3450]
    assert [i / finger for _, i in source] == pytest.approx([1, 2, 1])


def test_a_column_between_two_fingers_one_grid_step_narrow_fails(tmp_path):
    finger = 0.3 * MET2_J * MA / 2
    problems, _ = judge(write(tmp_path, stack(295)), {"S": 4 * finger, "D": 2 * finger})
    assert problems == ["net S on met1, 0.295 um wide at (1.850, 1.650) um, needs 0.3000 um for 840 uA"]


def test_a_met1_strap_that_only_touches_the_diffusion_is_no_column(tmp_path):
    """A met1 shape of S whose edge meets the dummy's diffusion edge, without lying over it, carries all of S."""
    finger = 0.3 * MET2_J * MA / 2
    def draw(cell):
        stack(300)(cell)
        box(cell, "met1.drawing", 4950, 2000, 5150, 3300)
        box(cell, "via.drawing", 4975, 2400, 5125, 2550)
    problems, _ = judge(write(tmp_path, draw), {"S": 4 * finger, "D": 2 * finger})
    assert any(p.startswith("net S on met1, 0.200 um wide") and "needs 0.6000 um for 1680 uA" in p for p in problems)


# MISSING AND GARBLED INPUTS

def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(CheckError, match="missing.tlef is missing"):
        em.densities(tmp_path / "missing.tlef")


@pytest.mark.parametrize("edit, message", [
    (lambda t: re.sub(r"^.*DCCURRENTDENSITY.*\n", "", t, flags=re.M), "the LEF gives met2 no DCCURRENTDENSITY"),
    (lambda t: t.replace("DCCURRENTDENSITY AVERAGE 2.8 ;", "DCCURRENTDENSITY AVERAGE 2,8 ;"), "unparsed line"),
])
def test_a_lef_without_a_figure_or_with_a_garbled_one_fails(tmp_path, edit, message):
    lef = tmp_path / "garbled.tlef"
    lef.write_text(edit(LEF.read_text()))
    with pytest.raises(CheckError, match=message):
        judge(write(tmp_path, straps({"S": 300})), {"S": 100e-6}, lef)


@pytest.mark.parametrize("metal", [None, "li1"])
def test_a_net_with_a_current_and_no_metal_shape_fails(tmp_path, metal):
    def draw(cell):
        straps({"S": 300})(cell)
        if metal:
            box(cell, f"{metal}.drawing", 0, 5000, 5000, 5300)
            label(cell, metal, "T", 100, 5150)
    problems, _ = judge(write(tmp_path, draw), {"S": 100e-6, "T": 100e-6})
    assert problems == ["net T has a scheduled current and no labelled shape on met1, met2 or met3"]


def test_the_driver_fails_em_without_the_lef(tmp_path, monkeypatch):
    monkeypatch.setattr(em, "LEF", Path("nowhere", "missing.tlef"))
    cell = SimpleNamespace(current={"S": 100e-6})
    lines = checks.check_cell(K, write(tmp_path, straps({"S": 300})), "fixture", cell, 1)
    assert ("FAIL", "em", f"cannot run: technology LEF {K.root / 'nowhere' / 'missing.tlef'} is missing") in lines


# A BUILT CELL

def test_pair_p_ota_passes_with_the_margin_of_its_note(tmp_path):
    case = ROOT / "tests" / "cases" / "good" / "pair_p_ota.py"
    subprocess.run([sys.executable, "-m", "flatfold", "build", str(case), "--out", str(tmp_path)], cwd=ROOT,
                   check=True, capture_output=True)
    (pair,) = spec.load(case)
    lines = checks.check_cell(K, tmp_path / "gds" / "pair_p_ota.gds", "pair_p_ota", pair, 1)
    ((verdict, _, text),) = [l for l in lines if l[1] == "em"]
    assert verdict == "PASS", text
    note = (ROOT / "doc" / "em.md").read_text()
    least = re.search(r"least margin [0-9.]+, net \w+ on \w+, [^(]*", text).group(0)
    layers = re.search(r"least on each layer [^;]*", text).group(0)
    assert least in note and layers in note and "met2 10.22 (TAIL)" in layers
