"""Threshold and offset figures of the ZVS sense on strobe trains with known answers"""

import numpy as np
import pytest

from ravtrim.measure import MeasureError
from ravtrim.sense import bracket, decisions, held_differences, judged, offset_decisions

VDD = 1.2
PERIOD = 3.2e-9
CARRIER = 0.4e-9
FIRST = 1.13e-9
STOP = 24e-9
TIME = np.linspace(0.0, STOP, 48001)
SWITCH = 0.4


def strobe_train(time):
    # Rise every strobe period from FIRST, 30 ps edges, high for half a period
    strobe = np.zeros_like(time)
    for k in range(int((time[-1] - FIRST) / PERIOD) + 1):
        rise = FIRST + k * PERIOD
        strobe += np.clip((time - rise) / 30e-12, 0, 1) - np.clip((time - rise - PERIOD / 2) / 30e-12, 0, 1)
    return VDD * strobe


def gate_train(time):
    # Turn on 0.1 ns into every carrier period, 20 ps edges, on for half a period
    phase = np.mod(time - 0.1e-9, CARRIER)
    return VDD * (np.clip(phase / 20e-12, 0, 1) - np.clip((phase - CARRIER / 2) / 20e-12, 0, 1))


def staircase(time, levels):
    # Drain level k from just after strobe k - 1 rises, so strobe k decides on level k
    drain = np.full_like(time, levels[0])
    for k, level in enumerate(levels[1:], start=1):
        drain[time > FIRST + (k - 1) * PERIOD + 0.1e-9] = level
    return drain


def flag_after(time, states, delay=0.8e-9):
    # FLAG takes state k a fixed delay after strobe k rises
    flag = np.zeros_like(time)
    for k, state in enumerate(states):
        flag[time > FIRST + k * PERIOD + delay] = state
    return VDD * flag


LEVELS = [0.02 * VDD * (k + 1) for k in range(7)]


def test_pairs_read_the_level_of_each_strobe():
    print("each strobe pairs the drain at the turn-on before it with its own FLAG")
    states = [0, 0, 0, 1, 1, 1, 1]
    pairs = decisions(TIME, staircase(TIME, LEVELS), gate_train(TIME), strobe_train(TIME),
                      flag_after(TIME, states), VDD, SWITCH)
    assert [round(level / VDD, 4) for level, _ in pairs[:7]] == [0.02, 0.04, 0.06, 0.08, 0.10, 0.12, 0.14]
    assert [state for _, state in pairs[:7]] == states


def test_late_decision_reads_at_the_next_strobe():
    print("a FLAG edge 1.4 ns after its strobe is read only at the next strobe")
    pairs = decisions(TIME, staircase(TIME, LEVELS), gate_train(TIME), strobe_train(TIME),
                      flag_after(TIME, [0, 0, 0, 1, 1, 1, 1], delay=1.4e-9), VDD, SWITCH)
    assert [state for _, state in pairs[:7]] == [0, 0, 0, 0, 1, 1, 1]


def test_bracket_takes_levels_in_any_order():
    print("lows at 3.6, 8.1 and 12.0 %, highs at 21.6, 12.6 and 12.3 %: the trip reads 12.15 %")
    pairs = [(0.036, 0), (0.216, 1), (0.126, 1), (0.081, 0), (0.120, 0), (0.123, 1)]
    low, high, trip = bracket([(VDD * level, state) for level, state in pairs], 0.004 * VDD)
    assert (low / VDD, high / VDD) == pytest.approx((0.120, 0.123), abs=1e-12)
    assert 100 * trip / VDD == pytest.approx(12.15, abs=1e-9)


def test_bracket_needs_its_width():
    print("a bracket from 12.0 to 12.6 % is wider than 0.4 % of VDD")
    pairs = [(0.120 * VDD, 0), (0.126 * VDD, 1)]
    with pytest.raises(MeasureError, match="wider"):
        bracket(pairs, 0.004 * VDD)
    assert bracket(pairs, 0.007 * VDD)[2] == pytest.approx(0.123 * VDD, abs=1e-12)


@pytest.mark.parametrize("pairs, message", [
    ([(0.036, 1), (0.216, 1)], "already high at 3.60"),
    ([(0.216, 0), (0.036, 0)], "stays low up to 21.60"),
    ([(0.036, 0), (0.216, 1), (0.126, 1), (0.127, 0)], "reads low at 12.70"),
    ([(0.036, 0)], "at least 2"),
    ([], "at least 2"),
])
def test_bracket_outside_or_inconsistent_raises(pairs, message):
    print(f"no trip from {pairs}")
    with pytest.raises(MeasureError, match=message):
        bracket([(VDD * level, state) for level, state in pairs], 0.004 * VDD, 100 / VDD, "% of VDD")


@pytest.mark.parametrize("pairs", [
    [(0.05, 0), (float("nan"), 1)],
    [(0.05, 0), (0.06, 2)],
    [(0.05, 0), (0.06,)],
    [(0.05, 0), "0.06 1"],
    [(0.05, 0), (None, 1)],
])
def test_bracket_garbled_raises(pairs):
    print(f"garbled decisions {pairs}")
    with pytest.raises(MeasureError):
        bracket(pairs, 0.01)
    with pytest.raises(MeasureError):
        judged([(0.05, 0)] + pairs, 1, 0.001, 0.006)


def test_judged_keeps_the_last_read_of_each_level():
    print("fills at 3.6 %, then 21.6, 12.6 read twice, 8.1 and 10.35 read twice")
    pairs = [(3.6, 1), (3.6, 0), (3.6, 0), (21.6, 1), (12.6, 1), (12.6, 0), (8.1, 0), (10.35, 0), (10.35, 0)]
    assert judged(pairs, 2, 0.05, 0.6) == [(3.6, 0), (21.6, 1), (12.6, 0), (8.1, 0), (10.35, 0)]


@pytest.mark.parametrize("pairs", [
    [(3.6, 0), (3.6, 0), (3.6, 0), (21.6, 0)],
    [(3.6, 0), (3.6, 0), (3.6, 0), (21.6, 1), (12.6, 1)],
])
def test_judged_refuses_a_read_toward_the_level_before(pairs):
    print(f"the last read of {pairs} leans on the level before it and is not repeated")
    with pytest.raises(MeasureError, match="not repeated"):
        judged(pairs, 2, 0.05, 0.6)


def test_judged_takes_a_single_read_after_a_small_change():
    print("12.0 % read low after 12.6 %, then 12.3 % read low after it: both count")
    pairs = [(12.6, 1), (12.6, 1), (12.0, 0), (12.3, 0)]
    assert judged(pairs, 1, 0.05, 0.6) == [(12.6, 1), (12.0, 0), (12.3, 0)]


def test_judged_refuses_a_start_without_a_strobe_before():
    print("the first strobe has no level before it to judge against")
    with pytest.raises(MeasureError):
        judged([(3.6, 0), (3.6, 0)], 0, 0.05, 0.6)


def test_bisection_run_reads_its_trip():
    print("a bisection run with the trip between 12.2 and 12.3 %: the figure reads 12.25 %")
    levels = [0.036, 0.036, 0.036, 0.216, 0.126, 0.126, 0.081, 0.123, 0.123, 0.120, 0.122, 0.122]
    states = [1, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 0]
    time = np.linspace(0.0, FIRST + len(levels) * PERIOD, 80001)
    drain = np.full_like(time, VDD * levels[0])
    for k, level in enumerate(levels[1:], start=1):
        drain[time > FIRST + (k - 1) * PERIOD + 1.2e-9] = VDD * level
    pairs = decisions(time, drain, gate_train(time), strobe_train(time), flag_after(time, states), VDD, SWITCH)
    assert [round(level / VDD, 4) for level, _ in pairs] == levels
    low, high, trip = bracket(judged(pairs, 2, 0.0005 * VDD, 0.006 * VDD), 0.004 * VDD)
    assert 100 * trip / VDD == pytest.approx(12.25, abs=1e-9)


def test_held_difference_before_each_strobe():
    print("HOLDP 5 mV over HOLDN, then 2 mV under it from 10 ns")
    holdn = np.full_like(TIME, 0.3)
    holdp = np.where(TIME < 10e-9, 0.305, 0.298)
    held = held_differences(TIME, holdp, holdn, strobe_train(TIME), VDD)
    assert held[0] == pytest.approx(0.005, abs=1e-9)
    assert held[-1] == pytest.approx(-0.002, abs=1e-9)
    assert len(held) == 8


def test_garbled_inputs_raise():
    print("a NaN in FLAG and a missing strobe each raise")
    flag = flag_after(TIME, [0, 1])
    flag[1000] = np.nan
    with pytest.raises(MeasureError):
        decisions(TIME, staircase(TIME, LEVELS), gate_train(TIME), strobe_train(TIME), flag, VDD, SWITCH)
    strobe = strobe_train(TIME)
    strobe[(TIME > FIRST + 2 * PERIOD - 0.1e-9) & (TIME < FIRST + 2.5 * PERIOD)] = 0.0
    with pytest.raises(MeasureError):
        decisions(TIME, staircase(TIME, LEVELS), gate_train(TIME), strobe, flag_after(TIME, [0, 1]), VDD, SWITCH)


def test_offset_reads_the_half_period_before_each_strobe():
    print("DIV stands 4, -2 and 1 mV off REF for strobes 1 to 3, changing 1.2 ns after the strobe before")
    offsets = [0.004, 0.004, -0.002, 0.001]
    ref = np.full_like(TIME, 0.3)
    div = np.full_like(TIME, 0.3 + offsets[0])
    for k, value in enumerate(offsets[1:], start=1):
        div[TIME > FIRST + (k - 1) * PERIOD + 1.2e-9] = 0.3 + value
    drain = 4 * (div - 0.3)
    pairs, settings = offset_decisions(TIME, div, ref, drain, strobe_train(TIME), flag_after(TIME, [1, 1, 0, 1]), VDD,
                                       first=1)
    assert [state for _, state in pairs[:3]] == [1, 0, 1]
    assert [level for level, _ in pairs[:3]] == pytest.approx(offsets[1:], abs=1e-9)
    assert settings[:3] == pytest.approx([4 * value for value in offsets[1:]], abs=1e-9)


def test_offset_judges_the_settled_read_of_each_drain_level():
    print("DIV still settles at the first read of a level, the drain does not; the repeat is judged")
    pairs = [(-0.032, 0), (-0.032, 0), (0.030, 1), (-0.0033, 1), (-0.0023, 1), (-0.0178, 0)]
    settings = [0.0, 0.0, 0.24, 0.12, 0.12, 0.06]
    assert judged(pairs, 1, 0.2e-3, 4e-3, settings) == [(-0.032, 0), (0.030, 1), (-0.0023, 1), (-0.0178, 0)]
    with pytest.raises(MeasureError, match="not repeated"):
        judged(pairs[:4], 1, 0.2e-3, 4e-3, settings[:4])
    with pytest.raises(MeasureError):
        judged(pairs, 1, 0.2e-3, 4e-3, settings[:5])


def test_offset_first_strobe_has_no_period_before_it():
    print("the strobe at 1.13 ns has no half period of run before it")
    with pytest.raises(MeasureError):
        offset_decisions(TIME, np.zeros_like(TIME), np.zeros_like(TIME), np.zeros_like(TIME), strobe_train(TIME),
                         flag_after(TIME, [0] * 7), VDD, first=0)


def test_offset_garbled_run_raises():
    print("a NaN in DIV and a DIV shorter than time each raise")
    div = np.full_like(TIME, 0.3)
    div[500] = np.nan
    with pytest.raises(MeasureError):
        offset_decisions(TIME, div, np.full_like(TIME, 0.3), np.zeros_like(TIME), strobe_train(TIME),
                         flag_after(TIME, [0] * 7), VDD)
    with pytest.raises(MeasureError):
        offset_decisions(TIME, np.zeros(TIME.size - 1), np.zeros_like(TIME), np.zeros_like(TIME), strobe_train(TIME),
                         flag_after(TIME, [0] * 7), VDD)
