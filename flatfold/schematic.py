from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

BLOCKS = ("core", "bias", "gates")   # the blocks that the schematic draws until the boosters exist
SIDES = {1: ("",), 2: ("_p", "_n"), 3: ("_p", "_n", "_b")}
STRIP = 0.29                          # um of each shared source and drain strip
TOLERANCE = 5e-4                      # um, half the 0.001 um that the sizing's figures are rounded to


class SchematicError(RuntimeError):
    """A netlist or sizing table that cannot be read, or a schematic that is not the sizing."""


@dataclass(frozen=True)
class Card:
    name: str
    nets: tuple
    model: str
    params: dict


CARD = re.compile(r"^(X\S+)\s+((?:\S+\s+){4})sky130_fd_pr__(\S+)\s+(.*)$", re.I)


def cards(text: str) -> list:
    """The device cards of one .subckt in xschem's simulation form, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise SchematicError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        if not line[:1] in ("X", "x"):
            continue
        m = CARD.match(line.strip())
        if not m:
            raise SchematicError(f"unparsed device line: {line.strip()!r}")
        params = {}
        for field in m.group(4).split():
            key, sep, value = field.partition("=")
            if not sep:
                raise SchematicError(f"{m.group(1)}: unparsed field {field!r}")
            try:
                params[key.lower()] = float(value)
            except ValueError:
                raise SchematicError(f"{m.group(1)}: {key} = {value!r} is not a number") from None
        found.append(Card(m.group(1)[1:], tuple(m.group(2).split()), m.group(3), params))
    if not found:
        raise SchematicError("the netlist holds no device")
    return found


def table(sizing: dict) -> dict:
    """Instance name -> sizing row, for the rows of the blocks that the schematic draws."""
    try:
        rows = sizing["devices"]
        wanted = {}
        for row in rows:
            if row["block"] not in BLOCKS:
                continue
            if row["count"] not in SIDES:
                raise SchematicError(f"{row['name']}: count {row['count']!r}, 1 to 3 are drawn")
            for side in SIDES[row["count"]]:
                wanted[row["name"] + side] = row
    except (KeyError, TypeError) as e:
        raise SchematicError(f"the sizing table has no {e}") from None
    return wanted


def differences(found: list, wanted: dict) -> list:
    """Each device of the netlist that is not the sizing's: a different type, finger, L or finger count, a
    finger not drawn in the simulation form, a device of the table that is missing, one the table lacks."""
    problems = []
    names = [c.name for c in found]
    for name in sorted({n for n in names if names.count(n) > 1}):
        problems.append(f"{name} is drawn {names.count(name)} times")
    for c in found:
        row = wanted.get(c.name)
        if row is None:
            problems.append(f"{c.name} is in the netlist and not in the sizing table")
            continue
        p = c.params
        missing = [k for k in ("w", "l", "nf", "mult", "m", "ad", "as", "pd", "ps") if k not in p]
        if missing:
            problems.append(f"{c.name} has no {', '.join(missing)}")
            continue
        if c.model != row["device"]:
            problems.append(f"{c.name} is {c.model} where the table has {row['device']}")
        for what, drawn, sized in (("finger W", p["w"], row["finger"]), ("L", p["l"], row["l"])):
            if abs(drawn - sized) > TOLERANCE:
                problems.append(f"{c.name} has {what} {drawn:g} um where the table has {sized:g} um")
        if p["mult"] != row["fingers"] or p["m"] != row["fingers"]:
            problems.append(f"{c.name} has mult {p['mult']:g} and m {p['m']:g} where the table has "
                            f"{row['fingers']} fingers")
        if p["nf"] != 1:
            problems.append(f"{c.name} has nf {p['nf']:g}, one finger an instance is drawn")
        w = p["w"]
        for key, value in (("ad", STRIP / 2 * w), ("as", STRIP / 2 * w), ("pd", w + STRIP), ("ps", w + STRIP)):
            if abs(p[key] - value) > TOLERANCE:
                problems.append(f"{c.name} has {key} {p[key]:g} where a finger with shared strips has {value:g}")
    for name in sorted(set(wanted) - set(names)):
        problems.append(f"{name} of the sizing table is missing from the netlist")
    return problems


def check(netlist: Path, sizing: Path) -> list:
    """The differences between a schematic's netlist and the sizing table that the analysis wrote."""
    for path in (netlist, sizing):
        if not path.is_file():
            raise SchematicError(f"{path} is missing")
    try:
        data = json.loads(sizing.read_text())
    except json.JSONDecodeError as e:
        raise SchematicError(f"{sizing}: {e}") from None
    return differences(cards(netlist.read_text()), table(data))


# START-UP

def _table(text: str, what: str) -> tuple:
    rows = [r.split() for r in text.strip().splitlines()]
    if len(rows) < 2:
        raise SchematicError(f"{what}: {len(rows)} lines, a header and a row at least were expected")
    head = rows[0]
    try:
        body = [[float(x) for x in r] for r in rows[1:]]
    except ValueError as e:
        raise SchematicError(f"{what}: unparsed line: {e}") from None
    if any(len(r) != len(head) for r in body):
        raise SchematicError(f"{what}: a line has other than the header's {len(head)} columns")
    return head, body


def startup_error(op_text: str, tran_text: str, end: float) -> tuple:
    """The net and its distance (V) from the DC point at the transient's last time point, the largest of all
    nets of the DC point's table; the transient must reach `end` seconds."""
    op_head, op_rows = _table(op_text, "DC point")
    tran_head, tran_rows = _table(tran_text, "transient")
    if len(op_rows) != 1:
        raise SchematicError(f"DC point: {len(op_rows)} rows, one was expected")
    if tran_head[0] != "time" or abs(tran_rows[-1][0] - end) > 1e-3 * end:
        raise SchematicError(f"transient: it ends at {tran_rows[-1][0]:g} s, not at {end:g} s")
    nets = [n for n in op_head if n.startswith("v(")]
    if not nets:
        raise SchematicError("DC point: no node voltage")
    worst = None
    for net in nets:
        if net not in tran_head:
            raise SchematicError(f"transient: no column {net}")
        error = abs(tran_rows[-1][tran_head.index(net)] - op_rows[0][op_head.index(net)])
        if worst is None or error > worst[1]:
            worst = (net, error)
    return worst
