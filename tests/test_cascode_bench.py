import re
from pathlib import Path

import pytest
from decks import scale, simulate

ROOT = Path(__file__).resolve().parents[1]
GOOD = sorted((ROOT / "tests" / "cases" / "good").glob("cascode_*.py"))
NAMES = r"rout_\w+"

# Stack figure: its drain's test source and the source's terminal on the cell's side
STACKS = {
    "nfold_a": ("Vdrain_nfold_a", "d_nfold_a"),
    "nfold_b": ("Vdrain_nfold_b", "d_nfold_b"),
    "psrc_a": ("Vdrain_psrc_a", "d_psrc_a"),
    "psrc_b": ("Vdrain_psrc_b", "d_psrc_b"),
    "nstack": ("Vdrain_nstack", "d_nstack"),
    "nsplit": ("Vdrain_nsplit", "d_nsplit"),
    "nvt": ("Vdrain_nvt", "d_nvt"),
}


def run(tmp_path: Path, plants: dict, drop: str = "", deck: str = "") -> dict:
    deck = deck or (ROOT / "benches" / "cascode.sp").read_text()
    for stack, k in plants.items():
        deck = scale(deck, *STACKS[stack], k)
    return simulate(tmp_path, deck, [p for p in GOOD if p.stem != drop], NAMES)


@pytest.fixture(scope="module")
def plain(tmp_path_factory) -> dict:
    return run(tmp_path_factory.mktemp("plain"), {})


def test_one_figure_a_stack_and_the_least(plain):
    assert set(plain) == {f"rout_{s}" for s in STACKS} | {"rout_ratio"}
    assert all(v > 1 for v in plain.values())
    assert plain["rout_ratio"] == min(plain[f"rout_{s}"] for s in STACKS)
    assert plain["rout_nfold_a"] == pytest.approx(plain["rout_nfold_b"], rel=1e-6)
    assert plain["rout_psrc_a"] == pytest.approx(plain["rout_psrc_b"], rel=1e-6)
    assert plain["rout_nstack"] == pytest.approx(plain["rout_nsplit"], rel=1e-6)


# A drain whose reading is scaled by 1 + k divides its stack's figure by 1 + k: lower for k > 0, higher for k < 0
@pytest.mark.parametrize("stack, k", [
    ("nfold_a", 1.0), ("nfold_b", -0.5), ("psrc_b", -0.5), ("nstack", 1.0), ("nsplit", -0.5), ("nvt", 1.0),
])
def test_plant_reads_back_in_its_own_stack_and_sign(tmp_path, plain, stack, k):
    figures = run(tmp_path, {stack: k})
    assert figures[f"rout_{stack}"] == pytest.approx(plain[f"rout_{stack}"] / (1 + k), rel=1e-4)
    assert all(figures[f"rout_{s}"] == pytest.approx(plain[f"rout_{s}"], rel=1e-4) for s in STACKS if s != stack)


# Each plant brings its stack to the figure given, below every stack left alone
@pytest.mark.parametrize("targets", [
    {"nfold_a": 2.0, "psrc_b": 3.0},    # the lesser first
    {"nfold_a": 3.0, "psrc_b": 2.0},    # the lesser second
    {"psrc_a": 3.0, "nvt": 2.0},        # the lesser last
    {"nstack": 2.0, "nsplit": 3.0},     # the lesser in one single stack, then the other
    {"nstack": 3.0, "nsplit": 2.0},
])
def test_least_of_unequal_stacks(tmp_path, plain, targets):
    figures = run(tmp_path, {s: plain[f"rout_{s}"] / t - 1 for s, t in targets.items()})
    assert figures["rout_ratio"] == pytest.approx(2.0, rel=1e-4)


@pytest.fixture(scope="module")
def conductance(tmp_path_factory) -> dict:
    """Each stack's conductance at its drain, from a copy of the deck that prints it as gs_STACK."""
    deck = (ROOT / "benches" / "cascode.sp").read_text()
    deck = deck.replace("  print rout_{$s}\n", "  print rout_{$s}\n  let gs_{$s} = g_stack\n  print gs_{$s}\n")
    figures = simulate(tmp_path_factory.mktemp("conductance"), deck, GOOD, r"gs_\w+")
    assert set(figures) == {f"gs_{s}" for s in STACKS}
    return figures


# A drain that draws under 1e-10 S, nothing or less than nothing has no measure and reads 0
@pytest.mark.parametrize("floors, measured", [(0.9, False), (1.1, True), (0.0, False), (-0.01, False)])
def test_conductance_floor(tmp_path, plain, conductance, floors, measured):
    k = floors * 1e-10 / conductance["gs_psrc_a"] - 1
    figures = run(tmp_path, {"psrc_a": k})
    assert figures["rout_psrc_a"] == pytest.approx(plain["rout_psrc_a"] / (1 + k) if measured else 0, rel=1e-3)
    assert figures["rout_ratio"] == min(figures.values())


# A test source that has lost its AC voltage draws nothing
@pytest.mark.parametrize("source, stack", [("Vdrain_nvt", "nvt"), ("Vmiddle_psrc_b", "psrc_b")])
def test_source_without_ac_reads_zero(tmp_path, source, stack):
    deck = re.sub(rf"^({source} .*) ac 1", r"\1", (ROOT / "benches" / "cascode.sp").read_text(), flags=re.M)
    figures = run(tmp_path, {}, deck=deck)
    assert figures[f"rout_{stack}"] == 0
    assert figures["rout_ratio"] == 0


def test_missing_cell_voids_the_run(tmp_path):
    assert run(tmp_path, {}, drop="cascode_p_src") == {}


# A capacitor planted at one single stack's middle node adds itself to that node's figure, and to the split
# form's extra with the sign of the stack it sits on
@pytest.mark.parametrize("stack, extra", [("nsplit", 10.0), ("nstack", -10.0), ("nvt", 0.0)])
def test_middle_node_capacitance_reads_a_planted_capacitor(tmp_path, stack, extra):
    deck = (ROOT / "benches" / "cascode.sp").read_text() + f"\nCplant c_{stack} 0 10f\n"
    (tmp_path / "base").mkdir()
    (tmp_path / "planted").mkdir()
    base = simulate(tmp_path / "base", (ROOT / "benches" / "cascode.sp").read_text(), GOOD, r"\w+_ff")
    figures = simulate(tmp_path / "planted", deck, GOOD, r"\w+_ff")
    assert figures[f"cm_{stack}_ff"] - base[f"cm_{stack}_ff"] == pytest.approx(10.0, rel=1e-3)
    assert figures["split_extra_ff"] - base["split_extra_ff"] == pytest.approx(extra, abs=1e-3)


# A middle node that no gate can bring to its voltage leaves the gate search unfound, and every stack reads 0
def test_unfound_gate_search_reads_zero(tmp_path):
    deck = (ROOT / "benches" / "cascode.sp").read_text().replace(".param vfold=0.135", ".param vfold=1.5")
    figures = run(tmp_path, {}, deck=deck)
    assert set(figures) == {f"rout_{s}" for s in STACKS} | {"rout_ratio"}
    assert all(v == 0 for v in figures.values())
