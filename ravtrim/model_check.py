"""Model against one short transmission run at the reset code"""

import sys

from ravtrim import model, trim, trim_bench, whole

# The carrier settles within about 3 ns of the clock's start, so an 8 ns run
# leaves ten whole settled periods for the power figures.
STOP_NS = 8.0


def main():
    folder, header, netlist, corner, vdd, vbias, temp = trim_bench.environment()
    code = trim.RESET_CODE
    print(f"model check at corner {corner}, {vdd:g} V, {temp:g} C: model and one {STOP_NS:g} ns transmission run "
          f"at code {code}", flush=True)

    # transistors in transmission
    final = whole.run_transmission(folder / f"transmission{code:02d}", code, vdd, vbias, header, netlist,
                                   stop_ns=STOP_NS)
    print(f"transistors at code {code}: {final.pout_dbm:.3f} dBm, PAE {final.pae_pct:.3f} %, drain at turn-on "
          f"{final.von_pct:.2f} % of VDD", flush=True)

    # model at the same code
    _, points, _ = model.evaluate(folder / "model", header, netlist, vdd, vbias, corner, code=code)
    modelled = points[(vdd, code)]
    print(f"model at code {code}: {modelled.pout_dbm:.3f} dBm, PAE {modelled.pae_pct:.3f} %, drain at turn-on "
          f"{modelled.von_pct:.2f} % of VDD")
    print(f"pae_pct = {final.pae_pct:.6g}")
    print(f"model_pae_pct = {modelled.pae_pct:.6g}")
    print(f"model_pae_error_pts = {abs(modelled.pae_pct - final.pae_pct):.6g}")


if __name__ == "__main__":
    sys.exit(main())
