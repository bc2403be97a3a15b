from __future__ import annotations

import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from .. import kit as kitmod
from .. import magic, place
from ..checks.centroid import Matched
from ..checks.rings import Ring
from ..errors import SpecError

ROLES = ("da", "db", "ga", "gb", "s", "body")
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def _swap(row: str) -> str:
    return row.translate(str.maketrans("AB", "BA"))


@dataclass(frozen=True)
class Pair:
    name: str
    device: str
    w: float                 # um, total width of one side (all its fingers)
    l: float                 # um
    fingers: int             # fingers of one side
    pattern: str = "ABBA"    # one row; further rows alternate with A and B exchanged
    rows: int = 1
    dummies: int = 1         # dummy fingers at both ends of every row
    ring: str = "ntap"
    nets: dict = field(default_factory=dict)     # role (da db ga gb s body) -> net name
    current: dict = field(default_factory=dict)  # net -> scheduled current, A
    kit: str = "sky130"

    # VALIDATION

    def row_patterns(self) -> list[str]:
        return [self.pattern if r % 2 == 0 else _swap(self.pattern) for r in range(self.rows)]

    @property
    def appearances(self) -> int:
        return self.rows * self.pattern.count("A")

    @property
    def unit_fingers(self) -> int:
        return self.fingers // self.appearances

    @property
    def w_finger(self) -> float:
        return round(self.w / self.fingers, 6)

    def validate(self, path) -> None:
        def bad(fieldname, msg):
            raise SpecError(path, fieldname, msg)

        if not isinstance(self.name, str) or not NAME.match(self.name):
            bad("name", f"{self.name!r} must be lower case letters, digits and _, starting with a letter")
        if self.kit not in kitmod.KITS:
            bad("kit", f"kit {self.kit!r} is unknown; this library knows: {', '.join(kitmod.KITS)}")
        kit = kitmod.load(self.kit)     # a known kit that is missing on this machine is a kit error
        if self.device not in kitmod.DEVICES:
            bad("device", f"{self.device!r} is not one of {', '.join(kitmod.DEVICES)}")
        for fname in ("w", "l"):
            v = getattr(self, fname)
            if not isinstance(v, (int, float)) or isinstance(v, bool) or v <= 0:
                bad(fname, f"{v!r} must be a positive number of um")
            if not kit.on_grid(v):
                bad(fname, f"{v} um is off the {kit.grid} um grid")
        if not isinstance(self.fingers, int) or isinstance(self.fingers, bool) or self.fingers < 2:
            bad("fingers", f"{self.fingers!r} must be a whole number >= 2")
        if not isinstance(self.rows, int) or isinstance(self.rows, bool) or not 1 <= self.rows <= 8:
            bad("rows", f"{self.rows!r} must be a whole number from 1 to 8")
        if (not isinstance(self.pattern, str) or not re.fullmatch(r"[AB]+", self.pattern)
                or self.pattern.count("A") != self.pattern.count("B")):
            bad("pattern", f"{self.pattern!r} must hold only the letters A and B, as many of each "
                           "(ABBA, BAAB, ABAB ...)")
        n = self.appearances
        if self.fingers % n or (self.fingers // n) % 2:
            bad("fingers", f"{self.fingers} fingers over {n} appearances of each letter: each appearance "
                           f"needs an even number of fingers, so fingers must be a multiple of {2 * n}")
        wf = self.w / self.fingers
        if not kit.on_grid(wf):
            bad("w", f"w/fingers = {wf:g} um is off the {kit.grid} um grid")
        try:
            kit.check_drawn(self.device, wf, self.l)
        except kitmod.KitError as e:
            bad("l" if str(e).startswith("l =") else "w", str(e))
        if not isinstance(self.dummies, int) or isinstance(self.dummies, bool) or not 1 <= self.dummies <= 4:
            bad("dummies", f"{self.dummies!r} must be a whole number from 1 to 4: a matched group has "
                           "dummies at both ends of every row")
        want = "ntap" if self.device.startswith("pfet") else "ptap"
        if self.ring != want:
            bad("ring", f"{self.ring!r}: a {self.device} group takes a {want} ring (its body)")
        if not isinstance(self.nets, dict) or set(self.nets) != set(ROLES):
            bad("nets", f"must name exactly the roles {', '.join(ROLES)}")
        names = list(self.nets.values())
        for v in names:
            if not isinstance(v, str) or not NET.match(v):
                bad("nets", f"{v!r} is not a net name (a letter, then letters, digits and _)")
        if len(set(n.upper() for n in names)) != len(names):
            bad("nets", "two roles share one net")
        if not isinstance(self.current, dict):
            bad("current", "must map nets to currents in A")
        for k, v in self.current.items():
            if k not in names:
                bad("current", f"{k!r} is not one of the pair's nets")
            if not isinstance(v, (int, float)) or isinstance(v, bool) or not 0 < v < 0.1:
                bad("current", f"{k}: {v!r} must be a current in A, 0 < I < 0.1")
        pos = {"A": [], "B": []}
        for r, row in enumerate(self.row_patterns()):
            for x, letter in enumerate(row):
                pos[letter].append((x, r))
        cen = {k: (sum(Fraction(p[0]) for p in v) / len(v), sum(Fraction(p[1]) for p in v) / len(v))
               for k, v in pos.items()}
        if cen["A"] != cen["B"]:
            bad("pattern", f"{self.pattern!r} in {self.rows} row(s) gives A and B different centroids "
                           f"({float(cen['A'][0]):g}, {float(cen['A'][1]):g}) and "
                           f"({float(cen['B'][0]):g}, {float(cen['B'][1]):g}) in unit steps")

    # VIEWS

    def ports(self) -> list[str]:
        return [self.nets[r] for r in ROLES]

    def netlist(self, source: str) -> str:
        k = kitmod.load(self.kit)
        n = self.nets
        model = k.model_name(self.device)
        size = f"w={self.w:g} l={self.l:g} nf={self.fingers}"
        return (f"* Generated by flatfold.primitives.pair from {source}; do not edit.\n"
                f"* pair {self.name}: {self.device}, {self.fingers} fingers a side, {self.pattern} in "
                f"{self.rows} row(s), {self.dummies} dummy finger(s) at each row end (shorted, not listed)\n"
                f".subckt {self.name} {' '.join(self.ports())}\n"
                f"XMA {n['da']} {n['ga']} {n['s']} {n['body']} {model} {size}\n"
                f"XMB {n['db']} {n['gb']} {n['s']} {n['body']} {model} {size}\n"
                f".ends {self.name}\n")

    def matched(self) -> Matched:
        return Matched(drains=(self.nets["da"], self.nets["db"]), source=self.nets["s"], dummies=self.dummies)

    def rings(self) -> list[Ring]:
        return [Ring(self.ring, self.nets["body"])]

    def devices(self) -> list[magic.Device]:
        return place.devices(self)

    # LAYOUT

    def draw(self, gds_of: dict, out_gds: Path) -> None:
        place.draw(self, gds_of, out_gds)
