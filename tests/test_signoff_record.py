"""Sign-off record on small runs with known contents"""

import json
import os

import pytest

from ravtrim import signoff_record


def write_run(folder, values, report=None, bench_seconds=(("whole", "tt", 120.0), ("whole", "ss", 200.0))):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    if report is not None:
        (folder / "report.json").write_text(json.dumps(report))
    for bench, where, seconds in bench_seconds:
        run = folder / "spec" / bench / where
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.log.cmd").write_text("ngspice -b run.sp\n")
        (run / "run.log").write_text("done\n")
        os.utime(run / "run.log.cmd", (1000.0, 1000.0))
        os.utime(run / "run.log", (1000.0 + seconds, 1000.0 + seconds))


GOOD = "row,where,value,unit,netlist\nfunction_tt,tt,-0.41,dBm,layout\nstartup,ss,4.8,us,schematic\n"
REPORT = {"checks": {"spec": {"items": [{"name": "function_tt", "status": "open", "text": "-0.41 dBm"},
                                        {"name": "startup", "status": "pass", "text": "4.8 us"}]}}}


def test_rows_and_verdicts(tmp_path):
    print("two rows of the macro's configuration come out with their limits, sources and verdicts")
    write_run(tmp_path / "ravtrim", GOOD, REPORT)
    runs = {"ravtrim": (signoff_record.ROOT / "signoff" / "ravtrim.toml", tmp_path / "ravtrim", "abc1234")}
    text = signoff_record.rows_section(runs)
    assert "   * - function_tt\n     - at least 10 dBm\n     - tt\n     - -0.41 dBm\n     - extracted" in text
    assert "   * - startup\n     - at most 5 us\n     - ss\n     - 4.8 us\n     - schematic" in text
    assert "   * - function_tt\n     - open\n     - -0.41 dBm" in text
    assert "commit abc1234" in text


def test_bench_times_sum_and_longest(tmp_path):
    print("runs of 120 and 200 s sum to 320 s with ss the longest")
    write_run(tmp_path / "ravtrim", GOOD, REPORT)
    times = signoff_record.bench_times(tmp_path / "ravtrim")
    assert sorted(times["whole"]) == [("ss", pytest.approx(200.0)), ("tt", pytest.approx(120.0))]
    text = signoff_record.times_section({"ravtrim": (None, tmp_path / "ravtrim", "abc1234")})
    assert "   * - whole\n     - 2\n     - 320\n     - 200\n     - ss" in text


@pytest.mark.parametrize("values", ["row,where,value\nfunction_tt,tt,1\n",
                                    "row,where,value,unit,netlist\nfunction_tt,tt,abc,dBm,layout\n",
                                    "row,where,value,unit,netlist\nfunction_tt,tt,nan,dBm,layout\n",
                                    "row,where,value,unit,netlist\n"])
def test_garbled_values_fail(tmp_path, values):
    print("a values file with wrong columns, a word, NaN or no figure fails")
    write_run(tmp_path / "ravtrim", values, REPORT)
    with pytest.raises(signoff_record.RecordError):
        signoff_record.read_values(tmp_path / "ravtrim" / "spec" / "values.csv")


def test_missing_run_parts_fail(tmp_path):
    print("a missing report, a report with no spec check, an unknown row and a log-less run fail")
    write_run(tmp_path / "ravtrim", GOOD)
    runs = {"ravtrim": (signoff_record.ROOT / "signoff" / "ravtrim.toml", tmp_path / "ravtrim", "abc1234")}
    with pytest.raises(signoff_record.RecordError, match="report.json"):
        signoff_record.rows_section(runs)
    (tmp_path / "ravtrim" / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(signoff_record.RecordError, match="no spec check"):
        signoff_record.rows_section(runs)
    write_run(tmp_path / "other", "row,where,value,unit,netlist\nno_such_row,tt,1,V,layout\n", REPORT)
    with pytest.raises(signoff_record.RecordError, match="does not hold"):
        signoff_record.rows_section({"ravtrim": (runs["ravtrim"][0], tmp_path / "other", "abc1234")})
    (tmp_path / "other" / "spec" / "whole" / "tt" / "run.log").unlink()
    with pytest.raises(signoff_record.RecordError, match="no log"):
        signoff_record.bench_times(tmp_path / "other")
