"""Trim at test temperature, then the stored code in transmission"""

import dataclasses
import fcntl
import hashlib
import json
import os
import sys
import time
import tomllib
from pathlib import Path

from ravtrim import model, trim, whole

NO_CODE = -1
LIMITS = whole.ROOT / "signoff" / "ravtrim.limits.toml"


class SetupError(RuntimeError):
    pass


def corner_point(name, path=LIMITS):
    """Nominal supply, bias rail and temperature of a corner from the locked limits"""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SetupError(f"{path}: cannot be read ({error})") from None
    found = [corner for corner in corners if corner.get("name") == name]
    if len(found) != 1:
        raise SetupError(f"{path}: {len(found)} corners named {name!r}, exactly one expected")
    corner = found[0]
    try:
        point = (float(corner["vdd"]), float(corner["params"]["vbias"]), float(corner["temp"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SetupError(f"{path}: corner {name!r} lacks a number for {error}") from None
    return point


class SharedProbes:
    """Trim-mode readings at one corner's tester point, shared by the bench's runs there

    The procedure runs at the corner's own supply and 27 C whatever point the run
    judges, so its readings are the same at the corner and at both stress points.
    Each code is simulated once, by the first run that takes its lock, and the
    other runs read what it wrote. The folder's name carries a hash of everything
    that sets the run, so a reading is never taken from another circuit or kit.
    """

    def __init__(self, folder, supply, rail, header, netlist):
        self.supply, self.rail, self.header, self.netlist = supply, rail, header, netlist
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.made_here = set()

    @staticmethod
    def key(supply, rail, header, netlist):
        """Hash of the header without its point, the cells, the decks and the tester point"""
        digest = hashlib.sha256()
        try:
            lines = Path(header).read_text().split("\n")
            parts = [Path(netlist).read_text(), whole.TRIM_DECK.read_text(),
                     (whole.ROOT / "circuits" / "ravtrim.spice").read_text(),
                     (whole.ROOT / "benches" / "network.sp").read_text()]
        except OSError as error:
            raise SetupError(f"the trim's inputs cannot be read ({error})") from None
        kept = [line for line in lines
                if not line.lstrip().lower().startswith(("*", ".temp", ".param vdd=", ".param vbias="))]
        for part in ["\n".join(kept)] + parts + [f"{supply!r} {rail!r} {whole.TESTER_TEMP!r}"]:
            digest.update(part.encode())
            digest.update(b"\0")
        return digest.hexdigest()[:16]

    def _paths(self, code):
        return self.folder / f"trim{code:02d}.lock", self.folder / f"trim{code:02d}.json"

    def _load(self, code, path):
        try:
            fields = json.loads(path.read_text())
            reading = whole.TrimReading(**fields)
        except (OSError, ValueError, TypeError) as error:
            raise SetupError(f"{path}: the shared reading cannot be read ({error})") from None
        if reading.code != code:
            raise SetupError(f"{path}: the shared reading is of code {reading.code!r}, not {code}")
        return reading

    def _make(self, code, result):
        reading = whole.run_trim_mode(self.folder / f"trim{code:02d}", code, self.supply, self.rail, self.header,
                                      self.netlist)
        partial = result.with_suffix(".part")
        partial.write_text(json.dumps(dataclasses.asdict(reading), default=lambda value: value.item()))
        os.replace(partial, result)
        self.made_here.add(code)
        return reading

    def known(self, code):
        """The reading of code if a run has written it, else None"""
        _, result = self._paths(code)
        return self._load(code, result) if result.exists() else None

    def start(self, code):
        """Simulate code unless another run has it or holds it; True once it is read or taken"""
        lock, result = self._paths(code)
        with open(lock, "a") as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return None
            try:
                return self._load(code, result) if result.exists() else self._make(code, result)
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)

    def read(self, code):
        """The reading of code, waiting for the run that simulates it, or made here"""
        lock, result = self._paths(code)
        with open(lock, "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            try:
                return self._load(code, result) if result.exists() else self._make(code, result)
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)


def environment():
    """The run's folder, files and point from signoff's variables"""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                 "SIGNOFF_VDD", "SIGNOFF_VBIAS", "SIGNOFF_TEMP") if name not in os.environ]
    if missing:
        raise SetupError(f"{', '.join(missing)} not set: run this bench through signoff")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VBIAS"]),
            float(os.environ["SIGNOFF_TEMP"]))


def main():
    started = time.monotonic()
    folder, header, netlist, corner, vdd, vbias, temp = environment()
    supply, rail, nominal_temp = corner_point(corner)
    nominal = abs(vdd - supply) < 1e-9 and abs(temp - nominal_temp) < 1e-9
    print(f"trim bench at corner {corner}: trim in trim mode at {supply:g} V, {rail:g} V bias, "
          f"{whole.TESTER_TEMP:g} C; stored code in transmission at {vdd:g} V, {vbias:g} V bias, {temp:g} C",
          flush=True)
    runs = {}
    key = SharedProbes.key(supply, rail, header, netlist)
    shared = SharedProbes(folder.parent / "tester" / f"{corner}_{key}", supply, rail, header, netlist)
    print(f"trim-mode runs of corner {corner} are shared in {shared.folder}", flush=True)

    # take the probes that no other run of the corner has taken
    # The probes are read in a fixed order until the first low code, so the
    # runs at the corner's three points can simulate them side by side. This
    # stops at the first low code that any run has found.
    for index, code in enumerate(trim.PROBES):
        earlier = [shared.known(before) for before in trim.PROBES[:index]]
        if any(reading is not None and not reading.flag for reading in earlier):
            break
        reading = shared.start(code)
        if reading is not None and not reading.flag:
            break

    # measure one code in trim mode, as the tester does
    def measure(code):
        reading = shared.read(code)
        runs[code] = reading
        source = "simulated here" if code in shared.made_here else "read from the shared run"
        print(f"code {code}: flag {reading.flag} (settled strobes {reading.flags}), supply current "
              f"{reading.supply_current_ma:.4f} mA, drain at turn-on {reading.von_pct:.2f} % of VDD, "
              f"HOLDP - HOLDN {', '.join(f'{value:.1f}' for value in reading.holds_mv)} mV ({source})", flush=True)
        return reading

    # search the flag window
    found = trim.run_trim(measure)
    print(f"trim read codes {list(found.readings)} in {found.calls} trim-mode transients")
    if found.window:
        print(f"low codes read: {found.window[0]} to {found.window[1]}, compared: {found.candidates}")
    if found.note:
        print(f"trim note: {found.note}")

    # The held difference must stand still by the decided strobe, or a code
    # near the trip reads the hold's settling rather than the drain.
    step = max(abs(reading.holds_mv[-1] - reading.holds_mv[-2]) for reading in runs.values())
    print(f"hold_step_mv = {step:.6g}")

    # stored code
    # With no qualifying code the part keeps its reset code, so the transmission
    # run is made there and code -1 marks that nothing was returned.
    if found.code is None:
        stored = trim.RESET_CODE
        print(f"NO CODE QUALIFIES: {trim.NO_MARGIN}. Code {NO_CODE} is printed, and the transmission run is made "
              f"at the reset code {trim.RESET_CODE}, which the part keeps.")
    else:
        stored = found.code
        print(f"trim returned code {stored}; the figures below come from its transmission run")

    # transmission run at the stored code and the run's own point
    # Its folder keeps the name code<NN>, where the datasheet plots read it.
    final = whole.run_transmission(folder / f"code{stored:02d}", stored, vdd, vbias, header, netlist)
    print(f"code = {NO_CODE if found.code is None else found.code}")
    print(f"final_run_code = {final.code}")
    print(f"trim_calls = {found.calls}")
    print(f"transients = {found.calls + 1}")
    print(f"trim_temp_c = {whole.TESTER_TEMP:g}")
    print(f"trim_vdd_v = {supply:g}")
    print(f"pout_dbm = {final.pout_dbm:.6g}")
    print(f"pae_pct = {final.pae_pct:.6g}")
    print(f"ptot_mw = {final.ptot_mw:.6g}")
    print(f"von_pct = {final.von_pct:.6g}")
    print(f"vsw_on_pct = {final.vsw_on_pct:.6g}")
    print(f"von_untrimmed_pct = {runs[trim.RESET_CODE].von_pct:.6g}")
    print(f"vsw_on_untrimmed_pct = {runs[trim.RESET_CODE].vsw_on_pct:.6g}")
    print(f"vds_switch_v = {final.vds_switch_v:.6g}")
    print(f"vds_cascode_v = {final.vds_cascode_v:.6g}")
    print(f"vds_trim_v = {final.vds_trim_v:.6g}")
    print(f"h2_dbc = {final.h2_dbc:.6g}", flush=True)

    # model where its rows are judged
    # The code and model_pae rows hold at the corner's own point only, so the
    # stress points skip the model and its block runs.
    if nominal:
        _, points, summary = model.evaluate(folder / "model", header, netlist, vdd, vbias, corner, code=final.code)
        modelled = points[(vdd, final.code)]
        print(f"model at code {final.code}: PAE {modelled.pae_pct:.2f} % against {final.pae_pct:.2f} % on the "
              f"transistors, output {modelled.pout_dbm:.2f} dBm against {final.pout_dbm:.2f} dBm, drain at "
              f"turn-on {modelled.von_pct:.2f} % against {final.von_pct:.2f} % of VDD")
        print(f"model_best_code = {summary['best_code']}")
        print(f"model_pae_pct = {modelled.pae_pct:.6g}")
        print(f"model_pae_error_pts = {abs(modelled.pae_pct - final.pae_pct):.6g}")
        if found.code is None:
            print(f"code_error_lsb is not printed: the procedure returned no code, so none can be held against "
                  f"the model's best-PAE code {summary['best_code']}")
        else:
            print(f"code_error_lsb = {abs(found.code - summary['best_code'])}")
    else:
        print(f"model not run: no row reads its figures at {vdd:g} V and {temp:g} C")
    print(f"trim bench wall time {time.monotonic() - started:.0f} s", flush=True)


if __name__ == "__main__":
    sys.exit(main())
