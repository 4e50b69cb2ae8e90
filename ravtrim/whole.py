"""Whole-circuit figures from the whole-macro deck"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ravtrim import measure

CARRIER = 2.5e9
LOAD_OHMS = 50.0
CLOCK_SOURCE_OHMS = 50.0
STEADY_CYCLES = 10
SWITCH_WIDTH_UM = 192.0
SWITCH_LENGTH_UM = 0.13
THRESHOLD_CURRENT = 100e-9 * SWITCH_WIDTH_UM / SWITCH_LENGTH_UM

WAVEFORMS = ["out", "drain", "gate", "mid", "casg", "i_feed", "i_vdd", "i_vbias", "clk", "clk_source",
             "flag", "strobe", "holdp", "holdn", "sample", "plate0", "plate1", "plate2", "plate3", "div"]

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "whole.sp"
TRIM_DECK = ROOT / "benches" / "trim_mode.sp"
STOP_NS = 24.0

# trim mode: FLAG after the carrier settles, as a tester reads it
TESTER_TEMP = 27.0
TRIM_STROBE_DELAY_NS = 1.0
TRIM_SETTLE = 4e-9
WHOLE_SETTLE = 8e-9
HOLD_LEAD = 20e-12
TRIM_VECTORS = ["v(drain)", "v(xdut.gate)", "v(xdut.xstage.mid)", "v(flag)", "v(strobe)", "i(vfeed)", "i(vvdd)",
                "i(vvbias)", "v(xdut.holdp)", "v(xdut.holdn)"]
TRIM_WAVEFORMS = ["drain", "gate", "mid", "flag", "strobe", "i_feed", "i_vdd", "i_vbias", "holdp", "holdn"]


class BenchError(RuntimeError):
    pass


@dataclass
class Figures:
    code: int
    pout_mw: float
    pout_dbm: float
    pin_mw: float
    pfeed_mw: float
    pvdd_mw: float
    pvbias_mw: float
    ptot_mw: float
    pae_pct: float
    von_pct: float
    vsw_on_pct: float
    flag: int | None
    vds_switch_v: float
    vds_cascode_v: float
    vds_trim_v: float
    h2_dbc: float
    supply_current: float
    switch_vth_mv: float

    @property
    def supply_current_ma(self):
        return self.supply_current * 1e3


@dataclass
class TrimReading:
    code: int
    flag: int
    supply_current: float
    von_pct: float
    vsw_on_pct: float
    flags: list
    holds_mv: list

    @property
    def supply_current_ma(self):
        return self.supply_current * 1e3


def switch_threshold(path):
    """Gate voltage where the switch copy conducts 100 nA W/L at 0.1 V"""
    table = measure.read_wrdata(path, ["i(vthd)"])
    gate = table["time"]
    current = -table["i(vthd)"]
    above = np.nonzero(current >= THRESHOLD_CURRENT)[0]
    if above.size == 0 or above[0] == 0:
        raise BenchError(f"{path}: switch current never crosses {THRESHOLD_CURRENT:.3g} A inside the sweep")
    k = above[0]
    fraction = (THRESHOLD_CURRENT - current[k - 1]) / (current[k] - current[k - 1])
    return float(gate[k - 1] + fraction * (gate[k] - gate[k - 1]))


VECTORS = ["v(out)", "v(drain)", "v(xdut.gate)", "v(xdut.xstage.mid)", "v(xdut.casg)", "i(vfeed)", "i(vvdd)",
           "i(vvbias)", "v(clk)", "v(clksrc)", "v(flag)", "v(strobe)", "v(xdut.holdp)", "v(xdut.holdn)",
           "v(xdut.sample)", "v(xdut.xbank.p0)", "v(xdut.xbank.p1)", "v(xdut.xbank.p2)", "v(xdut.xbank.p3)",
           "v(xdut.div)"]


def read_run(folder):
    """Time and the saved waveforms of one run, by short name"""
    table = measure.read_wrdata(Path(folder) / "whole.txt", VECTORS)
    return table["time"], dict(zip(WAVEFORMS, (table[name] for name in VECTORS)))


def figures(folder, vdd, vbias, code, strobed=False):
    """All figures of one whole-circuit run in folder; FLAG only where STROBE ran"""
    folder = Path(folder)
    threshold = switch_threshold(folder / "threshold.txt")
    time, wave = read_run(folder)

    # output power and supplies over whole cycles
    pout = measure.load_power(time, wave["out"], LOAD_OHMS, CARRIER, STEADY_CYCLES)
    clock_current = (wave["clk_source"] - wave["clk"]) / CLOCK_SOURCE_OHMS
    pin = measure.average_power(time, wave["clk"], clock_current, CARRIER, STEADY_CYCLES)
    pfeed = measure.average_power(time, np.full_like(time, vdd), -wave["i_feed"], CARRIER, STEADY_CYCLES)
    pvdd = measure.average_power(time, np.full_like(time, vdd), -wave["i_vdd"], CARRIER, STEADY_CYCLES)
    pvbias = measure.average_power(time, np.full_like(time, vbias), -wave["i_vbias"], CARRIER, STEADY_CYCLES)
    supplies = [pfeed, pvdd, pvbias]
    pae = measure.pae_percent(pout, pin, supplies)

    # drain and switch node at turn-on
    # The switch node is printed beside the drain because a drain at zero can
    # still hide a hard turn-on of the switch under the cascode.
    von = measure.turn_on_percent(time, wave["drain"], wave["gate"], threshold, vdd, CARRIER, STEADY_CYCLES)
    vsw_on = measure.turn_on_percent(time, wave["mid"], wave["gate"], threshold, vdd, CARRIER, STEADY_CYCLES)

    # device stress
    zero = np.zeros_like(time)
    vds_switch = measure.peak_difference(time, wave["mid"], zero)
    vds_cascode = measure.peak_difference(time, wave["drain"], wave["mid"])
    plates = {f"bit{k}": measure.peak_difference(time, wave[f"plate{k}"], zero) for k in range(4)}
    _, vds_trim = measure.worst(plates)
    h2 = measure.harmonic_dbc(time, wave["out"], CARRIER, STEADY_CYCLES, harmonic=2)
    flag = None
    if strobed:
        flag = measure.settled_flag(time, wave["flag"], wave["strobe"], vdd, WHOLE_SETTLE)
    current = sum(supplies) / vdd
    return Figures(code=code, pout_mw=pout * 1e3, pout_dbm=10 * math.log10(pout * 1e3), pin_mw=pin * 1e3,
                   pfeed_mw=pfeed * 1e3, pvdd_mw=pvdd * 1e3, pvbias_mw=pvbias * 1e3,
                   ptot_mw=sum(supplies) * 1e3, pae_pct=pae, von_pct=von, vsw_on_pct=vsw_on, flag=flag,
                   vds_switch_v=vds_switch, vds_cascode_v=vds_cascode, vds_trim_v=vds_trim, h2_dbc=h2,
                   supply_current=current, switch_vth_mv=threshold * 1e3)


def _supply_level(folder, name):
    # read the rail's value from the deck that made the run
    deck = Path(folder) / "run.sp"
    text = deck.read_text()
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text)
    if not found:
        raise BenchError(f"{deck}: no .param {name}")
    return float(found[-1])


def _with_includes(body, header, netlist):
    body = body.replace(".include circuits/", f".include {ROOT}/circuits/")
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    includes = ""
    if header:
        includes += f".include {header}\n"
    if netlist:
        includes += f".include {netlist}\n"
    return includes + body


def _set_stop(deck, body, stop_ns):
    body, count = re.subn(r"(?m)^tran 1p \S+ 0 (\S+)$", lambda found: f"tran 1p {stop_ns:g}n 0 {found.group(1)}", body)
    if count != 1:
        raise BenchError(f"{deck}: the transient line was not found")
    return body


def deck_for(code, strobe_delay_ns=1.0, header=None, netlist=None, clock_start_ns=0.5, sense=True,
             stop_ns=STOP_NS):
    """The whole-macro deck at one code, with the run's header and cells when given"""
    if not 0 <= code <= 15:
        raise BenchError(f"code {code} is outside 0 to 15")
    text = DECK.read_text()
    lines = text.split("\n")
    title, body = lines[0], "\n".join(lines[1:])
    body, count = re.subn(r"(?m)^\.param code=\S+ strobe_delay=\S+ clock_start=\S+ sense=\S+$",
                          f".param code={code} strobe_delay={strobe_delay_ns}n clock_start={clock_start_ns}n "
                          f"sense={int(bool(sense))}", body)
    if count != 1:
        raise BenchError(f"{DECK}: the code parameter line was not found")
    body = _set_stop(DECK, body, stop_ns)
    return f"{title}\n{_with_includes(body, header, netlist)}\n"


def _simulate(folder, deck_name, text, code, minutes):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=minutes * 60)
    log_text = (folder / "ngspice.log").read_text()
    problems = [line for line in log_text.split("\n")
                if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|fatal", line)]
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice failed at code {code}: {problems[:2] or done.returncode}; see {folder}/ngspice.log")


def run_code(folder, code, vdd, vbias, header, netlist, strobe_delay_ns=1.0, minutes=20, clock_start_ns=0.5,
             sense=True, stop_ns=STOP_NS):
    """Simulate the whole macro at one code in its own folder and return its figures"""
    mode = "trim mode" if sense else "transmission"
    print(f"simulating code {code} in {mode} for {stop_ns:g} ns in {folder}", flush=True)
    _simulate(folder, "whole_run.sp",
              deck_for(code, strobe_delay_ns, header, netlist, clock_start_ns, sense, stop_ns), code, minutes)
    return figures(folder, vdd, vbias, code, strobed=sense)


def run_transmission(folder, code, vdd, vbias, header, netlist, stop_ns=STOP_NS, minutes=20):
    """The macro at one code with SENSE_EN and STROBE low, at the run's own point"""
    return run_code(folder, code, vdd, vbias, header, netlist, minutes=minutes, sense=False, stop_ns=stop_ns)


# trim mode

def trim_stop(strobe_delay=TRIM_STROBE_DELAY_NS * 1e-9, settle=TRIM_SETTLE, strobes=measure.SETTLED_STROBES,
              delay=measure.FLAG_READ_DELAY, period=measure.STROBE_PERIOD):
    """Shortest run that holds `strobes` strobe reads after `settle`"""
    first = strobe_delay + max(0, math.ceil((settle - strobe_delay) / period)) * period
    last = first + (strobes - 1) * period
    # 100 ps past the last read covers the strobe's own edge and source delay
    return last + delay + 100e-12


def trim_deck(code, supply, rail, header=None, netlist=None, temperature=TESTER_TEMP, stop=None):
    """The trim-mode deck at one code, at the given supply, rail and temperature"""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
        raise BenchError(f"code {code!r} is outside 0 to 15")
    supply = measure._number("supply", supply, positive=True)
    rail = measure._number("rail", rail, positive=True)
    temperature = measure._number("temperature", temperature)
    stop = trim_stop() if stop is None else stop
    text = TRIM_DECK.read_text()
    lines = text.split("\n")
    title, body = lines[0], "\n".join(lines[1:])
    body, count = re.subn(r"(?m)^\.temp \S+$", f".temp {temperature:g}", body)
    if count != 1:
        raise BenchError(f"{TRIM_DECK}: the temperature line was not found")
    body, count = re.subn(r"(?m)^\.param supply=\S+ rail=\S+ code=\S+ strobe_delay=\S+",
                          f".param supply={supply:g} rail={rail:g} code={code} "
                          f"strobe_delay={TRIM_STROBE_DELAY_NS:g}n", body)
    if count != 1:
        raise BenchError(f"{TRIM_DECK}: the tester parameter line was not found")
    body = _set_stop(TRIM_DECK, body, stop * 1e9)
    return f"{title}\n{_with_includes(body, header, netlist)}\n"


def held_differences(time, holdp, holdn, strobe, vdd, lead=HOLD_LEAD):
    """HOLDP - HOLDN just before each strobe rise, as (rise instant, volts) pairs"""
    time, (holdp, holdn) = measure._waveforms(time, holdp=holdp, holdn=holdn)
    rises = measure.strobe_rises(time, strobe, vdd)
    rises = rises[rises - lead >= time[0]]
    if rises.size == 0:
        raise measure.MeasureError("no strobe rise to read the held difference before")
    held = np.interp(rises - lead, time, holdp - holdn)
    return [(float(instant), float(value)) for instant, value in zip(rises, held)]


def hold_drift(differences, count=measure.SETTLED_STROBES):
    """Spread of the last `count` held differences"""
    if differences is None or len(differences) < count:
        raise measure.MeasureError(f"{0 if differences is None else len(differences)} held differences, "
                                   f"{count} needed")
    values = [measure._number("held difference", value) for _, value in differences[-count:]]
    return max(values) - min(values)


def trim_reading(folder, supply, rail, code):
    """FLAG, supply current and drain at turn-on of one trim-mode run in folder"""
    folder = Path(folder)
    threshold = switch_threshold(folder / "threshold.txt")
    table = measure.read_wrdata(folder / "trim.txt", TRIM_VECTORS)
    time = table["time"]
    wave = dict(zip(TRIM_WAVEFORMS, (table[name] for name in TRIM_VECTORS)))

    # FLAG of the last settled strobe
    reads = [read for read in measure.flag_reads(time, wave["flag"], wave["strobe"], supply)
             if read[0] >= TRIM_SETTLE]
    flag = measure.settled_flag(time, wave["flag"], wave["strobe"], supply, TRIM_SETTLE)

    # supply current over the last strobe period, which is eight carrier periods
    cycles = 8
    powers = [measure.average_power(time, np.full_like(time, level), -wave[name], CARRIER, cycles)
              for level, name in ((supply, "i_feed"), (supply, "i_vdd"), (rail, "i_vbias"))]
    if min(powers) <= 0.0:
        raise measure.MeasureError(f"{folder}: a supply delivers {min(powers) * 1e3:.4g} mW")
    current = sum(powers) / supply
    von = measure.turn_on_percent(time, wave["drain"], wave["gate"], threshold, supply, CARRIER, cycles)
    vsw_on = measure.turn_on_percent(time, wave["mid"], wave["gate"], threshold, supply, CARRIER, cycles)
    holds = held_differences(time, wave["holdp"], wave["holdn"], wave["strobe"], supply)
    return TrimReading(code=code, flag=flag, supply_current=current, von_pct=von, vsw_on_pct=vsw_on,
                       flags=[value for _, value in reads], holds_mv=[value * 1e3 for _, value in holds])


def run_trim_mode(folder, code, supply, rail, header, netlist, temperature=TESTER_TEMP, minutes=20):
    """Simulate the macro in trim mode at one code and return FLAG and the supply current"""
    stop = trim_stop()
    print(f"simulating code {code} in trim mode at {supply:g} V, {temperature:g} C for {stop * 1e9:.2f} ns "
          f"in {folder}", flush=True)
    _simulate(folder, "trim_run.sp", trim_deck(code, supply, rail, header, netlist, temperature, stop), code,
              minutes)
    return trim_reading(folder, supply, rail, code)


def main():
    # post script of the whole deck: figures of the run in $SIGNOFF_DIR
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = _supply_level(folder, "vdd")
    vbias = _supply_level(folder, "vbias")
    result = figures(folder, vdd, vbias, code=8, strobed=True)
    for name in ("pout_dbm", "pae_pct", "ptot_mw", "von_pct", "vsw_on_pct", "flag", "vds_switch_v",
                 "vds_cascode_v", "vds_trim_v", "h2_dbc", "switch_vth_mv"):
        print(f"{name} = {getattr(result, name):.6g}")
    print(f"supply_current_ma = {result.supply_current_ma:.6g}")

    # held difference before each strobe and its drift
    time, wave = read_run(folder)
    reads = measure.flag_reads(time, wave["flag"], wave["strobe"], vdd)
    print(f"FLAG {measure.FLAG_READ_DELAY * 1e9:g} ns after each strobe: "
          + ", ".join(f"{flag} at {instant * 1e9:.2f} ns" for instant, flag in reads))
    held = held_differences(time, wave["holdp"], wave["holdn"], wave["strobe"], vdd)
    print("HOLDP - HOLDN before each strobe: "
          + ", ".join(f"{value * 1e3:.2f} mV at {instant * 1e9:.2f} ns" for instant, value in held))
    print(f"hold_drift_mv = {hold_drift(held) * 1e3:.6g}")


if __name__ == "__main__":
    sys.exit(main())
