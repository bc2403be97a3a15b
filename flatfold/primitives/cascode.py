from __future__ import annotations

from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from .. import kit as kitmod
from .. import magic, place
from ..checks.centroid import Matched
from ..checks.rings import Ring
from .fields import Fields, swap

PAIR_ROLES = ("s", "gl", "ga", "gb", "ma", "mb", "da", "db", "body")
STACK_ROLES = ("s", "gl", "gu", "m", "d", "body")
THICK = ("nfet_03v3_nvt",)


def _alternate(first: str, second: str, count: int) -> tuple:
    return tuple(first if j % 2 == 0 else second for j in range(count))


@dataclass(frozen=True)
class Cascode:
    name: str
    lower: str               # device of the lower (source side) transistor
    upper: str               # device of the upper (cascode) transistor
    w_lower: float           # um, total width of one stack's lower device
    l_lower: float           # um
    fingers_lower: int       # fingers of one stack's lower device
    w_upper: float
    l_upper: float
    fingers_upper: int
    stacks: int = 1          # 1: one stack; 2: a matched pair of stacks A and B
    pattern: str = "A"       # one row; further rows exchange A and B
    rows: int = 1
    shared: bool = True      # lower and upper share diffusion columns; False: two diffusions joined by a strap
    dummies: int = 1         # dummy fingers at both ends of every row
    ring: str = "ptap"
    nets: dict = field(default_factory=dict)     # role -> net name
    current: dict = field(default_factory=dict)  # net -> scheduled current, A
    kit: str = "sky130"

    # VALIDATION

    @property
    def roles(self) -> tuple:
        return PAIR_ROLES if self.stacks == 2 else STACK_ROLES

    def row_patterns(self) -> list[str]:
        return [self.pattern if r % 2 == 0 else swap(self.pattern) for r in range(self.rows)]

    @property
    def appearances(self) -> int:
        return self.rows * self.pattern.count("A")

    @property
    def unit_lower(self) -> int:
        return self.fingers_lower // self.appearances

    @property
    def unit_upper(self) -> int:
        return self.fingers_upper // self.appearances

    @property
    def wf_lower(self) -> float:
        return round(self.w_lower / self.fingers_lower, 6)

    @property
    def wf_upper(self) -> float:
        return round(self.w_upper / self.fingers_upper, 6)

    def validate(self, path) -> None:
        f = Fields(self, path)
        f.name()
        kit = f.kit()
        lower, upper = f.device("lower"), f.device("upper")
        if lower[0] != upper[0]:
            f.bad("upper", f"{upper} and {lower} are of two polarities; a stack is of one")
        f.whole("stacks", 1, 2, ": one stack, or a matched pair of stacks A and B")
        f.whole("rows", 1, 8)
        if not isinstance(self.shared, bool):
            f.bad("shared", f"{self.shared!r} must be True or False")
        if not isinstance(self.pattern, str):
            f.bad("pattern", f"{self.pattern!r} must be a string of letters")
        letters = "AB"[:self.stacks]
        counts = f.pattern(self.row_patterns(), letters, " and ".join(letters))
        if self.stacks == 2 and self.pattern.count("A") != self.pattern.count("B"):
            f.bad("pattern", f"{self.pattern!r} must hold as many of A as of B")
        n = self.appearances
        for fname in ("fingers_lower", "fingers_upper"):
            v = f.whole(fname, 2)
            if v % n or (v // n) % 2:
                f.bad(fname, f"{v} fingers over {n} units of each stack: each unit needs an even number of "
                             f"fingers of each device, so {fname} must be a multiple of {2 * n}")
        f.size(kit, lower, "w_lower", "l_lower", self.fingers_lower)
        f.size(kit, upper, "w_upper", "l_upper", self.fingers_upper)
        if self.shared and (lower in THICK) != (upper in THICK):
            f.bad("shared", f"{lower} and {upper} cannot share a diffusion: nfet_03v3_nvt is thick oxide on HV "
                            "diffusion (hvdifftap.21 to .23); draw the stack split, shared=False")
        if self.shared and abs(self.wf_lower - self.wf_upper) > 1e-9:
            f.bad("w_upper", f"w/fingers = {self.wf_upper:g} um against the lower device's {self.wf_lower:g} um: "
                             "devices that share a diffusion column take one finger width")
        if not self.shared and self.stacks == 2:
            f.bad("stacks", "a split stack is drawn as one stack only")
        f.dummies()
        f.ring(lower)
        f.current(f.nets(self.roles))
        if self.stacks == 2:
            # Units alternate in orientation along a row, so that a letter's centroid depends on where its
            # units stand and on how many stand each way.
            seen = {c: [0, 0, 0] for c in "AB"}
            for r, row in enumerate(self.row_patterns()):
                for x, c in enumerate(row):
                    seen[c][0] += x
                    seen[c][1] += r
                    seen[c][2] += x % 2 == 0
            if seen["A"] != seen["B"]:
                a, b = seen["A"], seen["B"]
                f.bad("pattern", f"{self.pattern!r} in {self.rows} row(s) gives stacks A and B different "
                                 f"centroids: units at mean ({float(Fraction(a[0], counts['A'])):g}, "
                                 f"{float(Fraction(a[1], counts['A'])):g}) with {a[2]} facing right, and at "
                                 f"({float(Fraction(b[0], counts['B'])):g}, {float(Fraction(b[1], counts['B'])):g}) "
                                 f"with {b[2]}")

    # VIEWS

    def ports(self) -> list[str]:
        return [self.nets[r] for r in self.roles]

    def _sizes(self, k: kitmod.Kit) -> tuple[str, str]:
        low = f"{k.model_name(self.lower)} w={self.w_lower:g} l={self.l_lower:g} nf={self.fingers_lower}"
        up = f"{k.model_name(self.upper)} w={self.w_upper:g} l={self.l_upper:g} nf={self.fingers_upper}"
        return low, up

    def netlist(self, source: str) -> str:
        k = kitmod.load(self.kit)
        n = self.nets
        low, up = self._sizes(k)
        form = "sharing diffusion columns" if self.shared else "on two diffusions joined by a strap"
        lines = [f"* Generated by flatfold.primitives.cascode from {source}; do not edit.",
                 f"* cascode {self.name}: {self.lower} under {self.upper}, {form}, {self.pattern} in {self.rows} "
                 f"row(s), {self.dummies} dummy finger(s) at each row end (shorted, not listed)",
                 f".subckt {self.name} {' '.join(self.ports())}"]
        if self.stacks == 2:
            for c in "AB":
                m, d, g = n[f"m{c.lower()}"], n[f"d{c.lower()}"], n[f"g{c.lower()}"]
                lines.append(f"XL{c} {m} {n['gl']} {n['s']} {n['body']} {low}")
                lines.append(f"XU{c} {d} {g} {m} {n['body']} {up}")
        else:
            lines.append(f"XL {n['m']} {n['gl']} {n['s']} {n['body']} {low}")
            lines.append(f"XU {n['d']} {n['gu']} {n['m']} {n['body']} {up}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def matched(self) -> Matched:
        n = self.nets
        if self.stacks == 2:
            return Matched(drains=(n["ma"], n["mb"]), source=n["s"], dummies=self.dummies,
                           stacked=(((n["ma"], n["da"]), (n["mb"], n["db"])),))
        return Matched(drains=(n["m"],), source=n["s"], dummies=self.dummies, stacked=(((n["m"], n["d"]),),))

    def rings(self) -> list[Ring]:
        return [Ring(self.ring, self.nets["body"])]

    def _fingers(self) -> tuple[tuple, tuple]:
        """Finger counts of the lower and the upper blocks that the rows use, dummies included."""
        d = self.dummies
        if self.shared:
            return (self.unit_lower - 1, 1, d), (self.unit_upper,)
        return (self.unit_lower, d), (self.unit_upper, d)

    def devices(self) -> list[magic.Device]:
        low, up = self._fingers()
        return (place.variants(self.lower, self.wf_lower, self.l_lower, low)
                + place.variants(self.upper, self.wf_upper, self.l_upper, up))

    def kit_references(self) -> list[magic.Device]:
        """Each device's fingers, dummies with the lower, as a device of the kit's generator with its own ring."""
        dummies = 2 * self.dummies * self.rows
        return [magic.Device(self.lower, self.wf_lower, self.l_lower, self.fingers_lower * self.stacks + dummies,
                             guard=1),
                magic.Device(self.upper, self.wf_upper, self.l_upper, self.fingers_upper * self.stacks, guard=1)]

    # LAYOUT

    def plan(self, interleaved) -> place.Plan:
        lu, uu, d = self.unit_lower, self.unit_upper, self.dummies

        def lower(nf, t, b):
            return magic.Device(self.lower, self.wf_lower, self.l_lower, nf, t, b)

        def upper(nf, t, b):
            return magic.Device(self.upper, self.wf_upper, self.l_upper, nf, t, b)

        for dev in (lower(lu - 1 if self.shared else lu, 1, 1), upper(uu, 1, 1)):
            if interleaved(dev):
                raise ValueError(f"{self.name}: Magic alternates the gate contacts of {dev.device} at "
                                 f"l = {dev.l:g} um, and a stack holds no such device")
        pair = self.stacks == 2

        def unit(letter: str, facing_right: bool) -> place.Unit:
            c = letter.lower()
            m, dr = (f"m{c}", f"d{c}") if pair else ("m", "d")
            gate = f"g{c}" if pair else "gu"
            pads = ((1, 0) if letter == "A" else (0, 1)) if pair else None
            low_pads, up_pads = (pads, pads) if pair else ((0, 1), (1, 0))
            top = place.Block(upper(uu, *up_pads), _alternate(m, dr, uu + 1), gate, fresh=not self.shared)
            if self.shared:
                # the lower fingers from S to M, the upper from M back to M, one lower finger back to S
                first = place.Block(lower(lu - 1, *low_pads), _alternate("s", m, lu), "gl")
                last = place.Block(lower(1, *low_pads), (m, "s"), "gl")
                blocks = (first, top, last)
                if not facing_right:
                    first = place.Block(lower(lu - 1, *low_pads), _alternate(m, "s", lu), "gl")
                    last = place.Block(lower(1, *low_pads), ("s", m), "gl")
                    blocks = (last, top, first)
            else:
                bottom = place.Block(lower(lu, *low_pads), _alternate("s", m, lu + 1), "gl", fresh=True)
                blocks = (bottom, top) if facing_right else (top, bottom)
            return place.Unit(letter, blocks)

        rows = []
        for letters in self.row_patterns():
            units = [unit(c, x % 2 == 0) for x, c in enumerate(letters)]
            # Each end dummy is of the device beside it, so that no thin-oxide dummy stands by a thick one.
            first, last = units[0].blocks[0].device, units[-1].blocks[-1].device
            left = magic.Device(first.device, first.w, first.l, d, 0, 1)
            right = magic.Device(last.device, last.w, last.l, d, 1, 0)
            rows.append([place.Unit("dummy", (place.Block(left, ("s",) * (d + 1), "s"),))] + units
                        + [place.Unit("dummy", (place.Block(right, ("s",) * (d + 1), "s"),))])
        if pair:
            return place.Plan(rows=rows, straps=("da", "ma", "s", "mb", "db"), beside=(),
                              gates={"t": ("ga", "gl"), "b": ("gb", "gl")},
                              slots={"left": ("ga", "gl", "ma", "da"), "right": ("gb", "mb", "db")},
                              feeds="shared")
        return place.Plan(rows=rows, straps=("m", "s", "d"), beside=(), gates={"t": ("gu", None), "b": ("gl", None)},
                          slots={"left": ("gu", "m"), "right": ("gl", "d")}, feeds="shared")

    def draw(self, gds_of: dict, out_gds: Path) -> None:
        place.draw(self, gds_of, out_gds)
