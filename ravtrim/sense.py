"""ZVS sense figures from the threshold bench"""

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


def trip_level(pairs, vdd):
    """Drain level where FLAG turns high, in % of VDD, from (level, flag) pairs

    The pairs must climb. Every low read must lie below every high read, and
    both must occur, or the trip is not inside the staircase.
    """
    vdd = measure._number("vdd", vdd, positive=True)
    if len(pairs) < 2:
        raise measure.MeasureError(f"{len(pairs)} decisions, at least 2 are needed")
    levels = np.array([level for level, _ in pairs], dtype=float)
    if np.any(np.diff(levels) <= 0.0):
        raise measure.MeasureError("the drain levels of the staircase do not climb")
    lows = [level for level, state in pairs if not state]
    highs = [level for level, state in pairs if state]
    if not highs:
        raise measure.MeasureError(f"FLAG stays low up to {100 * max(lows) / vdd:.2f} % of VDD")
    if not lows:
        raise measure.MeasureError(f"FLAG is already high at {100 * min(highs) / vdd:.2f} % of VDD")
    if max(lows) > min(highs):
        raise measure.MeasureError(f"FLAG reads low at {100 * max(lows) / vdd:.2f} % of VDD above a high read at "
                                   f"{100 * min(highs) / vdd:.2f} %")
    return 100.0 * 0.5 * (max(lows) + min(highs)) / vdd


def held_differences(time, holdp, holdn, strobe, vdd, lead=20e-12):
    """HOLDP - HOLDN just before every strobe rise, in volts"""
    time, (holdp, holdn, strobe) = measure._waveforms(time, holdp=holdp, holdn=holdn, strobe=strobe)
    rises = measure.strobe_rises(time, strobe, vdd)
    rises = rises[rises - lead > time[0]]
    return [float(np.interp(instant - lead, time, holdp) - np.interp(instant - lead, time, holdn))
            for instant in rises]


def threshold(folder, vdd):
    """Threshold on the fine staircase, with the coarse one printed for the record"""
    folder = Path(folder)
    switch = switch_threshold(folder / "threshold.txt")
    figures = {}
    for name in ["coarse", "fine"]:
        table = measure.read_wrdata(folder / f"{name}.txt", VECTORS)
        pairs = decisions(table["time"], table["v(drain)"], table["v(gate)"], table["v(strobe)"], table["v(flag)"],
                          vdd, switch)[FIRST_STROBE:]
        for level, state in pairs:
            print(f"{name}: drain at turn-on {100 * level / vdd:6.2f} % of VDD, FLAG {state}")
        held = held_differences(table["time"], table["v(holdp)"], table["v(holdn)"], table["v(strobe)"], vdd)
        print(f"{name}: held difference before each strobe " + " ".join(f"{1e3 * value:.2f}" for value in held)
              + " mV")
        if name == "fine":
            figures["threshold_pct"] = trip_level(pairs, vdd)
    return figures


def input_offset(time, div, ref, strobe, flag, vdd):
    """DIV - REF over the strobe period before the strobe where FLAG last turns high, in volts"""
    time, (div, ref) = measure._waveforms(time, div=div, ref=ref)
    reads = measure.flag_reads(time, flag, strobe, vdd)
    turns = [index for index in range(1, len(reads)) if reads[index][1] and not reads[index - 1][1]]
    if not turns:
        raise measure.MeasureError("FLAG never turns high on the ramp")
    rise = reads[turns[-1]][0]
    start = rise - measure.STROBE_PERIOD
    if start < time[0]:
        raise measure.MeasureError("FLAG turns high at the first strobe, before a whole period of the ramp")
    window = (time >= start) & (time <= rise)
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("too few points in the period before the deciding strobe")
    return float(np.trapezoid(div[window] - ref[window], time[window]) / (time[window][-1] - time[window][0]))


def offset(folder, vdd):
    table = measure.read_wrdata(Path(folder) / "offset.txt", ["v(div)", "v(ref)", "v(strobe)", "v(flag)"])
    value = input_offset(table["time"], table["v(div)"], table["v(ref)"], table["v(strobe)"], table["v(flag)"], vdd)
    return {"offset_mv": 1e3 * value}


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
