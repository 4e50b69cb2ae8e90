"""Class-E stage model in the time domain"""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from ravtrim import measure

CARRIER = 2.5e9
LOAD_OHMS = 50.0
CODES = tuple(range(16))
SUPPLIES = (0.3, 0.54, 0.78, 1.02, 1.26)
TRIP_PCT = 10.0
STEPS_PER_PERIOD = 1000
MIN_PERIODS = 20
MAX_PERIODS = 150
SETTLED = 2e-5
THRESHOLD_CURRENT = 100e-9 * 192.0 / 0.13

ROOT = Path(__file__).resolve().parent.parent
NETWORK_DECK = ROOT / "benches" / "network.sp"
MACRO = ROOT / "circuits" / "ravtrim.spice"
DECKS = {"stack": ROOT / "benches" / "model_stack.sp", "drain": ROOT / "benches" / "model_drain.sp",
         "drive": ROOT / "benches" / "model_drive.sp"}


class ModelError(ValueError):
    pass


def _finite(name, value):
    # the measurements' own check, reported as a model error
    try:
        return measure._number(name, value)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def _spice_number(text):
    # SPICE value with an optional scale suffix
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-zA-Z]*", text.strip())
    if not found:
        raise ModelError(f"{text!r} is not a SPICE number")
    return _finite(text, float(found.group(1)) * scales.get((found.group(2) or "").lower(), 1.0))


@dataclass
class Network:
    """External network: feed inductor, series tank, shunt match capacitor and the load"""
    feed_h: float
    tank_h: float
    tank_f: float
    match_f: float
    quality: float
    load_ohms: float = LOAD_OHMS
    carrier: float = CARRIER

    @property
    def omega(self):
        return 2 * math.pi * self.carrier

    @property
    def feed_ohms(self):
        return self.omega * self.feed_h / self.quality

    @property
    def tank_ohms(self):
        # inductor and capacitor of the tank in series
        inductor = self.omega * self.tank_h / self.quality
        capacitor = 1 / (self.omega * self.tank_f * self.quality) if self.tank_f > 0 else 0.0
        return inductor + capacitor

    @property
    def match_ohms(self):
        return 1 / (self.omega * self.match_f * self.quality) if self.match_f > 0 else math.inf

    @classmethod
    def from_deck(cls, path=NETWORK_DECK):
        text = Path(path).read_text()
        found = re.search(r"(?ims)^\.subckt\s+network\b.*?(?=^\*|^[a-z])", text)
        if not found:
            raise ModelError(f"{path}: no .subckt network line")
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", found.group(0)))
        try:
            return cls(feed_h=_spice_number(values["lfeed"]), tank_h=_spice_number(values["ltank"]),
                       tank_f=_spice_number(values["ctank"]), match_f=_spice_number(values["cmatch"]),
                       quality=_spice_number(values["qual"]), carrier=_spice_number(values["f0"]))
        except KeyError as missing:
            raise ModelError(f"{path}: network parameter {missing} is missing") from None


class Table:
    """Current on an even two-dimensional grid, bilinear inside and extended linearly past its edges"""

    def __init__(self, name, first_v, second_v, current_a):
        self.name = name
        self.first_v = np.asarray(first_v, dtype=float)
        self.second_v = np.asarray(second_v, dtype=float)
        self.current_a = np.asarray(current_a, dtype=float)
        if self.current_a.shape != (self.second_v.size, self.first_v.size):
            raise ModelError(f"{name} table is {self.current_a.shape}, expected "
                             f"{(self.second_v.size, self.first_v.size)}")
        for label, values in (("levels", self.first_v), ("levels", self.second_v), ("current", self.current_a)):
            if not np.all(np.isfinite(values)):
                raise ModelError(f"{name} {label} hold NaN or inf")
        for grid in (self.first_v, self.second_v):
            steps = np.diff(grid)
            if grid.size < 2 or np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps[0]:
                raise ModelError(f"{name} levels are not an even, rising grid")

    def __call__(self, first, second):
        x = (first - self.first_v[0]) / (self.first_v[1] - self.first_v[0])
        y = (second - self.second_v[0]) / (self.second_v[1] - self.second_v[0])
        i = np.clip(np.floor(x), 0, self.first_v.size - 2).astype(int)
        j = np.clip(np.floor(y), 0, self.second_v.size - 2).astype(int)
        fx, fy = x - i, y - j
        table = self.current_a
        low = table[j, i] + fx * (table[j, i + 1] - table[j, i])
        high = table[j + 1, i] + fx * (table[j + 1, i + 1] - table[j + 1, i])
        return low + fy * (high - low)


class Curve:
    """Capacitance against one node voltage, held at the ends"""

    def __init__(self, name, level_v, capacitance_f):
        self.level_v = np.asarray(level_v, dtype=float)
        self.capacitance_f = np.asarray(capacitance_f, dtype=float)
        if self.level_v.shape != self.capacitance_f.shape or self.level_v.size < 2:
            raise ModelError(f"{name} levels and capacitances differ in length")
        if not np.all(np.isfinite(self.level_v)) or not np.all(np.isfinite(self.capacitance_f)):
            raise ModelError(f"{name} holds NaN or inf")
        if np.any(np.diff(self.level_v) <= 0):
            raise ModelError(f"{name} levels do not rise")
        if np.any(self.capacitance_f <= 0):
            raise ModelError(f"{name} is not positive everywhere")

    def __call__(self, level):
        return np.interp(level, self.level_v, self.capacitance_f)

    def energy(self, level, shunt_f=0.0):
        """Energy stored from zero volts to each level, with a linear shunt beside it"""
        levels = np.linspace(0.0, 1.0, 65)[:, None] * np.atleast_1d(level)[None, :]
        cap = self(levels) + np.atleast_1d(shunt_f)[None, :]
        return np.trapezoid(levels * cap, levels, axis=0)


@dataclass
class Stack:
    """Switch and cascode as two nonlinear conductors and two node capacitances

    The cascode carries current from the drain to the switch node at its gate
    bias, the switch from the switch node to ground at its gate voltage. The
    switch node is a state of its own because it lags the drain below the knee
    by tens of picoseconds, so its charge is not stranded in a drain-only Q(V).
    """
    cascode: Table
    switch: Table
    drain_cap: Curve
    mid_cap: Curve

    def on_resistance(self, gate):
        # series resistance of both devices for a small drain voltage, found on the tables
        drain = np.array([0.05])
        mid = np.linspace(0.0, 0.05, 201)
        balance = self.cascode(np.full_like(mid, drain[0]), mid) - self.switch(mid, np.full_like(mid, gate))
        k = int(np.argmin(np.abs(balance)))
        return float(drain[0] / self.switch(mid[k:k + 1], np.array([gate]))[0])

@dataclass
class Drive:
    """One carrier period of the switch gate, with the supplies of the driver, bias and sense"""
    time_s: np.ndarray
    stage_gate_v: np.ndarray
    gate_v: np.ndarray
    supply_v: float
    vdd_power_w: float
    bias_power_w: float
    input_power_w: float
    threshold_v: float

    def __post_init__(self):
        self.time_s = np.asarray(self.time_s, dtype=float)
        self.stage_gate_v = np.asarray(self.stage_gate_v, dtype=float)
        self.gate_v = np.asarray(self.gate_v, dtype=float)
        for name in ("time_s", "stage_gate_v", "gate_v"):
            values = getattr(self, name)
            if values.size < 8 or not np.all(np.isfinite(values)):
                raise ModelError(f"drive {name} is short or holds NaN")
        if self.stage_gate_v.size != self.time_s.size or self.gate_v.size != self.time_s.size:
            raise ModelError("drive waveforms differ in length")
        for name in ("supply_v", "vdd_power_w", "bias_power_w", "input_power_w", "threshold_v"):
            setattr(self, name, _finite(f"drive {name}", getattr(self, name)))
        if self.supply_v <= 0 or self.vdd_power_w < 0 or self.bias_power_w < 0:
            raise ModelError("drive supply or power is negative")

    def sampled(self, times, supply):
        """Both gate waveforms at the given times, scaled with the supply"""
        period = 1 / CARRIER
        phase = np.mod(times - self.time_s[0], period) + self.time_s[0]
        scale = supply / self.supply_v
        return (np.interp(phase, self.time_s, self.stage_gate_v, period=period) * scale,
                np.interp(phase, self.time_s, self.gate_v, period=period) * scale)

    def powers(self, supply):
        """Driver and sense supply, bias and clock input power at another supply"""
        scale = (supply / self.supply_v) ** 2
        return self.vdd_power_w * scale, self.bias_power_w, self.input_power_w * scale


@dataclass
class Blocks:
    """Everything that the model takes from block simulations at one corner"""
    stack: Stack
    drive: Drive
    bank_f: np.ndarray
    divider_f: float
    network: Network
    corner: str = ""

    def __post_init__(self):
        self.bank_f = np.asarray(self.bank_f, dtype=float)
        if self.bank_f.shape != (16,) or not np.all(np.isfinite(self.bank_f)) or np.any(self.bank_f < 0):
            raise ModelError(f"bank capacitance needs 16 finite values, got {self.bank_f}")
        self.divider_f = _finite("divider capacitance", self.divider_f)

    def shunt_f(self, code):
        return self.bank_f[code] + self.divider_f


@dataclass
class Point:
    """Steady state of one code at one supply"""
    code: int
    supply_v: float
    pout_w: float
    amplitude_v: float
    feed_w: float
    vdd_w: float
    bias_w: float
    input_w: float
    losses_w: dict
    von_pct: float
    vsw_on_pct: float
    drain_peak_v: float
    mid_peak_v: float
    periods: int
    waveform: dict = field(default_factory=dict, repr=False)

    @property
    def total_w(self):
        return self.feed_w + self.vdd_w + self.bias_w

    @property
    def pae_pct(self):
        return 100 * (self.pout_w - self.input_w) / self.total_w

    @property
    def pout_dbm(self):
        return 10 * math.log10(max(self.pout_w, 1e-15) * 1e3)

    @property
    def flag_low(self):
        return bool(math.isfinite(self.von_pct) and self.von_pct <= TRIP_PCT)


def solve(blocks, codes, supplies, steps=STEPS_PER_PERIOD, keep_waveform=False, min_periods=MIN_PERIODS,
          max_periods=MAX_PERIODS, settled=SETTLED, feed_start_a=0.0, drive_supplies=None):
    """Run every (code, supply) pair over periods to steady state

    The supply feeds the drain; the driver and sense run from the same supply
    unless drive_supplies gives theirs lane by lane.

    State of each lane: drain voltage, switch-node voltage, feed current, tank
    current, tank capacitor voltage and match capacitor voltage. The bank and
    divider stand beside the stack's own capacitance at the drain.
    """
    codes = np.asarray(codes, dtype=int)
    supplies = np.asarray(supplies, dtype=float)
    lanes = codes.size
    if supplies.size != lanes:
        raise ModelError("codes and supplies differ in length")
    drive_supplies = supplies if drive_supplies is None else np.asarray(drive_supplies, dtype=float)
    if drive_supplies.size != lanes:
        raise ModelError("codes and driver supplies differ in length")
    stack, net = blocks.stack, blocks.network
    shunt = blocks.bank_f[codes] + blocks.divider_f
    period = 1 / net.carrier
    dt = period / steps

    # gate drive at every step, one column a lane
    step_times = np.arange(steps + 1) * dt
    gates = np.empty((steps + 1, lanes))
    for index, supply in enumerate(drive_supplies):
        gates[:, index] = blocks.drive.sampled(step_times + blocks.drive.time_s[0], supply)[0]

    # network constants
    r_feed, r_tank, r_match = net.feed_ohms, net.tank_ohms, net.match_ohms
    has_match = net.match_f > 0
    out_gain = 1 / (1 / net.load_ohms + (1 / r_match if has_match else 0.0))
    match_leak = 1 / r_match if has_match else 0.0

    def output(i_tank, v_match):
        return out_gain * (i_tank + v_match * match_leak)

    def derivative(state, gate):
        v, mid, i_feed, i_tank, v_tank, v_match = state
        v_out = output(i_tank, v_match)
        i_cascode = stack.cascode(v, mid)
        dv = (i_feed - i_tank - i_cascode) / (stack.drain_cap(v) + shunt)
        dmid = (i_cascode - stack.switch(mid, gate)) / stack.mid_cap(mid)
        di_feed = (supplies - v - r_feed * i_feed) / net.feed_h
        di_tank = (v - r_tank * i_tank - v_tank - v_out) / net.tank_h
        dv_tank = i_tank / net.tank_f
        dv_match = (v_out - v_match) / (r_match * net.match_f) if has_match else np.zeros(lanes)
        return np.array([dv, dmid, di_feed, di_tank, dv_tank, dv_match])

    # constant part of the Jacobian, one 6 x 6 block a lane
    fixed = np.zeros((lanes, 6, 6))
    fixed[:, 2, 0] = -1 / net.feed_h
    fixed[:, 2, 2] = -r_feed / net.feed_h
    fixed[:, 3, 0] = 1 / net.tank_h
    fixed[:, 3, 3] = -(r_tank + out_gain) / net.tank_h
    fixed[:, 3, 4] = -1 / net.tank_h
    fixed[:, 3, 5] = -out_gain * match_leak / net.tank_h
    fixed[:, 4, 3] = 1 / net.tank_f
    if has_match:
        fixed[:, 5, 3] = out_gain / (r_match * net.match_f)
        fixed[:, 5, 5] = (out_gain * match_leak - 1) / (r_match * net.match_f)
    identity = np.eye(6)[None, :, :]
    nudge = 1e-4

    def jacobian(state, gate, rates):
        v, mid = state[0], state[1]
        drain_cap = stack.drain_cap(v) + shunt
        mid_cap = stack.mid_cap(mid)
        cascode_dv = (stack.cascode(v + nudge, mid) - stack.cascode(v - nudge, mid)) / (2 * nudge)
        cascode_dmid = (stack.cascode(v, mid + nudge) - stack.cascode(v, mid - nudge)) / (2 * nudge)
        switch_dmid = (stack.switch(mid + nudge, gate) - stack.switch(mid - nudge, gate)) / (2 * nudge)
        drain_cap_slope = (stack.drain_cap(v + nudge) - stack.drain_cap(v - nudge)) / (2 * nudge)
        mid_cap_slope = (stack.mid_cap(mid + nudge) - stack.mid_cap(mid - nudge)) / (2 * nudge)
        full = fixed.copy()
        full[:, 0, 0] = -cascode_dv / drain_cap - rates[0] * drain_cap_slope / drain_cap
        full[:, 0, 1] = -cascode_dmid / drain_cap
        full[:, 0, 2] = 1 / drain_cap
        full[:, 0, 3] = -1 / drain_cap
        full[:, 1, 0] = cascode_dv / mid_cap
        full[:, 1, 1] = (cascode_dmid - switch_dmid) / mid_cap - rates[1] * mid_cap_slope / mid_cap
        return full

    # BDF2 with Newton at each step, backward Euler for the very first step
    # Both stack nodes are stiff while the switch conducts (a few ohms against
    # their capacitance), so an implicit method is used throughout.
    def implicit_step(state, older, gate, first):
        if first:
            base, weight = state, dt
        else:
            base, weight = (4 * state - older) / 3, 2 * dt / 3
        guess = state.copy()
        for _ in range(60):
            rates = derivative(guess, gate)
            residual = guess - base - weight * rates
            matrix = identity - weight * jacobian(guess, gate, rates)
            delta = np.linalg.solve(matrix, -residual.T[:, :, None])[:, :, 0].T
            # limit the nodes' move in one iteration, so that a kink of a table cannot throw them far
            scale = np.minimum(1.0, 1.0 / np.maximum(np.max(np.abs(delta[:2]), axis=0), 1e-30))
            delta = delta * scale
            guess = guess + delta
            if np.max(np.abs(delta[:2])) < 1e-8 and np.max(np.abs(delta[2:4])) < 1e-10:
                return guess
        raise ModelError(f"the implicit step did not converge: last node change {np.max(np.abs(delta[:2])):.3g} V")

    # start at rest, drain at the supply and the switch node at zero
    state = np.zeros((6, lanes))
    state[0] = supplies
    state[2] = feed_start_a
    older = state
    previous = None
    record = np.empty((steps + 1, 6, lanes))
    first = True
    for periods in range(1, max_periods + 1):
        record[0] = state
        for k in range(steps):
            state, older = implicit_step(state, older, gates[k + 1], first), state
            first = False
            record[k + 1] = state
        if not np.all(np.isfinite(state)):
            raise ModelError(f"the model diverged in period {periods}")
        feed_average = record[:-1, 2].mean(axis=0)
        if previous is not None and periods >= min_periods:
            change = np.abs(feed_average - previous) / np.maximum(np.abs(feed_average), 1e-6)
            if np.all(change < settled):
                break
        previous = feed_average
    else:
        raise ModelError(f"no steady state within {max_periods} periods")

    # figures of the last period
    times = np.arange(steps + 1) * dt
    v, mid, i_feed, i_tank, v_tank, v_match = (record[:, n] for n in range(6))
    v_out = output(i_tank, v_match)
    i_cascode = stack.cascode(v, mid)
    i_switch = stack.switch(mid, gates)
    i_match = (v_out - v_match) / r_match if has_match else np.zeros_like(v_out)

    def mean(values):
        return values[:-1].mean(axis=0)

    # energy stored at the start and end of the last period
    # The feed current still creeps toward its DC value when the run stops, so
    # the change of stored energy is taken off the feed power to keep the
    # balance of output and losses.
    def stored(row):
        v, mid, i_feed, i_tank, v_tank, v_match = record[row]
        energy = stack.drain_cap.energy(v, shunt) + stack.mid_cap.energy(mid)
        energy = energy + 0.5 * net.feed_h * i_feed**2 + 0.5 * net.tank_h * i_tank**2
        energy = energy + 0.5 * net.tank_f * v_tank**2 + 0.5 * net.match_f * v_match**2
        return energy

    creep = (stored(-1) - stored(0)) / period

    turn_on = _turn_on_times(blocks.drive, drive_supplies)
    points = []
    for lane in range(lanes):
        supply = supplies[lane]
        pvdd, pbias, pin = blocks.drive.powers(drive_supplies[lane])
        phase = np.exp(-2j * math.pi * times[:-1] / period)
        amplitude = 2 * abs(np.mean(v_out[:-1, lane] * phase))
        if math.isfinite(turn_on[lane]):
            von = float(np.interp(turn_on[lane], times, v[:, lane]))
            vsw = float(np.interp(turn_on[lane], times, mid[:, lane]))
        else:
            von = vsw = math.nan
        switch_loss = float(mean(mid[:, lane] * i_switch[:, lane]))
        cascode_loss = float(mean((v[:, lane] - mid[:, lane]) * i_cascode[:, lane]))
        discharge = 0.0
        if math.isfinite(von):
            discharge = CARRIER * float(stack.drain_cap.energy(np.array([von]), shunt[lane])[0]
                                        + stack.mid_cap.energy(np.array([vsw]))[0])
        losses = {"switch": switch_loss, "cascode": cascode_loss, "turn_on_discharge": discharge,
                  "stack_conduction": switch_loss + cascode_loss - discharge,
                  "feed": float(mean(r_feed * i_feed[:, lane] ** 2)),
                  "tank": float(mean(r_tank * i_tank[:, lane] ** 2)),
                  "match": float(mean(r_match * i_match[:, lane] ** 2)) if has_match else 0.0,
                  "harmonics_in_load": float(mean(v_out[:, lane] ** 2) / net.load_ohms
                                             - amplitude**2 / (2 * net.load_ohms)),
                  "driver_and_sense": float(pvdd), "bias": float(pbias)}
        waveform = {}
        if keep_waveform:
            waveform = {"time_s": times, "drain_v": v[:, lane].copy(), "mid_v": mid[:, lane].copy(),
                        "out_v": v_out[:, lane].copy(), "gate_v": gates[:, lane].copy(),
                        "switch_a": i_switch[:, lane].copy()}
        points.append(Point(code=int(codes[lane]), supply_v=float(supply),
                            pout_w=float(amplitude**2 / (2 * net.load_ohms)), amplitude_v=float(amplitude),
                            feed_w=float(supply * mean(i_feed[:, lane]) - creep[lane]), vdd_w=float(pvdd),
                            bias_w=float(pbias), input_w=float(pin), losses_w=losses, von_pct=100 * von / supply,
                            vsw_on_pct=100 * vsw / supply, drain_peak_v=float(np.max(v[:, lane])),
                            mid_peak_v=float(np.max(mid[:, lane])), periods=periods, waveform=waveform))
    return points


def _turn_on_times(drive, supplies):
    # rising crossing of GATE through the switch threshold, from the period's start
    times = []
    for supply in supplies:
        period = 1 / CARRIER
        gate = np.append(drive.gate_v, drive.gate_v[0]) * supply / drive.supply_v
        moments = np.append(drive.time_s, drive.time_s[0] + period)
        above = gate >= drive.threshold_v
        rising = np.nonzero(~above[:-1] & above[1:])[0]
        if rising.size == 0:
            times.append(math.nan)
            continue
        k = rising[0]
        fraction = (drive.threshold_v - gate[k]) / (gate[k + 1] - gate[k])
        moment = moments[k] + fraction * (moments[k + 1] - moments[k]) - drive.time_s[0]
        times.append(math.fmod(moment, period))
    return np.array(times)


def sweep(blocks, supplies=SUPPLIES, codes=CODES, drain_only=False):
    """Every code at every supply, as a dictionary keyed by (supply, code)

    With drain_only the supply feeds the drain alone and the driver stays at
    the corner's supply, as for a supply-modulated stage.
    """
    pairs = [(supply, code) for supply in supplies for code in codes]
    drive = [blocks.drive.supply_v] * len(pairs) if drain_only else None
    points = solve(blocks, [code for _, code in pairs], [supply for supply, _ in pairs], drive_supplies=drive)
    return {(supply, code): point for (supply, code), point in zip(pairs, points)}


def best_code(points, supply):
    """Code of highest PAE at one supply, an exact tie going to the lower code"""
    rows = sorted((code, point.pae_pct) for (level, code), point in points.items() if level == supply)
    if not rows:
        raise ModelError(f"the sweep holds no point at {supply} V")
    return max(rows, key=lambda row: (row[1], -row[0]))[0]


def rapp(supply, gain, saturation, smoothness):
    """Rapp AM-AM curve of output amplitude against supply"""
    linear = gain * np.asarray(supply, dtype=float)
    return linear / (1 + (linear / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def fit_rapp(supplies, amplitudes):
    """Gain, saturation amplitude, smoothness and rms error of the Rapp fit"""
    supplies = np.asarray(supplies, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if supplies.size < 4 or not np.all(np.isfinite(amplitudes)) or np.max(amplitudes) <= 0:
        raise ModelError("the Rapp fit needs at least four finite, positive amplitudes")
    guess = (amplitudes[-1] / supplies[-1], 1.5 * np.max(amplitudes), 2.0)
    try:
        values, _ = curve_fit(rapp, supplies, amplitudes, p0=guess,
                              bounds=([1e-6, 1e-6, 0.2], [1e3, 1e3, 50.0]), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise ModelError(f"the Rapp fit failed: {error}") from None
    error = float(np.sqrt(np.mean((rapp(supplies, *values) - amplitudes) ** 2)))
    return float(values[0]), float(values[1]), float(values[2]), error


# block simulations at the corner

def _macro_resistor(name):
    found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+([0-9.eE+-]+\w*)\s*$", MACRO.read_text())
    if not found:
        raise ModelError(f"{MACRO}: no resistor {name}")
    return _spice_number(found.group(1))


def deck_text(name, header, netlist):
    """A block deck with the run's header and cells in front"""
    lines = DECKS[name].read_text().split("\n")
    title, body = lines[0], "\n".join(lines[1:])
    body = body.replace(".include circuits/", f".include {ROOT}/circuits/")
    if name == "stack":
        # keep the stack's strap resistance equal to the macro's
        body, count = re.subn(r"(?m)^\.param rdrain=\S+ rsource=\S+",
                              f".param rdrain={_macro_resistor('Rdrain')} rsource={_macro_resistor('Rsource')}",
                              body)
        if count != 1:
            raise ModelError(f"{DECKS[name]}: the strap parameter line was not found")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def run_deck(name, folder, header, netlist, minutes=20):
    """Simulate one block deck in its own folder and return ngspice's output"""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(name, header, netlist))
    print(f"model: simulating the {name} block in {folder}", flush=True)
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=minutes * 60)
    text = (folder / "ngspice.log").read_text()
    problems = [line for line in text.split("\n")
                if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|fatal", line)]
    if done.returncode != 0 or problems:
        raise ModelError(f"ngspice failed on the {name} block: {problems[:2] or done.returncode}; "
                         f"see {folder}/ngspice.log")
    return folder, text


def read_table(path, columns):
    """Numeric columns of a wrdata file, every row complete"""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        tokens = line.split()
        if len(tokens) != columns:
            raise ModelError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        rows.append([_finite(f"{path}:{number}", token) for token in tokens])
    if not rows:
        raise ModelError(f"{path} is empty")
    return np.array(rows)


def _levels(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 6)


def _curve(name, log_text, levels):
    found = re.findall(rf"(?m)^{name}\s+(\S+)\s+(\S+)\s*$", log_text)
    if len(found) != levels.size:
        raise ModelError(f"stack block printed {len(found)} values of {name}, expected {levels.size}")
    read = np.array([_finite(f"{name} level", level) for level, _ in found])
    if np.max(np.abs(read - levels)) > 1e-4:
        raise ModelError(f"{name} levels do not match the deck's")
    return Curve(name, levels, [_finite(name, cap) for _, cap in found])


def read_stack(folder, log_text):
    """Stack tables from the stack block's output"""
    folder = Path(folder)
    drain, mid, gate = _levels(-0.5, 4.0, 0.05), _levels(-0.3, 1.5, 0.05), _levels(0.0, 1.32, 0.06)

    # cascode, drain fastest
    table = read_table(folder / "cascode_iv.txt", 2)
    if table.shape[0] != drain.size * mid.size:
        raise ModelError(f"cascode table has {table.shape[0]} points, expected {drain.size * mid.size}")
    if np.max(np.abs(table[: drain.size, 0] - drain)) > 1e-6:
        raise ModelError("cascode table is not swept over the drain levels of the deck")
    cascode = Table("cascode", drain, mid, -table[:, 1].reshape(mid.size, drain.size))

    # switch: the current of both sources leaves through the switch
    table = read_table(folder / "switch_iv.txt", 4)
    if table.shape[0] != mid.size * gate.size:
        raise ModelError(f"switch table has {table.shape[0]} points, expected {mid.size * gate.size}")
    if np.max(np.abs(table[: mid.size, 0] - mid)) > 1e-6:
        raise ModelError("switch table is not swept over the switch-node levels of the deck")
    switch = Table("switch", mid, gate, -(table[:, 1] + table[:, 3]).reshape(gate.size, mid.size))

    return Stack(cascode=cascode, switch=switch, drain_cap=_curve("drain_cap", log_text, _levels(-0.5, 4.0, 0.1)),
                 mid_cap=_curve("mid_cap", log_text, _levels(-0.3, 1.5, 0.1)))


def read_drain(log_text):
    """Bank capacitance for every code and the divider's, from the drain block's output"""
    found = dict(re.findall(r"(?m)^bank_cap\s+(\d+)\s+(\S+)\s*$", log_text))
    missing = [code for code in CODES if str(code) not in found]
    if missing:
        raise ModelError(f"drain block printed no bank capacitance for codes {missing}")
    bank = [_finite(f"bank capacitance of code {code}", found[str(code)]) for code in CODES]
    divider = re.findall(r"(?m)^divider_cap\s+(\S+)\s*$", log_text)
    if len(divider) != 1:
        raise ModelError("drain block printed no divider capacitance")
    return np.array(bank), _finite("divider capacitance", divider[0])


def read_drive(folder, vdd, vbias):
    """Gate waveform and supplies from the drive block's output"""
    folder = Path(folder)
    threshold_table = read_table(folder / "threshold.txt", 2)
    current = -threshold_table[:, 1]
    above = np.nonzero(current >= THRESHOLD_CURRENT)[0]
    if above.size == 0 or above[0] == 0:
        raise ModelError("the switch copy never reaches its threshold current in the sweep")
    k = above[0]
    fraction = (THRESHOLD_CURRENT - current[k - 1]) / (current[k] - current[k - 1])
    threshold = threshold_table[k - 1, 0] + fraction * (threshold_table[k, 0] - threshold_table[k - 1, 0])

    table = read_table(folder / "drive.txt", 12)
    time = table[:, 0]
    for column in range(2, 12, 2):
        if np.max(np.abs(table[:, column] - time)) > 1e-15:
            raise ModelError(f"{folder / 'drive.txt'}: the time columns differ")
    gate, stage_gate, clk, clk_source, i_vdd, i_vbias = (table[:, n] for n in range(1, 12, 2))
    period = 1 / CARRIER
    pvdd = measure.average_power(time, np.full_like(time, vdd), -i_vdd, CARRIER, 8)
    pbias = measure.average_power(time, np.full_like(time, vbias), -i_vbias, CARRIER, 8)
    pin = measure.average_power(time, clk, (clk_source - clk) / 50.0, CARRIER, 8)

    # one period on an even grid, from the last period of the run
    start = time[-1] - period
    grid = start + np.arange(400) * period / 400
    return Drive(time_s=grid, stage_gate_v=np.interp(grid, time, stage_gate), gate_v=np.interp(grid, time, gate),
                 supply_v=vdd, vdd_power_w=pvdd, bias_power_w=pbias, input_power_w=pin, threshold_v=threshold)


def read_blocks(folder, vdd, vbias, corner=""):
    """The model's parameters from block runs already in folder"""
    folder = Path(folder)
    for name in DECKS:
        if not (folder / name / "ngspice.log").exists():
            raise ModelError(f"{folder / name}: the {name} block has not run")
    stack = read_stack(folder / "stack", (folder / "stack" / "ngspice.log").read_text())
    bank, divider = read_drain((folder / "drain" / "ngspice.log").read_text())
    drive = read_drive(folder / "drive", vdd, vbias)
    return Blocks(stack=stack, drive=drive, bank_f=bank, divider_f=divider, network=Network.from_deck(),
                  corner=corner)


def blocks_at_corner(folder, header, netlist, vdd, vbias, corner=""):
    """Run the three block decks at the corner and read the model's parameters"""
    with ThreadPoolExecutor(3) as pool:
        list(pool.map(lambda name: run_deck(name, folder, header, netlist), DECKS))
    return read_blocks(folder, vdd, vbias, corner)


# reports

def report(blocks, points, drain_points, vdd, code=None):
    """Print the model's sweep at the corner, its Rapp fit and the loss breakdown, and return a summary"""
    supplies = sorted({supply for supply, _ in points})
    best = best_code(points, vdd)
    print(f"model parameters: stack {blocks.stack.on_resistance(vdd):.3f} ohm on at {vdd} V gate, "
          f"drain capacitance {blocks.stack.drain_cap(0.0) * 1e15:.1f} fF at 0 V and "
          f"{blocks.stack.drain_cap(vdd) * 1e15:.1f} fF at {vdd} V, switch node {blocks.stack.mid_cap(0.0) * 1e15:.1f} fF "
          f"at 0 V, bank {blocks.bank_f[0] * 1e15:.1f} to {blocks.bank_f[15] * 1e15:.1f} fF, divider "
          f"{blocks.divider_f * 1e15:.1f} fF, driver and sense {blocks.drive.vdd_power_w * 1e3:.3f} mW, bias "
          f"{blocks.drive.bias_power_w * 1e3:.3f} mW, switch threshold {blocks.drive.threshold_v * 1e3:.0f} mV")
    print(f"model sweep at {vdd} V (FLAG low where the drain at turn-on is under {TRIP_PCT:g}% of VDD):")
    print("code  pout_dbm  pae_pct  von_pct  flag")
    for number in CODES:
        point = points[(vdd, number)]
        print(f"{number:4d}  {point.pout_dbm:8.3f}  {point.pae_pct:7.2f}  {point.von_pct:7.2f}  "
              f"{'low' if point.flag_low else 'high'}")
    window = [number for number in CODES if points[(vdd, number)].flag_low]
    print(f"model FLAG-low codes: {window if window else 'none'}")
    print(f"model best-PAE code at {vdd} V: {best}")

    # best code at every supply of the sweep, as make sweep prints it for the transistors
    print("model best-PAE code against supply, driver on the same supply:")
    for supply in supplies:
        number = best_code(points, supply)
        print(f"  {supply:5.2f} V: code {number}, PAE {points[(supply, number)].pae_pct:.2f} %, "
              f"{points[(supply, number)].pout_dbm:.2f} dBm")

    # Rapp fit at the chosen code, drain supply swept with the driver at the corner's supply
    chosen = best if code is None or code < 0 else code
    drain_supplies = sorted({supply for supply, _ in drain_points})
    amplitudes = [drain_points[(supply, chosen)].amplitude_v for supply in drain_supplies]
    gain, saturation, smoothness, error = fit_rapp(drain_supplies, amplitudes)
    print(f"Rapp fit of output amplitude against drain supply at code {chosen}, driver at {vdd} V: gain "
          f"{gain:.4g} V/V, saturation {saturation:.4g} V, smoothness {smoothness:.3g}, rms error {error * 1e3:.3g} mV")
    for supply, amplitude in zip(drain_supplies, amplitudes):
        print(f"  {supply:5.2f} V: {amplitude:.4f} V model, {float(rapp(supply, gain, saturation, smoothness)):.4f} V fit")

    # loss breakdown at the chosen code
    point = points[(vdd, chosen)]
    print(f"loss breakdown at code {chosen}, {vdd} V: output {point.pout_w * 1e3:.3f} mW, feed supply "
          f"{point.feed_w * 1e3:.3f} mW")
    for name, value in point.losses_w.items():
        print(f"  {name}: {value * 1e3:.3f} mW")
    stage = sum(point.losses_w[name] for name in ("switch", "cascode", "feed", "tank", "match", "harmonics_in_load"))
    stage += point.pout_w
    print(f"  balance: feed supply less output and stage losses {(point.feed_w - stage) * 1e3:.4f} mW")
    return {"corner": blocks.corner, "vdd": vdd, "best_code": best, "window": window, "rapp_code": chosen,
            "rapp": {"gain": gain, "saturation_v": saturation, "smoothness": smoothness, "rms_error_v": error},
            "drain_sweep": [{"supply_v": supply, "amplitude_v": amplitude, "pout_dbm": drain_points[(supply, chosen)].pout_dbm}
                            for supply, amplitude in zip(drain_supplies, amplitudes)],
            "points": [{"supply_v": supply, "code": number, "pout_dbm": p.pout_dbm, "pae_pct": p.pae_pct,
                        "von_pct": p.von_pct, "amplitude_v": p.amplitude_v, "ptot_mw": p.total_w * 1e3,
                        "losses_mw": {name: value * 1e3 for name, value in p.losses_w.items()}}
                       for (supply, number), p in sorted(points.items())]}


def analyse(folder, blocks, vdd, code=None):
    """The exhaustive sweep and the report at one corner; the summary goes to model.json in folder"""
    supplies = sorted(set(SUPPLIES) | {vdd})
    print(f"model: solving {16 * len(supplies)} points to steady state", flush=True)
    points = sweep(blocks, supplies)
    chosen = code if code is not None and code >= 0 else best_code(points, vdd)
    drain_points = sweep(blocks, [supply for supply in supplies if supply != vdd], [chosen], drain_only=True)
    drain_points[(vdd, chosen)] = points[(vdd, chosen)]
    summary = report(blocks, points, drain_points, vdd, code)
    waves = solve(blocks, [chosen], [vdd], keep_waveform=True)[0].waveform
    summary["waveform"] = {name: values.tolist() for name, values in waves.items()}
    (Path(folder) / "model.json").write_text(json.dumps(summary))
    return points, summary


def evaluate(folder, header, netlist, vdd, vbias, corner="", code=None):
    """Block runs at the corner, then the sweep and the report"""
    # run the block decks one at a time, so the bench holds one core
    for name in DECKS:
        run_deck(name, folder, header, netlist)
    blocks = read_blocks(folder, vdd, vbias, corner)
    points, summary = analyse(folder, blocks, vdd, code)
    return blocks, points, summary


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vbias = float(os.environ["SIGNOFF_VBIAS"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    print(f"model at corner {corner}, {vdd} V, {os.environ.get('SIGNOFF_TEMP')} C", flush=True)
    _, points, summary = evaluate(folder / "model", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                  vdd, vbias, corner)
    best = points[(vdd, summary["best_code"])]
    print(f"model_best_code = {summary['best_code']}")
    print(f"model_best_pae_pct = {best.pae_pct:.6g}")
    print(f"model_best_pout_dbm = {best.pout_dbm:.6g}")
    print(f"model_window_codes = {len(summary['window'])}")


if __name__ == "__main__":
    sys.exit(main())
