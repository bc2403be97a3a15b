"""The kit reader: model bins from libs.tech/combined, the grid, and refusal of sizes outside every bin."""
import shutil

import pytest

from flatfold import kit


@pytest.fixture
def k():
    return kit.load("sky130")


def test_grid_and_devices(k):
    assert k.grid == pytest.approx(0.005)
    assert set(k.bins) == set(kit.DEVICES)


def test_bin_inside_and_edges(k):
    assert k.check_size("pfet_01v8_lvt", 2.0, 0.35).lmin == pytest.approx(0.35)   # lowest L is in
    assert k.check_size("pfet_01v8_lvt", 0.42, 0.35).wmin == pytest.approx(0.42)  # narrowest W is in
    assert k.check_size("nfet_03v3_nvt", 1.0, 0.905).lmax == pytest.approx(0.908)


@pytest.mark.parametrize("dev,w,l,word", [
    ("pfet_01v8_lvt", 2.0, 0.345, "l ="),          # just below the lowest L bin
    ("pfet_01v8_lvt", 0.415, 0.35, "w per finger"),  # just below the narrowest W bin
    ("nfet_01v8_lvt", 0.415, 0.15, "w per finger"),
    ("nfet_03v3_nvt", 1.0, 0.91, "l ="),           # just above the highest L bin (0.908 um)
    ("nfet_03v3_nvt", 1.0, 1.0, "l ="),            # the size of DR-05
])
def test_outside_every_bin_refused(k, dev, w, l, word):
    with pytest.raises(kit.KitError, match=word):
        k.check_size(dev, w, l)


def test_bin_selection_is_half_open(k):
    b = [x for x in k.bins["pfet_01v8_lvt"] if x.lmin == pytest.approx(0.35) and x.wmin == pytest.approx(1.0)][0]
    assert b.holds(1.0, 0.35) and not b.holds(3.0, 0.35) and not b.holds(1.0, 0.5)


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.load("nokit")


def test_missing_model_file_fails(tmp_path, monkeypatch):
    src = kit.pdk_root() / "sky130A"
    fake = tmp_path / "sky130A"
    for rel in ("libs.tech/klayout/tech/sky130A.lyp", "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
                "libs.tech/combined/sky130.lib.spice"):
        (fake / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(src / rel, fake / rel)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.load.cache_clear()
    try:
        with pytest.raises(kit.KitError, match="missing"):
            kit.load("sky130")
    finally:
        kit.load.cache_clear()


def test_garbled_model_text_fails():
    text = ".subckt sky130_fd_pr__pfet_01v8_lvt d g s b\nMx d g s b pm l=1 w=1\n.model pm.1 pmos\n+ level = 54\n.ends\n"
    with pytest.raises(kit.KitError, match="lmin"):
        kit.parse_bins(text, "pfet_01v8_lvt")
