"""Code-sweep record tests"""

from pathlib import Path

import pytest

from ravtrim import sweep_record

CASES = Path(__file__).resolve().parent / "cases"


def test_sweep_rows_read():
    rows, reason = sweep_record.read_transistors(CASES / "sweep_good.log")
    assert reason is None
    assert sorted(rows) == list(range(16))
    assert rows[15]["pae_pct"] == pytest.approx(3.2)
    assert rows[11]["flag"] == 1 and rows[12]["flag"] == 0


def test_window_and_best_code():
    rows, _ = sweep_record.read_transistors(CASES / "sweep_good.log")
    assert sweep_record._window(rows) == "codes 12 to 15"
    assert sweep_record._codes([0, 1]) == "codes 0 and 1"
    assert sweep_record._codes([]) == "no code"
    assert sweep_record._best(rows) == 15


def test_failed_run_gives_its_reason():
    rows, reason = sweep_record.read_transistors(CASES / "sweep_failed.log")
    assert rows is None
    assert "rising gate crossings" in reason


@pytest.mark.parametrize("case", ["sweep_garbled.log", "sweep_short.log", "absent.log"])
def test_bad_sweep_log_fails(case):
    with pytest.raises((sweep_record.RecordError, ValueError)):
        sweep_record.read_transistors(CASES / case)
