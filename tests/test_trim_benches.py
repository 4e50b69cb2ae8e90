"""Trim-mode measurements and the trim, bracket and model-check benches"""

import math
import re

import numpy as np
import pytest

from ravtrim import bracket_bench, measure, model, model_check, trim, trim_bench, whole

VDD = 1.2
RAIL = 3.3
PERIOD = 1.0 / whole.CARRIER
STROBE_PERIOD = measure.STROBE_PERIOD


def write_columns(path, columns):
    # write an ngspice wrdata file: a time column before every vector
    time = columns[0]
    rows = np.column_stack([value for vector in columns[1:] for value in (time, vector)])
    np.savetxt(path, rows)


def strobe_train(time, first=1.0e-9, vdd=VDD):
    strobe = np.zeros_like(time)
    for k in range(int((time[-1] - first) / STROBE_PERIOD) + 1):
        rise = first + k * STROBE_PERIOD
        strobe += np.clip((time - rise) / 30e-12, 0, 1) - np.clip((time - rise - STROBE_PERIOD / 2) / 30e-12, 0, 1)
    return vdd * strobe


def steps(time, levels, first=1.0e-9):
    # a level that changes 0.5 ns after each strobe rise and holds until the next
    values = np.full_like(time, levels[0])
    for k, level in enumerate(levels):
        values[time >= first + k * STROBE_PERIOD + 0.5e-9] = level
    return values


# Held difference before each strobe

TIME = np.arange(0.0, 24e-9, 1e-12)


def test_held_difference_known_answer():
    print("HOLDP - HOLDN before each strobe reads the level set after the strobe before")
    levels = [0.210, 0.078, 0.036, 0.019, 0.040, 0.019, 0.012, 0.008]
    holdp = 0.5 + steps(TIME, [0.0] + levels)
    holdn = np.full_like(TIME, 0.5)
    held = whole.held_differences(TIME, holdp, holdn, strobe_train(TIME), VDD)
    assert [instant for instant, _ in held] == pytest.approx([1.0e-9 + 15e-12 + k * STROBE_PERIOD
                                                              for k in range(8)], abs=2e-12)

    # the level set after strobe k is read before strobe k + 1
    assert [value for _, value in held] == pytest.approx([0.0, 0.0] + levels[:6], abs=1e-9)


def test_held_difference_sign_follows_the_pins():
    print("swapped hold nodes read the difference with the other sign")
    holdp = 0.5 + steps(TIME, [0.0, 0.030, 0.030, 0.030, 0.030, 0.030, 0.030, 0.030])
    holdn = np.full_like(TIME, 0.5)
    forward = whole.held_differences(TIME, holdp, holdn, strobe_train(TIME), VDD)
    backward = whole.held_differences(TIME, holdn, holdp, strobe_train(TIME), VDD)
    assert forward[-1][1] == pytest.approx(0.030, abs=1e-9)
    assert backward[-1][1] == pytest.approx(-0.030, abs=1e-9)


def test_held_difference_garbled_fails():
    print("NaN on a hold node, a short hold array and a run with no strobe fail")
    holdp = np.full_like(TIME, 0.5)
    holdp[5000] = np.nan
    with pytest.raises(measure.MeasureError):
        whole.held_differences(TIME, holdp, np.full_like(TIME, 0.5), strobe_train(TIME), VDD)
    with pytest.raises(measure.MeasureError):
        whole.held_differences(TIME, np.full(TIME.size - 3, 0.5), np.full_like(TIME, 0.5), strobe_train(TIME), VDD)
    with pytest.raises(measure.MeasureError, match="no strobe"):
        whole.held_differences(TIME, np.full_like(TIME, 0.5), np.full_like(TIME, 0.5), np.zeros_like(TIME), VDD)


@pytest.mark.parametrize("values, drift", [
    ([0.210, 0.078, 0.036, 0.019, 0.040, 0.019, 0.012], 0.028),
    ([0.012, 0.019, 0.040, 0.019, 0.036, 0.078, 0.210], 0.191),
    ([0.005, -0.004, 0.001, 0.002], 0.009),
    ([-0.004, 0.005, 0.002, 0.001], 0.009),
])
def test_hold_drift_over_the_last_four(values, drift):
    print(f"held differences {values} drift by {drift * 1e3:.0f} mV over the last four")
    held = [(k * STROBE_PERIOD, value) for k, value in enumerate(values)]
    assert whole.hold_drift(held) == pytest.approx(drift, abs=1e-12)


def test_hold_drift_needs_four_finite_values():
    print("three values, None and a NaN fail")
    with pytest.raises(measure.MeasureError, match="4 needed"):
        whole.hold_drift([(0.0, 0.01), (1.0, 0.02), (2.0, 0.03)])
    with pytest.raises(measure.MeasureError):
        whole.hold_drift(None)
    with pytest.raises(measure.MeasureError):
        whole.hold_drift([(0.0, 0.01), (1.0, math.nan), (2.0, 0.03), (3.0, 0.02)])


# Trim-mode run length and deck

def test_trim_run_holds_four_settled_strobes():
    print("strobes from 1.0 ns, settled after 4 ns: reads at 4.2, 7.4, 10.6 and 13.8 ns, stop at 15.1 ns")
    assert whole.trim_stop() == pytest.approx(15.1e-9, abs=1e-15)
    assert whole.trim_stop(settle=8e-9) == pytest.approx(21.5e-9, abs=1e-15)
    assert whole.trim_stop(settle=0.0, strobes=1) == pytest.approx(2.3e-9, abs=1e-15)


def test_trim_deck_sets_the_tester_point():
    print("the trim deck carries 27 C after the header, the corner's supply and rail, the code and the stop")
    deck = whole.trim_deck(5, 1.14, 3.14, header="/run/header.spice", netlist="/run/cells.spice")
    lines = deck.split("\n")
    assert lines[0] == whole.TRIM_DECK.read_text().split("\n")[0]
    assert deck.index(".include /run/header.spice") < deck.index(".include /run/cells.spice") < deck.index(".temp 27")
    assert re.search(r"(?m)^\.param supply=1\.14 rail=3\.14 code=5 strobe_delay=1n clock_start=0\.5n$", deck)
    assert re.search(r"(?m)^tran 1p 15\.1n 0 2p$", deck)
    assert len(re.findall(r"(?m)^\.temp ", deck)) == 1
    assert "pulse(0 {supply}" in deck and "VSENSE sensesrc 0 {supply}" in deck
    bracket = whole.trim_deck(0, 1.26, 3.47, temperature=-20)
    assert re.search(r"(?m)^\.temp -20$", bracket)


@pytest.mark.parametrize("code, supply, rail", [(-1, 1.2, 3.3), (16, 1.2, 3.3), (True, 1.2, 3.3), (8.0, 1.2, 3.3),
                                                (8, "1.2V", 3.3), (8, math.nan, 3.3), (8, 1.2, 0.0)])
def test_trim_deck_refuses_bad_settings(code, supply, rail):
    print(f"code {code!r}, supply {supply!r}, rail {rail!r} must fail")
    with pytest.raises((whole.BenchError, measure.MeasureError)):
        whole.trim_deck(code, supply, rail)


def test_trim_deck_switch_copy_matches_the_switch():
    copy = re.search(r"(?m)^XTH .*$", whole.TRIM_DECK.read_text()).group(0)
    switch = re.search(r"(?m)^XSW .*$", (whole.ROOT / "circuits" / "pa_stage.spice").read_text()).group(0)
    sizes = [dict(re.findall(r"\b(w|l|ng)=(\S+)", line)) for line in (copy, switch)]
    print(f"switch copy {sizes[0]}, switch {sizes[1]}")
    assert sizes[0] == sizes[1]


def test_transmission_deck_holds_the_sense_off():
    print("the transmission deck sets sense=0 and its own stop")
    deck = whole.deck_for(8, sense=False, stop_ns=8.0)
    assert re.search(r"(?m)^\.param code=8 strobe_delay=1\.0n clock_start=0\.5n sense=0$", deck)
    assert re.search(r"(?m)^tran 1p 8n 0 2p$", deck)
    assert re.search(r"(?m)^VSTROBE strobesrc 0 pulse\(0 \{vdd\*sense\}", deck)
    assert re.search(r"(?m)^VSENSE sensesrc 0 \{vdd\*sense\}$", deck)
    assert re.search(r"(?m)^Xdut clk strobe sense_en ", deck)


# Trim-mode readings

def trim_run(folder, flags=(1, 1, 1, 1, 0), feed=20e-3, vdd_current=5e-3, rail_current=0.1e-3, drop=None,
             strobe=True, ripple=0.0):
    # Gate crosses 0.6 V rising at a quarter period; the drain ramps so it
    # reads 0.08 V at turn-on. FLAG takes each level 0.5 ns after its strobe.
    gate_sweep = np.linspace(0, 1.2, 601)
    write_columns(folder / "threshold.txt",
                  [gate_sweep, -whole.THRESHOLD_CURRENT * np.exp((gate_sweep - 0.6) / 0.03)])
    time = np.arange(0, whole.trim_stop(), 0.5e-12)
    phase = (time / PERIOD) % 1.0
    gate = 1.2 * (np.clip((phase - 0.25) / 0.05 + 0.5, 0, 1) - np.clip((phase - 0.75) / 0.05 + 0.5, 0, 1))
    drain = -0.02 + 0.4 * phase
    level = np.ones_like(time)
    wobble = 1.0 + ripple * np.sin(2 * np.pi * time / STROBE_PERIOD)
    wave = {"drain": drain, "gate": gate, "mid": 0.5 * drain, "flag": VDD * steps(time, list(flags)),
            "strobe": strobe_train(time) if strobe else 0 * level, "i_feed": -feed * wobble,
            "i_vdd": -vdd_current * level, "i_vbias": -rail_current * level, "holdp": 0.5 + 0.01 * level,
            "holdn": 0.5 * level}
    columns = [time] + [wave[name] for name in whole.TRIM_WAVEFORMS if name != drop]
    write_columns(folder / "trim.txt", columns)


def test_trim_reading_known_answer(tmp_path):
    print("20 mA feed, 5 mA VDD and 0.1 mA at 3.3 V read 25.275 mA; FLAG is the last settled strobe's")
    trim_run(tmp_path)
    reading = whole.trim_reading(tmp_path, VDD, RAIL, 8)
    assert reading.code == 8
    assert reading.flag == 0
    assert reading.flags == [1, 1, 1, 0]
    assert reading.supply_current == pytest.approx((24e-3 + 6e-3 + 0.33e-3) / 1.2, rel=1e-4)
    assert reading.von_pct == pytest.approx(100 * 0.08 / 1.2, abs=0.05)
    assert reading.holds_mv[-1] == pytest.approx(10.0, abs=1e-6)


def test_trim_reading_tells_flags_apart(tmp_path):
    print("a FLAG that ends high reads 1")
    trim_run(tmp_path, flags=(0, 0, 0, 0, 1))
    assert whole.trim_reading(tmp_path, VDD, RAIL, 8).flag == 1


def test_trim_reading_rail_counts_at_its_own_level(tmp_path):
    print("1 mA on the rail adds 2.75 mA at 1.2 V, not 1 mA")
    trim_run(tmp_path, rail_current=1e-3)
    with_rail = whole.trim_reading(tmp_path, VDD, RAIL, 8).supply_current
    trim_run(tmp_path, rail_current=0.0 + 1e-9)
    without = whole.trim_reading(tmp_path, VDD, RAIL, 8).supply_current
    assert with_rail - without == pytest.approx(3.3e-3 / 1.2, rel=1e-3)


def test_trim_reading_averages_a_whole_strobe_period(tmp_path):
    print("a ripple at the strobe rate averages out of the supply current")
    trim_run(tmp_path, ripple=0.2)
    assert whole.trim_reading(tmp_path, VDD, RAIL, 8).supply_current == pytest.approx(
        (24e-3 + 6e-3 + 0.33e-3) / 1.2, rel=2e-3)


@pytest.mark.parametrize("kwargs, words", [({"drop": "flag"}, "columns"), ({"strobe": False}, "no strobe"),
                                           ({"feed": -20e-3}, "delivers")])
def test_trim_reading_garbled_run_fails(tmp_path, kwargs, words):
    print(f"a run with {kwargs} must fail")
    trim_run(tmp_path, **kwargs)
    with pytest.raises(measure.MeasureError, match=words):
        whole.trim_reading(tmp_path, VDD, RAIL, 8)


def test_trim_reading_missing_file_fails(tmp_path):
    trim_run(tmp_path)
    (tmp_path / "trim.txt").unlink()
    with pytest.raises(measure.MeasureError):
        whole.trim_reading(tmp_path, VDD, RAIL, 8)


# Corner table

@pytest.mark.parametrize("name, point", [("tt", (1.2, 3.3, 27.0)), ("ss", (1.14, 3.14, 85.0)),
                                         ("ff", (1.26, 3.47, -20.0))])
def test_corner_point_from_the_limits(name, point):
    print(f"corner {name}: {point}")
    assert trim_bench.corner_point(name) == point


def test_corner_point_refuses_unknown_and_garbled(tmp_path):
    print("an unknown corner, a garbled file and a corner without its rail fail")
    with pytest.raises(trim_bench.SetupError, match="0 corners"):
        trim_bench.corner_point("nokit")
    (tmp_path / "limits.toml").write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(trim_bench.SetupError, match="cannot be read"):
        trim_bench.corner_point("tt", tmp_path / "limits.toml")
    (tmp_path / "limits.toml").write_text("[[corner]]\nname = 'tt'\nvdd = 1.2\ntemp = 27\n")
    with pytest.raises(trim_bench.SetupError, match="lacks"):
        trim_bench.corner_point("tt", tmp_path / "limits.toml")
    with pytest.raises(trim_bench.SetupError, match="cannot be read"):
        trim_bench.corner_point("tt", tmp_path / "missing.toml")


# Benches on scripted runs

class ScriptedParts:
    """Stands in for the trim-mode and transmission runs, recording each call"""

    def __init__(self, low, model_pae_offset=2.0):
        self.low = set(low)
        self.trim_calls = []
        self.transmission_calls = []
        self.model_calls = []
        self.model_pae_offset = model_pae_offset

    def trim_mode(self, folder, code, supply, rail, header, netlist, temperature=whole.TESTER_TEMP):
        self.trim_calls.append((code, supply, rail, temperature))
        return whole.TrimReading(code=code, flag=int(code not in self.low), supply_current=(30.0 - code) * 1e-3,
                                 von_pct=abs(code - 7) * 4.0 + 1.0, vsw_on_pct=2.0,
                                 flags=[1, 1, 1, int(code not in self.low)], holds_mv=[9.0, 8.0, 7.5, 7.4])

    def transmission(self, folder, code, vdd, vbias, header, netlist, stop_ns=whole.STOP_NS):
        self.transmission_calls.append((code, vdd, vbias, stop_ns))
        return whole.Figures(code=code, pout_mw=10.0, pout_dbm=10.0, pin_mw=0.5, pfeed_mw=20.0, pvdd_mw=5.0,
                             pvbias_mw=0.1, ptot_mw=25.1, pae_pct=30.0 + code, von_pct=abs(code - 7) * 3.0 + 0.5,
                             vsw_on_pct=1.5, flag=None, vds_switch_v=1.2, vds_cascode_v=3.0 + code / 100,
                             vds_trim_v=3.0, h2_dbc=-25.0, supply_current=25e-3, switch_vth_mv=420.0)

    def model(self, folder, header, netlist, vdd, vbias, corner="", code=None):
        self.model_calls.append((vdd, code))
        points = {(vdd, number): model.Point(code=number, supply_v=vdd, pout_w=1e-2, amplitude_v=1.0, feed_w=0.1,
                                             vdd_w=0.0, bias_w=0.0, input_w=0.0, losses_w={}, von_pct=5.0,
                                             vsw_on_pct=2.0, drain_peak_v=3.0, mid_peak_v=1.0, periods=20)
                  for number in range(16)}
        for (_, number), point in points.items():
            point.pout_w = (30.0 + number + self.model_pae_offset) / 100 * point.feed_w
        return None, points, {"best_code": 12}


def run_files(folder, corner, vdd, temp, vbias, cells):
    # a run folder with its header and cells, as signoff writes them
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner} temp={temp} vdd={vdd}\n.lib models.lib mos_{corner}\n.temp {temp}\n"
                      f".param vdd={vdd}\n.param vbias={vbias}\n")
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    return header, netlist


@pytest.fixture
def bench_run(tmp_path, monkeypatch):
    def start(bench, low, corner="tt", vdd="1.2", temp="27", vbias="3.3", cells="* cells\n", **kwargs):
        folder = tmp_path / "spec" / f"{corner}_{vdd}_{temp}"
        header, netlist = run_files(folder, corner, vdd, temp, vbias, cells)
        for name, value in (("SIGNOFF_DIR", str(folder)), ("SIGNOFF_HEADER", str(header)),
                            ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_VDD", vdd), ("SIGNOFF_VBIAS", vbias),
                            ("SIGNOFF_CORNER", corner), ("SIGNOFF_TEMP", temp)):
            monkeypatch.setenv(name, value)
        tester = ScriptedParts(low, **kwargs)
        monkeypatch.setattr(whole, "run_trim_mode", tester.trim_mode)
        monkeypatch.setattr(whole, "run_transmission", tester.transmission)
        monkeypatch.setattr(whole, "run_code", lambda *args, **kw: pytest.fail("run_code is not a trim-bench run"))
        monkeypatch.setattr(model, "evaluate", tester.model)
        bench.main()
        return tester

    return start


def printed(capsys):
    text = capsys.readouterr().out
    print(text)
    return text.split("\n")


def test_trim_bench_trims_at_27_c_and_judges_in_transmission(bench_run, capsys):
    tester = bench_run(trim_bench, range(6, 11))
    lines = printed(capsys)
    assert [call[0] for call in tester.trim_calls] == [8, 9, 10, 11]
    assert {call[1:] for call in tester.trim_calls} == {(1.2, 3.3, 27.0)}
    assert tester.transmission_calls == [(9, 1.2, 3.3, whole.STOP_NS)]
    assert tester.model_calls == [(1.2, 9)]
    for line in ("code = 9", "final_run_code = 9", "trim_calls = 4", "transients = 5", "pae_pct = 39",
                 "von_pct = 6.5", "von_untrimmed_pct = 5", "vds_cascode_v = 3.09", "model_pae_error_pts = 2",
                 "code_error_lsb = 3", "trim_temp_c = 27", "trim_vdd_v = 1.2", "hold_step_mv = 0.1"):
        assert line in lines


def test_trim_bench_at_a_stress_point_keeps_the_tester_point(bench_run, capsys):
    # ss at 1.26 V and -20 C: the trim still runs at 1.14 V, 3.14 V and 27 C
    tester = bench_run(trim_bench, range(3, 8), corner="ss", vdd="1.26", temp="-20", vbias="3.14")
    lines = printed(capsys)
    assert {call[1:] for call in tester.trim_calls} == {(1.14, 3.14, 27.0)}
    assert tester.transmission_calls == [(6, 1.26, 3.14, whole.STOP_NS)]
    assert tester.model_calls == []
    assert any(line.startswith("model not run") for line in lines)
    assert not any(line.startswith(("model_pae_error_pts", "code_error_lsb")) for line in lines)
    assert "von_pct = 3.5" in lines


def test_trim_bench_without_a_code_keeps_the_reset_code(bench_run, capsys):
    tester = bench_run(trim_bench, [])
    lines = printed(capsys)
    assert [call[0] for call in tester.trim_calls] == [8, 5, 11, 2, 14, 0]
    assert tester.transmission_calls == [(8, 1.2, 3.3, whole.STOP_NS)]
    assert any(line.startswith("NO CODE QUALIFIES") for line in lines)
    for line in ("code = -1", "final_run_code = 8", "trim_calls = 6", "von_pct = 3.5", "pae_pct = 38",
                 "model_pae_error_pts = 2"):
        assert line in lines
    assert not any(line.startswith("code_error_lsb =") for line in lines)


def test_trim_bench_shares_the_tester_runs_of_a_corner(bench_run, capsys):
    print("the stress points of a corner read the trim-mode runs that its own point made")
    first = bench_run(trim_bench, range(6, 11))
    held = bench_run(trim_bench, range(6, 11), vdd="1.26", temp="-20")
    lines = printed(capsys)
    assert [call[0] for call in first.trim_calls] == [8, 9, 10, 11]
    assert held.trim_calls == []
    assert held.transmission_calls == [(9, 1.26, 3.3, whole.STOP_NS)]
    assert lines.count("code = 9") == 2 and lines.count("trim_calls = 4") == 2
    assert sum("(read from the shared run)" in line for line in lines) == 4


@pytest.mark.parametrize("other", [{"cells": "* other cells\n"}, {"corner": "ss", "vbias": "3.14", "vdd": "1.14",
                                                                    "temp": "85"}])
def test_trim_bench_shares_nothing_across_cells_or_corners(bench_run, other):
    print(f"a run with {other} simulates its own trim-mode runs")
    bench_run(trim_bench, range(6, 11))
    again = bench_run(trim_bench, range(6, 11), **other)
    assert [call[0] for call in again.trim_calls] == [8, 9, 10, 11]


def test_trim_bench_probes_stop_at_a_low_code_read_by_another_run(tmp_path, monkeypatch):
    print("with code 8 low on record, a run simulates no further probe and reads 8 from the record")
    header, netlist = run_files(tmp_path / "run", "tt", "1.2", "27", "3.3", "* cells\n")
    tester = ScriptedParts(range(6, 11))
    monkeypatch.setattr(whole, "run_trim_mode", tester.trim_mode)
    shared = trim_bench.SharedProbes(tmp_path / "tester", 1.2, 3.3, str(header), str(netlist))
    assert shared.read(8).flag == 0
    other = trim_bench.SharedProbes(tmp_path / "tester", 1.2, 3.3, str(header), str(netlist))
    assert other.known(8).flag == 0 and other.known(5) is None
    assert other.read(8).flag == 0 and other.made_here == set()
    assert [call[0] for call in tester.trim_calls] == [8]


def test_trim_bench_skips_a_probe_that_another_run_holds(tmp_path, monkeypatch):
    print("a probe whose lock another run holds is left to it")
    import fcntl
    header, netlist = run_files(tmp_path / "run", "tt", "1.2", "27", "3.3", "* cells\n")
    tester = ScriptedParts([])
    monkeypatch.setattr(whole, "run_trim_mode", tester.trim_mode)
    shared = trim_bench.SharedProbes(tmp_path / "tester", 1.2, 3.3, str(header), str(netlist))
    with open(tmp_path / "tester" / "trim08.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        assert shared.start(8) is None
        assert shared.start(5).code == 5
    assert [call[0] for call in tester.trim_calls] == [5]


@pytest.mark.parametrize("text, words", [("{", "cannot be read"), ('{"code": 5}', "cannot be read"),
                                         ('{"code": 5, "flag": 1, "supply_current": 0.02, "von_pct": 1.0, '
                                          '"vsw_on_pct": 1.0, "flags": [1], "holds_mv": [1.0]}', "of code 5")])
def test_trim_bench_garbled_shared_reading_fails(tmp_path, text, words):
    print(f"a shared reading {text[:20]!r} of code 8 must fail")
    header, netlist = run_files(tmp_path / "run", "tt", "1.2", "27", "3.3", "* cells\n")
    shared = trim_bench.SharedProbes(tmp_path / "tester", 1.2, 3.3, str(header), str(netlist))
    (tmp_path / "tester" / "trim08.json").write_text(text)
    with pytest.raises(trim_bench.SetupError, match=words):
        shared.read(8)


def test_trim_bench_key_ignores_only_the_point(tmp_path):
    print("the key holds across temperature and supply lines, and moves with the models and the cells")
    files = [run_files(tmp_path / name, corner, vdd, temp, "3.3", cells)
             for name, corner, vdd, temp, cells in (("a", "tt", "1.2", "27", "x"), ("b", "tt", "1.26", "-20", "x"),
                                                    ("c", "ff", "1.2", "27", "x"), ("d", "tt", "1.2", "27", "y"))]
    keys = [trim_bench.SharedProbes.key(1.2, 3.3, str(header), str(netlist)) for header, netlist in files]
    assert keys[0] == keys[1]
    assert len({keys[0], keys[2], keys[3]}) == 3
    assert trim_bench.SharedProbes.key(1.14, 3.3, *map(str, files[0])) != keys[0]
    with pytest.raises(trim_bench.SetupError, match="cannot be read"):
        trim_bench.SharedProbes.key(1.2, 3.3, str(tmp_path / "missing.spice"), str(files[0][1]))


def test_trim_bench_garbled_reading_fails(bench_run, monkeypatch):
    print("a trim-mode reading whose supply current is NaN must stop the bench")
    original = ScriptedParts.trim_mode

    def garbled(self, folder, code, *args, **kwargs):
        reading = original(self, folder, code, *args, **kwargs)
        reading.supply_current = math.nan if code == 9 else reading.supply_current
        return reading

    monkeypatch.setattr(ScriptedParts, "trim_mode", garbled)
    with pytest.raises(trim.TrimError, match="code 9"):
        bench_run(trim_bench, range(6, 11))


def test_trim_bench_unknown_corner_fails(bench_run):
    print("a corner that the limits do not list must fail")
    with pytest.raises(trim_bench.SetupError):
        bench_run(trim_bench, range(6, 11), corner="nokit")


def test_trim_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(trim_bench.SetupError, match="SIGNOFF_DIR"):
        trim_bench.main()


@pytest.mark.parametrize("low, figures", [
    (range(0, 5), ["flag_low = 0", "flag_high = 1", "flag_span = 1"]),
    (range(13, 16), ["flag_low = 1", "flag_high = 0", "flag_span = -1"]),
    ([], ["flag_low = 1", "flag_high = 1", "flag_span = 0"]),
])
def test_bracket_runs_only_the_ends(bench_run, capsys, low, figures):
    tester = bench_run(bracket_bench, low, corner="ff", vdd="1.26", temp="-20", vbias="3.47")
    lines = printed(capsys)
    assert tester.trim_calls == [(0, 1.26, 3.47, -20.0), (15, 1.26, 3.47, -20.0)]
    assert tester.transmission_calls == [] and tester.model_calls == []
    for line in figures:
        assert line in lines


@pytest.mark.parametrize("offset", [2.5, -4.0])
def test_model_check_prints_the_difference(bench_run, capsys, offset):
    tester = bench_run(model_check, [], model_pae_offset=offset)
    lines = printed(capsys)
    assert tester.transmission_calls == [(8, 1.2, 3.3, model_check.STOP_NS)]
    assert tester.model_calls == [(1.2, 8)]
    assert tester.trim_calls == []
    assert f"model_pae_error_pts = {abs(offset):g}" in lines
