from __future__ import annotations

import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .kit import Kit, KitError

MAGIC_TIMEOUT_S = 600  # a run that does not finish fails; it never passes


class MagicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    device: str      # e.g. pfet_01v8_lvt
    w: float         # one finger's width, um
    l: float         # um
    nf: int
    topc: int = 1    # poly contact above the diffusion
    botc: int = 1    # poly contact below it
    guard: int = 0   # 1: the generator's own device, with its guard ring and metal, for comparison only

    @property
    def cell(self) -> str:
        def num(x: float) -> str:
            return f"{x:.3f}".rstrip("0").rstrip(".").replace(".", "p")
        sides = {(1, 1): "tb", (1, 0): "t", (0, 1): "b", (0, 0): "n"}[(self.topc, self.botc)]
        ring = "_ring" if self.guard else ""
        return f"ff_{self.device}_w{num(self.w)}_l{num(self.l)}_nf{self.nf}_{sides}{ring}"

    def tcl(self) -> str:
        if self.guard:
            params = f"w {self.w:.3f} l {self.l:.3f} m 1 nf {self.nf}"
        else:
            params = (f"w {self.w:.3f} l {self.l:.3f} m 1 nf {self.nf} guard 0 topc {self.topc} "
                      f"botc {self.botc} full_metal 0 viasrc 0 viadrn 0 viagate 0 diffcov 100 polycov 100")
        return (f"draw_device sky130_fd_pr__{self.device} {self.cell} {{{params}}}\n")


_TCL_HEAD = """\
# Written by flatfold.magic: draws devices with Magic's sky130 generators, one GDS each.
proc draw_device {dev cell params} {
    load $cell -silent
    box values 0 0 0 0
    set p [dict merge [sky130::${dev}_defaults] $params]
    set p [sky130::${dev}_check $p]
    sky130::${dev}_draw $p
    gds write $cell.gds
    puts "FLATFOLD DREW $cell"
}
"""


def _run_batch(kit: Kit, devices: list[Device], folder: Path) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "draw.tcl"
    script.write_text(_TCL_HEAD + "".join(d.tcl() for d in devices) + "quit -noprompt\n")
    rc = kit.root / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise KitError(f"Magic start-up file {rc} is missing")
    exe = shutil.which("magic")
    if exe is None:
        raise MagicError("magic is not on PATH")
    try:
        run = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=folder,
                             capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        raise MagicError(f"Magic timed out after {MAGIC_TIMEOUT_S} s in {folder}") from e
    (folder / "magic.log").write_text(run.stdout + run.stderr)
    for d in devices:
        if f"FLATFOLD DREW {d.cell}" not in run.stdout or not (folder / f"{d.cell}.gds").is_file():
            raise MagicError(f"Magic did not draw {d.cell}; see {folder / 'magic.log'}")


def draw(kit: Kit, devices: list[Device], cache: Path, workers: int | None = None) -> dict[Device, Path]:
    """GDS of every device, drawing only those not in the cache; each worker in its own run folder."""
    cache.mkdir(parents=True, exist_ok=True)
    todo = sorted({d for d in devices if not (cache / f"{d.cell}.gds").is_file()}, key=lambda d: d.cell)
    if todo:
        workers = max(1, min(workers or int(os.environ.get("FLATFOLD_JOBS", "2")), len(todo)))
        chunks = [todo[i::workers] for i in range(workers)]
        runs = [cache / "runs" / f"{os.getpid()}_{i}" for i in range(workers)]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            list(pool.map(lambda a: _run_batch(kit, *a), zip(chunks, runs)))
        for chunk, run in zip(chunks, runs):
            for d in chunk:
                os.replace(run / f"{d.cell}.gds", cache / f"{d.cell}.gds")
            shutil.rmtree(run, ignore_errors=True)
    return {d: cache / f"{d.cell}.gds" for d in devices}
