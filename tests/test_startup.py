import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from flatfold import kit, schematic

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "startup.sp"
NETLIST = ROOT / "build" / "netlist" / "ota.spice"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
END = 30e-6           # s, the transient's length in the deck
LIMIT = 1e-3          # V on every bias net
CORNERS = [c for c in tomllib.loads(LIMITS.read_text())["corner"]]


def run(tmp_path: Path, corner: dict) -> tuple:
    folder = tmp_path / corner["name"]
    folder.mkdir()
    lib = kit.load().root / "libs.tech" / "combined" / "sky130.lib.spice"
    title, rest = DECK.read_text().replace("{vdd}", f"{corner['vdd']:g}").split("\n", 1)
    (folder / "startup.sp").write_text(f"{title}\n.lib {lib} {corner['process']}\n.temp {corner['temp']:g}\n"
                                       f"{NETLIST.read_text()}\n{rest}")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    out = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    errors = re.findall(r"^.*\berror\b.*$", out.stdout + out.stderr, re.I | re.M)
    assert out.returncode == 0 and not errors, f"{corner['name']}: ngspice failed: {errors[:3]}"
    for name in ("startup_op.txt", "startup_tran.txt"):
        assert (folder / name).is_file(), f"{corner['name']}: ngspice wrote no {name}"
    return schematic.startup_error((folder / "startup_op.txt").read_text(),
                                   (folder / "startup_tran.txt").read_text(), END)


def test_every_corner_starts_at_the_dc_point(tmp_path):
    """VDD and IREF ramped from zero bring every bias net within 1 mV of the DC point at each corner of the
    specification, so no replica or reference loop holds a second state."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: make netlist"
    assert {c["name"] for c in CORNERS} == {"tt", "ss", "ff", "sf", "fs"}
    jobs = int(os.environ.get("FLATFOLD_JOBS", "2"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(zip((c["name"] for c in CORNERS), pool.map(lambda c: run(tmp_path, c), CORNERS)))
    print({name: f"{net} {error * 1e3:.3f} mV" for name, (net, error) in found.items()})
    assert all(error <= LIMIT for _, error in found.values()), found


# THE COMPARISON

OP = " v(iref)  v(xdut.xcm)\n 0.5 0.49\n"


def tran(*rows):
    return " time v(iref) v(xdut.xcm)\n" + "".join(" ".join(f"{x:.9g}" for x in r) + "\n" for r in rows)


def test_largest_error_is_named_in_either_order():
    assert schematic.startup_error(OP, tran((0, 0, 0), (END, 0.5011, 0.4905)), END) == \
        ("v(iref)", pytest.approx(1.1e-3))
    assert schematic.startup_error(OP, tran((0, 0, 0), (END, 0.5005, 0.4889)), END) == \
        ("v(xdut.xcm)", pytest.approx(1.1e-3))


def test_just_past_the_limit_and_just_inside():
    _, error = schematic.startup_error(OP, tran((0, 0, 0), (END, 0.5010001, 0.49)), END)
    assert error > LIMIT
    _, error = schematic.startup_error(OP, tran((0, 0, 0), (END, 0.5009999, 0.49)), END)
    assert error <= LIMIT


@pytest.mark.parametrize("op, transient, match", [
    (OP, tran((0, 0, 0), (END / 2, 0.5, 0.49)), "ends at"),
    (OP, " time v(iref)\n0 0\n3e-05 0.5\n", "no column"),
    (OP, " time v(iref) v(xdut.xcm)\n0 0 x\n", "unparsed"),
    (" v(iref)\n", tran((0, 0, 0), (END, 0.5, 0.49)), "a header and a row"),
    (" v(iref) v(xdut.xcm)\n 0.5\n", tran((0, 0, 0), (END, 0.5, 0.49)), "columns"),
])
def test_garbled_or_short_runs_fail(op, transient, match):
    with pytest.raises(schematic.SchematicError, match=match):
        schematic.startup_error(op, transient, END)
