import json
import math
from pathlib import Path

import numpy as np
import pytest

from flatfold.analysis import coresim
from flatfold.analysis.coresim import SimulationError

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "analysis" / "sizing.json"
HEADER = " frequency       gain            gain           \n"


def write(path: Path, f: np.ndarray, h: np.ndarray) -> Path:
    rows = "".join(f" {a:.8e}  {b.real:.8e}  {b.imag:.8e} \n" for a, b in zip(f, h))
    path.write_text(HEADER + rows)
    return path


def sweep(start: float = 1.0, stop: float = 1e11) -> np.ndarray:
    return np.logspace(math.log10(start), math.log10(stop), int(round(40 * math.log10(stop / start))) + 1)


def poles(f: np.ndarray, a0: float, *p: float) -> np.ndarray:
    h = np.full(len(f), a0, dtype=complex)
    for x in p:
        h = h / (1 + 1j * f / x)
    return h


# THE CORE AGAINST THE HAND ANALYSIS

def test_core_against_the_check_point(tmp_path):
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing: run `make analysis`")
    check = json.loads(SIZING.read_text())["check_point"]
    found = coresim.run(SIZING, tmp_path)
    figures = {k: v for k, v in found.items() if k != "op"}
    assert coresim.compare(found, check) == [], figures


# MEASURE

def test_one_pole(tmp_path):
    f = sweep()
    found = coresim.measure(write(tmp_path / "ac.txt", f, poles(f, 1000.0, 1e5)))
    assert found["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert found["ugf"] == pytest.approx(1e5 * math.sqrt(1000.0 ** 2 - 1), rel=2e-3)
    assert found["pm"] == pytest.approx(90.0, abs=0.1)
    assert found["dominant"] == pytest.approx(1e5, rel=2e-3)
    assert found["nondominant"] == [] and found["equivalent"] is None


def test_two_poles(tmp_path):
    a0, p1, p2 = 1000.0, 1e5, 2e8
    # |A| = 1 solves a quadratic in the square of the frequency
    b, c = p1 ** 2 + p2 ** 2, p1 ** 2 * p2 ** 2 * (1 - a0 ** 2)
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    pm = 180 - math.degrees(math.atan(ugf / p1) + math.atan(ugf / p2))
    f = sweep()
    found = coresim.measure(write(tmp_path / "ac.txt", f, poles(f, a0, p1, p2)))
    assert found["ugf"] == pytest.approx(ugf, rel=2e-3)
    assert found["pm"] == pytest.approx(pm, abs=0.1)
    assert 40 < pm < 70
    assert found["nondominant"][0] == pytest.approx(p2, rel=0.02)
    assert found["equivalent"] == pytest.approx(p2, rel=0.02)


def test_never_falls_to_one(tmp_path):
    f = sweep(1.0, 1e5)
    found = coresim.measure(write(tmp_path / "ac.txt", f, poles(f, 1e4, 1e3)))
    assert found["ugf"] == 0.0 and found["pm"] is None
    assert coresim.compare(found, {"pm": 66.0, "ugf_open": 1.3e8})


def test_below_one_from_dc(tmp_path):
    f = sweep()
    found = coresim.measure(write(tmp_path / "ac.txt", f, poles(f, 0.5, 1e5)))
    assert found["ugf"] == 0.0 and found["pm"] is None
    assert coresim.compare(found, {"pm": 66.0, "ugf_open": 1.3e8})


def test_first_fall_to_one(tmp_path):
    f = sweep(1.0, 1e10)
    # |A| falls to 1 at 10^6.5 Hz, rises to 2 at 1e8 Hz and falls again
    magnitude = 10 ** np.interp(np.log10(f), [0, 6, 7, 8, 10], np.log10([2, 2, 0.5, 2, 0.01]))
    h = magnitude * np.exp(-1j * np.arctan(f / 1e5))
    found = coresim.measure(write(tmp_path / "ac.txt", f, h))
    assert found["ugf"] == pytest.approx(10 ** 6.5, rel=1e-3)


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER + " 1.0e0 1.0e3 0.0\n" * 3,                                   # too few rows
    " frequency gain\n" + " 1.0e0 1.0e3\n" * 20,                         # no imaginary part
    " time gain gain\n" + " 1.0e0 1.0e3 0.0\n" * 20,                     # not a frequency sweep
    HEADER + "".join(f" 1.0e{k} 1.0e3 0.0\n" for k in range(20)) + " 1.0e21 nan 0.0\n",
    HEADER + "".join(f" 1.0e{k} 1.0e3 0.0\n" for k in range(20)) + " 1.0e21 1.0e3\n",
    HEADER + "".join(f" 1.0e{k} 1.0e3 0.0\n" for k in range(20)) + " Error: no such vector\n",
    HEADER + "".join(f" 1.0e{k} 1.0e3 0.0\n" for k in (0, 1, 2, 1, 4, 5, 6, 7, 8, 9, 10)),  # falling frequency
    HEADER + "".join(f" 1.0e{k} -1.0e3 0.0\n" for k in range(20)),        # inverted at DC
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        coresim.measure(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        coresim.measure(tmp_path / "ac.txt")


# COMPARE

CHECK = {"pm": 66.0, "ugf_open": 1.3e8}


@pytest.mark.parametrize("pm, ugf, misses", [
    (72.0, 1.3e8, 0), (72.01, 1.3e8, 1),        # margin above, on and past the limit
    (60.0, 1.3e8, 0), (59.99, 1.3e8, 1),        # below
    (66.0, 0.8 * 1.3e8, 0), (66.0, 0.799 * 1.3e8, 1),
    (66.0, 1.25 * 1.3e8, 0), (66.0, 1.251 * 1.3e8, 1),
    (59.0, 1.4 * 1.3e8, 2),
])
def test_compare_limits(pm, ugf, misses):
    assert len(coresim.compare({"pm": pm, "ugf": ugf}, CHECK)) == misses


def test_compare_refuses_a_check_without_pm():
    with pytest.raises(SimulationError):
        coresim.compare({"pm": 66.0, "ugf": 1.3e8}, {"ugf_open": 1.3e8})


# THE BENCH'S OWN CHECKS

def sizing() -> dict:
    rows = [("M_in", "pfet_01v8_lvt", 0.35, 4.775, 44), ("M_src", "pfet_01v8_lvt", 0.5, 4.955, 106),
            ("M_casc_p", "pfet_01v8_lvt", 0.35, 4.865, 72), ("M_casc_n", "nfet_01v8_lvt", 0.35, 4.865, 72),
            ("M_sink", "nfet_01v8_lvt", 0.5, 4.93, 142)]
    return {"vdd": 1.14, "vcm": 0.52, "v_fold": 0.125, "v_source": 0.97, "ip": 105e-6, "ib": 105e-6,
            "i_an": 17.1e-6, "cs": 1e-12, "load": 1.2e-12,
            "devices": [{"name": n, "device": d, "l": l, "finger": f, "fingers": k, "count": 2}
                        for n, d, l, f, k in rows],
            "check_point": {"section": "ss", "temp": 125.0, "v_incm": 0.27, "ugf_open": 1.3e8, "pm": 66.0}}


def test_deck_places_both_sides():
    text = coresim.deck(sizing(), Path("sky130.lib.spice"))
    assert ".lib sky130.lib.spice ss" in text and ".temp 125" in text
    for side in coresim.SIDES:
        for n in coresim.CORE:
            assert f"x{coresim.NAMES[n, side]} " in text


@pytest.mark.parametrize("change", [
    lambda s: s["devices"].pop(),                                  # no M_sink
    lambda s: s["devices"][0].update(count=1),
    lambda s: s["devices"][0].update(device="nokit_pfet"),
    lambda s: s["devices"][2].update(fingers=7.5),
    lambda s: s["check_point"].update(section="xx"),
    lambda s: s.pop("i_an"),
    lambda s: s.update(i_an=-1e-6),
    lambda s: s.update(v_fold=0.6),                                # above VCM
    lambda s: s.update(load="1p"),
])
def test_deck_refuses_a_bad_sizing(change):
    s = sizing()
    change(s)
    with pytest.raises(SimulationError):
        coresim.deck(s, Path("sky130.lib.spice"))


def op(forced: float = 0.0, sink: float = 2 * (105e-6 + 105e-6 + 17.1e-6)) -> dict:
    found = {f"forced {n}_{s}": 0.0 for n in ("fold", "source", "out") for s in coresim.SIDES}
    found["forced out_n"] = forced
    found["sink"] = sink
    return found


@pytest.mark.parametrize("forced, fails", [(0.104e-6, False), (-0.104e-6, False), (0.106e-6, True),
                                           (-0.106e-6, True)])
def test_op_leaves_no_current_in_a_forcing_source(forced, fails):
    if fails:
        with pytest.raises(SimulationError):
            coresim.check_op(op(forced=forced), sizing())
    else:
        coresim.check_op(op(forced=forced), sizing())


@pytest.mark.parametrize("scale, fails", [(1.0009, False), (0.9991, False), (1.0011, True), (0.9989, True)])
def test_op_sinks_carry_their_current(scale, fails):
    found = op(sink=scale * 2 * (105e-6 + 105e-6 + 17.1e-6))
    if fails:
        with pytest.raises(SimulationError):
            coresim.check_op(found, sizing())
    else:
        coresim.check_op(found, sizing())


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(SimulationError):
        coresim.run(tmp_path / "sizing.json", tmp_path / "run")


def test_garbled_sizing_fails(tmp_path):
    (tmp_path / "sizing.json").write_text('{"vdd": 1.14,')
    with pytest.raises(SimulationError):
        coresim.run(tmp_path / "sizing.json", tmp_path / "run")


def test_missing_op_column_fails(tmp_path):
    (tmp_path / "op.txt").write_text(" vdd v(cmc)\n 1.14 0.8\n")
    with pytest.raises(SimulationError):
        coresim.read_op(tmp_path / "op.txt", sizing())
