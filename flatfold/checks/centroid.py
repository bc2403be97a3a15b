from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction
from itertools import combinations

from .layout import CheckError, Finger, Island, at, counted

GRID = 5                    # nm, the kit's manufacturing grid


@dataclass(frozen=True)
class Matched:
    drains: tuple           # one drain net per group over the source, all on one centroid
    source: str
    dummies: int            # dummy fingers at each end of every row
    stacked: tuple = ()     # further sets on one centroid each: ((source, drain), ...) per set, a cascode's uppers

    def sets(self) -> list[tuple]:
        return [tuple((self.source, d) for d in self.drains)] + [tuple(s) for s in self.stacked]


def _role(f: Finger, m: Matched) -> str | None:
    """The group a finger belongs to, named by its drain net; 'dummy' for gate, source and drain on one net."""
    if f.dummy:
        return "dummy"
    for a, b in ((f.left, f.right), (f.right, f.left)):
        if len(a.labels) == 1 and len(b.labels) == 1:
            (source,), (drain,) = a.labels, b.labels
            if any((source, drain) in s for s in m.sets()):
                return drain
    return None


def centroid(fingers: list) -> tuple[Fraction, Fraction]:
    area = sum(f.box.area() for f in fingers)
    return (sum(f.box.area() * f.x for f in fingers) / area, sum(f.box.area() * f.y for f in fingers) / area)


def judge(island: Island, m: Matched) -> list[str]:
    """Problems of one placed cell: groups off a common centroid, rows without the declared end dummies."""
    if not m.drains:
        raise CheckError("the cell declares no matched group")
    if not island.fingers:
        raise CheckError(f"no gate inside the cell boundary at {at(island.box.p1)} um")
    problems = []
    groups = {d: [] for s in m.sets() for _, d in s}
    for f in island.fingers:
        r = _role(f, m)
        if r is None:
            problems.append(f"gate at {at(f.box.center())} um is neither a dummy nor a finger of a declared "
                            f"group: gate on {f.gate}, diffusion on {f.left} and {f.right}")
        elif r != "dummy":
            groups[r].append(f)
    for d, fs in groups.items():
        if not fs:
            problems.append(f"group {d} has no finger")
    if problems:
        return problems

    # CENTROIDS
    # A mean need not lie on the grid, so two groups agree when they are less than half a grid step apart.
    c = {d: centroid(fs) for d, fs in groups.items()}
    for s in m.sets():
        names = sorted(d for _, d in s)
        worst = max(combinations(names, 2), default=None,
                    key=lambda p: max(abs(c[p[0]][0] - c[p[1]][0]), abs(c[p[0]][1] - c[p[1]][1])))
        if worst:
            a, b = worst
            dx, dy = c[b][0] - c[a][0], c[b][1] - c[a][1]
            if max(abs(dx), abs(dy)) * 2 >= GRID:
                problems.append(f"the centroids of {a} and {b} are {float(dx) / 1000:.4f} um apart in x and "
                                f"{float(dy) / 1000:.4f} um in y, off the 0.005 um grid")

    # DUMMIES AT THE ROW ENDS
    rows: dict = {}
    for f in island.fingers:
        rows.setdefault(f.y, []).append(f)
    for y in sorted(rows):
        row = sorted(rows[y], key=lambda f: f.x)
        where = f"row at y = {float(y) / 1000:.3f} um"
        if all(f.dummy for f in row):
            problems.append(f"{where} holds only dummies")
            continue
        ends = []
        for seq in (row, row[::-1]):
            n = 0
            while seq[n].dummy:
                n += 1
            ends.append(n)
        for end, n in zip(("left", "right"), ends):
            if n != m.dummies:
                problems.append(f"{where} ends in {counted(n, 'dummy finger')} on the {end}, "
                                f"the spec's count is {m.dummies}")
    return problems
