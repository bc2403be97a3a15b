from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

from .design import (AN_LOAD_J, BOOSTER_J, MARGIN, POINTS, VDD, WINDOW_LOW, Device, PullUp, booster_ranges, fingered,
                     gain, poles, pull_up_for, settle_at, worst)
from .devices import DeviceError
from .equations import AnalysisError, booster_decay

POLE_OVER = 1.5       # least pole of a booster's inner node over the booster's unity-gain frequency
PEAK = 5e-6           # A, least current of each output device with its gate driven to its limit
INNER_WIRE = 5e-15    # F on each inner node beside its devices, until extraction gives it
PULL_DOWN_J = 1e-6    # A/um of the pull-downs and of the diodes that copy them
FOLD_DENSITIES = (0.5e-6, 2e-6)    # A/um tried for Ap's fold sources, cascodes and mirror and An's load cascode
FOLDS = (0.0625, 0.125, 0.25, 0.5)                 # Ap's fold branch current over its pair device's
MIRROR_LEFT = 0.8     # most of a fold branch that X's diode takes from Ap's mirror output
DRIVER_J = 2e-6       # A/um of the pull-up drivers
INPUT_DENSITIES = (0.25e-6, 0.5e-6, 1e-6, 2e-6)       # A/um tried for Ap's input pair
QUIESCENT = tuple(x * 1e-6 for x in (1, 1.5, 2, 3, 4, 6, 8))   # A
RATIOS = (0.05, 0.1, 0.2, 0.3, 0.5)              # X diode's current over the input device's
# the fifth review's class-AB boosters, one inner pole each under 139 MHz of unity gain at fs 125 C
REVIEW_POINT = ("fs", 125.0)
REVIEW_UGF = 139e6
REVIEW_POLES = {"An": 75e6, "Ap": 87e6}


@dataclass(frozen=True)
class Booster:
    """A two-stage booster. The first stage drives node X, which carries the pull-down's gate and a diode that
    copies the pull-down and sets the quiescent current; a floating driver carries X's swing to the pull-up's
    gate, node W."""
    name: str
    c_load: dict          # point -> F, the cascode gate
    input: float          # A, each input device: Ap's pair device, An's common-gate device
    input_density: float  # A/um
    ratio: float          # the X diode's current over the input device's
    iq: float             # A, quiescent current of the output stage
    driver: float         # A, the pull-up driver's current
    pull_up: PullUp
    devices: tuple        # Device rows of one booster, count = devices of the name in one booster
    ugf: dict             # point -> Hz
    poles: dict           # point -> inner node -> Hz
    gain_db: dict         # point -> dB at full-scale output
    peak: dict            # point -> (pull-down, pull-up) A with the gate driven to its limit
    fold: float = 1.0     # Ap's fold branch current over its pair device's
    fold_j: float = 0.5e-6  # A/um of Ap's fold devices and mirror, or An's load cascode

    @property
    def first(self) -> float:
        """The first stage's current from VDD: Ap's fold sources, or An's load (input and diode)."""
        return 2 * self.input * (1 + self.fold) if self.name == "Ap" else self.input * (1 + self.ratio)

    @property
    def total(self) -> float:
        return self.first + self.iq + self.driver


def pole_over(pole: float, ugf: float) -> bool:
    """An inner node's pole at POLE_OVER times the booster's unity-gain frequency or more, in whole kHz."""
    return round(pole / 1e3) >= round(POLE_OVER * ugf / 1e3)


def _devices(name: str, input_current: float, input_density: float, ratio: float, iq: float, driver: float,
             pull_up: PullUp, fold: float = 1.0, fold_j: float = 0.5e-6) -> dict:
    """One booster's devices. Ap folds its NMOS pair into PMOS cascodes, one side into X and the other into an
    NMOS mirror whose output sinks at X. An's common-gate device drains into X under a cascoded PMOS load. X's
    diode carries `ratio` of the input device's current, Ap's fold branches `fold` of it."""
    n, p = "nfet_01v8_lvt", "pfet_01v8_lvt"
    block = {"block": name}
    tag = name.lower()
    dio = ratio * input_current
    if name == "Ap":
        branch = fold * input_current
        rows = [Device("M_ap_in", "Ap input pair", n, 0.5, input_current, input_density, count=2, **block),
                Device("M_ap_tail", "Ap input pair tail", n, 0.5, 2 * input_current, BOOSTER_J, count=1, **block),
                Device("M_ap_src", "Ap fold sources", p, 0.5, input_current + branch, fold_j, count=2, **block),
                Device("M_ap_pc", "Ap fold cascodes", p, 0.5, branch, fold_j, count=2, **block),
                Device("M_ap_mir", "Ap mirror diode", n, 0.5, branch, fold_j, count=1, mode="diode", **block),
                Device("M_ap_mir_out", "Ap mirror output at X", n, 0.5, branch - dio, fold_j, count=1,
                       mode="vds300", **block)]
    else:
        rows = [Device("M_an_cg", "An common-gate input", n, 0.5, input_current, input_density, count=1,
                       mode="vds300", **block),
                Device("M_an_cg_load", "An common-gate load", p, 0.5, input_current + dio, AN_LOAD_J, count=1,
                       **block),
                Device("M_an_lc", "An load cascode", p, 0.5, input_current + dio, fold_j, count=1, **block)]
    rows += [Device(f"M_{tag}_dio", f"{name} node X diode, copy of the pull-down", n, 0.5, dio, PULL_DOWN_J,
                    count=1, mode="diode", **block),
             Device(f"M_{tag}_dn", f"{name} pull-down", n, 0.5, iq, PULL_DOWN_J, count=1, mode="vds300", **block),
             Device(f"M_{tag}_up", f"{name} pull-up", p, pull_up.l, iq, pull_up.density, count=1, mode="vds300",
                    **block),
             Device(f"M_{tag}_drv_n", f"{name} pull-up driver, NMOS", n, 0.5, driver / 2, DRIVER_J, count=1, **block),
             Device(f"M_{tag}_drv_p", f"{name} pull-up driver, PMOS", p, 0.5, driver / 2, DRIVER_J, count=1, **block)]
    return {d.name: fingered(d) for d in rows}


def _nodes(curves: dict, name: str, devs: dict, point: tuple) -> dict:
    """Each inner node's capacitance (F), every gate and drain on it, and conductance (S); the first stage's
    transconductance into X and the output stage's."""
    tag = name.lower()

    def op(d, mode=None):
        return devs[d].op(curves, point, mode)

    def c(d, what, mode=None):
        return getattr(op(d, mode), what) * devs[d].w

    def gm(d, mode=None):
        return op(d, mode).gm_id * devs[d].current

    def gds(d, mode=None):
        o = op(d, mode)
        return o.gm_id * devs[d].current / o.gm_gds

    nodes = {}
    if name == "Ap":
        out = devs["M_ap_mir_out"].current / devs["M_ap_mir"].current
        # Side A reaches X through its cascode and side B through the mirror, which scales it.
        gm_in = gm("M_ap_in") * (1 + out) / 2
        pc = op("M_ap_pc")
        nodes["fold"] = (c("M_ap_in", "cdd") + c("M_ap_src", "cdd") + c("M_ap_pc", "css") + INNER_WIRE,
                         gm("M_ap_pc") * (1 + pc.gmb_gm) + gds("M_ap_in") + gds("M_ap_src"))
        mirror = op("M_ap_mir")
        nodes["mirror"] = ((mirror.cgg + mirror.cdd) * devs["M_ap_mir"].w + c("M_ap_mir_out", "cgg")
                           + c("M_ap_pc", "cdd") + INNER_WIRE, gm("M_ap_mir"))
        on_x = c("M_ap_pc", "cdd") + c("M_ap_mir_out", "cdd")
        g_x = gds("M_ap_mir_out")
    else:
        o = op("M_an_cg")
        gm_in = o.gm_id * (1 + o.gmb_gm) * devs["M_an_cg"].current
        on_x = c("M_an_cg", "cdd") + c("M_an_lc", "cdd")
        g_x = gds("M_an_cg")
    dio = op(f"M_{tag}_dio")
    on_x += ((dio.cgg + dio.cdd) * devs[f"M_{tag}_dio"].w + c(f"M_{tag}_dn", "cgg")
             + c(f"M_{tag}_drv_n", "css") + c(f"M_{tag}_drv_p", "cdd") + INNER_WIRE)
    nodes["X"] = (on_x, g_x + gm(f"M_{tag}_dio"))
    # The PMOS driver's source and the NMOS driver's drain meet at W, so the PMOS driver's gm holds it.
    nodes["W"] = (c(f"M_{tag}_up", "cgg") + c(f"M_{tag}_drv_p", "css") + c(f"M_{tag}_drv_n", "cdd") + INNER_WIRE,
                  gm(f"M_{tag}_drv_p"))
    return {"nodes": nodes, "gm_in": gm_in, "gm_out": gm(f"M_{tag}_dn") + gm(f"M_{tag}_up"),
            "g_out": gds(f"M_{tag}_dn") + gds(f"M_{tag}_up")}


def _evaluate(curves: dict, name: str, devs: dict, c_load: dict) -> tuple:
    ugf, poles, gain = {}, {}, {}
    for p in POINTS:
        x = _nodes(curves, name, devs, p)
        a1 = x["gm_in"] / x["nodes"]["X"][1]
        ugf[p] = a1 * x["gm_out"] / (2 * math.pi * c_load[p])
        poles[p] = {n: g / (2 * math.pi * c) for n, (c, g) in x["nodes"].items()}
        gain[p] = 20 * math.log10(a1 * x["gm_out"] / x["g_out"])
    return ugf, poles, gain


def _peaks(curves: dict, name: str, devs: dict, pull_up: PullUp) -> dict:
    """Each output device's current with its gate driven to its limit: X up to VDD less the first stage's
    cascoded load at Vdsat + MARGIN each, W down to the NMOS driver's Vdsat + MARGIN."""
    tag = name.lower()
    load, cascode = ("M_ap_src", "M_ap_pc") if name == "Ap" else ("M_an_cg_load", "M_an_lc")
    out = {}
    for p in POINTS:
        x_high = VDD - devs[load].op(curves, p).vdsat - devs[cascode].op(curves, p).vdsat - 2 * MARGIN
        w_low = devs[f"M_{tag}_drv_n"].op(curves, p).vdsat + MARGIN
        dn, up = devs[f"M_{tag}_dn"], devs[f"M_{tag}_up"]
        down = curves[(dn.device, dn.l, p[0], p[1], "vds300")].at_vgs(x_high).id * dn.w
        pull = curves[(up.device, up.l, p[0], p[1], "vds300")].at_vgs(VDD - w_low).id * up.w
        out[p] = (down, pull)
    return out


def score(b: Booster, need: dict, need_gain: dict) -> float:
    """The booster's least margin over its points: unity-gain frequency over its need, each inner pole over
    POLE_OVER times the unity-gain frequency, gain over its need as a ratio, and each output device's peak
    current over PEAK. 1 or more meets all."""
    return min(min(b.ugf[p] / need[p], *(x / (POLE_OVER * b.ugf[p]) for x in b.poles[p].values()),
                   10 ** ((b.gain_db[p] - need_gain[p]) / 20), *(i / PEAK for i in b.peak[p])) for p in POINTS)


def design_booster(curves: dict, name: str, c_load: dict, need: dict, need_gain: dict, pull_up: PullUp) -> Booster:
    """The least-current booster that meets score() 1 or more, tried over the quiescent current, Ap's pair
    density and fold share and the X diode's ratio, with the least input and driver currents that hold the
    inner poles. Where none meets it, the least current within NEAR of the best score, so that the analysis
    shows how far it falls short."""
    found = []
    folds = FOLDS if name == "Ap" else (1.0,)
    for iq, jin, fold, fold_j, ratio in itertools.product(QUIESCENT, INPUT_DENSITIES, folds, FOLD_DENSITIES,
                                                          RATIOS):
        if name == "Ap" and ratio > MIRROR_LEFT * fold:
            continue
        try:
            b = _fit(curves, name, c_load, need, pull_up, iq, jin, ratio, fold, fold_j)
        except DeviceError:
            continue
        found.append((min(1.0, score(b, need, need_gain)), -b.total, b))
    if not found:
        raise AnalysisError(f"no {name} could be evaluated")
    top = max(s for s, _, _ in found)
    # Where the rules cannot all be met, the last few percent of score cost many times the current.
    return max((x for x in found if x[0] >= NEAR * top), key=lambda x: x[1])[2]


NEAR = 0.95           # share of the best score that a short booster is chosen within
STEP = 0.25e-6        # A, the step of the input and driver currents
CURRENT_CAP = 40e-6   # A, the most that an input device or a driver is given


def _fit(curves: dict, name: str, c_load: dict, need: dict, pull_up: PullUp, iq: float, jin: float,
         ratio: float, fold: float = 1.0, fold_j: float = 0.5e-6) -> Booster:
    """The least input and driver currents, in STEP, that hold every inner pole at POLE_OVER times the
    booster's unity-gain frequency at every point, or CURRENT_CAP where a node's own devices keep it slower.
    The driver holds W, the input current every other node."""
    def build(i, d):
        return _devices(name, i, jin, ratio, iq, d, pull_up, fold=fold, fold_j=fold_j)

    def whole(i):
        return min(CURRENT_CAP, math.ceil(i / STEP - 1e-9) * STEP)

    def short(i, d):
        ugf, poles, _ = _evaluate(curves, name, build(i, d), c_load)
        s = {n: max(POLE_OVER * ugf[p] / poles[p][n] for p in POINTS) for n in poles[POINTS[0]]}
        return max(v for n, v in s.items() if n != "W"), s["W"]

    i_in, driver = 2e-6, 1e-6
    for _ in range(30):
        first, gate = short(i_in, driver)
        grow = (whole(i_in * first * 1.02) if first > 1 else i_in, whole(driver * gate * 1.02) if gate > 1 else driver)
        if grow == (i_in, driver):
            break
        i_in, driver = grow

    # trim each in STEP while its nodes still hold
    first, gate = short(i_in, driver)
    while first <= 1 and i_in > STEP and short(i_in - STEP, driver)[0] <= 1:
        i_in -= STEP
    while gate <= 1 and driver > STEP and short(i_in, driver - STEP)[1] <= 1:
        driver -= STEP
    devs = build(i_in, driver)
    ugf, poles, gain = _evaluate(curves, name, devs, c_load)
    tag = name.lower()
    return Booster(name, c_load, devs["M_ap_in" if name == "Ap" else "M_an_cg"].current, jin, ratio, iq,
                   devs[f"M_{tag}_drv_n"].current + devs[f"M_{tag}_drv_p"].current, pull_up,
                   tuple(devs.values()), ugf, poles, gain, _peaks(curves, name, devs, pull_up), fold, fold_j)


ROWS_GAIN_DB = 70.0   # dB, the dc_gain row, held at full-scale output


def study(curves: dict, devs: dict, cs: float, v_source: float, v_fold: float) -> dict:
    """Both boosters for the sized core: each point's need (WINDOW_LOW times beta w_u), each cascode gate's
    load, the gain that the rows ask of a booster at full-scale output, each pull-up and the booster found."""
    pole = {p: poles(curves, devs, p, cs) for p in POINTS}
    need = {p: WINDOW_LOW * x["beta"] * x["ugf"] for p, x in pole.items()}
    loads = {"Ap": {p: devs["M_casc_p"].op(curves, p).cgg * devs["M_casc_p"].w for p in POINTS},
             "An": {p: devs["M_casc_n"].op(curves, p).cgg * devs["M_casc_n"].w for p in POINTS}}
    core = {p: gain(curves, devs, p)["a0"] for p in POINTS}
    core_point, _ = worst(core, min)
    need_gain = {p: ROWS_GAIN_DB - 20 * math.log10(a) for p, a in core.items()}
    ranges = booster_ranges(curves, devs, v_source, v_fold)
    found = {}
    for name, key in (("Ap", "ap_out"), ("An", "an_out")):
        highest = {p: ranges[p][key] for p in POINTS}
        pull_up = pull_up_for(curves, highest)
        b = design_booster(curves, name, loads[name], need, need_gain, pull_up)
        found[name] = {"booster": b, "score": score(b, need, need_gain), "highest": highest}
    decay = {p: {n: booster_decay(x["booster"].ugf[p], min(x["booster"].poles[p].values()))
                 for n, x in found.items()} for p in POINTS}
    settle = {p: (settle_at(curves, devs, p, cs)[0], settle_at(curves, devs, p, cs, min(decay[p].values()))[0])
              for p in POINTS}
    review = {n: booster_decay(REVIEW_UGF, pole) for n, pole in REVIEW_POLES.items()}
    review_settle = settle_at(curves, devs, REVIEW_POINT, cs, min(review.values()))[0]
    return {"need": need, "need_gain": need_gain, "core_point": core_point, "loads": loads, "found": found,
            "decay": decay, "settle": settle, "review": review, "review_settle": review_settle}

