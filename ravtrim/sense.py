"""ZVS sense figures from the threshold and offset benches"""

import os
import sys
from pathlib import Path

import numpy as np

from ravtrim import measure

SWITCH_WIDTH_UM = 192.0
SWITCH_LENGTH_UM = 0.13
THRESHOLD_CURRENT = 100e-9 * SWITCH_WIDTH_UM / SWITCH_LENGTH_UM
VECTORS = ["v(drain)", "v(gate)", "v(strobe)", "v(flag)", "v(holdp)", "v(holdn)"]
FIRST_STROBE = 2
THRESHOLD_BRACKET = 0.004
THRESHOLD_SAME = 0.0005
THRESHOLD_SMALL = 0.006
OFFSET_BRACKET = 0.5e-3
OFFSET_SAME = 0.2e-3
OFFSET_SMALL = 4e-3


def switch_threshold(path):
    """Gate voltage where the switch copy conducts 100 nA W/L at 0.1 V"""
    table = measure.read_wrdata(path, ["i(vtd)"])
    gate = table["time"]
    current = -table["i(vtd)"]
    above = np.nonzero(current >= THRESHOLD_CURRENT)[0]
    if above.size == 0 or above[0] == 0:
        raise measure.MeasureError(f"{path}: switch current never crosses {THRESHOLD_CURRENT:.3g} A in the sweep")
    k = above[0]
    fraction = (THRESHOLD_CURRENT - current[k - 1]) / (current[k] - current[k - 1])
    return float(gate[k - 1] + fraction * (gate[k] - gate[k - 1]))


def rising(time, values, level):
    """Instants where values rise through level"""
    index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decisions(time, drain, gate, strobe, flag, vdd, threshold):
    """(drain at the last turn-on before each strobe, FLAG read after it) for every read strobe"""
    time, (drain, gate, strobe, flag) = measure._waveforms(time, drain=drain, gate=gate, strobe=strobe, flag=flag)
    turn_on = rising(time, gate, measure._number("threshold", threshold))
    result = []
    for instant, state in measure.flag_reads(time, flag, strobe, vdd):
        before = turn_on[turn_on < instant]
        if before.size == 0:
            raise measure.MeasureError(f"no switch turn-on before the strobe at {instant * 1e9:.3f} ns")
        result.append((float(np.interp(before[-1], time, drain)), state))
    return result


def _pairs(pairs):
    checked = []
    for pair in pairs:
        try:
            level, state = pair
        except (TypeError, ValueError):
            raise measure.MeasureError(f"decision {pair!r} is not a (level, flag) pair") from None
        if state not in (0, 1):
            raise measure.MeasureError(f"FLAG {state!r} is not 0 or 1")
        checked.append((measure._number("level", level), int(state)))
    return checked


def judged(pairs, first, same, small, settings=None, scale=1.0, unit="V"):
    """The (level, flag) pairs that decide, from pair `first` on

    A setting may be read on more than one strobe in a row, and only its last read
    counts. The held difference keeps part of the setting before, so a judged read
    must repeat the setting of the strobe before it, lie at most `small` from it or
    point away from it. Settings default to the levels, and settings within `same`
    of each other count as one.
    """
    if isinstance(first, bool) or not isinstance(first, int) or first < 1:
        raise measure.MeasureError(f"first judged strobe {first!r} is not a whole number of at least 1")
    same = measure._number("same", same, positive=True)
    small = measure._number("small", small, positive=True)
    pairs = _pairs(pairs)
    if settings is None:
        settings = [level for level, _ in pairs]
    if len(settings) != len(pairs):
        raise measure.MeasureError(f"{len(settings)} settings for {len(pairs)} decisions")
    settings = [measure._number("setting", value) for value in settings]
    result = []
    for index in range(first, len(pairs)):
        setting, (level, state) = settings[index], pairs[index]
        if index + 1 < len(pairs) and abs(settings[index + 1] - setting) <= same:
            continue
        before = settings[index - 1]
        away = (state and setting > before) or (not state and setting < before)
        if abs(setting - before) > small and not away:
            raise measure.MeasureError(f"strobe {index} reads FLAG {state} at {scale * setting:.3f} {unit} after "
                                       f"{scale * before:.3f} {unit} and is not repeated")
        result.append((level, state))
    return result


def bracket(pairs, widest, scale=1.0, unit="V"):
    """Lowest high and highest low of (level, flag) pairs, and the level between them

    The levels may come in any order. Every low read must lie below every high
    read, both must occur, and the two may lie at most `widest` apart, or the trip
    is not known to that width. Errors quote levels times `scale` in `unit`.
    """
    widest = measure._number("widest", widest, positive=True)
    scale = measure._number("scale", scale, positive=True)
    levels = _pairs(pairs)
    if len(levels) < 2:
        raise measure.MeasureError(f"{len(levels)} decisions, at least 2 are needed")
    lows = [level for level, state in levels if not state]
    highs = [level for level, state in levels if state]
    if not highs:
        raise measure.MeasureError(f"FLAG stays low up to {scale * max(lows):.2f} {unit}")
    if not lows:
        raise measure.MeasureError(f"FLAG is already high at {scale * min(highs):.2f} {unit}")
    low, high = max(lows), min(highs)
    if low > high:
        raise measure.MeasureError(f"FLAG reads low at {scale * low:.2f} {unit} above a high read at "
                                   f"{scale * high:.2f} {unit}")
    if high - low > widest:
        raise measure.MeasureError(f"the trip lies between {scale * low:.3f} and {scale * high:.3f} {unit}, wider "
                                   f"than {scale * widest:.3f} {unit}")
    return low, high, 0.5 * (low + high)


def held_differences(time, holdp, holdn, strobe, vdd, lead=20e-12):
    """HOLDP - HOLDN just before every strobe rise, in volts"""
    time, (holdp, holdn, strobe) = measure._waveforms(time, holdp=holdp, holdn=holdn, strobe=strobe)
    rises = measure.strobe_rises(time, strobe, vdd)
    rises = rises[rises - lead > time[0]]
    return [float(np.interp(instant - lead, time, holdp) - np.interp(instant - lead, time, holdn))
            for instant in rises]


def threshold(folder, vdd):
    """Threshold from the strobes of the successive approximation"""
    folder = Path(folder)
    switch = switch_threshold(folder / "threshold.txt")
    table = measure.read_wrdata(folder / "bisect.txt", VECTORS)
    pairs = decisions(table["time"], table["v(drain)"], table["v(gate)"], table["v(strobe)"], table["v(flag)"],
                      vdd, switch)
    for index, (level, state) in enumerate(pairs):
        print(f"strobe {index}: drain at turn-on {100 * level / vdd:6.3f} % of VDD, FLAG {state}")
    held = held_differences(table["time"], table["v(holdp)"], table["v(holdn)"], table["v(strobe)"], vdd)
    print("held difference before each strobe " + " ".join(f"{1e3 * value:.2f}" for value in held) + " mV")
    decisive = judged(pairs, FIRST_STROBE, THRESHOLD_SAME * vdd, THRESHOLD_SMALL * vdd, scale=100.0 / vdd,
                      unit="% of VDD")
    print(f"{len(decisive)} of {len(pairs)} strobes judged")
    low, high, trip = bracket(decisive, THRESHOLD_BRACKET * vdd, 100.0 / vdd, "% of VDD")
    print(f"FLAG low at {100 * low / vdd:.3f} % of VDD and high at {100 * high / vdd:.3f} %")
    return {"threshold_pct": 100.0 * trip / vdd}


def offset_decisions(time, div, ref, drain, strobe, flag, vdd, first=FIRST_STROBE, period=measure.STROBE_PERIOD):
    """(DIV - REF, FLAG) pairs and the drain setting for every read strobe from strobe `first` on

    DIV - REF and the drain are means over the half period before each strobe. The
    drain level changes while the strobe before is still high, so only the second
    half of each period holds the level that the strobe decides on.
    """
    time, (div, ref, drain) = measure._waveforms(time, div=div, ref=ref, drain=drain)
    period = measure._number("period", period, positive=True)
    if isinstance(first, bool) or not isinstance(first, int) or first < 0:
        raise measure.MeasureError(f"first strobe {first!r} is not a whole number")
    pairs, settings = [], []
    for instant, state in measure.flag_reads(time, flag, strobe, vdd, period=period)[first:]:
        start = instant - 0.5 * period
        if start < time[0]:
            raise measure.MeasureError(f"the strobe at {instant * 1e9:.3f} ns has no half period before it")
        window = (time >= start) & (time <= instant)
        if np.count_nonzero(window) < 2:
            raise measure.MeasureError(f"too few points before the strobe at {instant * 1e9:.3f} ns")
        span = time[window][-1] - time[window][0]
        pairs.append((float(np.trapezoid(div[window] - ref[window], time[window]) / span), state))
        settings.append(float(np.trapezoid(drain[window], time[window]) / span))
    return pairs, settings


def offset(folder, vdd):
    """Offset from the strobes of the successive approximation"""
    names = ["v(drain)", "v(div)", "v(ref)", "v(strobe)", "v(flag)"]
    table = measure.read_wrdata(Path(folder) / "offset.txt", names)
    pairs, settings = offset_decisions(table["time"], table["v(div)"], table["v(ref)"], table["v(drain)"],
                                       table["v(strobe)"], table["v(flag)"], vdd, first=1)
    for index, ((level, state), setting) in enumerate(zip(pairs, settings), start=1):
        print(f"strobe {index}: drain {1e3 * setting:8.3f} mV, DIV - REF {1e3 * level:8.3f} mV, FLAG {state}")
    decisive = judged(pairs, FIRST_STROBE - 1, OFFSET_SAME, OFFSET_SMALL, settings, 1e3, "mV at the drain")
    print(f"{len(decisive)} of {len(pairs) + 1} strobes judged")
    low, high, trip = bracket(decisive, OFFSET_BRACKET, 1e3, "mV")
    print(f"FLAG low at {1e3 * low:.3f} mV and high at {1e3 * high:.3f} mV")
    return {"offset_mv": 1e3 * trip}


def main():
    step = sys.argv[1] if len(sys.argv) > 1 else ""
    steps = {"threshold": threshold, "offset": offset}
    if step not in steps:
        raise SystemExit("usage: python3 -m ravtrim.sense threshold|offset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in steps[step](folder, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
