from __future__ import annotations

from pathlib import Path

from .. import composite
from .. import kit as kitmod
from . import centroid, em, rings
from .layout import CheckError, counted, extract

CHECKS = ("centroid", "ring", "em")


def _centroid(ex, islands, spec) -> tuple[list, str]:
    m = spec.matched()
    problems = []
    for n, island in enumerate(islands):
        tag = f"copy {n + 1} of {len(islands)}: " if len(islands) > 1 else ""
        problems += [tag + p for p in centroid.judge(island, m)]
    rows = len({f.y for f in islands[0].fingers})
    sets = ", ".join(f"{' and '.join(d for _, d in s)} on one centroid" for s in m.sets())
    return problems, (f"{sets}, {counted(rows, 'row')} with "
                      f"{counted(m.dummies, 'dummy finger')} at each end, {counted(len(islands), 'placed copy')}")


def _ring(ex, islands, spec) -> tuple[list, str]:
    declared = spec.rings()
    if len(declared) != 1:
        raise CheckError(f"the spec declares {len(declared)} rings; this check knows cells of one ring")
    r = declared[0]
    problems = []
    for n, island in enumerate(islands):
        tag = f"copy {n + 1} of {len(islands)}: " if len(islands) > 1 else ""
        problems += [tag + p for p in rings.judge(ex, island.box, r)]
    return problems, (f"one closed {r.kind} loop around the devices, tied to {r.net}, "
                      f"{counted(len(islands), 'placed copy')}")


def _em(ex, islands, spec) -> tuple[list, str]:
    problems, loads = em.judge(ex, islands, spec.current, em.densities(ex.kit.root / em.LEF))
    copies = counted(len(islands), "placed copy")
    if not loads:
        return problems, f"no net of the spec has a scheduled current, {copies}"
    return problems, f"{em.least(loads)}; {copies}"


def first_line(e: Exception) -> str:
    return (str(e).splitlines() or [""])[0]


JUDGES = {"centroid": _centroid, "ring": _ring, "em": _em}


def check_cell(kit: kitmod.Kit, gds: Path, cell: str, spec, copies: int) -> list[tuple[str, str, str]]:
    """(verdict, check, text) for each check of one built cell; a check that cannot run fails."""
    try:
        ex, islands = extract(kit, gds, cell, copies)
    except CheckError as e:
        return [("FAIL", c, f"cannot run: {e}") for c in CHECKS]
    except Exception as e:  # a crash is never a pass
        return [("FAIL", c, f"crashed: {type(e).__name__}: {first_line(e)}") for c in CHECKS]
    out = []
    for c in CHECKS:
        try:
            problems, summary = JUDGES[c](ex, islands, spec)
        except CheckError as e:
            out.append(("FAIL", c, f"cannot run: {e}"))
            continue
        except Exception as e:
            out.append(("FAIL", c, f"crashed: {type(e).__name__}: {first_line(e)}"))
            continue
        if problems:
            more = f" ({len(problems)} problems, the first shown)" if len(problems) > 1 else ""
            out.append(("FAIL", c, problems[0] + more))
        else:
            out.append(("PASS", c, summary))
    return out


def run(specs: list, out: Path) -> int:
    """Every check on each primitive and its abutment composite; one line a cell and check; 1 on any FAIL."""
    failed = 0
    for spec in specs:
        kit = kitmod.load(spec.kit)
        for cell, copies in ((spec.name, 1), (composite.name_of(spec.name), composite.COPIES)):
            for verdict, c, text in check_cell(kit, out / "gds" / f"{cell}.gds", cell, spec, copies):
                print(f"{verdict} {c} {cell}: {text}")
                failed += verdict == "FAIL"
    return 1 if failed else 0
