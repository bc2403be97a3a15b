from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from .. import kit as kitmod
from . import devices, replicas
from .sections import SECTIONS

CORE = ("M_in", "M_src", "M_casc_p", "M_casc_n", "M_sink")
SIDES = {"p": "in_n", "n": "in_p"}   # each output and the input whose pair device folds into it
NAMES = {(n, side): f"{n.lower()}_{side}" for n in CORE for side in SIDES}
HOLD_GAIN = 1e4       # V/V of the boosters that act in the AC run
CHOKE = 1e12          # H, a short at DC and open over the sweep
HOLD = 1.0            # F, open at DC and a short over the sweep
LEFT = 1e-3           # of Ip, the most that a forcing source may carry in the op
SWEEP = (1.0, 1e11, 40)   # Hz from, Hz to, points a decade
PM_TOLERANCE = 6.0    # deg
UGF_RATIO = (0.8, 1.25)
LEAST_POINTS = 10
LEAST_EXCESS = 0.1    # deg of excess phase at ugf below which no nondominant pole is named
QUANTITIES = ("id", "gm", "vds", "vdsat")


class SimulationError(RuntimeError):
    """A core simulation that could not run, or whose input or output could not be read."""


# INPUT

def _number(where: str, value, positive: bool = True) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SimulationError(f"{where} must be a number, got {value!r}")
    if positive and value <= 0:
        raise SimulationError(f"{where} must be positive, got {value!r}")
    return float(value)


def core(sizing: dict) -> dict:
    """The core's devices by name, checked: one per side, with a kit device, L, finger width and fingers."""
    try:
        rows = {d["name"]: d for d in sizing["devices"]}
    except (KeyError, TypeError):
        raise SimulationError("the sizing has no list of named devices") from None
    missing = [n for n in CORE if n not in rows]
    if missing:
        raise SimulationError(f"the sizing has no {', '.join(missing)}")
    for n in CORE:
        d = rows[n]
        if d.get("device") not in kitmod.DEVICES:
            raise SimulationError(f"{n}: device {d.get('device')!r} is not one of {', '.join(kitmod.DEVICES)}")
        for key in ("l", "finger"):
            _number(f"{n} {key}", d.get(key))
        if not isinstance(d.get("fingers"), int) or isinstance(d["fingers"], bool) or d["fingers"] < 1:
            raise SimulationError(f"{n}: fingers must be a whole number, got {d.get('fingers')!r}")
        if d.get("count") != 2:
            raise SimulationError(f"{n}: count must be 2, one a side, got {d.get('count')!r}")
    return {n: rows[n] for n in CORE}


def bench(sizing: dict) -> dict:
    """The supply, node voltages, currents and check point that the deck takes from the sizing."""
    try:
        point = sizing["check_point"]
        b = {k: _number(k, sizing[k]) for k in ("vdd", "vcm", "v_fold", "v_source", "ip", "ib", "load")}
        b["i_an"] = _number("i_an", sizing["i_an"], positive=False)
        if b["i_an"] < 0:
            raise SimulationError(f"i_an must not be negative, got {b['i_an']!r}")
        b["v_incm"] = _number("check_point v_incm", point["v_incm"], positive=False)
        b["temp"] = _number("check_point temp", point["temp"], positive=False)
        b["section"] = point["section"]
    except (KeyError, TypeError) as e:
        raise SimulationError(f"the sizing has no {e}") from None
    if b["section"] not in SECTIONS:
        raise SimulationError(f"section {b['section']!r} is not one of {', '.join(SECTIONS)}")
    if not b["v_fold"] < b["vcm"] < b["v_source"] < b["vdd"]:
        raise SimulationError(f"v_fold {b['v_fold']:g} V, vcm {b['vcm']:g} V, v_source {b['v_source']:g} V and "
                              f"vdd {b['vdd']:g} V must rise in that order")
    return b


# DECK

def _instance(devs: dict, name: str, side: str, drain: str, gate: str, source: str, body: str) -> str:
    d = devs[name]
    g = replicas.Geometry(d["device"], d["l"], d["finger"], d["fingers"])
    return f"x{NAMES[name, side]} {drain} {gate} {source} {body} {replicas.instance(g)}"


def _model(instance: str, device: str) -> str:
    return f"@m.x{instance}.msky130_fd_pr__{device}"


def deck(sizing: dict, lib: Path, boosted: bool = False) -> str:
    """The differential core in open loop at the check point. Ideal boosters find the cascode gates in the op,
    and the gates stay there for the AC run; with boosted, the boosters also act in the AC run."""
    devs = core(sizing)
    b = bench(sizing)
    vdd = b["vdd"]
    sink = b["ip"] + b["ib"] + b["i_an"]
    title = "held by ideal boosters" if boosted else "fixed"
    lines = [f"* folded-cascode core in open loop at {b['section']} {b['temp']:g} C, cascode gates {title}",
             f".lib {lib} {b['section']}", f".temp {b['temp']:g}", "",
             "* SUPPLY AND INPUTS",
             f"Vdd vdd 0 {vdd:g}",
             f"Vin_p in_p 0 dc {b['v_incm']:g} ac 0.5",
             f"Vin_n in_n 0 dc {b['v_incm']:g} ac 0.5 180",
             f"Itail vdd tail {2 * b['ip']:g}", ""]

    lines.append("* CORE")
    for side, gate in SIDES.items():
        lines += [
            _instance(devs, "M_in", side, f"fold_{side}", gate, "tail", "tail"),
            _instance(devs, "M_src", side, f"source_{side}", "cmc", "vdd", "vdd"),
            _instance(devs, "M_casc_p", side, f"out_{side}", f"gate_p_{side}", f"source_{side}", "vdd"),
            _instance(devs, "M_casc_n", side, f"out_{side}", f"gate_n_{side}", f"fold_{side}", "0"),
            _instance(devs, "M_sink", side, f"sink_{side}", "gate_sink", "0", "0"),
            f"Vsink_{side} fold_{side} sink_{side} 0",
            f"Ian_{side} vdd fold_{side} {b['i_an']:g}",
            f"Cload_{side} out_{side} 0 {b['load']:g}"]
    lines.append("")

    # Force each held node through a choke and let its gate node take the forcing source's current, with no
    # other path at DC, so the op ends where that source carries nothing. Loops that sense the node voltages
    # through a gain let the op settle with the cascodes and the sinks latched off.
    lines.append("* FORCED NODES")
    for side in SIDES:
        for node, volts in (("fold", b["v_fold"]), ("source", b["v_source"]), ("out", b["vcm"])):
            lines += [f"V{node}_{side} {node}_ref_{side} 0 {volts:g}",
                      f"L{node}_{side} {node}_ref_{side} {node}_{side} {CHOKE:g}"]
    lines.append("")

    lines.append("* BOOSTERS")
    for side in SIDES:
        an, ap = (f"hold_n_{side}", f"hold_p_{side}") if boosted else (f"gate_n_{side}", f"gate_p_{side}")
        lines += [f"Fan_{side} {an} 0 Vfold_{side} 1", f"Can_{side} {an} 0 {HOLD:g}",
                  f"Fap_{side} {ap} 0 Vsource_{side} 1", f"Cap_{side} {ap} 0 {HOLD:g}"]
        if boosted:
            # The forced node and its reference are one node at DC, so these add only to the AC response.
            lines += [f"Ean_{side} gate_n_{side} {an} fold_{side} fold_ref_{side} {HOLD_GAIN:g}",
                      f"Eap_{side} gate_p_{side} {ap} source_ref_{side} source_{side} {HOLD_GAIN:g}"]
    lines.append("")

    lines += ["* BIAS LOOPS", f"Isink 0 gate_sink {2 * sink:g}", f"Csink gate_sink 0 {HOLD:g}",
              f"Ccmc cmc 0 {HOLD:g}"]
    for side in SIDES:
        lines += [f"Fsink_{side} gate_sink 0 Vsink_{side} 1", f"Fcmc_{side} 0 cmc Vout_{side} 1"]
    lines.append("")

    sinks = " ".join(f"i(Vsink_{s})" for s in SIDES)
    forced = " ".join(f"i(V{n}_{s})" for n in ("fold", "source", "out") for s in SIDES)
    gates = " ".join(f"v(gate_{k}_{s})" for k in "np" for s in SIDES)
    ops = " ".join(f"{_model(NAMES[n, 'p'], devs[n]['device'])}[{q}]" for n in CORE for q in QUANTITIES)
    start, stop, points = SWEEP
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              f"wrdata op.txt {forced} {gates} v(cmc) v(gate_sink) {sinks} {ops}",
              f"ac dec {points} {start:g} {stop:g}",
              "let gain = (v(out_p) - v(out_n)) / (v(in_p) - v(in_n))",
              "wrdata ac.txt gain", ".endc", ".end", ""]
    return "\n".join(lines)


# OUTPUT

def _table(path: Path, least: int) -> tuple:
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    rows = [r.split() for r in path.read_text().strip().splitlines()]
    if len(rows) < least + 1:
        raise SimulationError(f"{path.name}: {len(rows)} lines, a header and {least} rows at least were expected")
    head, body = rows[0], rows[1:]
    try:
        table = np.array([[float(v) for v in r] for r in body if len(r) == len(head)])
    except ValueError as e:
        raise SimulationError(f"{path.name}: unparsed line: {e}") from None
    if len(table) != len(body):
        raise SimulationError(f"{path.name}: a line has other than the header's {len(head)} columns")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name}: a value is not finite")
    return head, table


def read_op(path: Path, sizing: dict) -> dict:
    """Forcing currents, gate voltages, the sinks' current and the p side's device figures of the op."""
    head, table = _table(path, 1)
    if len(table) != 1:
        raise SimulationError(f"{path.name}: {len(table)} rows, one was expected")
    values = dict(zip((h.lower() for h in head), table[0]))
    devs = core(sizing)
    try:
        op = {n: values[f"v({n})"] for n in ("cmc", "gate_sink")}
        for s in SIDES:
            for n in ("fold", "source", "out"):
                op[f"forced {n}_{s}"] = values[f"i(v{n}_{s})"]
            for k in "np":
                op[f"gate_{k}_{s}"] = values[f"v(gate_{k}_{s})"]
        op["sink"] = sum(values[f"i(vsink_{s})"] for s in SIDES)
        for n in CORE:
            for q in QUANTITIES:
                op[f"{n} {q}"] = abs(values[f"{_model(NAMES[n, 'p'], devs[n]['device'])}[{q}]"])
    except KeyError as e:
        raise SimulationError(f"{path.name}: no column {e}") from None
    return op


def check_op(op: dict, sizing: dict) -> None:
    """The loops closed: no forcing source carries more than LEFT of Ip, and the sinks carry their current."""
    b = bench(sizing)
    for key, i in op.items():
        if key.startswith("forced ") and abs(i) > LEFT * b["ip"]:
            raise SimulationError(f"the op leaves {i * 1e6:.3f} uA in the source that forces "
                                  f"{key.removeprefix('forced ')}: a loop did not close")
    sink = 2 * (b["ip"] + b["ib"] + b["i_an"])
    if abs(op["sink"] - sink) > LEFT * sink:
        raise SimulationError(f"the sinks carry {op['sink'] * 1e6:.2f} uA, not {sink * 1e6:.2f} uA")


def read_ac(path: Path) -> tuple:
    """Frequency (Hz) and complex differential gain from the AC run's file."""
    head, table = _table(path, LEAST_POINTS)
    if len(head) != 3 or head[0] != "frequency":
        raise SimulationError(f"{path.name}: header {' '.join(head)!r}, frequency and one complex gain expected")
    f = table[:, 0]
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise SimulationError(f"{path.name}: the frequencies are not positive and rising")
    return f, table[:, 1] + 1j * table[:, 2]


def _falls(x: np.ndarray, y: np.ndarray, level: float) -> float | None:
    """x where y first falls through level, linear between the points; None where it never does."""
    for i in range(1, len(y)):
        if y[i - 1] > level >= y[i]:
            t = (y[i - 1] - level) / (y[i - 1] - y[i])
            return float(x[i - 1] + t * (x[i] - x[i - 1]))
    return None


def figures(f: np.ndarray, h: np.ndarray) -> dict:
    """Gain at DC (dB), ugf (Hz, 0 where |A| never falls to 1), phase margin (deg, None without a ugf), the
    dominant pole where the phase has fallen by 45 deg from DC, the nondominant poles where it has fallen by
    135 and 225 deg, and the one nondominant pole that would leave the same margin beside the dominant pole."""
    if np.any(np.abs(h) == 0):
        raise SimulationError("the gain is zero at some frequency")
    logf = np.log10(f)
    phase = np.degrees(np.unwrap(np.angle(h)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 10:
        raise SimulationError(f"the phase at {f[0]:g} Hz is {phase[0]:.1f} deg: the gain is not positive at DC")
    magnitude = np.log10(np.abs(h))
    out = {"gain_db": float(20 * magnitude[0]), "ugf": 0.0, "pm": None, "dominant": None, "nondominant": [],
           "equivalent": None}
    at = _falls(logf, phase, -45)
    out["dominant"] = 10 ** at if at is not None else None
    for fall in (135, 225):
        at = _falls(logf, phase, -fall)
        if at is not None:
            out["nondominant"].append(10 ** at)
    if magnitude[0] <= 0:
        return out
    at = _falls(logf, magnitude, 0.0)
    if at is None:
        return out
    ugf = 10 ** at
    out["ugf"] = ugf
    out["pm"] = 180 + float(np.interp(at, logf, phase))
    if out["dominant"] is not None:
        excess = 180 - out["pm"] - math.degrees(math.atan(ugf / out["dominant"]))
        if excess >= LEAST_EXCESS:
            out["equivalent"] = ugf / math.tan(math.radians(excess))
    return out


def measure(path: Path) -> dict:
    """The figures of an AC run's file; SimulationError where it is missing or garbled."""
    return figures(*read_ac(path))


# CHECK

def compare(found: dict, check: dict) -> list:
    """What misses the hand analysis' check point: margin within 6 deg of pm, ugf 0.8 to 1.25 times ugf_open."""
    pm, ugf = _number("check_point pm", check.get("pm")), _number("check_point ugf_open", check.get("ugf_open"))
    if found["ugf"] <= 0 or found["pm"] is None:
        return ["the gain never falls to 1: no ugf and no phase margin"]
    misses = []
    # Millidegrees and parts per million, so that a float landing on a limit is judged as on it.
    if round(abs(found["pm"] - pm) * 1000) > round(PM_TOLERANCE * 1000):
        misses.append(f"phase margin {found['pm']:.1f} deg against {pm:.1f} deg, more than {PM_TOLERANCE:g} deg off")
    ratio = round(found["ugf"] / ugf * 1e6)
    if not round(UGF_RATIO[0] * 1e6) <= ratio <= round(UGF_RATIO[1] * 1e6):
        misses.append(f"ugf {found['ugf'] / 1e6:.1f} MHz is {ratio / 1e6:.3f} times {ugf / 1e6:.1f} MHz, outside "
                      f"{UGF_RATIO[0]:g} to {UGF_RATIO[1]:g}")
    return misses


# RUN

def run(sizing_path: Path, out: Path, boosted: bool = False) -> dict:
    """One ngspice run of the core at the sizing's check point in out; its figures and op."""
    if not sizing_path.is_file():
        raise SimulationError(f"{sizing_path} is missing")
    try:
        sizing = json.loads(sizing_path.read_text())
    except json.JSONDecodeError as e:
        raise SimulationError(f"{sizing_path}: {e}") from None
    k = kitmod.load()
    lib = k.root / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise SimulationError(f"model library {lib} is missing")
    for n, d in core(sizing).items():
        try:
            k.check_size(d["device"], d["finger"], d["l"])
        except kitmod.KitError as e:
            raise SimulationError(f"{n}: {e}") from None
    text = deck(sizing, lib, boosted)

    try:
        devices.ngspice(out, "core.sp", text, "core", ("op.txt", "ac.txt"))
    except devices.DeviceError as e:
        raise SimulationError(str(e)) from None

    op = read_op(out / "op.txt", sizing)
    check_op(op, sizing)
    return {**measure(out / "ac.txt"), "op": op}
