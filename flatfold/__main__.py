"""flatfold command line.

    python3 -m flatfold build SPEC.py [SPEC.py ...] [--out build]   GDS and netlist of each primitive and
                                                                    of its abutment composite
    python3 -m flatfold check SPEC.py [SPEC.py ...]                 validate only; writes nothing

Every spec is read and validated before anything is drawn; a refused spec writes nothing. Outputs are
written under temporary names and renamed, so a failed run leaves no partial GDS and no stale netlist.
"""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import composite, magic
from . import kit as kitmod
from .spec import SpecError, load


def _atomic(path: Path, write) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.stem}.", suffix=path.suffix, dir=path.parent)
    os.close(fd)
    try:
        write(Path(tmp))
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)


def build(files: list[str], out: Path) -> None:
    specs = [(f, s) for f in files for s in load(f)]   # all refused before anything is drawn
    by_kit: dict = {}
    for f, s in specs:
        by_kit.setdefault(s.kit, []).extend(s.devices())
    gds_of = {}
    for name, devices in by_kit.items():
        gds_of.update(magic.draw(kitmod.load(name), devices, out / "devices"))
    for f, s in specs:
        k = kitmod.load(s.kit)
        gds = out / "gds" / f"{s.name}.gds"
        net = out / "netlist" / f"{s.name}.spice"
        text = s.netlist(f)
        _atomic(gds, lambda p: s.draw(gds_of, p))
        _atomic(net, lambda p: p.write_text(text))
        cname = composite.name_of(s.name)
        _atomic(out / "gds" / f"{cname}.gds",
                lambda p: composite.draw(k, gds, s.name, s.nets["body"], p))
        _atomic(out / "netlist" / f"{cname}.spice",
                lambda p: p.write_text(composite.netlist(s.name, s.ports(), s.nets["body"], text, f)))
        print(f"built {s.name} and {cname} from {f}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="flatfold")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build")
    b.add_argument("specs", nargs="+")
    b.add_argument("--out", default="build")
    c = sub.add_parser("check")
    c.add_argument("specs", nargs="+")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "build":
            build(a.specs, Path(a.out))
        else:
            for f in a.specs:
                for s in load(f):
                    print(f"ok {s.name} in {f}")
    except SpecError as e:
        print(f"flatfold: refused: {e}", file=sys.stderr)
        return 2
    except (kitmod.KitError, magic.MagicError) as e:
        print(f"flatfold: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
