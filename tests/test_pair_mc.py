import math
import re
from pathlib import Path

import pytest
from decks import plant, simulate

from flatfold import kit, spec

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "good" / "pair_p_ota.py"

# Figure of the row pair_offset_sigma from `signoff run -v signoff/primitives.toml` in .ci/run at commit 51b6f4c:
# extracted pair_p_ota at tt, sigma of 60 samples.
SIGNOFF_SIGMA_MV = 5.130


def run(tmp_path: Path, plants: dict) -> dict:
    deck = (ROOT / "benches" / "pair_mc.sp").read_text()
    for side, volts in plants.items():
        deck = plant(deck, f"E{side}", volts)
    return simulate(tmp_path, deck, [CASE])


# A source in series with GA moves the null of GA - GB by minus itself, one in series with GB by itself.
# Each plant lies well outside the first sweep about zero.
@pytest.mark.parametrize("side, volts, vos_mv", [
    ("a", 5e-3, -5.0),
    ("a", -5e-3, 5.0),
    ("b", 5e-3, 5.0),
    ("b", -5e-3, -5.0),
])
def test_planted_offset_reads_back(tmp_path, side, volts, vos_mv):
    assert run(tmp_path, {side: volts})["vos_mv"] == pytest.approx(vos_mv, rel=0.01)


# A pair switched hard to one side has no null, and the figure must be missing rather than read as zero
def test_no_null_leaves_no_figure(tmp_path):
    assert run(tmp_path, {"a": 1.0}) == {}


def test_sigma_against_pelgrom():
    pair, = spec.load(CASE)
    models = kit.load().root / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    m = re.search(rf"sw_mm_vth0_sky130_fd_pr__{pair.device}\s*=\s*(\S+)", models.read_text())
    assert m, f"no matching constant for {pair.device} in {models}"

    # Threshold difference of the two sides
    # The kit gives the difference of two devices as its constant times sqrt(2 / (W L)), in V and um. W is a
    # side's total: each extracted finger draws its own delvto, and the mean of eight draws over W / 8 has the
    # sigma of one draw over W.
    sigma_vth_mv = float(m.group(1)) * math.sqrt(2 / (pair.w * pair.l)) * 1e3
    assert sigma_vth_mv == pytest.approx(5.82, rel=0.01)

    # Against the signoff figure
    # The offset reads 12% under the threshold difference at this bias. Sixty samples fix a sigma to about 9%,
    # and 25% still catches a factor of 2.
    assert SIGNOFF_SIGMA_MV == pytest.approx(sigma_vth_mv, rel=0.25)
