import os
import re
import subprocess
from pathlib import Path

import pytest

from flatfold import kit, spec

ROOT = Path(__file__).resolve().parents[1]
GOOD = sorted((ROOT / "tests" / "cases" / "good").glob("pair_*.py"))
TAGS = ("abba", "baab2", "ota", "abab", "lean", "pnarrow", "nnarrow")


def run(tmp_path: Path, plants: dict, drop: str = "") -> dict:
    deck = (ROOT / "benches" / "pair.sp").read_text().replace("{vdd}", "1.2")
    for (tag, side), volts in plants.items():
        # Planted offset in series with the gate source's reference
        pat = re.compile(rf"^(E{tag}_{side}\s+\S+\s+)(\S+)", re.M)
        m = pat.search(deck)
        assert m, f"no gate source E{tag}_{side} in the bench"
        deck = pat.sub(rf"\1off_{tag}_{side}", deck)
        deck += f"\nVoff_{tag}_{side} off_{tag}_{side} {m.group(2)} {volts}\n"
    lib = kit.load().root / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = "".join(s.netlist("test") for p in GOOD for s in spec.load(p) if s.name != drop)
    title, rest = deck.split("\n", 1)
    body = rest.replace(".end\n", "").rstrip()
    text = f"{title}\n.lib {lib} tt\n.temp 27\n{cells}\n{body}\n.end\n"
    (tmp_path / "bench.sp").write_text(text)
    # Bin the models on the finger width (W/NF) as signoff's ngspice does. Binned on the total width, the
    # narrow pairs land in bins whose parameters BSIM4 refuses, and the others in the wrong bins.
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    out = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return {name: float(v) for name, v in re.findall(r"^(vos_\w+)\s*=\s*(\S+)", out.stdout, re.M)}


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
