from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import device as devgeom
from . import kit as kitmod
from . import magic
from .route import R, Painter, mcon, nm, ring, via1

STRAP_SPACE = 140       # nm between met2 straps
BESIDE_STRAP_W = 300    # nm, a drain strap beside the diffusion
GATE_STRAP_W = 300      # nm, a met2 gate strap for the other letter's pads (interleaved contacts only)
TRUNK_W = 400           # nm, met3 trunks and landings
LANDING_W = 600         # nm: 0.6 x 0.4 um holds met3's 0.24 um2 minimum area
TAP_M2_HALF = 140       # nm, half height of the met2 patch of a gate tap
RISER_W = 290           # nm: mcon 0.17 with 0.06 enclosure across, so 0.03 suffices along
ROW_SPACE = 400         # nm between the drawn extents of neighbouring rows
# nm from each layer to the ring's tap, li1 and met1 (li.3, m1.2; poly and npc with margin); the diffusion's
# gap is the device's own
RING_GAPS = {"li1.drawing": R["li.space"], "met1.drawing": R["met1.space"], "poly.drawing": 100, "npc.drawing": 100}
# nm from a poly contact to a ptap ring's tap: licon.9 to the implant, which reaches inside the tap
POLY_CONTACT_GAP = R["licon.space_psdm"] + R["implant.enc_tap"]
BOUNDARY_MARGIN = 180   # nm from the tap to the boundary (n-well enclosure of the n+ tap)
COL_HALF = (R["via.size"] + 2 * R["met1.enc_via"]) // 2   # a column's met1 stripe holds a via
MCON_HALF = R["mcon.size"] // 2
VIA_HALF = R["via.size"] // 2
VIA2_HALF = R["via2.size"] // 2
M2_REACH = VIA2_HALF + R["met2.enc_via2_adj"]   # met2 beyond a via2 centre along a strap
TAP_M1_HALF_H = VIA_HALF + R["met1.enc_via"]
TAP_M1_HALF_W = 170     # nm: 0.34 x 0.26 um clears met1's 0.083 um2 minimum area
# Straps stop short of the column ends so that a via keeps met1's larger enclosure along the column.
BAND_INSET = R["met1.enc_via_adj"] - R["met2.enc_via"]
MIN_VIA2_STRAP = R["via2.size"] + 2 * R["met2.enc_via2"]
PITCH3 = LANDING_W + R["met3.space"]    # between neighbouring met3 trunks
# Layers that the devices draw around each finger and the placer fills across gaps between devices.
FILLED = ("psdm.drawing", "nsdm.drawing", "lvtn.drawing", "hvtp.drawing")
# Thick-oxide marker: a thin-oxide diffusion keeps hvdifftap.23's 0.18 um from it
HV_MARKER = "hvi.drawing"
HV_SPACE = 180


@dataclass(frozen=True)
class Block:
    """One Magic device in a row: its column roles left to right and the role of its gates."""
    device: magic.Device
    roles: tuple
    gate: str
    fresh: bool = False     # on a diffusion of its own, not sharing the previous block's last column


@dataclass(frozen=True)
class Unit:
    group: str              # a letter of the pattern, or "dummy"
    blocks: tuple


@dataclass
class Plan:
    """What a primitive asks of the placer: its rows, straps, gate sides and trunk slots."""
    rows: list                       # [[Unit]], dummies included
    straps: tuple                    # column roles strapped across the diffusion, bottom to top, "s" among them
    beside: tuple                    # (above, below): drain roles beside the row where straps across do not fit
    gates: dict                      # side "t"/"b" -> (role strapped on li1, role raised to a met2 strap)
    slots: dict                      # "left"/"right" -> trunk roles from the row end inwards
    feeds: str = "pairs"             # source feeds: "pairs" of unlike units, or every column "shared" by two units


def variants(device: str, w: float, l: float, fingers) -> list[magic.Device]:
    """Every pad arrangement of each finger count, so that Magic runs once for all of them."""
    return [magic.Device(device, w, l, n, t, b) for n in dict.fromkeys(fingers) for t, b in ((1, 1), (1, 0), (0, 1))]


def interleaved(geoms: dict, dev: magic.Device) -> bool:
    """Magic alternates the gate contacts above and below at short L, one pad a gate."""
    both = magic.Device(dev.device, dev.w, dev.l, dev.nf, 1, 1)
    return any(len(g.pads) < 2 for g in geoms[both].gates)


def draw(group, gds_of: dict, out_gds: Path) -> None:
    """Places, wires and rings a group in its rows; writes out_gds. gds_of maps group.devices() to GDS."""
    k = kitmod.load(group.kit)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(group.name)
    cells, geoms = {}, {}
    for dev in group.devices():
        src = db.Layout()
        src.read(str(gds_of[dev]))
        srccell = src.cell(dev.cell)
        if srccell is None:
            raise ValueError(f"{gds_of[dev]} has no cell {dev.cell}")
        c = ly.create_cell(dev.cell)
        c.copy_tree(srccell)
        cells[dev], geoms[dev] = c, devgeom.read(k, ly, c)
    plan = group.plan(lambda dev: interleaved(geoms, dev))

    row = Row(group.name, plan, k, ly, cells, geoms)
    landings: dict = {}
    y = 0
    for r, units in enumerate(plan.rows):
        cell = ly.create_cell(f"{group.name}_row{r}")
        marks = row.draw(cell, units)
        box = _extent(k, ly, cell)
        shift = db.Trans(db.Vector(0, y - box.bottom))
        top.insert(db.CellInstArray(cell.cell_index(), shift))
        for role, boxes in marks.items():
            landings.setdefault(role, []).extend(shift * b for b in boxes)
        y += box.height() + ROW_SPACE

    p = Painter(k, ly, top)

    # met3 trunks join the rows
    for role, boxes in landings.items():
        x = boxes[0].center().x
        trunk = db.Box(x - TRUNK_W // 2, min(b.bottom for b in boxes), x + TRUNK_W // 2,
                       max(b.top for b in boxes))
        p.box("met3.drawing", trunk)
        # landings closer than met3.2 are joined, so that no notch is left between them beside the trunk
        ordered = sorted(boxes, key=lambda b: b.bottom)
        for a, b in zip(ordered, ordered[1:]):
            if 0 < b.bottom - a.top < R["met3.space"] and a.left < b.right and b.left < a.right:
                p.box("met3.drawing", db.Box(max(a.left, b.left), a.top, min(a.right, b.right), b.bottom))
        first = boxes[0]
        p.label("met3", group.nets[role], db.Box(x - TRUNK_W // 2, first.bottom, x + TRUNK_W // 2, first.top))

    # implants across the gaps between devices and rows
    for name in FILLED:
        if name not in k.layers:
            continue
        reg = db.Region(top.begin_shapes_rec(ly.layer(*k.layer(name))))
        if not reg.is_empty():
            p.box(name, reg.bbox())

    kinds = {b.device.device for units in plan.rows for u in units for b in u.blocks}
    gaps = {"diff.drawing": max(nm(k.tap_space(d)) for d in kinds)} | RING_GAPS
    inner = db.Box()
    for name, gap in gaps.items():
        reg = db.Region(top.begin_shapes_rec(ly.layer(*k.layer(name))))
        if not reg.is_empty():
            inner += reg.bbox().enlarged(gap, gap)
    if group.ring == "ptap":
        contacts = (db.Region(top.begin_shapes_rec(ly.layer(*k.layer("licon1.drawing"))))
                    & db.Region(top.begin_shapes_rec(ly.layer(*k.layer("poly.drawing")))))
        if not contacts.is_empty():
            inner += contacts.bbox().enlarged(POLY_CONTACT_GAP, POLY_CONTACT_GAP)
    inner = db.Box(inner.left // 5 * 5, inner.bottom // 5 * 5, -(-inner.right // 5) * 5, -(-inner.top // 5) * 5)
    bound = ring(p, inner, group.ring, group.nets["body"], BOUNDARY_MARGIN)
    if group.ring == "ntap":
        p.box("nwell.drawing", bound)
    p.box("prBoundary.boundary", bound)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.add_cell(top.cell_index())
    ly.write(str(out_gds), opts)


def _extent(k: kitmod.Kit, ly: db.Layout, cell: db.Cell) -> db.Box:
    """Bounding box of everything drawn but the implants, which the placer fills afterwards."""
    skip = {ly.layer(*k.layer(n)) for n in FILLED + ("nwell.drawing",) if n in k.layers}
    box = db.Box()
    for li in ly.layer_indexes():
        if li not in skip:
            box += cell.bbox_per_layer(li)
    return box


def _tap_m1(x: int, y: int) -> db.Box:
    return db.Box(x - TAP_M1_HALF_W, y - TAP_M1_HALF_H, x + TAP_M1_HALF_W, y + TAP_M1_HALF_H)


def _tap(p: Painter, x: int, y: int) -> db.Box:
    """li1 to met3 at one point: mcon, via1 and via2 stacked; returns the met3 landing."""
    p.box("mcon.drawing", db.Box(x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF))
    p.box("met1.drawing", _tap_m1(x, y))
    p.box("via.drawing", db.Box(x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF))
    p.box("met2.drawing", db.Box(x - M2_REACH, y - TAP_M2_HALF, x + M2_REACH, y + TAP_M2_HALF))
    return _via2(p, x, y)


def _via2(p: Painter, x: int, y: int) -> db.Box:
    """via2 at one point of a met2 shape that encloses it; returns the met3 landing."""
    p.box("via2.drawing", db.Box(x - VIA2_HALF, y - VIA2_HALF, x + VIA2_HALF, y + VIA2_HALF))
    land = db.Box(x - LANDING_W // 2, y - TRUNK_W // 2, x + LANDING_W // 2, y + TRUNK_W // 2)
    p.box("met3.drawing", land)
    return land


class Row:
    """One row of a group: dummies, units in the row's pattern, dummies, and the row's wiring.

    Blocks of a unit, and neighbouring units, share their boundary columns unless a block starts a
    diffusion of its own. Dummies always stand on diffusions of their own: a dummy sharing the end source
    column gives the extracted diffusion resistance of the outer unit a parallel path that the inner units
    lack, which read as 750 uV of offset in a single row of a pair.

    Each side of the row holds one gate role strapped on li1 and, where pads of a second role share that
    side, a met2 strap that those pads rise to on met1. Sources and drains take met2 straps across the
    diffusion where they fit. Narrower fingers keep the source strap across and run two drain straps beside
    the row, one above and one below, their columns rising over the gate straps. The source strap is fed
    through a met3 bar from columns that units share.
    """

    def __init__(self, name: str, plan: Plan, k: kitmod.Kit, ly: db.Layout, cells: dict, geoms: dict):
        self.name, self.plan, self.k, self.ly, self.cells, self.geoms = name, plan, k, ly, cells, geoms

    def _gap(self, left: magic.Device, right: magic.Device) -> int:
        """nm between the diffusions of two neighbouring blocks."""
        gap = max(nm(self.k.diff_space(left.device)), nm(self.k.diff_space(right.device)))
        hv = [self._hv_reach(d) for d in (left, right)]
        if (hv[0] is None) != (hv[1] is None):
            gap = max(gap, max(h for h in hv if h is not None) + HV_SPACE)
        return gap

    def _hv_reach(self, dev: magic.Device) -> int | None:
        """How far a thick-oxide device's marker reaches beyond its diffusion; None for a thin-oxide one."""
        if HV_MARKER not in self.k.layers:
            return None
        c = self.cells[dev]
        marker = c.bbox_per_layer(self.ly.layer(*self.k.layer(HV_MARKER)))
        if marker.empty():
            return None
        return self.geoms[dev].diff.left - marker.left

    def draw(self, cell: db.Cell, units: list) -> dict:
        p = Painter(self.k, self.ly, cell)
        plan = self.plan

        # PLACEMENT
        columns = {}      # x -> (role, li box)
        gates = []        # (group, gate role, Gate)
        placed = []       # (group, [column x])
        ends = []
        diff_right = None
        last = None       # the last block placed, and the x of its last column
        for unit in units:
            xs = []
            for i, block in enumerate(unit.blocks):
                g0 = self.geoms[block.device]
                new = (block.fresh or last is None or unit.group == "dummy"
                       or (i == 0 and last[0] == "dummy"))
                if new:
                    left = 0 if diff_right is None else diff_right + self._gap(last[1], block.device)
                    t = db.Trans(db.Vector(left - g0.diff.left, -g0.diff.center().y))
                else:
                    t = db.Trans(db.Vector(last[2] - g0.columns[0][0], -g0.diff.center().y))
                cell.insert(db.CellInstArray(self.cells[block.device].cell_index(), t))
                g = g0.transformed(t)
                if len(block.roles) != len(g.columns):
                    raise ValueError(f"{self.name}: {len(block.roles)} column roles for the "
                                     f"{len(g.columns)} columns of {block.device.cell}")
                for (x, b), role in zip(g.columns, block.roles):
                    if x in columns and columns[x][0] != role:
                        raise ValueError(f"{self.name}: column at x={x} is both {columns[x][0]} and {role}")
                    columns.setdefault(x, (role, b))
                    if not xs or xs[-1] != x:
                        xs.append(x)
                gates += [(unit.group, block.gate, gt) for gt in g.gates]
                if unit.group == "dummy":
                    ends.append(g)
                diff_right = g.diff.right
                last = (unit.group, block.device, g.columns[-1][0])
            if unit.group != "dummy":
                placed.append((unit.group, xs))
        xs = sorted(columns)
        x_left, x_right = xs[0], xs[-1]
        li_lo = min(b.bottom for _, b in columns.values())
        li_hi = max(b.top for _, b in columns.values())

        # trunk positions from each row end inwards, gate taps over the outer dummy columns
        x_trunk = {}
        for side, x0, step in (("left", x_left, PITCH3), ("right", x_right, -PITCH3)):
            for i, role in enumerate(plan.slots.get(side, ())):
                x_trunk[role] = x0 + i * step

        # SOURCE AND DRAIN STRAPS
        band = (li_lo + BAND_INSET, li_hi - BAND_INSET)
        span = band[1] - band[0]
        n = len(plan.straps)
        ws = ((span - (n - 1) * STRAP_SPACE) // n) // 10 * 10
        across = ws >= MIN_VIA2_STRAP
        if across:
            straps = {}
            for i, role in enumerate(plan.straps):
                lo = band[0] + i * (span - ws) // (n - 1) // 5 * 5
                straps[role] = (lo, lo + ws)
        else:
            if span < MIN_VIA2_STRAP:
                raise ValueError(f"{self.name}: a {span} nm finger holds no source strap")
            if not plan.beside:
                raise ValueError(f"{self.name}: {n} straps need {n * MIN_VIA2_STRAP + (n - 1) * STRAP_SPACE} nm "
                                 f"across the finger, which leaves {span} nm")
            straps = {"s": band}

        # GATES
        pads = {"t": [], "b": []}
        for what, role, gt in gates:
            for side, pad in gt.pads.items():
                pads[side].append((what, role, gt, pad))
        m2_top = {"t": None, "b": None}     # outermost met2 edge so far, per side
        landings = {}
        taps = []         # met1 of the gate taps
        gate_straps = []
        risers = []
        for side in ("t", "b"):
            up = side == "t"
            own, other = plan.gates.get(side, (None, None))
            unit_pads = [pad for what, _, _, pad in pads[side] if what != "dummy"]
            if not unit_pads:
                continue
            mine = [(gt, pad) for what, role, gt, pad in pads[side] if what != "dummy" and role == own]
            theirs = [(gt, pad) for what, role, gt, pad in pads[side] if what != "dummy" and role == other]
            stray = {role for what, role, _, _ in pads[side] if what != "dummy" and role not in (own, other)}
            if stray:
                raise ValueError(f"{self.name}: gate pads of {', '.join(sorted(stray))} on the "
                                 f"{'top' if up else 'bottom'} side, which holds only {own} and {other}")
            edge = max(b.top for b in unit_pads) if up else min(b.bottom for b in unit_pads)
            if own is not None:
                if theirs:
                    # li1 strap clear of the other role's pads, joined to its own pads by stubs
                    lo = edge + R["li.space"] if up else edge - R["li.space"] - R["li.width"]
                    bar_y = (lo, lo + R["li.width"])
                    for gt, pad in mine:
                        p.box("li1.drawing", db.Box(pad.left, min(pad.bottom, bar_y[0]), pad.right,
                                                    max(pad.top, bar_y[1])))
                else:
                    ref = unit_pads[0]
                    bar_y = (ref.bottom, ref.top)
                x_tap = x_trunk[own]
                xs_bar = [b.left for _, b in mine] + [b.right for _, b in mine] + [x_tap - MCON_HALF,
                                                                                   x_tap + MCON_HALF]
                p.box("li1.drawing", db.Box(min(xs_bar), bar_y[0], max(xs_bar), bar_y[1]))
                yc = (bar_y[0] + bar_y[1]) // 2
                landings.setdefault(own, []).append(_tap(p, x_tap, yc))
                taps.append(_tap_m1(x_tap, yc))
            else:
                ref = unit_pads[0]
                yc = (ref.bottom + ref.top) // 2
            m2_edge = yc + TAP_M2_HALF if up else yc - TAP_M2_HALF
            if theirs:
                if up:
                    gy = (m2_edge + STRAP_SPACE, m2_edge + STRAP_SPACE + GATE_STRAP_W)
                else:
                    gy = (m2_edge - STRAP_SPACE - GATE_STRAP_W, m2_edge - STRAP_SPACE)
                far = x_trunk[other]
                xr = [gt.x for gt, _ in theirs] + [far]
                gs = db.Box(min(xr) - M2_REACH, gy[0], max(xr) + M2_REACH, gy[1])
                p.box("met2.drawing", gs)
                gate_straps.append((other, gs, far))
                for gt, pad in theirs:
                    cy = pad.center().y
                    p.box("mcon.drawing", db.Box(gt.x - MCON_HALF, cy - MCON_HALF, gt.x + MCON_HALF, cy + MCON_HALF))
                    if up:
                        riser = db.Box(gt.x - RISER_W // 2, cy - MCON_HALF - R["met1.enc_mcon"], gt.x + RISER_W // 2,
                                       gy[1] + BAND_INSET)
                    else:
                        riser = db.Box(gt.x - RISER_W // 2, gy[0] - BAND_INSET, gt.x + RISER_W // 2,
                                       cy + MCON_HALF + R["met1.enc_mcon"])
                    p.box("met1.drawing", riser)
                    risers.append((riser, gs))
                m2_edge = gy[1] if up else gy[0]
            m2_top[side] = m2_edge
        for orole, gs, far in gate_straps:
            landings.setdefault(orole, []).append(_via2(p, far, gs.center().y))
        for riser, gs in risers:
            via1(p, riser, gs)

        if not across:
            above, below = plan.beside
            # a side without gate pads takes its strap next to the columns
            top_edge = li_hi if m2_top["t"] is None else m2_top["t"]
            bottom_edge = li_lo if m2_top["b"] is None else m2_top["b"]
            straps[above] = (top_edge + STRAP_SPACE, top_edge + STRAP_SPACE + BESIDE_STRAP_W)
            straps[below] = (bottom_edge - STRAP_SPACE - BESIDE_STRAP_W, bottom_edge - STRAP_SPACE)
        missing = {role for role, _ in columns.values()} - set(straps)
        if missing:
            raise ValueError(f"{self.name}: columns of {', '.join(sorted(missing))} have no strap")

        # columns: li, mcons, met1, and the via to their strap
        m2 = {}
        for role, (y0, y1) in straps.items():
            if across or role == "s":
                b = db.Box(x_left - M2_REACH, y0, x_right + M2_REACH, y1)
            else:
                own_x = [x for x, (r, _) in columns.items() if r == role]
                b = db.Box(min(own_x + [x_trunk[role]]) - M2_REACH, y0, max(own_x + [x_trunk[role]]) + M2_REACH, y1)
            p.box("met2.drawing", b)
            m2[role] = b
        for x in xs:
            role, b = columns[x]
            lo, hi = b.bottom, b.top
            if not across and role == plan.beside[0]:
                hi = m2[role].top + BAND_INSET
            if not across and role == plan.beside[1]:
                lo = m2[role].bottom - BAND_INSET
            # Where Magic does not interleave the gate contacts, the gate tap sits close above or below the
            # outer column, so the column's met1 is cut back to met1.2 from it.
            for t in taps:
                if t.left - R["met1.space"] < x + COL_HALF and x - COL_HALF < t.right + R["met1.space"]:
                    if t.bottom >= hi:
                        hi = min(hi, t.bottom - R["met1.space"])
                    elif t.top <= lo:
                        lo = max(lo, t.top + R["met1.space"])
            m1 = db.Box(x - COL_HALF, lo, x + COL_HALF, hi)
            p.box("met1.drawing", m1)
            mcon(p, b, m1 & db.Box(x - COL_HALF, b.bottom, x + COL_HALF, b.top))
            via1(p, m1, m2[role])
        for role in straps:
            if role != "s":
                landings.setdefault(role, []).append(_via2(p, x_trunk[role], m2[role].center().y))

        # SOURCE FEED
        feeds = self._feeds(placed, columns, x_trunk)
        sy = m2["s"].center().y
        for x in feeds:
            p.box("via2.drawing", db.Box(x - VIA2_HALF, sy - VIA2_HALF, x + VIA2_HALF, sy + VIA2_HALF))
        half = max(TRUNK_W // 2, m2["s"].height() // 2)
        feed_bar = db.Box(min(feeds) - LANDING_W // 2, sy - half, max(feeds) + LANDING_W // 2, sy + half)
        for role, x in x_trunk.items():
            if role in landings and feed_bar.left - R["met3.space"] < x + TRUNK_W // 2 \
                    and x - TRUNK_W // 2 < feed_bar.right + R["met3.space"]:
                raise ValueError(f"{self.name}: the source feed bar meets the {role} trunk; the units are too "
                                 "narrow for the trunks over the row ends")
        p.box("met3.drawing", feed_bar)
        cx = (min(feeds) + max(feeds)) // 2 // 5 * 5
        landings["s"] = [db.Box(cx - LANDING_W // 2, feed_bar.bottom, cx + LANDING_W // 2, feed_bar.top)]

        # DUMMY GATES
        # tied on li1 to the dummy's outer column: gate, source and drain on S, shorted for LVS
        for end, g in zip(("left", "right"), ends):
            outer = g.columns[0][1] if end == "left" else g.columns[-1][1]
            for side in ("t", "b"):
                dp = [gt.pads[side] for gt in g.gates if side in gt.pads]
                if not dp:
                    continue
                if end == "left":
                    bar = db.Box(outer.left, dp[0].bottom, max(b.right for b in dp), dp[0].top)
                else:
                    bar = db.Box(min(b.left for b in dp), dp[0].bottom, outer.right, dp[0].top)
                p.box("li1.drawing", bar)
                if side == "t":
                    p.box("li1.drawing", db.Box(outer.left, outer.top, outer.right, bar.top))
                else:
                    p.box("li1.drawing", db.Box(outer.left, bar.bottom, outer.right, outer.bottom))
        return landings

    def _feeds(self, placed: list, columns: dict, x_trunk: dict) -> list:
        """Source columns that take a via2 to the feed bar."""
        feeds = []
        if self.plan.feeds == "pairs":
            # the column shared by each A-B pair of units
            for i in range(0, len(placed) - 1, 2):
                (a, ax), (b, bx) = placed[i], placed[i + 1]
                if a == b or ax[-1] != bx[0]:
                    feeds = []
                    break
                feeds.append(ax[-1])
        else:
            # every column two units share, clear of the trunks over the row ends
            reach = TRUNK_W // 2 + R["met3.space"] + LANDING_W // 2
            lo = max([x_trunk[r] for r in self.plan.slots.get("left", ())] + [min(columns)]) + reach
            hi = min([x_trunk[r] for r in self.plan.slots.get("right", ())] + [max(columns)]) - reach
            for (_, ax), (_, bx) in zip(placed, placed[1:]):
                x = ax[-1]
                if x == bx[0] and columns[x][0] == "s" and lo <= x <= hi:
                    feeds.append(x)
        if not feeds:
            mid = [x for x in sorted(columns) if columns[x][0] == "s"]
            feeds = [mid[len(mid) // 2]]
        return feeds
