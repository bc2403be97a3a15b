import numpy as np
import pytest

from flatfold import kit
from flatfold.analysis import replicas
from flatfold.analysis.devices import DeviceError
from flatfold.analysis.replicas import Case, Geometry, Sweep

P = "pfet_01v8_lvt"
TAIL = Geometry(P, 0.5, 5.0, 14)
NARROW = Geometry(P, 0.5, 1.75, 2)
LIB = "/models/sky130.lib.spice"


def _fields(line):
    return dict(x.split("=") for x in line.split() if "=" in x)


def _line(text, name):
    found = [x for x in text.splitlines() if x.startswith(name + " ")]
    assert len(found) == 1, (name, text)
    return found[0]


# DECK

def test_instances_carry_each_geometry():
    case = Case("review", TAIL, NARROW, 3e-6, {("tt", 27.0): (0.5, 0.5)})
    text = replicas.deck(LIB, [case], "tt")
    device, replica = _fields(_line(text, "xc0k0d")), _fields(_line(text, "xc0k0r"))
    assert (float(device["w"]), int(device["nf"]), float(device["l"])) == (5.0, 1, 0.5)
    assert (int(device["mult"]), int(device["m"])) == (14, 14)
    assert (float(replica["w"]), int(replica["nf"]), float(replica["l"])) == (1.75, 1, 0.5)
    assert (int(replica["mult"]), int(replica["m"])) == (2, 2)


def test_per_finger_form_is_the_schematic_card():
    # the sink reference of doc/netlist-form.md, 2 fingers of 4.99 / 0.5 um
    g = Geometry("nfet_01v8_lvt", 0.5, 4.99, 2)
    assert replicas.instance(g) == ("sky130_fd_pr__nfet_01v8_lvt w=4.99 l=0.5 nf=1 ad=0.72355 as=0.72355 pd=5.28 "
                                    "ps=5.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2")


def test_old_form_draws_total_width_over_fingers():
    old = _fields(replicas.instance(Geometry(P, 0.5, 5.0, 14, per_finger=False)))
    assert (float(old["w"]), int(old["nf"]), float(old["l"]), int(old["mult"])) == (70.0, 14, 0.5, 1)
    assert "m" not in old and "nrd" not in old
    # seven drain strips inside, eight source strips
    assert float(old["ad"]) == pytest.approx(7 * 0.29 * 5.0)
    assert float(old["as"]) == pytest.approx(8 * 0.29 * 5.0)
    assert float(old["pd"]) == pytest.approx(7 * 2 * 5.29)
    assert float(old["ps"]) == pytest.approx(8 * 2 * 5.29)


def test_geometry_of_four_fields_is_drawn_per_finger():
    assert Geometry(P, 0.5, 5.0, 14).per_finger and TAIL.w == 70.0
    with pytest.raises(DeviceError, match="per_finger"):
        Geometry(P, 0.5, 5.0, 14, per_finger="no").check("tail")


def test_pmos_drains_are_negative():
    case = Case("review", TAIL, NARROW, 3e-6, {("tt", 27.0): (0.5, 0.3)})
    text = replicas.deck(LIB, [case], "tt")
    assert _line(text, "Vc0k0d").split()[1:] == ["dc0k0d", "0", "-0.5"]
    assert _line(text, "Vc0k0r").split()[1:] == ["dc0k0r", "0", "-0.3"]
    assert _line(text, "xc0k0d").split()[1:5] == ["dc0k0d", "gp", "0", "0"]
    assert _line(text, "Ep").split()[1:] == ["gp", "0", "g", "0", "-1"]


def test_diode_replica_has_its_drain_on_its_gate():
    g = Geometry(P, 0.5, 4.96, 4)
    case = Case("diode", g, g, 0.2e-6, {("sf", -40.0, "1.14"): (0.17, "diode")})
    text = replicas.deck(LIB, [case], "sf")
    assert _line(text, "xc0k0r").split()[1:3] == ["gp", "gp"]
    assert "Vc0k0r" not in text


def test_nmos_gates_on_the_swept_node():
    g = Geometry("nfet_01v8_lvt", 0.5, 4.0, 2)
    text = replicas.deck(LIB, [Case("n", g, g, 1e-6, {("ff", 125.0): (0.3, "diode")})], "ff")
    assert _line(text, "xc0k0r").split()[1:3] == ["g", "g"]
    assert _line(text, "Vc0k0d").split()[1:] == ["dc0k0d", "0", "0.3"]
    assert "Ep " not in text


def test_deck_sweeps_each_temperature_of_its_section_only():
    bias = {("tt", 27.0): (0.5, 0.5), ("tt", -40.0, "a"): (0.5, 0.5), ("ss", 125.0): (0.5, 0.5)}
    text = replicas.deck(LIB, [Case("review", TAIL, NARROW, 3e-6, bias)], "tt")
    assert [x for x in text.splitlines() if x.startswith("option temp")] == ["option temp=-40", "option temp=27"]
    assert "xc0k2d" not in text and "\nset num_threads=1\n" in text


def test_a_bias_of_zero_volts_is_refused(tmp_path):
    case = Case("review", TAIL, NARROW, 3e-6, {("tt", 27.0): (0.0, 0.5)})
    with pytest.raises(DeviceError, match="review at tt 27 C"):
        replicas.run(kit.load(), tmp_path, [case])


def test_an_unknown_section_is_refused(tmp_path):
    case = Case("review", TAIL, NARROW, 3e-6, {("xx", 27.0): (0.5, 0.5)})
    with pytest.raises(DeviceError, match="section"):
        replicas.run(kit.load(), tmp_path, [case])


# PARSING

NAMES = ["@m.xc0k0d.msky130_fd_pr__pfet_01v8_lvt[id]", "@m.xc0k0r.msky130_fd_pr__pfet_01v8_lvt[id]"]


def _table(rows):
    return "\n".join([" v-sweep " + " ".join(NAMES)] + [" ".join(f"{x:g}" for x in r) for r in rows]) + "\n"


def test_parse_reads_each_column():
    got = replicas.parse(_table([(0.0, -1e-9, -2e-9), (0.1, -2e-9, -3e-9), (0.2, -4e-9, -5e-9)]), NAMES, "t")
    assert list(got["v-sweep"]) == [0.0, 0.1, 0.2] and got[NAMES[1]][2] == -5e-9


def test_parse_of_a_garbled_line_fails():
    text = _table([(0.0, 1e-9, 1e-9), (0.1, 2e-9, 2e-9)]) + " 0.2 nonsense 3e-9\n"
    with pytest.raises(DeviceError, match="unparsed"):
        replicas.parse(text, NAMES, "tt 27 C")


def test_parse_of_a_short_line_fails():
    text = _table([(0.0, 1e-9, 1e-9), (0.1, 2e-9, 2e-9)]) + " 0.2 3e-9\n"
    with pytest.raises(DeviceError, match="unparsed"):
        replicas.parse(text, NAMES, "tt 27 C")


def test_parse_of_a_missing_column_fails():
    text = _table([(0.0, 1e-9, 1e-9), (0.1, 2e-9, 2e-9), (0.2, 3e-9, 3e-9)])
    with pytest.raises(DeviceError, match="no column @m.xc0k1d"):
        replicas.parse(text, NAMES + ["@m.xc0k1d.msky130_fd_pr__pfet_01v8_lvt[id]"], "tt 27 C")


def test_read_of_a_missing_file_fails(tmp_path):
    case = Case("review", TAIL, NARROW, 3e-6, {("tt", 27.0): (0.5, 0.5)})
    with pytest.raises(DeviceError, match="wrote no t27.txt"):
        replicas.read(tmp_path, [case], "tt")


def test_run_without_models_fails(tmp_path):
    k = kit.Kit(name="sky130", root=tmp_path, grid=0.005)
    case = Case("review", TAIL, NARROW, 3e-6, {("tt", 27.0): (0.5, 0.5)})
    with pytest.raises(DeviceError, match="missing"):
        replicas.run(k, tmp_path / "out", [case])


def test_run_with_a_library_lacking_the_models_fails(tmp_path):
    lib = tmp_path / "libs.tech" / "combined" / "sky130.lib.spice"
    lib.parent.mkdir(parents=True)
    lib.write_text(".lib tt\n.endl tt\n")
    k = kit.Kit(name="sky130", root=tmp_path, grid=0.005)
    case = Case("review", TAIL, NARROW, 3e-6, {("tt", 27.0): (0.5, 0.5)})
    with pytest.raises(DeviceError, match="ngspice failed"):
        replicas.run(k, tmp_path / "out", [case])


# RATIO AND GATE-VOLTAGE ERROR

VG = np.arange(0.0, 1.2001, 0.01)
SLOW = Sweep(VG, 1e-9 * np.exp(VG / 0.05))     # 1 nA/um at 0 V, 20 per volt on log Id
FAST = Sweep(VG, 2e-9 * np.exp(VG / 0.05))


def test_a_device_twice_as_strong_gives_two():
    r = replicas.compare(FAST, SLOW, 1e-6, "twice")
    assert r.ratio == pytest.approx(2.0, rel=1e-9)
    assert r.dv == pytest.approx(-0.05 * np.log(2), abs=1e-9)
    assert r.dv < 0


def test_a_device_half_as_strong_gives_one_half():
    r = replicas.compare(SLOW, FAST, 1e-6, "half")
    assert r.ratio == pytest.approx(0.5, rel=1e-9)
    assert r.dv == pytest.approx(0.05 * np.log(2), abs=1e-9)
    assert r.dv > 0


def test_results_scale_each_column_by_its_own_width():
    case = Case("review", TAIL, NARROW, 3e-6, {("tt", 27.0): (0.5, 0.5)})
    # equal current per um: 70 um and 3.5 um of the same density
    columns = {"v-sweep": VG, NAMES[0]: -70 * SLOW.density, NAMES[1]: -3.5 * SLOW.density}
    r = replicas.results(columns, [case], "tt", 27.0)["review"][("tt", 27.0)]
    assert r.ratio == pytest.approx(1.0, rel=1e-9) and r.dv == pytest.approx(0.0, abs=1e-9)


def test_density_at_the_top_of_the_sweep_is_read():
    top = float(SLOW.density[-1])
    assert replicas.compare(SLOW, SLOW, top, "top").ratio == pytest.approx(1.0)


def test_density_beyond_the_sweep_fails():
    top = float(SLOW.density[-1])
    with pytest.raises(DeviceError, match="review at tt 27 C, replica.*outside"):
        replicas.compare(SLOW, SLOW, top * 1.001, "review at tt 27 C")


def test_density_below_the_sweep_fails():
    with pytest.raises(DeviceError, match="outside"):
        replicas.compare(SLOW, SLOW, 0.999e-9, "review at tt 27 C")


def test_device_beyond_its_sweep_fails():
    # the replica reaches the density at a gate voltage that the device's sweep does not hold
    short = Sweep(VG[:50], FAST.density[:50])
    with pytest.raises(DeviceError, match="device"):
        replicas.compare(short, SLOW, SLOW.density[80], "review at tt 27 C")


def test_a_density_below_a_fall_in_the_current_fails():
    bent = SLOW.density.copy()
    bent[60] = bent[58]
    assert replicas.compare(SLOW, Sweep(VG, bent), bent[61], "above").ratio == pytest.approx(1.0)
    with pytest.raises(DeviceError, match="outside"):
        replicas.compare(SLOW, Sweep(VG, bent), bent[57], "review at tt 27 C")


def test_a_diode_without_current_at_zero_volts_is_read_above_it():
    diode = SLOW.density.copy()
    diode[0] = 0.0
    with np.errstate(all="raise"):
        assert replicas.compare(SLOW, Sweep(VG, diode), 1e-6, "diode").ratio == pytest.approx(1.0)


def test_a_current_that_falls_at_the_top_fails():
    bent = SLOW.density.copy()
    bent[-1] = bent[-2]
    with pytest.raises(DeviceError, match="does not rise"):
        replicas.compare(SLOW, Sweep(VG, bent), 1e-6, "review at tt 27 C")


# AGAINST THE MODELS

def test_review_replica_and_same_finger_replica(tmp_path):
    tt = {("tt", 27.0): (0.5, 0.5)}
    cases = [Case("narrow", TAIL, NARROW, 3e-6, tt), Case("same", TAIL, Geometry(P, 0.5, 5.0, 1), 3e-6, tt)]
    got = replicas.run(kit.load(), tmp_path, cases)
    assert 0.78 <= got["narrow"][("tt", 27.0)].ratio <= 0.82
    assert 0.995 <= got["same"][("tt", 27.0)].ratio <= 1.005
    assert (tmp_path / "tt" / "replicas.sp").is_file() and not (tmp_path / "ss").exists()


def test_replica_of_a_per_finger_pair_is_exact(tmp_path):
    # the hand analysis' sink reference against its replica at one corner
    n = "nfet_01v8_lvt"
    point = ("ss", 125.0)
    cases = [Case(name, Geometry(n, 0.5, 4.92, 104, new), Geometry(n, 0.5, 4.92, 8, new), 0.5e-6,
                  {point: (0.135, 0.135)}) for name, new in (("per finger", True), ("old", False))]
    got = replicas.run(kit.load(), tmp_path, cases)
    assert got["per finger"][point].ratio == pytest.approx(1.0, abs=1e-4)
    # The old form reads 1.0020 here, as the kit's corner shift takes each instance's total W.
    assert abs(got["old"][point].ratio - 1.0) > 1e-3
