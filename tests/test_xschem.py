import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "xschem" / "twofet"
NETLIST = Path("build/netlist/twofet.spice")
FINGERS = {"XM_pull_up": 6, "XM_pull_down": 4}
PFET = "C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M_pull_up"

# one broken line each, with what the load check reports
GARBLES = {
    "truncated": (PFET, "C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1", "loaded 13 of 14 instances"),
    "unclosed": (PFET, PFET.replace(".sym}", ".sym"), "loaded 12 of 14 instances"),
    "stray": (PFET, "Zq {garbled\n" + PFET, "loaded 13 of 14 instances"),
}


def _project(tmp_path, cells=True):
    root = tmp_path / "project"
    root.mkdir()
    for name in ("Makefile", "xschemrc"):
        shutil.copy(ROOT / name, root / name)
    if cells:
        shutil.copytree(CASE, root / "cells" / "twofet")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    return root, home


def _environment(**extra):
    outer = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")
    return {**{key: value for key, value in os.environ.items() if key not in outer}, **extra}


def _make(root, home, target=str(NETLIST), env=None):
    assert shutil.which("xschem"), "xschem is not on PATH"
    env = _environment() if env is None else env
    return subprocess.run(["make", "-C", str(root), target], env={**env, "HOME": str(home)},
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)


def _netlisted(tmp_path):
    root, home = _project(tmp_path)
    run = _make(root, home)
    assert run.returncode == 0, run.stderr
    return (root / NETLIST).read_text()


def _devices(netlist):
    devices = {}
    for line in netlist.replace("\n+", " ").splitlines():
        if line.startswith(("X", "M")):
            devices[line.split()[0]] = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", line)}
    return devices


def test_subckt_takes_the_symbols_pin_order(tmp_path):
    pins = re.findall(r"^B 5 .*\{name=(\S+)", (CASE / "twofet.sym").read_text(), re.M)
    assert pins != sorted(pins)
    lines = [line for line in _netlisted(tmp_path).splitlines() if line.strip()]
    subckt = [line for line in lines if line.startswith(".subckt")]
    assert subckt == [" ".join([".subckt", "twofet", *pins])]
    assert lines[-1] == ".ends"


def test_devices_carry_fingers_and_strip_geometry(tmp_path):
    devices = _devices(_netlisted(tmp_path))
    assert devices.keys() == FINGERS.keys()
    for name, parameters in devices.items():
        width = float(parameters["w"])
        assert parameters["nf"] == "1", name
        assert int(parameters["mult"]) == int(parameters["m"]) == FINGERS[name], name
        for key in ("ad", "as"):
            assert float(parameters[key]) == pytest.approx(0.145 * width, abs=1e-9), (name, key)
        for key in ("pd", "ps"):
            assert float(parameters[key]) == pytest.approx(width + 0.29, abs=1e-9), (name, key)


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_schematic_leaves_no_netlist(tmp_path, garble):
    old, new, report = GARBLES[garble]
    root, home = _project(tmp_path)
    schematic = root / "cells" / "twofet" / "twofet.sch"
    schematic.write_text(schematic.read_text().replace(old, new, 1))
    (root / NETLIST).parent.mkdir(parents=True)
    (root / NETLIST).write_text(".subckt twofet stale\n.ends\n")
    os.utime(root / NETLIST, (0, 0))
    run = _make(root, home)
    assert run.returncode != 0, f"make exit 0 on the {garble} schematic"
    assert report in run.stderr, f"the load check did not fail the {garble} schematic:\n{run.stderr}"
    assert not (root / NETLIST).exists(), f"a {garble} schematic left a netlist"
    assert not list((root / NETLIST).parent.glob("*.tmp")), f"a {garble} schematic left a temporary netlist"


def test_empty_home_with_xschem_folder(tmp_path):
    root, home = _project(tmp_path)
    env = {"PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"]}
    run = _make(root, home, env=env)
    assert run.returncode == 0, run.stderr
    assert (root / NETLIST).read_text().rstrip().endswith(".ends")
    assert [path.name for path in home.iterdir()] == [".xschem"]


def test_wrong_kit_leaves_no_netlist(tmp_path):
    root, home = _project(tmp_path)
    run = _make(root, home, env=_environment(PDK="nokit"))
    assert run.returncode != 0
    assert "nokit" in run.stderr
    assert not (root / NETLIST).exists()


def test_no_block_folder_makes_nothing(tmp_path):
    root, home = _project(tmp_path, cells=False)
    (root / "cells" / "notes").mkdir(parents=True)
    (root / "cells" / "notes" / "sketch.sch").write_text("")
    run = _make(root, home, target="netlist")
    assert run.returncode == 0, run.stderr
    assert not (root / "build").exists()
