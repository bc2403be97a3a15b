from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit as kitmod
from .layout import CheckError, Extraction, Island, at, counted

LEF = kitmod.TECH_LEF
METALS = ("met1", "met2", "met3")
CUTS = {"mcon": ("li1", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3")}   # cut: (lower, upper)


@dataclass(frozen=True)
class Load:
    """One metal shape or via group of a net against the current it carries."""
    net: str
    layer: str
    have: float             # um wide, or cuts
    need: float             # I / J, um or cuts
    current: float          # A
    where: db.Point
    ok: bool

    @property
    def margin(self) -> float:
        return self.have / self.need

    def __str__(self) -> str:
        amps = f"{self.current * 1e6:.4g} uA"
        if self.layer in CUTS:
            cuts = math.ceil(self.need - 1e-9)
            return (f"net {self.net} on {self.layer}, {counted(round(self.have), 'cut')} at {at(self.where)} um, "
                    f"needs {counted(cuts, 'cut')} for {amps}")
        return (f"net {self.net} on {self.layer}, {self.have:.3f} um wide at {at(self.where)} um, "
                f"needs {self.need:.4f} um for {amps}")


def densities(lef: Path) -> dict:
    """DCCURRENTDENSITY AVERAGE of each layer of a technology LEF: mA/um for metals, mA per cut for vias."""
    lef = Path(lef)
    if not lef.is_file():
        raise CheckError(f"technology LEF {lef} is missing")
    try:
        text = lef.read_text()
    except UnicodeDecodeError:
        raise CheckError(f"technology LEF {lef} is not text") from None
    figures = {}
    for layer, body in re.findall(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        for line in re.findall(r"^\s*DCCURRENTDENSITY\b.*$", body, re.M):
            m = re.match(r"\s*DCCURRENTDENSITY\s+AVERAGE\s+(\d*\.?\d+)\s*;", line)
            if not m or float(m.group(1)) <= 0:
                raise CheckError(f"{lef}: layer {layer}: unparsed line {line.strip()!r}")
            figures[layer] = float(m.group(1))
    return figures


def narrowest(shape: db.Region) -> db.EdgePair:
    """The narrowest width of one merged shape and where it is."""
    # A check as wide as the shape finds the width but reports whole edges, so a second one just wider than
    # that width places it.
    box = shape.bbox()
    width = min(e.distance() for e in shape.width_check(max(box.width(), box.height()) + 1).each())
    return min(shape.width_check(width + 1).each(), key=lambda e: e.distance())


def judge(ex: Extraction, islands: list, current: dict, density: dict) -> tuple[list[str], list[Load]]:
    """Problems of each placed copy of a cell, and every metal shape and via group that carries a scheduled
    current."""
    circuit = ex.l2n.netlist().circuit_by_name(ex.top.name)

    # NETS OF EACH COPY
    # A net belongs to the copy that holds the centre of its shapes.
    home = [[] for _ in islands]
    for cid, labels in ex.labels.items():
        names = sorted(labels & current.keys())
        if not names:
            continue
        net = circuit.net_by_cluster_id(cid)
        drawn = {layer: ex.l2n.shapes_of_net(net, ex.layer[f"{layer}.drawing"], True).merged()
                 for layer in ("li1",) + METALS + tuple(CUTS)}
        centre = (drawn["li1"] + drawn["met1"] + drawn["met2"] + drawn["met3"]).bbox().center()
        for nets, island in zip(home, islands):
            if island.box.contains(centre):
                nets.append((names, net, drawn))
                break

    problems, loads = [], []
    for n, (island, nets) in enumerate(zip(islands, home)):
        tag = f"copy {n + 1} of {len(islands)}: " if len(islands) > 1 else ""
        found, judged = _copy(ex, island, nets, current, density)
        problems += [tag + p for p in found]
        loads += judged
    return problems, loads


def _copy(ex: Extraction, island: Island, nets: list, current: dict, density: dict) -> tuple[list[str], list[Load]]:
    """Problems and loads of one placed copy, given the scheduled nets that lie in it."""
    def figure(layer: str, name: str) -> float:
        if layer not in density:
            raise CheckError(f"net {name} carries a scheduled current on {layer}, and the LEF gives {layer} "
                             "no DCCURRENTDENSITY AVERAGE")
        return density[layer]

    problems = []
    for name in current:
        if not any(name in names and any(not drawn[m].is_empty() for m in METALS) for names, _, drawn in nets):
            problems.append(f"net {name} has a scheduled current and no labelled shape on met1, met2 or met3")
    problems += [f"one net carries the scheduled currents of {' and '.join(names)}"
                 for names, _, _ in nets if len(names) > 1]
    if problems:
        return problems, []

    # FINGER CURRENTS
    amps = {net.cluster_id: current[names[0]] for names, net, _ in nets}
    active = [f for f in island.fingers if not f.dummy]
    count = {}
    for f in active:
        for cid in {f.left.id, f.right.id}:
            count[cid] = count.get(cid, 0) + 1
    gates = db.Region()
    gates.merged_semantics = False      # one box a finger
    carries = {}
    for f in active:
        gates.insert(f.box)
        carries[f.box] = max(amps.get(side.id, 0.0) / count[side.id] for side in (f.left, f.right))

    loads = []
    for (name,), net, drawn in nets:
        whole = current[name]

        # SHARES
        # A met1 shape over diffusion of its net is a column and carries the fingers beside that diffusion.
        # Touching counts as interacting, so the gates beside a column are the ones that interact with it.
        sd = ex.l2n.shapes_of_net(net, ex.sd, True).merged()
        share = {}
        for layer in ("li1",) + METALS:
            for shape in drawn[layer].each():
                share[layer, shape] = whole
                column = sd.overlapping(db.Region(shape)) if layer == "met1" else db.Region()
                if not column.is_empty():
                    beside = gates.interacting(column)
                    share[layer, shape] = min(whole, sum(carries[g.bbox()] for g in beside.each()))

        # METAL WIDTHS
        for layer in METALS:
            for shape in drawn[layer].each():
                if share[layer, shape] <= 0:
                    continue
                need = share[layer, shape] * 1e3 / figure(layer, name)
                region = db.Region(shape)
                too_narrow = region.width_check(math.ceil(need * 1e3 - 1e-6))
                worst = narrowest(region)
                loads.append(Load(name, layer, worst.distance() / 1e3, need, share[layer, shape],
                                  worst.bbox().center(), too_narrow.is_empty()))

        # VIA GROUPS
        for cut, (lower, upper) in CUTS.items():
            for top in drawn[upper].each():
                on_top = drawn[cut].interacting(db.Region(top))
                if on_top.is_empty():
                    continue
                for bottom in drawn[lower].interacting(on_top).each():
                    group = on_top.interacting(db.Region(bottom))
                    amps_group = min(share[lower, bottom], share[upper, top])
                    if amps_group <= 0:
                        continue
                    need = amps_group * 1e3 / figure(cut, name)
                    n = group.count()
                    loads.append(Load(name, cut, n, need, amps_group, group.bbox().center(),
                                      n >= math.ceil(need - 1e-9)))

    return [str(l) for l in loads if not l.ok], loads


def least(loads: list) -> str:
    """The least margin of a cell, then the least on each layer with its net."""
    worst = min(loads, key=lambda l: l.margin)
    by_layer = {}
    for l in loads:
        if l.layer not in by_layer or l.margin < by_layer[l.layer].margin:
            by_layer[l.layer] = l
    layers = ", ".join(f"{k} {by_layer[k].margin:.2f} ({by_layer[k].net})"
                       for k in METALS + tuple(CUTS) if k in by_layer)
    return f"least margin {worst.margin:.2f}, {worst}; least on each layer {layers}"
