from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .layout import CheckError, Extraction, at

IMPLANT = {"ntap": "nsdm.drawing", "ptap": "psdm.drawing"}


@dataclass(frozen=True)
class Ring:
    kind: str               # ntap or ptap
    net: str


def judge(ex: Extraction, island: db.Box, ring: Ring) -> list[str]:
    """Problems of the ring of one placed cell: open, not around its devices, untied or tied elsewhere."""
    if ring.kind not in IMPLANT:
        raise CheckError(f"ring kind {ring.kind!r} is not one of {', '.join(IMPLANT)}")
    where = db.Region(island)
    tap = (ex.region("tap.drawing") & where).merged()
    if tap.is_empty():
        return [f"no tap inside the cell boundary at {at(island.p1)} um"]
    pieces = list(tap.each())
    if len(pieces) != 1:
        return [f"the tap is in {len(pieces)} pieces, not one closed loop"]
    loop = pieces[0]
    if loop.holes() == 0:
        return [f"the tap at {at(loop.bbox().p1)} um is open, it encloses nothing"]
    if loop.holes() > 1:
        return [f"the tap at {at(loop.bbox().p1)} um encloses {loop.holes()} openings, not one"]
    problems = []

    # AROUND ITS GROUP
    inside = db.Region(db.Polygon(list(loop.each_point_hole(0))))
    stray = (ex.region("diff.drawing") & where) - inside
    if not stray.is_empty():
        problems.append(f"diffusion at {at(stray.bbox().center())} um lies outside the ring")
    if (ex.region("diff.drawing") & inside).is_empty():
        problems.append("the ring encloses no device")

    # IMPLANT AND WELL
    if not (tap - ex.region(IMPLANT[ring.kind])).is_empty():
        problems.append(f"part of the {ring.kind} ring lacks {IMPLANT[ring.kind].split('.')[0]}")
    well = tap & ex.region("nwell.drawing")
    if ring.kind == "ntap" and not (tap - well).is_empty():
        problems.append("part of the ntap ring lies outside the n-well")
    if ring.kind == "ptap" and not well.is_empty():
        problems.append("part of the ptap ring lies in an n-well")

    # TIED
    # Any point of a Manhattan loop's first trapezoid lies on the tap.
    piece = loop.decompose_trapezoids()[0].bbox()
    net = ex.net(ex.layer["tap.drawing"], piece.center())
    if net is None or not net.labels:
        problems.append(f"the ring is tied to no labelled net, the spec's is {ring.net}")
    elif net.labels != {ring.net}:
        problems.append(f"the ring is tied to {net}, the spec's net is {ring.net}")
    return problems
