from __future__ import annotations

import json
import math
import re
import subprocess
from dataclasses import replace
from pathlib import Path

from .. import kit as kitmod
from . import boosters, design, devices, equations, replicas, sections
from .design import POINTS

REFERENCE = {"bits": 14, "rate": 50e6, "span": 2.0, "peak": 1.0, "a0_db": 84.3, "gbw": 257e6}
OURS = {"bits": 10, "rate": 10e6, "span": 1.0, "peak": 0.5}


def mismatch(root: Path) -> dict:
    """Threshold mismatch coefficients (V um) of the devices, from the kit's global model file."""
    path = root / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    if not path.is_file():
        raise equations.AnalysisError(f"model file {path} is missing")
    text = path.read_text()
    out = {}
    for device, name in design.AVT.items():
        m = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
        if not m:
            raise equations.AnalysisError(f"{path}: no {name}")
        out[device] = float(m.group(1))
    return out


def cases(s: design.Sizing, rows: list, bal: dict, window: dict, v_incm: dict, curves: dict) -> list:
    """Each replica against the device it copies, at both their drain voltages, and the diode replicas and
    the narrow tail replica that they replace."""
    by = {**s.devices, **{d.name: d for d in rows}}

    def geometry(d):
        return replicas.Geometry(d.device, d.l, d.finger, d.fingers)

    def case(name, device, replica, bias):
        d = by[device]
        return replicas.Case(name, geometry(d), geometry(replica) if isinstance(replica, design.Device)
                             else geometry(by[replica]), d.current / d.w, bias)
    tail_vsd = {p: design.VDD - v_incm[p] - window[p][2] for p in POINTS}
    an_drain = {p: curves[("nfet_01v8_lvt", 0.5, p[0], p[1], "vds300")].at_current(design.BOOSTER_J).vgs
                for p in POINTS}
    source = {(*p, f"{v:.2f}"): v - bal["v_source"] for p in POINTS for v in design.SUPPLIES}
    narrow = replicas.Case("narrow tail replica", replicas.Geometry("pfet_01v8_lvt", 0.5, 5.0, 14),
                           replicas.Geometry("pfet_01v8_lvt", 0.5, 1.75, 2), 3e-6,
                           {p: (NARROW_VSD, NARROW_VSD) for p in POINTS})
    def total_w(c, name):
        return replicas.Case(name, replace(c.device, per_finger=False), replace(c.replica, per_finger=False),
                             c.density, c.bias)
    tail = case("tail replica", "M_tail", "M_tail_ref", {p: (v, v) for p, v in tail_vsd.items()})
    sink = case("sink reference", "M_sink", "M_sink_ref", {p: (bal["v_fold"], bal["v_fold"]) for p in POINTS})
    return [
        narrow, total_w(tail, "tail replica, total W"), total_w(sink, "sink reference, total W"),
        tail,
        sink,
        case("VBIAS_CM replica", "M_src", "M_cm_src", {k: (v, v) for k, v in source.items()}),
        case("VBIAS_CM diode replica", "M_src", "M_cm_src", {k: (v, replicas.DIODE) for k, v in source.items()}),
        case("An reference", "M_an_cg", "M_an_ref",
             {p: (an_drain[p] - bal["v_fold"], replicas.DIODE) for p in POINTS}),
        case("An common-gate load", "M_an_cg_load", "M_an_load_ref",
             {p: (design.VDD - an_drain[p], design.VDD - an_drain[p]) for p in POINTS}),
    ]


NARROW_VSD = 0.5      # V, both drains of the review's narrow tail replica
REFERENCE_BEFORE = 2  # sink-reference fingers of the schematic before the references were sized for mismatch
MEASURED = {"commit": "09038d0", "out_cm_sigma": 5.47e-3, "current_sigma": 17.6e-6}   # doc/ota.md


def evaluate(k: kitmod.Kit, curves: dict, out: Path) -> dict:
    avt = mismatch(k.root)
    labels = {s: sections.label(k.root, s) for s in sections.SECTIONS}
    said = sections.header(k.root / "libs.tech" / "combined" / "sky130.lib.spice")
    s = design.size(curves, avt)
    devs = s.devices
    bst = s.boosters
    support = [*design.support(s, bst), *design.bias_network(s)]
    found = design.finger_mismatches([*devs.values(), *support])
    if found:
        raise equations.AnalysisError("replicas off their devices' fingers: " + "; ".join(found))
    full = {**devs, "M_an_cg": next(d for d in support if d.name == "M_an_cg")}
    design.fold_balance(devs, s.i_an)
    ap_in = next(d for d in support if d.name == "M_ap_in")
    an_cg = full["M_an_cg"]
    spread = {"top": design.reference_spread(avt, ap_in, None), "bottom": design.reference_spread(avt, None, an_cg)}

    # replicas against their devices
    first = design.balance(curves, devs, s.error)
    rows = design.window_of(curves, devs, first["v_fold"])
    vin = design.vincm(rows)
    v_incm = design.follower_vincm(curves, devs)
    sims = replicas.run(k, out / "replicas", cases(s, support, first, rows, v_incm, curves))
    low = f"{design.VDD:.2f}"
    ratio = {"tail": {p: sims["tail replica"][p].ratio for p in POINTS},
             "sink": {p: sims["sink reference"][p].ratio for p in POINTS},
             "replica": {p: sims["VBIAS_CM replica"][(*p, low)].ratio for p in POINTS},
             "an": {p: sims["An common-gate load"][p].ratio for p in POINTS}}
    error = design.cm_error_term(curves, devs, avt, ratio, spread["top"] / 3, spread["bottom"] / 3)
    bal = design.balance(curves, devs, error)
    cm = {}
    for v in design.SUPPLIES:
        r = {**ratio, "replica": {p: sims["VBIAS_CM replica"][(*p, f"{v:.2f}")].ratio for p in POINTS}}
        shift = design.cm_shift(curves, devs, r)
        for p in POINTS:
            cm[(*p, v)] = (shift[p], -sims["VBIAS_CM diode replica"][(*p, f"{v:.2f}")].dv)
    systematic = {p: {"fold": -sims["An reference"][p].dv} for p in POINTS}
    refs = design.references(curves, devs, bal, spread, systematic)

    settle = {p: design.settle_at(curves, devs, p, s.cs)[0] for p in POINTS}
    steps = {p: design.step_at(curves, devs, bst, design.DRIVE, p, settle[p].slew, bal, s.load_j, s.load_l)
             for p in POINTS}
    receive_sigma = design.receiving_sigma(curves, devs, avt)
    options = {o.name: option(curves, s, o, bal, receive_sigma) for o in design.OPTIONS}
    pole = {p: design.poles(curves, full, p, s.cs) for p in POINTS}
    noise = {p: design.noise_at(curves, devs, p, s.cs) for p in POINTS}
    gains = {p: design.gain(curves, devs, p) for p in POINTS}
    dc_gains = {p: design.gain(curves, devs, p, cascodes="vds450") for p in POINTS}
    speed = design.booster_speed(curves)
    windows = {p: equations.window(x["ugf"], x["beta"], bst["w_booster"] * speed[p], x["fold"])
               for p, x in pole.items()}
    shift = design.current_shift(curves, devs, avt, spread["bottom"])
    mismatch_rows = {n: (design.reference_sigmas(curves, devs, avt, n),
                         max(design.current_shift(curves, devs, avt, spread["bottom"], n).values()))
                     for n in (REFERENCE_BEFORE, design.sink_reference_fingers(devs["M_sink"]))}
    typical = ("tt", 27.0)
    mismatch_tt = (design.reference_sigmas(curves, devs, avt, points=(typical,)),
                   design.current_shift(curves, devs, avt, spread["bottom"])[typical])
    alloc = design.allocation(curves, s, bst, design.bias_branches(support), shift=shift)
    load_l, load_j = design.pull_up(curves, devs, bal)
    if (load_l, load_j) != (s.load_l, s.load_j):
        raise equations.AnalysisError(f"the boosters' pull-ups move from L {s.load_l:g} um at {s.load_j * 1e6:g} "
                                      f"uA/um to L {load_l:g} um at {load_j * 1e6:g} uA/um once the replicas' "
                                      "ratio errors are in the headroom")
    study = boosters.study(curves, devs, s.cs, bal["v_source"], bal["v_fold"])
    for d in [*devs.values(), *support, *(d for x in study["found"].values() for d in x["booster"].devices)]:
        k.check_drawn(d.device, d.finger, d.l)
    return {"curves": curves, "labels": labels, "header": said, "avt": avt, "sizing": s, "balance": bal,
            "window": rows, "vincm": vin, "v_incm": v_incm, "sims": sims, "ratio": ratio, "cm": cm,
            "spread": spread, "refs": refs, "outside": design.outside(refs),
            "tail": design.tail_spread(curves, devs, rows, v_incm),
            "boosters": design.booster_ranges(curves, devs, bal["v_source"], bal["v_fold"]),
            "settle": settle, "steps": steps, "options": options, "poles": pole, "noise": noise,
            "gain": gains, "dc_gain": dc_gains, "bst": bst, "windows": windows, "allocation": alloc, "load_j": load_j,
            "support": support, "full": full, "study": study, "receive_sigma": receive_sigma,
            "mismatch_tt": mismatch_tt,
            "mismatch": mismatch_rows}


def option(curves: dict, s: design.Sizing, drive: design.Drive, bal: dict, sigma: float = 0.0) -> dict:
    """One way of carrying a full step at the sizing's Ip: its worst cascode current, booster excursions,
    recovery and settling, and its current. `sigma` is the receiving cascode's current's, from the
    references' mismatch."""
    ib = design.ib_for(drive, s.ip, sigma)
    j = design.densities(s.devices)
    devs = design.fingered_core(design.core(s.ip, ib, j, s.i_an))
    bst = design.boosters_for(curves, {**devs, "M_an_cg": design.Device(
        "M_an_cg", "", "nfet_01v8_lvt", 0.5, s.i_an, design.AN_CG_J)}, s.cs)
    bst["boosters"]["An"] = replace(bst["boosters"]["An"], first=s.i_an)
    rows = {}
    for p in POINTS:
        t = design.settle_at(curves, devs, p, s.cs)[0]
        st = design.step_at(curves, devs, bst, drive, p, t.slew, bal, s.load_j, s.load_l)
        rows[p] = (st, t.total + st.recovery)
    trial = design.Sizing(ip=s.ip, ib=ib, cs=s.cs, i_an=s.i_an, devices=devs, boosters=bst, load_j=s.load_j,
                          load_l=s.load_l)
    alloc = design.allocation(curves, trial, bst, design.bias_branches(
        [*design.support(trial, bst, drive), *design.bias_network(trial)]), drive)
    settles = not any(st.cut for st, _ in rows.values()) and design.in_time(max(t for _, t in rows.values()))
    return {"rows": rows, "ib": ib, "allocation": alloc, "settles": settles, "fits": settles and not alloc["over"]}


# TEXT

_LABELS: dict = {}


def _pt(p: tuple) -> str:
    name = sections.name(_LABELS[p[0]]) if p[0] in _LABELS else ""
    return f"{p[0]} ({name}) {p[1]:g} C" if name else f"{p[0]} {p[1]:g} C"


def _table(head: list, rows: list) -> list:
    out = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return out + [""]


def _mv(v: float) -> str:
    return f"{v * 1e3:.0f}"


def _commit() -> str:
    try:
        sha = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                             check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "flatfold"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return f"commit {sha}" + (" with uncommitted changes under flatfold/" if dirty else "")


def render(r: dict, run: str) -> str:
    s = r["sizing"]
    devs = s.devices
    bal = r["balance"]
    _LABELS.clear()
    _LABELS.update(r["labels"])
    L = ["Generated by `make analysis` (`python3 -m flatfold analysis`) from the kit's models. Do not edit.",
         "", "# flat-fold OTA: hand analysis", "",
         f"Run: `make analysis` at {run}, ngspice in batch, one thread a run, on the sections tt ss ff sf fs "
         "of the kit's combined model library at -40, 27 and 125 C.", "",
         "The code behind this note sizes the gain-boosted folded-cascode OTA from first-order equations, at "
         "the worst point of every corner. Every device "
         "figure below is read off ngspice sweeps of single devices in the kit's models. Headroom is judged at "
         "1.14 V. The design numbers that the later benches check are the ones in the tables.", ""]

    # REFERENCE
    a0 = equations.a0_required(REFERENCE["bits"], REFERENCE["span"], REFERENCE["peak"])
    L += ["## The reference, Eqs. (3) to (9)", "",
          "\"A 14-bit 50 MS/s sample-and-hold circuit for pipelined ADC\", section 3.1. The static error "
          "1/(1 + A0) must stay below half an LSB of the 2 Vpp range at 1 V of output.", "",
          f"- A0 > {a0:.0f}, {equations.db(a0):.2f} dB, against the reference's {REFERENCE['a0_db']} dB.", ""]
    ref = equations.splits(REFERENCE["rate"], REFERENCE["bits"])
    best, dist = equations.nearest(ref, REFERENCE["gbw"])
    L += ["GBW = ln(1/dV) / (2 pi beta t) with beta = 1, for each time split that the reference states:", ""]
    L += _table(["split", "t (ns)", "half LSB", "GBW (MHz)"],
                [(x.name, f"{x.t * 1e9:.2f}", x.half_lsb, f"{x.gbw / 1e6:.1f}") for x in ref])
    within = abs(dist) <= 0.01
    L += [("A split gives" if within else "No split gives") + f" 257 MHz within 1%. The nearest is {best.name} "
          f"with half an LSB of {best.half_lsb}, {best.gbw / 1e6:.1f} MHz, {dist * 100:+.1f}% from it. "
          + ("" if within else "We record 257 MHz as compared only."), ""]

    # OUR CASE
    ours = equations.splits(OURS["rate"], OURS["bits"])
    a0_ours = equations.a0_required(OURS["bits"], OURS["span"], OURS["peak"])
    beta_low = min(x["beta"] for x in r["poles"].values())
    a0_bind = 2 ** 11 / beta_low
    gm_id_low = min(devs["M_in"].op(r["curves"], p).gm_id for p in POINTS)
    ugf_target = equations.ugf_for(design.SETTLE, beta_low, gm_id_low, design.STEP, design.TOLERANCE)
    L += ["## Our case: 10 bits at 10 MS/s, 1 Vpp differential", "",
          f"By the reference's method, A0 > {a0_ours:.0f} ({equations.db(a0_ours):.1f} dB), and the splits give:", ""]
    L += _table(["split", "t (ns)", "half LSB", "GBW (MHz)"],
                [(x.name, f"{x.t * 1e9:.2f}", x.half_lsb, f"{x.gbw / 1e6:.1f}") for x in ours])
    L += ["The binding rows ask for more. The step is 1 V differential, settled to 0.05% (0.5 mV) within 18 ns, "
          "2 ns of the 20 ns being kept for the doublet. The pair slews at its whole current until the error at "
          "its input falls to Id/gm, then settles with one pole.", "",
          f"- A0 >= 2^11 / beta = {a0_bind:.0f} ({equations.db(a0_bind):.1f} dB) at full-scale output, with the "
          f"lowest beta, {beta_low:.3f}. The dc_gain and gain_fullscale rows ask 70 dB.",
          f"- With the pair's lowest gm/Id, {gm_id_low:.1f}, and that beta, the hold-configuration ugf must be "
          f"{ugf_target / 1e6:.0f} MHz (the ugf row's floor is 100 MHz), and it slews at "
          f"{2 * 2 * math.pi * ugf_target / gm_id_low * 1e-6:.0f} V/us differential (the stretch goal is "
          "100 V/us).",
          "- The boosters' recovery after the step adds to slewing and linear settling (the full step below).", ""]

    # SECTIONS
    L += ["## Model sections", "",
          "Each section is named by which device is fast, read from the threshold shift in its own parameter "
          "file.", ""]
    L += _table(["section", "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt", "name here"],
                [(x, *(r["labels"][x][d] for d in sections.SWITCH), sections.name(r["labels"][x]))
                 for x in sections.SECTIONS])
    wrong = [x for x, (n, p) in r["header"].items()
             if (n, p) != (r["labels"][x]["nfet_01v8_lvt"], r["labels"][x]["pfet_01v8_lvt"])]
    for x in wrong:
        n, p = r["header"][x]
        L += [f"The library's header calls {x} {n} N and {p} P, and its parameter file says "
              f"{sections.name(r['labels'][x])}."]
    silent = [x for x in sections.SECTIONS if x not in r["header"]]
    if silent:
        L += [f"The library's header does not describe {', '.join(silent)}."]
    L += [""] if wrong or silent else []

    # DEVICES
    L += ["## Devices", "",
          f"Each device is swept as two fingers of {devices.FINGER_W:g} um, source and body grounded, at |Vds| "
          "0.15 V, 0.3 V, 0.45 V and as a diode. The tables give the 0.15 V sweep at 0.5 uA/um, the low Vds of the "
          "stacks at the ends of the swing. Capacitances are per um of width, the drain's with its junction.", ""]
    for d, ls in devices.LENGTHS.items():
        for l in ls:
            rows = []
            for p in POINTS:
                c = r["curves"][(d, l, p[0], p[1], "vds150")]
                o = c.at_current(0.5e-6)
                rows.append((p[0], f"{p[1]:g}", f"{o.vgs:.3f}", f"{o.vth:.3f}", f"{o.gm_id:.1f}",
                             f"{c.gm_id_max():.1f}", _mv(o.vdsat), f"{o.gm_gds:.1f}", f"{o.cgg * 1e15:.2f}",
                             f"{o.cdd * 1e15:.2f}"))
            L += [f"{d}, L {l:g} um:", ""]
            L += _table(["section", "T (C)", "Vgs (V)", "Vth (V)", "gm/Id", "gm/Id max", "Vdsat (mV)", "gm/gds",
                         "Cgg (fF/um)", "Cdd (fF/um)"], rows)

    # SIZING
    sup = r["support"]
    L += ["## Sizing", "",
          "We size the stacks first. Of the densities 0.05 to 1 uA/um for each of the four stack devices, we take "
          "the set that keeps a margin at 1.14 V and puts the lower of the folding and source poles highest at "
          "its worst point. The source node is not in the differential path, but it sits inside Ap's loop, and "
          "narrower PMOS cascodes are a lighter load for Ap. Then the pair's density and current are the least "
          "whose slewing, linear settling and booster recovery fit in 18 ns at every point, with Cs from the "
          "noise budget below, and the tail's density is the highest that leaves the pair a 100 mV window at "
          "every point. The boosters, Ib and the recovery follow the pair current, so we repeat until the pair "
          "current and An's current stop moving.", "",
          f"Every finger is {design.FINGER_MIN:g} to {design.FINGER_MAX:g} um wide, in the model bin of the "
          f"sweeps' {devices.FINGER_W:g} um fingers, on the {design.GRID:g} um step that Magic's generator draws "
          "exactly. Each replica and reference is a whole number of fingers of the device that it copies, named "
          "in the last column.", ""]
    rows = []
    for d in [*devs.values(), *sup]:
        rows.append((d.name, d.role, d.device, f"{d.w:.2f}", f"{d.l:g}", f"{d.fingers} x {d.finger:g}",
                     f"{d.current * 1e6:.2f}", d.count, d.copies, d.block))
    L += _table(["device", "role", "type", "W (um)", "L (um)", "fingers x W", "I (uA)", "count", "copies", "block"],
                rows)
    L += [f"Ip = {s.ip * 1e6:.1f} uA a side, Ib = {s.ib * 1e6:.1f} uA, An's common-gate current "
          f"{s.i_an * 1e6:.2f} uA into each folding node, and Cs = {s.cs * 1e12:.2f} pF a side. Each sink carries "
          f"Ip + Ib + I_an = {devs['M_sink'].current * 1e6:.2f} uA, and the folding node leaves the NMOS cascode "
          f"{design.fold_balance(devs, s.i_an) * 1e6:.2f} uA, its own Ib. Booster devices are at "
          f"{design.BOOSTER_J * 1e6:g} uA/um and their pull-ups at L {s.load_l:g} um and {s.load_j * 1e6:g} "
          "uA/um, as the section on the boosters' inner nodes chooses them. Ap's input pair is at {design.AP_IN_J * 1e6:g} uA/um and "
          f"An's common-gate input at {design.AN_CG_J * 1e6:g} uA/um, for their offsets.", "",
          f"The pair's gate area sets its offset. {r['avt']['pfet_01v8_lvt'] * 1e3:.2f} mV um over the root of "
          f"{devs['M_in'].w * devs['M_in'].l:.1f} um2, for the two sides, is "
          f"{r['avt']['pfet_01v8_lvt'] * 1e3 * math.sqrt(2 / (devs['M_in'].w * devs['M_in'].l)):.2f} mV sigma "
          "against the 2 mV stretch goal.", ""]

    # REPLICAS
    sims = r["sims"]
    narrow = {p: sims["narrow tail replica"][p].ratio for p in POINTS}
    (nlo_p, nlo), (nhi_p, nhi) = design.worst(narrow, min), design.worst(narrow)
    L += ["## Replicas", "",
          "Each replica is simulated against the device that it copies, at the drain voltage that each sees, in "
          "one ngspice run a section with the gates shared. The ratio is the device's current over the width "
          "ratio times the replica's.", "",
          f"A replica of narrower fingers lands in another model bin. The first sizing's tail replica, 2 x 1.75 um "
          f"against the tail's 14 x 5 um at L 0.5 um, both drains at {NARROW_VSD:g} V, gives the tail "
          f"{narrow[('tt', 27.0)]:.3f} of its current at {_pt(('tt', 27.0))}, and {nlo:.3f} (at {_pt(nlo_p)}) to "
          f"{nhi:.3f} (at {_pt(nhi_p)}) over the points.", "",
          "We draw every device one instance a finger, as the schematic and the layout's extraction hold it. "
          "The kit's corner shift of the threshold takes the instance's own width, so a replica of the same "
          "finger takes the same shift as its device. Drawn as total W over nf, as this analysis drew them "
          "before, a replica of a few fingers takes another shift than its device of many. The ratios of the "
          "sizing's replicas, with the tail replica and the sink reference also drawn that old way:", ""]
    names = ("tail replica", "tail replica, total W", "sink reference", "sink reference, total W",
             "VBIAS_CM replica", "An common-gate load")
    rows = []
    for p in POINTS:
        key = {"VBIAS_CM replica": (*p, f"{design.VDD:.2f}")}
        rows.append((p[0], f"{p[1]:g}", f"{narrow[p]:.3f}",
                     *(f"{sims[n][key.get(n, p)].ratio:.3f}" for n in names)))
    L += _table(["section", "T (C)", "narrow tail replica", *names], rows)

    # COMMON MODE
    cm = r["cm"]
    new_p, new_v = design.worst({k: abs(v[0]) for k, v in cm.items()})
    old_lo_p, old_lo = design.worst({k: v[1] for k, v in cm.items()}, min)
    old_hi_p, old_hi = design.worst({k: v[1] for k, v in cm.items()})
    beyond = sum(1 for v in cm.values() if abs(v[1]) > design.CM_SYSTEMATIC)
    L += ["## Output common mode", "",
          "In steady state the output common mode is VCM + CMC - VBIAS_CM. The CMFB sets CMC where the sources "
          f"carry what the folding node leaves them, at their drains' {bal['v_source']:.3f} V. VBIAS_CM comes from a replica of "
          f"one source of {design.CM_REPLICA_FINGERS} fingers and its cascode, with its inner node held at the "
          "same voltage. What remains is the ratio error of the sink reference, the tail replica, An's load "
          "replica and the VBIAS_CM replica, over gm/Id of the sources. A diode replica instead sees its Vsg "
          "as Vsd, and misses by the sources' Vgs change with Vsd.", ""]
    rows = []
    for p in POINTS:
        rows.append((p[0], f"{p[1]:g}", *(f"{cm[(*p, v)][i] * 1e3:+.1f}" for i in (0, 1) for v in design.SUPPLIES)))
    L += _table(["section", "T (C)", "replica at 1.14 V (mV)", "replica at 1.26 V (mV)", "diode at 1.14 V (mV)",
                 "diode at 1.26 V (mV)"], rows)
    L += [f"The replica leaves at most {new_v * 1e3:.1f} mV (at {_pt(new_p[:2])} {new_p[2]:g} V). The diode "
          f"replica gives {old_lo * 1e3:+.1f} mV at {_pt(old_lo_p[:2])} {old_lo_p[2]:g} V and "
          f"{old_hi * 1e3:+.1f} mV at {_pt(old_hi_p[:2])} {old_hi_p[2]:g} V, {beyond} of 30 points beyond 20 mV. "
          "A simulation of the first sizing's whole circuit gave -32.0 mV at sf -40 C 1.14 V and +30.4 mV at "
          "fs 125 C 1.26 V.", ""]

    # HEADROOM
    top, bottom = bal["top"], bal["bottom"]
    L += ["## Headroom at 1.14 V", "",
          "Each device needs Vds >= Vdsat + 50 mV at every point. The output common-mode error is taken off "
          f"both stacks, {bal['cm_error'] * 1e3:.1f} mV in all: the 20 mV of the output_cm_error row, the "
          f"replicas' worst ratio error above ({new_v * 1e3:.1f} mV, with {design.CM_RATIO * 1e3:g} mV allowed "
          "while sizing), and 3 sigma of the VBIAS_CM replica's, the sink reference's and the tail replica's "
          "mismatch against their devices, of Ap's offset "
          "through gm/gds of the sources and of An's through gm/gds of the sinks, from the kit's coefficients. "
          "The top stack is judged at the high "
          "output VCM + 0.25 V + error, the bottom stack at the low output VCM - 0.25 V - error.", "",
          f"VCM = {bal['vcm']:.3f} V gives both stacks equal margin. The inner nodes are held at one voltage "
          f"for every corner, the PMOS sources' drains at {bal['v_source']:.3f} V (Ap's reference) and the "
          f"folding nodes at {bal['v_fold']:.3f} V (An's).", "",
          "The sweeps hold each body on its source. The cascodes' bodies sit on the rails, which moves their "
          "gates but not these margins, since the boosters hold the inner nodes. The booster output ranges below "
          "leave that body effect out.", ""]
    rows = []
    for st in (top, bottom):
        rows.append((st.name, _mv(st.available), f"{st.outer.device}, {_mv(st.outer.vdsat)} at {_pt(st.outer.point)}",
                     f"{st.cascode.device}, {_mv(st.cascode.vdsat)} at {_pt(st.cascode.point)}",
                     f"{st.margin * 1e3:.1f}", "short" if st.short else "fits"))
    L += _table(["stack", "Vds available (mV)", "outer Vdsat, worst point", "cascode Vdsat, worst point",
                 "margin each (mV)", "verdict"], rows)
    rows = []
    for p in POINTS:
        o = {n: devs[n].op(r["curves"], p).vdsat for n in ("M_src", "M_casc_p", "M_casc_n", "M_sink")}
        rows.append((p[0], f"{p[1]:g}", _mv(o["M_src"]), _mv(o["M_casc_p"]), _mv(o["M_casc_n"]), _mv(o["M_sink"]),
                     _mv(top.inner - o["M_src"] - design.MARGIN),
                     _mv(top.available - top.inner - o["M_casc_p"] - design.MARGIN),
                     _mv(bottom.available - bottom.inner - o["M_casc_n"] - design.MARGIN),
                     _mv(bottom.inner - o["M_sink"] - design.MARGIN)))
    L += ["At each point, Vdsat and the margin left over Vdsat + 50 mV (mV):", ""]
    L += _table(["section", "T (C)", "M_src", "M_casc_p", "M_casc_n", "M_sink", "M_src margin",
                 "M_casc_p margin", "M_casc_n margin", "M_sink margin"], rows)

    # REFERENCES
    sp = r["spread"]
    L += ["## Inner-node references", "",
          "Each inner node must sit inside a band at each point: the folding node between the sink's Vdsat + "
          "50 mV and the low output less the NMOS cascode's, the sources' drains between the high output plus "
          "the PMOS cascode's Vdsat + 50 mV and VDD less the source's. An holds the folding node at its "
          "reference gate voltage less the Vgs of its common-gate input, so An's reference is that voltage made "
          "with a replica of the common-gate device, a quarter of its fingers, over a replica of the sink. The "
          "replica is a diode, so it sees another Vds than An's input, which shifts the node by the Vgs "
          "difference that the replica runs give. Ap compares the sources' drains with its reference directly.", "",
          f"The spread is 3 sigma from the kit's coefficients: {sp['bottom'] * 1e3:.1f} mV for An (its "
          f"common-gate input against its replica) and {sp['top'] * 1e3:.1f} mV for Ap (its input pair). Both "
          f"targets, {bal['v_source']:.3f} V and {bal['v_fold']:.3f} V as the headroom sets them, are taken as "
          "exact here. The circuit that makes them is the schematic's.", ""]
    rows = []
    for p in POINTS:
        f, v = r["refs"][p]["fold"], r["refs"][p]["source"]
        rows.append((p[0], f"{p[1]:g}", f"{f[0]:.3f} to {f[1]:.3f}", f"{f[2]:.4f} +- {f[3] * 1e3:.1f} mV",
                     f"{v[0]:.3f} to {v[1]:.3f}", f"{v[2]:.4f} +- {v[3] * 1e3:.1f} mV"))
    L += _table(["section", "T (C)", "folding node band (V)", "An's reference (V)", "source node band (V)",
                 "Ap's reference (V)"], rows)
    if r["outside"]:
        L += ["The references leave their bands at these points, by:", ""]
        L += _table(["point", "node", "beyond the band (mV)"],
                    [(_pt(p), "folding node" if n == "fold" else "source node", f"{by * 1e3:.1f}")
                     for p, n, by in r["outside"]])
        L += ["The bands are a few mV wide at 125 C, narrower than the spread that the inputs' mismatch "
              "alone gives. Closing them needs more headroom than 1.14 V leaves the stacks, or larger booster "
              "inputs, whose capacitance lowers the folding pole.", ""]
    else:
        L += ["Both references stay inside their bands at every point.", ""]

    # WINDOW
    vin = r["vincm"]
    L += ["## Input common-mode window", "",
          f"The PMOS pair has its body on its source (its n-well is the tail node), so its Vsg does not move with "
          f"VINCM. With the folding nodes at {bal['v_fold']:.3f} V, VINCM must keep the pair's Vsd and the "
          "tail's Vsd each 50 mV above Vdsat.", ""]
    L += _table(["section", "T (C)", "pair Vsg (V)", "VINCM low (V)", "VINCM high (V)", "width (mV)", "VINCM (V)"],
                [(p[0], f"{p[1]:g}", f"{x[2]:.3f}", f"{x[0]:.3f}", f"{x[1]:.3f}", _mv(x[1] - x[0]),
                  f"{r['v_incm'][p]:.3f}") for p, x in r["window"].items()])
    if vin["fixed"]:
        L += [f"The window common to every point is {vin['low']:.3f} to {vin['high']:.3f} V, so a fixed VINCM of "
              f"{vin['value']:.3f} V keeps 50 mV each side.", ""]
    else:
        L += [f"The window common to every point runs from {vin['low']:.3f} V (at {_pt(vin['low_point'])}) to "
              f"{vin['high']:.3f} V (at {_pt(vin['high_point'])}), so no fixed VINCM fits with 50 mV to spare. "
              "The OTA makes VINCM from its tail's gate. A follower of pair fingers at about 1% of the pair's "
              "density, its body on its source as the pair's is, lifts the tail's gate by its Vsg, and a diode of "
              "one pair finger steps down from there, so the tail sits the difference of the two PMOS Vsg below "
              "VDD, and the pair's Vsg below the tail. "
              "The tail replica sees the same VINCM, so its ratio holds wherever VINCM lies.", ""]
        margins = {p: (r["v_incm"][p] - x[0], x[1] - r["v_incm"][p]) for p, x in r["window"].items()}
        (blo_p, blo), (tlo_p, tlo) = (design.worst({p: m[0] for p, m in margins.items()}, min),
                                      design.worst({p: m[1] for p, m in margins.items()}, min))
        L += [f"VINCM runs from {min(r['v_incm'].values()):.3f} to {max(r['v_incm'].values()):.3f} V over the "
              f"points. It keeps {_mv(tlo)} mV at least to the top of the window (at {_pt(tlo_p)}) and "
              f"{_mv(blo)} mV at least to the bottom (at {_pt(blo_p)}), against the 50 mV that the window "
              f"asks.", ""]
    spread = r["tail"]
    lo_p, lo = design.worst(spread, min)
    hi_p, hi = design.worst(spread)
    L += [f"A plain mirror from a diode would give the tail {lo:.2f} (at {_pt(lo_p)}) to {hi:.2f} (at {_pt(hi_p)}) "
          "times its reference, because the tail's Vsd differs from the diode's. The tail replica sees the "
          "tail's Vsd at every point, and the sink reference the folding node's.", ""]

    # STEP
    steps = r["steps"]
    rec_p, rec = design.worst({p: x.recovery for p, x in steps.items()})
    L += ["## The folding node and the full step", "",
          "Each folding node takes the pair's current, An's common-gate current and the NMOS cascode's, and its "
          "sink carries all three. In a 1 V differential step the pair steers its whole tail into one folding "
          "node. That side's NMOS cascode is left Ib - Ip, and the other side's Ib + Ip. The PMOS cascodes keep "
          "Ib, since their sources' gates sit on CMC. An's output follows the NMOS cascode's Vgs at each "
          "current, and Ap's output the PMOS cascode's Vgs as its Vsd crosses the output swing.", "",
          "A class-A output stage pulls one way with its bias current and the other way hard. After slewing, "
          "each booster output returns at its slower rate, and that recovery adds to slewing and linear "
          "settling. We tried these ways of carrying the step, each at the sizing's Ip:", ""]
    rows = []
    for name, o in r["options"].items():
        worst_t = max(t for _, t in o["rows"].values())
        receive = min(st.receive for st, _ in o["rows"].values())
        rec_o = max(st.recovery for st, _ in o["rows"].values())
        rows.append((name, f"{o['ib'] * 1e6:.1f}", f"{receive * 1e6:.1f}", f"{rec_o * 1e9:.1f}",
                     f"{worst_t * 1e9:.1f}", f"{o['allocation']['total'] * 1e6:.0f}",
                     "yes" if o["fits"] else "no"))
    L += _table(["option", "Ib (uA)", "receiving cascode, least (uA)", "recovery, worst (ns)",
                 "settling, worst (ns)", "current, worst (uA)", "fits"], rows)
    settles = {n: o["allocation"]["total"] for n, o in r["options"].items() if o["settles"]}
    cheapest = min(settles, key=settles.get) if settles else None
    L += [f"We take {design.DRIVE.name}. Each booster's output stage drives both ways, so neither has a slow "
          f"direction, and Ib leaves the receiving cascode {design.DRIVE.keep * 100:g}% of Ib, so that it keeps "
          "conducting. "
          + ("No option settles in 18 ns with every cascode conducting." if cheapest is None else
             ("It is " if cheapest == design.DRIVE.name else f"The cheapest that settles is {cheapest}, not it. ")
             + ("the cheapest option that settles in 18 ns with every cascode conducting"
                if cheapest == design.DRIVE.name else "")
             + (", and it fits inside 600 uA." if r["options"][cheapest]["fits"] else
                ", but it needs more than the 600 uA of the current row." if cheapest == design.DRIVE.name
                else "")), "",
          f"The sink reference's and the tail replica's mismatch give the receiving cascode's current "
          f"{r['receive_sigma'] * 1e6:.1f} uA of sigma at its worst point, from the kit's coefficient over the "
          f"references' and their devices' gate areas. At 3 sigma the option we take leaves it "
          f"{(s.ib - s.ip - 3 * r['receive_sigma']) * 1e6:.1f} uA, so it "
          + ("keeps conducting." if s.ib - s.ip - 3 * r["receive_sigma"] > 0 else
             "cuts off in the dies beyond about "
             f"{(s.ib - s.ip) / r['receive_sigma']:.1f} sigma. The last option keeps 5% of Ib there, at the "
             "current it shows. The settle bench runs on mismatch samples to measure it."), ""]
    rows = []
    for p in POINTS:
        x = steps[p]
        rows.append((p[0], f"{p[1]:g}", f"{x.receive * 1e6:.1f} to {x.lose * 1e6:.1f}", f"{x.p_cascode * 1e6:.1f}",
                     f"-{x.an_down * 1e3:.0f} / +{x.an_up * 1e3:.0f}", f"{x.ap_move * 1e3:.0f}",
                     f"{x.recovery * 1e9:.2f}", "cut off" if x.cut else "conducts"))
    L += ["With that choice, at each point:", ""]
    L += _table(["section", "T (C)", "NMOS cascode (uA)", "PMOS cascode (uA)", "An output (mV)",
                 "Ap output (mV)", "recovery (ns)", "receiving cascode"], rows)

    # SETTLING
    total = {p: r["settle"][p].total + steps[p].recovery for p in POINTS}
    tp, tw = design.worst(total)
    x = r["settle"][tp]
    L += ["## Settling", "",
          "Slewing, then single-pole settling to 0.5 mV, then the boosters' recovery, against 18 ns:", ""]
    L += _table(["section", "T (C)", "slewing (ns)", "linear (ns)", "recovery (ns)", "total (ns)"],
                [(p[0], f"{p[1]:g}", f"{r['settle'][p].slew * 1e9:.2f}", f"{r['settle'][p].linear * 1e9:.2f}",
                  f"{steps[p].recovery * 1e9:.2f}", f"{total[p] * 1e9:.2f}") for p in POINTS])
    L += [f"The worst is {tw * 1e9:.1f} ns at {_pt(tp)}, {x.slew * 1e9:.1f} ns of slewing at "
          f"{x.rate * 2e-6:.0f} V/us differential, {x.linear * 1e9:.1f} ns of linear settling and "
          f"{steps[tp].recovery * 1e9:.2f} ns of recovery, "
          + ("inside" if design.in_time(tw) else "over") + " the 18 ns.", ""]

    # BOOSTERS
    b = r["boosters"]

    def span(key):
        vals = {p: b[p][key] for p in POINTS}
        (pl, lo), (ph, hi) = design.worst(vals, min), design.worst(vals)
        return lo, pl, hi, ph
    ap_out, an_out, ap_pair = span("ap_out"), span("an_out"), span("ap_pair")
    lvt, nvt, cg = span("an_pair_lvt"), span("an_pair_nvt"), span("an_common_gate")
    L += ["## Boosters", "",
          f"Ap senses the PMOS sources' drains at {bal['v_source']:.3f} V and drives the PMOS cascode gates. An "
          f"senses the folding nodes at {bal['v_fold']:.3f} V and drives the NMOS cascode gates.", ""]
    rows = [("Ap output, PMOS cascode gate", f"{ap_out[0]:.3f} at {_pt(ap_out[1])}",
             f"{ap_out[2]:.3f} at {_pt(ap_out[3])}"),
            ("An output, NMOS cascode gate", f"{an_out[0]:.3f} at {_pt(an_out[1])}",
             f"{an_out[2]:.3f} at {_pt(an_out[3])}"),
            ("Ap NMOS input pair, tail margin", f"{_mv(ap_pair[0])} mV at {_pt(ap_pair[1])}", f"{_mv(ap_pair[2])} mV"),
            ("An gate-sensing pair, nfet_01v8_lvt, tail margin", f"{_mv(lvt[0])} mV at {_pt(lvt[1])}",
             f"{_mv(lvt[2])} mV"),
            ("An gate-sensing pair, nfet_03v3_nvt, tail margin", f"{_mv(nvt[0])} mV at {_pt(nvt[1])}",
             f"{_mv(nvt[2])} mV"),
            ("An common-gate input, nfet_01v8_lvt, drain margin", f"{_mv(cg[0])} mV at {_pt(cg[1])}",
             f"{_mv(cg[2])} mV")]
    L += _table(["node or device", "lowest", "highest"], rows)
    L += [f"- The boosters' pull-ups run at L {s.load_l:g} um and {s.load_j * 1e6:g} uA/um, as the next section "
          "chooses them.",
          "- Ap's NMOS input pair " + ("fits." if ap_pair[0] >= 0 else "is short."),
          "- An sensing the folding node at a gate needs nfet_03v3_nvt. nfet_01v8_lvt is "
          + ("short" if lvt[0] < 0 else "not short") + " and nfet_03v3_nvt " + ("fits." if nvt[0] >= 0 else "is short too."),
          "- An's common-gate input with nfet_01v8_lvt " + ("fits" if cg[0] >= 0 else "is short")
          + " (its drain feeds a common-source nfet_01v8_lvt)."
          + (" Headroom forces nfet_03v3_nvt only on a gate-sensing input." if cg[0] >= 0 else ""), ""]

    L += inner_nodes(r["study"])
    L += reference_mismatch(r)

    # CURRENT
    a = r["allocation"]
    bst = r["bst"]
    L += ["## Current", "",
          "The core, An's common-gate loads and the replica branches follow IREF by width ratios at every point. "
          "The other booster branches and the targets come from plain mirrors, which we scale by their drift at "
          "each point.", "",
          f"Each booster is compensated at its load, the cascode gates it drives, with a first stage of gain "
          f"{design.BOOSTER_GAIN1:g}. Its output stage's gm is w_b C_load / {design.BOOSTER_GAIN1:g}, and the first "
          f"stage keeps the node between the stages, loaded by the output device, at three times w_b. The boosters "
          f"are sized for w_b = {bst['w_booster'] / 1e6:.0f} MHz at the booster devices' lowest gm/Id, "
          f"{design.WINDOW_LOW:g} times beta w_u at the point that needs most. Ap's first stage is a differential "
          "pair of two branches, and An's is one common-gate device. An's pull-up is driven through a level "
          "shifter that costs one more output-stage current.", "",
          "The node between the stages carries the first stage's own drains too, which this estimate leaves out. "
          f"At {design.BOOSTER_J * 1e6:g} uA/um they alone are {design.self_load(r['curves'], bst['w_booster']):.2f} "
          "times what the node may carry at three times w_b with that gain"
          + (", so the node cannot reach it at any first-stage current. The booster's own bench decides its "
             "first stage." if design.self_load(r["curves"], bst["w_booster"]) >= 1 else
             ", and the first stage needs that much more current."), ""]
    L += _table(["booster", "C_load (fF)", "output stage (uA)", "first stage (uA)", "DC gain (dB)"],
                [(n, f"{bst['loads'][n] * 1e15:.0f}", f"{x.output * 1e6:.2f}", f"{x.first * 1e6:.2f}",
                  f"{x.gain_db:.1f}") for n, x in bst["boosters"].items()])
    drift = a["drift"][a["point"]]
    L += _table(["block", "branch", "I (uA)", "at the worst point (uA)"],
                [(blk, name, f"{i * 1e6:.1f}", f"{i * (drift if plain else 1) * 1e6:.1f}")
                 for blk, name, i, plain in a["rows"]])
    L += [f"The total is {a['total'] * 1e6:.0f} uA at {_pt(a['point'])}, "
          + (f"over the 600 uA of the current row by {(a['total'] - design.BUDGET) * 1e6:.0f} uA."
             if a["over"] else f"inside the 600 uA of the current row by {(design.BUDGET - a['total']) * 1e6:.0f} uA."),
          "The op bench's i_total_ua will be compared with it once.", ""]

    # NOISE
    q = equations.quantization_noise(design.BITS, design.SPAN)
    npt, nw = design.worst({p: x["total"] for p, x in r["noise"].items()})
    n = r["noise"][npt]
    L += ["## Noise and Cs", "",
          f"Quantization noise of 10 bits in 1 Vpp is {q * 1e6:.0f} uV. The hold noise is "
          "2kT gamma F / (beta C_out), the OTA's input noise over the closed loop's band, with gamma = 1 and F = "
          "1 + (gm_src + gm_sink) / gm_in. The sampled noise is 2kT/Cs. Cs is the value from 0.2 to 1 pF that "
          "settles with the least pair current while the total stays inside the quantization noise.", ""]
    L += _table(["point", "beta", "C_out (pF)", "F", "hold (uV)", "2kT/Cs (uV)", "total (uV)"],
                [(_pt(p), f"{x['beta']:.3f}", f"{x['c_out'] * 1e12:.2f}", f"{x['excess']:.2f}",
                  f"{x['hold'] * 1e6:.0f}", f"{x['ktc'] * 1e6:.0f}", f"{x['total'] * 1e6:.0f}")
                 for p, x in r["noise"].items() if p[1] != 27.0 or p[0] == "tt"])
    L += [f"The worst total is {nw * 1e6:.0f} uV at {_pt(npt)}, with hold noise {n['hold'] * 1e6:.0f} uV against "
          f"the 140 uV stretch goal. The noise budget alone would allow Cs down to "
          f"{equations.cs_for(q, n['hold'], npt[1]) * 1e12:.2f} pF at that point. The larger Cs buys beta and so "
          "settling. We stop at 1 pF a side, since the sampling network that drives Cs is outside this block. "
          f"beta is estimated as Cs / (Cs + Cgg of the pair + {design.WIRE * 1e15:.0f} fF "
          "of wiring) until the loopgain bench measures it.", ""]

    # POLES
    rows = []
    for p, x in r["poles"].items():
        w = r["windows"][p]
        rows.append((p[0], f"{p[1]:g}", f"{x['ugf'] / 1e6:.0f}", f"{x['ugf_open'] / 1e6:.0f}",
                     f"{x['division']:.3f}", f"{x['division_bare']:.3f}", f"{x['c_out'] * 1e15:.0f}",
                     f"{x['c_fold'] * 1e15:.0f}", f"{x['fold'] / 1e6:.0f}",
                     f"{x['source'] / 1e6:.0f}", f"{x['pm_open']:.0f}", f"{x['pm_both']:.0f}",
                     f"{w.low:.2f}", f"{w.high:.2f}"))
    L += ["## Poles and Eq. (10)", "",
          "In each half circuit the output carries 1 pF, Cc and Cr of 0.1 pF each (planned), Cs in series with the "
          "pair's input, and the cascodes' drains. The folding node carries the pair's and the sink's drains, "
          "the NMOS cascode's source and An's common-gate input's source. ugf is in the hold configuration, and with the "
          "open-loop bench's load (no Cs).", "",
          "The pair's signal current divides at the folding node between the NMOS cascode and the output "
          "conductance of the sink and the pair. An holds the folding node, so "
          f"at the hold loop's crossover, where An's gain is {design.WINDOW_LOW:g} or more, the cascode's gm counts "
          f"1 + {design.WINDOW_LOW:g} times. The hold ugf and the settling take that share. The open-loop ugf "
          "takes the unboosted share, as the ac bench measures it until the boosters exist.", "",
          "The PMOS sources' gates sit on CMC, so the node between each source and its cascode carries no "
          "differential signal current. The phase margin counts the folding pole alone. The source pole and the "
          "margin that counting it would give are shown beside it. Eq. (10) takes each point's booster "
          "unity-gain frequency, which rises with its devices' gm/Id, and the folding pole as w_p2.", ""]
    L += _table(["section", "T (C)", "ugf (MHz)", "ugf open loop (MHz)", "share, boosted", "share, unboosted",
                 "C_out (fF)", "C_fold (fF)",
                 "folding pole (MHz)", "source pole (MHz)", "phase margin (deg)", "with the source pole (deg)",
                 "window.low", "window.high"], rows)
    ppt, pm = design.worst({p: x["pm_open"] for p, x in r["poles"].items()}, min)
    wl = design.worst({p: w.low for p, w in r["windows"].items()}, min)
    wh = design.worst({p: w.high for p, w in r["windows"].items()}, min)
    L += [f"The phase margin, before the boosters' doublets, is lowest at {_pt(ppt)}, {pm:.0f} deg, "
          + ("inside" if pm >= 60 else "short of") + " the 60 deg of the phase_margin row. Eq. (10) is tightest "
          f"at {_pt(wl[0])} on its low side, {wl[1]:.2f}, and at {_pt(wh[0])} on its high side, {wh[1]:.2f}.", ""]

    # GAIN
    beta_low = min(x["beta"] for x in r["poles"].values())
    a0_bind = 2 ** 11 / beta_low
    gpt, g = design.worst({p: x["a0"] for p, x in r["gain"].items()}, min)
    need_boost = a0_bind / g
    low = min(x.gain_db for x in bst["boosters"].values())
    L += ["## Gain", "",
          f"Unboosted, with every stack device at |Vds| 0.15 V (full-scale output), the gain is lowest at "
          f"{_pt(gpt)}, {equations.db(g):.1f} dB. The rows ask {equations.db(a0_bind):.1f} dB, so each booster "
          f"needs {equations.db(need_boost):.1f} dB or more at that point. The boosters above reach {low:.1f} dB, "
          + ("enough." if low >= equations.db(need_boost) else "short of it: their output stages need more "
             "gm/gds, a longer L or a cascode."), "",
          "At the DC point the outputs sit at VCM and each cascode sees about 0.45 V, so the unboosted core has "
          "more gain there than at full scale. The ac bench measures it before the boosters exist:", ""]
    rows = [(p[0], f"{p[1]:g}", f"{equations.db(r['dc_gain'][p]['a0']):.1f}",
             f"{equations.db(r['gain'][p]['a0']):.1f}") for p in POINTS]
    L += _table(["section", "T (C)", "DC point, cascodes at 0.45 V (dB)", "full scale, 0.15 V (dB)"], rows)
    return "\n".join(L)


def inner_nodes(st: dict) -> list:
    """The boosters' inner nodes and class-AB output stages, as the study of boosters.study() finds them."""
    found = st["found"]
    gain_point, gain_need = design.worst(st["need_gain"])
    L = ["## Boosters' inner nodes and output stages", "",
         "Each booster is two stages. The first stage drives node X, which carries the pull-down's gate and a "
         "diode that copies the pull-down at its finger and density. The diode's share of the first stage's "
         "current sets the stage's gain, and the pull-down's quiescent current is its width ratio to the diode. "
         "A floating driver of an NMOS and a PMOS device carries X's swing to the pull-up's gate, node W.", "",
         "- Ap folds its NMOS pair into PMOS cascodes. One side's cascode drains into X, the other's into an NMOS "
         "mirror diode whose output sinks at X. So Ap's inner nodes are X, W, the two fold nodes and the mirror "
         "diode's node.",
         "- An's common-gate device drains into X under a cascoded PMOS load, so its inner nodes are X and W.", "",
         "We count every gate and drain on each inner node, and "
         f"{boosters.INNER_WIRE * 1e15:g} fF of wiring on each. At every point each booster must reach "
         f"{design.WINDOW_LOW:g} times beta w_u, keep every inner pole at {boosters.POLE_OVER:g} times its own "
         "unity-gain frequency or more, gain at full-scale output what the "
         f"{boosters.ROWS_GAIN_DB:g} dB rows ask over the unboosted core's gain there, up to {gain_need:.1f} dB "
         f"at {_pt(gain_point)}, and drive {boosters.PEAK * 1e6:g} uA or more each way with a gate at its limit. "
         "A booster's score is its least margin over these four at its worst point, as a ratio, 1 or more where "
         "it meets all. We search the quiescent current, the input device's density, the "
         "X diode's share, Ap's fold share and the fold devices' density. For each, the input current is the "
         "least that holds X and the first stage's other nodes, and the driver's the least that holds W, in "
         f"{boosters.STEP * 1e6:g} uA steps up to {boosters.CURRENT_CAP * 1e6:g} uA. Where none meets all, we "
         f"take the least current within {(1 - boosters.NEAR) * 100:g}% of the best score found.", "",
         "Each pull-up is the length and density of least gate capacitance per ampere that runs at "
         f"{design.LEAK_GUARD:g} times its off-state leakage or more and keeps its Vdsat "
         f"{design.PULL_UP_MARGIN * 1e3:g} mV under VDD less the booster's highest output.", ""]
    rows = []
    for name, x in found.items():
        u = x["booster"].pull_up
        rows.append((name, f"{u.l:g}", f"{u.density * 1e6:.2f}", f"{u.leak * 1e6:.3f} at {_pt(u.leak_point)}",
                     f"{max(x['highest'].values()):.3f}", f"{_mv(u.headroom)} at {_pt(u.headroom_point)}"))
    L += _table(["booster", "pull-up L (um)", "density (uA/um)", "leakage floor (uA/um)", "highest output (V)",
                 "headroom over Vdsat + margin (mV)"], rows)
    rows = []
    for name, x in found.items():
        b = x["booster"]
        pd_point, pd = design.worst({p: v[0] for p, v in b.peak.items()}, min)
        pu_point, pu = design.worst({p: v[1] for p, v in b.peak.items()}, min)
        fold = f"{b.fold:g} at {b.fold_j * 1e6:g}" if name == "Ap" else f"load cascode at {b.fold_j * 1e6:g}"
        rows.append((name, f"{b.iq * 1e6:.1f}", f"{b.input * 1e6:.2f}", f"{b.input_density * 1e6:.2f}",
                     f"{b.ratio:.2f}", fold, f"{b.driver * 1e6:.2f}", f"{b.first * 1e6:.1f}", f"{b.total * 1e6:.1f}",
                     f"{pd * 1e6:.0f} / {pu * 1e6:.0f}", f"{x['score']:.2f}"))
    L += _table(["booster", "quiescent (uA)", "input device (uA)", "input density (uA/um)", "X diode share",
                 "fold share at uA/um", "driver (uA)", "first stage (uA)", "total, one booster (uA)",
                 "least peak, down / up (uA)", "score"], rows)
    head, rows = ["section", "T (C)", "need (MHz)"], []
    for name in found:
        b = found[name]["booster"]
        head += [f"{name} ugf (MHz)", *(f"{name} {n} (MHz)" for n in b.poles[POINTS[0]]), f"{name} gain (dB)"]
    for p in POINTS:
        row = [p[0], f"{p[1]:g}", f"{st['need'][p] / 1e6:.0f}"]
        for name in found:
            b = found[name]["booster"]
            row += [f"{b.ugf[p] / 1e6:.0f}", *(f"{v / 1e6:.0f}" for v in b.poles[p].values()), f"{b.gain_db[p]:.1f}"]
        rows.append(tuple(row))
    L += _table(head, rows)
    short = {n: x for n, x in found.items() if x["score"] < 1}
    if not short:
        L += ["Both boosters meet every rule at every point.", ""]
        return L + settling_with_boosters(st)
    for name, x in short.items():
        b = x["booster"]
        ugf = design.worst({p: b.ugf[p] / st["need"][p] for p in POINTS}, min)
        slow = {n: design.worst({p: b.poles[p][n] / b.ugf[p] for p in POINTS}, min) for n in b.poles[POINTS[0]]}
        g = design.worst({p: b.gain_db[p] - st["need_gain"][p] for p in POINTS}, min)
        L += [f"- {name} falls short, score {x['score']:.2f}. Its unity-gain frequency reaches {ugf[1]:.2f} of "
              f"its need at {_pt(ugf[0])}. Its inner poles reach "
              + ", ".join(f"{v:.2f} ({n}, at {_pt(p)})" for n, (p, v) in slow.items())
              + f" times its unity-gain frequency, its gain {g[1]:+.1f} dB over its need at {_pt(g[0])}, and its "
              f"least peak {min(min(v) for v in b.peak.values()) * 1e6:.1f} uA."]
    L += settling_with_boosters(st)
    L += ["", "Within the search no booster of these topologies meets the four rules at once. The unity-gain "
          "frequency is the first stage's gain times the output stage's gm over the cascode gate's capacitance, "
          "and X's pole is X's conductance over its capacitance, so their product is the first stage's "
          "transconductance over X's capacitance times the output stage's gm over the cascode gate's. The rules "
          "ask that product to be 1.5 times the square of the need, in rad/s, whatever the diode's share. X "
          "carries the pull-down's gate, the diode, the driver and the first stage's own drains, and the output "
          "stage's gm comes with the pull-up's gate at W. The boosters' currents above are the "
          "study's, not a sizing, and the current allocation below keeps the sizing's booster rows. The boosters "
          "issue decides the topology and the loads.", ""]
    return L


def settling_with_boosters(st: dict) -> list:
    """Each point's settling with the slower booster loop's decay in place of beta ugf where it is slower."""
    rows = []
    for p in POINTS:
        plain, boosted = st["settle"][p]
        rows.append((p[0], f"{p[1]:g}", f"{st['need'][p] / design.WINDOW_LOW / 1e6:.0f}",
                     *(f"{st['decay'][p][n] / 1e6:.0f}" for n in st["found"]), f"{plain.total * 1e9:.2f}",
                     f"{boosted.total * 1e9:.2f}"))
    L = ["Each booster's loop around its cascode has its unity-gain frequency and its lowest inner pole. Where "
         "that pole is under four times the unity-gain frequency the loop rings and decays at half the pole, "
         "and above it at its slower real root. Where the slower booster decays slower than beta w_u its "
         "doublet settles last, and its decay takes beta w_u's place in the linear settling:", ""]
    L += _table(["section", "T (C)", "beta w_u (MHz)", *(f"{n} decay (MHz)" for n in st["found"]),
                 "settling (ns)", "with the boosters (ns)"], rows)
    p = boosters.REVIEW_POINT
    rv = st["review_settle"]
    L += [f"At {_pt(p)} the fifth review's class-AB boosters, inner poles at "
          + " and ".join(f"{v / 1e6:.0f} MHz ({n})" for n, v in boosters.REVIEW_POLES.items())
          + f" under {boosters.REVIEW_UGF / 1e6:.0f} MHz of unity gain, decay at "
          + " and ".join(f"{v / 1e6:.1f} MHz ({n})" for n, v in st["review"].items())
          + f", and this estimate settles the step in {rv.total * 1e9:.1f} ns. The review's behavioural "
          "simulation of those boosters took 27.3 to 34.0 ns at the 125 C points.", ""]
    return L


def reference_mismatch(r: dict) -> list:
    """The sink reference's and the tail replica's mismatch, in the output common mode and in the current."""
    rows = []
    for fingers, (sigmas, shift) in r["mismatch"].items():
        total = 3 * math.hypot(*sigmas.values())
        rows.append((f"{fingers}", f"{design.TAIL_REPLICA_FINGERS}", f"{sigmas['sink reference'] * 1e3:.1f}",
                     f"{sigmas['tail replica'] * 1e3:.1f}", f"{total * 1e3:.1f}", f"{shift * 1e6:.1f}"))
    L = ["## The references' mismatch", "",
         "The sources carry I_sink - Ip - I_an, so an error in the sink reference's or the tail replica's ratio "
         "reaches the sources undivided, and CMC moves by it over the sources' gm. We take each ratio's sigma "
         "from the kit's threshold mismatch coefficient over the reference's and its device's gate areas, times "
         "gm/Id at the worst point. The sinks' error also reaches VDD, and An's reference at its 3-sigma spread "
         "moves both folding nodes, whose sinks and pair turn it into current through their output conductance. "
         "Together these are the current row's reference-driven shift.", ""]
    L += _table(["sink reference fingers", "tail replica fingers", "sink reference, 1 sigma (mV)",
                 "tail replica, 1 sigma (mV)", "both at 3 sigma (mV)", "current shift, 3 sigma (uA)"], rows)
    fingers = design.sink_reference_fingers(r["sizing"].devices["M_sink"])
    before, now = r["mismatch"][REFERENCE_BEFORE], r["mismatch"][fingers]
    tt_sigmas, tt_shift = r["mismatch_tt"]
    L += [f"At the {REFERENCE_BEFORE} sink-reference fingers that the schematic first had, the two references move "
          f"the output common mode by {3 * math.hypot(*before[0].values()) * 1e3:.1f} mV at 3 sigma, against the "
          f"20 mV of output_cm_mismatch. The sizing takes {fingers} fingers, the least from "
          f"{design.SINK_REFERENCE_FINGERS} whose current lies within {design.UNIT_ERROR * 100:g}% of whole mirror "
          f"units, which give {3 * math.hypot(*now[0].values()) * 1e3:.1f} mV at 3 sigma, and the headroom table's "
          "error term counts both references.", "",
          f"At tt 27 C the two references give {math.hypot(*tt_sigmas.values()) * 1e3:.2f} mV of sigma in the "
          f"output common mode and {tt_shift / 3 * 1e6:.1f} uA in the current, against "
          f"{MEASURED['out_cm_sigma'] * 1e3:.2f} mV and {MEASURED['current_sigma'] * 1e6:.1f} uA over the op bench's "
          f"30 mismatch samples of the schematic at this sizing (doc/ota.md, `signoff run` at commit "
          f"{MEASURED['commit']}). The samples also hold the other references' and mirrors' mismatch.", ""]
    return L


CHECK_POINT = ("ss", 125.0)   # where the core's AC simulation checks the phase margin


def sizing_json(r: dict, run: str) -> dict:
    """The sizing and the operating point that the schematic and the core's AC simulation take."""
    s, bal = r["sizing"], r["balance"]
    p = CHECK_POINT
    x = r["poles"][p]
    return {
        "run": run, "vdd": design.VDD, "vcm": bal["vcm"], "v_fold": bal["v_fold"], "v_source": bal["v_source"],
        "ip": s.ip, "ib": s.ib, "i_an": s.i_an, "cs": s.cs, "load": design.LOAD + design.CC + design.CR,
        "devices": [{"name": d.name, "role": d.role, "device": d.device, "l": d.l, "finger": d.finger,
                     "fingers": d.fingers, "w": round(d.w, 4), "current": d.current, "count": d.count,
                     "copies": d.copies, "block": d.block} for d in [*s.devices.values(), *r["support"]]],
        "check_point": {"section": p[0], "temp": p[1], "v_incm": r["v_incm"][p],
                        "vgs": {n: d.op(r["curves"], p).vgs for n, d in s.devices.items()},
                        "ugf_open": x["ugf_open"], "fold": x["fold"], "pm": x["pm_open"]}}


def run(out: Path) -> str:
    k = kitmod.load()
    curves = devices.sweep(k, out / "analysis" / "devices")
    r = evaluate(k, curves, out / "analysis")
    commit = _commit()
    (out / "analysis" / "sizing.json").write_text(json.dumps(sizing_json(r, commit), indent=1) + "\n")
    return render(r, commit)
