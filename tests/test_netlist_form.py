import functools
import math
import os
import re
import shutil
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from flatfold import kit, spec

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "tests" / "cases" / "good"
MIRROR = GOOD / "mirror_n_sink.py"
STACK = GOOD / "cascode_n_stack.py"
MIRROR_DECK = ROOT / "tests" / "cases" / "netlist_form" / "mirror_mc.sp"
CASCODE_DECK = ROOT / "benches" / "cascode.sp"
SAMPLES = 30
LIMIT = 0.20                            # relative to the reference form
FORMS = ("instance", "simulation", "lvs")
OUTPUTS = ("iout_a_ua", "iout_b_ua")
STACK_FILES = (("build/gds/cascode_n_stack.gds", "make build/gds/cascode_n_stack.gds"),
               ("build/netlist/cascode_n_stack.spice", "make build/gds/cascode_n_stack.gds"))
ERROR = re.compile(r"^.*(\berror\b|\bfatal\b|aborted|timestep too small|no such command|unable to open|"
                   r"too (few|many) parameters|undefined parameter|unknown subckt).*$", re.I | re.M)


class RunError(RuntimeError):
    pass


# NETLIST FORMS

CARD = re.compile(r"^(X\S+)((?:\s+\S+){4})\s+(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)\s+nf=(\d+)\s*$", re.I)


def um(value: float) -> str:
    return f"{round(value, 6):.10g}"


def written(netlist: str, form: str) -> str:
    """A generated netlist with every device card in one form: one instance a finger, the symbols' simulation
    form (a finger's W and geometry, mult = m = the finger count) or their LVS form (m alone)."""
    if form not in FORMS:
        raise ValueError(f"no netlist form {form!r}")
    lines = []
    for line in netlist.splitlines():
        if line[:1].upper() != "X":
            lines.append(line)
            continue
        card = CARD.match(line)
        if not card or int(card.group(6)) < 1:
            raise ValueError(f"not a device card of a generated netlist: {line!r}")
        name, nets, model, w, l, fingers = card.groups()
        nets = " ".join(nets.split())
        fingers = int(fingers)
        finger = float(w) / fingers
        size = f"L={um(float(l))} W={um(finger)} nf=1"
        strips = um(0.145 * finger)
        perimeter = um(finger + 0.29)
        geometry = f"ad={strips} as={strips} pd={perimeter} ps={perimeter} nrd=0 nrs=0 sa=0 sb=0 sd=0"
        if form == "instance":
            lines += [f"{name}_{k} {nets} {model} {size} {geometry}" for k in range(1, fingers + 1)]
        elif form == "simulation":
            lines.append(f"{name} {nets} {model} {size} {geometry} mult={fingers} m={fingers}")
        else:
            lines.append(f"{name} {nets} {model} {size} m={fingers}")
    return "\n".join(lines) + "\n"


# RUNS

def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not on the PATH")
    return path


@functools.cache
def models(section: str) -> str:
    """The cards of a section of the kit's sky130.lib.spice, each include with its whole path.

    A `.lib` card of the whole library costs ngspice about 10 s a run here against 0.6 s for its section
    written out, so the section is copied as signoff's decks copy it.
    """
    lib = kit.load().root / "libs.tech" / "combined" / "sky130.lib.spice"
    body = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", lib.read_text(), re.S | re.M)
    if not body:
        raise RunError(f"no section {section} in {lib}")
    cards = []
    for line in body.group(1).splitlines():
        if line.startswith(".include "):
            cards.append(f".include {lib.parent / line.split()[1].strip(chr(34) + chr(39))}")
        elif line.startswith(".lib "):
            raise RunError(f"section {section} of {lib} calls another: {line}")
        elif line.startswith("."):
            cards.append(line)
    return "\n".join(cards) + "\n"


def run(folder: Path, deck: str, cells: str, section: str, seed: int = 0) -> str:
    """A deck at 27 C and 1.2 V on the cells and a section of the kit's models, in its own folder; what
    ngspice printed. A seed of 1 or more is the mismatch sample of that number, as signoff draws them."""
    folder.mkdir(parents=True, exist_ok=True)
    title, body = deck.split("\n", 1)
    body = re.sub(r"\n\.end\Z", "", "\n" + body.rstrip())
    seeded = f".option seed={seed}\n" if seed else ""
    (folder / "run.sp").write_text(f"{title}\n{models(section)}{seeded}.temp 27\n.param vdd=1.2\n{cells}{body}\n.end\n")
    # Bin the models on the finger width, as signoff's ngspice does
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run([tool("ngspice"), "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    found = ERROR.search(done.stdout + "\n" + done.stderr)
    if found:
        raise RunError(f"ngspice in {folder}: {found.group(0).strip()}")
    if done.returncode:
        raise RunError(f"ngspice in {folder} exited with {done.returncode}")
    return done.stdout


def figures(output: str, names) -> dict:
    """Each named figure, printed once as `name = number`; RunError for one missing, repeated or not a number."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S*)\s*$", output, re.M)
        if len(values) != 1:
            raise RunError(f"{name} printed {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            raise RunError(f"{name} = {values[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{name} = {values[0]}")
        found[name] = value
    return found


# MISMATCH

def samples(folder: Path, cells: dict) -> dict:
    """The mirror's output currents in each form, one run a seed from 1 to SAMPLES."""
    deck = MIRROR_DECK.read_text()
    todo = [(form, seed) for form in cells for seed in range(1, SAMPLES + 1)]

    def one(job):
        form, seed = job
        return figures(run(folder / form / f"seed_{seed}", deck, cells[form], "tt_mm", seed), OUTPUTS)

    with ThreadPoolExecutor(int(os.environ.get("FLATFOLD_JOBS", "2"))) as pool:
        done = list(pool.map(one, todo))
    return {form: [d for (f, _), d in zip(todo, done) if f == form] for form in cells}


def spread_pct(values) -> float:
    """Sigma over the samples in % of their mean."""
    if len(values) != SAMPLES:
        raise ValueError(f"{len(values)} samples, not {SAMPLES}")
    mean = statistics.fmean(values)
    if not mean > 0:
        raise ValueError(f"mean {mean} of the samples")
    return 100 * statistics.stdev(values) / mean


def mismatch_pct(runs: list) -> float:
    """A form's current sigma: the root mean square of its two outputs' spreads."""
    return math.sqrt(statistics.fmean(spread_pct([r[o] for r in runs]) ** 2 for o in OUTPUTS))


# COMPARISON

def agrees(figure: float, reference: float, limit: float = LIMIT) -> bool:
    """Whether a figure lies within the limit of its reference, relative to the reference."""
    if not (math.isfinite(figure) and math.isfinite(reference) and reference > 0):
        raise ValueError(f"no comparison of {figure} with {reference}")
    return abs(figure / reference - 1) <= limit


# CAPACITANCE

def needed(root: Path, path: str, make: str) -> Path:
    if not (root / path).is_file():
        pytest.fail(f"{path} is missing: `{make}` builds it")
    return root / path


def extracted(folder: Path, root: Path = ROOT) -> str:
    """cascode_n_stack extracted by signoff from the project's GDS into the folder."""
    for path, make in STACK_FILES:
        needed(root, path, make)
    done = subprocess.run([tool("signoff"), "extract", "signoff/primitives.toml", "cascode_n_stack",
                           "--out", str(folder / "signoff"), "--to", str(folder)],
                          cwd=root, capture_output=True, text=True)
    netlist = folder / "cascode_n_stack.spice"
    if done.returncode or not netlist.is_file():
        pytest.fail(f"signoff extract of cascode_n_stack wrote no {netlist}: {(done.stdout + done.stderr)[-400:]}")
    return netlist.read_text()


def bench_capacitance(output: str) -> float:
    """The middle node's capacitance that the cascode bench printed, in fF, once its gate search has found the
    operating point."""
    if not re.search(r"^gate search: \d+ steps,? found 1\s*$", output, re.M):
        raise RunError("the cascode bench's gate search found no operating point")
    return figures(output, ["cm_nstack_ff"])["cm_nstack_ff"]


def node_capacitance(folder: Path, stack: str) -> float:
    """Middle-node capacitance of cascode_n_stack in one form, in fF, by the cascode bench with the other
    stacks as generated."""
    others = "".join(s.netlist("test") for p in sorted(GOOD.glob("cascode_*.py")) if p != STACK
                     for s in spec.load(p))
    return bench_capacitance(run(folder, CASCODE_DECK.read_text(), others + stack, "tt"))


def planted(cell: str, farads: float) -> str:
    """The cell with a capacitor from its middle node M to VSS."""
    if ".ends" not in cell:
        raise ValueError("no .ends in the cell")
    return cell.replace(".ends", f"Cplanted M VSS {farads:.6g}\n.ends", 1)


# FIXTURES

@pytest.fixture(scope="module")
def mismatch(tmp_path_factory) -> dict:
    mirror, = spec.load(MIRROR)
    generated = mirror.netlist(str(MIRROR))
    return samples(tmp_path_factory.mktemp("mismatch"), {form: written(generated, form) for form in FORMS})


@pytest.fixture(scope="module")
def capacitance(tmp_path_factory) -> tuple:
    folder = tmp_path_factory.mktemp("capacitance")
    stack, = spec.load(STACK)
    generated = stack.netlist(str(STACK))
    cells = {"extracted": extracted(folder / "extracted"), "simulation": written(generated, "simulation"),
             "lvs": written(generated, "lvs")}
    with ThreadPoolExecutor(int(os.environ.get("FLATFOLD_JOBS", "2"))) as pool:
        done = dict(zip(cells, pool.map(lambda form: node_capacitance(folder / form, cells[form]), cells)))
    return done, cells


# MEASUREMENTS

def test_simulation_form_mismatch_as_one_instance_a_finger(mismatch):
    figure = {form: mismatch_pct(runs) for form, runs in mismatch.items()}
    print(f"\nmirror_n_sink, output current sigma over {SAMPLES} seeds, % of mean (tt_mm, 27 C, 1.2 V)")
    for form, runs in mismatch.items():
        a, b = (spread_pct([r[o] for r in runs]) for o in OUTPUTS)
        print(f"  {form:10}  OUTA {a:6.2f}  OUTB {b:6.2f}  both {figure[form]:6.2f}")
    assert agrees(figure["simulation"], figure["instance"]), \
        f"simulation form {figure['simulation']:.2f} % against {figure['instance']:.2f} % one instance a finger"


# The fixture is requested inside the test, so that a missing GDS fails the test rather than erroring its setup.
def test_middle_node_capacitance_in_simulation_form_as_extracted(request):
    figure, _ = request.getfixturevalue("capacitance")
    print("\ncascode_n_stack, middle-node capacitance at 1 MHz, fF (tt, 27 C, 1.2 V)")
    for form, value in figure.items():
        print(f"  {form:10}  {value:7.2f}")
    assert agrees(figure["simulation"], figure["extracted"]), \
        f"simulation form {figure['simulation']:.2f} fF against {figure['extracted']:.2f} fF extracted"


# CHECKS OF THE CHECKS

def test_simulation_card_as_the_symbols_write_it():
    mirror, = spec.load(MIRROR)
    cards = written(mirror.netlist("test"), "simulation").splitlines()
    assert ("XMR IN IN S VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.99 nf=1 ad=0.72355 as=0.72355 pd=5.28 ps=5.28 "
            "nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2") in cards
    assert sum(c.endswith("mult=4 m=4") for c in cards) == 2


def test_lvs_card_and_one_instance_a_finger():
    mirror, = spec.load(MIRROR)
    generated = mirror.netlist("test")
    assert "XMA OUTA IN S VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.99 nf=1 m=4" in written(generated, "lvs")
    fingers = [c for c in written(generated, "instance").splitlines() if c.startswith("X")]
    assert len(fingers) == 10
    assert all(" W=4.99 nf=1 " in c and "m=" not in c for c in fingers)


@pytest.mark.parametrize("card", [
    "XMR IN IN S VSS sky130_fd_pr__nfet_01v8_lvt w=9.98 l=0.5",
    "XMR IN IN S sky130_fd_pr__nfet_01v8_lvt w=9.98 l=0.5 nf=2",
    "XMR IN IN S VSS sky130_fd_pr__nfet_01v8_lvt w=9.98 l=0.5 nf=0",
    "Xsub IN OUTA OUTB S VSS mirror_n_sink",
])
def test_unread_card_is_refused(card):
    with pytest.raises(ValueError, match="not a device card"):
        written(f".subckt cell IN OUTA OUTB S VSS\n{card}\n.ends cell\n", "simulation")


# Each pair in both orders: a figure 0.82 times its reference agrees, one 1.22 times it does not
@pytest.mark.parametrize("figure, reference, agreed", [
    (0.82, 1.0, True), (1.0, 0.82, False),
    (1.0, 1.22, True), (1.22, 1.0, False),
    (1.199, 1.0, True), (1.201, 1.0, False),
    (0.801, 1.0, True), (0.799, 1.0, False),
])
def test_comparison_in_order_and_at_its_limit(figure, reference, agreed):
    assert agrees(figure, reference) == agreed


@pytest.mark.parametrize("figure, reference", [(1.0, 0.0), (1.0, -1.0), (math.nan, 1.0), (1.0, math.inf)])
def test_comparison_without_a_reference_fails(figure, reference):
    with pytest.raises(ValueError):
        agrees(figure, reference)


def stretched(runs: list, k: float) -> list:
    """Samples whose every output lies k times as far from its mean."""
    means = {o: statistics.fmean(r[o] for r in runs) for o in OUTPUTS}
    return [{o: means[o] + k * (r[o] - means[o]) for o in OUTPUTS} for r in runs]


# The simulation form's samples, stretched about their means to a ratio of the reference's sigma
@pytest.mark.parametrize("ratio, agreed", [(1.21, False), (0.79, False), (1.19, True), (0.81, True)])
def test_planted_sigma_past_the_limit_fails(mismatch, ratio, agreed):
    reference = mismatch_pct(mismatch["instance"])
    runs = stretched(mismatch["simulation"], ratio * reference / mismatch_pct(mismatch["simulation"]))
    assert mismatch_pct(runs) == pytest.approx(ratio * reference, rel=1e-9)
    assert agrees(mismatch_pct(runs), reference) == agreed


# A capacitor planted at the simulation form's middle node, or at the extracted one's, brings the ratio of the
# two just past the limit
@pytest.mark.parametrize("side, ratio", [("simulation", 1.21), ("extracted", 0.79)])
def test_planted_capacitance_past_the_limit_fails(request, tmp_path, side, ratio):
    figure, cells = request.getfixturevalue("capacitance")
    target = {"simulation": ratio * figure["extracted"], "extracted": figure["simulation"] / ratio}[side]
    moved = dict(figure)
    moved[side] = node_capacitance(tmp_path, planted(cells[side], (target - figure[side]) * 1e-15))
    assert moved[side] == pytest.approx(target, rel=1e-3)
    assert not agrees(moved["simulation"], moved["extracted"])


def test_missing_gds_fails_naming_it_and_its_make(tmp_path):
    with pytest.raises(pytest.fail.Exception,
                       match=r"build/gds/cascode_n_stack\.gds is missing: `make build/gds/cascode_n_stack\.gds`"):
        extracted(tmp_path / "out", root=tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on the PATH"):
        run(tmp_path / "run", MIRROR_DECK.read_text(), "", "tt_mm", 1)


def test_missing_cell_fails_the_run(tmp_path):
    with pytest.raises(RunError, match="unknown subckt"):
        run(tmp_path, MIRROR_DECK.read_text(), "", "tt_mm", 1)


@pytest.mark.parametrize("output", [
    "",
    "iout_a_ua = 9.417451e+00\n",
    "iout_a_ua = 9.417451e+00\niout_b_ua = nan\n",
    "iout_a_ua = 9.417451e+00\niout_b_ua = 9.52x\n",
    "iout_a_ua = 9.417451e+00\niout_b_ua =\n",
    "iout_a_ua = 9.417451e+00\niout_b_ua = 9.5e+00\niout_b_ua = 9.6e+00\n",
])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(RunError):
        figures(output, OUTPUTS)


@pytest.mark.parametrize("output", [
    "gate search: 16 steps, found 0\ncm_nstack_ff = 6.258550e+01\n",
    "cm_nstack_ff = 6.258550e+01\n",
    "gate search: 8 steps, found 1\n",
    "gate search: 8 steps, found 1\ncm_nstack_ff = -nan\n",
])
def test_unfound_or_missing_capacitance_fails(output):
    with pytest.raises(RunError):
        bench_capacitance(output)


@pytest.mark.parametrize("values", [[1.0] * (SAMPLES - 1), [0.0] * SAMPLES, [-1.0, 1.0] * (SAMPLES // 2)])
def test_short_or_empty_sample_set_fails(values):
    with pytest.raises(ValueError):
        spread_pct(values)
