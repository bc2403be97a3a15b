from pathlib import Path

import pytest

from flatfold import spec
from flatfold.__main__ import main

CASES = Path(__file__).parent / "cases"
GOOD = sorted((CASES / "good").glob("*.py"))

# case -> (field named in the error, words of the allowed range or reason)
GARBLED = {
    "l_below_bin": ("l", "0.35 <= l"),
    "wf_below_bin": ("w", "0.42 <= w/nf"),
    "odd_fingers": ("fingers", "multiple of 4"),
    "pattern_letters": ("pattern", "only the letters A and B"),
    "pattern_centroid": ("pattern", "different centroids"),
    "w_off_grid": ("w", "off the 0.005 um grid"),
    "unknown_device": ("device", "is not one of"),
    "kit_nokit": ("kit", "'nokit' is unknown"),
    "no_dummies": ("dummies", "from 1 to 4"),
    "wrong_ring": ("ring", "takes a ntap ring"),
    "missing_net": ("nets", "da, db, ga, gb, s, body"),
    "syntax": ("syntax", "line 2"),
    "unknown_field": ("Pair", "width"),
    "l_off_drawn_step": ("l", "nearest sizes drawn exactly are 0.42 and 0.43 um"),
    "wf_off_drawn_step": ("w", "nearest sizes drawn exactly are 0.42 and 0.43 um"),
    "l_drawn_across_bin": ("l", "in another model bin than 0.995 um"),
    "mirror_centroid": ("pattern", "gives R and A different centroids"),
    "mirror_ratio": ("pattern", "a 1:4 output needs 4"),
    "mirror_letters": ("pattern", "only the letters R, A"),
    "cascode_mixed_shared": ("shared", "hvdifftap.21 to .23"),
    "cascode_finger_width": ("w_upper", "one finger width"),
    "cascode_split_pair": ("stacks", "one stack only"),
    "cascode_centroid": ("pattern", "different centroids"),
    "cascode_fingers": ("fingers_lower", "multiple of 4"),
    "cascode_polarity": ("upper", "two polarities"),
}

# The second review's random draw as drawn: (case, device, w, l, fingers, pattern, rows, dummies, ring, body),
# and the field that refuses it, None where it is drawn exactly.
DRAW = [
    ("rd_01", "pfet_01v8_lvt", 71.64, 0.425, 12, "ABBA", 3, 1, "ntap", "VDD", "l"),
    ("rd_03", "nfet_03v3_nvt", 2.78, 0.645, 4, "ABBA", 1, 2, "ptap", "VSS", "l"),
    ("rd_04", "nfet_03v3_nvt", 66.88, 0.66, 16, "ABBABAAB", 1, 3, "ptap", "VNB", None),
    ("rd_05", "nfet_03v3_nvt", 3.4, 0.56, 8, "ABAB", 2, 2, "ptap", "VNB", "w"),
    ("rd_06", "nfet_01v8_lvt", 47.2, 0.995, 8, "ABAB", 2, 3, "ptap", "VSS", "l"),
    ("rd_08", "nfet_01v8_lvt", 39.48, 0.72, 8, "BABA", 2, 3, "ptap", "VNB", "w"),
    ("rd_09", "nfet_01v8_lvt", 11.92, 3.995, 16, "ABBABAAB", 2, 2, "ptap", "VNB", "l"),
    ("rd_10", "nfet_03v3_nvt", 16.68, 0.5, 24, "BAAB", 3, 2, "ptap", "VSS", "w"),
    ("rd_11", "nfet_01v8_lvt", 60.06, 1.135, 12, "BAAB", 3, 2, "ptap", "VNB", "l"),
]


def test_every_garbled_case_is_listed():
    assert {p.stem for p in (CASES / "garbled").glob("*.py")} == set(GARBLED)


@pytest.mark.parametrize("path", GOOD, ids=[p.stem for p in GOOD])
def test_good_case_accepted(path):
    (s,) = spec.load(path)
    assert s.name == path.stem


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_case_refused(name, tmp_path, capsys):
    path = CASES / "garbled" / f"{name}.py"
    field, words = GARBLED[name]
    with pytest.raises(spec.SpecError) as e:
        spec.load(path)
    assert e.value.field == field and str(path) in str(e.value) and words in str(e.value)
    out = tmp_path / "build"
    assert main(["build", str(path), "--out", str(out)]) != 0
    assert not out.exists() or not any(p.is_file() for p in out.rglob("*"))
    assert str(path) in capsys.readouterr().err


def test_missing_spec_file_refused(tmp_path):
    missing = tmp_path / "nothing.py"
    with pytest.raises(spec.SpecError, match="missing"):
        spec.load(missing)
    assert main(["build", str(missing), "--out", str(tmp_path / "build")]) != 0
    assert not (tmp_path / "build").exists()


def test_one_garbled_file_stops_a_build_before_drawing(tmp_path):
    """A good spec beside a garbled one: nothing is written for either."""
    out = tmp_path / "build"
    assert main(["build", str(GOOD[0]), str(CASES / "garbled" / "odd_fingers.py"), "--out", str(out)]) != 0
    assert not out.exists()


def _pair(**over):
    from flatfold.primitives.pair import Pair
    base = dict(name="p", device="pfet_01v8_lvt", w=8.0, l=0.35, fingers=4, pattern="ABBA", dummies=1, ring="ntap",
                nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})
    base.update(over)
    return Pair(**base)


@pytest.mark.parametrize("over,field", [
    (dict(dummies=5), "dummies"),                                   # just above 4
    (dict(rows=9, pattern="AB"), "rows"),                           # just above 8
    (dict(current={"S": 0.1}), "current"),                          # at the 0.1 A bound, which is excluded
    (dict(current={"S": 0.0}), "current"),
    (dict(current={"X": 1e-4}), "current"),                         # not one of the pair's nets
    (dict(w=1.66), "w"),                                            # W/nf 0.415 um, just below the bins' 0.42 um
    (dict(nets={"da": "DA", "db": "DA", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"}), "nets"),
])
def test_limits_just_past_refused(over, field):
    with pytest.raises(spec.SpecError) as e:
        _pair(**over).validate("inline")
    assert e.value.field == field


@pytest.mark.parametrize("over", [dict(dummies=4), dict(w=1.68), dict(current={"S": 0.099})])
def test_limits_just_inside_accepted(over):
    _pair(**over).validate("inline")


@pytest.mark.parametrize("case", DRAW, ids=[c[0] for c in DRAW])
def test_random_draw_judged_on_the_drawn_size(case):
    name, device, w, l, fingers, pattern, rows, dummies, ring, body, field = case
    pair = _pair(name=name, device=device, w=w, l=l, fingers=fingers, pattern=pattern, rows=rows, dummies=dummies,
                 ring=ring, nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": body})
    if field is None:
        pair.validate("inline")
        return
    with pytest.raises(spec.SpecError) as e:
        pair.validate("inline")
    assert e.value.field == field and "by Magic's generator" in str(e.value)
