"""ZVS flag at the two ends of the trim bank"""

import sys

from ravtrim import trim_bench, whole


def main():
    folder, header, netlist, corner, vdd, vbias, temp = trim_bench.environment()
    print(f"bracket at corner {corner}: codes 0 and 15 in trim mode at {vdd:g} V, {vbias:g} V bias, {temp:g} C",
          flush=True)

    # run the bank's lowest and highest codes at the run's own point
    ends = {}
    for code in (0, 15):
        reading = whole.run_trim_mode(folder / f"code{code:02d}", code, vdd, vbias, header, netlist,
                                      temperature=temp)
        ends[code] = reading
        print(f"code {code}: flag {reading.flag} (settled strobes {reading.flags}), drain at turn-on "
              f"{reading.von_pct:.2f} % of VDD, switch node {reading.vsw_on_pct:.2f} % of VDD", flush=True)

    # print the bracket
    low, high = ends[0], ends[15]
    print(f"flag_low = {low.flag}")
    print(f"flag_high = {high.flag}")
    print(f"flag_span = {high.flag - low.flag}")
    print(f"von_code0_pct = {low.von_pct:.6g}")
    print(f"von_code15_pct = {high.von_pct:.6g}")
    print(f"vsw_on_code0_pct = {low.vsw_on_pct:.6g}")
    print(f"vsw_on_code15_pct = {high.vsw_on_pct:.6g}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
