"""Class-E stage sizing from the kit tables, shunt first"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from ravtrim import classe, tables

CARRIER = 2.5e9
OMEGA = 2 * math.pi * CARRIER
VDD = 1.2
QUALITY = 15.0

ROOT = Path(__file__).resolve().parent.parent
STAGE = ROOT / "circuits" / "pa_stage.spice"
NETWORK = ROOT / "benches" / "network.sp"

# cascode gate at tt, from the bias's operating point (stage search, chosen point)
CASCODE_GATE_V = 1.49

# cap_cmim density, for the fixed shunt's value
CMIM_F_PER_UM2 = 1.5e-15
LOAD_OHMS = 50.0

# other loads on the drain at code 8
BANK_CODE8_F = 0.27e-12
BANK_CODE0_F = 0.06e-12
DIVIDER_F = 0.032e-12
WIRING_F = 0.032e-12


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def stage_as_drawn(path=STAGE):
    """Switch and cascode widths in um and the fixed shunt in F, read from the stage's netlist"""
    widths = {"sg13_lv_nmos": 0.0, "sg13_hv_nmos": 0.0}
    shunt = 0.0
    for line in Path(path).read_text().split("\n"):
        tokens = line.split()
        if not tokens or not tokens[0][:1].upper() == "X":
            continue
        sizes = dict(re.findall(r"\b(w|l)=(\S+)", line))
        models = [model for model in widths if model in tokens]
        if models:
            widths[models[0]] += _value(sizes["w"]) * 1e6
        elif "cap_cmim" in tokens:
            shunt += _value(sizes["w"]) * _value(sizes["l"]) * 1e12 * CMIM_F_PER_UM2
    if not widths["sg13_lv_nmos"] or not widths["sg13_hv_nmos"]:
        raise ValueError(f"{path}: no switch or no cascode found")
    return widths["sg13_lv_nmos"], widths["sg13_hv_nmos"], shunt


def network_as_set(path=NETWORK):
    """Feed inductance and drain load of the external network"""
    text = Path(path).read_text()
    params = dict(re.findall(r"\b(lfeed|cmatch)=(\S+)", text))
    if "lfeed" not in params or "cmatch" not in params:
        raise ValueError(f"{path}: lfeed or cmatch is missing")
    feed = _value(params["lfeed"])
    match = _value(params["cmatch"])

    # An L-section with its shunt capacitor at the load steps the load down by 1 + Q^2
    quality = OMEGA * match * LOAD_OHMS
    return feed, LOAD_OHMS / (1 + quality**2)


class SizingStop(RuntimeError):
    pass


def interpolate(rows, device, gate):
    points = sorted((row["vgs"], row["ron_ohm_um"]) for row in rows if row["device"] == device)
    gates, values = zip(*points)
    return float(np.interp(gate, gates, values))


def stack_equivalent(rows, peak):
    """Equivalent linear capacitance of the stack: its charge at the peak over the peak"""
    drains = np.array([row["vdrain"] for row in rows])
    charges = np.array([row["q_fc"] for row in rows]) * 1e-15
    knee = float(np.interp(1.0, drains, charges))
    return float(np.interp(peak, drains, charges)) / peak, knee


def main():
    SWITCH_WIDTH_UM, CASCODE_WIDTH_UM, FIXED_SHUNT_F = stage_as_drawn()
    FEED_H, DRAIN_LOAD_OHMS = network_as_set()
    print(f"stage as drawn: switch {SWITCH_WIDTH_UM:.0f} um, cascode {CASCODE_WIDTH_UM:.0f} um, fixed shunt "
          f"{FIXED_SHUNT_F * 1e12:.3f} pF; network: {FEED_H * 1e9:.2f} nH feed, {DRAIN_LOAD_OHMS:.1f} ohm drain load")
    resistance = tables.read("ron_tt")
    charge = tables.read("stack_qv_tt")

    # on-resistance of the stack
    switch_ohms = interpolate(resistance, "sg13_lv_nmos", VDD) / SWITCH_WIDTH_UM
    cascode_ohms = interpolate(resistance, "sg13_hv_nmos", CASCODE_GATE_V - 0.1) / CASCODE_WIDTH_UM
    stack_ohms = switch_ohms + cascode_ohms
    print(f"switch {SWITCH_WIDTH_UM:.0f} um: {switch_ohms:.2f} ohm; cascode {CASCODE_WIDTH_UM:.0f} um at "
          f"{CASCODE_GATE_V} V gate: {cascode_ohms:.2f} ohm; stack {stack_ohms:.2f} ohm")

    # design-space point for the drain load and feed
    # Scan the shunt for ZVS, K_C(q, m) = omega C R, then bisect the first root.
    def mismatch(shunt):
        q = 1 / (OMEGA * math.sqrt(FEED_H * shunt))
        point = classe.solve(q, OMEGA * stack_ohms * shunt, steps=200)
        return point.k_c - OMEGA * shunt * DRAIN_LOAD_OHMS

    grid = np.linspace(0.2e-12, 3.0e-12, 29)
    signs = [mismatch(value) for value in grid]
    roots = [k for k in range(len(grid) - 1) if signs[k] > 0 >= signs[k + 1]]
    if not roots:
        raise SizingStop(f"no shunt between 0.2 and 3 pF gives ZVS with {DRAIN_LOAD_OHMS} ohm and "
                         f"{FEED_H * 1e9:.2f} nH")
    low, high = grid[roots[0]], grid[roots[0] + 1]
    for _ in range(30):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if mismatch(middle) > 0 else (low, middle)
    shunt = 0.5 * (low + high)
    q = 1 / (OMEGA * math.sqrt(FEED_H * shunt))
    m = OMEGA * stack_ohms * shunt
    point = classe.solve(q, m, steps=300)
    print(f"design space: q {q:.3f}, m {m:.3f}, K_C {point.k_c:.3f}, K_L {point.k_l:.3f}, K_P {point.k_p:.3f}, "
          f"K_X {point.k_x:.3f}, drain efficiency {point.drain_efficiency:.3f}, peak {point.peak_ratio:.2f} VDD")
    print(f"ZVS shunt for {DRAIN_LOAD_OHMS:.0f} ohm and {FEED_H * 1e9:.2f} nH: {shunt * 1e12:.3f} pF")

    # shunt budget at the ZVS need
    peak = point.peak_ratio * VDD
    stack, knee = stack_equivalent(charge, peak)
    code8 = stack + BANK_CODE8_F + DIVIDER_F + WIRING_F
    code0 = stack + BANK_CODE0_F + DIVIDER_F + WIRING_F
    print(f"stack charge {knee * 1e12:.2f} pC under the 1 V knee, equivalent {stack * 1e12:.3f} pF at {peak:.2f} V "
          f"(fixed shunt {FIXED_SHUNT_F * 1e12:.2f} pF included)")
    print(f"drain capacitance at code 8: {code8 * 1e12:.3f} pF; at code 0: {code0 * 1e12:.3f} pF")

    # loss budget of the design-space point
    power = point.k_p * VDD**2 / DRAIN_LOAD_OHMS
    supply = power / point.drain_efficiency
    feed_loss = (supply / VDD) ** 2 * OMEGA * FEED_H / QUALITY
    print(f"loss budget: drain power {power * 1e3:.1f} mW from {supply * 1e3:.1f} mW, conduction "
          f"{(supply - power) * 1e3:.1f} mW, feed DC loss {feed_loss * 1e3:.2f} mW")

    # stop where the stack's charge cannot fit the shunt
    if code0 > shunt:
        raise SizingStop(f"code 0 already holds {code0 * 1e12:.3f} pF, above the {shunt * 1e12:.3f} pF that ZVS "
                         f"needs: the stack's charge does not fit inside the shunt")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SizingStop as stop:
        print(f"sizing stops: {stop}")
        sys.exit(1)
