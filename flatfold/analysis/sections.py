from __future__ import annotations

import re
from pathlib import Path

SECTIONS = ("tt", "ss", "ff", "sf", "fs")

# The corner switch that shifts each device's threshold; the native device shares nfet_01v8_nat's.
SWITCH = {"nfet_01v8_lvt": "nfet_01v8_lvt", "pfet_01v8_lvt": "pfet_01v8_lvt", "nfet_03v3_nvt": "nfet_01v8_nat"}
KIND = {"nfet_01v8_lvt": "nmos", "pfet_01v8_lvt": "pmos", "nfet_03v3_nvt": "nmos"}


class SectionError(ValueError):
    """A parameter file that is missing or does not set a device's threshold shift."""


def parameter_file(root: Path, section: str) -> Path:
    return root / "libs.tech" / "combined" / "continuous" / f"parameters_fet_{section}.spice"


def vth_shift(text: str, device: str) -> float:
    """The section's threshold shift of one device, as its parameter file sets it (V, NMOS sense)."""
    name = f"sw_vth0_sky130_fd_pr__{SWITCH[device]}"
    m = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                  text, re.M)
    if not m:
        raise SectionError(f"no {name} in the parameter file")
    return float(m.group(1)) + float(m.group(2))


def speed(shift: float, kind: str) -> str:
    """fast, slow or typical from a threshold shift; a PMOS model adds delvto to a negative vth0."""
    if shift == 0:
        return "typical"
    faster = shift < 0 if kind == "nmos" else shift > 0
    return "fast" if faster else "slow"


def label(root: Path, section: str) -> dict:
    """Which device is fast, slow or typical in a section, read from the section's own parameter file."""
    path = parameter_file(root, section)
    if not path.is_file():
        raise SectionError(f"parameter file {path} is missing")
    text = path.read_text()
    return {d: speed(vth_shift(text, d), KIND[d]) for d in SWITCH}


def name(labels: dict) -> str:
    """A section's short name by its devices: 'fast N, slow P'."""
    n, p = labels["nfet_01v8_lvt"], labels["pfet_01v8_lvt"]
    if n == p:
        return f"{n} N and P"
    return f"{n} N, {p} P"


def header(lib: Path) -> dict:
    """What the library's own header says of each section: {'sf': ('slow', 'fast')} for N and P."""
    if not lib.is_file():
        raise SectionError(f"model library {lib} is missing")
    # "Slow N/Fast P device", or "Typical N/P device" for both at once
    found = re.findall(r"^\*\s*(\w+)\s+---\s+(\w+)\s+N/(?:(\w+)\s+)?P\b", lib.read_text(), re.M | re.I)
    said = {s: (n.lower(), (p or n).lower()) for s, n, p in found if s in SECTIONS}
    if not said:
        raise SectionError(f"{lib}: no section described in the header")
    return said
