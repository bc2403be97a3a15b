from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

# The kits this library knows: its name in specifications -> the variant folder under $PDK_ROOT.
KITS = {"sky130": "sky130A"}

# Devices the library may draw; the model subcircuit is sky130_fd_pr__<device>.
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")

# Layout rules (um) used by the placer and router; names are the SKY130 periphery rule names.
RULES = {
    "li.width": 0.17,            # li.1
    "li.space": 0.17,            # li.3
    "mcon.size": 0.17,           # ct.1
    "mcon.space": 0.19,          # ct.2
    "met1.enc_mcon": 0.03,       # ct.4 / m1.4
    "met1.enc_mcon_adj": 0.06,   # m1.5, one of two adjacent sides
    "met1.width": 0.14,          # m1.1
    "met1.space": 0.14,          # m1.2
    "via.size": 0.15,            # via.1a
    "via.space": 0.17,           # via.2
    "met1.enc_via": 0.055,       # via.4a
    "met1.enc_via_adj": 0.085,   # via.5a
    "met2.enc_via": 0.055,       # m2.4
    "met2.enc_via_adj": 0.085,   # m2.5
    "met2.width": 0.14,          # m2.1
    "met2.space": 0.14,          # m2.2
    "via2.size": 0.2,            # via2.1a
    "via2.space": 0.2,           # via2.2
    "met2.enc_via2": 0.04,       # via2.4
    "met2.enc_via2_adj": 0.085,  # via2.4a
    "met3.enc_via2": 0.065,      # m3.4
    "met3.width": 0.3,           # m3.1
    "met3.space": 0.3,           # m3.2
    "licon.size": 0.17,          # licon.1
    "licon.space": 0.17,         # licon.2
    "tap.enc_licon": 0.06,       # licon.5c (on tap, across the ring)
    "li.enc_licon": 0.08,        # li.5, one of two adjacent sides
    "implant.enc_tap": 0.125,    # nsdm.10b / psdm.10b
    "licon.space_psdm": 0.11,    # licon.9, a poly contact to p+ implant
    "nwell.enc_ntap": 0.18,      # nwell.5
}

# The technology LEF under the kit's root: its grid, and the current densities of the electromigration check
TECH_LEF = Path("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")

# Drawing rules of Magic's generator that the placer takes for each device (sky130A.tcl under $PDK_ROOT).
GENERATOR_RULES = ("diff_spacing", "diff_tap_space")


class KitError(ValueError):
    """A kit, model file or model bin that is missing or refuses a size."""


@dataclass(frozen=True)
class Bin:
    index: int
    lmin: float  # um
    lmax: float
    wmin: float
    wmax: float

    def holds(self, w: float, l: float) -> bool:
        # ngspice selects a bin with lmin <= l < lmax and wmin <= w < wmax.
        eps = 1e-9
        return self.lmin - eps <= l < self.lmax - eps and self.wmin - eps <= w < self.wmax - eps


@dataclass
class Kit:
    name: str
    root: Path                      # $PDK_ROOT/<variant>
    grid: float                     # um
    bins: dict = field(default_factory=dict)      # device -> [Bin]
    layers: dict = field(default_factory=dict)    # "met1.drawing" -> (layer, datatype)
    generator: dict = field(default_factory=dict)   # device -> {rule: um} of Magic's generator

    def layer(self, name: str) -> tuple[int, int]:
        if name not in self.layers:
            raise KitError(f"layer {name!r} is not in the kit's layer properties")
        return self.layers[name]

    def model_name(self, device: str) -> str:
        return f"sky130_fd_pr__{device}"

    def check_size(self, device: str, w_finger: float, l: float) -> Bin:
        """The model bin that holds one finger of (w_finger, l); KitError naming the allowed range."""
        if device not in self.bins:
            raise KitError(f"device {device!r} is not one of {', '.join(DEVICES)}")
        found = self._bin(device, w_finger, l)
        if found:
            return found
        bins = self.bins[device]
        lo_l = min(b.lmin for b in bins)
        hi_l = max(b.lmax for b in bins)
        at_l = [b for b in bins if b.lmin - 1e-9 <= l < b.lmax - 1e-9]
        if not at_l:
            raise KitError(f"l = {l:g} um is outside the model bins of {device}: "
                           f"{lo_l:g} <= l < {hi_l:g} um")
        lo_w = min(b.wmin for b in at_l)
        hi_w = max(b.wmax for b in at_l)
        raise KitError(f"w per finger = {w_finger:g} um is outside the model bins of {device} at "
                       f"l = {l:g} um: {lo_w:g} <= w/nf < {hi_w:g} um")

    def on_grid(self, value: float) -> bool:
        n = value / self.grid
        return abs(n - round(n)) < 1e-6

    def drawn(self, size: float) -> float:
        """The size that Magic's generator draws for a gate length or finger width on the grid."""
        # The generator grows each gate and diffusion from its centre by half the size, snapped to the grid
        # with halves rounded up, so every size comes out on twice the grid step: 0.425 um as 0.43 um.
        g = round(self.grid * 1000)
        n = round(size * 1000)
        return (n + g) // (2 * g) * 2 * g / 1000

    def check_drawn(self, device: str, w_finger: float, l: float) -> Bin:
        """The model bin of one finger; KitError outside the bins or where Magic draws another size."""
        found = self.check_size(device, w_finger, l)
        step = 2 * self.grid
        for what, v in (("l", l), ("w per finger", w_finger)):
            d = self.drawn(v)
            if abs(d - v) < 1e-9:
                continue

            def bin_at(x: float) -> Bin | None:
                return self._bin(device, w_finger, x) if what == "l" else self._bin(device, x, l)

            near = [f"{x:g}" for x in sorted({d, d - step if d > v else d + step}) if bin_at(x)]
            there = bin_at(d)
            moved = ", outside the model bins" if there is None else (
                f", in another model bin than {v:g} um" if there != found else "")
            raise KitError(f"{what} = {v:g} um is drawn {d:g} um by Magic's generator{moved}: it draws sizes in "
                           f"steps of {step:g} um, and the nearest sizes drawn exactly are {' and '.join(near)} um")
        return found

    def _bin(self, device: str, w_finger: float, l: float) -> Bin | None:
        return next((b for b in self.bins.get(device, ()) if b.holds(w_finger, l)), None)

    def diff_space(self, device: str) -> float:
        """um between separate diffusions of the device, for its own oxide."""
        return self.generator[device]["diff_spacing"]

    def tap_space(self, device: str) -> float:
        """um from the device's diffusion to a tap."""
        rules = self.generator[device]
        return rules.get("diff_tap_space", rules["diff_spacing"])


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    if not Path(root).is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    return Path(root)


def _model_files(lib: Path) -> list[Path]:
    """The files that section tt of the combined library includes."""
    if not lib.is_file():
        raise KitError(f"model library {lib} is missing")
    text = lib.read_text()
    m = re.search(r"^\.lib\s+tt\s*$(.*?)^\.endl\s+tt", text, re.M | re.S)
    if not m:
        raise KitError(f"{lib}: no section 'tt'")
    files = []
    for inc in re.findall(r"^\.include\s+(\S+)", m.group(1), re.M):
        p = lib.parent / inc.strip('"')
        if not p.is_file():
            raise KitError(f"{lib}: included model file {p} is missing")
        files.append(p)
    return files


_NUM = r"([-+0-9.eE]+)"


def parse_bins(text: str, device: str) -> list[Bin]:
    """Bins of one device from the text of a model file that defines its subcircuit."""
    m = re.search(r"^\.subckt\s+sky130_fd_pr__%s\s.*?^\.ends" % re.escape(device), text, re.M | re.S)
    if not m:
        return []
    body = m.group(0)
    inst = re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body, re.M)
    if not inst:
        raise KitError(f"subcircuit sky130_fd_pr__{device} has no transistor line")
    base = inst.group(1)
    bins = []
    for mm in re.finditer(r"^\.model\s+%s\.(\d+)\s+\w+\s*(.*?)(?=^\.model|\Z)" % re.escape(base), body,
                          re.M | re.S):
        head = mm.group(2)[:400]
        vals = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            k = re.search(r"\b%s\s*=\s*%s" % (key, _NUM), head)
            if not k:
                raise KitError(f"model {base}.{mm.group(1)} has no {key}")
            vals[key] = float(k.group(1)) * 1e6
        bins.append(Bin(int(mm.group(1)), **vals))
    if not bins:
        raise KitError(f"subcircuit sky130_fd_pr__{device} has no binned models of {base}")
    return sorted(bins, key=lambda b: (b.lmin, b.wmin))


def _parse_lyp(path: Path) -> dict:
    if not path.is_file():
        raise KitError(f"layer properties {path} are missing")
    layers = {}
    for name, num, dt in re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", path.read_text()):
        layers[name] = (int(num), int(dt))
    if "met1.drawing" not in layers:
        raise KitError(f"{path}: no met1.drawing layer")
    return layers


def _parse_tlef(path: Path) -> float:
    """The manufacturing grid of the kit's technology LEF, um."""
    if not path.is_file():
        raise KitError(f"technology LEF {path} is missing")
    g = re.search(r"^\s*MANUFACTURINGGRID\s+%s\s*;" % _NUM, path.read_text(), re.M)
    if not g:
        raise KitError(f"{path}: no MANUFACTURINGGRID")
    return float(g.group(1))


def _parse_generator(path: Path) -> dict:
    """Each device's drawing rules in Magic's generator: the kit's ruleset with the device's own values over it."""
    if not path.is_file():
        raise KitError(f"Magic's device generator {path} is missing")
    text = path.read_text()
    base = {k: float(v) for k, v in re.findall(r"^\s*dict set ruleset\s+(\w+)\s+%s" % _NUM, text, re.M)}
    if "diff_spacing" not in base:
        raise KitError(f"{path}: no diff_spacing in the generator's ruleset")
    rules = {}
    for dev in DEVICES:
        m = re.search(r"^proc sky130::sky130_fd_pr__%s_draw \{parameters\} \{\s*set newdict \[dict create(.*?)\]"
                      % re.escape(dev), text, re.M | re.S)
        if not m:
            raise KitError(f"{path}: no drawing procedure for sky130_fd_pr__{dev}")
        words = m.group(1).replace("\\\n", " ").split()
        own = dict(zip(words[::2], words[1::2]))
        rules[dev] = dict(base)
        for k in GENERATOR_RULES:
            if k in own:
                try:
                    rules[dev][k] = float(own[k])
                except ValueError:
                    raise KitError(f"{path}: {k} of sky130_fd_pr__{dev} is {own[k]!r}, not a number") from None
    return rules


@lru_cache(maxsize=None)
def load(name: str = "sky130") -> Kit:
    if name not in KITS:
        raise KitError(f"kit {name!r} is unknown; this library knows: {', '.join(KITS)}")
    root = pdk_root() / KITS[name]
    if not root.is_dir():
        raise KitError(f"kit {name!r}: {root} is missing")
    lib = root / "libs.tech" / "combined" / "sky130.lib.spice"
    files = _model_files(lib)
    bins = {}
    for dev in DEVICES:
        for f in files:
            text = f.read_text()
            if f"sky130_fd_pr__{dev} " in text or f"sky130_fd_pr__{dev}\n" in text:
                found = parse_bins(text, dev)
                if found:
                    bins[dev] = found
                    break
        if dev not in bins:
            raise KitError(f"no model of sky130_fd_pr__{dev} in the files of {lib}")
    grid = _parse_tlef(root / TECH_LEF)
    layers = _parse_lyp(root / "libs.tech" / "klayout" / "tech" / "sky130A.lyp")
    generator = _parse_generator(root / "libs.tech" / "magic" / "sky130A.tcl")
    return Kit(name=name, root=root, grid=grid, bins=bins, layers=layers, generator=generator)
