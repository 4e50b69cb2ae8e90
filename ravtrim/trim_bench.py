"""Trim procedure on the whole macro at one corner"""

import os
import sys
from pathlib import Path

from ravtrim import model, trim, whole

NO_CODE = -1


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vbias = float(os.environ["SIGNOFF_VBIAS"])
    print(f"trim at corner {os.environ.get('SIGNOFF_CORNER')}, {vdd} V, {os.environ.get('SIGNOFF_TEMP')} C",
          flush=True)
    runs = {}

    # measure one code on the transistors
    def measure(code):
        result = whole.run_code(folder / f"code{code:02d}", code, vdd, vbias, header, netlist)
        runs[code] = result
        print(f"code {code}: flag {result.flag}, supply current {result.supply_current_ma:.3f} mA, "
              f"drain at turn-on {result.von_pct:.2f} % of VDD, switch node {result.vsw_on_pct:.2f} % of VDD",
              flush=True)
        return result

    # search the flag window
    found = trim.run_trim(measure)
    print(f"trim read codes {list(found.readings)} in {found.calls} transients")
    if found.window:
        print(f"low codes read: {found.window[0]} to {found.window[1]}, compared: {found.candidates}")
    if found.note:
        print(f"trim note: {found.note}")
    untrimmed = runs[trim.RESET_CODE]

    # pick the run that the figures come from
    # With no qualifying code the part keeps its reset code, so the figures come
    # from the reset-code run and code -1 marks that nothing was returned.
    if found.code is None:
        final = untrimmed
        code = NO_CODE
        print(f"NO CODE QUALIFIES: {trim.NO_MARGIN}. Code {NO_CODE} is printed, and the figures below come from "
              f"the reset code {trim.RESET_CODE}, which the part keeps.")
    else:
        final = runs[found.code]
        code = found.code
        print(f"trim returned code {code}; the figures below come from its run")

    # figures of the final run
    print(f"code = {code}")
    print(f"final_run_code = {final.code}")
    print(f"trim_calls = {found.calls}")
    print(f"pout_dbm = {final.pout_dbm:.6g}")
    print(f"pae_pct = {final.pae_pct:.6g}")
    print(f"ptot_mw = {final.ptot_mw:.6g}")
    print(f"von_pct = {final.von_pct:.6g}")
    print(f"vsw_on_pct = {final.vsw_on_pct:.6g}")
    print(f"von_untrimmed_pct = {untrimmed.von_pct:.6g}")
    print(f"vsw_on_untrimmed_pct = {untrimmed.vsw_on_pct:.6g}")
    print(f"vds_switch_v = {final.vds_switch_v:.6g}")
    print(f"vds_cascode_v = {final.vds_cascode_v:.6g}")
    print(f"vds_trim_v = {final.vds_trim_v:.6g}")
    print(f"h2_dbc = {final.h2_dbc:.6g}")

    # model at this corner, its sweep and the agreement at the final run's code
    _, points, summary = model.evaluate(folder / "model", header, netlist, vdd, vbias,
                                        os.environ.get("SIGNOFF_CORNER", ""), code=final.code)
    modelled = points[(vdd, final.code)]
    print(f"model at code {final.code}: PAE {modelled.pae_pct:.2f} % against {final.pae_pct:.2f} % on the "
          f"transistors, output {modelled.pout_dbm:.2f} dBm against {final.pout_dbm:.2f} dBm, drain at turn-on "
          f"{modelled.von_pct:.2f} % against {final.von_pct:.2f} % of VDD")
    print(f"model_best_code = {summary['best_code']}")
    print(f"model_pae_pct = {modelled.pae_pct:.6g}")
    print(f"model_pae_error_pts = {abs(modelled.pae_pct - final.pae_pct):.6g}")
    if found.code is None:
        print(f"code_error_lsb is not printed: the procedure returned no code, so none can be held against the "
              f"model's best-PAE code {summary['best_code']}")
    else:
        print(f"code_error_lsb = {abs(found.code - summary['best_code'])}")


if __name__ == "__main__":
    sys.exit(main())
