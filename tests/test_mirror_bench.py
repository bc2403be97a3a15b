import re
from pathlib import Path

import pytest
from decks import scale, simulate

ROOT = Path(__file__).resolve().parents[1]
GOOD = sorted((ROOT / "tests" / "cases" / "good").glob("mirror_*.py"))
NAMES = r"(?:ratio_err|err_\w+)_pct"

# Output figure: its ammeter and the ammeter's terminal on the cell's side
OUTPUTS = {
    "nsink_a": ("Vnsink_a", "outa_nsink"),
    "nsink_b": ("Vnsink_b", "outb_nsink"),
    "ptail": ("Vptail_out", "out_ptail"),
    "nnarrow": ("Vnnarrow_out", "out_nnarrow"),
    "nshort_a": ("Vnshort_a", "outa_nshort"),
    "nshort_b": ("Vnshort_b", "outb_nshort"),
}


def run(tmp_path: Path, plants: dict, drop: str = "", deck: str = "") -> dict:
    deck = deck or (ROOT / "benches" / "mirror.sp").read_text()
    for output, k in plants.items():
        deck = scale(deck, *OUTPUTS[output], k)
    return simulate(tmp_path, deck, [p for p in GOOD if p.stem != drop], NAMES)


def others(figures: dict, *outputs) -> list:
    return [v for name, v in figures.items() if name not in {f"err_{o}_pct" for o in outputs} | {"ratio_err_pct"}]


def test_no_plant_reads_near_zero(tmp_path):
    figures = run(tmp_path, {})
    assert set(figures) == {f"err_{o}_pct" for o in OUTPUTS} | {"ratio_err_pct"}
    assert all(abs(v) < 1e-3 for v in figures.values())


# An output scaled by 1 + k reads k more than its own, about zero at tt
@pytest.mark.parametrize("output, k", [
    ("nsink_a", 0.02), ("nsink_b", -0.02), ("ptail", 0.02), ("ptail", -0.02), ("nnarrow", -0.02),
    ("nshort_a", 0.02), ("nshort_b", -0.02),
])
def test_error_reads_back_in_its_own_output_and_sign(tmp_path, output, k):
    figures = run(tmp_path, {output: k})
    assert figures[f"err_{output}_pct"] == pytest.approx(100 * k, abs=1e-3)
    assert figures["ratio_err_pct"] == pytest.approx(abs(100 * k), abs=1e-3)
    assert all(abs(v) < 1e-3 for v in others(figures, output))


@pytest.mark.parametrize("plants", [
    {"nsink_a": 0.01, "ptail": -0.02},        # the larger later in the list, negative
    {"nsink_a": -0.02, "ptail": 0.01},        # the larger first
    {"nnarrow": 0.02, "nshort_b": -0.01},     # the larger first, positive
    {"nnarrow": -0.01, "nshort_b": 0.02},     # the larger last
])
def test_worst_of_unequal_errors(tmp_path, plants):
    assert run(tmp_path, plants)["ratio_err_pct"] == pytest.approx(2.0, abs=1e-3)


# An input scaled by 1 + k moves every output of its cell by 1 / (1 + k) - 1, and no other
def test_input_error_reads_in_every_output_of_its_cell(tmp_path):
    deck = scale((ROOT / "benches" / "mirror.sp").read_text(), "Vnshort_in", "in_nshort", 0.01)
    figures = run(tmp_path, {}, deck=deck)
    assert figures["err_nshort_a_pct"] == pytest.approx(100 * (1 / 1.01 - 1), abs=1e-3)
    assert figures["err_nshort_b_pct"] == pytest.approx(100 * (1 / 1.01 - 1), abs=1e-3)
    assert all(abs(v) < 1e-3 for v in others(figures, "nshort_a", "nshort_b"))


# A figure of 1e5 % or more reads 1e6 %, as nan would
@pytest.mark.parametrize("k, figure", [(999.0, 99900.0), (1001.0, 1e6)])
def test_huge_error_reads_1e6(tmp_path, k, figure):
    figures = run(tmp_path, {"nnarrow": k})
    assert figures["err_nnarrow_pct"] == pytest.approx(figure, rel=1e-6)
    assert figures["ratio_err_pct"] == pytest.approx(figure, rel=1e-6)


def test_open_output_reads_minus_100(tmp_path):
    figures = run(tmp_path, {"ptail": -1.0})
    assert figures["err_ptail_pct"] == pytest.approx(-100, abs=1e-3)
    assert figures["ratio_err_pct"] == pytest.approx(100, abs=1e-3)


# An input under 1 nA leaves its outputs at 1e6 %; one just over it is measured
@pytest.mark.parametrize("amps, failed", [(0.9e-9, True), (1.1e-9, False)])
def test_starved_input_fails(tmp_path, amps, failed):
    deck = (ROOT / "benches" / "mirror.sp").read_text()
    deck = re.sub(r"^(\.param i_ptail=)\S+", rf"\g<1>{amps}", deck, flags=re.M)
    figures = run(tmp_path, {}, deck=deck)
    assert (figures["err_ptail_pct"] == 1e6) == failed
    assert (figures["ratio_err_pct"] == 1e6) == failed


def test_missing_cell_voids_the_run(tmp_path):
    assert run(tmp_path, {}, drop="mirror_n_narrow") == {}
