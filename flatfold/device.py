"""One Magic-drawn device as the placer sees it: its diffusion, contact columns and gate pads, read from its GDS.

Everything is in database units (1 nm) and read from the drawn geometry, so the placer needs no copy of the
generator's arithmetic (finger pitch, dogbone pads, interleaved gate contacts at short L).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .kit import Kit


@dataclass
class Gate:
    x: int                 # centre of the gate stripe
    pads: dict             # "t" / "b" -> db.Box of the li pad over its poly contact


@dataclass
class DeviceGeom:
    diff: db.Box           # diffusion bounding box
    columns: list          # [(x centre, db.Box of the li stripe)], left to right
    gates: list            # [Gate], left to right

    def transformed(self, t: db.Trans) -> "DeviceGeom":
        cols = sorted(((t * b).center().x, t * b) for _, b in self.columns)
        gates = []
        for g in self.gates:
            pads = {}
            for side, b in g.pads.items():
                tb = t * b
                flipped = t.is_mirror() != (t.angle == 2)  # MX and R180 turn top into bottom
                pads[{"t": "b", "b": "t"}[side] if flipped else side] = tb
            x = (t * db.Point(g.x, 0)).x
            gates.append(Gate(x, pads))
        gates.sort(key=lambda g: g.x)
        return DeviceGeom(t * self.diff, cols, gates)


def read(kit: Kit, layout: db.Layout, cell: db.Cell) -> DeviceGeom:
    li = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("li1.drawing"))))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("diff.drawing"))))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("poly.drawing"))))
    if diff.is_empty() or li.is_empty() or poly.is_empty():
        raise ValueError(f"device cell {cell.name} lacks diffusion, li or poly")
    dbox = diff.bbox()
    columns = sorted((b.center().x, b) for b in (p.bbox() for p in li.interacting(diff).each()))
    gate_poly = [p.bbox() for p in (poly & diff).each()]
    gates = []
    pads = [p.bbox() for p in li.not_interacting(diff).each()]
    for g in sorted(gate_poly, key=lambda b: b.center().x):
        gx = g.center().x
        mine = {}
        for p in pads:
            if p.left <= gx <= p.right:
                mine["t" if p.center().y > dbox.center().y else "b"] = p
        gates.append(Gate(gx, mine))
    if len(columns) != len(gates) + 1:
        raise ValueError(f"device cell {cell.name}: {len(columns)} contact columns for {len(gates)} gates")
    return DeviceGeom(dbox, columns, gates)
