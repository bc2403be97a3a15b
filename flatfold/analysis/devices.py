from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit as kitmod
from .sections import SECTIONS

TEMPS = (-40.0, 27.0, 125.0)
LENGTHS = {"nfet_01v8_lvt": (0.35, 0.5, 1.0), "pfet_01v8_lvt": (0.35, 0.5, 0.75, 1.0), "nfet_03v3_nvt": (0.5,)}
POLARITY = {"nfet_01v8_lvt": 1, "pfet_01v8_lvt": -1, "nfet_03v3_nvt": 1}
MODES = ("vds150", "vds300", "vds450", "diode")   # |Vds| 0.15, 0.3 and 0.45 V, and drain on gate
VGS = (-0.5, 1.26, 0.005)              # sweep of |Vgs|, V
FINGER_W = 4.0                           # um, inside one model bin of every device at every length
FINGERS = 2
STRIP = 0.29                             # um, source and drain strip between gate and diffusion edge
QUANTITIES = ("id", "gm", "gds", "gmbs", "vdsat", "vth", "cgg", "cdd", "capbd", "css", "capbs")


class DeviceError(RuntimeError):
    """A device sweep that could not run or whose output could not be read."""


@dataclass(frozen=True)
class Op:
    """One device's operating point per um of width, read off a sweep at |Vgs|."""
    vgs: float        # V, magnitude
    id: float         # A/um
    gm_id: float      # 1/V
    vdsat: float      # V, magnitude
    vth: float        # V, in the NMOS sense: positive for an enhancement PMOS
    gm_gds: float
    cgg: float        # F/um
    cdd: float        # F/um, intrinsic plus junction
    css: float        # F/um, seen at the source with gate and drain held, intrinsic plus junction
    gmb_gm: float = 0.0   # body transconductance over gm


@dataclass
class Curve:
    device: str
    l: float
    section: str
    temp: float
    mode: str
    vgs: np.ndarray
    data: dict          # quantity -> array, per um for currents and capacitances
    memo: dict = field(default_factory=dict, repr=False, compare=False)

    def _rising(self) -> slice:
        """The part of the sweep where the current rises, from leakage up."""
        i = self.data["id"]
        # A diode conducts backwards at negative Vgs, so its current rises only after its least value.
        start = max(int(np.argmax(i > 1e-12)), int(np.argmin(i)))
        return slice(start, len(i))

    def at_current(self, id_per_um: float) -> Op:
        if id_per_um not in self.memo:
            self.memo[id_per_um] = self._at_current(id_per_um)
        return self.memo[id_per_um]

    def _at_current(self, id_per_um: float) -> Op:
        s = self._rising()
        ids = self.data["id"][s]
        if not ids[0] <= id_per_um <= ids[-1]:
            raise DeviceError(f"{self.device} L {self.l} at {self.section} {self.temp:g} C {self.mode}: "
                              f"{id_per_um:.3g} A/um is outside the swept {ids[0]:.3g} to {ids[-1]:.3g} A/um")
        x = np.log(ids)
        v = float(np.interp(np.log(id_per_um), x, self.vgs[s]))
        return self.at_vgs(v)

    def at_vgs(self, vgs: float) -> Op:
        d = {k: float(np.interp(vgs, self.vgs, a)) for k, a in self.data.items()}
        return Op(vgs=vgs, id=d["id"], gm_id=d["gm"] / d["id"], vdsat=d["vdsat"], vth=d["vth"],
                  gm_gds=d["gm"] / d["gds"], cgg=d["cgg"], cdd=d["cdd"] + d["capbd"], css=d["css"] + d["capbs"], gmb_gm=d["gmbs"] / d["gm"])

    def gm_id_max(self) -> float:
        s = self._rising()
        return float(np.max(self.data["gm"][s] / self.data["id"][s]))


# DECK

def by_finger(device: str, finger: float, l: float, count: int) -> str:
    """The model call of `count` fingers as the schematic draws them, one finger with shared strips, times count."""
    area = STRIP / 2 * finger
    edge = finger + STRIP
    # The kit's mult only divides the mismatch, so m as well gives the instance the current of every finger.
    return (f"sky130_fd_pr__{device} w={finger:g} l={l:g} nf=1 ad={area:g} as={area:g} pd={edge:g} ps={edge:g} "
            f"nrd=0 nrs=0 sa=0 sb=0 sd=0 mult={count} m={count}")


def _instance(device: str, l: float) -> str:
    return by_finger(device, FINGER_W, l, FINGERS)


def _name(device: str, l: float, mode: str) -> str:
    return f"x{mode}_{int(round(l * 1000))}"


def deck(lib: Path, device: str, section: str) -> str:
    sign = POLARITY[device]
    lines = [f"* device sweep of {device} in section {section}",
             f".lib {lib} {section}", ".temp 27", "Vg g 0 0",
             f"Vd150 d150 0 {sign * 0.15:g}", f"Vd300 d300 0 {sign * 0.3:g}", f"Vd450 d450 0 {sign * 0.45:g}"]
    drains = {"vds150": "d150", "vds300": "d300", "vds450": "d450", "diode": "g"}
    vectors = []
    for l in LENGTHS[device]:
        for mode in MODES:
            x = _name(device, l, mode)
            lines.append(f"{x} {drains[mode]} g 0 0 {_instance(device, l)}")
            vectors += [f"@m.{x}.msky130_fd_pr__{device}[{q}]" for q in QUANTITIES]
    start, stop, step = VGS
    lines += [".control", "set num_threads=1", "save " + " ".join(vectors), "set wr_singlescale",
              "set wr_vecnames"]
    for t in TEMPS:
        lines += [f"option temp={t:g}", f"dc Vg {sign * start:g} {sign * stop:g} {sign * step:g}",
                  f"wrdata t{_tag(t)}.txt " + " ".join(vectors)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _tag(t: float) -> str:
    return f"m{int(-t)}" if t < 0 else f"{int(t)}"


def parse(text: str, device: str, section: str, temp: float) -> list[Curve]:
    rows = [r.split() for r in text.strip().splitlines()]
    if len(rows) < 3:
        raise DeviceError(f"{device} {section} {temp:g} C: the sweep wrote {len(rows)} lines")
    head, body = rows[0], rows[1:]
    try:
        table = np.array([[float(x) for x in r] for r in body])
    except ValueError as e:
        raise DeviceError(f"{device} {section} {temp:g} C: unparsed sweep line: {e}") from None
    if table.shape[1] != len(head):
        raise DeviceError(f"{device} {section} {temp:g} C: {table.shape[1]} columns under {len(head)} names")
    col = {name: table[:, i] for i, name in enumerate(head)}
    sign = POLARITY[device]
    w = FINGER_W * FINGERS
    curves = []
    for l in LENGTHS[device]:
        for mode in MODES:
            x = _name(device, l, mode)
            data = {}
            for q in QUANTITIES:
                key = f"@m.{x}.msky130_fd_pr__{device}[{q}]"
                if key not in col:
                    raise DeviceError(f"{device} {section} {temp:g} C: no column {key}")
                v = col[key]
                data[q] = np.abs(v) if q == "id" else v
            for q in ("id", "gm", "gds", "gmbs", "cgg", "cdd", "capbd", "css", "capbs"):
                data[q] = data[q] / w
            curves.append(Curve(device, l, section, temp, mode, sign * col["v-sweep"], data))
    return curves


# RUNS

def ngspice(folder: Path, name: str, text: str, where: str, outputs: tuple = ("t*.txt",)) -> None:
    """One batch run of the deck `text` as `name` in `folder`, its old outputs removed first; DeviceError
    naming `where` if it cannot run, times out or reports an error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    # Bin the models on W/NF, as signoff's ngspice does.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    for pattern in outputs:
        for old in folder.glob(pattern):
            old.unlink()
    try:
        out = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                             timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise DeviceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DeviceError(f"{where}: ngspice did not finish in 600 s") from None
    log = out.stdout + out.stderr
    (folder / "ngspice.log").write_text(log)
    if out.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", log, re.M):
        raise DeviceError(f"{where}: ngspice failed, see {folder / 'ngspice.log'}")


def _run_one(lib: Path, device: str, section: str, folder: Path) -> list[Curve]:
    ngspice(folder, "sweep.sp", deck(lib, device, section), f"{device} {section}")
    curves = []
    for t in TEMPS:
        f = folder / f"t{_tag(t)}.txt"
        if not f.is_file():
            raise DeviceError(f"{device} {section} {t:g} C: ngspice wrote no {f.name}")
        curves += parse(f.read_text(), device, section, t)
    return curves


def sweep(k: kitmod.Kit, out: Path, jobs: int | None = None) -> dict:
    """Every device, length, section, temperature and mode, keyed (device, l, section, temp, mode)."""
    lib = k.root / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise DeviceError(f"model library {lib} is missing")
    runs = [(d, s) for d in LENGTHS for s in SECTIONS]
    jobs = jobs or int(os.environ.get("FLATFOLD_JOBS", "2"))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = pool.map(lambda r: _run_one(lib, r[0], r[1], out / f"{r[0]}_{r[1]}"), runs)
        return {(c.device, c.l, c.section, c.temp, c.mode): c for cs in found for c in cs}

