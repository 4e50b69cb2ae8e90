"""Stage search helpers on scripted sweeps"""

import pytest

from ravtrim import search


def row(von):
    return {"error": "", "von_signed_pct": von}


def test_crossings_of_a_known_dip():
    print("a V-shaped drain at turn-on crossing 7% at 150 and 350 fF")
    levels = [(0.0, row(30.0)), (100.0, row(14.0)), (200.0, row(0.0)), (300.0, row(0.0)), (400.0, row(14.0))]
    falling, rising = search.crossings(levels, 7.0)
    assert falling == pytest.approx(150.0)
    assert rising == pytest.approx(350.0)


def test_crossings_without_a_window():
    print("a drain that never falls under the trip gives no window")
    levels = [(0.0, row(40.0)), (100.0, row(32.0)), (200.0, row(35.0))]
    assert search.crossings(levels, 7.0) is None


def test_crossings_skip_failed_runs():
    print("a failed run is left out, never read as zero")
    levels = [(0.0, row(30.0)), (100.0, {"error": "timestep too small", "von_signed_pct": 0.0}),
              (200.0, row(20.0)), (300.0, row(10.0))]
    assert search.crossings(levels, 7.0) is None


def test_fit_bank_puts_code_zero_inside_every_window():
    print("two corners with windows, one without")
    point = search.Point()
    scans = {
        "tt": [(f, row(abs(f - 300.0) / 10.0)) for f in search.SCAN_FF],
        "ss": [(f, row(40.0)) for f in search.SCAN_FF],
        "ff": [(f, row(abs(f - 320.0) / 12.0)) for f in search.SCAN_FF],
    }
    fitted, edges = search.fit_bank(point, scans)
    assert set(edges) == {"tt", "ff"}
    assert edges["tt"][0] == pytest.approx(230.0)
    assert edges["tt"][1] == pytest.approx(370.0)
    assert edges["ff"][0] == pytest.approx(236.0)
    assert fitted.fixed_ff == pytest.approx(236.0 + search.SCAN_MARGIN_FF, abs=0.5)
    top = edges["ff"][2] + search.SCAN_TOP_MARGIN_FF
    assert fitted.fixed_ff + 15 * fitted.lsb_ff == pytest.approx(top, abs=2.0)
    assert (edges["tt"][1] - fitted.fixed_ff) / fitted.lsb_ff >= 3.0


def test_fit_bank_without_any_window():
    print("no corner with a window gives no fit")
    scans = {corner: [(f, row(50.0)) for f in search.SCAN_FF] for corner in search.CORNERS}
    fitted, edges = search.fit_bank(search.Point(), scans)
    assert fitted is None and edges == {}


def test_procedure_takes_least_current_with_a_low_code_above():
    print("window 2 to 5, current falling with code: code 4, never the top low code")
    sweep = {code: {"error": "", "von_signed_pct": 5.0 if 2 <= code <= 5 else 30.0, "current_ma": 20.0 - code}
             for code in range(16)}
    assert search.procedure(sweep, 7.0) == 4
    print("the same window with current rising with code: code 2")
    for code in sweep:
        sweep[code]["current_ma"] = 10.0 + code
    assert search.procedure(sweep, 7.0) == 2
