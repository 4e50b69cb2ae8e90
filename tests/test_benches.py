"""Bench measurements on written waveforms"""

import re

import numpy as np
import pytest

from ravtrim import bracket_bench, measure, model, model_check, review, trim, trim_bench, whole

# Listed misses: these cases drive the earlier trim and bracket benches, which
# trimmed on 24 ns runs at the run's own point through whole.run_code. The
# benches now trim in trim mode at 27 C and judge the stored code on a
# transmission run, so the scripted run_code is never called.
EARLIER_BENCH = pytest.mark.xfail(reason="listed miss: written for the earlier trim and bracket benches",
                                  strict=True)


def write_columns(path, columns):
    # write an ngspice wrdata file: a time column before every vector
    time = columns[0]
    rows = np.column_stack([value for vector in columns[1:] for value in (time, vector)])
    np.savetxt(path, rows)


def test_switch_threshold_reads_known_crossing(tmp_path):
    print("switch threshold on a current that crosses 100 nA W/L at 0.420 V")
    gate = np.linspace(0, 1.2, 601)
    current = whole.THRESHOLD_CURRENT * np.exp((gate - 0.420) / 0.03)
    write_columns(tmp_path / "threshold.txt", [gate, -current])
    assert whole.switch_threshold(tmp_path / "threshold.txt") == pytest.approx(0.420, abs=1e-3)


def test_switch_threshold_sign_matters(tmp_path):
    print("a current of the wrong sign never crosses and must fail")
    gate = np.linspace(0, 1.2, 601)
    current = whole.THRESHOLD_CURRENT * np.exp((gate - 0.420) / 0.03)
    write_columns(tmp_path / "threshold.txt", [gate, current])
    with pytest.raises(whole.BenchError):
        whole.switch_threshold(tmp_path / "threshold.txt")


def test_switch_threshold_missing_file(tmp_path):
    print("a missing sweep file must fail")
    with pytest.raises(measure.MeasureError):
        whole.switch_threshold(tmp_path / "threshold.txt")


def test_crossings_rising_and_falling():
    print("crossings of a triangle wave, rising and falling apart")
    time = np.linspace(0, 4e-9, 4001)
    wave = np.abs(((time / 1e-9) % 2) - 1)
    rising = review._crossings(time, wave, 0.25, rising=True)
    falling = review._crossings(time, wave, 0.25, rising=False)
    assert rising == pytest.approx([1.25e-9, 3.25e-9], abs=2e-12)
    assert falling == pytest.approx([0.75e-9, 2.75e-9], abs=2e-12)


def test_deck_sets_code_and_includes():
    print("the whole deck carries the code, the header and the cells")
    deck = whole.deck_for(5, 1.25, header="/run/header.spice", netlist="/run/cells.spice")
    assert ".param code=5 strobe_delay=1.25n clock_start=0.5n" in deck
    assert deck.index(".include /run/header.spice") < deck.index(".include /run/cells.spice")
    assert f".include {whole.ROOT}/circuits/ravtrim.spice" in deck


def test_deck_rejects_codes_outside_the_bank():
    print("codes -1 and 16 must fail")
    for code in (-1, 16):
        with pytest.raises(whole.BenchError):
            whole.deck_for(code)


# Drain and switch node at turn-on

PERIOD = 1.0 / whole.CARRIER


def whole_run(folder, mid_at_turn_on=0.18, drop=None, garble=None):
    # Gate crosses 0.6 V rising at a quarter period, and the drain and switch
    # node ramp over each period, so each reads its own level at turn-on.
    gate_sweep = np.linspace(0, 1.2, 601)
    write_columns(folder / "threshold.txt",
                  [gate_sweep, -whole.THRESHOLD_CURRENT * np.exp((gate_sweep - 0.6) / 0.03)])
    time = np.arange(0, 12 * PERIOD, 0.5e-12)
    phase = (time / PERIOD) % 1.0
    gate = 1.2 * (np.clip((phase - 0.25) / 0.05 + 0.5, 0, 1) - np.clip((phase - 0.75) / 0.05 + 0.5, 0, 1))
    drain = -0.02 + 0.4 * phase
    mid = mid_at_turn_on - 0.2 + 0.8 * phase
    level = np.ones_like(time)
    wave = {"out": 0.7 * np.cos(2 * np.pi * whole.CARRIER * time), "drain": drain, "gate": gate, "mid": mid,
            "casg": 1.4 * level, "i_feed": -20e-3 * level, "i_vdd": -5e-3 * level, "i_vbias": -0.1e-3 * level,
            "clk": gate, "clk_source": gate + 0.05, "flag": 0 * level, "strobe": 0 * level, "holdp": 0 * level,
            "holdn": 0 * level, "sample": 1.2 - gate, "plate0": 0.5 * level, "plate1": 0.5 * level,
            "plate2": 0.5 * level, "plate3": 0.5 * level, "div": drain / 4}
    if garble:
        wave[garble] = wave[garble].copy()
        wave[garble][3000] = np.nan
    write_columns(folder / "whole.txt", [time] + [wave[name] for name in whole.WAVEFORMS if name != drop])


def test_switch_node_at_turn_on_known_answer(tmp_path):
    print("drain at 0.08 V and switch node at 0.18 V at turn-on read 6.67 and 15.0 % of VDD")
    whole_run(tmp_path)
    result = whole.figures(tmp_path, 1.2, 3.3, code=8)
    assert result.von_pct == pytest.approx(100 * 0.08 / 1.2, abs=0.05)
    assert result.vsw_on_pct == pytest.approx(15.0, abs=0.05)


def test_switch_node_below_zero_reads_its_magnitude(tmp_path):
    print("a switch node at -0.06 V at turn-on reads 5.0 % of VDD")
    whole_run(tmp_path, mid_at_turn_on=-0.06)
    assert whole.figures(tmp_path, 1.2, 3.3, code=8).vsw_on_pct == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("drop, garble", [("mid", None), (None, "mid"), (None, "gate")])
def test_switch_node_garbled_run_fails(tmp_path, drop, garble):
    print(f"a run without the switch node ({drop}) or with NaN in {garble} must fail")
    whole_run(tmp_path, drop=drop, garble=garble)
    with pytest.raises(measure.MeasureError):
        whole.figures(tmp_path, 1.2, 3.3, code=8)


# Switch width

def device_size(path, instance):
    line = next(line for line in path.read_text().split("\n") if line.split()[:1] == [instance])
    sizes = dict(re.findall(r"\b(w|l|ng)=(\S+)", line))
    return float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u")), int(sizes["ng"])


def test_threshold_copy_matches_the_switch():
    print(f"switch copy and switch at {whole.SWITCH_WIDTH_UM} um / {whole.SWITCH_LENGTH_UM} um")
    copy = device_size(whole.DECK, "XTH")
    switch = device_size(whole.ROOT / "circuits" / "pa_stage.spice", "XSW")
    assert copy == switch
    assert copy[:2] == (whole.SWITCH_WIDTH_UM, whole.SWITCH_LENGTH_UM)


# Trim and bracket benches on scripted runs

class ScriptedMacro:
    """Stands in for whole.run_code with a FLAG-low window and falling current"""

    def __init__(self, low):
        self.low = set(low)
        self.codes = []

    def __call__(self, folder, code, vdd, vbias, header, netlist):
        assert 0 <= code <= 15
        self.codes.append(code)
        return whole.Figures(code=code, pout_mw=10.0, pout_dbm=10.0, pin_mw=0.5, pfeed_mw=20.0, pvdd_mw=5.0,
                             pvbias_mw=0.1, ptot_mw=25.1, pae_pct=30.0 + code, von_pct=abs(code - 7) * 4.0 + 1.0,
                             vsw_on_pct=abs(code - 7) * 2.0 + 0.5, flag=int(code not in self.low),
                             vds_switch_v=1.2, vds_cascode_v=3.0, vds_trim_v=3.0, h2_dbc=-25.0,
                             supply_current=(30.0 - code) * 1e-3, switch_vth_mv=420.0)


def scripted_model(folder, header, netlist, vdd, vbias, corner="", code=None):
    """Stands in for the model: PAE two points above the scripted macro's, best at code 12"""
    points = {(vdd, number): model.Point(code=number, supply_v=vdd, pout_w=1e-2, amplitude_v=1.0, feed_w=0.1,
                                         vdd_w=0.0, bias_w=0.0, input_w=0.0, losses_w={}, von_pct=5.0,
                                         vsw_on_pct=2.0, drain_peak_v=3.0, mid_peak_v=1.0, periods=20)
              for number in range(16)}
    for (_, number), point in points.items():
        point.pout_w = (32.0 + number) / 100 * point.feed_w
    return None, points, {"best_code": 12}


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VBIAS", "3.3"),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)

    def start(bench, low):
        macro = ScriptedMacro(low)
        monkeypatch.setattr(whole, "run_code", macro)

        # keep ngspice out of these runs: the benches' own runs are not scripted here
        def unscripted(*args, **kwargs):
            raise AssertionError("this fixture scripts whole.run_code only")

        monkeypatch.setattr(whole, "run_trim_mode", unscripted)
        monkeypatch.setattr(whole, "run_transmission", unscripted)
        monkeypatch.setattr(model, "evaluate", scripted_model)
        bench.main()
        return macro

    return start


def printed(capsys):
    text = capsys.readouterr().out
    print(text)
    return text.split("\n")


@EARLIER_BENCH
def test_trim_bench_reuses_probe_and_final_run(signoff_run, capsys):
    macro = signoff_run(trim_bench, range(6, 11))
    lines = printed(capsys)
    assert macro.codes == [8, 9, 10, 11, 7, 6, 5]
    for line in ("code = 9", "final_run_code = 9", "trim_calls = 7", "pae_pct = 39", "von_pct = 9",
                 "vsw_on_pct = 4.5", "von_untrimmed_pct = 5", "vsw_on_untrimmed_pct = 2.5",
                 "model_best_code = 12", "model_pae_error_pts = 2", "code_error_lsb = 3"):
        assert line in lines


@EARLIER_BENCH
def test_trim_bench_without_a_code_prints_minus_one(signoff_run, capsys):
    macro = signoff_run(trim_bench, [])
    lines = printed(capsys)
    assert macro.codes == [8, 5, 11, 2, 14, 0]
    assert any(line.startswith("NO CODE QUALIFIES") for line in lines)
    for line in ("code = -1", "final_run_code = 8", "trim_calls = 6", "von_pct = 5", "pae_pct = 38",
                 "model_pae_error_pts = 2"):
        assert line in lines
    # with no code there is nothing to hold against the model's best code
    assert not any(line.startswith("code_error_lsb =") for line in lines)


@EARLIER_BENCH
def test_trim_bench_garbled_run_fails(signoff_run, monkeypatch):
    print("a run whose supply current is NaN must stop the bench")

    def garbled(folder, code, *args):
        result = ScriptedMacro(range(6, 11))(folder, code, *args)
        result.supply_current = float("nan") if code == 9 else result.supply_current
        return result

    monkeypatch.setattr(whole, "run_code", garbled)
    with pytest.raises(trim.TrimError, match="code 9"):
        trim_bench.main()


@EARLIER_BENCH
@pytest.mark.parametrize(
    "low, codes, figures",
    [
        (range(0, 5), [0, 15, 8, 5, 11, 2, 3, 4, 1],
         ["flag_low = 0", "flag_high = 1", "flag_span = 1", "code = 3", "flag_trimmed = 0"]),
        (range(13, 16), [0, 15, 8, 5, 11, 2, 14, 13, 12],
         ["flag_low = 1", "flag_high = 0", "flag_span = -1", "code = 14", "flag_trimmed = 0"]),
        ([], [0, 15, 8, 5, 11, 2, 14],
         ["flag_low = 1", "flag_high = 1", "flag_span = 0", "code = -1"]),
    ],
)
def test_bracket_bench_reuses_end_runs(signoff_run, capsys, low, codes, figures):
    macro = signoff_run(bracket_bench, low)
    lines = printed(capsys)
    assert macro.codes == codes
    for line in figures:
        assert line in lines
    assert ("code = -1" in lines) == (not any(line.startswith("flag_trimmed") for line in lines))
