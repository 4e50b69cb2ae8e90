"""Waveform measurements on ngspice output"""

import math
from pathlib import Path

import numpy as np

POINTS_PER_PERIOD = 64


class MeasureError(ValueError):
    pass


def _number(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    if positive and value <= 0.0:
        raise MeasureError(f"{name} {value!r} is not positive")
    return value


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _whole(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise MeasureError(f"{name} {value!r} is not a whole number")
    if not math.isfinite(value) or int(value) != value or value < 1:
        raise MeasureError(f"{name} {value!r} is not a whole number of at least 1")
    return int(value)


def _array(name, values):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if values.ndim != 1:
        raise MeasureError(f"{name} is not a one-dimensional array")
    if values.size < 2:
        raise MeasureError(f"{name} has {values.size} points, at least 2 are needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or inf at index {np.argmin(np.isfinite(values))}")
    return values


def _waveforms(time, **named):
    time = _array("time", time)
    if np.any(np.diff(time) <= 0.0):
        index = int(np.argmax(np.diff(time) <= 0.0))
        raise MeasureError(f"time does not increase at index {index + 1}")
    arrays = []
    for name, values in named.items():
        values = _array(name, values)
        if values.size != time.size:
            raise MeasureError(f"{name} has {values.size} points but time has {time.size}")
        arrays.append(values)
    return time, arrays


def _window(time, frequency, cycles):
    frequency = _number("frequency", frequency, positive=True)
    cycles = _whole("cycles", cycles)
    period = 1.0 / frequency
    stop = time[-1]
    start = stop - cycles * period
    if start < time[0] - 1e-9 * period:
        run_cycles = (stop - time[0]) * frequency
        raise MeasureError(f"run holds {run_cycles:.2f} cycles, {cycles} whole cycles are needed")
    return period, start, stop, cycles


def read_wrdata(path, names):
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"vector names {names!r} are empty or repeated")
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # Skip the vector names written under wr_vecnames
    # A first line counts as names only when no token in it is a number, so a
    # data line with one text token in it still fails below.
    columns = 2 * len(names)
    first = 0
    if not any(_is_number(token) for token in lines[0]):
        if len(lines[0]) != columns:
            raise MeasureError(f"{path}: header has {len(lines[0])} names, {columns} expected")
        first = 1

    # Parse the rows
    rows = []
    for number, tokens in enumerate(lines[first:], start=first + 1):
        if len(tokens) != columns:
            raise MeasureError(f"{path}: line {number} has {len(tokens)} columns, {columns} expected")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}: line {number} does not parse as numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds NaN or inf")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data lines, at least 2 are needed")
    table = np.array(rows)

    # Check every time column against the first
    time = table[:, 0]
    tolerance = 1e-9 * max(abs(time[-1] - time[0]), abs(time).max(), 1e-30)
    for index, name in enumerate(names):
        if np.max(np.abs(table[:, 2 * index] - time)) > tolerance:
            raise MeasureError(f"{path}: time column of {name} disagrees with the first")

    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = table[:, 2 * index + 1]
    return result


def last_cycles(time, values, frequency, cycles):
    time, (values,) = _waveforms(time, values=values)
    period, start, stop, cycles = _window(time, frequency, cycles)

    # Match the grid to the simulator's own density
    # The grid starts a whole number of periods before the last point and stops
    # one step short of it, so the window holds exactly whole periods.
    inside = np.count_nonzero(time >= start)
    points = max(POINTS_PER_PERIOD, math.ceil(inside / cycles))
    uniform_time = start + np.arange(cycles * points) * (period / points)
    return uniform_time, np.interp(uniform_time, time, values)


def phasor(time, values, frequency, cycles, harmonic=1):
    harmonic = _whole("harmonic", harmonic)
    uniform_time, uniform_values = last_cycles(time, values, frequency, cycles)
    points = uniform_time.size // _whole("cycles", cycles)
    if 2 * harmonic >= points:
        raise MeasureError(f"harmonic {harmonic} is above half of {points} points a period")

    # Reference the phase to t = 0, so A cos(wt + p) reads A exp(jp)
    angle = 2.0 * math.pi * harmonic * float(frequency) * uniform_time
    return complex(2.0 * np.mean(uniform_values * np.exp(-1j * angle)))


def load_power(time, v_load, resistance, frequency, cycles):
    resistance = _number("resistance", resistance, positive=True)
    amplitude = abs(phasor(time, v_load, frequency, cycles, 1))
    return amplitude**2 / (2.0 * resistance)


def harmonic_dbc(time, v_load, frequency, cycles, harmonic=2):
    fundamental = abs(phasor(time, v_load, frequency, cycles, 1))
    if fundamental == 0.0:
        raise MeasureError("fundamental is zero")
    overtone = abs(phasor(time, v_load, frequency, cycles, harmonic))
    if overtone == 0.0:
        return -math.inf
    return 20.0 * math.log10(overtone / fundamental)


def average_power(time, voltage, current, frequency, cycles):
    time, (voltage, current) = _waveforms(time, voltage=voltage, current=current)
    _, uniform_voltage = last_cycles(time, voltage, frequency, cycles)
    _, uniform_current = last_cycles(time, current, frequency, cycles)
    return float(np.mean(uniform_voltage * uniform_current))


def pae_percent(p_out, p_in, supply_powers):
    p_out = _number("output power", p_out)
    p_in = _number("input power", p_in)
    if supply_powers is None:
        raise MeasureError("supply powers are missing")
    powers = [_number("supply power", power) for power in supply_powers]
    if not powers:
        raise MeasureError("supply powers are empty")

    # Refuse a supply that absorbs power, which is nearly always a swapped sign
    if min(powers) < 0.0:
        raise MeasureError(f"supply power {min(powers)!r} W is negative")
    total = sum(powers)
    if total <= 0.0:
        raise MeasureError(f"total supply power {total!r} W is not positive")
    return 100.0 * (p_out - p_in) / total


def turn_on_voltages(time, drain, gate, threshold, frequency, cycles):
    time, (drain, gate) = _waveforms(time, drain=drain, gate=gate)
    threshold = _number("threshold", threshold)
    _, start, _, cycles = _window(time, frequency, cycles)

    # Find the rising gate crossings
    below = gate[:-1] < threshold
    above = gate[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - gate[index]) / (gate[index + 1] - gate[index])
    instants = time[index] + fraction * (time[index + 1] - time[index])
    instants = instants[instants >= start]

    needed = max(1, cycles - 1)
    if instants.size < needed:
        raise MeasureError(
            f"{instants.size} rising gate crossings in the last {cycles} cycles, {needed} needed")
    return np.interp(instants, time, drain)


def turn_on_percent(time, drain, gate, threshold, vdd, frequency, cycles):
    vdd = _number("vdd", vdd, positive=True)
    voltages = turn_on_voltages(time, drain, gate, threshold, frequency, cycles)
    return 100.0 * float(np.max(np.abs(voltages))) / vdd


def peak_difference(time, high, low):
    _, (high, low) = _waveforms(time, high=high, low=low)
    return float(np.max(high - low))


def worst(named_values):
    if not named_values:
        raise MeasureError("no values to pick a worst from")
    values = {name: _number(str(name), value) for name, value in dict(named_values).items()}
    name = max(values, key=values.get)
    return name, values[name]


# FLAG reading
STROBE_PERIOD = 3.2e-9
FLAG_READ_DELAY = 1.2e-9
SETTLED_STROBES = 4


def strobe_rises(time, strobe, vdd):
    """Instants where STROBE rises through VDD/2"""
    time, (strobe,) = _waveforms(time, strobe=strobe)
    vdd = _number("vdd", vdd, positive=True)
    middle = vdd / 2.0
    index = np.nonzero((strobe[:-1] < middle) & (strobe[1:] >= middle))[0]
    fraction = (middle - strobe[index]) / (strobe[index + 1] - strobe[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def flag_reads(time, flag, strobe, vdd, delay=FLAG_READ_DELAY, period=STROBE_PERIOD):
    """FLAG after every strobe, read at a fixed delay after STROBE rises

    Returns (rise instant, flag) pairs for every strobe whose read instant lies
    inside the run. A strobe missing from the train, a read before the delay
    that a decision needs, or a FLAG between the logic levels raises.
    """
    time, (flag, strobe) = _waveforms(time, flag=flag, strobe=strobe)
    vdd = _number("vdd", vdd, positive=True)
    delay = _number("delay", delay, positive=True)
    period = _number("period", period, positive=True)
    if delay < FLAG_READ_DELAY:
        raise MeasureError(f"read delay {delay * 1e9:.3g} ns is under the {FLAG_READ_DELAY * 1e9:.3g} ns "
                           f"that a decision needs")
    if delay >= period:
        raise MeasureError(f"read delay {delay * 1e9:.3g} ns is not under the strobe period")
    rises = strobe_rises(time, strobe, vdd)
    rises = rises[rises + delay <= time[-1]]
    if rises.size == 0:
        raise MeasureError("no strobe rises a read delay before the end of the run")

    # Refuse a train with a strobe missing or an extra edge
    gaps = np.diff(rises)
    wrong = np.nonzero(np.abs(gaps - period) > 0.1 * period)[0]
    if wrong.size:
        raise MeasureError(f"strobe rises at {rises[wrong[0]] * 1e9:.3f} and {rises[wrong[0] + 1] * 1e9:.3f} ns "
                           f"are not one period of {period * 1e9:.3g} ns apart")

    # Read each decision as a logic level
    levels = np.interp(rises + delay, time, flag)
    reads = []
    for instant, level in zip(rises, levels):
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"FLAG is {level:.3f} V, between the logic levels, {delay * 1e9:.3g} ns after the "
                               f"strobe at {instant * 1e9:.3f} ns")
        reads.append((float(instant), int(level >= 0.8 * vdd)))
    return reads


def settled_flag(time, flag, strobe, vdd, settle, delay=FLAG_READ_DELAY, strobes=SETTLED_STROBES,
                 period=STROBE_PERIOD):
    """FLAG of the last strobe, with at least `strobes` strobes after `settle`"""
    settle = _number("settle", settle)
    strobes = _whole("strobes", strobes)
    reads = [read for read in flag_reads(time, flag, strobe, vdd, delay, period) if read[0] >= settle]
    if len(reads) < strobes:
        raise MeasureError(f"{len(reads)} strobes read after {settle * 1e9:.3g} ns, {strobes} needed")
    return reads[-1][1]
