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


@pytest.mark.parametrize("size,drawn", [(0.425, 0.43), (0.43, 0.43), (0.42, 0.42), (0.995, 1.0), (3.995, 4.0),
                                        (4.935, 4.94)])
def test_drawn_size(k, size, drawn):
    assert k.drawn(size) == pytest.approx(drawn, abs=1e-9)


@pytest.mark.parametrize("dev,w,l,word,near", [
    ("pfet_01v8_lvt", 2.0, 0.425, "l = 0.425 um is drawn 0.43 um", "0.42 and 0.43 um"),       # one step off
    ("pfet_01v8_lvt", 0.425, 0.35, "w per finger = 0.425 um is drawn 0.43", "0.42 and 0.43 um"),
    ("nfet_01v8_lvt", 5.9, 0.995, "in another model bin than 0.995 um", "0.99 and 1 um"),    # across L 1.0
    ("nfet_03v3_nvt", 0.695, 0.65, "in another model bin than 0.695 um", "0.69 and 0.7 um"),  # across W 0.7
    ("nfet_03v3_nvt", 1.0, 0.905, "outside the model bins", "are 0.9 um"),                   # past L 0.908
])
def test_size_not_drawn_exactly_refused(k, dev, w, l, word, near):
    with pytest.raises(kit.KitError) as e:
        k.check_drawn(dev, w, l)
    assert word in str(e.value) and near in str(e.value)


@pytest.mark.parametrize("dev,w,l", [("pfet_01v8_lvt", 2.0, 0.42), ("pfet_01v8_lvt", 2.0, 0.43),
                                     ("pfet_01v8_lvt", 0.42, 0.35), ("pfet_01v8_lvt", 0.43, 0.35),
                                     ("nfet_01v8_lvt", 5.9, 0.99), ("nfet_01v8_lvt", 5.9, 1.0)])
def test_nearest_drawn_sizes_accepted(k, dev, w, l):
    assert k.check_drawn(dev, w, l).holds(w, l)


def test_outside_the_bins_named_before_the_drawn_size(k):
    with pytest.raises(kit.KitError, match="outside the model bins of nfet_01v8_lvt"):
        k.check_drawn("nfet_01v8_lvt", 0.415, 0.15)


def test_spacing_of_each_oxide_from_the_generator(k):
    assert k.diff_space("nfet_03v3_nvt") == pytest.approx(0.30)    # thick oxide, diff/tap.15a
    assert k.tap_space("nfet_03v3_nvt") == pytest.approx(0.38)
    for dev in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        assert k.diff_space(dev) == k.tap_space(dev) == pytest.approx(0.28)


def test_garbled_generator_fails(tmp_path):
    src = (kit.pdk_root() / "sky130A/libs.tech/magic/sky130A.tcl").read_text()
    no_proc = tmp_path / "no_proc.tcl"
    no_proc.write_text(src.replace("proc sky130::sky130_fd_pr__nfet_03v3_nvt_draw", "proc renamed_draw"))
    with pytest.raises(kit.KitError, match="no drawing procedure for sky130_fd_pr__nfet_03v3_nvt"):
        kit._parse_generator(no_proc)
    bad_value = tmp_path / "bad_value.tcl"
    bad_value.write_text(src.replace("diff_spacing\t0.30", "diff_spacing\tabc"))
    with pytest.raises(kit.KitError, match="not a number"):
        kit._parse_generator(bad_value)
    no_ruleset = tmp_path / "no_ruleset.tcl"
    no_ruleset.write_text(src.replace("dict set ruleset diff_spacing", "dict set other diff_spacing"))
    with pytest.raises(kit.KitError, match="no diff_spacing"):
        kit._parse_generator(no_ruleset)
    with pytest.raises(kit.KitError, match="missing"):
        kit._parse_generator(tmp_path / "absent.tcl")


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
