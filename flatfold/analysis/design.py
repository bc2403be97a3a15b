from __future__ import annotations

import functools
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
GRID = 0.01           # um, the step on which Magic's generator draws a finger exactly
FINGER_MIN, FINGER_MAX = 3.0, 4.99   # um, the model bin of the sweeps' 4 um fingers
SUPPLIES = (1.14, 1.26)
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
    copies: str = ""      # the device that a replica or reference copies
    block: str = "core"   # core, bias, gates (the cascode gates' bias until the boosters), Ap or An

    @property
    def w(self) -> float:
        return self.finger * self.fingers if self.fingers else self.current / self.density

    def op(self, curves: dict, point: tuple, mode: str | None = None) -> Op:
        c = curves[(self.device, self.l, point[0], point[1], mode or self.mode)]
        return c.at_current(self.current / self.w)


def fingered(d: Device, grid: float = GRID) -> Device:
    """Even fingers inside the sweep's width bin, on the grid that Magic draws exactly, total width not below
    the sized width. A device narrower than two of the bin's least fingers takes one finger, or two of the
    least."""
    if d.fingers:
        return d
    w = d.current / d.density
    n = max(2, 2 * math.ceil(w / FINGER_MAX / 2))
    if w < 2 * FINGER_MIN:
        n = 1 if w <= FINGER_MAX else 2
    finger = max(FINGER_MIN, math.ceil(w / n / grid - 1e-9) * grid)
    return replace(d, finger=round(finger, 3), fingers=n)


def replica(name: str, role: str, of: Device, fingers: int, count: int = 1) -> Device:
    """A copy of `of` in whole fingers of its own width and length, at its current per finger."""
    if not of.fingers:
        raise AnalysisError(f"{of.name} has no fingers yet, so {name} cannot copy them")
    if not isinstance(fingers, int) or fingers < 1:
        raise AnalysisError(f"{name}: {fingers!r} fingers, not a whole number of at least 1")
    per_finger = of.current / of.fingers
    return Device(name, role, of.device, of.l, per_finger * fingers, of.current / of.w, count=count,
                  finger=of.finger, fingers=fingers, copies=of.name, block="bias")


def finger_mismatches(devices: list) -> list:
    """Each replica whose type, length or finger width differs from the device that it copies."""
    by_name = {d.name: d for d in devices}
    found = []
    for d in devices:
        if not d.copies:
            continue
        of = by_name.get(d.copies)
        if of is None:
            found.append(f"{d.name} copies {d.copies}, which is not in the table")
            continue
        for what, mine, theirs in (("type", d.device, of.device), ("L", d.l, of.l),
                                   ("finger", d.finger, of.finger)):
            if mine != theirs:
                found.append(f"{d.name} has {what} {mine} where {of.name} has {theirs}")
    return found


def worst(values: dict, pick=max) -> tuple:
    """The point and value that `pick` chooses; ties go to the first point in POINTS order, then the lower
    supply where a point names one."""
    if not values:
        raise AnalysisError("no points to choose from")
    def rank(p):
        return POINTS.index(p[:2]) * len(SUPPLIES) + (SUPPLIES.index(p[2]) if len(p) > 2 else 0)
    key = pick(values, key=lambda p: (values[p], -rank(p)) if pick is max else (values[p], rank(p)))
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


def vcm(top: float, bottom: float) -> float:
    """The output common mode at which the PMOS and NMOS stacks, needing top and bottom, keep equal margin."""
    return round((VDD - top + bottom) / 2 / 0.005) * 0.005


# SIZING

@dataclass
class Sizing:
    ip: float
    ib: float
    cs: float
    i_an: float = 0.0     # A, An's common-gate current into each folding node
    devices: dict = field(default_factory=dict)
    boosters: dict = field(default_factory=dict)   # boosters_for() of the last pass
    error: float = CM_SYSTEMATIC                    # V, the output common-mode error of the last pass
    load_j: float = 0.0                             # A/um of the boosters' pull-ups
    load_l: float = 0.5                             # um, the pull-ups' length


def core(ip: float, ib: float, j: dict, i_an: float = 0.0) -> dict:
    """The core's devices per half circuit (the tail is shared), at the current densities j by name. Each sink
    takes the pair's current, the cascode's and An's common-gate current."""
    rows = [
        Device("M_tail", "input pair tail", "pfet_01v8_lvt", 0.5, 2 * ip, j["M_tail"], count=1),
        Device("M_in", "input pair", "pfet_01v8_lvt", 0.35, ip, j["M_in"], mode="vds300"),
        Device("M_src", "PMOS source, CMC controlled", "pfet_01v8_lvt", 0.5, ib, j["M_src"]),
        Device("M_casc_p", "PMOS cascode, boosted by Ap", "pfet_01v8_lvt", 0.35, ib, j["M_casc_p"]),
        Device("M_casc_n", "NMOS cascode, boosted by An", "nfet_01v8_lvt", 0.35, ib, j["M_casc_n"]),
        Device("M_sink", "NMOS folding sink", "nfet_01v8_lvt", 0.5, ip + ib + i_an, j["M_sink"]),
    ]
    return {d.name: d for d in rows}


def fold_balance(devs: dict, i_an: float) -> float:
    """The NMOS cascode's current that the folding node leaves, which must be its own; AnalysisError if not."""
    left = devs["M_sink"].current - devs["M_in"].current - i_an
    if round(left * 1e9) != round(devs["M_casc_n"].current * 1e9):
        raise AnalysisError(f"the folding node leaves the NMOS cascode {left * 1e6:.1f} uA where it carries "
                            f"{devs['M_casc_n'].current * 1e6:.1f} uA: the sink carries "
                            f"{devs['M_sink'].current * 1e6:.1f} uA for a pair of {devs['M_in'].current * 1e6:.1f} "
                            f"uA and An's {i_an * 1e6:.1f} uA")
    return left


def densities(devs: dict) -> dict:
    return {n: d.density for n, d in devs.items() if n.startswith("M_") and d.density}


def capacitances(curves: dict, devs: dict, point: tuple, cs: float) -> dict:
    """Node capacitances (F) of one half circuit at one point; beta from Cs and the pair's Cgg. An's
    common-gate input, where it is sized, loads the folding node with its source."""
    op = {n: devs[n].op(curves, point) for n in ("M_in", "M_src", "M_casc_p", "M_casc_n", "M_sink")}
    w = {n: devs[n].w for n in op}
    cin = op["M_in"].cgg * w["M_in"] + WIRE
    beta = cs / (cs + cin)
    c_out = (LOAD + CC + CR + cs * cin / (cs + cin)
             + op["M_casc_p"].cdd * w["M_casc_p"] + op["M_casc_n"].cdd * w["M_casc_n"])
    # A cascode's or common-gate input's gate is held, so its source shows css, not the gate's Cgg.
    c_fold = op["M_in"].cdd * w["M_in"] + op["M_sink"].cdd * w["M_sink"] + op["M_casc_n"].css * w["M_casc_n"]
    if "M_an_cg" in devs:
        c_fold += devs["M_an_cg"].op(curves, point, "vds300").css * devs["M_an_cg"].w
    c_source = op["M_src"].cdd * w["M_src"] + op["M_casc_p"].css * w["M_casc_p"]
    return {"beta": beta, "c_out": c_out, "c_fold": c_fold, "c_source": c_source, "c_in": cin}


def division(curves: dict, devs: dict, point: tuple, boost: float = 0.0) -> float:
    """The share of the pair's signal current that the NMOS cascode passes to the output; the rest flows into
    the output conductance of the sink and of the pair at the folding node. An, at a gain of `boost` at the
    frequency in question, multiplies the cascode's transconductance by 1 + boost."""
    op = {n: devs[n].op(curves, point) for n in ("M_in", "M_casc_n", "M_sink")}
    gm = op["M_casc_n"].gm_id * devs["M_casc_n"].current * (1 + boost)
    gds = sum(op[n].gm_id * devs[n].current / op[n].gm_gds for n in ("M_in", "M_sink"))
    return gm / (gm + gds)


def settle_at(curves: dict, devs: dict, point: tuple, cs: float, decay: float | None = None):
    c = capacitances(curves, devs, point, cs)
    op = devs["M_in"].op(curves, point)
    gm = op.gm_id * devs["M_in"].current * division(curves, devs, point, WINDOW_LOW)
    return settling(gm / (2 * math.pi * c["c_out"]), c["beta"], op.gm_id, STEP, TOLERANCE, decay), c


def stack_needs(curves: dict, devs: dict) -> dict:
    return {n: need(curves, devs[n]) for n in ("M_src", "M_casc_p", "M_casc_n", "M_sink")}


def cm_sigma(devs: dict, avt: dict, replica_area: float) -> float:
    """Vth mismatch of the CMC-controlled sources (both sides) against their replica of `replica_area` um2."""
    src = devs["M_src"]
    return avt[src.device] * math.sqrt(1 / (2 * src.w * src.l) + 1 / replica_area)


def balance(curves: dict, devs: dict, error: float) -> dict:
    """VCM, the two stacks and the folding-node and source-node voltages at equal margin, with the output
    common mode `error` (V) taken off both stacks."""
    n = stack_needs(curves, devs)
    top, bottom = n["M_src"].need + n["M_casc_p"].need, n["M_casc_n"].need + n["M_sink"].need
    v = vcm(top + 2 * error, bottom + 2 * error)
    # Both stacks lose the error: the top at the high output, the bottom at the low one.
    up = Stack("PMOS top stack at the high output", n["M_src"], n["M_casc_p"], VDD - v - SWING - error)
    down = Stack("NMOS bottom stack at the low output", n["M_sink"], n["M_casc_n"], v - SWING - error)
    return {"vcm": v, "cm_error": error, "top": up, "bottom": down,
            "v_source": VDD - up.inner, "v_fold": down.inner}


STACK_DENSITIES = (0.05e-6, 0.1e-6, 0.15e-6, 0.2e-6, 0.3e-6, 0.5e-6, 1e-6)


def search_stacks(curves: dict, devs: dict, error: float, i_an: float, extra: dict | None = None) -> dict:
    """Densities of the four stack devices that keep a non-negative equal margin at 1.14 V and put the lower of
    the folding-node and source-node poles highest at its worst point; less core width breaks ties. The
    source node sits inside Ap's loop, and Ap's load is the PMOS cascodes' gates."""
    best = None
    names = ("M_src", "M_casc_p", "M_casc_n", "M_sink")
    ip, ib = devs["M_in"].current, devs["M_src"].current
    for combo in itertools.product(STACK_DENSITIES, repeat=4):
        j = {**densities(devs), **dict(zip(names, combo))}
        trial = {**core(ip, ib, j, i_an), **(extra or {})}
        try:
            b = balance(curves, trial, error)
            if b["top"].short or b["bottom"].short:
                continue
            pole = min(min(x["fold"], x["source"]) for x in (poles(curves, trial, p, 1e-12) for p in POINTS))
        except DeviceError:
            continue
        width = sum(trial[n].w for n in names)
        if best is None or (pole, -width) > (best[0], -best[1]):
            best = (pole, width, j)
    if best is None:
        raise AnalysisError("no stack densities keep a non-negative margin at 1.14 V")
    return best[2]


WINDOW_MODE = "vds450"


def window_of(curves: dict, devs: dict, v_fold: float) -> dict:
    """The PMOS pair's input common-mode window at each point, body on source, folding node fixed."""
    rows = {}
    for p in POINTS:
        # Both sit near 0.45 V of |Vds| with VINCM in its window. The tail's Vdsat at 3 uA/um is above 0.15 V,
        # so read at 0.15 V it comes from the triode region and reads about 50 mV high.
        pair = devs["M_in"].op(curves, p, WINDOW_MODE)
        tail = devs["M_tail"].op(curves, p, WINDOW_MODE)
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


def search_pair(curves: dict, j: dict, cs: float, branch, i_an: float, recovery: dict) -> tuple:
    """The pair density and the least pair current (5 uA steps) whose slewing, linear settling and booster
    recovery fit in SETTLE at every point; `branch` gives Ib for a pair current."""
    best = None
    for jin in DENSITIES:
        for step in range(8, 61):
            ip = step * 5e-6
            devs = core(ip, branch(ip), {**j, "M_in": jin}, i_an)
            try:
                t = max(settle_at(curves, devs, p, cs)[0].total + recovery.get(p, 0.0) for p in POINTS)
            except DeviceError:
                break
            if in_time(t):
                if best is None or ip < best[1]:
                    best = (jin, ip)
                break
    if best is None:
        raise AnalysisError(f"no pair density settles within {SETTLE * 1e9:g} ns at 300 uA a side")
    return best


CS_CHOICES = tuple(x * 1e-12 for x in (0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0))


def noise_at(curves: dict, devs: dict, point: tuple, cs: float) -> dict:
    c = capacitances(curves, devs, point, cs)
    gm = {n: devs[n].op(curves, point).gm_id * devs[n].current for n in ("M_in", "M_src", "M_sink")}
    excess = 1 + (gm["M_src"] + gm["M_sink"]) / gm["M_in"]
    hold = hold_noise(c["c_out"], c["beta"], GAMMA, excess, point[1])
    return {"hold": hold, "ktc": ktc(cs, point[1]), "excess": excess, "beta": c["beta"], "c_out": c["c_out"],
            "total": math.hypot(hold, ktc(cs, point[1]))}


PASSES = 8


def size(curves: dict, avt: dict) -> Sizing:
    """Stacks from headroom and the folding pole, pair and Cs from settling with the boosters' recovery and
    noise, tail from the input window, Ib from the large step. Repeated until the pair current and An's
    current stop moving, since the stacks, the boosters and the recovery follow them."""
    q = quantization_noise(BITS, SPAN)
    ip, i_an, recovery = 100e-6, 0.0, {}
    j = dict.fromkeys(("M_tail", "M_in", "M_src", "M_casc_p", "M_casc_n", "M_sink"), 1e-6)
    error, extra = CM_SYSTEMATIC, {}
    branch = functools.partial(ib_for, DRIVE)
    for _ in range(PASSES):
        j = search_stacks(curves, core(ip, branch(ip), j, i_an), error, i_an, extra)
        found = []
        for cs in CS_CHOICES:
            try:
                jin, i = search_pair(curves, j, cs, branch, i_an, recovery)
            except AnalysisError:
                continue
            devs = core(i, branch(i), {**j, "M_in": jin}, i_an)
            total = max(noise_at(curves, devs, p, cs)["total"] for p in POINTS)
            if total <= q:
                found.append((i, cs, jin))
        if not found:
            raise AnalysisError("no Cs settles in time with its noise inside the quantization noise")
        i, cs, jin = min(found)
        j["M_in"] = jin
        devs = core(i, branch(i), j, i_an)
        b = balance(curves, devs, error)
        bst = boosters_for(curves, {**devs, **extra}, cs)
        # An's current never falls from one pass to the next, since its common-gate input loads the folding
        # node and a smaller one lets the stack search swing back. The last pass trims it below.
        need_an = bst["boosters"]["An"].first
        new_an = max(i_an, need_an)
        bst["boosters"]["An"] = replace(bst["boosters"]["An"], first=new_an)
        extra = {"M_an_cg": Device("M_an_cg", "An common-gate input", "nfet_01v8_lvt", 0.5, new_an, AN_CG_J)}
        t_slew = {p: settle_at(curves, devs, p, cs)[0].slew for p in POINTS}
        load_l, load_j = pull_up(curves, devs, b)
        recovery = {p: step_at(curves, devs, bst, DRIVE, p, t_slew[p], b, load_j, load_l).recovery
                    for p in POINTS}
        ap_in = Device("M_ap_in", "", "nfet_01v8_lvt", 0.5, bst["boosters"]["Ap"].first / 2, AP_IN_J)
        an_cg = fingered(extra["M_an_cg"])
        error = cm_error_term(curves, fingered_core(devs), avt, ap_sigma=reference_spread(avt, ap_in, None) / 3,
                              an_sigma=reference_spread(avt, None, an_cg) / 3)
        settled = abs(i - ip) < 1e-9 and abs(new_an - i_an) < 0.5e-6
        ip, i_an = i, new_an
        if settled:
            break
    else:
        raise AnalysisError(f"the pair current still moved after {PASSES} passes, last to {ip * 1e6:.0f} uA")
    i_an = need_an
    bst["boosters"]["An"] = replace(bst["boosters"]["An"], first=i_an)
    devs = core(ip, branch(ip), j, i_an)
    b = balance(curves, devs, error)
    devs["M_tail"] = replace(devs["M_tail"], density=search_tail(curves, devs, b["v_fold"]))
    devs = {n: fingered(d) for n, d in devs.items()}
    return Sizing(ip=ip, ib=devs["M_src"].current, cs=cs, i_an=i_an, devices=devs, boosters=bst, error=error,
                  load_j=load_j, load_l=load_l)


# POLES AND GAIN

def poles(curves: dict, devs: dict, point: tuple, cs: float) -> dict:
    """ugf in hold and with the open-loop bench's load, the folding-node pole and the source-node pole (Hz)."""
    c = capacitances(curves, devs, point, cs)
    gm = {n: devs[n].op(curves, point).gm_id * devs[n].current for n in devs if n != "M_tail"}
    open_load = c["c_out"] - cs * c["c_in"] / (cs + c["c_in"])
    two_pi = 2 * math.pi
    # At the hold loop's crossover An's gain is WINDOW_LOW at least; the open-loop figure is the unboosted
    # core's, as the ac bench measures it before the boosters exist.
    share, bare = division(curves, devs, point, WINDOW_LOW), division(curves, devs, point)
    f = {"ugf": gm["M_in"] * share / (two_pi * c["c_out"]), "ugf_open": gm["M_in"] * bare / (two_pi * open_load),
         "division": share, "division_bare": bare,
         "fold": gm["M_casc_n"] / (two_pi * c["c_fold"]), "source": gm["M_casc_p"] / (two_pi * c["c_source"])}
    # The sources' gates sit on CMC, so the node under each PMOS cascode carries no differential signal.
    f["pm_open"] = phase_margin(f["ugf_open"], (f["fold"],))
    f["pm_both"] = phase_margin(f["ugf_open"], (f["fold"], f["source"]))
    return {**f, **c}


def phase_margin(ugf: float, nondominant: tuple) -> float:
    """Degrees left at ugf by one dominant pole and the given nondominant poles (Hz)."""
    positive(ugf=ugf)
    for p in nondominant:
        positive(pole=p)
    return 90 - sum(math.degrees(math.atan(ugf / p)) for p in nondominant)


def gain(curves: dict, devs: dict, point: tuple, mode: str = "vds150", cascodes: str | None = None) -> dict:
    """Unboosted gain of the half circuit with every stack device at |Vds| of the mode, or the cascodes at
    that of `cascodes` (at the DC point the outputs sit at VCM and the cascodes see about 0.45 V)."""
    modes = {n: "vds300" if n == "M_in" else (cascodes or mode) if n.startswith("M_casc") else mode for n in devs}
    op = {n: devs[n].op(curves, point, modes[n]) for n in devs if n != "M_tail"}
    gm = {n: o.gm_id * devs[n].current for n, o in op.items()}
    ro = {n: op[n].gm_gds / gm[n] for n in op}

    def parallel(a, b):
        return a * b / (a + b)
    # A cascode's source moves against its body, so its body transconductance adds to its gm.
    down = gm["M_casc_n"] * (1 + op["M_casc_n"].gmb_gm) * ro["M_casc_n"] * parallel(ro["M_sink"], ro["M_in"])
    up = gm["M_casc_p"] * (1 + op["M_casc_p"].gmb_gm) * ro["M_casc_p"] * ro["M_src"]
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


def self_load(curves: dict, w_booster: float) -> float:
    """The first stage's own drain capacitance at the node between the stages, over what the node may carry
    at three times w_b with gain BOOSTER_GAIN1, for first-stage devices at BOOSTER_J. At 1 or more the node
    cannot reach three times w_b at any first-stage current."""
    n = [curves[("nfet_01v8_lvt", 0.5, s, t, "vds300")].at_current(BOOSTER_J) for s, t in POINTS]
    p = [curves[("pfet_01v8_lvt", 0.5, s, t, "vds300")].at_current(BOOSTER_J) for s, t in POINTS]
    gm_id = min(o.gm_id for o in n)
    drains = max(o.cdd for o in n) + max(o.cdd for o in p)
    return 3 * 2 * math.pi * w_booster * BOOSTER_GAIN1 / gm_id * drains / BOOSTER_J


LEAK_GUARD = 3.0      # least quiescent density of a pull-up over its off-state leakage density
# V of a pull-up's Vds over its Vdsat at the booster's highest output, half the stacks' MARGIN, since Ap's
# output comes within about 0.1 V of VDD at fs 125 C.
PULL_UP_MARGIN = 0.025
PULL_UP_LENGTHS = (0.5, 0.75, 1.0)
PULL_UP_DENSITIES = tuple(x * 0.01e-6 for x in range(2, 101))


@dataclass(frozen=True)
class PullUp:
    l: float
    density: float        # A/um at the quiescent current
    leak: float           # A/um at Vsg = 0, at its worst point
    leak_point: tuple
    headroom: float       # V over Vdsat + PULL_UP_MARGIN at the booster's highest output, least over the points
    headroom_point: tuple


def leakage(curves: dict, device: str, l: float) -> tuple:
    """The worst point's off-state drain current per um, gate on source, |Vds| 0.3 V."""
    return worst({p: curves[(device, l, p[0], p[1], "vds300")].at_vgs(0.0).id for p in POINTS})


def pull_up_for(curves: dict, highest: dict) -> PullUp:
    """The pull-up with the least gate capacitance per ampere at its worst point whose quiescent density is
    LEAK_GUARD times its off-state leakage and whose Vdsat keeps PULL_UP_MARGIN below VDD less the booster's
    highest output at each point. Where none keeps that margin, the one that comes nearest, whose negative
    headroom the analysis shows."""
    fits, near = None, None
    for l in PULL_UP_LENGTHS:
        leak_point, leak = leakage(curves, "pfet_01v8_lvt", l)
        for j in PULL_UP_DENSITIES:
            if round(j * 1e12) < round(LEAK_GUARD * leak * 1e12):
                continue
            ops = {p: curves[("pfet_01v8_lvt", l, p[0], p[1], "vds150")].at_current(j) for p in POINTS}
            room_point, room = worst({p: VDD - highest[p] - ops[p].vdsat - PULL_UP_MARGIN for p in POINTS}, min)
            up = PullUp(l, j, leak, leak_point, room, room_point)
            cost = max(o.cgg for o in ops.values()) / j
            if microvolts(room) >= 0 and (fits is None or cost < fits[0]):
                fits = (cost, up)
            if near is None or room > near.headroom:
                near = up
    if fits is None and near is None:
        raise AnalysisError("no pull-up length and density holds three times its leakage")
    return fits[1] if fits else near


def guarded(curves: dict, pull_up: PullUp) -> bool:
    """A pull-up's quiescent density against LEAK_GUARD times its off-state leakage, in whole pA/um."""
    _, leak = leakage(curves, "pfet_01v8_lvt", pull_up.l)
    return round(pull_up.density * 1e12) >= round(LEAK_GUARD * leak * 1e12)


def mirror_drift(curves: dict, device: str, l: float, j: float) -> dict:
    """Output over reference current of a plain mirror whose output sits at |Vds| 0.3 V, at each point."""
    out = {}
    for p in POINTS:
        diode = curves[(device, l, p[0], p[1], "diode")].at_current(j)
        out[p] = curves[(device, l, p[0], p[1], "vds300")].at_vgs(diode.vgs).id / j
    return out


WINDOW_LOW = 1.4     # least w_booster over beta w_u


def booster_speed(curves: dict) -> dict:
    """Each point's booster unity-gain frequency over the one it is sized for, as gm/Id of its devices."""
    g = {p: curves[("nfet_01v8_lvt", 0.5, p[0], p[1], "vds300")].at_current(BOOSTER_J).gm_id for p in POINTS}
    low = min(g.values())
    return {p: v / low for p, v in g.items()}


def boosters_for(curves: dict, devs: dict, cs: float) -> dict:
    """Both boosters sized at the booster devices' lowest gm/Id for a unity-gain frequency that stays
    WINDOW_LOW times beta w_u at every point, each loaded by its cascode gates at the narrowest Eq. (10)
    window."""
    pole = {p: poles(curves, devs, p, cs) for p in POINTS}
    spans = {p: x["fold"] / (x["beta"] * x["ugf"]) for p, x in pole.items()}
    narrow, _ = worst(spans, min)
    speed = booster_speed(curves)
    w_booster = WINDOW_LOW * max(x["beta"] * x["ugf"] / speed[p] for p, x in pole.items())
    loads = {"Ap": devs["M_casc_p"].op(curves, narrow).cgg * devs["M_casc_p"].w,
             "An": devs["M_casc_n"].op(curves, narrow).cgg * devs["M_casc_n"].w}
    found = {n: booster(curves, loads[n], w_booster, b) for n, b in (("Ap", 2), ("An", 1))}
    return {"narrow": narrow, "w_booster": w_booster, "loads": loads, "boosters": found, "poles": pole}


# THE LARGE STEP

KEEP = 0.05           # least share of Ib that the receiving NMOS cascode keeps in a full step
CLAMP = 0.025         # V under An's operating point at which a clamp holds its output


@dataclass(frozen=True)
class Drive:
    """How Ib and the boosters' output stages are chosen for a full step."""
    name: str
    keep: float | None = None     # least share of Ib left to the receiving cascode; None for a fixed ratio
    ratio: float = 1.0            # Ib / Ip where keep is None
    scale: float = 1.0            # class-A output stage current over the compensation's
    clamp: float | None = None    # V under An's operating point at which its output is held
    both_ways: tuple = ()         # boosters whose output stage drives both ways
    cover: float = 0.0            # sigmas of the receiving cascode's current that Ib also keeps


OPTIONS = (
    Drive("class A, Ib = Ip"),
    Drive("class A, Ib = 1.5 Ip", ratio=1.5),
    Drive("class A at four times the output current, Ib = Ip", scale=4.0),
    Drive("An clamped, Ap driving both ways, Ib keeping 5%", keep=KEEP, clamp=CLAMP, both_ways=("Ap",)),
    Drive("both driving both ways, Ib keeping 5%", keep=KEEP, both_ways=("Ap", "An")),
    Drive("both driving both ways, Ib keeping 5% at 3 sigma of the references", keep=KEEP, both_ways=("Ap", "An"),
          cover=3.0),
)
DRIVE = OPTIONS[4]


def ib_for(drive: Drive, ip: float, sigma: float = 0.0) -> float:
    """Ib for a pair current: a fixed ratio, or the least (0.5 uA steps) that leaves the receiving cascode
    `keep` of Ib when its current is drive.cover times `sigma` (A) below its mean."""
    if drive.keep is None:
        return drive.ratio * ip
    return math.ceil((ip + drive.cover * sigma) / (1 - drive.keep) / 0.5e-6 - 1e-9) * 0.5e-6


def reference_vth_sigma(avt: dict, d: Device, fingers: int) -> float:
    """Threshold sigma (V) of `fingers` fingers of `d` against the whole of `d`."""
    area = d.finger * d.l if d.fingers else d.w * d.l
    return avt[d.device] * math.sqrt(1 / (fingers * area) + 1 / (d.w * d.l))


def receiving_sigma(curves: dict, devs: dict, avt: dict) -> float:
    """1 sigma of the receiving NMOS cascode's current in a full step (A), at the worst point. It carries the
    sink's current less the whole tail's, so it takes the sink reference's and the tail replica's errors
    whole."""
    sink, tail = devs["M_sink"], devs["M_tail"]
    sink_sigma = reference_vth_sigma(avt, sink, sink_reference_fingers(sink))
    tail_sigma = reference_vth_sigma(avt, tail, TAIL_REPLICA_FINGERS)
    return max(math.hypot(sink.op(curves, p).gm_id * sink_sigma * sink.current,
                          tail.op(curves, p).gm_id * tail_sigma * tail.current) for p in POINTS)


def receiving_current(ip: float, ib: float) -> float:
    """The NMOS cascode's current on the side that takes the whole tail. Its sink carries Ip + Ib + I_an, and
    An's common-gate current, biased by a replica at its own Vsd, stays as it was."""
    return ib - ip


def in_time(t: float) -> bool:
    """Settled within SETTLE, judged in whole ps."""
    return round(t * 1e12) <= round(SETTLE * 1e12)


def cuts_off(current: float) -> bool:
    """A cascode whose current is not above zero in whole nA is cut off."""
    return round(current * 1e9) <= 0


@dataclass(frozen=True)
class Step:
    receive: float        # A, receiving NMOS cascode
    lose: float           # A, the other NMOS cascode
    p_cascode: float      # A, each PMOS cascode, held by its source
    an_down: float        # V, An's output fall on the receiving side
    an_up: float          # V, An's output rise on the other side
    ap_move: float        # V, Ap's output change as the output crosses the swing
    recovery: float       # s, the slowest return after slewing
    cut: bool


def _vgs_at_vds(curves: dict, d: Device, point: tuple, vds: float) -> float:
    """|Vgs| of a device at its own current and at |Vds|, between the 0.15 V, 0.3 V and diode sweeps."""
    diode = d.op(curves, point, "diode").vgs
    pts = sorted([(0.15, d.op(curves, point, "vds150").vgs), (0.3, d.op(curves, point, "vds300").vgs),
                  (diode, diode)])
    return float(np.interp(vds, [x for x, _ in pts], [y for _, y in pts]))


def _strong(curves: dict, device: str, point: tuple, width: float, vdsat_other: float, l: float = 0.5) -> float:
    """The current of an output device driven to within Vdsat + 50 mV of the far rail (A)."""
    return curves[(device, l, point[0], point[1], "vds300")].at_vgs(VDD - vdsat_other - MARGIN).id * width


def pull_up(curves: dict, devs: dict, bal: dict) -> tuple:
    """(L, density) of the pull-up that holds both boosters' highest outputs, as pull_up_for picks it."""
    ranges = booster_ranges(curves, devs, bal["v_source"], bal["v_fold"])
    up = pull_up_for(curves, {p: max(r["ap_out"], r["an_out"]) for p, r in ranges.items()})
    return up.l, up.density


def step_at(curves: dict, devs: dict, bst: dict, drive: Drive, point: tuple, t_slew: float, bal: dict,
            load_j: float, load_l: float = 0.5) -> Step:
    """A 1 V differential step at one point: the pair steers its whole tail into one folding node."""
    ip, ib = devs["M_in"].current, devs["M_src"].current
    receive = receiving_current(ip, ib)
    lose = ib + ip
    cn, cp = devs["M_casc_n"], devs["M_casc_p"]
    curve = curves[(cn.device, cn.l, point[0], point[1], "vds150")]
    v_op = curve.at_current(ib / cn.w).vgs
    n_low = curves[("nfet_01v8_lvt", 0.5, point[0], point[1], "vds150")].at_current(BOOSTER_J).vdsat + MARGIN
    cut = cuts_off(receive)
    an_out = bal["v_fold"] + v_op
    an_down = an_out - n_low if cut else v_op - curve.at_current(receive / cn.w).vgs
    if drive.clamp is not None:
        an_down = min(an_down, drive.clamp)
    an_up = curve.at_current(lose / cn.w).vgs - v_op
    high, low = bal["vcm"] + SWING, bal["vcm"] - SWING
    ap_move = (_vgs_at_vds(curves, cp, point, bal["v_source"] - high)
               - _vgs_at_vds(curves, cp, point, bal["v_source"] - low))
    p_vdsat = curves[("pfet_01v8_lvt", load_l, point[0], point[1], "vds150")].at_current(load_j).vdsat
    times = []
    for name, c_load in bst["loads"].items():
        b = bst["boosters"][name]
        i_out = b.output * drive.scale
        down = _strong(curves, "nfet_01v8_lvt", point, i_out / BOOSTER_J, p_vdsat) / c_load
        up = (_strong(curves, "pfet_01v8_lvt", point, i_out / load_j, n_low - MARGIN, load_l) if name in drive.both_ways
              else i_out) / c_load
        if name == "An":
            # The receiving side falls fast and must come back up; the other side rises slowly while slewing.
            times += [an_down / up, max(0.0, an_up - up * t_slew) / up + an_up / down]
        else:
            times += [max(0.0, ap_move - up * t_slew) / up, max(0.0, ap_move - down * t_slew) / down]
    return Step(receive, lose, ib, an_down, an_up, ap_move, max(times), cut)


# REFERENCES AND COMMON-MODE ERROR

AP_IN_J = 0.25e-6     # A/um of Ap's input pair, sized for its offset
AN_CG_J = 0.5e-6      # A/um of An's common-gate input and its reference replica
AN_LOAD_J = 0.25e-6   # A/um of An's common-gate load, in enough fingers that its replica takes one
CM_REPLICA_FINGERS = 10  # fingers of M_src in the VBIAS_CM replica
CM_RATIO = 0.005      # V allowed for the replicas' ratio errors before their simulation


def fingered_core(devs: dict) -> dict:
    return {n: fingered(d) for n, d in devs.items()}


def reference_spread(avt: dict, ap_in: Device | None, an_cg: Device | None) -> float:
    """3 sigma of an inner node's reference: Ap's input pair offset, or An's common-gate device against its
    replica of about a quarter of its fingers (V)."""
    if ap_in is not None:
        return 3 * avt[ap_in.device] * math.sqrt(2 / (ap_in.w * ap_in.l))
    an_cg = fingered(an_cg)
    a = an_cg.w * an_cg.l
    share = an_reference_fingers(an_cg.fingers) / an_cg.fingers
    return 3 * avt[an_cg.device] * math.sqrt(1 / a + 1 / (share * a))


def reference_sigmas(curves: dict, devs: dict, avt: dict, sink_fingers: int | None = None,
                     tail_fingers: int | None = None, points: tuple = POINTS) -> dict:
    """1 sigma of the output common mode (V) that the sink reference's and the tail replica's mismatch give at
    each one's worst point. The sources carry I_sink - Ip - I_an, so either current's error reaches them
    undivided and moves CMC by that error over the sources' gm."""
    src, sink, tail = devs["M_src"], devs["M_sink"], devs["M_tail"]
    out = {}
    for name, d, fingers, current in (("sink reference", sink, sink_fingers or sink_reference_fingers(sink),
                                       sink.current),
                                      ("tail replica", tail, tail_fingers or TAIL_REPLICA_FINGERS, tail.current / 2)):
        out[name] = max(d.op(curves, p).gm_id * reference_vth_sigma(avt, d, fingers) * current
                        / (src.op(curves, p).gm_id * src.current) for p in points)
    return out


def cm_error_term(curves: dict, devs: dict, avt: dict, ratio_errors: dict | None = None,
                  ap_sigma: float = 0.0, an_sigma: float = 0.0) -> float:
    """The output common-mode error taken off both stacks (V): the output_cm_error row's 20 mV, the worst
    current-ratio error reaching the sources (as epsilon / (gm/Id) of the sources), and 3 sigma of the
    VBIAS_CM replica's, the sink reference's and the tail replica's mismatch, of Ap's offset through the
    sources' gm/gds, and of An's offset through the sinks' gm/gds, each at its worst point."""
    src, sink = devs["M_src"], devs["M_sink"]
    finger_area = (src.w / src.fingers if src.fingers else FINGER_MAX) * src.l
    sigma = cm_sigma(devs, avt, CM_REPLICA_FINGERS * finger_area)
    shift = max(abs(x) for x in cm_shift(curves, devs, ratio_errors).values())
    ap = max(ap_sigma / src.op(curves, p).gm_gds for p in POINTS)
    # An's offset moves the folding node, so the sink's current and with it what the sources must carry
    an = max(an_sigma * sink.op(curves, p).gm_id / sink.op(curves, p).gm_gds * sink.current / src.current
             / src.op(curves, p).gm_id for p in POINTS)
    refs = reference_sigmas(curves, devs, avt)
    return CM_SYSTEMATIC + max(shift, CM_RATIO) + 3 * math.sqrt(
        sigma ** 2 + ap ** 2 + an ** 2 + sum(x ** 2 for x in refs.values()))


def cm_shift(curves: dict, devs: dict, ratio_errors: dict | None = None) -> dict:
    """The output common mode's systematic shift at each point (V). The CMFB sets the sources to the current
    that the folding node leaves them, and VBIAS_CM to its replica's; their ratio over (gm/Id) of the sources
    is what remains. ratio_errors maps 'tail', 'sink' and 'replica' to each point's ratio."""
    ip, ib = devs["M_in"].current, devs["M_src"].current
    sink = devs["M_sink"].current
    i_an = sink - ip - ib
    out = {}
    for p in POINTS:
        r = {k: (ratio_errors or {}).get(k, {}).get(p, 1.0) for k in ("tail", "sink", "replica", "an")}
        needed = sink * r["sink"] - ip * r["tail"] - i_an * r["an"]
        gm_id = devs["M_src"].op(curves, p).gm_id
        # more current asked of the sources than the replica carries lowers CMC, so the output falls
        out[p] = -math.log(needed / (ib * r["replica"])) / gm_id
    return out


def references(curves: dict, devs: dict, bal: dict, spread: dict, systematic: dict | None = None) -> dict:
    """Each inner node's band at each point, at 1.14 V, against its reference and 3 sigma spread (V)."""
    e = bal["cm_error"]
    out = {}
    for p in POINTS:
        vdsat = {n: devs[n].op(curves, p).vdsat for n in ("M_src", "M_casc_p", "M_casc_n", "M_sink")}
        fold = (vdsat["M_sink"] + MARGIN, bal["vcm"] - SWING - e - vdsat["M_casc_n"] - MARGIN)
        source = (bal["vcm"] + SWING + e + vdsat["M_casc_p"] + MARGIN, VDD - vdsat["M_src"] - MARGIN)
        sys = (systematic or {}).get(p, {})
        out[p] = {"fold": (*fold, bal["v_fold"] + sys.get("fold", 0.0), spread["bottom"]),
                  "source": (*source, bal["v_source"] + sys.get("source", 0.0), spread["top"])}
    return out


def outside(rows: dict) -> list:
    """(point, node, mV beyond the band) for each reference whose value and spread leave its band."""
    found = []
    for p, nodes in rows.items():
        for node, (low, high, value, spread) in nodes.items():
            by = max(low - (value - spread), (value + spread) - high)
            if microvolts(by) > 0:
                found.append((p, node, by))
    return found


# CURRENT

def current_shift(curves: dict, devs: dict, avt: dict, an_spread: float, sink_fingers: int | None = None) -> dict:
    """3 sigma of the VDD current's shift at each point (A). The sources carry the sinks' error, so the sink
    reference's ratio error reaches VDD. An's reference at its spread moves both folding nodes, and the
    sinks' and the pair's output conductance turn that into current that the sources carry too. The tail
    replica's error only moves current between the tail and the sources."""
    sink, pair = devs["M_sink"], devs["M_in"]
    sigma_vth = reference_vth_sigma(avt, sink, sink_fingers or sink_reference_fingers(sink))
    out = {}
    for p in POINTS:
        o_s, o_i = sink.op(curves, p), pair.op(curves, p)
        ratio = 2 * 3 * o_s.gm_id * sigma_vth * sink.current
        gds = o_s.gm_id * sink.current / o_s.gm_gds + o_i.gm_id * pair.current / o_i.gm_gds
        fold = 2 * gds * an_spread
        out[p] = math.hypot(ratio, fold)
    return out


def allocation(curves: dict, s: Sizing, bst: dict, bias: list, drive: Drive | None = None,
               shift: dict | None = None) -> dict:
    """Current from VDD plus IREF at the worst point: replica-biased core and bias, plain-mirrored boosters
    and targets, and the references' 3-sigma shift at its worst point."""
    drive = drive or DRIVE
    drift = {}
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        for p, r in mirror_drift(curves, device, 0.5, BOOSTER_J).items():
            drift[p] = max(drift.get(p, 0), r)
    boosters = bst["boosters"]
    rows = [("core", "input pair tail", 2 * s.ip, False),
            ("core", "PMOS sources", 2 * s.ib, False)]
    for name, b in boosters.items():
        # An's common-gate current enters the folding nodes, so its load is replica-biased, not mirrored
        rows += [(name, "output stages, two", 2 * b.output * drive.scale, True),
                 (name, "first stages, two", 2 * b.first, name != "An")]
    if "An" in drive.both_ways:
        rows.append(("An", "level shifters of the pull-up, two", 2 * boosters["An"].output * drive.scale, True))
    rows += [("bias", role, i, False) for role, i in bias]
    rows.append(("IREF", "reference input", IREF, False))
    if shift:
        rows.append(("core", "references' 3-sigma shift", max(shift.values()), False))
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


def follower_vincm(curves: dict, devs: dict) -> dict:
    """VINCM at each point as the bias network makes it: a follower of pair fingers at about 1% of the pair's
    density, its gate on the tail's gate and its body on its source, lifts the tail's gate by its Vsg, and a
    diode of one pair finger steps down from there. The tail then sits the tail's Vsg less the follower's
    below VDD."""
    unit = IREF / IREF_FINGERS
    tail, pair = devs["M_tail"], devs["M_in"]
    out = {}
    for p in POINTS:
        vsg_tail = tail.op(curves, p, WINDOW_MODE).vgs
        follower = curves[(pair.device, pair.l, p[0], p[1], WINDOW_MODE)].at_current(
            unit / (FOLLOWER_FINGERS * pair.finger)).vgs
        diode = curves[(pair.device, pair.l, p[0], p[1], "diode")].at_current(2 * unit / pair.finger).vgs
        out[p] = VDD - vsg_tail + follower - diode
    return out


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


def _whole(x: float) -> int:
    return max(1, round(x))


def an_reference_fingers(fingers: int) -> int:
    """Fingers of An's reference replica: about a quarter of its common-gate input's."""
    return _whole(fingers / 4)


def support(s: Sizing, bst: dict, drive: Drive | None = None) -> list:
    """Booster and bias devices, the boosters at the densities that their analysis assumes and every replica
    and reference in whole fingers of the device that it copies."""
    drive = drive or DRIVE
    devs, load_j = s.devices, s.load_j
    ap, an = bst["boosters"]["Ap"], bst["boosters"]["An"]
    n, p = "nfet_01v8_lvt", "pfet_01v8_lvt"
    rows = [fingered(d) for d in (
        Device("M_ap_in", "Ap input pair", n, 0.5, ap.first / 2, AP_IN_J, count=4, block="Ap"),
        Device("M_ap_tail", "Ap input pair tail", n, 0.5, ap.first, BOOSTER_J, block="Ap"),
        Device("M_ap_load", "Ap first-stage load", p, 0.5, ap.first / 2, BOOSTER_J, count=4, block="Ap"),
        Device("M_ap_out", "Ap output stage", n, 0.5, ap.output * drive.scale, BOOSTER_J, block="Ap"),
        Device("M_ap_out_load", "Ap output load", p, s.load_l, ap.output * drive.scale, load_j, block="Ap"),
        Device("M_an_cg", "An common-gate input", n, 0.5, an.first, AN_CG_J, block="An"),
        Device("M_an_cg_load", "An common-gate load", p, 0.5, an.first, AN_LOAD_J, block="An"),
        Device("M_an_out", "An output stage", n, 0.5, an.output * drive.scale, BOOSTER_J, block="An"),
        Device("M_an_out_load", "An output load", p, s.load_l, an.output * drive.scale, load_j, block="An"))]
    by = {**devs, **{d.name: d for d in rows}}

    # one tail finger, and the pair part in the whole number of its fingers nearest that current
    tail, pair = devs["M_tail"], devs["M_in"]
    tail_ref = replica("M_tail_ref", "tail replica, tail part", tail, TAIL_REPLICA_FINGERS)
    pair_ref = replace(replica("M_in_ref", "tail replica, pair part", pair,
                               _whole(tail_ref.current / (pair.current / pair.fingers))), current=tail_ref.current)
    rows += [tail_ref, pair_ref]

    sink = devs["M_sink"]
    rows.append(replica("M_sink_ref", "sink reference", sink, sink_reference_fingers(sink)))

    src, casc = devs["M_src"], devs["M_casc_p"]
    cm = replica("M_cm_src", "VBIAS_CM replica, source", src, CM_REPLICA_FINGERS)
    rows += [cm, replace(replica("M_cm_casc", "VBIAS_CM replica, cascode", casc,
                                 _whole(cm.current / (casc.current / casc.fingers))), current=cm.current)]

    cg = by["M_an_cg"]
    # An's reference stands on the sink reference, whose drain sits at the folding node's voltage, so the sink
    # reference carries its current beside the cascode replica's.
    rows.append(replica("M_an_ref", "An reference, common-gate replica", cg, an_reference_fingers(cg.fingers)))
    load = by["M_an_cg_load"]
    rows.append(replace(replica("M_an_load_ref", "An common-gate load replica", load, 1), block="An"))
    if drive.clamp is not None:
        rows.append(replica("M_clamp", "An clamp level, cascode replica", devs["M_casc_n"], 1))
    return rows


SINK_REFERENCE_FINGERS = 8   # least, sized for its mismatch: the sinks' error reaches the sources undivided
UNIT_ERROR = 0.01            # most that a reference's current may lie off whole IREF / 8 units


def sink_reference_fingers(sink: Device) -> int:
    """The least sink-reference fingers from SINK_REFERENCE_FINGERS whose current lies within UNIT_ERROR of
    whole IREF / 8 units, since its PMOS feed is whole units; the nearest of the next four where none does."""
    unit = IREF / IREF_FINGERS
    per_finger = sink.current / sink.fingers if sink.fingers else sink.density * FINGER_MAX

    def error(n):
        units = n * per_finger / unit
        return abs(max(1, round(units)) - units) / units
    tried = range(SINK_REFERENCE_FINGERS, SINK_REFERENCE_FINGERS + 5)
    return next((n for n in tried if error(n) <= UNIT_ERROR), min(tried, key=error))
TAIL_REPLICA_FINGERS = 1
# The devices that take a bias branch's current from VDD. The sink reference and An's reference are fed by
# PMOS mirror outputs, which stand for them here.
BRANCHES = ("M_tail_ref", "M_cm_src", "M_an_load_ref", "M_clamp", "M_pref", "M_p_sink_ref", "M_p_an_ref",
            "M_p_tail_cg", "M_p_cm_ref", "M_p_incm", "M_cm_pd")


def bias_branches(rows: list) -> list:
    """(role, A) of each bias branch that VDD feeds, one for each device that heads one."""
    return [(d.role, d.current * d.count) for d in rows if d.name in BRANCHES]


# BIAS NETWORK

MIRROR_L = 4.0            # um, long enough that the IREF mirrors hold a few percent over their drain voltages
MIRROR_FINGER = {"nfet_01v8_lvt": 4.99, "pfet_01v8_lvt": 4.96}
IREF_FINGERS = 8          # fingers of the IREF input diode, so one mirror finger carries IREF / 8
FOLLOWER_FINGERS = 6      # pair fingers of VINCM's follower, at about 1% of the pair's density
AN_REFERENCE_UNITS = 2    # IREF / 8 units of the sink reference's current that pass An's reference
GENERATOR = {"nfet_01v8_lvt": (1.0, 0.5, 4), "pfet_01v8_lvt": (1.0, 0.35, 2)}   # um, um, mirror fingers


def bias_network(s: Sizing) -> list:
    """The devices of the schematic's bias that are not replicas of the table above: the IREF mirrors, the
    tail replica's loop, VINCM's level shift, the VBIAS_CM replica's loop and, until the boosters exist, the
    diode generators of the cascode gates (block gates). Mirror outputs are whole fingers at IREF / 8."""
    unit = IREF / IREF_FINGERS
    devs = s.devices
    n, p = "nfet_01v8_lvt", "pfet_01v8_lvt"

    def mirror(name, role, device, fingers, count=1, block="bias"):
        return Device(name, role, device, MIRROR_L, fingers * unit, unit / MIRROR_FINGER[device], count=count,
                      finger=MIRROR_FINGER[device], fingers=fingers, block=block)

    def generator(name, role, device, count=3):
        w, l, fingers = GENERATOR[device]
        return Device(name, role, device, l, fingers * unit, fingers * unit / w, count=count, finger=w,
                      fingers=1, block="gates")

    tail, pair, sink, casc_n = devs["M_tail"], devs["M_in"], devs["M_sink"], devs["M_casc_n"]
    sink_unit = sink.current / sink.fingers
    sink_reference = _whole(sink_reference_fingers(sink) * sink_unit / unit)   # IREF / 8 units
    tail_sink = replica("M_tr_sink", "tail replica's sink, at the folding node", sink,
                        _whole((tail.current / tail.fingers + unit) / sink_unit))
    rows = [
        mirror("M_iref", "IREF input diode", n, IREF_FINGERS),
        mirror("M_feed", "feed of the PMOS master", n, IREF_FINGERS),
        mirror("M_pref", "PMOS master diode", p, IREF_FINGERS),
        mirror("M_p_sink_ref", "sink reference's current", p, sink_reference - AN_REFERENCE_UNITS),
        mirror("M_p_an_ref", "An reference's current", p, AN_REFERENCE_UNITS),
        mirror("M_p_tail_cg", "tail loop's load", p, 1),
        mirror("M_p_cm_ref", "VBIAS_CM loop's reference current", p, 4),
        mirror("M_p_incm", "VINCM level shift's current", p, 3),
        mirror("M_n_incm", "VINCM diode's current", n, 2),
        replica("M_sr_casc", "sink reference's cascode replica", casc_n,
                _whole((sink_reference - AN_REFERENCE_UNITS) * unit / (casc_n.current / casc_n.fingers))),
        tail_sink,
        Device("M_tr_cg", "tail loop's common-gate device", n, casc_n.l, unit, unit / FINGER_MIN, count=1,
               finger=FINGER_MIN, fingers=1, block="bias"),
        Device("M_incm_f", "VINCM level shift, follower", p, pair.l, unit, unit / (FOLLOWER_FINGERS * pair.finger),
               count=1, finger=pair.finger, fingers=FOLLOWER_FINGERS, block="bias"),
        replace(replica("M_incm_d", "VINCM diode, pair replica", pair, 1), current=2 * unit),
        # The loop holds the replica at the reference current times 8 / 5, what the sources carry without An
        replace(replica("M_cm_nd", "VBIAS_CM loop's sensing diode", sink, 8), current=4 * unit * 8 / 5,
                copies=""),
        replace(replica("M_cm_q", "VBIAS_CM loop's mirror", sink, 5), current=4 * unit, copies=""),
        mirror("M_cm_pull", "VBIAS_CM pull-down", n, 4),
        replace(replica("M_cm_pd", "VBIAS_CM diode", devs["M_src"], 4), current=4 * unit),
        # A gate capacitor on the loop's one high-impedance node sets its dominant pole near 6 MHz
        replace(mirror("M_cm_comp", "VBIAS_CM loop's compensation, gate capacitor", p, 12), current=0.0),
        mirror("M_p_gn", "NMOS cascode gate generator's current", p, GENERATOR[n][2], count=3, block="gates"),
        mirror("M_n_gp", "PMOS cascode gate generator's current", n, GENERATOR[p][2], count=3, block="gates"),
        generator("M_gn", "NMOS cascode gate generator", n),
        generator("M_gp", "PMOS cascode gate generator", p),
    ]
    return rows
