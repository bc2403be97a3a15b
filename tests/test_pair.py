"""The pair primitive: W converted once (total per side -> Magic's per finger), ports and labels, boundary on
grid, and its abutment composite's netlist (instances share only the ring net)."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from flatfold import composite, kit, spec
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


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert main(["build", str(GOOD / "pair_n_abab.py"), "--out", str(out)]) == 0
    return out


def test_build_writes_cell_and_composite(built):
    for rel in ("gds/pair_n_abab.gds", "netlist/pair_n_abab.spice", "gds/pair_n_abab_abut.gds",
                "netlist/pair_n_abab_abut.spice"):
        assert (built / rel).is_file()


def test_labels_and_boundary(built):
    k = kit.load()
    ly = db.Layout()
    ly.read(str(built / "gds/pair_n_abab.gds"))
    top = ly.cell("pair_n_abab")
    texts = {s.text.string for s in top.shapes(ly.layer(*k.layer("met1.label"))).each() if s.is_text()}
    assert texts == {"DA", "DB", "GA", "GB", "S", "VSS"}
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
