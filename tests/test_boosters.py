import math

import pytest

from flatfold.analysis import boosters, design, equations
from flatfold.analysis.design import POINTS
from flatfold.analysis.equations import AnalysisError


class Leaky:
    def __init__(self, leak):
        self.leak = leak

    def at_vgs(self, vgs):
        assert vgs == 0.0
        return design.Op(vgs=0.0, id=self.leak, gm_id=20.0, vdsat=0.05, vth=0.3, gm_gds=50.0, cgg=1e-15,
                         cdd=1e-16, css=1e-16)


def leaky(values: dict, l: float = 0.75) -> dict:
    return {("pfet_01v8_lvt", l, p[0], p[1], "vds300"): Leaky(values.get(p, 1e-9)) for p in POINTS}


# INNER-NODE POLE

def test_a_pole_just_over_one_and_a_half_times_the_ugf_holds():
    assert boosters.pole_over(1.5 * 140e6 + 1e3, 140e6)


def test_a_pole_just_under_one_and_a_half_times_the_ugf_fails():
    assert not boosters.pole_over(1.5 * 140e6 - 1e3, 140e6)


# PULL-UP LEAKAGE

def test_a_pull_up_at_three_times_its_leakage_holds():
    curves = leaky({POINTS[0]: 25e-9})
    assert design.guarded(curves, design.PullUp(0.75, 75e-9, 0, POINTS[0], 0, POINTS[0]))


def test_a_pull_up_just_under_three_times_its_leakage_is_refused():
    curves = leaky({POINTS[0]: 25e-9})
    assert not design.guarded(curves, design.PullUp(0.75, 74.99e-9, 0, POINTS[0], 0, POINTS[0]))


@pytest.mark.parametrize("first, second", [(25e-9, 10e-9), (10e-9, 25e-9)])
def test_leakage_takes_the_worst_point_in_either_order(first, second):
    point, leak = design.leakage(leaky({POINTS[0]: first, POINTS[1]: second}), "pfet_01v8_lvt", 0.75)
    assert leak == max(first, second)
    assert point == (POINTS[0] if first > second else POINTS[1])


def test_a_missing_length_fails():
    with pytest.raises(KeyError):
        design.leakage(leaky({}), "pfet_01v8_lvt", 1.0)


# SCORE

def booster(ugf, x, w, gain, peak=(10e-6, 10e-6)):
    return boosters.Booster("An", {}, 1e-6, 1e-6, 0.1, 1e-6, 1e-6, None, (),
                            {p: ugf for p in POINTS}, {p: {"X": x, "W": w} for p in POINTS},
                            {p: gain for p in POINTS}, {p: peak for p in POINTS})


def test_a_booster_meeting_every_rule_scores_one_or_more():
    need = {p: 100e6 for p in POINTS}
    assert boosters.score(booster(100e6, 150e6, 150e6, 46.0), need, dict.fromkeys(POINTS, 46.0)) == pytest.approx(1.0)


@pytest.mark.parametrize("ugf, x, w, gain, expected", [
    (90e6, 150e6, 150e6, 46.0, 0.9),
    (100e6, 135e6, 150e6, 46.0, 0.9),
    (100e6, 150e6, 135e6, 46.0, 0.9),
    (100e6, 150e6, 150e6, 45.0, 10 ** (-1 / 20)),
])
def test_the_score_is_the_least_margin(ugf, x, w, gain, expected):
    need = {p: 100e6 for p in POINTS}
    assert boosters.score(booster(ugf, x, w, gain), need, dict.fromkeys(POINTS, 46.0)) == pytest.approx(expected)


@pytest.mark.parametrize("peak", [(4.5e-6, 10e-6), (10e-6, 4.5e-6)])
def test_a_weak_pull_in_either_direction_lowers_the_score(peak):
    need = {p: 100e6 for p in POINTS}
    b = booster(100e6, 150e6, 150e6, 46.0, peak)
    assert boosters.score(b, need, dict.fromkeys(POINTS, 46.0)) == pytest.approx(0.9)


# CURRENT WITH THE REFERENCES' SHIFT

def shifted(total_without_shift, shift):
    rows = [("core", "rest", total_without_shift, False)]
    drift = {POINTS[0]: 1.0}
    rows.append(("core", "references' 3-sigma shift", shift, False))
    return design.tally(rows, drift)


def test_a_current_whose_shift_lands_just_past_600_ua_is_refused():
    assert shifted(design.BUDGET - 5e-6 + 1e-9, 5e-6)["over"]


def test_a_current_whose_shift_lands_on_600_ua_holds():
    assert not shifted(design.BUDGET - 5e-6, 5e-6)["over"]


def test_an_empty_allocation_fails():
    with pytest.raises(AnalysisError):
        design.tally([], {POINTS[0]: 1.0})


# SETTLING WITH THE BOOSTERS' INNER POLES

def test_an_inner_pole_at_one_and_a_half_times_halves_it():
    assert equations.booster_decay(100e6, 150e6) == pytest.approx(75e6)


def test_a_far_inner_pole_leaves_the_unity_gain_frequency():
    assert equations.booster_decay(100e6, 1e12) == pytest.approx(100e6, rel=1e-3)


def test_critical_damping_at_four_times():
    assert equations.booster_decay(100e6, 400e6) == pytest.approx(200e6)
    assert equations.booster_decay(100e6, 800e6) == pytest.approx(400e6 - math.sqrt(16e16 - 8e16))


def test_a_booster_slower_than_beta_ugf_sets_the_linear_settling():
    fast = equations.settling(110e6, 0.77, 12.0, 1.0, 5e-4)
    slow = equations.settling(110e6, 0.77, 12.0, 1.0, 5e-4, decay=0.77 * 110e6 / 2)
    assert slow.slew == fast.slew
    assert slow.linear == pytest.approx(2 * fast.linear)


def test_a_booster_faster_than_beta_ugf_leaves_it():
    fast = equations.settling(110e6, 0.77, 12.0, 1.0, 5e-4)
    assert equations.settling(110e6, 0.77, 12.0, 1.0, 5e-4, decay=0.77 * 110e6 * 1.01).linear == fast.linear


@pytest.mark.parametrize("ugf, pole", [(0.0, 1e8), (1e8, -1.0)])
def test_a_decay_of_no_frequency_fails(ugf, pole):
    with pytest.raises(AnalysisError):
        equations.booster_decay(ugf, pole)


# SINK REFERENCE IN WHOLE UNITS

def sink(per_finger):
    return design.Device("M_sink", "", "nfet_01v8_lvt", 0.5, 100 * per_finger, 0.3e-6, finger=4.99, fingers=100)


def test_eight_fingers_on_whole_units_are_kept():
    assert design.sink_reference_fingers(sink(1.25e-6)) == 8


def test_the_least_count_on_whole_units_is_taken():
    # 1.496 uA a finger: 8 fingers are 9.57 units, 10 are 11.97
    assert design.sink_reference_fingers(sink(1.496e-6)) == 10


def test_just_inside_the_unit_error_is_kept():
    assert design.sink_reference_fingers(sink(1.25e-6 * 1.0099)) == 8


def test_just_past_the_unit_error_moves_on():
    # 1.112 units a finger: 8 fingers lie 1.17% off 9 units, 9 fingers 0.08% off 10
    assert design.sink_reference_fingers(sink(1.25e-6 * 1.112)) == 9


def test_no_count_on_whole_units_takes_the_nearest():
    # 1.07 units a finger: 8 to 12 fingers lie 5.1, 3.8, 2.8, 2.0 and 1.2% off whole units
    assert design.sink_reference_fingers(sink(1.25e-6 * 1.07)) == 12
