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
}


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
