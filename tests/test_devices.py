import os
import re
import subprocess

import numpy as np
import pytest

from flatfold import kit
from flatfold.__main__ import main
from flatfold.analysis import design, devices, replicas, report, sections
from flatfold.analysis.devices import DeviceError
from flatfold.analysis.sections import SectionError

NGSPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


@pytest.fixture(scope="session")
def curves(tmp_path_factory):
    return devices.sweep(kit.load(), tmp_path_factory.mktemp("sweeps"))


@pytest.fixture(scope="session")
def sized(curves):
    k = kit.load()
    avt = report.mismatch(k.root)
    s = design.size(curves, avt)
    return s, design.balance(curves, s.devices, s.error)


# MODEL SECTIONS

def _shift(text, switch):
    m = re.search(rf"sw_vth0_sky130_fd_pr__{switch} = \{{0\.0\+corner_factor\*(\S+)\}}", text)
    assert m, switch
    return float(m.group(1))


def test_labels_follow_each_parameter_file():
    root = kit.load().root
    for section in sections.SECTIONS:
        text = sections.parameter_file(root, section).read_text()
        for device, speed in sections.label(root, section).items():
            shift = _shift(text, sections.SWITCH[device])
            slower = shift > 0 if sections.KIND[device] == "nmos" else shift < 0
            if speed == "fast":
                assert not slower and shift != 0, (section, device, shift)
            elif speed == "slow":
                assert slower, (section, device, shift)
            else:
                assert shift == 0, (section, device, shift)


def test_labels_follow_the_simulated_threshold(curves):
    root = kit.load().root
    for section in ("ss", "ff", "sf", "fs"):
        for device, speed in sections.label(root, section).items():
            l = devices.LENGTHS[device][0]
            vth = curves[(device, l, section, 27.0, "vds150")].data["vth"][0]
            typical = curves[(device, l, "tt", 27.0, "vds150")].data["vth"][0]
            assert (vth < typical) == (speed == "fast"), (section, device, vth, typical)


def test_sf_is_fast_nmos_slow_pmos():
    labels = sections.label(kit.load().root, "sf")
    assert (labels["nfet_01v8_lvt"], labels["pfet_01v8_lvt"]) == ("fast", "slow")


def _planted(tmp_path, section, text):
    folder = tmp_path / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"parameters_fet_{section}.spice").write_text(text)
    return tmp_path


def test_label_of_a_flipped_shift(tmp_path):
    text = sections.parameter_file(kit.load().root, "sf").read_text()
    flipped = text.replace("sw_vth0_sky130_fd_pr__pfet_01v8_lvt = {0.0+corner_factor*-0.149}",
                           "sw_vth0_sky130_fd_pr__pfet_01v8_lvt = {0.0+corner_factor*0.149}")
    assert flipped != text
    assert sections.label(_planted(tmp_path, "sf", flipped), "sf")["pfet_01v8_lvt"] == "fast"


def test_label_of_a_missing_file_fails(tmp_path):
    with pytest.raises(SectionError, match="missing"):
        sections.label(tmp_path, "sf")


def test_label_of_a_garbled_file_fails(tmp_path):
    with pytest.raises(SectionError, match="sw_vth0"):
        sections.label(_planted(tmp_path, "sf", ".param sw_vth0_sky130_fd_pr__nfet_01v8_lvt = fast\n"), "sf")


# DEVICE FIGURES

def test_gm_id_against_hand_calculation(curves):
    # tt, 27 C, nfet_01v8_lvt 8/0.35 at |Vds| 0.3 V, 0.3 V above its threshold.
    c = curves[("nfet_01v8_lvt", 0.35, "tt", 27.0, "vds300")]
    vth = float(c.data["vth"][np.argmin(abs(c.vgs - 0.8))])
    op = c.at_vgs(vth + 0.3)
    square_law = 2 / 0.3
    assert 0.6 < op.gm_id / square_law < 1.4
    # d ln(Id) / dVgs of the same run's currents
    i = np.interp([vth + 0.295, vth + 0.305], c.vgs, c.data["id"])
    slope = (np.log(i[1]) - np.log(i[0])) / 0.01
    assert op.gm_id == pytest.approx(slope, rel=0.03)


def test_at_current_outside_the_sweep_fails(curves):
    with pytest.raises(DeviceError, match="outside"):
        curves[("pfet_01v8_lvt", 0.35, "tt", 27.0, "vds150")].at_current(1.0)


def test_parse_of_a_garbled_line_fails():
    text = " v-sweep @m.x[id]\n 0.0 1e-9\n 0.1 nonsense\n 0.2 3e-9\n"
    with pytest.raises(DeviceError, match="unparsed"):
        devices.parse(text, "nfet_01v8_lvt", "tt", 27.0)


def test_parse_of_a_missing_column_fails():
    text = " v-sweep @m.x[id]\n 0.0 1e-9\n 0.1 2e-9\n 0.2 3e-9\n"
    with pytest.raises(DeviceError, match="no column"):
        devices.parse(text, "nfet_01v8_lvt", "tt", 27.0)


def test_parse_of_a_short_output_fails():
    with pytest.raises(DeviceError):
        devices.parse(" v-sweep\n", "nfet_01v8_lvt", "tt", 27.0)


# DRAWN SWEEPS

def _cards(device):
    text = devices.deck(kit.load().root / "libs.tech" / "combined" / "sky130.lib.spice", device, "tt")
    return [x.split() for x in text.splitlines() if x.startswith("x")]


def test_sweeps_draw_each_finger_as_the_schematic():
    for device in devices.LENGTHS:
        for card in _cards(device):
            fields = dict(x.split("=") for x in card if "=" in x)
            assert card[5] == f"sky130_fd_pr__{device}"
            assert (fields["w"], fields["nf"], fields["mult"], fields["m"]) == ("4", "1", "2", "2")
            assert (fields["ad"], fields["as"], fields["pd"], fields["ps"]) == ("0.58", "0.58", "4.29", "4.29")
            assert fields["nrd"] == fields["nrs"] == "0"


def test_sweep_lengths_lie_in_one_bin_under_their_own_names():
    k = kit.load()
    assert devices.LENGTHS["pfet_01v8_lvt"] == (0.35, 0.5, 0.75, 1.0)
    for device, lengths in devices.LENGTHS.items():
        for l in lengths:
            k.check_drawn(device, devices.FINGER_W, l)
        names = [card[0] for card in _cards(device)]
        assert len(names) == len(set(names)) == len(lengths) * len(devices.MODES), names


# AGAINST A SECOND SIMULATION

def _printed(folder, deck):
    """Every `name = number` that the deck prints; a deck that prints none fails."""
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(NGSPICE_INIT)
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    got = {k: float(v) for k, v in re.findall(r"^(\S+)\s+=\s+([-+0-9.eE]+)\s*$", out.stdout, re.M)}
    assert got, out.stdout + out.stderr
    return got


@pytest.mark.parametrize("device, l", [("nfet_01v8_lvt", 0.5), ("pfet_01v8_lvt", 1.0)])
def test_sweep_per_um_is_one_finger_over_its_width(curves, tmp_path, device, l):
    sign = devices.POLARITY[device]
    lib = kit.load().root / "libs.tech" / "combined" / "sky130.lib.spice"
    vectors = [f"@m.xone.msky130_fd_pr__{device}[{q}]" for q in devices.QUANTITIES]
    deck = f"""* one finger alone at a point of the sweep
.lib {lib} tt
Vg g 0 {sign * 0.8}
Vd d 0 {sign * 0.3}
Xone d g 0 0 {devices.by_finger(device, devices.FINGER_W, l, 1)}
.control
set num_threads=1
op
""" + "\n".join(f"print {v}" for v in vectors) + "\n.endc\n.end\n"
    got = _printed(tmp_path, deck)
    swept = curves[(device, l, "tt", 27.0, "vds300")]
    for q, v in zip(devices.QUANTITIES, vectors):
        one = abs(got[v]) if q == "id" else got[v]
        per_um = q not in ("vdsat", "vth")
        expected = one / devices.FINGER_W if per_um else one
        assert float(np.interp(0.8, swept.vgs, swept.data[q])) == pytest.approx(expected, rel=1e-3), q


def test_top_stack_against_its_operating_point(curves, sized, tmp_path):
    s, bal = sized
    src, casc = s.devices["M_src"], s.devices["M_casc_p"]
    top = bal["top"]
    point = top.outer.point
    vsg_src = src.op(curves, point).vgs
    vsg_casc = casc.op(curves, point).vgs
    v_out = design.VDD - top.available
    lib = kit.load().root / "libs.tech" / "combined" / "sky130.lib.spice"
    fs, fc = design.fingered(src), design.fingered(casc)
    deck = f"""* PMOS top stack alone at its worst point
.lib {lib} {point[0]}
.temp {point[1]:g}
Vdd vdd 0 {design.VDD}
Vgs g_src 0 {design.VDD - vsg_src}
* Ap as an ideal amplifier holding the inner node at its reference
Vref ref 0 {bal['v_source']}
Eboost boost 0 ref p 10000
Vgc g_casc boost {bal['v_source'] - vsg_casc}
Vout out 0 {v_out}
Xsrc p g_src vdd vdd {devices.by_finger("pfet_01v8_lvt", fs.finger, src.l, fs.fingers)}
Xcasc out g_casc p vdd {devices.by_finger("pfet_01v8_lvt", fc.finger, casc.l, fc.fingers)}
.control
set num_threads=1
op
print @m.xsrc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat] v(p)
print @m.xcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.endc
.end
"""
    got = _printed(tmp_path, deck)
    current = abs(got["@m.xsrc.msky130_fd_pr__pfet_01v8_lvt[id]"])
    v_p = got["v(p)"]
    margin_src = design.VDD - v_p - got["@m.xsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat]"] - design.MARGIN
    margin_casc = v_p - v_out - got["@m.xcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat]"] - design.MARGIN
    assert current == pytest.approx(src.current, rel=0.15)
    assert margin_src == pytest.approx(top.inner - top.outer.vdsat - design.MARGIN, abs=0.02)
    assert margin_casc == pytest.approx(top.available - top.inner - top.cascode.vdsat - design.MARGIN, abs=0.02)


# MISSING INPUTS

def test_sweep_without_models_fails(tmp_path):
    k = kit.Kit(name="sky130", root=tmp_path, grid=0.005)
    with pytest.raises(DeviceError, match="missing"):
        devices.sweep(k, tmp_path / "out")


def test_mismatch_without_models_fails(tmp_path):
    with pytest.raises(report.equations.AnalysisError, match="missing"):
        report.mismatch(tmp_path)


def test_nokit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.load("nokit")


def test_analysis_without_a_kit_exits_1(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.load.cache_clear()
    try:
        assert main(["analysis", "--out", str(tmp_path / "build")]) == 1
    finally:
        kit.load.cache_clear()
    assert "flatfold: kit:" in capsys.readouterr().err


def test_folding_pole_against_an_ac_simulation(curves, sized, tmp_path):
    s, bal = sized
    devs = dict(s.devices)
    devs["M_tail"] = s.devices["M_tail"]
    point = design.worst({p: design.poles(curves, devs, p, s.cs)["fold"] for p in design.POINTS}, min)[0]
    low, high, vsg_in = design.window_of(curves, devs, bal["v_fold"])[point]
    vincm = (low + high) / 2
    sink, casc, pair = (design.fingered(devs[n]) for n in ("M_sink", "M_casc_n", "M_in"))
    lib = kit.load().root / "libs.tech" / "combined" / "sky130.lib.spice"

    def geometry(d):
        return replicas.Geometry(d.device, d.l, d.finger, d.fingers)
    deck = f"""* folding node of one half circuit, bodies on sources as in the sweeps
.lib {lib} {point[0]}
.temp {point[1]:g}
Vout out 0 {bal['vcm']}
Vgc g_casc 0 {bal['v_fold'] + devs['M_casc_n'].op(curves, point).vgs}
Vgs g_sink 0 {devs['M_sink'].op(curves, point).vgs}
Vtail tail 0 {vincm + vsg_in}
Vin g_pair 0 {vincm}
Xsink x g_sink 0 0 {replicas.instance(geometry(sink))}
Xcasc out g_casc x x {replicas.instance(geometry(casc))}
Xpair x g_pair tail tail {replicas.instance(geometry(pair))}
* An's common-gate current, and a unit current into the folding node
Ian 0 x dc {s.i_an}
Iprobe 0 x dc 0 ac 1
.control
set num_threads=1
ac dec 100 1e6 1e10
let z = mag(v(x))
meas ac z0 find z at=1e6
let edge = z0 / sqrt(2)
meas ac pole when z=edge fall=1
.endc
.end
"""
    got = _printed(tmp_path, deck)
    expected = design.poles(curves, devs, point, s.cs)["fold"]
    assert got["pole"] == pytest.approx(expected, rel=0.3)


def test_sweep_deck_runs_one_thread():
    # ngspice sets its own OpenMP thread count, so OMP_NUM_THREADS alone leaves two spinning threads a run.
    text = devices.deck(kit.load().root / "libs.tech" / "combined" / "sky130.lib.spice", "nfet_01v8_lvt", "tt")
    assert "\nset num_threads=1\n" in text


def test_header_read_from_the_library():
    said = sections.header(kit.load().root / "libs.tech" / "combined" / "sky130.lib.spice")
    assert said["sf"] == ("slow", "fast") and said["ss"] == ("slow", "slow") and said["tt"] == ("typical",) * 2


def test_header_without_any_section_fails(tmp_path):
    lib = tmp_path / "sky130.lib.spice"
    lib.write_text("* a model library whose header names no section\n")
    with pytest.raises(SectionError, match="no section"):
        sections.header(lib)
