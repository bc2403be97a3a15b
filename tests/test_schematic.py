import json
import re
from pathlib import Path

import pytest

from flatfold import schematic

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "ota.spice"
SIZING = ROOT / "build" / "analysis" / "sizing.json"
OP = ROOT / "benches" / "op.sp"


def row(name, device="nfet_01v8_lvt", finger=4.99, l=0.5, fingers=2, count=1, block="core"):
    return {"name": name, "device": device, "finger": finger, "l": l, "fingers": fingers, "count": count,
            "block": block}


def card(name, device="nfet_01v8_lvt", w=4.99, l=0.5, mult=2, **extra):
    geometry = {"ad": 0.145 * w, "as": 0.145 * w, "pd": w + 0.29, "ps": w + 0.29, **extra}
    fields = " ".join(f"{k}={v:g}" for k, v in geometry.items())
    return (f"XM_{name} d g s b sky130_fd_pr__{device} L={l:g} W={w:g} nf=1 {fields}\n"
            f"+ mult={mult} m={mult}\n")


def compare(text, rows):
    return schematic.differences(schematic.cards(".subckt ota a b\n" + text + ".ends\n"),
                                 schematic.table({"devices": rows}))


# THE DRAWN SCHEMATIC

def test_schematic_is_the_sizing():
    assert NETLIST.is_file(), f"{NETLIST} is missing: make netlist"
    assert SIZING.is_file(), f"{SIZING} is missing: make analysis"
    assert schematic.check(NETLIST, SIZING) == []


def test_op_bench_names_every_device():
    """Every device of the netlist is in one of the op bench's lists, the diode lists hold exactly the devices
    whose gate is on their drain and the capacitor list those whose source is on their drain."""
    found = schematic.cards(NETLIST.read_text())
    text = OP.read_text()
    lists = {"margin": set(), "diode": set(), "capacitor": set()}
    for names, kind in re.findall(r"^\s*foreach dev ([^\n]+)\n(?:[^\n]*\n){1}\s*echo (margin|diode|capacitor)",
                                  text, re.M):
        lists[kind].update(names.split())
    margin, diode, capacitor = lists.values()
    drawn = {c.name.removeprefix("M_"): c for c in found}
    assert margin and diode, "no device lists found in the op bench"
    listed = margin | diode | capacitor
    assert listed == set(drawn), f"not in the op bench: {sorted(set(drawn) - listed)}; " \
                                 f"not drawn: {sorted(listed - set(drawn))}"
    assert len(margin) + len(diode) + len(capacitor) == len(listed)
    assert diode == {n for n, c in drawn.items() if c.nets[0] == c.nets[1]}
    assert capacitor == {n for n, c in drawn.items() if c.nets[0] == c.nets[2]}


# ONE CASE FOR EACH KIND OF DIFFERENCE

def test_equal_devices_pass():
    assert compare(card("sink_p") + card("sink_n"), [row("M_sink", count=2)]) == []


@pytest.mark.parametrize("field, value", [("w", 5.0), ("w", 4.98), ("l", 0.51), ("mult", 3), ("mult", 1)])
def test_a_device_that_differs_fails(field, value):
    args = {"w": 4.99, "l": 0.5, "mult": 2, field: value}
    problems = compare(card("sink_ref", **args), [row("M_sink_ref")])
    assert len(problems) >= 1 and all("M_sink_ref" in p for p in problems)


def test_within_rounding_passes():
    assert compare(card("sink_ref", w=4.9904), [row("M_sink_ref")]) == []


def test_a_missing_device_fails():
    problems = compare(card("sink_p"), [row("M_sink", count=2)])
    assert problems == ["M_sink_n of the sizing table is missing from the netlist"]


def test_a_device_the_table_lacks_fails():
    problems = compare(card("sink_ref") + card("extra"), [row("M_sink_ref")])
    assert problems == ["M_extra is in the netlist and not in the sizing table"]


def test_a_booster_device_is_not_expected_yet():
    rows = [row("M_sink_ref"), row("M_ap_out", block="Ap"), row("M_an_cg", block="An", count=2)]
    assert compare(card("sink_ref"), rows) == []


def test_a_wrong_type_fails():
    assert compare(card("sink_ref", device="pfet_01v8_lvt"), [row("M_sink_ref")]) == [
        "M_sink_ref is pfet_01v8_lvt where the table has nfet_01v8_lvt"]


def test_the_lvs_form_fails():
    text = "XM_sink_ref d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.99 nf=1 m=2\n"
    assert compare(text, [row("M_sink_ref")]) == ["M_sink_ref has no mult, ad, as, pd, ps"]


def test_geometry_off_by_a_strip_fails():
    problems = compare(card("sink_ref", ad=0.29 * 4.99), [row("M_sink_ref")])
    assert problems and "ad" in problems[0]


def test_a_device_drawn_twice_fails():
    assert "M_sink_ref is drawn 2 times" in compare(card("sink_ref") * 2, [row("M_sink_ref")])


# GARBLED AND MISSING INPUTS

def test_garbled_card_fails():
    with pytest.raises(schematic.SchematicError, match="not a number"):
        schematic.cards("XM_a d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=x4.99 nf=1\n")


def test_unparsed_card_fails():
    with pytest.raises(schematic.SchematicError, match="unparsed"):
        schematic.cards("XM_a d g s sky130_fd_pr__nfet_01v8_lvt L=0.5\n")


def test_empty_netlist_fails():
    with pytest.raises(schematic.SchematicError, match="no device"):
        schematic.cards(".subckt ota a b\n.ends\n")


def test_missing_files_fail(tmp_path):
    with pytest.raises(schematic.SchematicError, match="missing"):
        schematic.check(tmp_path / "ota.spice", SIZING)
    (tmp_path / "ota.spice").write_text(card("sink_ref"))
    with pytest.raises(schematic.SchematicError, match="missing"):
        schematic.check(tmp_path / "ota.spice", tmp_path / "sizing.json")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "ota.spice").write_text(card("sink_ref"))
    (tmp_path / "sizing.json").write_text("{")
    with pytest.raises(schematic.SchematicError):
        schematic.check(tmp_path / "ota.spice", tmp_path / "sizing.json")
    (tmp_path / "sizing.json").write_text(json.dumps({"devices": [{"name": "M_sink_ref"}]}))
    with pytest.raises(schematic.SchematicError, match="no"):
        schematic.check(tmp_path / "ota.spice", tmp_path / "sizing.json")
