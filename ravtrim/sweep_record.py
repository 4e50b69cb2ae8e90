"""Code-sweep record for the recorded runs"""

import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records.rst"
SWEEP = ROOT / "build" / "sweep"
CORNERS = ("tt", "ss", "ff")
SUPPLIES = ("0.3", "0.54", "0.78", "1.02", "1.26")
START = ".. sweep table start"
END = ".. sweep table end"
HEADER = "code  pout_dbm  pae_pct  von_pct  vsw_on_pct  flag"


class RecordError(RuntimeError):
    pass


def read_transistors(path):
    """The sweep bench's 16 rows, keyed by code, or the reason that the run gave none"""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path} is missing: run make sweep first")
    lines = path.read_text().split("\n")
    if HEADER not in [line.strip() for line in lines]:
        errors = [line.strip() for line in lines if re.search(r"Error|error", line)]
        return None, errors[-1] if errors else "the run printed no table"
    start = [line.strip() for line in lines].index(HEADER) + 1
    rows = {}
    for line in lines[start:start + 16]:
        tokens = line.split()
        if len(tokens) != 6:
            raise RecordError(f"{path}: garbled sweep row {line!r}")
        code = int(tokens[0])
        rows[code] = {"pout_dbm": float(tokens[1]), "pae_pct": float(tokens[2]), "von_pct": float(tokens[3]),
                      "vsw_on_pct": float(tokens[4]), "flag": int(tokens[5])}
    if sorted(rows) != list(range(16)):
        raise RecordError(f"{path}: the sweep does not hold codes 0 to 15")
    return rows, None


def read_model(path):
    """The model's points keyed by (supply, code), and its summary"""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path} is missing: run make sweep first")
    summary = json.loads(path.read_text())
    points = {(round(point["supply_v"], 3), point["code"]): point for point in summary["points"]}
    return points, summary


def _number(value, digits=2):
    return "n/a" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def _table(columns, rows):
    widths = [max(len(str(cell)) for cell in [title] + [row[k] for row in rows]) for k, title in enumerate(columns)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(title).ljust(width) for title, width in zip(columns, widths)), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    out.append(rule)
    return out


def _codes(codes):
    if not codes:
        return "no code"
    if len(codes) == 1:
        return f"code {codes[0]}"
    if len(codes) == 2:
        return f"codes {codes[0]} and {codes[1]}"
    if codes == list(range(codes[0], codes[-1] + 1)):
        return f"codes {codes[0]} to {codes[-1]}"
    return f"codes {', '.join(map(str, codes))}"


def _window(rows):
    return _codes([code for code in range(16) if rows[code]["flag"] == 0])


def _best(rows):
    return max(range(16), key=lambda code: (rows[code]["pae_pct"], -code))


def corner_text(corner, supplies, folder, model_path, label):
    """One corner's tables, transistors beside the model"""
    points, summary = read_model(model_path)
    text = []
    for supply in supplies:
        rows, reason = read_transistors(folder(supply))
        level = float(supply)
        modelled = [points.get((round(level, 3), code)) for code in range(16)]
        if any(point is None for point in modelled):
            raise RecordError(f"{model_path}: the model holds no sweep at {supply} V")
        model_low = [code for code in range(16) if math.isfinite(modelled[code]["von_pct"])
                     and modelled[code]["von_pct"] <= 10.0]
        model_best = max(range(16), key=lambda code: (modelled[code]["pae_pct"], -code))
        title = f"{corner}, {supply} V, {label}"
        text += [f"**{title}**", ""]
        if rows is None:
            text += [f"The transistor run failed: {reason}. The model's best-PAE code here is {model_best} at "
                     f"{_number(modelled[model_best]['pae_pct'])}% PAE.", ""]
            continue
        table = []
        for code in range(16):
            row, point = rows[code], modelled[code]
            table.append([code, _number(row["pout_dbm"]), _number(point["pout_dbm"]), _number(row["pae_pct"]),
                          _number(point["pae_pct"]), _number(row["von_pct"]), _number(point["von_pct"]),
                          "low" if row["flag"] == 0 else "high"])
        text += _table(["Code", "Pout T (dBm)", "Pout M (dBm)", "PAE T (%)", "PAE M (%)", "Von T (% VDD)",
                        "Von M (% VDD)", "FLAG T"], table)
        best = _best(rows)
        text += ["", f"FLAG reads low at {_window(rows)} on the transistors. The best-PAE code is {best} "
                     f"({_number(rows[best]['pae_pct'])}%) on the transistors and {model_best} "
                     f"({_number(modelled[model_best]['pae_pct'])}%) in the model, whose drain at turn-on is under "
                     f"10% of VDD at {_codes(model_low)}. "
                     f"The largest PAE difference between the model and the transistors over the 16 codes is "
                     f"{max(abs(rows[c]['pae_pct'] - modelled[c]['pae_pct']) for c in range(16)):.2f} points.", ""]
    return text


def section(sweep=SWEEP):
    sweep = Path(sweep)
    text = [START, "", "Generated by ``python3 -m ravtrim.sweep_record`` from the runs of ``make sweep``; do not edit "
            "by hand. T is the transistors, M the model (ravtrim.model, with its parameters from block runs on the "
            "same netlists at the same corner). The model's drain at turn-on is compared with the specification's "
            "10% of VDD, whereas FLAG T is the sense's own decision, which trips anywhere from about 7 to 11%.", "",
            "Schematic sweep", "^^^^^^^^^^^^^^^", "",
            "``signoff sim signoff/ravtrim.toml sweep --schematic --corner C --at vdd=0.3,0.54,0.78,1.02,1.26`` "
            "and ``signoff sim signoff/ravtrim.toml model --schematic --corner C`` at tt, ss and ff. Every block is "
            "a schematic here, including the drawn core, whose fixed shunt was set on its extraction, so these "
            "figures differ from the extracted core's below. The supply feeds the drain, the driver and the sense "
            "alike.", ""]
    for corner in CORNERS:
        text += corner_text(corner, SUPPLIES,
                            lambda supply, corner=corner: sweep / corner / "spec" / "sweep" / f"{corner}_vdd_{supply}"
                            / "command.log",
                            sweep / f"model_{corner}" / "spec" / "model" / corner / "model" / "model.json",
                            "schematic")
    text += ["Extracted core at the corner's supply", "^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^", "",
             "``signoff sim signoff/ravtrim.toml sweep --corner tt,ss,ff`` and ``signoff sim signoff/ravtrim.toml "
             "model --corner tt,ss,ff``, with pa_stage, trim_bank and driver_last from their extraction as in the "
             "sign-off run.", ""]
    nominal = {"tt": "1.2", "ss": "1.14", "ff": "1.26"}
    for corner in CORNERS:
        text += corner_text(corner, [nominal[corner]],
                            lambda supply, corner=corner: sweep / "extracted" / "spec" / "sweep" / corner / "command.log",
                            sweep / "model_extracted" / "spec" / "model" / corner / "model" / "model.json",
                            "extracted core")
    text += [END]
    return "\n".join(text)


def main():
    print(f"reading the sweep runs in {SWEEP}")
    body = section()
    records = RECORDS.read_text()
    if START not in records or END not in records:
        raise RecordError(f"{RECORDS} holds no sweep table markers")
    head, rest = records.split(START, 1)
    _, tail = rest.split(END, 1)
    RECORDS.write_text(head + body + tail)
    print(f"wrote the code sweep into {RECORDS}")


if __name__ == "__main__":
    sys.exit(main())
