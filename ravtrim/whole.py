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
    flag: int
    vds_switch_v: float
    vds_cascode_v: float
    vds_trim_v: float
    h2_dbc: float
    supply_current: float
    switch_vth_mv: float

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


def figures(folder, vdd, vbias, code):
    """All figures of one whole-circuit run in folder"""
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
    flag = int(wave["flag"][-1] > vdd / 2)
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


def deck_for(code, strobe_delay_ns=1.0, header=None, netlist=None, clock_start_ns=0.5):
    """The whole-macro deck at one code, with the run's header and cells when given"""
    if not 0 <= code <= 15:
        raise BenchError(f"code {code} is outside 0 to 15")
    text = DECK.read_text()
    lines = text.split("\n")
    title, body = lines[0], "\n".join(lines[1:])
    body, count = re.subn(r"(?m)^\.param code=\S+ strobe_delay=\S+ clock_start=\S+",
                          f".param code={code} strobe_delay={strobe_delay_ns}n clock_start={clock_start_ns}n", body)
    if count != 1:
        raise BenchError(f"{DECK}: the code parameter line was not found")
    body = body.replace(".include circuits/", f".include {ROOT}/circuits/")
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    includes = ""
    if header:
        includes += f".include {header}\n"
    if netlist:
        includes += f".include {netlist}\n"
    return f"{title}\n{includes}{body}\n"


def run_code(folder, code, vdd, vbias, header, netlist, strobe_delay_ns=1.0, minutes=20, clock_start_ns=0.5):
    """Simulate the whole macro at one code in its own folder and return its figures"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "whole_run.sp"
    deck.write_text(deck_for(code, strobe_delay_ns, header, netlist, clock_start_ns))
    print(f"simulating code {code} in {folder}", flush=True)
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=minutes * 60)
    text = (folder / "ngspice.log").read_text()
    problems = [line for line in text.split("\n")
                if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|fatal", line)]
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice failed at code {code}: {problems[:2] or done.returncode}; see {folder}/ngspice.log")
    return figures(folder, vdd, vbias, code)


def main():
    # post script of the whole deck: figures of the run in $SIGNOFF_DIR
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = _supply_level(folder, "vdd")
    vbias = _supply_level(folder, "vbias")
    result = figures(folder, vdd, vbias, code=8)
    for name in ("pout_dbm", "pae_pct", "ptot_mw", "von_pct", "vsw_on_pct", "flag", "vds_switch_v",
                 "vds_cascode_v", "vds_trim_v", "h2_dbc", "switch_vth_mv"):
        print(f"{name} = {getattr(result, name):.6g}")
    print(f"supply_current_ma = {result.supply_current_ma:.6g}")


if __name__ == "__main__":
    sys.exit(main())
