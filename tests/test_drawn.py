"""Every device as drawn, read back from the GDS of each good case, against its spec and generated netlist."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from flatfold import kit, magic, spec
from flatfold.__main__ import main
from flatfold.checks.layout import Extraction, read

GOOD = sorted((Path(__file__).parent / "cases" / "good").glob("*.py"))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("drawn")
    assert main(["build", *map(str, GOOD), "--out", str(out)]) == 0
    return out


def _netlist_fingers(text: str) -> dict:
    """Fingers of each (l, w/nf) in nm over the devices of a generated netlist."""
    fingers = {}
    for line in text.splitlines():
        m = re.match(r"^X\S+\s.*\sw=(\S+)\s+l=(\S+)\s+nf=(\d+)\s*$", line)
        if m:
            w, l, nf = float(m.group(1)), float(m.group(2)), int(m.group(3))
            key = (round(l * 1000), round(w / nf * 1000))
            fingers[key] = fingers.get(key, 0) + nf
    return fingers


@pytest.mark.parametrize("path", GOOD, ids=[p.stem for p in GOOD])
def test_drawn_devices_match_spec_and_netlist(built, path):
    (s,) = spec.load(path)
    k = kit.load(s.kit)
    ly, top = read(built / "gds" / f"{s.name}.gds", s.name)
    fingers = Extraction(k, ly, top).fingers()
    drawn = {}
    for f in fingers:
        if not f.dummy:
            key = (f.box.width(), f.box.height())
            drawn[key] = drawn.get(key, 0) + 1
    assert len([f for f in fingers if f.dummy]) == 2 * s.rows * s.dummies
    assert drawn == _netlist_fingers((built / "netlist" / f"{s.name}.spice").read_text())


def test_magic_draws_a_size_as_the_kit_predicts(tmp_path):
    """The generator's rounding, drawn: 0.425 um comes out 0.43 um and 0.43 um stays."""
    k = kit.load()
    for size in (0.425, 0.43, 0.695):
        dev = magic.Device("nfet_03v3_nvt", size, size + 0.2, 1)
        (gds,) = magic.draw(k, [dev], tmp_path).values()
        ly = db.Layout()
        ly.read(str(gds))
        c = ly.cell(dev.cell)
        gate = (db.Region(c.begin_shapes_rec(ly.layer(*k.layer("poly.drawing"))))
                & db.Region(c.begin_shapes_rec(ly.layer(*k.layer("diff.drawing"))))).bbox()
        assert gate.width() == round(k.drawn(size + 0.2) * 1000)
        assert gate.height() == round(k.drawn(size) * 1000)
