"""Kit tables for sizing, generated with ngspice"""

import csv
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "tables"
# cascode gate at tt, from the bias at the stage search's chosen point
CASCODE_GATE_V = 1.49
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "vbias": 3.3, "temp": 27},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.14, "vbias": 3.14, "temp": 85},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.26, "vbias": 3.47, "temp": -20},
}


class TableError(RuntimeError):
    pass


def header(corner):
    settings = CORNERS[corner]
    models = MODELS / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {settings['mos']}",
        f".lib {models}/cornerMOShv.lib {settings['mos']}",
        f".lib {models}/cornerRES.lib {settings['res']}",
        f".lib {models}/cornerCAP.lib {settings['cap']}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']} vbias={settings['vbias']}",
    ])


def simulate(deck):
    """Run one deck in a folder of its own and return ngspice's output"""
    with tempfile.TemporaryDirectory(prefix="ravtrim-table-") as folder:
        init = [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "\n".join(init) + "\n")
        Path(folder, "table.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "table.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small", text):
        raise TableError(f"ngspice failed:\n{text[-2000:]}")
    return text


def values(text, name):
    found = [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)]
    if not found:
        raise TableError(f"no value {name} in the ngspice output")
    return found


def on_resistance(corner):
    """On-resistance times width (ohm um) against gate voltage at 50 mV drain bias"""
    rows = []
    gates = [0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.4, 2.8, 3.3]
    for device, length in (("sg13_lv_nmos", 0.13), ("sg13_hv_nmos", 0.45)):
        lines = [f"on-resistance of {device}", header(corner),
                 "VG g 0 0", "VD d 0 0.05", f"XM d g 0 0 {device} w=100u l={length}u ng=20", ".control"]
        for gate in gates:
            if device.startswith("sg13_lv") and gate > 1.4:
                continue
            lines += [f"alter VG dc = {gate}", "op", f"print -0.05/i(vd)*100"]
        lines += [".endc", ".end"]
        text = simulate("\n".join(lines))
        results = values(text, r"-0\.05/i\(vd\)\*100")
        usable = [gate for gate in gates if not (device.startswith("sg13_lv") and gate > 1.4)]
        rows += [{"device": device, "length_um": length, "vgs": gate, "ron_ohm_um": value}
                 for gate, value in zip(usable, results)]
    return rows


def gm_over_id(corner):
    """gm/ID and current density against gate overdrive at VDS = VDD/2"""
    rows = []
    vdd = CORNERS[corner]["vdd"]
    for device, length in (("sg13_lv_nmos", 0.13), ("sg13_lv_pmos", 0.13), ("sg13_hv_nmos", 0.45)):
        sign = -1 if "pmos" in device else 1
        lines = [f"gm over ID of {device}", header(corner), f"VG g 0 {sign * 0.6}",
                 f"VD d 0 {sign * vdd / 2}", f"XM d g 0 0 {device} w=10u l={length}u ng=1",
                 ".control", f"dc VG 0 {sign * vdd} {sign * 0.02}",
                 "let id = abs(i(vd))", "let gm = abs(deriv(id))", "let ratio = gm/id",
                 "print abs(v(g)) id ratio", ".endc", ".end"]
        text = simulate("\n".join(lines))
        table = re.findall(r"(?m)^\s*\d+\t(\S+)\t(\S+)\t(\S+)\t(\S+)\s*$", text)
        if not table:
            raise TableError(f"no gm/ID table for {device}")
        for _, gate, current, ratio in table:
            rows.append({"device": device, "length_um": length, "vgs": abs(float(gate)),
                         "id_ua_per_um": float(current) / 10 * 1e6, "gm_over_id": float(ratio)})
    return rows


def inverter_delay(corner):
    """Fan-out-of-four delay of an lv inverter"""
    lines = [f"inverter delay", header(corner),
             "VDD vdd 0 {vdd}", "VIN in 0 pulse(0 {vdd} 100p 20p 20p 480p 1n)"]
    stages = ["in", "a", "b", "c"]
    for k in range(3):
        source, sink = stages[k], stages[k + 1]
        for copy in range(4 ** k):
            lines += [f"XP{k}_{copy} {sink} {source} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
                      f"XN{k}_{copy} {sink} {source} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1"]
    lines += [".tran 1p 2n", ".control", "run",
              "meas tran rise trig v(a) val={vdd/2} fall=1 targ v(b) val={vdd/2} rise=1",
              "meas tran fall trig v(a) val={vdd/2} rise=1 targ v(b) val={vdd/2} fall=1",
              "print rise fall", ".endc", ".end"]
    text = simulate("\n".join(lines).replace("{vdd/2}", str(CORNERS[corner]["vdd"] / 2)))
    return [{"stage": "lv inverter 2u/1u", "fanout": 4, "rise_ps": values(text, "rise")[-1] * 1e12,
             "fall_ps": values(text, "fall")[-1] * 1e12}]


def stack_charge(corner, casg):
    """Charge against drain voltage of the stack with the switch off and the cascode gate at bias"""
    stage = (ROOT / "circuits" / "pa_stage.spice").read_text()
    lines = [f"stack Q(V)", header(corner), stage, "VD d 0 dc 0 ac 1", f"VC casg 0 {casg}",
             "XPA d 0 casg 0 pa_stage", ".control"]
    drains = [round(0.1 * k, 2) for k in range(0, 46)]
    for drain in drains:
        lines += [f"alter VD dc = {drain}", "ac lin 1 1e8 1e8",
                  "let c = -imag(i(vd))/(2*3.14159265*1e8)", "print c*1e15"]
    lines += [".endc", ".end"]
    text = simulate("\n".join(lines))
    capacitance = values(text, r"c\*1e15")
    rows, charge = [], 0.0
    for k, (drain, value) in enumerate(zip(drains, capacitance)):
        if k:
            charge += 0.5 * (value + capacitance[k - 1]) * (drain - drains[k - 1])
        rows.append({"vdrain": drain, "c_ff": value, "q_fc": charge})
    return rows


def write(name, rows):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    path = OUTPUT / f"{name}.csv"
    with open(path, "w", newline="") as handle:
        handle.write("# generated by ravtrim/tables.py from the kit with ngspice\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {path} ({len(rows)} rows)", flush=True)
    return path


def read(name):
    path = OUTPUT / f"{name}.csv"
    if not path.exists():
        raise TableError(f"{path} is missing: run make tables")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return [{key: (value if key in ("device", "stage") else float(value)) for key, value in row.items()}
            for row in csv.DictReader(lines)]


def main():
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    for corner in ("tt", "ss", "ff"):
        print(f"tables at {corner}", flush=True)
        write(f"ron_{corner}", on_resistance(corner))
        write(f"gmid_{corner}", gm_over_id(corner))
        write(f"inverter_{corner}", inverter_delay(corner))
        write(f"stack_qv_{corner}", stack_charge(corner, casg=CASCODE_GATE_V))


if __name__ == "__main__":
    sys.exit(main())
