from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flatfold import kit as kitmod  # noqa: E402

SIZING = Path("build/analysis/sizing.json")
RAILS = {"nfet_01v8_lvt": "0", "pfet_01v8_lvt": "vdd", "nfet_03v3_nvt": "0"}   # body of each device
CORE = {"M_tail": 1, "M_in": 2, "M_src": 2, "M_casc_p": 2, "M_casc_n": 2, "M_sink": 2}   # copies
SIDES = {"p": "in_n", "n": "in_p"}   # each output and the input whose pair device folds into it
STRIP = 0.145         # um2 of a shared source or drain strip per um of finger width
EDGE = 0.29           # um of strip edge beside the finger's width
SECTION, VDD, TEMP = "tt", 1.2, 27.0
LOAD = 1e-12          # F on each output
STEP = 1.0            # V, differential
DELAY, RISE = 5e-9, 0.1e-9
STOP = 300e-9
GATE = 0.45           # V, the held gates' first guess from their sources
HOLD = 1.0            # F on each held gate
CHOKE = 1e12          # H
BIAS = 1e9            # ohm from each input to VINCM; at 1e12 SPARSE 1.3 finds no op with the chokes
SWEEP = (1.0, 1e11, 40)   # Hz from, Hz to, points a decade
ANALYSES = ("tran", "op", "ac")
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")
TAIL = 5e-9           # s, the end of the run over which the final value is averaged
BAND = 0.5e-3         # V around the final value


class ProxyError(RuntimeError):
    """A sizing, kit or waveform that the proxy cannot be made or measured from."""


# SIZING

def _number(where: str, value, positive: bool = True) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProxyError(f"{where} must be a number, got {value!r}")
    if positive and value <= 0:
        raise ProxyError(f"{where} must be positive, got {value!r}")
    return float(value)


def _whole(where: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ProxyError(f"{where} must be a whole number of at least 1, got {value!r}")
    return value


def load(path: Path) -> dict:
    """The sizing at path with its devices and bench figures checked."""
    if not path.is_file():
        raise ProxyError(f"{path} is missing: run `make analysis`")
    try:
        sizing = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise ProxyError(f"{path}: not JSON: {e}") from None
    if not isinstance(sizing, dict) or not isinstance(sizing.get("devices"), list) or not sizing["devices"]:
        raise ProxyError(f"{path}: no list of devices")
    try:
        for key in ("vcm", "v_fold", "v_source", "ip", "ib", "cs"):
            _number(f"{path}: {key}", sizing[key])
        _number(f"{path}: i_an", sizing["i_an"], positive=False)
    except (KeyError, TypeError) as e:
        raise ProxyError(f"{path}: no {e}") from None

    names = set()
    for i, d in enumerate(sizing["devices"]):
        if not isinstance(d, dict) or not isinstance(d.get("name"), str) or not d["name"]:
            raise ProxyError(f"{path}: device {i} has no name")
        where = f"{path}: {d['name']}"
        if d["name"] in names:
            raise ProxyError(f"{where} is named twice")
        names.add(d["name"])
        if d.get("device") not in RAILS:
            raise ProxyError(f"{where}: device {d.get('device')!r} is not one of {', '.join(RAILS)}")
        for key in ("l", "finger"):
            _number(f"{where} {key}", d.get(key))
        _number(f"{where} current", d.get("current"), positive=False)
        if d["current"] < 0:
            raise ProxyError(f"{where} current must not be negative, got {d['current']!r}")
        _whole(f"{where} fingers", d.get("fingers"))
        _whole(f"{where} count", d.get("count"))
        if not isinstance(d.get("copies", ""), str):
            raise ProxyError(f"{where}: copies must be a device name or empty, got {d['copies']!r}")
    for d in sizing["devices"]:
        if d.get("copies") and d["copies"] not in names:
            raise ProxyError(f"{path}: {d['name']} copies {d['copies']}, which the sizing does not hold")
    for name, count in CORE.items():
        d = next((d for d in sizing["devices"] if d["name"] == name), None)
        if d is None:
            raise ProxyError(f"{path}: the core's {name} is missing")
        if d["count"] != count:
            raise ProxyError(f"{path}: {name} count must be {count}, got {d['count']}")
    return sizing


def check_sizes(sizing: dict, k: kitmod.Kit) -> None:
    for d in sizing["devices"]:
        try:
            k.check_size(d["device"], d["finger"], d["l"])
        except kitmod.KitError as e:
            raise ProxyError(f"{d['name']}: {e}") from None


# COUNT

def count(sizing: dict) -> int:
    """Instances of the proxy, one a finger of the sizing."""
    return sum(d["fingers"] * d["count"] for d in sizing["devices"])


# DECK

def _fingers(d: dict, tag: str, drain: str, gate: str, source: str, body: str) -> list:
    w = d["finger"]
    geometry = f"w={w:g} l={d['l']:g} nf=1 ad={STRIP * w:g} as={STRIP * w:g} pd={w + EDGE:g} ps={w + EDGE:g} mult=1"
    return [f"x{tag}_{i} {drain} {gate} {source} {body} sky130_fd_pr__{d['device']} {geometry}"
            for i in range(1, d["fingers"] + 1)]


def _control(analysis: str, step: float) -> list:
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    if analysis == "tran":
        lines += [f"tran {step:g} {STOP:g} 0 {step:g}", "wrdata tran.txt v(out_p) v(out_n)"]
    elif analysis == "op":
        lines += ["op", "print v(out_p) v(out_n) v(fold_p) v(source_p) v(tail) v(incm) v(cmc) v(gate_sink) "
                        "v(gate_tail)"]
    else:
        start, stop, points = SWEEP
        lines += [f"ac dec {points} {start:g} {stop:g}", "wrdata ac.txt v(out_p) v(out_n)"]
    return lines + ["rusage everything", ".endc", ".end", ""]


def models(lib: Path, section: str = SECTION) -> list:
    """The parameter and include cards of one section of the kit's model library, with whole paths."""
    if not lib.is_file():
        raise ProxyError(f"model library {lib} is missing")
    found = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", lib.read_text(), re.M | re.S)
    if not found:
        raise ProxyError(f"{lib}: no section {section!r}")
    cards = []
    for line in found.group(1).splitlines():
        words = [w.strip("\"'") for w in line.split()]
        if line.startswith(".lib ") and len(words) == 3:
            cards += models(lib.parent / words[1], words[2])
        elif line.startswith(".include ") and len(words) == 2:
            path = lib.parent / words[1]
            if not path.is_file():
                raise ProxyError(f"{lib}: section {section} includes {path}, which is missing")
            cards.append(f".include {path}")
        elif line.startswith("."):
            cards.append(line.strip())
    return cards


def deck(sizing: dict, cards: list, analysis: str = "tran", step: float = 50e-12, klu: bool = False,
         source: str = str(SIZING)) -> str:
    """The flat proxy: one instance a finger, the core folded and held at the sizing's bias, every other device
    of the sizing a diode at its current, and a 1 V differential step into a capacitive loop of gain -1."""
    if analysis not in ANALYSES:
        raise ProxyError(f"analysis {analysis!r} is not one of {', '.join(ANALYSES)}")
    devices = {d["name"]: d for d in sizing["devices"]}
    vcm = sizing["vcm"]
    sink = 2 * (sizing["ip"] + sizing["ib"] + sizing["i_an"])
    run = f" ({sizing['run']})" if isinstance(sizing.get("run"), str) else ""
    lines = [f"OTA per-finger proxy, generated by benches/proxy.py from {source}{run}; do not edit",
             f"* {count(sizing)} instances, one a finger of the sizing",
             f"* models: section {SECTION} of the kit's combined library", *cards, f".temp {TEMP:g}"]
    if klu:
        lines.append(".options klu")
    lines.append("")

    lines += ["* SUPPLY AND LOOP", f"Vdd vdd 0 {VDD:g}"]
    half = STEP / 2
    for side, other, sign, phase in (("p", "n", 1, 0), ("n", "p", -1, 180)):
        lines += [f"Vdrive_{side} drive_{side} 0 dc 0 ac {half:g} {phase} "
                  f"pulse(0 {sign * half:g} {DELAY:g} {RISE:g} {RISE:g} 1 2)",
                  f"Cs_{side} drive_{side} in_{side} {sizing['cs']:g}",
                  f"Cf_{side} out_{other} in_{side} {sizing['cs']:g}",
                  f"Rbias_{side} in_{side} incm {BIAS:g}",
                  f"Cload_{side} out_{side} 0 {LOAD:g}"]
    lines.append("")

    lines.append("* CORE")
    lines.append("Vtail vdd tail_top 0")
    lines += _fingers(devices["M_tail"], "m_tail", "tail", "gate_tail", "tail_top", "vdd")
    for side, gate in SIDES.items():
        lines += _fingers(devices["M_in"], f"m_in_{side}", f"fold_{side}", gate, "tail", "tail")
        lines += _fingers(devices["M_src"], f"m_src_{side}", f"source_{side}", "cmc", "vdd", "vdd")
        lines += _fingers(devices["M_casc_p"], f"m_casc_p_{side}", f"out_{side}", f"gate_p_{side}",
                          f"source_{side}", "vdd")
        lines += _fingers(devices["M_casc_n"], f"m_casc_n_{side}", f"out_{side}", f"gate_n_{side}",
                          f"fold_{side}", "0")
        lines += _fingers(devices["M_sink"], f"m_sink_{side}", f"fold_{side}", "gate_sink", "sink_foot", "0")
    lines += ["Vsink sink_foot 0 0", ""]

    lines.append("* BOOSTER AND BIAS BRANCHES")
    for name, d in devices.items():
        if name in CORE:
            continue
        rail = RAILS[d["device"]]
        other = "vdd" if rail == "0" else "0"
        for c in range(1, d["count"] + 1):
            node = f"{name.lower()}_{c}"
            if d["current"] == 0:
                lines += _fingers(d, node, rail, other, rail, rail)
                continue
            lines += _fingers(d, node, node, node, rail, rail)
            lines.append(f"I{node} {other} {node} {d['current']:g}" if rail == "0" else
                         f"I{node} {node} 0 {d['current']:g}")
    lines.append("")

    # The op pins the folding nodes, the sources' drains, the outputs (-0.5 V differential around VCM) and the
    # pair's common source (midway between VDD and the folding nodes), and finds every gate that holds them, or
    # that gives a sensed current its target, with its 1 F capacitor open. The gates and the inputs' common mode
    # then stay put. A choke pins a node in the op and lets it go at every frequency of the sweep. In the
    # transient a choke of 1e12 H upsets SPARSE 1.3, which moved the outputs before the step and ended up to
    # 0.74 V from KLU, so there a B source pins the node at time 0 only.
    lines.append("* HELD GATES")
    lines += [f"Itail gate_tail 0 {2 * sizing['ip']:g}", "Ftail 0 gate_tail Vtail 1",
              f"Isink 0 gate_sink {sink:g}", "Fsink gate_sink 0 Vsink 1"]
    pins = [("tail", "incm", (VDD + sizing["v_fold"]) / 2)]
    for side, out in (("p", vcm - half / 2), ("n", vcm + half / 2)):
        pins += [(f"fold_{side}", f"gate_n_{side}", sizing["v_fold"]),
                 (f"source_{side}", f"gate_p_{side}", sizing["v_source"]), (f"out_{side}", "cm_hold", out)]
    for pinned, held, volts in pins:
        ref = f"{pinned}_ref"
        pin = (f"Lpin_{pinned} {ref} {pinned} {CHOKE:g}" if analysis == "ac" else
               f"Bpin_{pinned} {pinned} {ref} i = v({pinned}, {ref}) * (1 - u(time))")
        lines += [f"Vpin_{pinned} {ref} 0 {volts:g}", pin, f"Fpin_{pinned} {held} 0 Vpin_{pinned} 1"]
    held = ("gate_tail", "gate_sink", "incm", "cm_hold", *(f"gate_{k}_{s}" for k in "np" for s in SIDES))
    lines += [f"C{h} {h} 0 {HOLD:g}" for h in held]
    lines.append(f"Ecmc cmc 0 poly(3) out_p 0 out_n 0 cm_hold 0 {-vcm:g} 0.5 0.5 1")
    guess = {"gate_tail": VDD - GATE, "gate_sink": GATE, "incm": (VDD + sizing["v_fold"]) / 2 - GATE,
             "cm_hold": VDD - GATE}
    for side in SIDES:
        guess |= {f"gate_n_{side}": sizing["v_fold"] + GATE, f"gate_p_{side}": sizing["v_source"] - GATE}
    lines += [".nodeset " + " ".join(f"v({n})={v:g}" for n, v in guess.items()), ""]

    return "\n".join(lines + _control(analysis, step))


def write(sizing_path: Path, out: Path, analysis: str = "tran", step: float = 50e-12, klu: bool = False) -> int:
    """The deck and its .spiceinit in the folder out; the proxy's count of instances."""
    sizing = load(sizing_path)
    try:
        k = kitmod.load()
    except kitmod.KitError as e:
        raise ProxyError(f"kit: {e}") from None
    # Write the section's cards out, as signoff does: ngspice-45 takes 9 s to read it through .lib and
    # 0.27 s through its own files, which would hide the proxy's analysis in its set-up.
    cards = models(k.root / "libs.tech" / "combined" / "sky130.lib.spice")
    check_sizes(sizing, k)
    text = deck(sizing, cards, analysis, step, klu, str(sizing_path))
    out.mkdir(parents=True, exist_ok=True)
    (out / "proxy.sp").write_text(text)
    (out / ".spiceinit").write_text("\n".join(["* generated by benches/proxy.py", *SPICEINIT, ""]))
    return count(sizing)


# SETTLING

def settle(path: Path) -> dict:
    """Final differential output (mean of the last TAIL) and the last time after the step's 50% point that the
    output leaves BAND around it, linear between time points; the run's end if it never enters."""
    if not path.is_file():
        raise ProxyError(f"{path} is missing")
    rows = path.read_text().strip().splitlines()
    if len(rows) < 3 or rows[0].split()[:1] != ["time"]:
        raise ProxyError(f"{path}: a header of time and the outputs, then two rows at least, were expected")
    try:
        table = np.array([[float(v) for v in r.split()] for r in rows[1:]])
    except ValueError as e:
        raise ProxyError(f"{path}: unparsed line: {e}") from None
    if table.ndim != 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise ProxyError(f"{path}: every row must hold time, out_p and out_n as finite numbers")
    t, v = table[:, 0], table[:, 1] - table[:, 2]
    if np.any(np.diff(t) <= 0):
        raise ProxyError(f"{path}: the times do not rise")
    start = DELAY + RISE / 2
    if t[-1] - TAIL <= start:
        raise ProxyError(f"{path}: the run ends at {t[-1]:g} s, before its last {TAIL:g} s clear the step")

    final = float(np.mean(v[t >= t[-1] - TAIL]))
    error = np.abs(v - final)
    outside = np.nonzero((t >= start) & (error > BAND))[0]
    if not len(outside):
        last = start
    elif outside[-1] == len(t) - 1:
        last = float(t[-1])
    else:
        i = outside[-1]
        last = float(t[i] + (error[i] - BAND) / (error[i] - error[i + 1]) * (t[i + 1] - t[i]))
    return {"final": final, "t_settle": last - start, "points": len(t)}


# COMMAND

def main(argv: list | None = None) -> int:
    p = argparse.ArgumentParser(prog="benches/proxy.py")
    sub = p.add_subparsers(dest="command", required=True)
    w = sub.add_parser("write", help="the proxy's deck and .spiceinit in a run folder")
    w.add_argument("--sizing", type=Path, default=SIZING)
    w.add_argument("--out", type=Path, default=Path("build/proxy"))
    w.add_argument("--analysis", choices=ANALYSES, default="tran")
    w.add_argument("--step", type=float, default=50e-12, help="maximum time step, s")
    w.add_argument("--klu", action="store_true")
    s = sub.add_parser("settle", help="final value and settling time of a run's tran.txt")
    s.add_argument("table", type=Path)
    args = p.parse_args(argv)
    try:
        if args.command == "write":
            n = write(args.sizing, args.out, args.analysis, args.step, args.klu)
            print(f"{args.out / 'proxy.sp'}: {n} instances")
        else:
            found = settle(args.table)
            print(f"final = {found['final']:.6f}\nt_settle_ns = {found['t_settle'] * 1e9:.3f}\n"
                  f"points = {found['points']}")
    except ProxyError as e:
        print(f"proxy: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
