"""Magic in batch: one GDS per distinct device, cached by parameters; a missing Magic fails, never passes."""
import pytest

from flatfold import kit, magic

DEV = magic.Device("pfet_01v8_lvt", 1.5, 0.35, 2)


def test_draws_once_then_serves_from_cache(tmp_path, monkeypatch):
    k = kit.load()
    (gds,) = magic.draw(k, [DEV], tmp_path).values()
    assert gds.is_file() and gds.name == f"{DEV.cell}.gds"
    monkeypatch.setenv("PATH", str(tmp_path / "no-tools"))    # a second draw must not need Magic
    assert magic.draw(k, [DEV, DEV], tmp_path)[DEV] == gds


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "no-tools"))
    with pytest.raises(magic.MagicError, match="not on PATH"):
        magic.draw(kit.load(), [DEV], tmp_path)


def test_cell_names_differ_by_parameters():
    names = {magic.Device("pfet_01v8_lvt", 1.5, 0.35, 2).cell, magic.Device("pfet_01v8_lvt", 1.5, 0.35, 2, 1, 0).cell,
             magic.Device("pfet_01v8_lvt", 1.5, 0.5, 2).cell, magic.Device("nfet_01v8_lvt", 1.5, 0.35, 2).cell}
    assert len(names) == 4
