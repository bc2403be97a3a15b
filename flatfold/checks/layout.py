from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from .. import kit as kitmod

# Conductors from diffusion up, each joined to the next by the cut between them
STACK = ("licon1.drawing", "li1.drawing", "mcon.drawing", "met1.drawing", "via.drawing", "met2.drawing",
         "via2.drawing", "met3.drawing")
LABELS = {"li1.drawing": "li1", "met1.drawing": "met1", "met2.drawing": "met2", "met3.drawing": "met3"}


class CheckError(Exception):
    """A layout check that cannot run: a missing or unreadable GDS, cell or declaration."""


@dataclass(frozen=True)
class Net:
    id: int
    labels: frozenset       # every label text on the net

    def __str__(self) -> str:
        return ",".join(sorted(self.labels)) if self.labels else f"unlabelled net {self.id}"


@dataclass(frozen=True)
class Finger:
    box: db.Box             # gate: poly over diffusion
    gate: Net
    left: Net               # diffusion left of the gate
    right: Net

    @property
    def x(self) -> Fraction:
        return Fraction(self.box.left + self.box.right, 2)

    @property
    def y(self) -> Fraction:
        return Fraction(self.box.bottom + self.box.top, 2)

    @property
    def dummy(self) -> bool:
        return self.gate.id == self.left.id == self.right.id


@dataclass
class Island:
    box: db.Box             # one placed cell's boundary
    fingers: list


def read(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    """The cell from a GDS, flattened; CheckError for a missing file, an unreadable file or a missing cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"{gds} is missing")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise CheckError(f"{gds} is not a readable GDS: {str(e).splitlines()[0]}") from None
    top = ly.cell(cell)
    if top is None:
        raise CheckError(f"{gds} has no cell {cell}")
    top.flatten(-1, True)
    return ly, top


class Extraction:
    """Nets of a flattened cell from tap and diffusion up to met3, named by the labels on them."""

    def __init__(self, kit: kitmod.Kit, ly: db.Layout, top: db.Cell):
        self.kit, self.ly, self.top = kit, ly, top
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        self.l2n = l2n
        self.layer = {}
        for name in ("diff.drawing", "tap.drawing", "poly.drawing") + STACK:
            self.layer[name] = l2n.make_layer(ly.layer(*kit.layer(name)), name)
        diff, poly = self.layer["diff.drawing"], self.layer["poly.drawing"]
        self.gate = poly & diff
        self.sd = diff - poly
        l2n.register(self.gate, "gate")
        l2n.register(self.sd, "sd")
        conductors = [self.layer[n] for n in STACK]
        for a in conductors + [poly, self.sd, self.layer["tap.drawing"]]:
            l2n.connect(a)
        for a, b in zip(conductors, conductors[1:]):
            l2n.connect(a, b)
        for a in (poly, self.sd, self.layer["tap.drawing"]):
            l2n.connect(self.layer["licon1.drawing"], a)
        texts = []
        for metal, prefix in LABELS.items():
            for purpose in ("label", "pin"):
                name = f"{prefix}.{purpose}"
                if name not in kit.layers:
                    continue
                t = l2n.make_text_layer(ly.layer(*kit.layer(name)), name)
                l2n.connect(self.layer[metal], t)
                texts.append((metal, t))
        l2n.extract_netlist()
        # Label texts per net
        self.labels: dict = {}
        for metal, t in texts:
            for text in t.each():
                p = text.position()
                net = self._probe(self.layer[metal], p)
                if net is not None:
                    self.labels.setdefault(net.cluster_id, set()).add(text.string)

    def _probe(self, layer, p: db.Point):
        return self.l2n.probe_net(layer, db.DPoint(p.x * self.ly.dbu, p.y * self.ly.dbu))

    def net(self, layer: db.Region, p: db.Point) -> Net | None:
        n = self._probe(layer, p)
        if n is None:
            return None
        return Net(n.cluster_id, frozenset(self.labels.get(n.cluster_id, ())))

    def region(self, name: str) -> db.Region:
        return db.Region(self.top.begin_shapes_rec(self.ly.layer(*self.kit.layer(name))))

    def islands(self) -> list[db.Box]:
        """Each placed boundary of the cell, unmerged: abutted copies touch but stay apart."""
        li = self.ly.layer(*self.kit.layer("prBoundary.boundary"))
        return sorted((s.bbox() for s in self.top.shapes(li).each()), key=lambda b: (b.bottom, b.left))

    def fingers(self) -> list[Finger]:
        out = []
        for poly in self.gate.each_merged():
            b = poly.bbox()
            if not poly.is_box():
                raise CheckError(f"gate at {at(b.center())} um is not a rectangle")
            cy = (b.bottom + b.top) // 2
            gate = self.net(self.layer["poly.drawing"], b.center())
            left = self.net(self.sd, db.Point(b.left - 1, cy))
            right = self.net(self.sd, db.Point(b.right + 1, cy))
            if gate is None or left is None or right is None:
                raise CheckError(f"gate at {at(b.center())} um has no diffusion on both sides")
            out.append(Finger(b, gate, left, right))
        return out


def counted(n: int, noun: str) -> str:
    plural = noun[:-1] + "ies" if noun.endswith("y") else noun + "s"
    return f"{n} {noun if n == 1 else plural}"


def at(p: db.Point) -> str:
    return f"({p.x / 1000:.3f}, {p.y / 1000:.3f})"


def extract(kit: kitmod.Kit, gds: Path, cell: str, islands: int) -> tuple[Extraction, list[Island]]:
    """Nets and gates of a cell, sorted into its placed boundaries; CheckError unless there are `islands`."""
    ly, top = read(gds, cell)
    ex = Extraction(kit, ly, top)
    boxes = ex.islands()
    if len(boxes) != islands:
        raise CheckError(f"{cell} has {len(boxes)} cell boundaries, not {islands}")
    found = [Island(b, []) for b in boxes]
    for f in ex.fingers():
        home = [i for i in found if i.box.contains(f.box.center())]
        if not home:
            raise CheckError(f"gate at {at(f.box.center())} um lies outside every cell boundary")
        home[0].fingers.append(f)
    return ex, found
