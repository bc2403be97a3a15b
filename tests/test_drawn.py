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


def _netlist_sizes(text: str) -> dict:
    sizes = {}
    for line in text.splitlines():
        m = re.match(r"^(XM[AB])\s.*\sw=(\S+)\s+l=(\S+)\s+nf=(\d+)\s*$", line)
        if m:
            sizes[m.group(1)] = (float(m.group(2)), float(m.group(3)), int(m.group(4)))
    return sizes


@pytest.mark.parametrize("path", GOOD, ids=[p.stem for p in GOOD])
def test_drawn_devices_match_spec_and_netlist(built, path):
    (s,) = spec.load(path)
    k = kit.load(s.kit)
    ly, top = read(built / "gds" / f"{s.name}.gds", s.name)
    fingers = Extraction(k, ly, top).fingers()
    units = [f for f in fingers if not f.dummy]
    dummies = [f for f in fingers if f.dummy]
    assert len(units) == 2 * s.fingers
    assert len(dummies) == 2 * s.rows * s.dummies
    lengths = {f.box.width() for f in fingers}
    widths = {f.box.height() for f in fingers}
    assert lengths == {round(s.l * 1000)} and widths == {round(s.w_finger * 1000)}
    sizes = _netlist_sizes((built / "netlist" / f"{s.name}.spice").read_text())
    assert set(sizes) == {"XMA", "XMB"}
    (length,), (width,) = lengths, widths
    for w, l, nf in sizes.values():
        assert nf == s.fingers
        assert round(l * 1000) == length
        assert round(w * 1000) == width * nf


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
