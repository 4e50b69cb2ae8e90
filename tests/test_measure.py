"""Waveform measurements on signals with known answers"""

import math
from pathlib import Path

import numpy as np
import pytest

from ravtrim.measure import (
    MeasureError,
    average_power,
    harmonic_dbc,
    last_cycles,
    load_power,
    pae_percent,
    peak_difference,
    phasor,
    read_wrdata,
    turn_on_percent,
    turn_on_voltages,
    worst,
)

CASES = Path(__file__).parent / "cases"
FREQUENCY = 2.5e9
PERIOD = 1.0 / FREQUENCY
OMEGA = 2.0 * math.pi * FREQUENCY


def ragged_time(start, stop, seed=7):
    # Draw steps of 0.2 to 1.8 ps, as a simulator with a 1 ps maximum step might
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 1.8e-12, int(2 * (stop - start) / 1e-12))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


# Fundamental and harmonics

def test_sine_power_into_resistor():
    amplitude = math.sqrt(2.0 * 12e-3 * 50.0)
    time = ragged_time(0.37 * PERIOD, 12.7 * PERIOD)
    v_load = 0.05 + amplitude * np.cos(OMEGA * time + 0.7)
    power = load_power(time, v_load, 50.0, FREQUENCY, 10)
    print(f"{len(time)} points, load power {power * 1e3:.4f} mW")
    assert power == pytest.approx(12e-3, rel=0.005)
    assert load_power(time, v_load, 100.0, FREQUENCY, 10) == pytest.approx(6e-3, rel=0.005)


def test_phasor_amplitude_and_phase():
    time = ragged_time(0.0, 8.2 * PERIOD)
    values = 0.8 * np.cos(OMEGA * time + 0.7)
    value = phasor(time, values, FREQUENCY, 6)
    print(f"phasor {abs(value):.5f} at {math.degrees(np.angle(value)):.3f} degrees")
    assert abs(value) == pytest.approx(0.8, rel=0.005)
    assert np.angle(value) == pytest.approx(0.7, abs=0.01)


def test_second_harmonic_dbc():
    time = ragged_time(0.1 * PERIOD, 10.45 * PERIOD)
    v_load = (np.cos(OMEGA * time) + 0.1 * np.cos(2 * OMEGA * time + 0.4)
              + 0.03 * np.cos(3 * OMEGA * time - 1.0))
    second = harmonic_dbc(time, v_load, FREQUENCY, 8)
    third = harmonic_dbc(time, v_load, FREQUENCY, 8, harmonic=3)
    print(f"second {second:.3f} dBc, third {third:.3f} dBc")
    assert second == pytest.approx(-20.0, abs=0.1)
    assert third == pytest.approx(20.0 * math.log10(0.03), abs=0.1)


def test_last_cycles_grid():
    time = ragged_time(0.0, 5.3 * PERIOD)
    values = np.sin(OMEGA * time)
    uniform_time, uniform_values = last_cycles(time, values, FREQUENCY, 4)
    step = np.diff(uniform_time)
    print(f"{len(uniform_time)} points over 4 periods")
    assert len(uniform_time) >= 4 * 64
    assert len(uniform_time) % 4 == 0
    assert np.allclose(step, step[0], rtol=1e-9)
    assert uniform_time[0] == pytest.approx(time[-1] - 4 * PERIOD, rel=1e-12)
    assert uniform_time[-1] + step[0] == pytest.approx(time[-1], rel=1e-12)
    assert np.allclose(uniform_values, np.sin(OMEGA * uniform_time), atol=1e-4)


# Power and PAE

def test_average_power():
    time = ragged_time(0.2 * PERIOD, 9.9 * PERIOD)
    voltage = 1.2 + 0.5 * np.cos(OMEGA * time)
    current = 20e-3 + 10e-3 * np.cos(OMEGA * time + math.pi / 3)
    power = average_power(time, voltage, current, FREQUENCY, 8)
    expected = 1.2 * 20e-3 + 0.5 * 10e-3 * math.cos(math.pi / 3) / 2
    print(f"average power {power * 1e3:.4f} mW, expected {expected * 1e3:.4f} mW")
    assert power == pytest.approx(expected, rel=0.005)
    assert average_power(time, voltage, -current, FREQUENCY, 8) == pytest.approx(-expected, rel=0.005)


def test_pae_known_numbers():
    pae = pae_percent(12e-3, 1e-3, [25e-3, 5e-3, 0.5e-3])
    print(f"PAE {pae:.4f} %")
    assert pae == pytest.approx(100.0 * 11.0 / 30.5, rel=1e-12)
    assert pae_percent(12e-3, 0.0, (24e-3,)) == pytest.approx(50.0, rel=1e-12)


@pytest.mark.parametrize(
    "p_out, p_in, supplies",
    [
        (12e-3, 1e-3, [0.0, 0.0]),
        (12e-3, 1e-3, []),
        (12e-3, 1e-3, None),
        (12e-3, 1e-3, [-25e-3, -5e-3]),
        (12e-3, 1e-3, [30e-3, -0.5e-3]),
        (math.nan, 1e-3, [30e-3]),
        (12e-3, None, [30e-3]),
        (12e-3, 1e-3, [30e-3, "x"]),
    ],
)
def test_pae_bad_inputs(p_out, p_in, supplies):
    with pytest.raises(MeasureError) as error:
        pae_percent(p_out, p_in, supplies)
    print(error.value)


# Drain at turn-on

def switching(cycles=12, offset=-0.02, step_per_cycle=0.0):
    # Gate rises through 0.6 V at a quarter period and falls through it at three quarters
    time = ragged_time(0.0, cycles * PERIOD)
    phase = (time / PERIOD) % 1.0
    rise = np.clip((phase - 0.25) / 0.05 + 0.5, 0.0, 1.0)
    fall = np.clip((phase - 0.75) / 0.05 + 0.5, 0.0, 1.0)
    gate = 1.2 * (rise - fall)
    drain = offset + 0.4 * phase + step_per_cycle * np.floor(time / PERIOD)
    return time, drain, gate


def test_turn_on_voltage_on_rising_edge():
    time, drain, gate = switching()
    voltages = turn_on_voltages(time, drain, gate, 0.6, FREQUENCY, 4)
    falling_edge = turn_on_voltages(time, drain, 1.2 - gate, 0.6, FREQUENCY, 4)
    print(f"rising edge {voltages}, falling edge {falling_edge}")
    assert len(voltages) == 4
    assert np.allclose(voltages, 0.08, atol=1e-4)
    assert np.allclose(falling_edge, 0.28, atol=1e-4)
    assert turn_on_percent(time, drain, gate, 0.6, 1.2, FREQUENCY, 4) == pytest.approx(
        100.0 * 0.08 / 1.2, abs=0.01)


def test_turn_on_percent_takes_largest_magnitude():
    time, drain, gate = switching(offset=-0.2, step_per_cycle=0.01)
    voltages = turn_on_voltages(time, drain, gate, 0.6, FREQUENCY, 4)
    percent = turn_on_percent(time, drain, gate, 0.6, 1.2, FREQUENCY, 4)
    print(f"turn-on {voltages}, {percent:.3f} % of VDD")
    assert np.allclose(voltages, [-0.02, -0.01, 0.0, 0.01], atol=1e-4)
    assert percent == pytest.approx(100.0 * 0.02 / 1.2, abs=0.01)


def test_turn_on_too_few_crossings():
    time, drain, gate = switching()
    with pytest.raises(MeasureError, match="crossings"):
        turn_on_voltages(time, drain, np.full_like(gate, 1.2), 0.6, FREQUENCY, 4)
    stopped = np.where(time < 9.5 * PERIOD, gate, 0.0)
    with pytest.raises(MeasureError, match="crossings"):
        turn_on_voltages(time, drain, stopped, 0.6, FREQUENCY, 4)


# Peaks and worst cases

def test_peak_difference():
    time = np.array([0.0, 1e-12, 2e-12, 3e-12, 4e-12])
    high = np.array([0.0, 1.0, 3.0, 2.0, 0.0])
    low = np.array([0.0, -1.5, 1.5, 0.0, 0.0])
    print(f"peak {peak_difference(time, high, low)}")
    assert peak_difference(time, high, low) == pytest.approx(2.5)
    assert peak_difference(time, low, high) == pytest.approx(0.0)


def test_worst_in_both_orders():
    forward = {"ss": 1.30, "ff": 1.31, "tt": 1.20}
    backward = dict(reversed(list(forward.items())))
    assert worst(forward) == ("ff", 1.31)
    assert worst(backward) == ("ff", 1.31)
    assert worst({"cold": -3.0, "hot": -1.0}) == ("hot", -1.0)
    assert worst({"hot": -1.0, "cold": -3.0}) == ("hot", -1.0)


@pytest.mark.parametrize("values", [{}, None, {"tt": math.nan}, {"tt": "high"}])
def test_worst_bad_inputs(values):
    with pytest.raises(MeasureError):
        worst(values)


# Garbled waveforms

def defects():
    time = ragged_time(0.0, 6.1 * PERIOD)
    good = np.cos(OMEGA * time)
    swapped = time.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with_nan = good.copy()
    with_nan[200] = math.nan
    return {
        "missing": (time, None, 4),
        "empty": (np.array([]), np.array([]), 4),
        "short": (time[:1], good[:1], 4),
        "text": (time, ["a"] * len(time), 4),
        "nan": (time, with_nan, 4),
        "unsorted time": (swapped, good, 4),
        "length": (time, good[:-1], 4),
        "too few cycles": (time, good, 7),
        "zero cycles": (time, good, 0),
        "half cycle": (time, good, 2.5),
    }


WINDOWED = ["load_power", "harmonic_dbc", "average_power", "turn_on_voltages"]
CYCLE_DEFECTS = ("too few cycles", "zero cycles", "half cycle")


@pytest.mark.parametrize(
    "measurement, defect",
    [(measurement, defect) for measurement in WINDOWED for defect in defects()]
    + [("peak_difference", defect) for defect in defects() if defect not in CYCLE_DEFECTS],
)
def test_garbled_waveform_raises(measurement, defect):
    time, values, cycles = defects()[defect]
    calls = {
        "load_power": lambda: load_power(time, values, 50.0, FREQUENCY, cycles),
        "harmonic_dbc": lambda: harmonic_dbc(time, values, FREQUENCY, cycles),
        "average_power": lambda: average_power(time, values, values, FREQUENCY, cycles),
        "turn_on_voltages": lambda: turn_on_voltages(time, values, values, 0.0, FREQUENCY, cycles),
        "peak_difference": lambda: peak_difference(time, values, values),
    }
    with pytest.raises(MeasureError) as error:
        calls[measurement]()
    print(error.value)


def test_bad_resistance_and_frequency():
    time = ragged_time(0.0, 6.1 * PERIOD)
    values = np.cos(OMEGA * time)
    for resistance, frequency in ((0.0, FREQUENCY), (-50.0, FREQUENCY), (50.0, 0.0), (50.0, math.nan)):
        with pytest.raises(MeasureError):
            load_power(time, values, resistance, frequency, 4)


# ngspice wrdata files

def write_rows(path, rows, header=None):
    lines = [header] if header else []
    lines += ["  ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("header", [None, " time v(drain) time v(gate) time i(vdd)"])
def test_read_wrdata_written_here(tmp_path, header):
    time = np.linspace(0.0, 1e-9, 11)
    drain, gate, current = 1.2 + time * 1e8, np.sin(time * 1e9), -time * 1e7
    path = tmp_path / "run.txt"
    write_rows(path, np.column_stack([time, drain, time, gate, time, current]), header)
    data = read_wrdata(path, ["drain", "gate", "i(vdd)"])
    print(f"read {list(data)} with header {header is not None}")
    assert list(data) == ["time", "drain", "gate", "i(vdd)"]
    assert np.allclose(data["time"], time, rtol=1e-8)
    assert np.allclose(data["drain"], drain, rtol=1e-8)
    assert np.allclose(data["gate"], gate, rtol=1e-8, atol=1e-15)
    assert np.allclose(data["i(vdd)"], current, rtol=1e-8)


def test_read_wrdata_case():
    data = read_wrdata(CASES / "wrdata_good.txt", ["drain", "gate"])
    print({name: values.tolist() for name, values in data.items()})
    assert data["time"].tolist() == [0.0, 1e-11, 2e-11, 3.5e-11, 5e-11, 7e-11]
    assert data["drain"].tolist() == [0.0, 0.15, 0.62, 1.05, 1.31, 1.18]
    assert data["gate"].tolist() == [0.0, 0.3, 0.9, 1.2, 1.2, 0.6]


@pytest.mark.parametrize(
    "name, words",
    [
        ("wrdata_missing_column.txt", "columns"),
        ("wrdata_text_token.txt", "parse"),
        ("wrdata_nan.txt", "NaN"),
        ("wrdata_empty.txt", "empty"),
        ("wrdata_time_mismatch.txt", "time column"),
        ("wrdata_absent.txt", "cannot be read"),
    ],
)
def test_read_wrdata_garbled_case(name, words):
    with pytest.raises(MeasureError, match=words) as error:
        read_wrdata(CASES / name, ["drain", "gate"])
    print(error.value)


@pytest.mark.parametrize("names", [["drain"], ["drain", "gate", "vdd"], [], ["drain", "drain"]])
def test_read_wrdata_wrong_names(names):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_good.txt", names)


def test_read_wrdata_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(drain)\n")
    with pytest.raises(MeasureError, match="data lines"):
        read_wrdata(path, ["drain"])
