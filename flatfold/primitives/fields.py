from __future__ import annotations

import re
from fractions import Fraction

from .. import kit as kitmod
from ..errors import SpecError

NAME = re.compile(r"^[a-z][a-z0-9_]*$")
NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class Fields:
    """Checks of the fields that every primitive spec shares, each raising SpecError on the field it names."""

    def __init__(self, spec, path):
        self.spec, self.path = spec, path

    def bad(self, fieldname: str, msg: str):
        raise SpecError(self.path, fieldname, msg)

    def name(self) -> None:
        v = self.spec.name
        if not isinstance(v, str) or not NAME.match(v):
            self.bad("name", f"{v!r} must be lower case letters, digits and _, starting with a letter")

    def kit(self) -> kitmod.Kit:
        if self.spec.kit not in kitmod.KITS:
            self.bad("kit", f"kit {self.spec.kit!r} is unknown; this library knows: {', '.join(kitmod.KITS)}")
        return kitmod.load(self.spec.kit)     # a known kit that is missing on this machine is a kit error

    def device(self, fieldname: str) -> str:
        v = getattr(self.spec, fieldname)
        if v not in kitmod.DEVICES:
            self.bad(fieldname, f"{v!r} is not one of {', '.join(kitmod.DEVICES)}")
        return v

    def whole(self, fieldname: str, low: int, high: int | None = None, why: str = "") -> int:
        v = getattr(self.spec, fieldname)
        if not isinstance(v, int) or isinstance(v, bool) or v < low or (high is not None and v > high):
            span = f">= {low}" if high is None else f"from {low} to {high}"
            self.bad(fieldname, f"{v!r} must be a whole number {span}{why}")
        return v

    def size(self, kit: kitmod.Kit, device: str, w: str, l: str, fingers: int) -> None:
        """Total width and length on the grid, and one finger in a model bin, drawn exactly by Magic."""
        for fname in (w, l):
            v = getattr(self.spec, fname)
            if not isinstance(v, (int, float)) or isinstance(v, bool) or v <= 0:
                self.bad(fname, f"{v!r} must be a positive number of um")
            if not kit.on_grid(v):
                self.bad(fname, f"{v} um is off the {kit.grid} um grid")
        wf = getattr(self.spec, w) / fingers
        if not kit.on_grid(wf):
            self.bad(w, f"w/fingers = {wf:g} um is off the {kit.grid} um grid")
        try:
            kit.check_drawn(device, wf, getattr(self.spec, l))
        except kitmod.KitError as e:
            self.bad(l if str(e).startswith("l =") else w, str(e))

    def dummies(self) -> None:
        self.whole("dummies", 1, 4, ": a matched group has dummies at both ends of every row")

    def ring(self, device: str) -> None:
        want = "ntap" if device.startswith("pfet") else "ptap"
        if self.spec.ring != want:
            self.bad("ring", f"{self.spec.ring!r}: a {device} group takes a {want} ring (its body)")

    def nets(self, roles) -> list:
        nets = self.spec.nets
        if not isinstance(nets, dict) or set(nets) != set(roles):
            self.bad("nets", f"must name exactly the roles {', '.join(roles)}")
        names = list(nets.values())
        for v in names:
            if not isinstance(v, str) or not NET.match(v):
                self.bad("nets", f"{v!r} is not a net name (a letter, then letters, digits and _)")
        if len(set(n.upper() for n in names)) != len(names):
            self.bad("nets", "two roles share one net")
        return names

    def current(self, names: list) -> None:
        current = self.spec.current
        if not isinstance(current, dict):
            self.bad("current", "must map nets to currents in A")
        for k, v in current.items():
            if k not in names:
                self.bad("current", f"{k!r} is not one of the {type(self.spec).__name__.lower()}'s nets")
            if not isinstance(v, (int, float)) or isinstance(v, bool) or not 0 < v < 0.1:
                self.bad("current", f"{k}: {v!r} must be a current in A, 0 < I < 0.1")

    def pattern(self, rows: list, letters: str, explain: str) -> dict:
        """Each letter's count of units over the rows; refuses other letters."""
        if not all(isinstance(r, str) and r and set(r) <= set(letters) for r in rows):
            self.bad("pattern", f"{self.spec.pattern!r} must hold only the letters {explain}")
        return {c: sum(r.count(c) for r in rows) for c in letters}


def swap(row: str) -> str:
    """A row with A and B exchanged, the next row of a matched pair."""
    return row.translate(str.maketrans("AB", "BA"))


def centroids(rows: list) -> dict:
    """Each letter's centroid in unit steps, every unit one step wide and the rows one step apart."""
    pos: dict = {}
    for r, row in enumerate(rows):
        for x, letter in enumerate(row):
            pos.setdefault(letter, []).append((x, r))
    return {k: (sum(Fraction(p[0]) for p in v) / len(v), sum(Fraction(p[1]) for p in v) / len(v))
            for k, v in pos.items()}


def describe(point) -> str:
    return f"({float(point[0]):g}, {float(point[1]):g})"
