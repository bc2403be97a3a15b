from __future__ import annotations

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit as kitmod
from .devices import POLARITY, STRIP, DeviceError, by_finger, ngspice
from .sections import SECTIONS

VG = (-0.3, 1.8, 0.004)     # sweep of the gate magnitude, V
DIODE = "diode"


@dataclass(frozen=True)
class Geometry:
    """One device as drawn: finger is W per finger in um."""
    device: str
    l: float
    finger: float
    fingers: int
    per_finger: bool = True     # each finger an instance as in the schematic, else total W over nf

    @property
    def w(self) -> float:
        return self.finger * self.fingers

    def check(self, where: str) -> None:
        if self.device not in POLARITY:
            raise DeviceError(f"{where}: device {self.device!r} is not one of {', '.join(POLARITY)}")
        if not (self.l > 0 and self.finger > 0):
            raise DeviceError(f"{where}: l {self.l:g} and finger {self.finger:g} um must be positive")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise DeviceError(f"{where}: {self.fingers!r} fingers, not a whole number of at least 1")
        if not isinstance(self.per_finger, bool):
            raise DeviceError(f"{where}: per_finger {self.per_finger!r} is not True or False")


@dataclass(frozen=True, eq=False)
class Case:
    """A device and the replica that sets its gate at `density` (A/um of the replica), at each bias point."""
    name: str
    device: Geometry
    replica: Geometry
    density: float
    bias: dict          # (section, temp[, label]) -> (device |Vds|, replica |Vds| or "diode")

    def check(self) -> None:
        self.device.check(f"{self.name} device")
        self.replica.check(f"{self.name} replica")
        if not self.density > 0:
            raise DeviceError(f"{self.name}: density {self.density:g} A/um is not positive")
        if not self.bias:
            raise DeviceError(f"{self.name}: no bias points")
        for key, value in self.bias.items():
            where = f"{self.name} at {point_name(key)}"
            if not isinstance(key, tuple) or len(key) not in (2, 3) or key[0] not in SECTIONS:
                raise DeviceError(f"{where}: a point is (section, temp) or (section, temp, label), "
                                  f"section one of {', '.join(SECTIONS)}")
            if len(key) == 3 and not (isinstance(key[2], str) and re.fullmatch(r"[\w.+-]+", key[2])):
                raise DeviceError(f"{where}: label {key[2]!r} is not a short word")
            if not _number(key[1]):
                raise DeviceError(f"{where}: temperature {key[1]!r} is not a number")
            if not (isinstance(value, tuple) and len(value) == 2):
                raise DeviceError(f"{where}: bias is (device |Vds|, replica |Vds| or 'diode')")
            vds, replica = value
            if not _positive(vds) or not (replica == DIODE or _positive(replica)):
                raise DeviceError(f"{where}: bias {value!r} is not a positive |Vds| for each, or a diode replica")


@dataclass(frozen=True)
class Result:
    ratio: float      # device current per um over the replica's density, at the replica's gate voltage
    dv: float         # V, device |Vgs| minus replica |Vgs|, both at the density


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _positive(v) -> bool:
    return _number(v) and v > 0


def point_name(key) -> str:
    if not isinstance(key, tuple):
        return repr(key)
    return " ".join(f"{x:g} C" if isinstance(x, (int, float)) else str(x) for x in key)


# CURVES

@dataclass
class Sweep:
    """|Id| per um of one instance against the gate magnitude."""
    vg: np.ndarray
    density: np.ndarray

    def _rising(self, where: str) -> slice:
        """The end of the sweep over which the current is above zero and rises at every step."""
        falls = np.flatnonzero(np.diff(self.density) <= 0) + 1
        zeros = np.flatnonzero(self.density <= 0) + 1
        start = int(max(falls.max(initial=0), zeros.max(initial=0)))
        if len(self.density) - start < 2:
            raise DeviceError(f"{where}: the current does not rise at the top of the sweep")
        return slice(start, len(self.density))

    def vg_at(self, density: float, where: str) -> float:
        """The gate magnitude at which the current per um is `density`, on log Id."""
        s = self._rising(where)
        ids = self.density[s]
        if not ids[0] <= density <= ids[-1]:
            raise DeviceError(f"{where}: {density:.3g} A/um is outside the swept {ids[0]:.3g} to "
                              f"{ids[-1]:.3g} A/um")
        return float(np.interp(math.log(density), np.log(ids), self.vg[s]))

    def at(self, vg: float, where: str) -> float:
        """Current per um at a gate magnitude, on log Id."""
        s = self._rising(where)
        x = self.vg[s]
        if not x[0] <= vg <= x[-1]:
            raise DeviceError(f"{where}: |Vg| {vg:.4g} V is outside the rising part, {x[0]:.4g} to {x[-1]:.4g} V")
        return float(np.exp(np.interp(vg, x, np.log(self.density[s]))))


def compare(device: Sweep, replica: Sweep, density: float, where: str) -> Result:
    """Device current per um over `density` where the replica carries it, and the gate-voltage error."""
    vg = replica.vg_at(density, f"{where}, replica")
    ratio = device.at(vg, f"{where}, device") / density
    dv = device.vg_at(density, f"{where}, device") - vg
    return Result(ratio, dv)


# DECK

def instance(g: Geometry) -> str:
    """The model call of one geometry, strips of STRIP um shared between fingers."""
    if g.per_finger:
        return by_finger(g.device, g.finger, g.l, g.fingers)
    return _total(g)


def _total(g: Geometry) -> str:
    """The old call of total W over nf, drains inside, whose corner shift takes the total W."""
    drains = (g.fingers + 1) // 2
    sources = g.fingers + 1 - drains
    strip = STRIP * g.finger
    edge = 2 * (g.finger + STRIP)
    return (f"sky130_fd_pr__{g.device} w={g.w:g} l={g.l:g} nf={g.fingers} ad={drains * strip:g} "
            f"as={sources * strip:g} pd={drains * edge:g} ps={sources * edge:g} mult=1")


def pairs(cases: list, section: str, temp: float | None = None):
    """(case, point, device instance, replica instance) at the points of one section, or of one temperature."""
    for i, c in enumerate(cases):
        for j, key in enumerate(c.bias):
            if key[0] == section and (temp is None or key[1] == temp):
                yield c, key, f"xc{i}k{j}d", f"xc{i}k{j}r"


def vector(name: str, device: str) -> str:
    return f"@m.{name}.msky130_fd_pr__{device}[id]"


def _temps(cases: list, section: str) -> list:
    return sorted({key[1] for c in cases for key in c.bias if key[0] == section})


def _tag(t: float) -> str:
    return f"{t:g}".replace("-", "m").replace(".", "p")


def deck(lib: Path, cases: list, section: str) -> str:
    """Every instance of every case at every key of one section, on one swept gate."""
    lines = [f"* replicas against their devices in section {section}", f".lib {lib} {section}", ".temp 27",
             "Vg g 0 0"]
    pmos = any(POLARITY[g.device] < 0 for c in cases for g in (c.device, c.replica))
    if pmos:
        # The PMOS gates follow the swept magnitude with the opposite sign.
        lines.append("Ep gp 0 g 0 -1")
    vectors = []
    for c, key, *names in pairs(cases, section):
        for name, g, v in zip(names, (c.device, c.replica), c.bias[key]):
            sign = POLARITY[g.device]
            gate = "g" if sign > 0 else "gp"
            if v == DIODE:
                drain = gate
            else:
                drain = f"d{name[1:]}"
                lines.append(f"V{name[1:]} {drain} 0 {sign * v:g}")
            lines.append(f"{name} {drain} {gate} 0 0 {instance(g)}")
            vectors.append(vector(name, g.device))
    start, stop, step = VG
    lines += [".control", "set num_threads=1", "save " + " ".join(vectors), "set wr_singlescale",
              "set wr_vecnames"]
    for t in _temps(cases, section):
        lines += [f"option temp={t:g}", f"dc Vg {start:g} {stop:g} {step:g}",
                  f"wrdata t{_tag(t)}.txt " + " ".join(vectors)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text: str, vectors: list, where: str) -> dict:
    """The gate sweep ('v-sweep') and each vector's column of a wrdata table with a names row."""
    rows = [r.split() for r in text.strip().splitlines()]
    if len(rows) < 3:
        raise DeviceError(f"{where}: the sweep wrote {len(rows)} lines")
    head, body = rows[0], rows[1:]
    for n, r in enumerate(body, 2):
        if len(r) != len(head):
            raise DeviceError(f"{where}: unparsed sweep line {n}, {len(r)} fields under {len(head)} names")
    try:
        table = np.array([[float(x) for x in r] for r in body])
    except ValueError as e:
        raise DeviceError(f"{where}: unparsed sweep line: {e}") from None
    col = {name: table[:, i] for i, name in enumerate(head)}
    out = {}
    for v in ["v-sweep", *vectors]:
        if v not in col:
            raise DeviceError(f"{where}: no column {v}")
        out[v] = col[v]
    return out


def results(columns: dict, cases: list, section: str, temp: float) -> dict:
    """name -> key -> Result for the keys of one section and temperature, from parsed columns."""
    vg = columns["v-sweep"]
    out = {}
    for c, key, d, r in pairs(cases, section, temp):
        device = Sweep(vg, np.abs(columns[vector(d, c.device.device)]) / c.device.w)
        replica = Sweep(vg, np.abs(columns[vector(r, c.replica.device)]) / c.replica.w)
        out.setdefault(c.name, {})[key] = compare(device, replica, c.density, f"{c.name} at {point_name(key)}")
    return out


# RUNS

def _run_one(lib: Path, cases: list, section: str, folder: Path) -> dict:
    ngspice(folder, "replicas.sp", deck(lib, cases, section), f"replicas {section}")
    return read(folder, cases, section)


def read(folder: Path, cases: list, section: str) -> dict:
    """name -> point -> Result of one section from the tables that its run wrote in `folder`."""
    found = {}
    for t in _temps(cases, section):
        f = folder / f"t{_tag(t)}.txt"
        if not f.is_file():
            raise DeviceError(f"replicas {section} {t:g} C: ngspice wrote no {f.name}")
        vectors = [vector(n, g.device) for c, _, *names in pairs(cases, section, t)
                   for n, g in zip(names, (c.device, c.replica))]
        columns = parse(f.read_text(), vectors, f"replicas {section} {t:g} C")
        for name, rows in results(columns, cases, section, t).items():
            found.setdefault(name, {}).update(rows)
    return found


def run(k: kitmod.Kit, out: Path, cases: list, jobs: int | None = None) -> dict:
    """name -> point -> Result for every case, one ngspice run for each section that the points name."""
    names = [c.name for c in cases]
    if not cases or len(set(names)) != len(names):
        raise DeviceError(f"cases need distinct names, got {names}")
    for c in cases:
        c.check()
    lib = k.root / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise DeviceError(f"model library {lib} is missing")
    used = [s for s in SECTIONS if any(key[0] == s for c in cases for key in c.bias)]
    jobs = jobs or int(os.environ.get("FLATFOLD_JOBS", "2"))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(lambda s: _run_one(lib, cases, s, out / s), used))
    merged = {c.name: {} for c in cases}
    for rows in found:
        for name, points in rows.items():
            merged[name].update(points)
    return merged
