import os
import re
import subprocess
from pathlib import Path

from flatfold import kit, spec


def plant(deck: str, source: str, volts: float) -> str:
    """A voltage source in series with the reference of the gate source named `source`."""
    pat = re.compile(rf"^({source}\s+\S+\s+)(\S+)", re.M)
    m = pat.search(deck)
    assert m, f"no gate source {source} in the bench"
    tag = source.lower()
    return pat.sub(rf"\1off_{tag}", deck) + f"\nVoff_{tag} off_{tag} {m.group(2)} {volts}\n"


def scale(deck: str, source: str, node: str, k: float) -> str:
    """The current that `source` reads becomes 1 + k times the current between it and its terminal `node`.

    An ammeter moves in between, and a current-controlled source beside the cell adds k times its reading.
    """
    pat = re.compile(rf"^({source}\s+)(\S+)(\s+)(\S+)", re.M)
    m = pat.search(deck)
    assert m and node in (m.group(2), m.group(4)), f"no source {source} on {node} in the bench"
    tag = source.lower()
    if node == m.group(2):
        deck = pat.sub(rf"\1scaled_{tag}\3\4", deck)
        extra = f"Vscaled_{tag} {node} scaled_{tag} 0\nFscaled_{tag} 0 scaled_{tag} Vscaled_{tag} {k}\n"
    else:
        deck = pat.sub(rf"\1\2\3scaled_{tag}", deck)
        extra = f"Vscaled_{tag} scaled_{tag} {node} 0\nFscaled_{tag} scaled_{tag} 0 Vscaled_{tag} {k}\n"
    return deck + "\n" + extra


def simulate(tmp_path: Path, deck: str, cases: list, names: str = r"vos_\w+") -> dict:
    """The deck at tt, 27 C and 1.2 V on the cases' schematic netlists; every figure it prints whose name matches
    the pattern `names`."""
    deck = deck.replace("{vdd}", "1.2")
    lib = kit.load().root / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = "".join(s.netlist("test") for p in cases for s in spec.load(p))
    title, rest = deck.split("\n", 1)
    body = rest.replace(".end\n", "").rstrip()
    (tmp_path / "bench.sp").write_text(f"{title}\n.lib {lib} tt\n.temp 27\n{cells}\n{body}\n.end\n")
    # Bin the models on the finger width (W/NF) as signoff's ngspice does. Binned on the total width, the
    # narrow pairs land in bins whose parameters BSIM4 refuses, and the others in the wrong bins.
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    out = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return {name: float(v) for name, v in re.findall(rf"^({names})\s*=\s*(\S+)", out.stdout, re.M)}
