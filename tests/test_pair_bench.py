"""benches/pair.sp on the schematic netlists at tt, 1.2 V, 27 C: planted gate offsets read back, the worst of
unequal offsets is found in both orders, and a missing cell voids the run instead of printing a figure."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from flatfold import kit, spec

ROOT = Path(__file__).resolve().parents[1]
GOOD = sorted((ROOT / "tests" / "cases" / "good").glob("pair_*.py"))


def run(tmp_path: Path, plants: dict, drop: str = "") -> float | None:
    deck = (ROOT / "benches" / "pair.sp").read_text().replace("{vdd}", "1.2")
    for (tag, side), volts in plants.items():
        # A planted offset: a source in series with one gate's common-mode reference.
        pat = re.compile(rf"^(E{tag}_{side}\s+\S+\s+)(\S+)", re.M)
        assert pat.search(deck), f"no gate source E{tag}_{side} in the bench"
        deck = pat.sub(rf"\1off_{tag}_{side}", deck)
        deck += f"\nVoff_{tag}_{side} off_{tag}_{side} {'cmn' if tag == 'abab' else 'cmp'} {volts}\n"
    lib = kit.load().root / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = "".join(s.netlist("test") for p in GOOD for s in spec.load(p) if s.name != drop)
    title, rest = deck.split("\n", 1)
    body = rest.replace(".end\n", "").rstrip()
    text = f"{title}\n.lib {lib} tt\n.temp 27\n{cells}\n{body}\n.end\n"
    (tmp_path / "bench.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    m = re.search(r"^vos_sys_uv\s*=\s*(\S+)", out.stdout, re.M)
    return float(m.group(1)) if m else None


def test_no_plant_reads_near_zero(tmp_path):
    v = run(tmp_path, {})
    assert v is not None and v < 0.1


@pytest.mark.parametrize("plants", [
    {("abba", "a"): 1e-3, ("ota", "b"): 2e-3},     # the larger second
    {("abba", "a"): 2e-3, ("ota", "b"): 1e-3},     # the larger first
    {("abab", "b"): -2e-3, ("baab2", "a"): 1e-3},  # the NMOS pair, negative
])
def test_worst_of_unequal_offsets(tmp_path, plants):
    v = run(tmp_path, plants)
    assert v == pytest.approx(2000, rel=0.01)


def test_missing_cell_voids_the_run(tmp_path):
    assert run(tmp_path, {}, drop="pair_p_ota") is None
