from __future__ import annotations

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
# Layers that the devices draw around each finger and the placer fills across gaps between devices.
FILLED = ("psdm.drawing", "nsdm.drawing", "lvtn.drawing", "hvtp.drawing")


def devices(group) -> list[magic.Device]:
    """Every device variant the rows may use, so that Magic runs once for all of them."""
    wf, l, u, d = group.w_finger, group.l, group.unit_fingers, group.dummies
    return [magic.Device(group.device, wf, l, n, t, b) for n in (u, d) for t, b in ((1, 1), (1, 0), (0, 1))]


def draw(group, gds_of: dict, out_gds: Path) -> None:
    """Places, wires and rings a matched group in its rows; writes out_gds. gds_of maps devices() to GDS."""
    k = kitmod.load(group.kit)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(group.name)
    cells, geoms = {}, {}
    for dev in devices(group):
        src = db.Layout()
        src.read(str(gds_of[dev]))
        srccell = src.cell(dev.cell)
        if srccell is None:
            raise ValueError(f"{gds_of[dev]} has no cell {dev.cell}")
        c = ly.create_cell(dev.cell)
        c.copy_tree(srccell)
        cells[dev], geoms[dev] = c, devgeom.read(k, ly, c)

    row = Row(group, k, ly, cells, geoms)
    landings: dict = {}
    y = 0
    for r, letters in enumerate(group.row_patterns()):
        cell = ly.create_cell(f"{group.name}_row{r}")
        marks = row.draw(cell, letters)
        box = _extent(k, ly, cell)
        shift = db.Trans(db.Vector(0, y - box.bottom))
        top.insert(db.CellInstArray(cell.cell_index(), shift))
        for role, boxes in marks.items():
            landings.setdefault(role, []).extend(shift * b for b in boxes)
        y += box.height() + ROW_SPACE

    p = Painter(k, ly, top)

    # met3 trunks join the rows
    for role in ("da", "db", "ga", "gb", "s"):
        boxes = landings[role]
        x = boxes[0].center().x
        trunk = db.Box(x - TRUNK_W // 2, min(b.bottom for b in boxes), x + TRUNK_W // 2,
                       max(b.top for b in boxes))
        p.box("met3.drawing", trunk)
        first = boxes[0]
        p.label("met3", group.nets[role], db.Box(x - TRUNK_W // 2, first.bottom, x + TRUNK_W // 2, first.top))

    # implants across the gaps between devices and rows
    for name in FILLED:
        if name not in k.layers:
            continue
        reg = db.Region(top.begin_shapes_rec(ly.layer(*k.layer(name))))
        if not reg.is_empty():
            p.box(name, reg.bbox())

    gaps = {"diff.drawing": nm(k.tap_space(group.device))} | RING_GAPS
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
    """One row of a matched group: dummies, units in the row's pattern, dummies, and the row's wiring.

    Every unit has an even number of fingers, so it has source columns at both ends and neighbours
    share them. The dummies stand on diffusions of their own: a dummy sharing the end source column
    gives the extracted diffusion resistance of the outer unit a parallel path that the inner units
    lack, which read as 750 uV of offset in a single row.

    Each letter's gates are strapped on li1 on its own side (A above the row, B below), so a row needs
    only one gate track a side. Where Magic interleaves the gate contacts (short L), each side also
    holds the other letter's pads: those rise on met1 to a met2 strap of their own.

    Sources and drains take met2 straps across the diffusion where three fit. Narrower fingers keep the
    source strap across and run the drain straps beside the row, DA above and DB below, their columns
    rising over the gate straps. The source strap is fed at the column shared by each A-B pair of units
    through a met3 bar, so that every unit sees the same strap resistance.
    """

    def __init__(self, pair, k: kitmod.Kit, ly: db.Layout, cells: dict, geoms: dict):
        self.pair, self.k, self.ly, self.cells, self.geoms = pair, k, ly, cells, geoms
        self.diff_space = nm(k.diff_space(pair.device))
        wf, l, u, d = pair.w_finger, pair.l, pair.unit_fingers, pair.dummies
        both = magic.Device(pair.device, wf, l, u, 1, 1)
        self.interleaved = any(len(g.pads) < 2 for g in geoms[both].gates)
        if self.interleaved:
            self.unit = {"A": both, "B": both}
        else:
            self.unit = {"A": magic.Device(pair.device, wf, l, u, 1, 0), "B": magic.Device(pair.device, wf, l, u, 0, 1)}
        # The left dummy's pads go below and the right one's above, clear of the gate taps at the row ends.
        self.dummy = {"left": magic.Device(pair.device, wf, l, d, 0, 1), "right": magic.Device(pair.device, wf, l, d, 1, 0)}

    def draw(self, cell: db.Cell, letters: str) -> dict:
        p = Painter(self.k, self.ly, cell)

        # PLACEMENT
        seq = [("dummy", self.dummy["left"])] + [(c, self.unit[c]) for c in letters] + [("dummy", self.dummy["right"])]
        columns = {}      # x -> (role, li box)
        gates = []        # (letter or dummy, Gate)
        units = []        # (letter, [column x])
        ends = []
        diff_right = None
        shared = None
        previous = None
        for what, dev in seq:
            g0 = self.geoms[dev]
            # Units of one letter side by side stand on separate diffusions, so that each letter has as
            # many fingers on an unshared source column as the other: A's at the row ends, B's here.
            if what == previous:
                shared = None
            previous = what
            if what == "dummy" or shared is None:
                left = 0 if diff_right is None else diff_right + self.diff_space
                t = db.Trans(db.Vector(left - g0.diff.left, -g0.diff.center().y))
            else:
                t = db.Trans(db.Vector(shared - g0.columns[0][0], -g0.diff.center().y))
            cell.insert(db.CellInstArray(self.cells[dev].cell_index(), t))
            g = g0.transformed(t)
            xs = []
            for i, (x, b) in enumerate(g.columns):
                role = "s" if (what == "dummy" or i % 2 == 0) else ("da" if what == "A" else "db")
                if x in columns and columns[x][0] != role:
                    raise ValueError(f"{self.pair.name}: column at x={x} is both {columns[x][0]} and {role}")
                columns.setdefault(x, (role, b))
                xs.append(x)
            gates += [(what, gt) for gt in g.gates]
            if what == "dummy":
                ends.append(g)
                shared = None
            else:
                units.append((what, xs))
                shared = g.columns[-1][0]
            diff_right = g.diff.right
        xs = sorted(columns)
        x_left, x_right = xs[0], xs[-1]
        li_lo = min(b.bottom for _, b in columns.values())
        li_hi = max(b.top for _, b in columns.values())

        # trunk positions: gate taps over the outer dummy columns, drain landings one met3 pitch inside
        pitch3 = LANDING_W + R["met3.space"]
        x_tap = {"t": x_left, "b": x_right}
        x_drain = {"da": x_left + pitch3, "db": x_right - pitch3}

        # SOURCE AND DRAIN STRAPS
        band = (li_lo + BAND_INSET, li_hi - BAND_INSET)
        ws = ((band[1] - band[0] - 2 * STRAP_SPACE) // 3) // 10 * 10
        across = ws >= MIN_VIA2_STRAP
        if across:
            straps = {"da": (band[0], band[0] + ws), "s": ((band[0] + band[1]) // 2 - ws // 2, (band[0] + band[1]) // 2 + ws - ws // 2),
                      "db": (band[1] - ws, band[1])}
        else:
            if band[1] - band[0] < MIN_VIA2_STRAP:
                raise ValueError(f"{self.pair.name}: a {band[1] - band[0]} nm finger holds no source strap")
            straps = {"s": band}

        # GATES
        pads = {"t": [], "b": []}
        for what, gt in gates:
            for side, pad in gt.pads.items():
                pads[side].append((what, gt, pad))
        m2_top = {"t": None, "b": None}     # outermost met2 edge so far, per side
        landings = {}
        taps = []         # met1 of the gate taps
        gate_straps = []
        risers = []
        for side in ("t", "b"):
            up = side == "t"
            own = "A" if up else "B"
            other = "B" if up else "A"
            role = "ga" if up else "gb"
            orole = "gb" if up else "ga"
            mine = [(gt, pad) for what, gt, pad in pads[side] if what == own]
            theirs = [(gt, pad) for what, gt, pad in pads[side] if what == other]
            unit_pads = [pad for what, _, pad in pads[side] if what != "dummy"]
            edge = max(b.top for b in unit_pads) if up else min(b.bottom for b in unit_pads)
            if theirs:
                # li1 strap clear of the other letter's pads, joined to its own pads by stubs
                lo = edge + R["li.space"] if up else edge - R["li.space"] - R["li.width"]
                bar_y = (lo, lo + R["li.width"])
                for gt, pad in mine:
                    p.box("li1.drawing", db.Box(pad.left, min(pad.bottom, bar_y[0]), pad.right, max(pad.top, bar_y[1])))
            else:
                ref = unit_pads[0]
                bar_y = (ref.bottom, ref.top)
            xs_bar = [b.left for _, b in mine] + [b.right for _, b in mine] + [x_tap[side] - MCON_HALF,
                                                                               x_tap[side] + MCON_HALF]
            p.box("li1.drawing", db.Box(min(xs_bar), bar_y[0], max(xs_bar), bar_y[1]))
            yc = (bar_y[0] + bar_y[1]) // 2
            landings[role] = [_tap(p, x_tap[side], yc)]
            taps.append(_tap_m1(x_tap[side], yc))
            m2_edge = yc + TAP_M2_HALF if up else yc - TAP_M2_HALF
            if theirs:
                if up:
                    gy = (m2_edge + STRAP_SPACE, m2_edge + STRAP_SPACE + GATE_STRAP_W)
                else:
                    gy = (m2_edge - STRAP_SPACE - GATE_STRAP_W, m2_edge - STRAP_SPACE)
                far = x_tap["b" if up else "t"]
                xr = [gt.x for gt, _ in theirs] + [far]
                gs = db.Box(min(xr) - M2_REACH, gy[0], max(xr) + M2_REACH, gy[1])
                p.box("met2.drawing", gs)
                gate_straps.append((orole, gs, far))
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
            landings[orole].append(_via2(p, far, gs.center().y))
        for riser, gs in risers:
            via1(p, riser, gs)

        if not across:
            top_edge, bottom_edge = m2_top["t"], m2_top["b"]
            straps["da"] = (top_edge + STRAP_SPACE, top_edge + STRAP_SPACE + BESIDE_STRAP_W)
            straps["db"] = (bottom_edge - STRAP_SPACE - BESIDE_STRAP_W, bottom_edge - STRAP_SPACE)

        # columns: li, mcons, met1, and the via to their strap
        m2 = {}
        for role, (y0, y1) in straps.items():
            if across or role == "s":
                b = db.Box(x_left - M2_REACH, y0, x_right + M2_REACH, y1)
            else:
                own_x = [x for x, (r, _) in columns.items() if r == role]
                b = db.Box(min(own_x + [x_drain[role]]) - M2_REACH, y0, max(own_x + [x_drain[role]]) + M2_REACH, y1)
            p.box("met2.drawing", b)
            m2[role] = b
        for x in xs:
            role, b = columns[x]
            lo, hi = b.bottom, b.top
            if not across and role == "da":
                hi = m2["da"].top + BAND_INSET
            if not across and role == "db":
                lo = m2["db"].bottom - BAND_INSET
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
        for role in ("da", "db"):
            landings[role] = [_via2(p, x_drain[role], m2[role].center().y)]

        # source feed: the column shared by each A-B pair of units, else the middle column
        feeds = []
        for i in range(0, len(units) - 1, 2):
            (a, ax), (b, bx) = units[i], units[i + 1]
            if a == b or ax[-1] != bx[0]:
                feeds = []
                break
            feeds.append(ax[-1])
        if not feeds:
            mid = [x for x in xs if columns[x][0] == "s"]
            feeds = [mid[len(mid) // 2]]
        sy = m2["s"].center().y
        for x in feeds:
            p.box("via2.drawing", db.Box(x - VIA2_HALF, sy - VIA2_HALF, x + VIA2_HALF, sy + VIA2_HALF))
        half = max(TRUNK_W // 2, m2["s"].height() // 2)
        feed_bar = db.Box(min(feeds) - LANDING_W // 2, sy - half, max(feeds) + LANDING_W // 2, sy + half)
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
