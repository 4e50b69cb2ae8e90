"""Stage search helpers on scripted sweeps"""

import pytest

from ravtrim import search


def row(von):
    return {"error": "", "von_signed_pct": von}


def test_procedure_takes_least_current_with_a_low_code_above():
    print("window 2 to 5, current falling with code: code 4, never the top low code")
    sweep = {code: {"error": "", "von_signed_pct": 5.0 if 2 <= code <= 5 else 30.0, "current_ma": 20.0 - code}
             for code in range(16)}
    assert search.procedure(sweep, 7.0) == 4
    print("the same window with current rising with code: code 2")
    for code in sweep:
        sweep[code]["current_ma"] = 10.0 + code
    assert search.procedure(sweep, 7.0) == 2


def test_cascode_fingers_are_repeated_in_place():
    print("three drawn fingers become five, in place, each one finger")
    text = "* stack\nXSW mid G VSS VSS nmos w=4u\nXCAS000 D C mid VSS hv w=6u ng=1\nXCAS001 D C mid VSS hv w=6u ng=1\n" \
           "XCAS002 D C mid VSS hv w=6u ng=1\nXCSH D VSS cap\n"
    lines = search.cascode_fingers(text, 5).split("\n")
    assert lines[2:7] == [f"XCAS{k:03d} D C mid VSS hv w=6u ng=1" for k in range(5)]
    assert lines[7] == "XCSH D VSS cap"


def test_cascode_fingers_missing_fails():
    print("a stage without its finger block raises")
    with pytest.raises(ValueError):
        search.cascode_fingers("XSW mid G VSS VSS nmos\n", 4)
