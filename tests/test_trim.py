"""Trim procedure against scripted measurements"""

import math
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np
import pytest

from ravtrim.trim import TrimError, run_trim


def falling(code):
    return (30.0 - code) * 1e-3


def rising(code):
    return (10.0 + code) * 1e-3


class Bench:
    """Scripted measure() that counts its calls"""

    def __init__(self, edge=None, current=falling, flag=None, override=None):
        self.flag = flag or (lambda code: code >= edge)
        self.current = current
        self.override = override or {}
        self.codes = []

    def __call__(self, code):
        assert 0 <= code <= 15, f"code {code} probed outside the bank"
        assert code not in self.codes, f"code {code} measured twice"
        self.codes.append(code)
        if code in self.override:
            return self.override[code]
        return (self.flag(code), self.current(code))


def expected_calls(edge):
    return 5 if edge <= 2 or edge % 2 else 4


def expected_code(edge, current):
    if edge == 0:
        return 0
    if edge == 16:
        return 15
    if current is falling or edge == 1:
        return edge - 1
    return edge - 2


def check(bench, result):
    print(f"codes {bench.codes} -> code {result.code}, edge {result.edge}")
    assert bench.codes[0] == 8
    assert result.calls == len(bench.codes) <= 7
    assert list(result.readings) == bench.codes
    for code, (flag, current) in result.readings.items():
        assert flag == bench.flag(code)
        assert current == bench.current(code)
    assert result.untrimmed_flag == bench.flag(8)


# Named edges

@pytest.mark.parametrize(
    "edge, code, calls, note",
    [
        (0, 0, 5, "every code"),
        (1, 0, 5, ""),
        (2, 1, 5, ""),
        (14, 13, 4, ""),
        (15, 14, 5, ""),
        (16, 15, 4, "no code trips"),
    ],
)
def test_named_edges(edge, code, calls, note):
    bench = Bench(edge)
    result = run_trim(bench)
    check(bench, result)
    assert (result.edge, result.code, result.calls) == (edge, code, calls)
    if note:
        assert note in result.note
    else:
        assert result.note == ""


def test_first_probe_is_reset_code():
    for edge, untrimmed in ((3, True), (8, True), (9, False), (16, False)):
        bench = Bench(edge)
        result = run_trim(bench)
        print(f"edge {edge}: first probe {bench.codes[0]}, untrimmed flag {result.untrimmed_flag}")
        assert bench.codes[0] == 8
        assert result.untrimmed_flag is untrimmed


def test_all_high_takes_fifth_probe_at_zero():
    bench = Bench(0)
    run_trim(bench)
    assert bench.codes == [8, 4, 2, 1, 0]


def test_all_low_reaches_code_fifteen():
    bench = Bench(16)
    run_trim(bench)
    assert bench.codes == [8, 12, 14, 15]


# Every edge with both current slopes

@pytest.mark.parametrize("current", [falling, rising], ids=["falling", "rising"])
@pytest.mark.parametrize("edge", range(17))
def test_every_edge(edge, current):
    bench = Bench(edge, current=current)
    result = run_trim(bench)
    check(bench, result)
    assert result.edge == edge
    assert result.code == expected_code(edge, current)
    assert result.calls == expected_calls(edge)
    if 1 <= edge <= 15:
        candidates = [code for code in (edge - 1, edge - 2) if code >= 0]
        assert all(code in result.readings for code in candidates)
        assert not any(result.readings[code][0] for code in candidates)


def test_equal_currents_pick_higher_code():
    bench = Bench(6, current=lambda code: 20e-3)
    assert run_trim(bench).code == 5


# Reading forms

def test_attribute_readings():
    @dataclass
    class Reading:
        flag: bool
        supply_current: float

    bench = Bench(5)
    result = run_trim(lambda code: Reading(*bench(code)))
    assert (result.code, result.edge) == (4, 5)


def test_numpy_and_integer_readings():
    bench = Bench(11)
    result = run_trim(lambda code: (np.bool_(bench(code)[0]), np.float64(falling(code))))
    assert result.code == 10
    result = run_trim(lambda code: (int(code >= 11), falling(code)))
    assert result.code == 10
    assert all(isinstance(flag, bool) for flag, _ in result.readings.values())


# Bad flags

@pytest.mark.parametrize("flag", [lambda code: code % 2 == 1, lambda code: code % 2 == 0],
                         ids=["LHLH", "HLHL"])
def test_alternating_flag_raises(flag):
    bench = Bench(flag=flag)
    with pytest.raises(TrimError, match="monotonic") as error:
        run_trim(bench)
    print(f"codes {bench.codes}: {error.value}")
    assert len(bench.codes) <= 7


def test_candidate_high_below_edge_raises():
    bench = Bench(2, override={0: (True, falling(0))})
    with pytest.raises(TrimError, match="code 0") as error:
        run_trim(bench)
    print(error.value)
    assert bench.codes == [8, 4, 2, 1, 0]


def test_errors_are_value_errors():
    assert issubclass(TrimError, ValueError)


# Missing and garbled readings

@pytest.mark.parametrize(
    "code, reading, words",
    [
        (8, (True, math.nan), "current"),
        (13, (False, math.nan), "current"),
        (8, (True, math.inf), "current"),
        (8, (True, "12m"), "current"),
        (8, (True, -20e-3), "positive"),
        (8, None, "missing"),
        (12, None, "missing"),
        (8, (True,), "flag, supply_current"),
        (8, (True, 20e-3, 0.0), "flag, supply_current"),
        (8, SimpleNamespace(flag=True), "field"),
        (8, SimpleNamespace(supply_current=20e-3), "field"),
        (8, ("x", 20e-3), "flag"),
        (8, (2, 20e-3), "flag"),
        (8, (None, 20e-3), "flag"),
        (8, (0.5, 20e-3), "flag"),
    ],
)
def test_bad_reading_raises(code, reading, words):
    bench = Bench(14, override={code: reading})
    with pytest.raises(TrimError, match=words) as error:
        run_trim(bench)
    print(f"code {code}, {reading!r}: {error.value}")
    assert f"code {code}" in str(error.value)
    assert bench.codes[-1] == code
    assert len(bench.codes) <= 7
