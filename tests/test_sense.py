"""Threshold figures of the ZVS sense on staircases with known answers"""

import numpy as np
import pytest

from ravtrim.measure import MeasureError
from ravtrim.sense import decisions, held_differences, input_offset, trip_level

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
    for k in range(int((STOP - FIRST) / PERIOD) + 1):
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


def test_trip_is_the_middle_of_the_step():
    print("low up to 8 %, high from 10 %: the trip reads 9 %")
    pairs = [(0.06 * VDD, 0), (0.08 * VDD, 0), (0.10 * VDD, 1), (0.12 * VDD, 1)]
    assert trip_level(pairs, VDD) == pytest.approx(9.0, abs=1e-9)
    assert trip_level(pairs, 2 * VDD) == pytest.approx(4.5, abs=1e-9)


@pytest.mark.parametrize("pairs", [
    [(0.06 * VDD, 0), (0.08 * VDD, 0)],
    [(0.06 * VDD, 1), (0.08 * VDD, 1)],
    [(0.06 * VDD, 0), (0.08 * VDD, 1), (0.10 * VDD, 0)],
    [(0.08 * VDD, 0), (0.06 * VDD, 1)],
    [(0.06 * VDD, 0)],
])
def test_trip_outside_or_unordered_raises(pairs):
    print(f"no trip inside {pairs}")
    with pytest.raises(MeasureError):
        trip_level(pairs, VDD)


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


def test_offset_over_the_period_before_the_trip():
    print("DIV climbs 1 mV a ns past REF, FLAG turns high after the strobe at 13.93 ns, read at its 50% point")
    div = 0.3 + 1e6 * (TIME - 12e-9)
    ref = np.full_like(TIME, 0.3)
    flag = flag_after(TIME, [0, 0, 0, 0, 1, 1, 1])
    value = input_offset(TIME, div, ref, strobe_train(TIME), flag, VDD)
    middle = FIRST + 15e-12 + 4 * PERIOD - PERIOD / 2
    assert value == pytest.approx(1e6 * (middle - 12e-9), abs=1e-5)


def test_offset_without_a_trip_raises():
    print("FLAG low throughout raises")
    with pytest.raises(MeasureError):
        input_offset(TIME, np.zeros_like(TIME), np.zeros_like(TIME), strobe_train(TIME),
                     flag_after(TIME, [0] * 7), VDD)
