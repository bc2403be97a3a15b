import math

import pytest

from flatfold.analysis import design, equations
from flatfold.analysis.design import MARGIN, POINTS, Need, Stack
from flatfold.analysis.equations import AnalysisError

# REFERENCE FIGURES


def test_reference_gain():
    a0 = equations.a0_required(14, 2.0, 1.0)
    assert equations.db(a0) == pytest.approx(84.29, abs=0.005)
    assert abs(equations.db(a0) - 84.3) <= 0.05


def test_reference_splits():
    rows = {(r.name, r.half_lsb): r.gbw for r in equations.splits(50e6, 14)}
    assert rows[("two thirds of the half period", "2^-15")] / 1e6 == pytest.approx(248.2, abs=0.05)
    assert rows[("T/6", "2^-14")] / 1e6 == pytest.approx(463.3, abs=0.05)


def test_no_split_gives_257():
    best, distance = equations.nearest(equations.splits(50e6, 14), 257e6)
    assert (best.name, best.half_lsb) == ("two thirds of the half period", "2^-15")
    assert distance == pytest.approx(-0.034, abs=0.001)


def test_our_case_gain():
    assert equations.a0_required(10, 1.0, 0.5) == pytest.approx(1023)


# SETTLING


def test_settling_by_hand():
    # gm/Id 15, beta 0.75: linear from 88.9 mV, slewing at 2 pi 124 MHz / 15.
    s = equations.settling(124e6, 0.75, 15.0, 1.0, 5e-4)
    rate = 2 * math.pi * 124e6 / 15
    assert s.slew == pytest.approx((0.5 - 1 / (15 * 0.75)) / rate)
    assert s.linear == pytest.approx(math.log((1 / 11.25) / 2.5e-4) / (2 * math.pi * 0.75 * 124e6))
    assert s.total == pytest.approx(18e-9, rel=0.01)


def test_ugf_for_inverts_settling():
    f = equations.ugf_for(18e-9, 0.8, 12.0, 1.0, 5e-4)
    assert equations.settling(f, 0.8, 12.0, 1.0, 5e-4).total == pytest.approx(18e-9)


def test_settling_refuses_beta_above_one():
    with pytest.raises(AnalysisError):
        equations.settling(100e6, 1.2, 15.0, 1.0, 5e-4)


# WINDOW, EQ. (10)


def test_window_inside():
    w = equations.window(w_u=100e6, beta=0.8, w_booster=200e6, w_p2=400e6)
    assert (w.low, w.high, w.inside) == (pytest.approx(2.5), pytest.approx(2.0), True)


def test_window_just_past_the_low_bound():
    w = equations.window(w_u=100e6, beta=0.8, w_booster=79.9e6, w_p2=400e6)
    assert w.low < 1 and not w.inside


def test_window_just_past_the_high_bound():
    w = equations.window(w_u=100e6, beta=0.8, w_booster=400.1e6, w_p2=400e6)
    assert w.high < 1 and not w.inside


def test_window_on_the_bounds_is_inside():
    assert equations.window(w_u=100e6, beta=0.8, w_booster=80e6, w_p2=80e6).inside


def test_window_booster_and_pole_in_both_orders():
    a = equations.window(w_u=100e6, beta=0.8, w_booster=150e6, w_p2=300e6)
    b = equations.window(w_u=100e6, beta=0.8, w_booster=300e6, w_p2=150e6)
    assert a.inside and not b.inside
    assert b.high == pytest.approx(0.5)


@pytest.mark.parametrize("bad", [None, 0.0, -1.0, float("nan"), "100e6"])
def test_window_refuses_missing_or_non_positive(bad):
    with pytest.raises(AnalysisError):
        equations.window(w_u=bad, beta=0.8, w_booster=200e6, w_p2=400e6)
    with pytest.raises(AnalysisError):
        equations.window(w_u=100e6, beta=0.8, w_booster=200e6, w_p2=bad)


def test_window_refuses_a_missing_argument():
    with pytest.raises(TypeError):
        equations.window(w_u=100e6, beta=0.8, w_booster=200e6)


# NOISE


def test_quantization_noise():
    assert equations.quantization_noise(10, 1.0) == pytest.approx(282e-6, abs=0.5e-6)


def test_cs_leaves_the_budget_full():
    cs = equations.cs_for(282e-6, 140e-6, 125.0)
    assert math.hypot(140e-6, equations.ktc(cs, 125.0)) == pytest.approx(282e-6)


def test_cs_refuses_a_spent_budget():
    with pytest.raises(AnalysisError):
        equations.cs_for(140e-6, 141e-6, 27.0)


def test_hold_noise_by_hand():
    # 2 kT gamma F / (beta C): 2 x 4.14e-21 x 2.5 / (0.75 x 1.3e-12) at 27 C.
    v = equations.hold_noise(1.3e-12, 0.75, 1.0, 2.5, 27.0)
    assert v == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 * 2.5 / (0.75 * 1.3e-12)))
    assert 140e-6 < v < 150e-6


# HEADROOM AND BUDGET


def _stack(available, vdsat_outer, vdsat_cascode):
    return Stack("top", Need("M_src", ("fs", 125.0), vdsat_outer), Need("M_casc_p", ("fs", 125.0), vdsat_cascode),
                 available)


def test_stack_one_mv_short():
    s = _stack(0.100 + 0.110 + 2 * MARGIN - 0.001, 0.100, 0.110)
    assert s.short and s.margin == pytest.approx(-0.0005)


def test_stack_exactly_full_fits():
    s = _stack(0.100 + 0.110 + 2 * MARGIN, 0.100, 0.110)
    assert not s.short and s.margin == pytest.approx(0, abs=1e-12)


def test_vcm_balances_the_stacks():
    v = design.vcm(top=0.30, bottom=0.25)
    top = design.VDD - v - 0.30
    bottom = v - 0.25
    assert abs(top - bottom) <= 0.005


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_points_in_both_orders(order):
    a, b = POINTS[0], POINTS[-1]
    values = dict([(a, 0.118), (b, 0.092)][::order])
    assert design.worst(values) == (a, 0.118)
    assert design.worst(values, min) == (b, 0.092)


def test_worst_of_nothing_fails():
    with pytest.raises(AnalysisError):
        design.worst({})


def test_current_just_over_600():
    rows = [("core", "pair", 590.1e-6, False), ("IREF", "reference input", 10e-6, False)]
    assert design.tally(rows, {POINTS[0]: 1.0})["over"]


def test_current_at_600_is_inside():
    rows = [("core", "pair", 590e-6, False), ("IREF", "reference input", 10e-6, False)]
    assert not design.tally(rows, {POINTS[0]: 1.0})["over"]


@pytest.mark.parametrize("order", [1, -1])
def test_current_worst_drift_in_both_orders(order):
    rows = [("core", "pair", 500e-6, False), ("Ap", "boosters", 100e-6, True)]
    drift = dict([(POINTS[0], 1.05), (POINTS[-1], 0.9)][::order])
    t = design.tally(rows, drift)
    assert t["point"] == POINTS[0] and t["total"] == pytest.approx(605e-6) and t["over"]


def test_current_of_nothing_fails():
    with pytest.raises(AnalysisError):
        design.tally([], {POINTS[0]: 1.0})


def test_phase_margin_by_hand():
    assert design.phase_margin(100e6, (100e6,)) == pytest.approx(45)
    with pytest.raises(AnalysisError):
        design.phase_margin(100e6, (0.0,))


# INPUT COMMON-MODE WINDOW

@pytest.mark.parametrize("order", [1, -1])
def test_fixed_vincm_with_50_mv_each_side(order):
    rows = dict([(POINTS[0], (0.20, 0.40, 0.3)), (POINTS[-1], (0.25, 0.35, 0.1))][::order])
    v = design.vincm(rows)
    assert v["fixed"] and v["value"] == pytest.approx(0.30)
    assert (v["low_point"], v["high_point"]) == (POINTS[-1], POINTS[-1])


@pytest.mark.parametrize("order", [1, -1])
def test_vincm_just_short_of_100_mv_needs_a_replica(order):
    rows = dict([(POINTS[0], (0.20, 0.40, 0.3)), (POINTS[-1], (0.25, 0.3499, 0.1))][::order])
    v = design.vincm(rows)
    assert not v["fixed"] and v["value"] is None
    assert v["narrowest"] == pytest.approx(0.0999) and v["narrow_point"] == POINTS[-1]


# REPLICAS AND REFERENCES

def _finger(name, finger, copies=""):
    return design.Device(name, "", "pfet_01v8_lvt", 0.5, 10e-6, 1e-6, finger=finger, fingers=2, copies=copies)


@pytest.mark.parametrize("widths", [(4.95, 4.5), (4.5, 4.95)])
def test_replica_of_another_finger_is_flagged_in_both_orders(widths):
    found = design.finger_mismatches([_finger("M_src", widths[0]), _finger("M_cm_src", widths[1], "M_src")])
    assert found == [f"M_cm_src has finger {widths[1]} where M_src has {widths[0]}"]


def test_replica_of_the_same_finger_passes():
    assert design.finger_mismatches([_finger("M_src", 4.95), _finger("M_cm_src", 4.95, "M_src")]) == []


def test_replica_of_a_missing_device_is_flagged():
    assert "not in the table" in design.finger_mismatches([_finger("M_cm_src", 4.95, "M_src")])[0]


def test_replica_takes_whole_fingers_at_its_device_current_per_finger():
    src = design.fingered(design.Device("M_src", "", "pfet_01v8_lvt", 0.5, 120e-6, 0.15e-6))
    assert design.FINGER_MIN <= src.finger <= design.FINGER_MAX
    assert round(src.finger / design.GRID, 6) == round(src.finger / design.GRID)
    r = design.replica("M_cm_src", "", src, 10)
    assert (r.finger, r.l, r.fingers) == (src.finger, src.l, 10)
    assert r.current == pytest.approx(src.current / src.fingers * 10)
    with pytest.raises(AnalysisError):
        design.replica("M_cm_src", "", src, 0)


def test_narrow_device_takes_one_finger_of_the_bin():
    d = design.fingered(design.Device("M_x", "", "nfet_01v8_lvt", 0.5, 2e-6, 1e-6))
    assert (d.fingers, d.finger) == (1, design.FINGER_MIN)


def test_sink_sized_without_an_current_fails_the_balance():
    j = dict.fromkeys(("M_tail", "M_in", "M_src", "M_casc_p", "M_casc_n", "M_sink"), 0.3e-6)
    with pytest.raises(AnalysisError, match="folding node leaves"):
        design.fold_balance(design.core(115e-6, 121.5e-6, j), 14e-6)
    assert design.fold_balance(design.core(115e-6, 121.5e-6, j, 14e-6), 14e-6) == pytest.approx(121.5e-6)


def test_step_whose_receiving_cascode_cuts_off_is_flagged():
    assert design.cuts_off(design.receiving_current(115e-6, 115e-6))
    assert design.cuts_off(design.receiving_current(115e-6, 115e-6 - 1e-9))


def test_step_just_inside_keeps_conducting():
    assert not design.cuts_off(design.receiving_current(115e-6, 115e-6 + 2e-9))


def test_ib_keeps_its_share_in_a_step():
    drive = design.Drive("test", keep=0.05)
    ib = design.ib_for(drive, 115e-6)
    assert design.receiving_current(115e-6, ib) >= 0.05 * ib
    assert design.receiving_current(115e-6, ib - 0.5e-6) < 0.05 * (ib - 0.5e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_reference_outside_its_band_at_one_point_is_reported_there(order):
    inside = {"fold": (0.120, 0.130, 0.125, 0.004), "source": (0.960, 0.980, 0.970, 0.004)}
    out = {"fold": (0.123, 0.126, 0.125, 0.004), "source": (0.960, 0.980, 0.970, 0.004)}
    rows = dict([(POINTS[0], inside), (POINTS[-1], out)][::order])
    found = design.outside(rows)
    assert [(p, n) for p, n, _ in found] == [(POINTS[-1], "fold")]
    assert found[0][2] == pytest.approx(0.003)


def test_reference_on_its_band_edge_is_inside():
    assert design.outside({POINTS[0]: {"fold": (0.120, 0.130, 0.125, 0.005)}}) == []


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_points_and_supplies_in_both_orders(order):
    a, b = (*POINTS[3], 1.14), (*POINTS[3], 1.26)
    values = dict([(a, -0.031), (b, 0.035)][::order])
    assert design.worst(values) == (b, 0.035)
    assert design.worst(values, min) == (a, -0.031)



def test_settling_just_past_18_ns_is_late():
    assert design.in_time(18e-9) and not design.in_time(18.001e-9)


# FOLDING NODE


class _Fixed:
    """A device curve that gives one operating point at any current."""

    def __init__(self, op):
        self.op = op

    def at_current(self, density):
        return self.op


def _op(gm_id, gm_gds):
    from flatfold.analysis.devices import Op
    return Op(vgs=0.5, id=1e-6, gm_id=gm_id, vdsat=0.1, vth=0.4, gm_gds=gm_gds, cgg=1e-15, cdd=1e-15, css=1e-15)


def _fold(gm_gds_sink):
    devs = {"M_in": design.Device("M_in", "", "pfet_01v8_lvt", 0.35, 100e-6, 1e-6, mode="vds300"),
            "M_casc_n": design.Device("M_casc_n", "", "nfet_01v8_lvt", 0.35, 100e-6, 1e-6),
            "M_sink": design.Device("M_sink", "", "nfet_01v8_lvt", 0.5, 200e-6, 1e-6)}
    curves = {("pfet_01v8_lvt", 0.35, "tt", 27.0, "vds300"): _Fixed(_op(12.0, 12.0)),
              ("nfet_01v8_lvt", 0.35, "tt", 27.0, "vds150"): _Fixed(_op(20.0, 40.0)),
              ("nfet_01v8_lvt", 0.5, "tt", 27.0, "vds150"): _Fixed(_op(20.0, gm_gds_sink))}
    return curves, devs


def test_folding_node_keeps_a_share_of_the_signal_current():
    # cascode gm 2 mS; the sink's 4 mS over 20 and the pair's 1.2 mS over 12 leave 0.3 mS at the node
    curves, devs = _fold(20.0)
    assert design.division(curves, devs, ("tt", 27.0)) == pytest.approx(2.0 / 2.3)
    assert design.division(curves, devs, ("tt", 27.0), boost=1.4) == pytest.approx(4.8 / 5.1)


def test_a_stiffer_sink_leaves_more_to_the_cascode():
    soft, stiff = (design.division(*_fold(g), ("tt", 27.0)) for g in (20.0, 40.0))
    assert soft < stiff < 1.0
    assert stiff == pytest.approx(2.0 / 2.2)
