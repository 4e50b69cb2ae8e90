"""FLAG reader on strobe trains with known answers"""

import numpy as np
import pytest

from ravtrim.measure import FLAG_READ_DELAY, MeasureError, flag_reads, settled_flag, strobe_rises

VDD = 1.2
PERIOD = 3.2e-9
FIRST = 1.0e-9
STOP = 24e-9


def strobe_train(time, skip=None):
    # Rise every period from FIRST, 30 ps edges, high for half a period
    strobe = np.zeros_like(time)
    for k in range(int((STOP - FIRST) / PERIOD) + 1):
        if k == skip:
            continue
        rise = FIRST + k * PERIOD
        strobe += np.clip((time - rise) / 30e-12, 0, 1) - np.clip((time - rise - PERIOD / 2) / 30e-12, 0, 1)
    return VDD * strobe


def flag_edges(time, edges):
    # FLAG after each strobe: (delay after the rise, level), 20 ps edges
    flag = np.zeros_like(time)
    level = 0.0
    for k, (delay, new_level) in enumerate(edges):
        moment = FIRST + k * PERIOD + delay
        step = np.clip((time - moment) / 20e-12, 0, 1)
        flag = flag * (1 - step) + new_level * step if new_level != level else flag
        level = new_level
    return VDD * flag


TIME = np.linspace(0.0, STOP, 24001)


def test_rises_one_period_apart():
    print("strobe rises every 3.2 ns from 1.0 ns")
    rises = strobe_rises(TIME, strobe_train(TIME), VDD)
    assert rises[0] == pytest.approx(FIRST + 15e-12, abs=2e-12)
    assert np.allclose(np.diff(rises), PERIOD, atol=2e-12)


def test_early_and_late_edges():
    print("an early edge reads high at its strobe, a late one only at the next")
    edges = [(0.6e-9, 1), (0.6e-9, 0), (1.5e-9, 1), (0.3e-9, 1), (0.9e-9, 0), (2.0e-9, 1), (0.5e-9, 1)]
    reads = flag_reads(TIME, flag_edges(TIME, edges), strobe_train(TIME), VDD)
    assert [flag for _, flag in reads][:7] == [1, 0, 0, 1, 0, 0, 1]


def test_read_instant_is_the_delay():
    print("an edge just before the read counts, just after does not")
    before = flag_edges(TIME, [(FLAG_READ_DELAY - 0.05e-9, 1)])
    after = flag_edges(TIME, [(FLAG_READ_DELAY + 0.05e-9, 1)])
    assert flag_reads(TIME, before, strobe_train(TIME), VDD)[0][1] == 1
    assert flag_reads(TIME, after, strobe_train(TIME), VDD)[0][1] == 0


def test_last_settled_strobe():
    print("the decision is the last strobe's, after enough settled strobes")
    edges = [(0.5e-9, 1)] * 4 + [(0.5e-9, 0)] * 3
    flag = flag_edges(TIME, edges)
    assert settled_flag(TIME, flag, strobe_train(TIME), VDD, settle=8e-9) == 0
    with pytest.raises(MeasureError, match="strobes read"):
        settled_flag(TIME, flag, strobe_train(TIME), VDD, settle=16e-9)


def test_missing_strobe_fails():
    print("a strobe missing from the train fails")
    with pytest.raises(MeasureError, match="one period"):
        flag_reads(TIME, np.zeros_like(TIME), strobe_train(TIME, skip=3), VDD)


def test_undecided_flag_fails():
    print("a FLAG at mid-rail at the read fails")
    with pytest.raises(MeasureError, match="between the logic levels"):
        flag_reads(TIME, np.full_like(TIME, VDD / 2), strobe_train(TIME), VDD)


def test_short_delay_and_no_strobe_fail():
    print("a read delay under 1.2 ns and a run with no strobe fail")
    with pytest.raises(MeasureError, match="under"):
        flag_reads(TIME, np.zeros_like(TIME), strobe_train(TIME), VDD, delay=1.0e-9)
    with pytest.raises(MeasureError, match="no strobe"):
        flag_reads(TIME, np.zeros_like(TIME), np.zeros_like(TIME), VDD)


def test_garbled_input_fails():
    print("NaN in FLAG and a short FLAG array fail")
    flag = np.zeros_like(TIME)
    flag[100] = np.nan
    with pytest.raises(MeasureError):
        flag_reads(TIME, flag, strobe_train(TIME), VDD)
    with pytest.raises(MeasureError):
        flag_reads(TIME, flag[:-5], strobe_train(TIME), VDD)
