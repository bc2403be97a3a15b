from __future__ import annotations

import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import area, checks, composite, magic
from .analysis import devices as analysis_devices
from .analysis import equations, report, sections
from . import kit as kitmod
from .spec import SpecError, load


def build(files: list[str], out: Path) -> None:
    specs = [(f, s) for f in files for s in load(f)]   # all refused before anything is drawn
    by_kit: dict = {}
    for f, s in specs:
        by_kit.setdefault(s.kit, []).extend(s.devices())
    gds_of = {}
    for name, devices in by_kit.items():
        gds_of.update(magic.draw(kitmod.load(name), devices, out / "devices"))

    # Every cell is drawn in a staging folder and moved in only when all are drawn, so that a spec that
    # cannot be drawn leaves no partial GDS and no stale netlist.
    staged = []
    with tempfile.TemporaryDirectory(prefix=".build.", dir=out) as tmp:
        stage = Path(tmp)
        for f, s in specs:
            k = kitmod.load(s.kit)
            cname = composite.name_of(s.name)
            gds = stage / f"{s.name}.gds"
            text = s.netlist(f)
            try:
                s.draw(gds_of, gds)
            except ValueError as e:
                raise DrawError(f"{f}: cannot draw {s.name}: {e}") from None
            (stage / f"{s.name}.spice").write_text(text)
            composite.draw(k, gds, s.name, s.nets["body"], stage / f"{cname}.gds")
            (stage / f"{cname}.spice").write_text(composite.netlist(s.name, s.ports(), s.nets["body"], text, f))
            staged += [(s.name, f), (cname, f)]
        for sub in ("gds", "netlist"):
            (out / sub).mkdir(parents=True, exist_ok=True)
        for name, f in staged:
            os.replace(stage / f"{name}.gds", out / "gds" / f"{name}.gds")
            os.replace(stage / f"{name}.spice", out / "netlist" / f"{name}.spice")
    for f, s in specs:
        print(f"built {s.name} and {composite.name_of(s.name)} from {f}")


class DrawError(RuntimeError):
    """A valid spec that the placer cannot draw, such as a stack of devices whose gate contacts interleave."""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="flatfold",
        description="Every spec is read and validated before anything is drawn, and a refused spec writes "
                    "nothing. Outputs are written under temporary names and renamed, so a failed run leaves "
                    "no partial GDS and no stale netlist.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="GDS and netlist of each primitive and of its abutment composite")
    b.add_argument("specs", nargs="+", metavar="SPEC.py")
    b.add_argument("--out", default="build", help="output folder, default build")
    c = sub.add_parser("check", help="validate only, writes nothing")
    c.add_argument("specs", nargs="+", metavar="SPEC.py")
    r = sub.add_parser("area", help="area of each built primitive against the kit generator's own device "
                                    "with its guard ring, as a markdown table")
    r.add_argument("specs", nargs="+", metavar="SPEC.py")
    r.add_argument("--out", default="build", help="the build folder of the primitives, default build")
    v = sub.add_parser("check-layout", help="centroid and dummy, ring and electromigration checks on each built "
                                            "primitive and its composite; one line a cell and check, exit 1 on "
                                            "any FAIL")
    v.add_argument("specs", nargs="+", metavar="SPEC.py")
    v.add_argument("--out", default="build", help="the build folder of the primitives, default build")
    h = sub.add_parser("analysis", help="hand analysis of the OTA from device sweeps, as markdown on stdout")
    h.add_argument("--out", default="build", help="folder of the sweep runs, default build")
    a = ap.parse_args(argv)
    try:
        # Check PDK_ROOT before reading specs. Validation would report it as a refused kit field.
        kitmod.pdk_root()
        if a.cmd == "build":
            build(a.specs, Path(a.out))
        elif a.cmd == "analysis":
            print(report.run(Path(a.out)), end="")
        elif a.cmd == "check-layout":
            return checks.run([s for f in a.specs for s in load(f)], Path(a.out))
        elif a.cmd == "area":
            rows = []
            for f in a.specs:
                for s in load(f):
                    gds = Path(a.out) / "gds" / f"{s.name}.gds"
                    if not gds.is_file():
                        raise FileNotFoundError(f"{gds} is not built; run flatfold build first")
                    cell, ref = area.compare(s, gds, Path(a.out) / "devices")
                    rows.append((s.name, " + ".join(r.cell for r in s.kit_references()), cell, ref))
            print(area.report(rows, "flatfold area " + " ".join(a.specs)), end="")
        else:
            for f in a.specs:
                for s in load(f):
                    print(f"ok {s.name} in {f}")
    except SpecError as e:
        print(f"flatfold: refused: {e}", file=sys.stderr)
        return 2
    except kitmod.KitError as e:
        print(f"flatfold: kit: {e}", file=sys.stderr)
        return 1
    except FileNotFoundError as e:
        print(f"flatfold: {e}", file=sys.stderr)
        return 1
    except (analysis_devices.DeviceError, equations.AnalysisError, sections.SectionError) as e:
        print(f"flatfold: analysis: {e}", file=sys.stderr)
        return 1
    except (magic.MagicError, DrawError) as e:
        print(f"flatfold: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
