"""Bench measurements on written waveforms"""

import numpy as np
import pytest

from ravtrim import measure, review, whole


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


def ramp_run(folder, vdd, threshold_fraction):
    # build a ramp run whose FLAG turns high where the sampled level passes the threshold
    time = np.arange(0, 58e-9, 2e-12)
    period = 400e-12
    gate = np.where(((time - 0.5e-9) % period) < 200e-12, vdd, 0.0) * (time > 0.5e-9)
    strobe = np.where(((time - 1.0e-9) % 3.2e-9) < 1.6e-9, vdd, 0.0) * (time > 1.0e-9)
    level = np.interp(time, [0, 3e-9, 57e-9], [0.05 * vdd, 0.05 * vdd, 0.17 * vdd])
    drain = np.where(gate > 0, 0.0, level)
    flag = np.zeros_like(time)
    state = 0.0
    for index in range(1, time.size):
        if strobe[index - 1] < vdd / 2 <= strobe[index]:
            sampled = level[index]
            state = vdd if sampled > threshold_fraction * vdd else 0.0
        flag[index] = state
    write_columns(folder / "levels.txt", [time, drain, gate, strobe, flag])


def test_threshold_level_known_answer(tmp_path):
    print("a flag that turns high at 10.0% of VDD reads 10.0 +- 0.3%")
    ramp_run(tmp_path, 1.2, 0.100)
    level, band = review.threshold_level(tmp_path, 1.2, 0.6)
    assert level == pytest.approx(10.0, abs=0.3)
    assert band == pytest.approx(0.0, abs=1e-9)


def test_threshold_level_tells_two_thresholds_apart(tmp_path):
    print("thresholds at 9.0% and 11.5% read apart by 2.5 +- 0.5%")
    ramp_run(tmp_path, 1.2, 0.090)
    low, _ = review.threshold_level(tmp_path, 1.2, 0.6)
    ramp_run(tmp_path, 1.2, 0.115)
    high, _ = review.threshold_level(tmp_path, 1.2, 0.6)
    assert high - low == pytest.approx(2.5, abs=0.5)


def test_threshold_level_outside_the_ramp_fails(tmp_path):
    print("a threshold above the ramp leaves FLAG low throughout and must fail")
    ramp_run(tmp_path, 1.2, 0.25)
    with pytest.raises(measure.MeasureError):
        review.threshold_level(tmp_path, 1.2, 0.6)


def test_threshold_level_garbled_file(tmp_path):
    print("a garbled level file must fail")
    (tmp_path / "levels.txt").write_text("0 0.1 0 x\n")
    with pytest.raises(measure.MeasureError):
        review.threshold_level(tmp_path, 1.2, 0.6)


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
