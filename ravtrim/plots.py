"""Datasheet plots of the trim, the code sweep and the model"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.patches import Patch

from ravtrim import measure, whole
from ravtrim.model import rapp

CODES = list(range(16))
PERIOD = 1 / whole.CARRIER
LEAD = 0.1e-9
SIZE = (8, 5)
DPI = 100
FOOTNOTE = 7
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SPARE_COLOURS = ["tab:purple", "tab:orange", "tab:brown", "tab:olive"]
SWEEP_HEADER = ["code", "pout_dbm", "pae_pct", "von_pct", "vsw_on_pct", "flag"]


class PlotError(RuntimeError):
    pass


@dataclass
class Trim:
    folder: Path
    code: int
    final_code: int
    pae_pct: float
    pout_dbm: float
    von_pct: float


@dataclass
class Sweep:
    path: Path
    pout_dbm: np.ndarray
    pae_pct: np.ndarray
    flag: np.ndarray
    procedure_code: int
    best_pae_code: int


# log files

def read_text(path):
    print(f"reading {path}", flush=True)
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None


def settings(path, text):
    """Every `name = value` line of a log, by name"""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        if name in found and found[name] != value:
            raise PlotError(f"{path}: {name} is given twice, as {found[name]} and as {value}")
        found[name] = value
    return found


def setting(path, values, name):
    if name not in values:
        raise PlotError(f"{path}: no line '{name} = ...'")
    return values[name]


def integer(path, name, text, lowest, highest):
    try:
        value = int(text)
    except ValueError:
        raise PlotError(f"{path}: {name} = {text} is not an integer") from None
    if not lowest <= value <= highest:
        raise PlotError(f"{path}: {name} = {value} is outside {lowest} to {highest}")
    return value


def number(path, name, value, finite=True):
    # JSON gives numbers and the logs give text, so both are taken
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise PlotError(f"{path}: {name} is {value!r}, not a number")
    try:
        result = float(value)
    except ValueError:
        raise PlotError(f"{path}: {name} = {value} is not a number") from None
    if finite and not math.isfinite(result):
        raise PlotError(f"{path}: {name} is {value}, not a finite number")
    return result


def read_trim(run, corner):
    """The procedure's code and the final run's figures at one corner"""
    folder = Path(run) / "spec" / "trim" / corner
    path = folder / "command.log"
    values = settings(path, read_text(path))
    code = integer(path, "code", setting(path, values, "code"), -1, 15)
    final_code = integer(path, "final_run_code", setting(path, values, "final_run_code"), 0, 15)
    figures = {name: number(path, name, setting(path, values, name)) for name in ("pae_pct", "pout_dbm", "von_pct")}
    if code >= 0 and code != final_code:
        raise PlotError(f"{path}: code = {code} but final_run_code = {final_code}")
    return Trim(folder, code, final_code, **figures)


def read_sweep(sweep, corner):
    """The 16-code table of the transistor sweep at one corner"""
    path = Path(sweep) / "spec" / "sweep" / corner / "command.log"
    text = read_text(path)
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split() == SWEEP_HEADER]
    if len(starts) != 1:
        state = "no" if not starts else "more than one"
        raise PlotError(f"{path}: {state} table header '{'  '.join(SWEEP_HEADER)}'")

    # parse the rows under the header
    rows = []
    for line in lines[starts[0] + 1:]:
        if "=" in line or len(rows) == len(CODES):
            break
        if line.strip():
            rows.append(line.split())
    if len(rows) != len(CODES):
        raise PlotError(f"{path}: the table holds {len(rows)} rows, {len(CODES)} expected")
    table = []
    for tokens in rows:
        if len(tokens) != len(SWEEP_HEADER):
            raise PlotError(f"{path}: table row '{' '.join(tokens)}' has {len(tokens)} fields, "
                            f"{len(SWEEP_HEADER)} expected")
        code = integer(path, "code", tokens[0], 0, 15)
        pout, pae, _, _ = (number(path, f"{name} of code {code}", token)
                           for name, token in zip(SWEEP_HEADER[1:5], tokens[1:5]))
        flag = integer(path, f"flag of code {code}", tokens[5], 0, 1)
        table.append((code, pout, pae, flag))
    if [row[0] for row in table] != CODES:
        raise PlotError(f"{path}: the table holds codes {[row[0] for row in table]}, 0 to 15 in order expected")

    values = settings(path, text)
    procedure = integer(path, "procedure_code", setting(path, values, "procedure_code"), -1, 15)
    best = integer(path, "best_pae_code", setting(path, values, "best_pae_code"), 0, 15)
    _, pout, pae, flag = (np.array(column) for column in zip(*table))
    return Sweep(path, pout, pae, flag, procedure, best)


# model summary

class Model:
    def __init__(self, path, corner):
        self.path = Path(path)
        try:
            self.data = json.loads(read_text(path))
        except json.JSONDecodeError as error:
            raise PlotError(f"{path}: not valid JSON ({error})") from None
        if not isinstance(self.data, dict):
            raise PlotError(f"{path}: holds no JSON object")
        found = self.entry(self.data, "corner")
        if found != corner:
            raise PlotError(f"{path}: corner is {found!r}, {corner!r} expected")
        self.corner = corner
        self.vdd = self.number(self.data, "vdd")

    def entry(self, data, key, kind=None):
        if key not in data:
            raise PlotError(f"{self.path}: no key {key!r}")
        value = data[key]
        if kind is not None and not isinstance(value, kind):
            raise PlotError(f"{self.path}: {key} is not a JSON {'list' if kind is list else 'object'}")
        return value

    def number(self, data, key, finite=True):
        return number(self.path, key, self.entry(data, key), finite)

    def code(self, data, key):
        value = self.entry(data, key)
        if isinstance(value, bool) or not isinstance(value, int) or value not in CODES:
            raise PlotError(f"{self.path}: {key} is {value!r}, not a code from 0 to 15")
        return value

    def points(self):
        """PAE and output power of every code at the corner's supply"""
        # A NaN entry is reported and left as a gap in the plot, never filled in.
        found = {}
        for point in self.entry(self.data, "points", list):
            if not isinstance(point, dict):
                raise PlotError(f"{self.path}: an entry of points is not a JSON object")
            if not math.isclose(self.number(point, "supply_v"), self.vdd, abs_tol=1e-9):
                continue
            code = self.code(point, "code")
            if code in found:
                raise PlotError(f"{self.path}: code {code} appears twice among the points at {self.vdd} V")
            found[code] = (self.number(point, "pae_pct", False), self.number(point, "pout_dbm", False))
        if sorted(found) != CODES:
            raise PlotError(f"{self.path}: the points at {self.vdd} V hold codes {sorted(found)}, 0 to 15 expected")
        pae, pout = (np.array(column) for column in zip(*(found[code] for code in CODES)))
        missing = [code for code in CODES if not (math.isfinite(pae[code]) and math.isfinite(pout[code]))]
        if missing:
            print(f"note: {self.path} holds NaN at {self.vdd} V for codes {missing}, left as gaps")
        return pae, pout

    def drain_sweep(self):
        rows = self.entry(self.data, "drain_sweep", list)
        if len(rows) < 2:
            raise PlotError(f"{self.path}: drain_sweep holds {len(rows)} points")
        for row in rows:
            if not isinstance(row, dict):
                raise PlotError(f"{self.path}: an entry of drain_sweep is not a JSON object")
        supplies = np.array([self.number(row, "supply_v") for row in rows])
        amplitudes = np.array([self.number(row, "amplitude_v", False) for row in rows])
        return supplies, amplitudes

    def rapp(self):
        fit = self.entry(self.data, "rapp", dict)
        return {key: self.number(fit, key) for key in ("gain", "saturation_v", "smoothness", "rms_error_v")}

    def waveform(self):
        """One carrier period at rapp_code, with time 0 at its start"""
        wave = self.entry(self.data, "waveform", dict)
        names = ("time_s", "drain_v", "mid_v", "gate_v")
        arrays = {}
        for name in names:
            values = self.entry(wave, name, list)
            arrays[name] = np.array([number(self.path, f"waveform {name}", value) for value in values])
        if len({array.size for array in arrays.values()}) != 1 or arrays["time_s"].size < 10:
            raise PlotError(f"{self.path}: waveform arrays differ in length or are too short")
        time = arrays["time_s"]
        if np.any(np.diff(time) <= 0) or not math.isclose(time[-1] - time[0], PERIOD, rel_tol=0.01):
            raise PlotError(f"{self.path}: waveform time does not rise over one {PERIOD * 1e12:.0f} ps period")
        return arrays


# waveform alignment

def rising_crossings(time, values, level):
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def transistor_window(time, wave, folder):
    """Last two periods of the run, the gate's rising half-peak crossing at LEAD"""
    recent = time >= time[-1] - 3 * PERIOD
    level = 0.5 * np.max(wave["gate"][recent])
    crossings = rising_crossings(time, wave["gate"], level)
    fitting = crossings[(crossings - LEAD >= time[0]) & (crossings + 2 * PERIOD - LEAD <= time[-1])]
    if fitting.size == 0:
        raise PlotError(f"{folder}: the gate never rises through {level:.3f} V two periods before the run ends")
    start = fitting[-1] - LEAD
    inside = (time >= start) & (time <= start + 2 * PERIOD)
    return time[inside] - start, {name: wave[name][inside] for name in ("drain", "mid", "gate")}


def model_window(arrays, path):
    """The model's period repeated, cut to two periods aligned as the transistors"""
    # Drop the closing sample, which repeats the period's start, then tile four
    # periods so that a window starting in the second one always fits.
    time = arrays["time_s"][:-1] - arrays["time_s"][0]
    repeats = 4
    tiled_time = np.concatenate([time + k * PERIOD for k in range(repeats)])
    tiled = {name: np.tile(arrays[key][:-1], repeats) for name, key in (("drain", "drain_v"), ("mid", "mid_v"),
                                                                          ("gate", "gate_v"))}
    level = 0.5 * np.max(tiled["gate"])
    crossings = rising_crossings(tiled_time, tiled["gate"], level)
    second = crossings[(crossings >= PERIOD) & (crossings < 2 * PERIOD)]
    if second.size == 0:
        raise PlotError(f"{path}: the model's gate never rises through {level:.3f} V")
    start = second[0] - LEAD
    inside = (tiled_time >= start) & (tiled_time <= start + 2 * PERIOD)
    return tiled_time[inside] - start, {name: values[inside] for name, values in tiled.items()}


# figures

def colour_of(corner, corners):
    spares = [name for name in corners if name not in COLOURS]
    return COLOURS.get(corner) or SPARE_COLOURS[spares.index(corner) % len(SPARE_COLOURS)]


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=FOOTNOTE, color="dimgray", ha="left", va="bottom")


def save(figure, out, name):
    path = Path(out) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def plot_code(corners, trims, sweeps, models, run, sweep_folder):
    figure = plt.figure(figsize=SIZE, dpi=DPI)
    grid = figure.add_gridspec(2, 2, height_ratios=[4, 1], hspace=0.08, wspace=0.28,
                               left=0.08, right=0.98, top=0.90, bottom=0.16)
    panels = []
    for column, (key, label) in enumerate((("pae_pct", "PAE (%)"), ("pout_dbm", "output power (dBm)"))):
        axis = figure.add_subplot(grid[0, column])
        strip = figure.add_subplot(grid[1, column], sharex=axis)
        panels.append((key, label, axis, strip))

    for row, corner in enumerate(corners):
        colour = colour_of(corner, corners)
        sweep, trim = sweeps[corner], trims[corner]
        model_pae, model_pout = models[corner].points()
        modelled = {"pae_pct": model_pae, "pout_dbm": model_pout}
        codes = np.array(CODES)
        low = sweep.flag == 0 if sweep is not None else np.zeros(codes.size, dtype=bool)
        for key, _, axis, strip in panels:

            # draw transistors, model and the procedure's code
            if sweep is not None:
                measured = getattr(sweep, key)
                axis.plot(codes, measured, "-", color=colour, linewidth=1.2)
                axis.plot(codes[low], measured[low], "o", color=colour, markersize=4.5)
                axis.plot(codes[~low], measured[~low], "o", markerfacecolor="white", markeredgecolor=colour,
                          markersize=4.5)
            else:
                axis.plot(trim.final_code, getattr(trim, key), "s", color=colour, markersize=6)
            axis.plot(codes, modelled[key], "--", color=colour, linewidth=1.2)
            if trim.code >= 0:
                axis.plot(trim.code, getattr(trim, key), "*", color=colour, markeredgecolor="black",
                          markeredgewidth=0.6, markersize=13, zorder=5)

            # mark the FLAG-low window in the strip
            strip.broken_barh([(code - 0.45, 0.9) for code in codes[low]], (row - 0.35, 0.7), color=colour,
                              alpha=0.6)
            if sweep is None:
                strip.text(7.5, row, "no transistor sweep", ha="center", va="center", fontsize=7, color=colour)
            elif not low.any():
                strip.text(7.5, row, "no FLAG-low code", ha="center", va="center", fontsize=7, color=colour)
            if trim.code >= 0:
                strip.plot(trim.code, row, "*", color=colour, markeredgecolor="black", markeredgewidth=0.6,
                           markersize=10, zorder=5)

    for key, label, axis, strip in panels:
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.4, alpha=0.6)
        axis.tick_params(labelbottom=False)
        strip.set_xlim(-0.6, 15.6)
        strip.set_xticks(CODES)
        strip.tick_params(axis="x", labelsize=8)
        strip.set_ylim(len(corners) - 0.5, -0.5)
        strip.set_yticks(range(len(corners)))
        strip.set_yticklabels(corners, fontsize=8)
        strip.set_xlabel("trim code")
        strip.grid(True, axis="x", linewidth=0.4, alpha=0.6)

    # build the legend from proxies
    handles = []
    for corner in corners:
        code = trims[corner].code
        chosen = f"code {code}" if code >= 0 else "no code"
        handles.append(Line2D([], [], color=colour_of(corner, corners), linewidth=2,
                              label=f"{corner}, {models[corner].vdd:g} V, {chosen}"))
    handles += [Line2D([], [], color="black", linestyle="-", marker="o", markersize=4.5,
                       label="transistors, FLAG low"),
                Line2D([], [], color="black", linestyle="-", marker="o", markerfacecolor="white", markersize=4.5,
                       label="transistors, FLAG high"),
                Line2D([], [], color="black", linestyle="", marker="s", markersize=6,
                       label="transistors, final run in transmission"),
                Line2D([], [], color="black", linestyle="--", label="model"),
                Patch(color="gray", alpha=0.6, label="FLAG low (strip)"),
                Line2D([], [], color="gray", linestyle="", marker="*", markeredgecolor="black", markersize=10,
                       label="procedure's code")]
    panels[1][2].legend(handles=handles, fontsize=7, loc="best", framealpha=0.85)

    figure.suptitle(f"PAE and output power against trim code ({', '.join(corners)})", fontsize=11)
    swept = [corner for corner in corners if sweeps[corner] is not None]
    source = f"code sweep {sweep_folder} ({', '.join(swept)}), " if swept else "no code sweep, "
    footnote(figure, f"transistors, extracted core: {source}trim bench {run}; "
                     f"model: ravtrim.model at each corner's supply, from the trim bench's block runs")
    return figure


def plot_supply(corner, model):
    supplies, amplitudes = model.drain_sweep()
    fit = model.rapp()
    code = model.code(model.data, "rapp_code")
    grid = np.linspace(0.0, 1.3, 261)
    curve = rapp(grid, fit["gain"], fit["saturation_v"], fit["smoothness"])

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(grid, curve, "-", color="tab:blue", linewidth=1.5,
              label=f"Rapp fit: gain {fit['gain']:.3g} V/V, saturation {fit['saturation_v']:.3g} V, "
                    f"smoothness {fit['smoothness']:.3g}, rms error {fit['rms_error_v'] * 1e3:.2g} mV")
    axis.plot(supplies, amplitudes, "o", color="black", markersize=6, label=f"model at code {code}")
    axis.axvline(model.vdd, color="gray", linestyle=":", linewidth=1, label=f"{corner} supply {model.vdd:g} V")
    axis.set_xlim(0.0, 1.3)
    axis.set_ylim(bottom=0.0)
    axis.set_xlabel("drain supply (V)")
    axis.set_ylabel("output amplitude at the 50 Ω load (V)")
    axis.grid(True, linewidth=0.4, alpha=0.6)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title(f"Output amplitude against drain supply, {corner}, driver at {model.vdd:g} V", fontsize=11)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.91, bottom=0.15)
    footnote(figure, f"model: ravtrim.model at {corner} ({model.path})")
    return figure


def plot_waveforms(corner, trim, model):
    folder = trim.folder / f"code{trim.final_code:02d}"
    print(f"reading {folder / 'whole.txt'}", flush=True)
    time, wave = whole.read_run(folder)
    measured_time, measured = transistor_window(time, wave, folder)

    code = model.code(model.data, "rapp_code")
    if code != trim.final_code:
        raise PlotError(f"{model.path}: the waveform is at code {code}, but the final run at {corner} is at "
                        f"code {trim.final_code}")
    model_time, modelled = model_window(model.waveform(), model.path)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                          gridspec_kw={"height_ratios": [2, 1]})
    for name, label, colour in (("drain", "drain", "tab:blue"), ("mid", "switch node", "tab:red")):
        upper.plot(measured_time * 1e9, measured[name], "-", color=colour, linewidth=1.3,
                   label=f"{label}, transistors")
        upper.plot(model_time * 1e9, modelled[name], "--", color=colour, linewidth=1.3, label=f"{label}, model")
    lower.plot(measured_time * 1e9, measured["gate"], "-", color="black", linewidth=1.2, label="gate, transistors")
    lower.plot(model_time * 1e9, modelled["gate"], "--", color="black", linewidth=1.2, label="gate, model")

    for axis in (upper, lower):
        axis.axvline(LEAD * 1e9, color="gray", linestyle=":", linewidth=0.8)
        axis.grid(True, linewidth=0.4, alpha=0.6)

    # place one legend between the title and the traces
    handles = upper.get_legend_handles_labels()[0] + lower.get_legend_handles_labels()[0]
    figure.legend(handles=handles, ncol=3, fontsize=7, loc="upper center", bbox_to_anchor=(0.53, 0.93),
                  frameon=False)
    upper.set_ylabel("voltage (V)")
    lower.set_ylabel("gate (V)")
    lower.set_xlabel("time (ns), gate rising through half its peak at 0.1 ns")
    lower.set_xlim(0.0, 2 * PERIOD * 1e9)
    procedure = f"procedure's code {trim.code}" if trim.code >= 0 else "no code qualified, reset code"
    figure.suptitle(f"Drain and switch node at code {trim.final_code} ({procedure}), {corner}, "
                    f"{model.vdd:g} V", fontsize=11)
    figure.subplots_adjust(left=0.09, right=0.97, top=0.83, bottom=0.15, hspace=0.08)
    footnote(figure, f"transistors: trim bench final run, last two periods ({folder}); "
                     f"model: ravtrim.model at the same corner and code")
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/trim", help="trim-bench run folder, as make trim leaves it")
    parser.add_argument("--sweep", default="build/sweep/extracted", help="transistor code-sweep folder")
    parser.add_argument("--corners", default="",
                        help="corners of the code plot, by default every corner that the run holds; "
                             "the supply and waveform plots use the first")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    corners = [corner.strip() for corner in args.corners.split(",") if corner.strip()]
    if not args.corners:
        corners = [corner for corner in ("tt", "ss", "ff")
                   if (Path(args.run) / "spec" / "trim" / corner / "command.log").exists()]
        print(f"corners in {args.run}: {', '.join(corners) or 'none'}")
    if not corners or len(set(corners)) != len(corners):
        parser.error(f"--corners {args.corners!r} is empty or repeats a corner")

    try:
        # read the logs and the model summaries
        trims, sweeps, models = {}, {}, {}
        for corner in corners:
            trims[corner] = read_trim(args.run, corner)
            models[corner] = Model(trims[corner].folder / "model" / "model.json", corner)
            if not (Path(args.sweep) / "spec" / "sweep" / corner / "command.log").exists():
                print(f"note: no code sweep at {corner} in {args.sweep}; the code plot shows the trim run's "
                      f"final point and the model there")
                sweeps[corner] = None
                continue
            sweeps[corner] = read_sweep(args.sweep, corner)
            if sweeps[corner].procedure_code != trims[corner].code:
                print(f"note: at {corner} the procedure gives code {sweeps[corner].procedure_code} on the sweep "
                      f"and code {trims[corner].code} in the trim run; the plot marks the trim run's code")

        # draw every figure before writing any, so that a bad input leaves no partial set
        first = corners[0]
        figures = {"plot_code.png": plot_code(corners, trims, sweeps, models, args.run, args.sweep),
                   "plot_supply.png": plot_supply(first, models[first]),
                   "plot_waveforms.png": plot_waveforms(first, trims[first], models[first])}
        for name, figure in figures.items():
            save(figure, args.out, name)
    except (PlotError, measure.MeasureError) as error:
        print(f"plots stop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
