"""Wiring on li1, met1 and met2 with the kit's contact and via sizes, and the tap ring. Database units (nm)."""
from __future__ import annotations

import klayout.db as db

from .kit import RULES, Kit


def nm(um: float) -> int:
    return int(round(um * 1000))


R = {k: nm(v) for k, v in RULES.items()}


class Painter:
    """Paints named kit layers into one cell."""

    def __init__(self, kit: Kit, layout: db.Layout, cell: db.Cell):
        self.kit, self.layout, self.cell = kit, layout, cell

    def li(self, name: str) -> int:
        return self.layout.layer(*self.kit.layer(name))

    def box(self, name: str, box: db.Box) -> None:
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty box on {name}: {box}")
        self.cell.shapes(self.li(name)).insert(box)

    def region(self, name: str, region: db.Region) -> None:
        self.cell.shapes(self.li(name)).insert(region)

    def label(self, metal: str, text: str, box: db.Box) -> None:
        """A port: pin shape and text on the metal's pin and label purposes, inside its drawing."""
        self.box(f"{metal}.pin", box)
        c = box.center()
        self.cell.shapes(self.li(f"{metal}.label")).insert(db.Text(text, db.Trans(c)))
        self.cell.shapes(self.li(f"{metal}.pin")).insert(db.Text(text, db.Trans(c)))


def cut_positions(lo: int, hi: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts of `size` at `space` as fit in [lo, hi], centred; grid 5 nm."""
    span = hi - lo
    if span < size:
        return []
    n = (span - size) // (size + space) + 1
    used = n * size + (n - 1) * space
    start = lo + ((span - used) // 2) // 5 * 5
    return [start + i * (size + space) for i in range(n)]


def cuts(p: Painter, layer: str, area: db.Box, size: int, space: int) -> int:
    """An array of square cuts inside `area`; returns the count (0 if none fits)."""
    xs = cut_positions(area.left, area.right, size, space)
    ys = cut_positions(area.bottom, area.top, size, space)
    for x in xs:
        for y in ys:
            p.box(layer, db.Box(x, y, x + size, y + size))
    return len(xs) * len(ys)


def via1(p: Painter, m1: db.Box, m2: db.Box) -> int:
    """via between overlapping met1 and met2 boxes, with both enclosures; raises if none fits."""
    ov = m1 & m2
    e1, e1a, e2, e2a = R["met1.enc_via"], R["met1.enc_via_adj"], R["met2.enc_via"], R["met2.enc_via_adj"]
    # Inset by the larger (adjacent-side) enclosure along each box's long axis, the smaller across it.
    def inset(box: db.Box, small: int, large: int) -> db.Box:
        if box.width() >= box.height():
            return db.Box(box.left + large, box.bottom + small, box.right - large, box.top - small)
        return db.Box(box.left + small, box.bottom + large, box.right - small, box.top - large)
    area = inset(m1, e1, e1a) & inset(m2, e2, e2a) & ov
    n = cuts(p, "via.drawing", area, R["via.size"], R["via.space"]) if not area.empty() else 0
    if n == 0:
        raise ValueError(f"no via fits between met1 {m1} and met2 {m2}")
    return n


def mcon(p: Painter, li: db.Box, m1: db.Box) -> int:
    area = li & db.Box(m1.left + R["met1.enc_mcon"], m1.bottom + R["met1.enc_mcon"],
                       m1.right - R["met1.enc_mcon"], m1.top - R["met1.enc_mcon"])
    # The adjacent-side rule: keep the larger enclosure along the long axis of the metal.
    if m1.height() >= m1.width():
        area = area & db.Box(m1.left, m1.bottom + R["met1.enc_mcon_adj"], m1.right, m1.top - R["met1.enc_mcon_adj"])
    else:
        area = area & db.Box(m1.left + R["met1.enc_mcon_adj"], m1.bottom, m1.right - R["met1.enc_mcon_adj"], m1.top)
    n = cuts(p, "mcon.drawing", area, R["mcon.size"], R["mcon.space"]) if not area.empty() else 0
    if n == 0:
        raise ValueError(f"no mcon fits between li {li} and met1 {m1}")
    return n


def ring(p: Painter, inner: db.Box, kind: str, net: str, boundary_margin: int) -> db.Box:
    """A closed tap ring just outside `inner`, contacted on li1 and met1, met1 widened out to the boundary.

    Returns the boundary box. kind is 'ntap' (n+ tap, the caller's n-well covers it) or 'ptap'.
    """
    t = R["licon.size"] + 2 * R["tap.enc_licon"]           # tap width across the ring
    outer = db.Box(inner.left - t, inner.bottom - t, inner.right + t, inner.top + t)
    tap = db.Region(outer) - db.Region(inner)
    p.region("tap.drawing", tap)
    bound = outer.enlarged(boundary_margin, boundary_margin)
    implant = "nsdm.drawing" if kind == "ntap" else "psdm.drawing"
    # Implant out to the boundary, so that an abutted neighbour's implant merges with it.
    p.region(implant, db.Region(bound) - db.Region(inner.enlarged(-R["implant.enc_tap"], -R["implant.enc_tap"])))
    p.region("li1.drawing", tap)
    p.region("met1.drawing", db.Region(bound) - db.Region(inner))
    # Contacts along each side, clear of the corners.
    c, s = R["licon.size"], R["licon.space"]
    m, ms = R["mcon.size"], R["mcon.space"]
    sides = [
        db.Box(inner.left + c, inner.top, inner.right - c, outer.top),        # top
        db.Box(inner.left + c, outer.bottom, inner.right - c, inner.bottom),  # bottom
        db.Box(outer.left, inner.bottom + c, inner.left, inner.top - c),      # left
        db.Box(inner.right, inner.bottom + c, outer.right, inner.top - c),    # right
    ]
    for sd in sides:
        a = sd.enlarged(-R["tap.enc_licon"], -R["tap.enc_licon"])
        cuts(p, "licon1.drawing", a, c, s)
        cuts(p, "mcon.drawing", sd.enlarged(-(t - m) // 2, -(t - m) // 2), m, ms)
    p.label("met1", net, db.Box(outer.left, inner.bottom + c, inner.left, inner.top - c))
    return bound
