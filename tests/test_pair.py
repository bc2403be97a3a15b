import re
from pathlib import Path

import klayout.db as db
import pytest

from flatfold import area, composite, kit, spec
from flatfold.__main__ import main

GOOD = Path(__file__).parent / "cases" / "good"


def test_width_conversion_in_one_place():
    (s,) = spec.load(GOOD / "pair_p_abba.py")
    unit = s.devices()[0]
    assert (unit.w, unit.nf) == (2.0, 2)               # 8 um over 4 fingers, two fingers a unit (ABBA)
    assert "w=8 l=0.35 nf=4" in s.netlist("x")         # the kit's models take the total


def test_netlist_ports_in_role_order():
    (s,) = spec.load(GOOD / "pair_p_ota.py")
    head = [l for l in s.netlist("x").splitlines() if l.startswith(".subckt")][0]
    assert head.split()[2:] == ["DN", "DP", "INP", "INN", "TAIL", "VDD"]


def test_composite_netlist_shares_only_the_ring_net():
    (s,) = spec.load(GOOD / "pair_p_abba.py")
    text = composite.netlist(s.name, s.ports(), "VDD", s.netlist("x"), "x")
    inst = [l.split() for l in text.splitlines() if l.startswith("X") and l.split()[-1] == s.name]
    assert len(inst) == 2 * len(composite.JUNCTIONS) == 24
    seen = {}
    for parts in inst:
        for net in parts[1:-1]:
            seen.setdefault(net, set()).add(parts[0])
    shared = {n for n, users in seen.items() if len(users) > 1}
    assert shared == {"VDD"}


def _build(tmp_path_factory, case: str) -> Path:
    out = tmp_path_factory.mktemp(case)
    assert main(["build", str(GOOD / f"{case}.py"), "--out", str(out)]) == 0
    return out


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return _build(tmp_path_factory, "pair_n_abab")


def test_build_writes_cell_and_composite(built):
    for rel in ("gds/pair_n_abab.gds", "netlist/pair_n_abab.spice", "gds/pair_n_abab_abut.gds",
                "netlist/pair_n_abab_abut.spice"):
        assert (built / rel).is_file()


def test_labels_and_boundary(built):
    k = kit.load()
    ly = db.Layout()
    ly.read(str(built / "gds/pair_n_abab.gds"))
    top = ly.cell("pair_n_abab")
    def texts(layer):
        return {s.text.string for s in top.shapes(ly.layer(*k.layer(layer))).each() if s.is_text()}
    assert texts("met3.label") == {"DA", "DB", "GA", "GB", "S"}
    assert texts("met1.label") == {"VSS"}                  # the ring
    (b,) = [s.box for s in top.shapes(ly.layer(*k.layer("prBoundary.boundary"))).each()]
    for v in (b.left, b.bottom, b.right, b.top):
        assert v % 5 == 0
    assert b == top.bbox()                                  # nothing outside the boundary


def test_every_row_has_dummies_at_both_ends(built):
    """Two rows of ABAB, 8 fingers a side, one dummy finger at each row end: 2 x (8 + 2) gates in all."""
    k = kit.load()
    ly = db.Layout()
    ly.read(str(built / "gds/pair_n_abab.gds"))
    top = ly.cell("pair_n_abab")
    poly = db.Region(top.begin_shapes_rec(ly.layer(*k.layer("poly.drawing"))))
    diff = db.Region(top.begin_shapes_rec(ly.layer(*k.layer("diff.drawing"))))
    gates = sorted(((g.bbox().center().y, g.bbox().center().x) for g in (poly & diff).each()))
    assert len(gates) == 20
    rows = sorted({y for y, _ in gates})
    assert len(rows) == 2 and all(sum(1 for y, _ in gates if y == r) == 10 for r in rows)


def _gates_per_island(gds: Path, cell: str) -> list[int]:
    k = kit.load()
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    diff = db.Region(top.begin_shapes_rec(ly.layer(*k.layer("diff.drawing")))).merged()
    poly = db.Region(top.begin_shapes_rec(ly.layer(*k.layer("poly.drawing"))))
    return sorted(len((poly & db.Region(d)).merged()) for d in diff.each())


def test_dummies_stand_on_their_own_diffusion(built):
    """A dummy sharing the end source column gives the outer unit a parallel path in the extracted netlist."""
    # per row: two dummies of one finger, then ABAB units of two fingers all sharing columns
    assert _gates_per_island(built / "gds/pair_n_abab.gds", "pair_n_abab") == [1, 1, 1, 1, 8, 8]


def test_like_units_stand_apart(lean):
    """ABBA in one row: the two B units apart, so that B has as many unshared source columns as A."""
    assert _gates_per_island(lean / "gds/pair_p_lean.gds", "pair_p_lean") == [1, 1, 4, 4]


@pytest.fixture(scope="module")
def lean(tmp_path_factory):
    return _build(tmp_path_factory, "pair_p_lean")


def test_lean_pair_area_against_the_kit_device(lean):
    """pair_p_lean within 1.25 times the same ten fingers drawn by the kit's generator with its own ring."""
    (s,) = spec.load(GOOD / "pair_p_lean.py")
    (ref,) = s.kit_references()
    assert (ref.nf, ref.w, ref.guard) == (10, 5.0, 1)
    cell, kit_device = area.compare(s, lean / "gds" / "pair_p_lean.gds", lean / "devices")
    print(f"pair_p_lean {cell:.2f} um2, kit device {kit_device:.2f} um2, ratio {cell / kit_device:.3f}")
    assert 40 < kit_device < 80          # a real ten-finger device with its ring, not an empty cell
    assert cell <= 1.25 * kit_device


def test_area_of_a_missing_boundary_fails(tmp_path):
    ly = db.Layout()
    ly.create_cell("empty")
    ly.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError, match="0 shapes"):
        area.box_area(tmp_path / "empty.gds", "empty", "prBoundary.boundary")
    with pytest.raises(ValueError, match="no cell"):
        area.box_area(tmp_path / "empty.gds", "other")
