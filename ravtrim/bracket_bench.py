"""ZVS flag of the whole macro at both ends of the trim bank"""

import os
import sys
from pathlib import Path

from ravtrim import whole


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vbias = float(os.environ["SIGNOFF_VBIAS"])

    # run the bank's lowest and highest codes
    low = whole.run_code(folder / "code00", 0, vdd, vbias, header, netlist)
    print(f"code 0: flag {low.flag}, drain at turn-on {low.von_pct:.2f} % of VDD", flush=True)
    high = whole.run_code(folder / "code15", 15, vdd, vbias, header, netlist)
    print(f"code 15: flag {high.flag}, drain at turn-on {high.von_pct:.2f} % of VDD", flush=True)

    # a working sense reads low at code 0 and high at code 15
    print(f"flag_low = {low.flag}")
    print(f"flag_high = {high.flag}")
    print(f"flag_span = {high.flag - low.flag}")
    print(f"von_code0_pct = {low.von_pct:.6g}")
    print(f"von_code15_pct = {high.von_pct:.6g}")


if __name__ == "__main__":
    sys.exit(main())
