"""Design-review benches on the whole macro"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ravtrim import measure, trim, whole

WORKERS = 4


def _crossings(time, values, level, rising):
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sampler_timing(folder, vdd, threshold):
    """Skew of S1 opening against switch turn-on, and the held sample against the drain"""
    time, wave = whole.read_run(folder)
    start = time[-1] - whole.STEADY_CYCLES / whole.CARRIER
    turn_on = _crossings(time, wave["gate"], threshold, rising=True)
    opening = _crossings(time, wave["sample"], vdd / 2, rising=False)
    turn_on = turn_on[turn_on > start]
    if turn_on.size < whole.STEADY_CYCLES - 1 or opening.size == 0:
        raise measure.MeasureError("too few turn-on or S1 opening edges in the steady window")
    skews = []
    for moment in turn_on:
        nearest = opening[np.argmin(np.abs(opening - moment))]
        skews.append(nearest - moment)
    skews = np.array(skews)

    # compare the held sample with the drain at the last turn-on before each strobe rise
    strobes = _crossings(time, wave["strobe"], vdd / 2, rising=True)
    errors, divider_errors = [], []
    every_turn_on = _crossings(time, wave["gate"], threshold, rising=True)
    for moment in strobes[strobes > 15e-9]:
        before = every_turn_on[every_turn_on < moment]
        if before.size == 0:
            continue
        drain = np.interp(before[-1], time, wave["drain"])
        divided = np.interp(before[-1], time, wave["div"])
        held = np.interp(moment, time, wave["holdp"])
        errors.append((4 * held - drain) / vdd * 100)
        divider_errors.append((held - divided) * 1e3)
    if not errors:
        raise measure.MeasureError("no strobe rise after 15 ns")
    return {"skew_mean_ps": float(np.mean(skews) * 1e12), "skew_worst_ps": float(np.max(np.abs(skews)) * 1e12),
            "hold_error_pct_vdd": float(np.max(np.abs(errors))),
            "hold_settle_error_mv": float(np.max(np.abs(divider_errors)))}


def _environment():
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VBIAS"]))


def strobe_phase(code=1):
    """FLAG against the strobe's phase, stepped eight times across one carrier period

    Code 1 is the code that the procedure returns at tt (trim bench), with code 2
    reading low above it, so the drain at turn-on sits close to the trip.
    """
    folder, header, netlist, vdd, vbias = _environment()
    delays = [1.0 + 0.05 * step for step in range(8)]

    def one(delay):
        return whole.run_code(folder / f"phase{int(round(delay * 1000)):04d}", code, vdd, vbias, header, netlist,
                              strobe_delay_ns=delay)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, delays))
    for delay, result in zip(delays, results):
        print(f"strobe delay {delay:.2f} ns: flag {result.flag}, drain at turn-on {result.von_pct:.2f} % of VDD")
    flags = [result.flag for result in results]
    print(f"flag_changes = {len(set(flags)) - 1}")
    print(f"flag_high_phases = {sum(flags)}")


def parked():
    """CLK held low for 5 ns from rest, then started"""
    folder, header, netlist, vdd, vbias = _environment()
    result = whole.run_code(folder / "parked", 8, vdd, vbias, header, netlist, clock_start_ns=5.0)
    time, wave = whole.read_run(folder / "parked")
    parked_window = (time > 0.2e-9) & (time < 4.9e-9)
    print(f"gate_parked_mv = {np.max(np.abs(wave['gate'][parked_window])) * 1e3:.6g}")
    print(f"feed_parked_ma = {np.max(np.abs(wave['i_feed'][parked_window])) * 1e3:.6g}")
    print(f"vds_cascode_from_rest_v = {result.vds_cascode_v:.6g}")
    print(f"vds_trim_from_rest_v = {result.vds_trim_v:.6g}")
    print(f"vds_switch_from_rest_v = {result.vds_switch_v:.6g}")


def sweep():
    """Every code at one point: PAE, drain at turn-on and FLAG"""
    folder, header, netlist, vdd, vbias = _environment()
    codes = list(range(16))

    def one(code):
        return whole.run_code(folder / f"code{code:02d}", code, vdd, vbias, header, netlist)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, codes))
    print("code  pout_dbm  pae_pct  von_pct  vsw_on_pct  flag")
    for result in results:
        print(f"{result.code:4d}  {result.pout_dbm:8.3f}  {result.pae_pct:7.2f}  {result.von_pct:7.2f}  "
              f"{result.vsw_on_pct:10.2f}  {result.flag:4d}")

    # mark the FLAG-low window and the procedure's code on the same sweep
    flags = {result.code: result for result in results}
    low = [code for code in codes if not flags[code].flag]
    try:
        code = trim.run_trim(lambda code: flags[code]).code
    except trim.TrimError as error:
        print(f"the procedure stops on this sweep: {error}")
        code = None
    best = max(results, key=lambda result: result.pae_pct)
    print(f"flag_low_codes = {len(low)}")
    print(f"window_bottom = {min(low) if low else -1}")
    print(f"window_top = {max(low) if low else -1}")
    print(f"procedure_code = {code if code is not None else -1}")
    print(f"best_pae_code = {best.code}")
    print(f"best_pae_pct = {best.pae_pct:.6g}")


def main():
    step = sys.argv[1] if len(sys.argv) > 1 else ""
    if step == "sampler":
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = whole._supply_level(folder, "vdd")
        threshold = whole.switch_threshold(folder / "threshold.txt")
        for name, value in sampler_timing(folder, vdd, threshold).items():
            print(f"{name} = {value:.6g}")
    elif step == "strobe_phase":
        strobe_phase()
    elif step == "parked":
        parked()
    elif step == "sweep":
        sweep()
    else:
        raise SystemExit("usage: python3 -m ravtrim.review sampler|strobe_phase|parked|sweep")


if __name__ == "__main__":
    sys.exit(main())
