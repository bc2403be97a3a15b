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


def simulate(tmp_path: Path, deck: str, cases: list) -> dict:
    """The deck at tt, 27 C and 1.2 V on the cases' schematic netlists; every vos_* figure it prints."""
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
    return {name: float(v) for name, v in re.findall(r"^(vos_\w+)\s*=\s*(\S+)", out.stdout, re.M)}
