"""pair: a matched pair of devices A and B in common centroid, with dummies and one tap ring.

Layout plan, per row (left to right): dummies, units in the row's pattern, dummies. A unit is one Magic device
of an even number of fingers, so it has source columns at both ends and neighbours share them. Every
contact column carries a met1 stripe; three met2 straps (DA, S, DB from the bottom) run across the
diffusion and take each column's via. Gate pads rise on met1 to two gate straps above the row (GA inner,
GB outer) and two below (GB inner, GA outer), so that the cross capacitances GA-DB and GB-DA match. Dummy
gates are tied on li1 to their outer source column: gate, source and drain on the S net, shorted for LVS.
Vertical met1 trunks at both ends join the rows: S, DA, GA on the left; S, DB, GB on the right. One ring
of tap encloses the group; its met1 runs out to the boundary, where an abutted copy's ring merges with it.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from .. import device as devgeom
from .. import kit as kitmod
from .. import magic
from ..route import R, Painter, mcon, ring, via1
from ..spec import SpecError

ROLES = ("da", "db", "ga", "gb", "s", "body")
MIN_FINGER_W = 1.1      # um: the three source/drain straps, each wide enough for a via, across one finger
STRAP_SPACE = 140       # nm between the source/drain straps (met2 spacing)
GATE_STRAP_W = 300      # nm
GATE_STRAP_SPACE = 200  # nm
TRUNK_W = 400           # nm
TRUNK_SPACE = 300       # nm
ROW_SPACE = 400         # nm between the outer gate straps of neighbouring rows
KEEP_OUT = 400          # nm from the devices to the trunks, and from everything to the ring
RISER_W = 290           # nm: mcon 0.17 with 0.06 enclosure across, so 0.03 suffices along
BOUNDARY_MARGIN = 180   # nm from the tap to the boundary (n-well enclosure of the n+ tap)
PAD_TO_STRAP = 100      # nm from the gate pads to the inner gate straps
COL_HALF = (R["via.size"] + 2 * R["met1.enc_via"]) // 2   # a column's met1 stripe holds a via
MCON_HALF = R["mcon.size"] // 2
# Straps stop short of the column ends so that a via keeps met1's larger enclosure along the column.
BAND_INSET = R["met1.enc_via_adj"] - R["met2.enc_via"]
MIN_STRAP = R["via.size"] + 2 * R["met2.enc_via"]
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

    # ---- validation: refuses before anything is drawn -------------------------------------------------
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
        try:
            kit = kitmod.load(self.kit)
        except kitmod.KitError as e:
            bad("kit", str(e))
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
            kit.check_size(self.device, wf, self.l)
        except kitmod.KitError as e:
            bad("l" if str(e).startswith("l =") else "w", str(e))
        if wf < MIN_FINGER_W - 1e-9:
            bad("w", f"w/fingers = {wf:g} um is below {MIN_FINGER_W} um, the least finger that holds the "
                     "pair's three source/drain straps")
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
        # One centroid: the mean unit position of A equals that of B, over all rows.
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

    # ---- views -----------------------------------------------------------------------------------------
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

    def devices(self) -> list[magic.Device]:
        """Every device variant the draw may use, so that Magic runs once for all of them."""
        wf, d = self.w_finger, self.dummies
        out = [magic.Device(self.device, wf, self.l, self.unit_fingers),
               magic.Device(self.device, wf, self.l, d)]
        if d == 1:
            out += [magic.Device(self.device, wf, self.l, 1, 1, 0), magic.Device(self.device, wf, self.l, 1, 0, 1)]
        return out

    def draw(self, gds_of: dict, out_gds: Path) -> None:
        """Places, wires and rings the pair; writes out_gds. gds_of maps each of devices() to its GDS."""
        k = kitmod.load(self.kit)
        ly = db.Layout()
        ly.dbu = 0.001
        top = ly.create_cell(self.name)
        p = Painter(k, ly, top)
        cells, geoms = {}, {}
        for dev in self.devices():
            src = db.Layout()
            src.read(str(gds_of[dev]))
            srccell = src.cell(dev.cell)
            if srccell is None:
                raise ValueError(f"{gds_of[dev]} has no cell {dev.cell}")
            c = ly.create_cell(dev.cell)
            c.copy_tree(srccell)
            cells[dev], geoms[dev] = c, devgeom.read(k, ly, c)

        unit = self.devices()[0]
        ug = geoms[unit]
        interleaved = any(len(g.pads) < 2 for g in ug.gates)
        first_side = next(iter(ug.gates[0].pads))
        last_side = next(iter(ug.gates[-1].pads))
        opp = {"t": "b", "b": "t"}

        def dummy(end: str):
            """(device, orientation) of the dummies at one row end; interleaved gate pads must alternate."""
            d = self.dummies
            if not interleaved:
                return magic.Device(self.device, self.w_finger, self.l, d), db.Trans.R0
            want = opp[first_side] if end == "left" else opp[last_side]
            if d == 1:
                return (magic.Device(self.device, self.w_finger, self.l, 1, int(want == "t"), int(want == "b")),
                        db.Trans.R0)
            dev = magic.Device(self.device, self.w_finger, self.l, d)
            g = geoms[dev].gates[-1 if end == "left" else 0]
            return dev, (db.Trans.R0 if want in g.pads else db.Trans.M0)

        left, right = dummy("left"), dummy("right")

        # Row geometry relative to the diffusion centre, from the unit.
        col_li = ug.columns[0][1]
        yc0 = ug.diff.center().y
        li_lo, li_hi = col_li.bottom - yc0, col_li.top - yc0
        pads_t = [g.pads["t"] for g in ug.gates if "t" in g.pads]
        pads_b = [g.pads["b"] for g in ug.gates if "b" in g.pads]
        pad_top = max(b.top for b in pads_t) - yc0
        pad_bot = min(b.bottom for b in pads_b) - yc0
        in_t = (pad_top + PAD_TO_STRAP, pad_top + PAD_TO_STRAP + GATE_STRAP_W)
        out_t = (in_t[1] + GATE_STRAP_SPACE, in_t[1] + GATE_STRAP_SPACE + GATE_STRAP_W)
        in_b = (pad_bot - PAD_TO_STRAP - GATE_STRAP_W, pad_bot - PAD_TO_STRAP)
        out_b = (in_b[0] - GATE_STRAP_SPACE - GATE_STRAP_W, in_b[0] - GATE_STRAP_SPACE)
        row_pitch = (out_t[1] - out_b[0]) + ROW_SPACE
        band = (li_lo + BAND_INSET, li_hi - BAND_INSET)
        ws = ((band[1] - band[0] - 2 * STRAP_SPACE) // 3) // 10 * 10
        if ws < MIN_STRAP:
            raise ValueError(f"{self.name}: source/drain straps of {ws} nm do not hold a via")
        gap = ((band[1] - band[0] - 3 * ws) // 2) // 5 * 5
        sd_straps = {"da": (band[0], band[0] + ws), "s": (band[0] + ws + gap, band[0] + 2 * ws + gap),
                     "db": (band[1] - ws, band[1])}

        strap_boxes = []   # (role, y0, y1) across the whole width, filled per row
        risers = []        # met1 boxes, for the ring's keep-out
        col_m1 = []        # (role, db.Box)
        xmin = xmax = None
        for r, letters in enumerate(self.row_patterns()):
            yc = r * row_pitch
            seq = [(left[0], left[1], "dummy")] + [(unit, db.Trans.R0, c) for c in letters] + \
                  [(right[0], right[1], "dummy")]
            cursor = 0
            columns = {}    # x -> (role, li box)
            gates = []      # (letter or dummy, Gate)
            ends = []
            for dev, orient, what in seq:
                g0 = geoms[dev].transformed(db.Trans(orient))
                t = db.Trans(db.Vector(cursor - g0.columns[0][0], yc - g0.diff.center().y)) * db.Trans(orient)
                top.insert(db.CellInstArray(cells[dev].cell_index(), t))
                g = geoms[dev].transformed(t)
                for i, (x, b) in enumerate(g.columns):
                    role = "s" if (what == "dummy" or i % 2 == 0) else ("da" if what == "A" else "db")
                    if x in columns and columns[x][0] != role:
                        raise ValueError(f"{self.name}: column at x={x} is both {columns[x][0]} and {role}")
                    columns.setdefault(x, (role, b))
                for gt in g.gates:
                    gates.append((what, gt))
                ends.append(g)
                cursor = g.columns[-1][0]
            xs = sorted(columns)
            xmin = xs[0] if xmin is None else min(xmin, xs[0])
            xmax = xs[-1] if xmax is None else max(xmax, xs[-1])
            # Source/drain columns: li stripe, mcons, met1 stripe.
            for x in xs:
                role, b = columns[x]
                m1 = db.Box(x - COL_HALF, b.bottom, x + COL_HALF, b.top)
                p.box("met1.drawing", m1)
                mcon(p, b, m1)
                col_m1.append((role, m1, yc))
            for role, (y0, y1) in sd_straps.items():
                strap_boxes.append((role, yc + y0, yc + y1))
            for role, (y0, y1) in (("ga", in_t), ("gb", out_t), ("gb", in_b), ("ga", out_b)):
                strap_boxes.append((role, yc + y0, yc + y1))
            # Gate pads of A and B: mcon, met1 riser to the letter's strap on that side.
            for what, gt in gates:
                if what == "dummy":
                    continue
                role = "ga" if what == "A" else "gb"
                for side, pad in gt.pads.items():
                    strap = (in_t if role == "ga" else out_t) if side == "t" else (in_b if role == "gb" else out_b)
                    cx = gt.x
                    cy = pad.center().y
                    p.box("mcon.drawing", db.Box(cx - MCON_HALF, cy - MCON_HALF, cx + MCON_HALF, cy + MCON_HALF))
                    if side == "t":
                        riser = db.Box(cx - RISER_W // 2, cy - MCON_HALF - R["met1.enc_mcon"], cx + RISER_W // 2,
                                       yc + strap[1] + BAND_INSET)
                    else:
                        riser = db.Box(cx - RISER_W // 2, yc + strap[0] - BAND_INSET, cx + RISER_W // 2,
                                       cy + MCON_HALF + R["met1.enc_mcon"])
                    p.box("met1.drawing", riser)
                    risers.append((role, riser, db.Box(riser.left, yc + strap[0], riser.right, yc + strap[1])))
            # Dummy gates: li bar from the outer column over the dummy pads, on each side that has them.
            for end, outer_x in (("left", xs[0]), ("right", xs[-1])):
                g = ends[0] if end == "left" else ends[-1]
                col = columns[outer_x][1]
                for side in ("t", "b"):
                    pads = [gt.pads[side] for gt in g.gates if side in gt.pads]
                    if not pads:
                        continue
                    if end == "left":
                        bar = db.Box(col.left, pads[0].bottom, max(b.right for b in pads), pads[0].top)
                    else:
                        bar = db.Box(min(b.left for b in pads), pads[0].bottom, col.right, pads[0].top)
                    p.box("li1.drawing", bar)
                    # The outer column's li stripe, extended to meet the bar.
                    if side == "t":
                        p.box("li1.drawing", db.Box(col.left, col.top, col.right, bar.top))
                    else:
                        p.box("li1.drawing", db.Box(col.left, bar.bottom, col.right, col.bottom))

        # Trunks: S, DA, GA on the left; S, DB, GB on the right (inner to outer).
        dev_box = top.bbox()
        x_l = dev_box.left - KEEP_OUT
        x_r = dev_box.right + KEEP_OUT
        trunks = {}
        for i, role in enumerate(("s", "da", "ga")):
            x1 = x_l - i * (TRUNK_W + TRUNK_SPACE)
            trunks.setdefault(role, []).append((x1 - TRUNK_W, x1))
        for i, role in enumerate(("s", "db", "gb")):
            x0 = x_r + i * (TRUNK_W + TRUNK_SPACE)
            trunks.setdefault(role, []).append((x0, x0 + TRUNK_W))
        sx0 = min(a for v in trunks.values() for a, _ in v)
        sx1 = max(b for v in trunks.values() for _, b in v)
        m2 = {}
        for role, y0, y1 in strap_boxes:
            b = db.Box(sx0, y0, sx1, y1)
            p.box("met2.drawing", b)
            m2.setdefault(role, []).append(b)
        for role, m1, yc in col_m1:
            for b in m2[role]:
                if b.bottom >= m1.bottom and b.top <= m1.top:
                    via1(p, m1, b)
        for role, riser, strap in risers:
            via1(p, riser, next(b for b in m2[role] if b.bottom == strap.bottom))
        for role, spans in trunks.items():
            y0 = min(b.bottom for b in m2[role])
            y1 = max(b.top for b in m2[role])
            for i, (a, b) in enumerate(spans):
                tb = db.Box(a, y0, b, y1)
                p.box("met1.drawing", tb)
                for sb in m2[role]:
                    via1(p, tb, sb)
                if i == 0:
                    p.label("met1", self.nets[role], tb)

        inner = top.bbox().enlarged(KEEP_OUT, KEEP_OUT)
        inner = db.Box(inner.left // 5 * 5, inner.bottom // 5 * 5, -(-inner.right // 5) * 5, -(-inner.top // 5) * 5)
        bound = ring(p, inner, self.ring, self.nets["body"], BOUNDARY_MARGIN)
        if self.ring == "ntap":
            p.box("nwell.drawing", bound)
        p.box("prBoundary.boundary", bound)
        out_gds.parent.mkdir(parents=True, exist_ok=True)
        opts = db.SaveLayoutOptions()
        opts.add_cell(top.cell_index())
        ly.write(str(out_gds), opts)
