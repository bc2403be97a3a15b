from pathlib import Path

import klayout.db as db
import pytest

from flatfold import kit, spec
from flatfold.__main__ import main
from flatfold.checks.layout import extract
from flatfold.primitives.cascode import Cascode

GOOD = Path(__file__).parent / "cases" / "good"
K = kit.load()
PAIR_NETS = {"s": "S", "gl": "VBN", "ga": "GA", "gb": "GB", "ma": "MA", "mb": "MB", "da": "DA", "db": "DB",
             "body": "VSS"}


def _pair(**over) -> Cascode:
    base = dict(name="c", lower="nfet_01v8_lvt", upper="nfet_01v8_lvt", w_lower=16.0, l_lower=0.5,
                fingers_lower=4, w_upper=16.0, l_upper=0.35, fingers_upper=4, stacks=2, pattern="AB", rows=2,
                ring="ptap", nets=PAIR_NETS)
    base.update(over)
    return Cascode(**base)


def test_pair_netlist_stacks_each_cascode_on_its_own_middle_node():
    (s,) = spec.load(GOOD / "cascode_n_fold.py")
    lines = s.netlist("x").splitlines()
    assert [l for l in lines if l.startswith(".subckt")][0].split()[2:] == \
        ["S", "VBN", "GA", "GB", "FA", "FB", "OA", "OB", "VSS"]
    assert "XLA FA VBN S VSS sky130_fd_pr__nfet_01v8_lvt w=119.76 l=0.5 nf=24" in lines
    assert "XUB OB GB FB VSS sky130_fd_pr__nfet_01v8_lvt w=59.88 l=0.35 nf=12" in lines


@pytest.mark.parametrize("over, field", [
    (dict(fingers_lower=6, w_lower=24.0), "fingers_lower"),      # three a unit
    (dict(fingers_upper=2, w_upper=8.0), "fingers_upper"),       # one a unit
    (dict(rows=9), "rows"),                                      # just above 8
    (dict(stacks=3), "stacks"),
    (dict(pattern="ABA"), "pattern"),
    (dict(pattern="AB", rows=1), "pattern"),                     # A faces right, B left: two centroids
    (dict(w_upper=15.8), "w_upper"),                             # 3.95 um against the lower's 4 um
])
def test_limits_just_past_refused(over, field):
    with pytest.raises(spec.SpecError) as e:
        _pair(**over).validate("inline")
    assert e.value.field == field


@pytest.mark.parametrize("over", [dict(), dict(pattern="ABBA", rows=1), dict(rows=8, fingers_lower=16,
                                                                           w_lower=64.0, fingers_upper=16,
                                                                           w_upper=64.0)])
def test_limits_just_inside_accepted(over):
    _pair(**over).validate("inline")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("stacks")
    assert main(["build", str(GOOD / "cascode_nvt_split.py"), str(GOOD / "cascode_n_stack.py"), "--out", str(out)]) == 0
    return out


def _layer(ly: db.Layout, top: db.Cell, name: str) -> db.Region:
    return db.Region(top.begin_shapes_rec(ly.layer(*K.layer(name))))


def test_split_stack_keeps_thick_and_thin_oxide_on_separate_diffusions(built):
    ly = db.Layout()
    ly.read(str(built / "gds" / "cascode_nvt_split.gds"))
    top = ly.cell("cascode_nvt_split")
    diff = _layer(ly, top, "diff.drawing").merged()
    hv = _layer(ly, top, "hvi.drawing").merged()
    pieces = list(diff.each())
    assert len(pieces) == 4                              # a dummy, the lower, the upper and a dummy
    thick = [p for p in pieces if not (db.Region(p) & hv).is_empty()]
    assert len(thick) == 2 and all((db.Region(p) - hv).is_empty() for p in thick)
    for p in pieces:
        if p not in thick:
            assert (db.Region(p).sized(179) & hv).is_empty()     # hvdifftap.23 keeps 0.18 um


@pytest.mark.parametrize("name", ["cascode_nvt_split", "cascode_n_stack"])
def test_every_finger_of_the_stack_between_its_own_nets(built, name):
    _, (island,) = extract(K, built / "gds" / f"{name}.gds", name, 1)
    sides = {}
    middle = set()
    for f in island.fingers:
        if f.dummy:
            continue
        nets = frozenset(tuple(n.labels)[0] for n in (f.left, f.right))
        sides[nets] = sides.get(nets, 0) + 1
        middle |= {n.id for n in (f.left, f.right) if n.labels == {"M"}}
    assert sides == {frozenset({"S", "M"}): 8, frozenset({"M", "D"}): 4}
    assert len(middle) == 1                              # one middle node, joined by its strap


def test_a_stack_whose_gate_contacts_interleave_is_refused(tmp_path, capsys):
    case = tmp_path / "short.py"
    case.write_text('Cascode("short", lower="nfet_01v8_lvt", upper="nfet_01v8_lvt", w_lower=4.0, l_lower=0.15,\n'
                    '        fingers_lower=2, w_upper=4.0, l_upper=0.15, fingers_upper=2, ring="ptap",\n'
                    '        nets={"s": "S", "gl": "VBN", "gu": "GU", "m": "M", "d": "D", "body": "VSS"})\n')
    assert main(["build", str(case), "--out", str(tmp_path / "out")]) == 1
    assert "alternates the gate contacts" in capsys.readouterr().err
    assert not (tmp_path / "out" / "gds").exists()
