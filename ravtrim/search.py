"""Stage operating-point search on transistors"""

import argparse
import csv
import math
import os
import random
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from ravtrim import measure

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "search"
BENCH = ROOT / "benches" / "search_stage.sp"
RECORDS = ROOT / "doc" / "records.rst"
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

CARRIER = 2.5e9
PERIOD = 1.0 / CARRIER
LOAD_OHMS = 50.0
STEADY_CYCLES = 10
QUALITY = 15.0
OMEGA = 2.0 * math.pi * CARRIER
FINGER_UM = 4.0
THRESHOLD_CURRENT = 100e-9 * FINGER_UM / 0.13
CASCODE_FINGER_UM = 6.0
UNIT_FF = 9.8
UNIT_SWITCH_UM = 2.37
SWITCH_RATED_V = 1.32
SWITCH_AIM_V = 1.25
CASCODE_RATED_V = 3.6
TRIM_RATED_V = 3.6
VON_LIMIT_PCT = 10.0
DUTY_RANGE = (0.46, 0.54)
TRIPS_PCT = (7.0, 9.0, 11.0)
CODES = range(16)

# corner name: MOS, passive and diode sections, VDD, VBIAS, temperature
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 1.2, 3.3, 27.0),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", 1.14, 3.14, 85.0),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", 1.26, 3.47, -20.0),
}
STRESS_VDD = 1.26
STRESS_TEMPS = (-20.0, 85.0)

MARK_START = ".. search table start"
MARK_END = ".. search table end"


@dataclass(frozen=True)
class Point:
    switch_um: float = 384.0
    cascode_um: float = 576.0
    drop_um: float = 40.0
    feed_um: float = 137.0
    replica_um: float = 8.0
    duty: float = 0.55
    load_ohms: float = 50.0
    excess_ohms: float = 30.0
    tank_q: float = 0.8
    feed_nh: float = 2.5
    fixed_ff: float = 0.0
    lsb_ff: float = 25.0

    def key(self):
        return tuple(round(value, 4) for value in asdict(self).values())


@dataclass(frozen=True)
class Condition:
    corner: str
    vdd: float
    vbias: float
    temp: float
    code: int


def spice_init(folder):
    """Load the kit's compiled models and keep ngspice on one thread"""
    osdi = sorted((MODELS.parent / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def nominal(corner, code):
    *_, vdd, vbias, temp = CORNERS[corner]
    return Condition(corner, vdd, vbias, temp, code)


def stress(corner, temp, code):
    vbias = CORNERS[corner][6]
    return Condition(corner, STRESS_VDD, vbias, temp, code)


# kit header

def header(condition):
    mos, res, cap, hbt, dio, *_ = CORNERS[condition.corner]
    lines = [
        f"* run at {condition.corner}, {condition.vdd} V, {condition.temp} C",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".lib {MODELS}/cornerHBT.lib {hbt}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1 method=gear reltol=1e-4 rshunt=1e12",
        f".temp {condition.temp:g}",
    ]
    return "\n".join(lines) + "\n"


# resized copies of the leaf cells

def cascode_fingers(text, count):
    """Repeat the first one-finger cascode instance count times in place of the drawn ones"""
    lines = text.split("\n")
    indices = [k for k, line in enumerate(lines) if re.match(r"(?i)XCAS\d+\s", line)]
    if not indices or indices != list(range(indices[0], indices[-1] + 1)):
        raise ValueError("pa_stage: no contiguous block of XCAS fingers")
    first = lines[indices[0]].split(None, 1)[1]
    fingers = [f"XCAS{k:03d} {first}" for k in range(count)]
    return "\n".join(lines[: indices[0]] + fingers + lines[indices[-1] + 1:])


def resize(text, changes):
    """Rewrite w=, l=, ng= on named instance lines; a change of None drops the line"""
    lines = []
    for line in text.split("\n"):
        name = line.split()[0].upper() if line.strip() else ""
        if name in changes:
            change = changes[name]
            if change is None:
                continue
            for parameter, value in change.items():
                line, count = re.subn(rf"\b{parameter}=\S+", f"{parameter}={value}", line)
                if count != 1:
                    raise ValueError(f"{name}: no {parameter}= on its line")
        lines.append(line)
    return "\n".join(lines)


def cap_side_um(capacitance_ff):
    # solve 1.5 fF/um^2 area and 0.04 fF/um edge for a square plate
    area, edge = 1.5, 0.04
    side = (-4 * edge + math.sqrt(16 * edge**2 + 4 * area * capacitance_ff)) / (2 * area)
    return round(side, 2)


def fingers(width_um, finger_um):
    return max(1, round(width_um / finger_um))


def stage_changes(point):
    switch_ng = fingers(point.switch_um, FINGER_UM)
    cascode_ng = fingers(point.cascode_um, CASCODE_FINGER_UM)
    changes = {
        "XSW": {"w": f"{switch_ng * FINGER_UM:g}u", "ng": switch_ng},
        "cascode_fingers": cascode_ng,
    }
    if point.fixed_ff > 0:
        side = cap_side_um(point.fixed_ff)
        changes["XCSH"] = {"w": f"{side:g}u", "l": f"{side:g}u"}
    else:
        changes["XCSH"] = None
    return changes


def bias_changes(point):
    replica_ng = fingers(point.replica_um, 4.0)
    return {"XRT": {"l": f"{point.feed_um:g}u"}, "XRD": {"l": f"{point.drop_um:g}u"},
            "XMR": {"w": f"{point.replica_um:g}u", "ng": replica_ng}}


def bank_changes(text, point):
    side = cap_side_um(point.lsb_ff)
    unit_switch = UNIT_SWITCH_UM * point.lsb_ff / UNIT_FF
    changes = {}
    for line in text.split("\n"):
        name = line.split()[0].upper() if line.strip() else ""
        if re.fullmatch(r"XC\d[A-H]?", name):
            changes[name] = {"w": f"{side:g}u", "l": f"{side:g}u"}
    for bit in range(4):
        width = unit_switch * 2**bit
        ng = max(1, round(width / 5.4))
        changes[f"XS{bit}"] = {"w": f"{width:.2f}u", "ng": ng}
    return changes


def driver_changes(point):
    scale = point.switch_um / 384.0
    return {
        "XMN": {"w": f"{fingers(80 * scale, 4) * 4:g}u", "ng": fingers(80 * scale, 4)},
        "XMP": {"w": f"{fingers(200 * scale, 4) * 4:g}u", "ng": fingers(200 * scale, 4)},
    }


def network_values(point):
    """Feed, tank and L-section values for the point's load, excess reactance and tank Q"""
    resistance = point.load_ohms
    tank_inductive = point.tank_q * resistance + point.excess_ohms
    tank_capacitive = point.tank_q * resistance
    values = {"lfeed": point.feed_nh * 1e-9}

    # Step 50 ohm up with a shunt C at the drain side, or down with the series L
    # merged into the tank and a shunt C at the load side.
    if resistance >= LOAD_OHMS:
        q = math.sqrt(resistance / LOAD_OHMS - 1.0)
        values["lmatch"] = max(q * LOAD_OHMS, 1e-3) / OMEGA
        values["cmatch"] = 1.0 / (OMEGA * resistance / q) if q > 1e-3 else 1e-18
        values["side"] = "drain"
    else:
        q = math.sqrt(LOAD_OHMS / resistance - 1.0)
        tank_inductive += q * resistance
        values["lmatch"] = 1e-3 / OMEGA
        values["cmatch"] = 1.0 / (OMEGA * LOAD_OHMS / q)
        values["side"] = "load"
    values["ltank"] = tank_inductive / OMEGA
    values["ctank"] = 1.0 / (OMEGA * tank_capacitive)
    return values


def network_text(point):
    values = network_values(point)
    lines = [
        ".subckt network DRAIN FEED OUT VSS",
        f"LFEED FEED feed_r {values['lfeed']:.5g}",
        f"RFEED feed_r DRAIN {OMEGA * values['lfeed'] / QUALITY:.5g}",
        f"LTANK DRAIN tank_a {values['ltank']:.5g}",
        f"RTANKL tank_a tank_b {OMEGA * values['ltank'] / QUALITY:.5g}",
        f"CTANK tank_b tank_c {values['ctank']:.5g}",
        f"RTANKC tank_c match {1 / (OMEGA * values['ctank'] * QUALITY):.5g}",
    ]
    if values["side"] == "drain":
        lines += [
            f"CMATCH match match_c {values['cmatch']:.5g}",
            f"RMATCHC match_c VSS {1 / (OMEGA * values['cmatch'] * QUALITY):.5g}",
            f"LMATCH match match_l {values['lmatch']:.5g}",
            f"RMATCHL match_l OUT {OMEGA * values['lmatch'] / QUALITY:.5g}",
        ]
    else:
        lines += [
            "RLINK match OUT 1m",
            f"CMATCH OUT match_c {values['cmatch']:.5g}",
            f"RMATCHC match_c VSS {1 / (OMEGA * values['cmatch'] * QUALITY):.5g}",
        ]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def cells_text(point):
    circuits = ROOT / "circuits"
    changes = stage_changes(point)
    stage = cascode_fingers((circuits / "pa_stage.spice").read_text(), changes.pop("cascode_fingers"))
    stage = resize(stage, changes)
    bias = resize((circuits / "cascode_bias.spice").read_text(), bias_changes(point))
    bank_text = (circuits / "trim_bank.spice").read_text()
    bank = resize(bank_text, bank_changes(bank_text, point))
    last = resize((circuits / "driver_last.spice").read_text(), driver_changes(point))
    return "\n".join([stage, bias, bank, last, network_text(point)])


def deck_text(point, condition):
    text = BENCH.read_text()
    title, body = text.split("\n", 1)
    source_ohms = 25.0 * 384.0 / point.switch_um
    body, count = re.subn(
        r"(?m)^\.param vdd=\S+ vbias=\S+ duty=\S+ edge=\S+ source_ohms=\S+$",
        f".param vdd={condition.vdd} vbias={condition.vbias} duty={point.duty} edge=30p "
        f"source_ohms={source_ohms:.4g}", body)
    body, count_code = re.subn(r"(?m)^\.param code=\S+", f".param code={condition.code}", body)
    if count != 1 or count_code != 1:
        raise RuntimeError(f"{BENCH}: parameter lines not found")
    return f"{title}\n{header(condition)}{cells_text(point)}\n{body}"


# one transient

VECTORS = ["v(out)", "v(drain)", "v(gate)", "v(xstage.mid)", "v(casg)", "i(vfeed)", "i(vvdd)", "i(vvbias)",
           "v(xbank.p0)", "v(xbank.p1)", "v(xbank.p2)", "v(xbank.p3)"]
NAMES = ["out", "drain", "gate", "mid", "casg", "i_feed", "i_vdd", "i_vbias", "p0", "p1", "p2", "p3"]

_local = threading.local()
_counter = iter(range(10**6))
_lock = threading.Lock()


def _folder():
    if not hasattr(_local, "folder"):
        with _lock:
            _local.folder = BUILD / f"worker{next(_counter)}"
        _local.folder.mkdir(parents=True, exist_ok=True)
        spice_init(_local.folder)
    return _local.folder


def threshold(path):
    table = measure.read_wrdata(path, ["i(vthd)"])
    gate, current = table["time"], -table["i(vthd)"]
    above = np.nonzero(current >= THRESHOLD_CURRENT)[0]
    if above.size == 0 or above[0] == 0:
        raise measure.MeasureError("switch threshold outside the sweep")
    k = above[0]
    fraction = (THRESHOLD_CURRENT - current[k - 1]) / (current[k] - current[k - 1])
    return float(gate[k - 1] + fraction * (gate[k] - gate[k - 1]))


def duty_at(time_axis, gate, level, cycles):
    start = time_axis[-1] - cycles * PERIOD
    crossing = np.nonzero((gate[:-1] < level) != (gate[1:] < level))[0]
    instants = time_axis[crossing] + (level - gate[crossing]) / (gate[crossing + 1] - gate[crossing]) * (
        time_axis[crossing + 1] - time_axis[crossing])
    rising = gate[crossing + 1] >= level
    on_times = [t for t, r in zip(instants, rising) if r and t >= start]
    widths = []
    for t in on_times:
        falls = instants[(~rising) & (instants > t)]
        if falls.size:
            widths.append(falls[0] - t)
    return float(np.mean(widths) / PERIOD) if widths else math.nan


def figures(folder, point, condition, driver):
    vdd = condition.vdd
    vth = threshold(folder / "threshold.txt")
    table = measure.read_wrdata(folder / "stage.txt", VECTORS)
    t = table["time"]
    wave = {name: table[vector] for name, vector in zip(NAMES, VECTORS)}
    flat = np.full_like(t, vdd)

    # power over whole steady cycles
    pout = measure.load_power(t, wave["out"], LOAD_OHMS, CARRIER, STEADY_CYCLES)
    pfeed = measure.average_power(t, flat, -wave["i_feed"], CARRIER, STEADY_CYCLES)
    plast = measure.average_power(t, flat, -wave["i_vdd"], CARRIER, STEADY_CYCLES)
    pbias = measure.average_power(t, np.full_like(t, condition.vbias), -wave["i_vbias"], CARRIER, STEADY_CYCLES)
    pdriver = plast * (1.0 + driver["chain_ratio"])
    pin = driver["pin_w"]
    supplies = [pfeed, pdriver, pbias]
    pae = measure.pae_percent(pout, pin, supplies)

    # drain and switch node at turn-on
    drain_on = measure.turn_on_voltages(t, wave["drain"], wave["gate"], vth, CARRIER, STEADY_CYCLES)
    mid_on = measure.turn_on_voltages(t, wave["mid"], wave["gate"], vth, CARRIER, STEADY_CYCLES)

    # stress from rest over the whole run
    zero = np.zeros_like(t)
    off_bits = [bit for bit in range(4) if not (condition.code >> bit) & 1]
    plates = [measure.peak_difference(t, wave[f"p{bit}"], zero) for bit in off_bits]
    start = t[-1] - STEADY_CYCLES * PERIOD
    return {
        "pout_dbm": 10 * math.log10(max(pout, 1e-12) * 1e3),
        "pae_pct": pae,
        "drain_eff_pct": 100 * pout / pfeed if pfeed > 0 else math.nan,
        "pfeed_mw": pfeed * 1e3,
        "pdriver_mw": pdriver * 1e3,
        "pbias_mw": pbias * 1e3,
        "ptot_mw": sum(supplies) * 1e3,
        "current_ma": sum(supplies) / vdd * 1e3,
        "von_signed_pct": 100 * float(np.max(drain_on)) / vdd,
        "von_pct": 100 * float(np.max(np.abs(drain_on))) / vdd,
        "mid_on_pct": 100 * float(np.max(np.abs(mid_on))) / vdd,
        "duty_th": duty_at(t, wave["gate"], vth, STEADY_CYCLES),
        "vth_mv": vth * 1e3,
        "casg_v": float(np.mean(wave["casg"][t >= start])),
        "vds_switch_v": measure.peak_difference(t, wave["mid"], zero),
        "vds_cascode_v": measure.peak_difference(t, wave["drain"], wave["mid"]),
        "vds_trim_v": max(plates) if plates else 0.0,
    }


def simulate(point, condition, driver):
    folder = _folder()
    for name in ("stage.txt", "threshold.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck_text(point, condition))
    started = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    text = (folder / "ngspice.log").read_text(errors="replace")
    problems = [line.strip() for line in text.split("\n")
                if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|fatal", line)]
    row = {**asdict(point), **asdict(condition), "seconds": round(seconds, 1), "error": ""}
    if done.returncode != 0 or problems:
        row["error"] = (problems[:1] or [f"exit {done.returncode}"])[0][:80]
        return row
    try:
        row.update(figures(folder, point, condition, driver))
    except measure.MeasureError as error:
        row["error"] = str(error)[:80]
    return row


# driver chain calibration

CALIBRATION = """driver chain calibration
{header}.include {circuits}/driver_chain.spice
.include {circuits}/driver_last.spice
.include {circuits}/timing_replica.spice
.include {circuits}/pa_stage.spice
.include {circuits}/cascode_bias.spice
VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}
VFEED feed 0 {vdd}
VVBIAS vbias 0 {vbias}
VCLK clks 0 pulse(0 {vdd} 0.5n 30p 30p 170p 400p)
RCLK clks clk 50
XCHAIN clk phb ph vin_last vddc 0 driver_chain
XLAST vin_last gate vddl 0 driver_last
XREP ph sample vddc 0 timing_replica
XLVL vin_last 0 cparasitic c=5f
XLS sample 0 cparasitic c=60f
Xstage drain gate casg 0 pa_stage
Xbias vbias casg 0 cascode_bias
RFEED feed drain 60
.options method=gear reltol=1e-4
.save v(clk) v(clks) i(vddc) i(vddl) v(vin_last) v(gate)
.control
set num_threads=1
tran 1p 12n 0 1p
wrdata calibration.txt v(clk) v(clks) i(vddc) i(vddl) v(vin_last) v(gate)
.endc
.end
"""


def calibrate(corner):
    """Chain and replica power against driver_last's, and the clock input power"""
    condition = nominal(corner, 8)
    folder = BUILD / f"calibration_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    (folder / "run.sp").write_text(CALIBRATION.format(
        header=header(condition), circuits=ROOT / "circuits", vdd=condition.vdd, vbias=condition.vbias))
    with open(folder / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    names = ["v(clk)", "v(clks)", "i(vddc)", "i(vddl)", "v(vin_last)", "v(gate)"]
    table = measure.read_wrdata(folder / "calibration.txt", names)
    t = table["time"]
    flat = np.full_like(t, condition.vdd)
    chain = measure.average_power(t, flat, -table["i(vddc)"], CARRIER, STEADY_CYCLES)
    last = measure.average_power(t, flat, -table["i(vddl)"], CARRIER, STEADY_CYCLES)
    clock_current = (table["v(clks)"] - table["v(clk)"]) / 50.0
    pin = measure.average_power(t, table["v(clk)"], clock_current, CARRIER, STEADY_CYCLES)
    return {"corner": corner, "chain_mw": chain * 1e3, "last_mw": last * 1e3, "pin_w": pin,
            "chain_ratio": chain / last}


# stack current at the chosen bias

STACK_DC = """stack current against drain voltage
{header}{cells}
VVBIAS vbias 0 {vbias}
VGATE gate 0 {vdd}
VDRAIN drain 0 0
Xstage drain gate casg 0 pa_stage
Xbias vbias casg 0 cascode_bias
.options method=gear reltol=1e-4
.control
set num_threads=1
dc VDRAIN 0 1.2 0.01
wrdata stack.txt i(vdrain) v(xstage.mid) v(casg)
.endc
.end
"""


def stack_current(point, corner="tt"):
    """Stack current with the switch fully on, at drain 0.3, 0.6 and 1.2 V, and the switch node there"""
    condition = nominal(corner, 0)
    folder = BUILD / f"stack_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    (folder / "run.sp").write_text(STACK_DC.format(header=header(condition), cells=cells_text(point),
                                                   vbias=condition.vbias, vdd=condition.vdd))
    with open(folder / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    table = measure.read_wrdata(folder / "stack.txt", ["i(vdrain)", "v(xstage.mid)", "v(casg)"])
    drain, current = table["time"], -table["i(vdrain)"]
    result = {"casg_v": float(table["v(casg)"][0])}
    for level in (0.3, 0.6, 1.2):
        result[f"current_{level:g}_ma"] = float(np.interp(level, drain, current)) * 1e3
        result[f"mid_{level:g}_v"] = float(np.interp(level, drain, table["v(xstage.mid)"]))
    return result


# runs in a pool, logged as they finish

class Log:
    def __init__(self, path):
        self.path = path
        self.rows = []
        self.lock = threading.Lock()
        path.parent.mkdir(parents=True, exist_ok=True)
        path.unlink(missing_ok=True)

    def add(self, step, row):
        row = {"step": step, **row}
        with self.lock:
            self.rows.append(row)
            with open(self.path, "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=_fields(self.rows), extrasaction="ignore")
                writer.writeheader()
                writer.writerows(self.rows)
            count = len(self.rows)
        print(f"[{count:4d}] {step:8s} {_summary(row)}", flush=True)
        return row


def _fields(rows):
    fields = []
    for row in rows:
        fields += [key for key in row if key not in fields]
    return fields


def _summary(row):
    text = (f"sw {row['switch_um']:.0f} cas {row['cascode_um']:.0f} rep {row['replica_um']:.0f} "
            f"drop {row['drop_um']:.0f} "
            f"D {row['duty']:.2f} R {row['load_ohms']:.0f} X {row['excess_ohms']:.0f} Q {row['tank_q']:.2f} "
            f"Lf {row['feed_nh']:.1f} Cf {row['fixed_ff']:.0f} lsb {row['lsb_ff']:.0f} | {row['corner']} "
            f"{row['vdd']:.2f} V {row['temp']:+.0f} C code {row['code']:2d} | ")
    if row["error"]:
        return text + "failed: " + row["error"]
    return text + (f"{row['pout_dbm']:5.2f} dBm PAE {row['pae_pct']:5.1f}% von {row['von_signed_pct']:6.1f}% "
                   f"mid {row['mid_on_pct']:5.1f}% | sw {row['vds_switch_v']:.3f} cas {row['vds_cascode_v']:.2f} "
                   f"trim {row['vds_trim_v']:.2f} V")


def _value(text):
    try:
        return float(text)
    except ValueError:
        return text


def load_rows(path):
    """Rows of an earlier points.csv by (point, condition), for --reuse"""
    rows = {}
    if not path.exists():
        return rows
    with open(path, newline="") as handle:
        for raw in csv.DictReader(handle):
            row = {key: _value(value) for key, value in raw.items() if key != "step"}
            row["error"] = raw["error"]
            row["corner"] = raw["corner"]
            row["code"] = int(float(raw["code"]))
            point = Point(**{name: row[name] for name in asdict(REFERENCE)})
            condition = Condition(row["corner"], row["vdd"], row["vbias"], row["temp"], row["code"])
            rows[(point.key(), condition)] = row
    return rows


class Runner:
    def __init__(self, workers, log, drivers, budget, earlier=None):
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.log = log
        self.drivers = drivers
        self.budget = budget
        self.used = 0
        self.cache = {}
        self.earlier = earlier or {}

    def run(self, step, jobs):
        """Simulate (point, condition) jobs; rows come back in job order"""
        todo = []
        for point, condition in jobs:
            key = (point.key(), condition)
            if key not in self.cache and key not in [k for k, _, _ in todo]:
                todo.append((key, point, condition))
        if self.used + len(todo) > self.budget:
            todo = todo[: max(0, self.budget - self.used)]
        self.used += len(todo)

        def one(item):
            key, point, condition = item
            row = self.earlier.get(key) or simulate(point, condition, self.drivers[condition.corner])
            self.cache[key] = self.log.add(step, row)

        list(self.pool.map(one, todo))
        return [self.cache.get((point.key(), condition)) for point, condition in jobs]


def ok(row):
    return row is not None and not row["error"]


# trim procedure on a code sweep

def procedure(sweep, trip_pct):
    """Least supply current among FLAG-low codes whose upper neighbour is low, an exact tie to the lower code"""
    low = {code for code, row in sweep.items() if ok(row) and row["von_signed_pct"] < trip_pct}
    candidates = [code for code in sorted(low) if code + 1 in low]
    if not candidates:
        return None
    return min(candidates, key=lambda code: (sweep[code]["current_ma"], code))


def windows(flags):
    """Runs of FLAG-low codes"""
    runs, current = [], []
    for code in CODES:
        if flags.get(code) is False:
            current.append(code)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    return runs


def trim_figures(sweep):
    """Procedure, window and best-PAE code of one corner's full code sweep"""
    good = {code: row for code, row in sweep.items() if ok(row)}
    if len(good) < len(CODES):
        return {"trim_ok": False, "window_ok": False, "code_ok": False, "note": "runs failed"}
    best = max(CODES, key=lambda code: good[code]["pae_pct"])
    result = {"best_code": best, "codes": {}, "windows": {}}

    # The window must give a code under 10% of VDD for any trip from 7 to 11%,
    # hold three codes, end below code 15 and, if V-shaped, start at code 0.
    window_ok = code_ok = True
    for trip in TRIPS_PCT:
        flags = {code: good[code]["von_signed_pct"] >= trip for code in CODES}
        code = procedure(good, trip)
        runs = windows(flags)
        result["codes"][trip] = code
        result["windows"][trip] = runs
        if code is None or good[code]["von_pct"] >= VON_LIMIT_PCT:
            window_ok = False
        if len(runs) != 1 or len(runs[0]) < 3 or not flags[15]:
            window_ok = False
        if flags[0] and runs and runs[0][0] != 0:
            window_ok = False
        if code is None or abs(code - best) > 1:
            code_ok = False
    monotonic = True
    for trip in TRIPS_PCT:
        flags = [good[code]["von_signed_pct"] >= trip for code in CODES]
        if flags[0] or not flags[15] or any(a and not b for a, b in zip(flags, flags[1:])):
            monotonic = False
    result.update(trim_ok=window_ok and code_ok, window_ok=window_ok, code_ok=code_ok, monotonic=monotonic)
    return result


# search steps

SWEEP_CODES = (0, 8, 15)
LEVELS = {
    "drop_um": (32.0, 38.0, 44.0, 50.0),
    "load_ohms": (25.0, 35.0, 50.0, 70.0, 100.0),
    "excess_ohms": (0.0, 40.0, 80.0, 120.0, 160.0),
    "tank_q": (0.8, 1.2, 2.0),
    "feed_nh": (2.5, 4.0, 6.0, 9.0),
    "fixed_ff": (0.0, 60.0, 120.0, 200.0),
}
DROP_STEP_UM = 4.0
CASCODE_AIM_V = 3.5

# The drawn stack and driver are kept: the search moves the bias, the network,
# the fixed shunt and the bank around them.
REFERENCE = Point(switch_um=192.0, cascode_um=864.0, drop_um=28.0, feed_um=137.0, replica_um=8.0, duty=0.45,
                  load_ohms=25.0, excess_ohms=160.0, tank_q=1.2, feed_nh=4.0, fixed_ff=120.0, lsb_ff=9.8)
SCREEN = ("ff", -20.0, 0)
RESET_CODE = 8
HARDEN_ROUNDS = 2


def stress_jobs(point, codes):
    return [(point, stress(corner, temp, codes[corner])) for corner in CORNERS for temp in STRESS_TEMPS]


def worst_stress(rows):
    if not all(ok(row) for row in rows):
        return None
    return {name: max(row[name] for row in rows) for name in ("vds_switch_v", "vds_cascode_v", "vds_trim_v")}


def stress_ok(worst, switch_limit=SWITCH_RATED_V):
    return (worst is not None and worst["vds_switch_v"] <= switch_limit
            and worst["vds_cascode_v"] <= CASCODE_RATED_V and worst["vds_trim_v"] <= TRIM_RATED_V)


def sweep_score(rows, screen_row):
    """Stress screen at ff and -20 C first, then ZVS codes at tt by PAE, else the nearest approach"""
    good = [row for row in rows if ok(row)]
    if not good:
        return (0, 0, -1e9, -1e9)
    screen = int(stress_ok(worst_stress([screen_row])))
    zvs = [row for row in good if row["von_pct"] < VON_LIMIT_PCT]
    if zvs:
        return (screen, 1, max(row["pae_pct"] for row in zvs), max(row["pout_dbm"] for row in zvs))
    return (screen, 0, -min(row["von_pct"] for row in good), max(row["pae_pct"] for row in good))


def coarse(runner, step, points):
    """Coarse code sweep at tt and the stress screen, code 0 at ff, 1.26 V and -20 C"""
    corner, temp, code = SCREEN
    jobs = []
    for point in points:
        jobs += [(point, nominal("tt", code)) for code in SWEEP_CODES] + [(point, stress(corner, temp, code))]
    rows = runner.run(step, jobs)
    size = len(SWEEP_CODES) + 1
    scored = []
    for index, point in enumerate(points):
        chunk = rows[index * size:(index + 1) * size]
        if any(row is None for row in chunk):
            continue
        scored.append((sweep_score(chunk[:-1], chunk[-1]), point, chunk[:-1], chunk[-1]))
    return scored


def sample(count, seed):
    generator = random.Random(seed)
    names = list(LEVELS)

    # stratify each variable over the count, then shuffle, as a Latin hypercube
    columns = {}
    for name in names:
        levels = LEVELS[name]
        column = [levels[k * len(levels) // count] for k in range(count)]
        generator.shuffle(column)
        columns[name] = column
    return [replace(REFERENCE, **{name: columns[name][k] for name in names}) for k in range(count)]


def neighbours(point):
    result = []
    for name, levels in LEVELS.items():
        unique = sorted(set(levels))
        value = getattr(point, name)
        if value not in unique:
            continue
        index = unique.index(value)
        for step in (-1, 1):
            if 0 <= index + step < len(unique):
                result.append(replace(point, **{name: unique[index + step]}))
    return result


def finalist(runner, point):
    """Full code sweeps at every corner, then the stress rows at each corner's trimmed code"""
    jobs = [(point, nominal(corner, code)) for corner in CORNERS for code in CODES]
    rows = runner.run("final", jobs)
    sweeps = {corner: {code: rows[k * 16 + code] for code in CODES} for k, corner in enumerate(CORNERS)}
    trims = {corner: trim_figures(sweeps[corner]) for corner in CORNERS}
    codes = {}
    for corner in CORNERS:
        code = trims[corner].get("codes", {}).get(9.0)
        codes[corner] = code if code is not None else trims[corner].get("best_code", 8)
    stress_rows = runner.run("stress", stress_jobs(point, codes))
    return {"point": point, "sweeps": sweeps, "trims": trims, "codes": codes, "stress": stress_rows,
            "worst": worst_stress(stress_rows)}


def hard_switched(runner, point, code):
    """Stress rows and output at every corner at one code, in the form that rank reads"""
    stress_rows = runner.run("hard", stress_jobs(point, {corner: code for corner in CORNERS}))
    nominal_rows = runner.run("hard", [(point, nominal(corner, code)) for corner in CORNERS])
    return {"point": point, "code": code, "stress": stress_rows, "worst": worst_stress(stress_rows),
            "nominal": dict(zip(CORNERS, nominal_rows)), "codes": {corner: code for corner in CORNERS},
            "sweeps": {corner: {code: row} for corner, row in zip(CORNERS, nominal_rows)},
            "trims": {corner: {} for corner in CORNERS}}


def hard_neighbours(point):
    """One step of every variable, and two steps up in CASG and the fixed shunt past the sampled levels"""
    trials = neighbours(point)
    trials += [replace(point, drop_um=point.drop_um + DROP_STEP_UM * k) for k in (1, 2)]
    trials.append(replace(point, fixed_ff=point.fixed_ff + 80.0))
    trials.append(replace(point, tank_q=max(0.4, point.tank_q - 0.4)))
    unique = {}
    for trial in trials:
        unique.setdefault(trial.key(), trial)
    return list(unique.values())


def rank(result):
    """Stress rows, duty, then the corners where the trim works, then PAE and output power at tt

    Rule 2 is counted corner by corner: a working trim, then a working window,
    then a monotonic flag.
    """
    stress_pass = stress_ok(result["worst"])
    duties = [row["duty_th"] for sweep in result["sweeps"].values() for row in sweep.values() if ok(row)]
    duty_pass = bool(duties) and DUTY_RANGE[0] <= min(duties) and max(duties) <= DUTY_RANGE[1]
    trims = sum(bool(result["trims"][corner].get("trim_ok")) for corner in CORNERS)
    working = sum(bool(result["trims"][corner].get("window_ok")) for corner in CORNERS)
    monotonic = sum(bool(result["trims"][corner].get("monotonic")) for corner in CORNERS)
    code = result["codes"]["tt"]
    tt = result["sweeps"]["tt"][code]
    pae = tt["pae_pct"] if ok(tt) else -1e9
    pout = tt["pout_dbm"] if ok(tt) else -1e9
    return (stress_pass, duty_pass, trims, working, monotonic, round(pae, 3), round(pout, 3))


def choose(finals):
    """Stress rows first, then a working trim corner by corner, then PAE and output power"""
    return max(finals, key=rank), rank


def best_rows(rows):
    tt = [row for row in rows if row.get("corner") == "tt" and row.get("vdd") == 1.2 and ok(row)]
    zvs = [row for row in tt if row["von_pct"] < VON_LIMIT_PCT]
    return {
        "power": max(tt, key=lambda row: row["pout_dbm"]) if tt else None,
        "zvs_power": max(zvs, key=lambda row: row["pout_dbm"]) if zvs else None,
        "zvs_pae": max(zvs, key=lambda row: row["pae_pct"]) if zvs else None,
        "pae": max(tt, key=lambda row: row["pae_pct"]) if tt else None,
    }


def main(argv=None):
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--count", type=int, default=24, help="points of the sampled tt step")
    parser.add_argument("--refine", type=int, default=3, help="best points whose neighbours are run")
    parser.add_argument("--neighbours", type=int, default=2)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--budget", type=int, default=250, help="most transients in all")
    parser.add_argument("--no-records", action="store_true")
    parser.add_argument("--reuse", action="store_true",
                        help="take runs from the last points.csv, to redo the ranking and records without ngspice")
    args = parser.parse_args(argv)
    workers = min(args.workers, 4)
    command = f"make search COUNT={args.count} WORKERS={workers}"
    if args.reuse:
        command += "`` and then ``python3 -m ravtrim.search --reuse"
    started = time.monotonic()

    # calibrate the driver chain at each corner
    print("step 0: driver chain against driver_last", flush=True)
    drivers = {corner: calibrate(corner) for corner in CORNERS}
    for corner, driver in drivers.items():
        print(f"  {corner}: chain and replica {driver['chain_mw']:.2f} mW, driver_last {driver['last_mw']:.2f} mW, "
              f"clock input {driver['pin_w'] * 1e3:.3f} mW", flush=True)

    earlier = load_rows(BUILD / "points.csv") if args.reuse else {}
    log = Log(BUILD / "points.csv")
    runner = Runner(workers, log, drivers, args.budget, earlier)

    # sample the space at tt with coarse code sweeps and the stress screen
    print(f"step 1: {args.count} sampled points at tt, codes {SWEEP_CODES}, and code 0 at ff, 1.26 V, -20 C",
          flush=True)
    scored = coarse(runner, "sample", [REFERENCE] + sample(args.count, args.seed))

    # run neighbours of the best points
    print(f"step 2: neighbours of the best {args.refine} points", flush=True)
    generator = random.Random(args.seed + 1)
    scored.sort(key=lambda item: item[0], reverse=True)
    seen = {point.key() for _, point, _, _ in scored}
    extra = []
    for _, point, _, _ in scored[: args.refine]:
        options = [candidate for candidate in neighbours(point) if candidate.key() not in seen]
        generator.shuffle(options)
        for candidate in options[: args.neighbours]:
            seen.add(candidate.key())
            extra.append(candidate)
    scored += coarse(runner, "refine", extra)
    scored.sort(key=lambda item: item[0], reverse=True)

    # best point with the drawn bank at every corner
    print("step 3: the best point at every corner", flush=True)
    finals = []
    if scored:
        _, point, rows, _ = scored[0]
        result = finalist(runner, point)
        finals.append(result)

        # Move CASG against the cascode row at ff at the code that the procedure
        # returns there: one drop step down when the row fails, one up when it
        # holds with margin and the switch node has room.
        ff = [row for row in result["stress"] if ok(row) and row["corner"] == "ff"]
        if ff:
            cascode = max(row["vds_cascode_v"] for row in ff)
            switch = max(row["vds_switch_v"] for row in ff)
            step = 0.0
            if cascode > CASCODE_RATED_V and switch < SWITCH_RATED_V - 0.1:
                step = DROP_STEP_UM
            elif cascode < CASCODE_AIM_V - 0.2 and switch < SWITCH_RATED_V - 0.15:
                step = DROP_STEP_UM
            elif switch > SWITCH_RATED_V:
                step = -DROP_STEP_UM
            if step and runner.used + 54 <= runner.budget:
                print(f"  CASG step: cascode {cascode:.2f} V, switch node {switch:.3f} V at ff, drop "
                      f"{result['point'].drop_um:g} -> {result['point'].drop_um + step:g} um", flush=True)
                finals.append(finalist(runner, replace(result["point"], drop_um=result["point"].drop_um + step)))

    # best hard-switched point under the stress screen, at every corner
    # No code of such a point reads FLAG low, so the part keeps the reset code,
    # and its rows are run there.
    print("step 4: the most output power under the stress screen, at every corner", flush=True)
    screened = [item for item in scored if item[0][0]]
    hard = None
    if screened:
        _, point, rows, _ = max(screened, key=lambda item: max(row["pout_dbm"] for row in item[2] if ok(row)))
        hard = hard_switched(runner, point, RESET_CODE)

    # refine the hard-switched point on PAE at ss, its worst corner
    refined = None
    current = hard
    for round_number in range(1, HARDEN_ROUNDS + 1):
        if current is None or not ok(current["nominal"]["ss"]):
            break
        print(f"step 5, round {round_number}: neighbours of the hard-switched point at ss, then the best at every "
              "corner", flush=True)
        trials = hard_neighbours(current["point"])
        rows = runner.run("harden", [(trial, nominal("ss", RESET_CODE)) for trial in trials])
        scored_trials = [(row["pae_pct"], trial) for trial, row in zip(trials, rows) if ok(row)]
        if not scored_trials or max(scored_trials)[0] <= current["nominal"]["ss"]["pae_pct"]:
            break
        current = refined = hard_switched(runner, max(scored_trials)[1], RESET_CODE)

    # A finalist without a working window at any corner ties with the
    # hard-switched points on rule 2, so PAE decides between them.
    candidates = finals + [result for result in (hard, refined) if result is not None]
    chosen, rank_of = choose(candidates) if candidates else (None, None)
    stack = stack_current(chosen["point"]) if chosen else None

    # report
    best = best_rows(log.rows)
    summary = {"command": command, "points": len({tuple(row[k] for k in asdict(REFERENCE)) for row in log.rows}),
               "transients": len(log.rows), "minutes": (time.monotonic() - started) / 60,
               "ngspice_minutes": sum(row.get("seconds", 0.0) for row in log.rows) / 60, "workers": workers,
               "scored": scored, "finals": finals, "chosen": chosen, "hard": hard, "refined": refined, "best": best,
               "drivers": drivers, "stack": stack}
    print_summary(summary, rank_of)
    if not args.no_records:
        write_records(summary)
    return 0


# summary and records

VARIABLES = [("switch_um", "Switch (um)", "{:.0f}"), ("cascode_um", "Cascode (um)", "{:.0f}"),
             ("replica_um", "Replica (um)", "{:.0f}"), ("drop_um", "Drop (um)", "{:.0f}"), ("duty", "Duty in", "{:.2f}"), ("load_ohms", "R (ohm)", "{:.0f}"),
             ("excess_ohms", "X (ohm)", "{:.0f}"), ("tank_q", "Tank Q", "{:.1f}"), ("feed_nh", "Feed (nH)", "{:.1f}"),
             ("fixed_ff", "Fixed (fF)", "{:.0f}"), ("lsb_ff", "LSB (fF)", "{:.1f}")]


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def _point_cells(point):
    values = asdict(point)
    return [fmt.format(values[name]) for name, _, fmt in VARIABLES]


def _row_text(row):
    if row is None:
        return "none"
    return (f"{row['pout_dbm']:.2f} dBm, PAE {row['pae_pct']:.1f}%, drain {row['von_signed_pct']:.1f}% and switch "
            f"node {row['mid_on_pct']:.1f}% of VDD at turn-on, switch-node peak {row['vds_switch_v']:.3f} V "
            f"at 1.2 V (switch {row['switch_um']:.0f} um, cascode {row['cascode_um']:.0f} um, R {row['load_ohms']:.0f} "
            f"ohm, X {row['excess_ohms']:.0f} ohm, duty in {row['duty']:.2f}, code {row['code']})")


def _window_text(trim):
    if "windows" not in trim:
        return "runs failed"
    parts = []
    for trip in TRIPS_PCT:
        runs = trim["windows"][trip]
        parts.append(f"{trip:.0f}%: " + (", ".join(f"{r[0]}-{r[-1]}" for r in runs) if runs else "none"))
    return "; ".join(parts)


def corner_rows(result):
    rows = []
    for corner in CORNERS:
        trim = result["trims"][corner]
        code = result["codes"][corner]
        row = result["sweeps"][corner][code]
        if not ok(row):
            rows.append([corner, str(code), "failed"] + [""] * 7)
            continue
        codes = trim.get("codes", {})
        procedure_codes = "/".join("none" if codes.get(t) is None else str(codes.get(t)) for t in TRIPS_PCT)
        rows.append([corner, procedure_codes, str(trim.get("best_code", "")), f"{row['pout_dbm']:.2f}",
                     f"{row['pae_pct']:.1f}", f"{row['von_signed_pct']:.1f}", f"{row['mid_on_pct']:.1f}",
                     f"{row['duty_th'] * 100:.1f}", _window_text(trim),
                     "yes" if trim.get("monotonic") else "no"])
    return rows


CORNER_HEADER = ["Corner", "Procedure code (7/9/11% trip)", "Best-PAE code", "Output (dBm)", "PAE (%)",
                 "Drain at turn-on (% VDD)", "Switch node at turn-on (% VDD)", "Duty at threshold (%)",
                 "FLAG-low codes by trip", "Monotonic"]


def stress_rows(result):
    rows = []
    for row in result["stress"]:
        if not ok(row):
            rows.append([row["corner"] if row else "?", "", "failed", "", "", ""])
            continue
        rows.append([row["corner"], f"{row['temp']:+.0f}", str(row["code"]), f"{row['vds_switch_v']:.3f}",
                     f"{row['vds_cascode_v']:.2f}", f"{row['vds_trim_v']:.2f}"])
    return rows


STRESS_HEADER = ["Corner", "Temperature (C)", "Code", "Switch node peak (V)", "Cascode VDS peak (V)",
                 "Off trim switch peak (V)"]


def print_summary(summary, rank):
    print(f"\n{summary['points']} points, {summary['transients']} transients in {summary['minutes']:.1f} minutes")
    for label, key in (("best output power (any switching)", "power"), ("best output power with ZVS", "zvs_power"),
                       ("best PAE with ZVS", "zvs_pae"), ("best PAE", "pae")):
        print(f"{label}: {_row_text(summary['best'][key])}")
    hard = summary["hard"]
    if hard is not None:
        print(f"hard-switched: {asdict(hard['point'])} code {hard['code']}, worst stress {hard['worst']}")
        for corner, row in hard["nominal"].items():
            print(f"  {corner}: {_row_text(row) if ok(row) else 'failed'}")
    chosen = summary["chosen"]
    if chosen is None:
        print("no finalist")
        return
    print(f"chosen: {asdict(chosen['point'])}, rank {rank(chosen)}")
    print(f"stack with the switch on at tt: {summary['stack']}")
    if chosen in summary["finals"]:
        for row in corner_rows(chosen):
            print("  " + " | ".join(row))
    for row in stress_rows(chosen):
        print("  stress " + " | ".join(row))


def records_text(summary):
    chosen = summary["chosen"]
    lines = [
        f"This section is generated by ``{summary['command']}`` (ravtrim/search.py on benches/search_stage.sp) "
        "and is rewritten on every run. Every figure is from the schematic, on transistors, with the cascode "
        "written as one-finger instances, the real cascode_bias on VBIAS, the trim bank at its code with its "
        "gates driven to 0 or VBIAS through 10 kohm, driver_last driven by a 30 ps pulse through the "
        "predriver's resistance, and the Q 15 network. The bench has no ZVS divider, which adds about 39 fF "
        "at the drain on the whole circuit. The chain and replica are not simulated at each point: their "
        "power is added in proportion to driver_last's, from one calibration run of the real chain at each "
        "corner, and the clock input power is taken from the same run. Every run starts at rest with GATE low "
        "and holds one stretched off phase. The drawn switch (192 um), cascode (864 um) and driver are kept, "
        "and the search moves the replica drop (CASG), the drain load, the excess reactance, the tank's loaded "
        "Q, the feed inductor and the fixed shunt. The bank is the drawn one (2.5 um units, about 9.8 fF "
        "each on the schematic).",
        "",
        f"The search ran {summary['points']} points and {summary['transients']} transients of 24 ns, "
        f"{summary['ngspice_minutes']:.0f} minutes of ngspice time on one thread each, spread over "
        f"{summary['workers']} workers. Every run is listed in build/search/points.csv. A run with --reuse takes "
        "the runs of the last points.csv and simulates only what they lack.",
        "",
        "Sampled points",
        "^^^^^^^^^^^^^^",
        "",
        f"Each point was run at codes {', '.join(map(str, SWEEP_CODES))} at tt and at code 0 at ff, 1.26 V and "
        "-20 C, where the cascode and the off trim switches peak highest. Points that hold every stress row "
        "there rank first, then points with a code under 10% of VDD at turn-on rank by PAE, and the rest by "
        "their lowest drain at turn-on. The code shown is the best one by the same rule.",
        "",
    ]
    rows = []
    for score, point, chunk, screen in summary["scored"][:16]:
        good = [row for row in chunk if ok(row)]
        if not good:
            continue
        zvs = [row for row in good if row["von_pct"] < VON_LIMIT_PCT]
        row = max(zvs, key=lambda r: r["pae_pct"]) if zvs else min(good, key=lambda r: r["von_pct"])
        peaks = (f"{screen['vds_switch_v']:.2f} / {screen['vds_cascode_v']:.2f} / {screen['vds_trim_v']:.2f}"
                 if ok(screen) else "failed")
        rows.append(_point_cells(point) + [f"{row['casg_v']:.3f}", str(row["code"]), f"{row['pout_dbm']:.2f}",
                                           f"{row['pae_pct']:.1f}", f"{row['von_signed_pct']:.1f}",
                                           f"{row['mid_on_pct']:.1f}", peaks])
    lines += [_table([label for _, label, _ in VARIABLES] + ["CASG at tt (V)", "Code", "Output (dBm)", "PAE (%)",
                     "Drain at turn-on (% VDD)", "Switch node at turn-on (% VDD)",
                     "Switch node / cascode / trim peak at ff, -20 C (V)"], rows), ""]

    lines += ["Finalists", "^^^^^^^^^", "",
              "The best point by that ranking was run at all 16 codes at tt, ss and ff and at 1.26 V at both temperature ends of every corner at that "
              "corner's trimmed code (9% trip). Its replica drop is moved one step and the point run again in "
              f"full where the cascode row at ff at that code fails with the switch node 0.1 V under its row, or "
              f"holds with more than 0.2 V under {CASCODE_AIM_V} V and the switch node 0.15 V under its row, or "
              "where the switch-node row fails. The procedure codes are given for trips at 7, 9 and 11% of VDD. "
              "Figures are at the 9% code, or at the best-PAE code where no code qualifies.", ""]
    if len(summary["finals"]) == 1 and summary["finals"][0]["worst"] is not None:
        ff = [row for row in summary["finals"][0]["stress"] if ok(row) and row["corner"] == "ff"]
        lines += [f"The first finalist peaked at {max(row['vds_cascode_v'] for row in ff):.2f} V on the cascode "
                  f"and {max(row['vds_switch_v'] for row in ff):.3f} V on the switch node at ff, so its drop "
                  "was kept.", ""]
    for index, result in enumerate(summary["finals"], 1):
        point = result["point"]
        lines += [f"Finalist {index}: " + ", ".join(f"{label} {fmt.format(getattr(point, name))}"
                                                    for name, label, fmt in VARIABLES) + ".", ""]
        lines += [_table(CORNER_HEADER, corner_rows(result)), ""]
        lines += [_table(STRESS_HEADER, stress_rows(result)), ""]
    if chosen is not None:
        name = ("The hard-switched point below" if chosen is summary["hard"]
                else "The refined hard-switched point below" if chosen is summary["refined"]
                else f"Finalist {summary['finals'].index(chosen) + 1}")
        lines += [f"{name} is chosen. The candidates rank first on the stress rows, then on a GATE duty "
                  f"at the switch threshold inside {DUTY_RANGE[0]:.0%} to {DUTY_RANGE[1]:.0%} at every corner, "
                  "then on the number of corners where the trim works in full (window and code within one LSB of "
                  "the best-PAE code), then on the number of corners with a working window, then on the number of "
                  "corners with a monotonic flag, then on PAE and output power at tt. The hard-switched "
                  "points have no FLAG-low code, so they count no corner on the trim, and are ranked at the reset "
                  "code.", ""]
    stack = summary.get("stack")
    if stack:
        lines += [f"With the switch held on at tt, the chosen stack carries {stack['current_0.3_ma']:.1f} mA at "
                  f"0.3 V on the drain, {stack['current_0.6_ma']:.1f} mA at 0.6 V and {stack['current_1.2_ma']:.1f} mA "
                  f"at 1.2 V, with CASG at {stack['casg_v']:.3f} V (DC sweep in build/search/stack_tt).", ""]

    hard = summary["hard"]
    lines += ["Hard-switched points", "^^^^^^^^^^^^^^^^^^^^", ""]
    if hard is None:
        lines += ["No sampled point held the stress screen, so no hard-switched point was run at every corner.", ""]
    for hard, intro in ((summary["hard"], "The sampled point with the most output power under the stress screen "
                         "has no FLAG-low code, so the part keeps the reset code."),
                        (summary["refined"], "Its neighbours (one level of each variable, the replica drop 4 and "
                         "8 um and the fixed shunt 80 fF past it, and the tank's loaded Q 0.4 lower) were run at ss at "
                         f"the reset code, where PAE is lowest, in up to {HARDEN_ROUNDS} rounds, each from the best "
                         "point on PAE there so far, and the last best was run like it.")):
        if hard is None:
            continue
        point = hard["point"]
        lines += [f"{intro} It was run at code {hard['code']} at every corner and at 1.26 V at both temperature "
                  "ends of every corner: "
                  + ", ".join(f"{label} {fmt.format(getattr(point, name))}" for name, label, fmt in VARIABLES)
                  + ".", ""]
        rows = []
        for corner, row in hard["nominal"].items():
            rows.append([corner] + ([f"{row['pout_dbm']:.2f}", f"{row['pae_pct']:.1f}",
                                     f"{row['von_signed_pct']:.1f}", f"{row['mid_on_pct']:.1f}"]
                                    if ok(row) else ["failed", "", "", ""]))
        lines += [_table(["Corner", "Output (dBm)", "PAE (%)", "Drain at turn-on (% VDD)",
                          "Switch node at turn-on (% VDD)"], rows), ""]
        lines += [_table(STRESS_HEADER, stress_rows(hard)), ""]

    lines += ["Best figures anywhere", "^^^^^^^^^^^^^^^^^^^^^", "", _table(["Figure", "Run at tt, 1.2 V"], [
        ["Most output power", _row_text(summary["best"]["power"])],
        ["Most output power with the drain under 10% of VDD", _row_text(summary["best"]["zvs_power"])],
        ["Most PAE with the drain under 10% of VDD", _row_text(summary["best"]["zvs_pae"])],
        ["Most PAE", _row_text(summary["best"]["pae"])],
    ]), ""]
    return "\n".join(lines)


def write_records(summary):
    text = RECORDS.read_text()
    block = (f"{MARK_START}\n\nStage search\n------------\n\n{records_text(summary)}\n\n{MARK_END}")
    pattern = re.compile(re.escape(MARK_START) + r".*?" + re.escape(MARK_END), re.S)
    if pattern.search(text):
        text = pattern.sub(lambda _: block, text)
    else:
        text = text.rstrip("\n") + "\n\n" + block + "\n"
    RECORDS.write_text(text)
    print(f"wrote the search section of {RECORDS}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
