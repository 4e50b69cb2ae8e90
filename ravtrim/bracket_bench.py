"""ZVS flag at the ends of the trim bank and at the trimmed code"""

import os
import sys
from pathlib import Path

from ravtrim import trim, whole

NO_CODE = -1


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vbias = float(os.environ["SIGNOFF_VBIAS"])
    runs = {}

    # run one code once, reusing earlier runs
    def run(code):
        if code not in runs:
            result = whole.run_code(folder / f"code{code:02d}", code, vdd, vbias, header, netlist)
            runs[code] = result
            print(f"code {code}: flag {result.flag}, drain at turn-on {result.von_pct:.2f} % of VDD, "
                  f"switch node {result.vsw_on_pct:.2f} % of VDD", flush=True)
        return runs[code]

    # run the bank's lowest and highest codes
    low = run(0)
    high = run(15)

    # print the bracket
    print(f"flag_low = {low.flag}")
    print(f"flag_high = {high.flag}")
    print(f"flag_span = {high.flag - low.flag}")
    print(f"von_code0_pct = {low.von_pct:.6g}")
    print(f"von_code15_pct = {high.von_pct:.6g}")
    print(f"vsw_on_code0_pct = {low.vsw_on_pct:.6g}")
    print(f"vsw_on_code15_pct = {high.vsw_on_pct:.6g}", flush=True)

    # trim with the runs cached by code
    found = trim.run_trim(run)
    print(f"trim read codes {list(found.readings)}, {len(runs)} transients in this bench")
    if found.note:
        print(f"trim note: {found.note}")

    # print the flag at the trimmed code
    if found.code is None:
        print(f"NO CODE QUALIFIES: {trim.NO_MARGIN}. Code {NO_CODE} is printed and flag_trimmed is left out.")
        print(f"code = {NO_CODE}")
        return
    trimmed = runs[found.code]
    print(f"code = {found.code}")
    print(f"flag_trimmed = {trimmed.flag}")
    print(f"von_trimmed_pct = {trimmed.von_pct:.6g}")
    print(f"vsw_on_trimmed_pct = {trimmed.vsw_on_pct:.6g}")


if __name__ == "__main__":
    sys.exit(main())
