from pathlib import Path

import klayout.db as db
import pytest

from flatfold import kit, spec
from flatfold.__main__ import main
from flatfold.checks.layout import extract
from flatfold.primitives.mirror import Mirror

GOOD = Path(__file__).parent / "cases" / "good"
K = kit.load()


def _mirror(**over) -> Mirror:
    base = dict(name="m", device="nfet_01v8_lvt", w=4.0, l=0.5, fingers=2, ratios=(2, 2), pattern="ABRBA",
                ring="ptap", nets={"in": "IN", "da": "OA", "db": "OB", "s": "S", "body": "VSS"})
    base.update(over)
    return Mirror(**base)


def test_netlist_has_the_reference_diode_connected_and_outputs_n_times_wider():
    (s,) = spec.load(GOOD / "mirror_n_sink.py")
    lines = s.netlist("x").splitlines()
    assert [l for l in lines if l.startswith(".subckt")][0].split()[2:] == ["IN", "OUTA", "OUTB", "S", "VSS"]
    assert "XMR IN IN S VSS sky130_fd_pr__nfet_01v8_lvt w=9.98 l=0.5 nf=2" in lines
    assert "XMA OUTA IN S VSS sky130_fd_pr__nfet_01v8_lvt w=19.96 l=0.5 nf=4" in lines


@pytest.mark.parametrize("over, field", [
    (dict(ratios=(65,), pattern="R"), "ratios"),                     # just above 64
    (dict(ratios=(2, 2), pattern="ABRBAR"), "pattern"),              # two references for one unit of each output
    (dict(fingers=3), "fingers"),                                    # a unit of three fingers
    (dict(nets={"in": "IN", "da": "OA", "s": "S", "body": "VSS"}), "nets"),
])
def test_limits_just_past_refused(over, field):
    with pytest.raises(spec.SpecError) as e:
        _mirror(**over).validate("inline")
    assert e.value.field == field


def test_sixty_four_to_one_accepted():
    _mirror(ratios=(64,), pattern="A" * 32 + "R" + "A" * 32, nets={"in": "IN", "da": "OA", "s": "S",
                                                                    "body": "VSS"}).validate("inline")


def _fingers(out: Path, name: str):
    ex, (island,) = extract(K, out / "gds" / f"{name}.gds", name, 1)
    return island.fingers


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("mirrors")
    assert main(["build", str(GOOD / "mirror_n_short.py"), str(GOOD / "mirror_n_narrow.py"), "--out", str(out)]) == 0
    return out


# mirror_n_short has its gate contacts interleaved, mirror_n_narrow its drains beside the row.
@pytest.mark.parametrize("name, outputs", [("mirror_n_short", {"OUTA": 4, "OUTB": 4}), ("mirror_n_narrow", {"OUT": 8})])
def test_every_gate_on_in_and_the_reference_drain_on_its_gate(built, name, outputs):
    fingers = [f for f in _fingers(built, name) if not f.dummy]
    assert {f.gate.labels for f in fingers} == {frozenset({"IN"})}
    drains = {}
    for f in fingers:
        (drain,) = {f.left, f.right} - {x for x in (f.left, f.right) if x.labels == {"S"}}
        drains.setdefault(drain.labels, []).append(drain.id)
        if drain.labels == {"IN"}:
            assert drain.id == f.gate.id
    assert {tuple(k)[0]: len(v) for k, v in drains.items()} == {"IN": 2} | outputs


def test_labels_on_met3_and_the_ring_on_met1(built):
    ly = db.Layout()
    ly.read(str(built / "gds" / "mirror_n_short.gds"))
    top = ly.cell("mirror_n_short")
    def texts(layer):
        return {s.text.string for s in top.shapes(ly.layer(*K.layer(layer))).each() if s.is_text()}
    assert texts("met3.label") == {"IN", "OUTA", "OUTB", "S"}
    assert texts("met1.label") == {"VSS"}


def test_three_drains_beside_a_narrow_row_refused_and_nothing_written(tmp_path, capsys):
    case = tmp_path / "narrow3.py"
    case.write_text('Mirror("narrow3", device="nfet_01v8_lvt", w=0.84, l=0.5, fingers=2, ratios=(1, 1), pattern="ARB",\n'
                    '       ring="ptap", nets={"in": "IN", "da": "OA", "db": "OB", "s": "S", "body": "VSS"})\n')
    # ARB has no common centroid; the refusal of the pattern comes first
    assert main(["build", str(case), "--out", str(tmp_path / "out")]) == 2
    case.write_text(case.read_text().replace('pattern="ARB"', 'pattern="ABRRBA"').replace("fingers=2", "fingers=4")
                    .replace("w=0.84", "w=1.68"))
    assert main(["build", str(case), "--out", str(tmp_path / "out")]) == 1
    assert "4 straps need" in capsys.readouterr().err
    assert not (tmp_path / "out" / "gds").exists()
