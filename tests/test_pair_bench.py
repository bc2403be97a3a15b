from pathlib import Path

import pytest
from decks import plant, simulate

ROOT = Path(__file__).resolve().parents[1]
GOOD = sorted((ROOT / "tests" / "cases" / "good").glob("pair_*.py"))
TAGS = ("abba", "baab2", "ota", "abab", "lean", "pnarrow", "nnarrow")


def run(tmp_path: Path, plants: dict, drop: str = "") -> dict:
    deck = (ROOT / "benches" / "pair.sp").read_text()
    for (tag, side), volts in plants.items():
        deck = plant(deck, f"E{tag}_{side}", volts)
    return simulate(tmp_path, deck, [p for p in GOOD if p.stem != drop])


def test_no_plant_reads_near_zero(tmp_path):
    figures = run(tmp_path, {})
    assert set(figures) == {f"vos_{t}_uv" for t in TAGS} | {"vos_sys_uv"}
    assert all(abs(v) < 0.1 for v in figures.values())


@pytest.mark.parametrize("plants", [
    {("abba", "a"): 1e-3, ("ota", "b"): 2e-3},          # the larger second
    {("abba", "a"): 2e-3, ("ota", "b"): 1e-3},          # the larger first
    {("abab", "b"): -2e-3, ("baab2", "a"): 1e-3},       # the NMOS pair, negative
    {("pnarrow", "a"): 1e-3, ("nnarrow", "b"): -2e-3},  # the narrow pairs, NMOS larger
])
def test_worst_of_unequal_offsets(tmp_path, plants):
    assert run(tmp_path, plants)["vos_sys_uv"] == pytest.approx(2000, rel=0.01)


# A source in series with GA moves the null of GA - GB by minus itself.
@pytest.mark.parametrize("side, sign", [("a", -1), ("b", 1)])
def test_offset_reads_back_in_its_own_cell(tmp_path, side, sign):
    figures = run(tmp_path, {("abba", side): 1e-3})
    assert figures["vos_abba_uv"] == pytest.approx(sign * 1000, rel=0.01)
    assert all(abs(v) < 0.1 for k, v in figures.items() if k not in ("vos_abba_uv", "vos_sys_uv"))


def test_missing_cell_voids_the_run(tmp_path):
    assert run(tmp_path, {}, drop="pair_p_ota") == {}
