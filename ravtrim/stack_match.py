"""Schematic stack against its extraction at the carrier"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stack_cgg.sp"
SCHEMATIC = ROOT / "circuits" / "pa_stage.spice"
BIAS = ROOT / "circuits" / "cascode_bias.spice"
FIGURES = ("cgg_cascode_pf", "cdrain_pf", "cgg_switch_pf")


class MatchError(RuntimeError):
    pass


def printed(text, names):
    """Values that ngspice printed as 'name = number', every name present and finite"""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
        if not found:
            raise MatchError(f"{name} was not printed")
        try:
            value = float(found[-1])
        except ValueError:
            raise MatchError(f"{name} is not a number: {found[-1]}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise MatchError(f"{name} is not finite")
        values[name] = value
    return values


def mismatch_pct(schematic, extracted):
    """Schematic against extracted, in percent of the extracted value, signed"""
    if extracted <= 0:
        raise MatchError(f"extracted value {extracted} is not positive")
    return 100.0 * (schematic - extracted) / extracted


def run(folder, header, stage, vdd, vbias):
    folder.mkdir(parents=True, exist_ok=True)
    title, body = DECK.read_text().split("\n", 1)
    body, count = re.subn(r"(?m)^\.param vdd=\S+ vbias=\S+", f".param vdd={vdd} vbias={vbias}", body)
    if count != 1:
        raise MatchError(f"{DECK}: parameter line not found")
    (folder / "run.sp").write_text(f"{title}\n.include {header}\n.include {BIAS}\n.include {stage}\n{body}")
    print(f"simulating {stage} in {folder}", flush=True)
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=600)
    text = (folder / "ngspice.log").read_text(errors="replace")
    problems = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|fatal", line)]
    if done.returncode != 0 or problems:
        raise MatchError(f"ngspice failed on {stage}: {problems[:2] or done.returncode}")
    return printed(text, FIGURES)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vbias = float(os.environ["SIGNOFF_VBIAS"])

    # same deck on both netlists
    extracted = run(folder / "extracted", header, os.environ["SIGNOFF_NETLIST"], vdd, vbias)
    schematic = run(folder / "schematic", header, SCHEMATIC, vdd, vbias)

    # print each capacitance and its mismatch
    worst = 0.0
    for name in FIGURES:
        error = mismatch_pct(schematic[name], extracted[name])
        worst = max(worst, abs(error))
        stem = name.removesuffix("_pf")
        print(f"{stem}_extracted_pf = {extracted[name]:.6g}")
        print(f"{stem}_schematic_pf = {schematic[name]:.6g}")
        print(f"{stem}_mismatch_pct = {error:.4g}")
    print(f"stack_mismatch_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MatchError as error:
        print(f"stack_match failed: {error}", file=sys.stderr)
        sys.exit(1)
