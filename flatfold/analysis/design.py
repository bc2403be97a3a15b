from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field, replace

import numpy as np

from .devices import TEMPS, DeviceError, Op
from .equations import AnalysisError, hold_noise, ktc, positive, quantization_noise, settling
from .sections import SECTIONS

POINTS = tuple((s, t) for s in SECTIONS for t in TEMPS)

VDD = 1.14            # V, the lower supply, where headroom is judged
SWING = 0.25          # V per output, 1 Vpp differential
MARGIN = 0.05         # V of Vds above Vdsat
CM_SYSTEMATIC = 0.020 # V, the output_cm_error row
LOAD = 1.0e-12        # F per output
CC = 0.1e-12          # F, CMFB sense capacitor per output, planned
CR = 0.1e-12          # F, CMFB refresh capacitor per output in phi2, planned
STEP = 1.0            # V differential
TOLERANCE = 5e-4      # of the step, 0.5 mV
SETTLE = 18e-9        # s, 20 ns less 2 ns kept for the doublet
BUDGET = 600e-6
IREF = 10e-6
BITS, SPAN = 10, 1.0
GAMMA = 1.0           # channel noise factor, the strong-inversion short-channel bound
WIRE = 20e-15         # F at each OTA input beside the gate, until extraction gives it
AVT = {"pfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
       "nfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"}

# Current densities tried for each stack and for the input pair, A/um.
DENSITIES = (0.05e-6, 0.1e-6, 0.15e-6, 0.2e-6, 0.3e-6, 0.5e-6, 0.7e-6, 1e-6, 1.5e-6, 2e-6, 3e-6)


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    device: str
    l: float
    current: float        # A per device
    density: float        # A/um at which it is sized
    mode: str = "vds150"
    count: int = 2        # devices of this name in the OTA
    finger: float = 0.0   # um per finger, set by fingered()
    fingers: int = 0

    @property
    def w(self) -> float:
        return self.finger * self.fingers if self.fingers else self.current / self.density

    def op(self, curves: dict, point: tuple, mode: str | None = None) -> Op:
        c = curves[(self.device, self.l, point[0], point[1], mode or self.mode)]
        return c.at_current(self.current / self.w)


def fingered(d: Device, grid: float = 0.005, widest: float = 5.0) -> Device:
    """Even fingers of at most `widest` um on the grid, total width not below the sized width."""
    w = d.current / d.density
    n = max(2, 2 * math.ceil(w / widest / 2))
    finger = math.ceil(w / n / grid - 1e-9) * grid
    return replace(d, finger=round(finger, 3), fingers=n)


def worst(values: dict, pick=max) -> tuple:
    """The point and value that `pick` chooses; ties go to the first point in POINTS order."""
    if not values:
        raise AnalysisError("no points to choose from")
    key = pick(values, key=lambda p: (values[p], -POINTS.index(p)) if pick is max else (values[p], POINTS.index(p)))
    return key, values[key]


# STACKS

@dataclass(frozen=True)
class Need:
    device: str
    point: tuple
    vdsat: float

    @property
    def need(self) -> float:
        return self.vdsat + MARGIN


def need(curves: dict, d: Device) -> Need:
    vdsat = {p: d.op(curves, p).vdsat for p in POINTS}
    p, v = worst(vdsat)
    return Need(d.name, p, v)


@dataclass(frozen=True)
class Stack:
    name: str
    outer: Need
    cascode: Need
    available: float

    @property
    def margin(self) -> float:
        """Each device's Vds above its Vdsat + 50 mV when the inner node splits the rest equally."""
        return (self.available - self.outer.need - self.cascode.need) / 2

    @property
    def short(self) -> bool:
        return microvolts(self.margin) < 0

    @property
    def inner(self) -> float:
        """Voltage across the outer device."""
        return self.outer.need + self.margin


def microvolts(v: float) -> int:
    """Whole microvolts, so that float sums landing on a limit are judged as on it."""
    return round(v * 1e6)


def cm_error(sigma: float) -> float:
    return CM_SYSTEMATIC + 3 * sigma


def vcm(top: float, bottom: float) -> float:
    """The output common mode at which the PMOS and NMOS stacks, needing top and bottom, keep equal margin."""
    return round((VDD - top + bottom) / 2 / 0.005) * 0.005


# SIZING

@dataclass
class Sizing:
    ip: float
    ib: float
    cs: float
    devices: dict = field(default_factory=dict)


def core(ip: float, ib: float, j: dict) -> dict:
    """The core's devices per half circuit (the tail is shared), at the current densities j by name."""
    rows = [
        Device("M_tail", "input pair tail", "pfet_01v8_lvt", 0.5, 2 * ip, j["M_tail"], count=1),
        Device("M_in", "input pair", "pfet_01v8_lvt", 0.35, ip, j["M_in"], mode="vds300"),
        Device("M_src", "PMOS source, CMC controlled", "pfet_01v8_lvt", 0.5, ib, j["M_src"]),
        Device("M_casc_p", "PMOS cascode, boosted by Ap", "pfet_01v8_lvt", 0.35, ib, j["M_casc_p"]),
        Device("M_casc_n", "NMOS cascode, boosted by An", "nfet_01v8_lvt", 0.35, ib, j["M_casc_n"]),
        Device("M_sink", "NMOS folding sink", "nfet_01v8_lvt", 0.5, ip + ib, j["M_sink"]),
    ]
    return {d.name: d for d in rows}


def densities(devs: dict) -> dict:
    return {n: d.density for n, d in devs.items()}


def capacitances(curves: dict, devs: dict, point: tuple, cs: float) -> dict:
    """Node capacitances (F) of one half circuit at one point; beta from Cs and the pair's Cgg."""
    op = {n: devs[n].op(curves, point) for n in ("M_in", "M_src", "M_casc_p", "M_casc_n", "M_sink")}
    w = {n: devs[n].w for n in op}
    cin = op["M_in"].cgg * w["M_in"] + WIRE
    beta = cs / (cs + cin)
    c_out = (LOAD + CC + CR + cs * cin / (cs + cin)
             + op["M_casc_p"].cdd * w["M_casc_p"] + op["M_casc_n"].cdd * w["M_casc_n"])
    c_fold = op["M_in"].cdd * w["M_in"] + op["M_sink"].cdd * w["M_sink"] + op["M_casc_n"].cgg * w["M_casc_n"]
    c_source = op["M_src"].cdd * w["M_src"] + op["M_casc_p"].cgg * w["M_casc_p"]
    return {"beta": beta, "c_out": c_out, "c_fold": c_fold, "c_source": c_source, "c_in": cin}


def settle_at(curves: dict, devs: dict, point: tuple, cs: float):
    c = capacitances(curves, devs, point, cs)
    op = devs["M_in"].op(curves, point)
    gm = op.gm_id * devs["M_in"].current
    return settling(gm / (2 * math.pi * c["c_out"]), c["beta"], op.gm_id, STEP, TOLERANCE), c


def stack_needs(curves: dict, devs: dict) -> dict:
    return {n: need(curves, devs[n]) for n in ("M_src", "M_casc_p", "M_casc_n", "M_sink")}


def cm_sigma(devs: dict, avt: dict, replica: float) -> float:
    """Vth mismatch of the CMC-controlled sources (both sides) against their replica, scaled by 1/replica."""
    src = devs["M_src"]
    area = 2 * src.w * src.l
    return avt[src.device] * math.sqrt(1 / area + replica / area)


def balance(curves: dict, devs: dict, avt: dict, replica: float) -> dict:
    """VCM, the two stacks and the folding-node and source-node voltages at equal margin."""
    n = stack_needs(curves, devs)
    sigma = cm_sigma(devs, avt, replica)
    e = cm_error(sigma)
    top, bottom = n["M_src"].need + n["M_casc_p"].need, n["M_casc_n"].need + n["M_sink"].need
    v = vcm(top + 2 * e, bottom + 2 * e)
    # Both stacks lose e: the top at the high output, the bottom at the low one.
    up = Stack("PMOS top stack at the high output", n["M_src"], n["M_casc_p"], VDD - v - SWING - e)
    down = Stack("NMOS bottom stack at the low output", n["M_sink"], n["M_casc_n"], v - SWING - e)
    return {"vcm": v, "sigma": sigma, "cm_error": e, "top": up, "bottom": down,
            "v_source": VDD - up.inner, "v_fold": down.inner}


STACK_DENSITIES = (0.05e-6, 0.1e-6, 0.2e-6, 0.3e-6, 0.5e-6, 1e-6, 2e-6)


def search_stacks(curves: dict, devs: dict, avt: dict, replica: float) -> dict:
    """Densities of the four stack devices that keep a non-negative equal margin at 1.14 V and put the
    lower of the folding-node and source-node poles highest at its worst point; less core width breaks ties."""
    best = None
    names = ("M_src", "M_casc_p", "M_casc_n", "M_sink")
    for combo in itertools.product(STACK_DENSITIES, repeat=4):
        j = {**densities(devs), **dict(zip(names, combo))}
        trial = core(devs["M_in"].current, devs["M_src"].current, j)
        try:
            b = balance(curves, trial, avt, replica)
            if b["top"].short or b["bottom"].short:
                continue
            pole = min(min(p["fold"], p["source"]) for p in (poles(curves, trial, x, 1e-12) for x in POINTS))
        except DeviceError:
            continue
        width = sum(trial[n].w for n in names)
        if best is None or (pole, -width) > (best[0], -best[1]):
            best = (pole, width, j)
    if best is None:
        raise AnalysisError("no stack densities keep a non-negative margin at 1.14 V")
    return best[2]


def window_of(curves: dict, devs: dict, v_fold: float) -> dict:
    """The PMOS pair's input common-mode window at each point, body on source, folding node fixed."""
    rows = {}
    for p in POINTS:
        pair = devs["M_in"].op(curves, p)
        tail = devs["M_tail"].op(curves, p)
        low = v_fold + pair.vdsat + MARGIN - pair.vgs
        high = VDD - tail.vdsat - MARGIN - pair.vgs
        rows[p] = (low, high, pair.vgs)
    return rows


def search_tail(curves: dict, devs: dict, v_fold: float) -> float:
    """The largest tail density that leaves every point a window of 100 mV (50 mV each side of VINCM)."""
    fit = None
    for j in DENSITIES:
        d = dict(devs)
        d["M_tail"] = replace(devs["M_tail"], density=j)
        try:
            rows = window_of(curves, d, v_fold)
        except DeviceError:
            continue
        if all(microvolts(h - lo) >= microvolts(2 * MARGIN) for lo, h, _ in rows.values()):
            fit = j
    if fit is None:
        raise AnalysisError("no tail density leaves the pair a 100 mV window at every point")
    return fit


def search_pair(curves: dict, j: dict, cs: float, ratio: float) -> tuple:
    """The pair density and the least pair current (5 uA steps) that settle within SETTLE at every point."""
    best = None
    for jin in DENSITIES:
        for step in range(8, 61):
            ip = step * 5e-6
            devs = core(ip, ratio * ip, {**j, "M_in": jin})
            try:
                t = max(settle_at(curves, devs, p, cs)[0].total for p in POINTS)
            except DeviceError:
                break
            if t <= SETTLE:
                if best is None or ip < best[1]:
                    best = (jin, ip)
                break
    if best is None:
        raise AnalysisError(f"no pair density settles within {SETTLE * 1e9:g} ns at 300 uA a side")
    return best


CS_CHOICES = tuple(x * 1e-12 for x in (0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0))
REPLICA = 10.0        # the VBIAS_CM replica is the CMC-controlled sources scaled down by this
BRANCH = 1.0          # Ib / Ip: the NMOS cascode keeps Ib - Ip >= 0 while the pair steers its whole tail


def noise_at(curves: dict, devs: dict, point: tuple, cs: float) -> dict:
    c = capacitances(curves, devs, point, cs)
    gm = {n: devs[n].op(curves, point).gm_id * devs[n].current for n in ("M_in", "M_src", "M_sink")}
    excess = 1 + (gm["M_src"] + gm["M_sink"]) / gm["M_in"]
    hold = hold_noise(c["c_out"], c["beta"], GAMMA, excess, point[1])
    return {"hold": hold, "ktc": ktc(cs, point[1]), "excess": excess, "beta": c["beta"], "c_out": c["c_out"],
            "total": math.hypot(hold, ktc(cs, point[1]))}


def size(curves: dict, avt: dict) -> Sizing:
    """The first sizing: stacks from headroom and poles, pair and Cs from settling and noise, tail from the
    input window. Repeated until the pair current stops moving, since the stacks' widths follow it."""
    q = quantization_noise(BITS, SPAN)
    ip = 100e-6
    j = dict.fromkeys(("M_tail", "M_in", "M_src", "M_casc_p", "M_casc_n", "M_sink"), 1e-6)
    for _ in range(4):
        j = search_stacks(curves, core(ip, BRANCH * ip, j), avt, REPLICA)
        found = []
        for cs in CS_CHOICES:
            try:
                jin, i = search_pair(curves, j, cs, BRANCH)
            except AnalysisError:
                continue
            devs = core(i, BRANCH * i, {**j, "M_in": jin})
            total = max(noise_at(curves, devs, p, cs)["total"] for p in POINTS)
            if total <= q:
                found.append((i, cs, jin))
        if not found:
            raise AnalysisError("no Cs settles in time with its noise inside the quantization noise")
        i, cs, jin = min(found)
        j["M_in"] = jin
        if abs(i - ip) < 1e-9:
            break
        ip = i
    else:
        raise AnalysisError(f"the pair current still moved after four passes, last to {ip * 1e6:.0f} uA")
    devs = core(ip, BRANCH * ip, j)
    b = balance(curves, devs, avt, REPLICA)
    devs["M_tail"] = replace(devs["M_tail"], density=search_tail(curves, devs, b["v_fold"]))
    return Sizing(ip=ip, ib=BRANCH * ip, cs=cs, devices=devs)


# POLES AND GAIN

def poles(curves: dict, devs: dict, point: tuple, cs: float) -> dict:
    """ugf in hold and with the open-loop bench's load, the folding-node pole and the source-node pole (Hz)."""
    c = capacitances(curves, devs, point, cs)
    gm = {n: devs[n].op(curves, point).gm_id * devs[n].current for n in devs if n != "M_tail"}
    open_load = c["c_out"] - cs * c["c_in"] / (cs + c["c_in"])
    two_pi = 2 * math.pi
    f = {"ugf": gm["M_in"] / (two_pi * c["c_out"]), "ugf_open": gm["M_in"] / (two_pi * open_load),
         "fold": gm["M_casc_n"] / (two_pi * c["c_fold"]), "source": gm["M_casc_p"] / (two_pi * c["c_source"])}
    f["pm_open"] = phase_margin(f["ugf_open"], (f["fold"], f["source"]))
    return {**f, **c}


def phase_margin(ugf: float, nondominant: tuple) -> float:
    """Degrees left at ugf by one dominant pole and the given nondominant poles (Hz)."""
    positive(ugf=ugf)
    for p in nondominant:
        positive(pole=p)
    return 90 - sum(math.degrees(math.atan(ugf / p)) for p in nondominant)


def gain(curves: dict, devs: dict, point: tuple, mode: str = "vds150") -> dict:
    """Unboosted gain of the half circuit with every stack device at |Vds| of the mode."""
    op = {n: devs[n].op(curves, point, mode if n != "M_in" else "vds300") for n in devs if n != "M_tail"}
    gm = {n: o.gm_id * devs[n].current for n, o in op.items()}
    ro = {n: op[n].gm_gds / gm[n] for n in op}

    def parallel(a, b):
        return a * b / (a + b)
    down = gm["M_casc_n"] * ro["M_casc_n"] * parallel(ro["M_sink"], ro["M_in"])
    up = gm["M_casc_p"] * ro["M_casc_p"] * ro["M_src"]
    return {"a0": gm["M_in"] * parallel(up, down), "gm": gm["M_in"], "up": up, "down": down}


# BOOSTERS AND BIAS

BOOSTER_J = 1e-6      # A/um of booster devices, nfet_01v8_lvt at L 0.5
BOOSTER_GAIN1 = 10.0  # first-stage gain of each booster


@dataclass(frozen=True)
class Booster:
    output: float     # A, output stage
    first: float      # A, first stage, all its branches
    gain_db: float    # first-stage gain times the output device's gm/gds, at the worst point


def booster(curves: dict, load: float, w_booster: float, first_branches: int) -> Booster:
    """A booster compensated at its load, the cascode gates: ugf = A1 gm2 / C_load, and the node between its
    stages, loaded by the output device, kept at three times that ugf."""
    positive(load=load, w_booster=w_booster)
    ops = [curves[("nfet_01v8_lvt", 0.5, s, t, "vds300")].at_current(BOOSTER_J) for s, t in POINTS]
    gm_id = min(o.gm_id for o in ops)
    c_node = max(o.cgg + o.cdd for o in ops)
    w = 2 * math.pi * w_booster
    output = w * load / BOOSTER_GAIN1 / gm_id
    first = 3 * w * BOOSTER_GAIN1 * c_node * output / BOOSTER_J / gm_id
    gain = BOOSTER_GAIN1 * min(o.gm_gds for o in ops)
    return Booster(output, first_branches * first, 20 * math.log10(gain))


def mirror_drift(curves: dict, device: str, l: float, j: float) -> dict:
    """Output over reference current of a plain mirror whose output sits at |Vds| 0.3 V, at each point."""
    out = {}
    for p in POINTS:
        diode = curves[(device, l, p[0], p[1], "diode")].at_current(j)
        out[p] = curves[(device, l, p[0], p[1], "vds300")].at_vgs(diode.vgs).id / j
    return out


BIAS_REFERENCES = 3   # reference branches of 5 uA: folding node, source node, An gate
REFERENCE_BRANCH = 5e-6
REPLICA_RATIO = 20.0  # core currents over their replica or reference branches


def allocation(curves: dict, s: Sizing, boosters: dict) -> dict:
    """Current from VDD plus IREF at the worst point: replica-biased core, plain-mirrored boosters."""
    drift = {}
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        for p, r in mirror_drift(curves, device, 0.5, BOOSTER_J).items():
            drift[p] = max(drift.get(p, 0), r)
    rows = [("core", "input pair tail", 2 * s.ip, False),
            ("core", "PMOS sources", 2 * s.ib, False)]
    for name, b in boosters.items():
        rows += [(name, "output stages, two", 2 * b.output, True), (name, "first stages, two", 2 * b.first, True)]
    rows += [("bias", "tail replica", 2 * s.ip / REPLICA_RATIO, False),
             ("bias", "sink reference", (s.ip + s.ib) / REPLICA_RATIO, False),
             ("bias", "VBIAS_CM replica", 2 * s.ib / REPLICA, False),
             ("bias", "voltage references", BIAS_REFERENCES * REFERENCE_BRANCH, True),
             ("IREF", "reference input", IREF, False)]
    return {"rows": rows, "drift": drift, **tally(rows, drift)}


def tally(rows: list, drift: dict) -> dict:
    """The worst point's total of (block, branch, current, plain-mirrored) rows, plain ones scaled by drift."""
    if not rows or not drift:
        raise AnalysisError("no branches or no points to total")
    totals = {p: sum(i * (d if plain else 1) for _, _, i, plain in rows) for p, d in drift.items()}
    point, total = worst(totals)
    # Compare in whole nA, so that float sums of branches landing on the limit are not called over.
    return {"point": point, "total": total, "over": round(total * 1e9) > round(BUDGET * 1e9)}


# WINDOWS AND RANGES

def vincm(rows: dict) -> dict:
    """A fixed VINCM where the window common to every point holds 50 mV each side, else a replica's."""
    low_point, low = worst({p: r[0] for p, r in rows.items()})
    high_point, high = worst({p: r[1] for p, r in rows.items()}, min)
    narrow_point, width = worst({p: r[1] - r[0] for p, r in rows.items()}, min)
    fixed = microvolts(high - low) >= microvolts(2 * MARGIN)
    return {"low": low, "low_point": low_point, "high": high, "high_point": high_point, "fixed": fixed,
            "value": round((low + high) / 2 / 0.005) * 0.005 if fixed else None,
            "narrowest": width, "narrow_point": narrow_point}


def replica_vincm(rows: dict, window: dict) -> dict:
    """VINCM at each point: the fixed value, or half the narrowest window below the top of each point's window,
    where a replica of the tail at its Vsd margin and of the pair at its Vsg puts it."""
    if window["fixed"]:
        return {p: window["value"] for p in rows}
    return {p: high - window["narrowest"] / 2 for p, (low, high, _) in rows.items()}


def tail_spread(curves: dict, devs: dict, rows: dict, v_incm: dict) -> dict:
    """Tail current over its reference at each point: a plain diode mirror against a replica at equal Vsd."""
    tail = devs["M_tail"]
    j = tail.current / tail.w
    out = {}
    for p, (low, high, vsg) in rows.items():
        vin = v_incm[p]
        vsd = VDD - vin - vsg
        diode = curves[(tail.device, tail.l, p[0], p[1], "diode")].at_current(j)
        i150 = curves[(tail.device, tail.l, p[0], p[1], "vds150")].at_vgs(diode.vgs).id
        i300 = curves[(tail.device, tail.l, p[0], p[1], "vds300")].at_vgs(diode.vgs).id
        # the diode itself is the point at Vsd = Vsg
        vds, ids = zip(*sorted([(0.15, i150), (0.3, i300), (diode.vgs, j)]))
        out[p] = float(np.interp(vsd, vds, ids)) / j
    return out


def booster_ranges(curves: dict, devs: dict, v_source: float, v_fold: float, load_j: float = BOOSTER_J) -> dict:
    """Input and output voltages of Ap and An at each point, and the margins of their input devices."""
    def op(device, p, mode="vds150", j=BOOSTER_J):
        return curves[(device, 0.5, p[0], p[1], mode)].at_current(j)
    rows = {}
    for p in POINTS:
        tail = op("nfet_01v8_lvt", p)
        load = op("pfet_01v8_lvt", p, j=load_j)
        ap_pair = v_source - op("nfet_01v8_lvt", p, "vds300").vgs - tail.vdsat - MARGIN
        ap_out = v_source - devs["M_casc_p"].op(curves, p).vgs
        an_out = v_fold + devs["M_casc_n"].op(curves, p).vgs
        gate_pair = {d: v_fold - op(d, p, "vds300").vgs - tail.vdsat - MARGIN
                     for d in ("nfet_01v8_lvt", "nfet_03v3_nvt")}
        cg = op("nfet_01v8_lvt", p)
        common_gate = op("nfet_01v8_lvt", p, "vds300").vgs - v_fold - cg.vdsat - MARGIN
        rows[p] = {"ap_pair": ap_pair, "ap_out": ap_out, "an_out": an_out,
                   "an_pair_lvt": gate_pair["nfet_01v8_lvt"], "an_pair_nvt": gate_pair["nfet_03v3_nvt"],
                   "an_common_gate": common_gate, "out_low": tail.vdsat + MARGIN,
                   "out_high": VDD - load.vdsat - MARGIN}
    return rows


def output_room(rows: dict) -> dict:
    """At each point, the least room between a booster's output and the limits of its output stage."""
    return {p: min(x["out_high"] - x["ap_out"], x["ap_out"] - x["out_low"], x["out_high"] - x["an_out"],
                   x["an_out"] - x["out_low"]) for p, x in rows.items()}


def load_density(curves: dict, devs: dict, v_source: float, v_fold: float) -> float | None:
    """The highest density of the boosters' PMOS loads at which both outputs fit at every point."""
    fit = None
    for j in DENSITIES:
        if min(output_room(booster_ranges(curves, devs, v_source, v_fold, j)).values()) >= 0:
            fit = j
    return fit


def support(s: Sizing, boosters: dict, load_j: float) -> list:
    """Booster and bias devices of the first sizing, at the densities that their analysis above assumes."""
    devs, j = s.devices, densities(s.devices)
    ap, an = boosters["Ap"], boosters["An"]
    n, p = "nfet_01v8_lvt", "pfet_01v8_lvt"
    return [
        Device("M_ap_in", "Ap input pair", n, 0.5, ap.first / 2, BOOSTER_J, count=4),
        Device("M_ap_tail", "Ap input pair tail", n, 0.5, ap.first, BOOSTER_J),
        Device("M_ap_load", "Ap first-stage load", p, 0.5, ap.first / 2, load_j, count=4),
        Device("M_ap_out", "Ap output stage", n, 0.5, ap.output, BOOSTER_J),
        Device("M_ap_out_load", "Ap output load", p, 0.5, ap.output, load_j),
        Device("M_an_cg", "An common-gate input", n, 0.5, an.first, BOOSTER_J),
        Device("M_an_cg_load", "An common-gate load", p, 0.5, an.first, load_j),
        Device("M_an_out", "An output stage", n, 0.5, an.output, BOOSTER_J),
        Device("M_an_out_load", "An output load", p, 0.5, an.output, load_j),
        Device("M_tail_ref", "tail replica, tail part", p, 0.5, devs["M_tail"].current / REPLICA_RATIO,
               j["M_tail"], count=1),
        Device("M_in_ref", "tail replica, pair part", p, 0.35, devs["M_tail"].current / REPLICA_RATIO,
               j["M_in"], count=1),
        Device("M_sink_ref", "sink reference", n, 0.5, devs["M_sink"].current / REPLICA_RATIO, j["M_sink"],
               count=1),
        Device("M_cm_ref", "VBIAS_CM replica", p, 0.5, 2 * devs["M_src"].current / REPLICA, j["M_src"], count=1),
        Device("M_vref", "voltage reference diode", n, 0.5, REFERENCE_BRANCH, BOOSTER_J, count=BIAS_REFERENCES),
    ]
