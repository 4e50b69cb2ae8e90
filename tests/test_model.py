"""Class-E stage model tests"""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from ravtrim import model

CASES = Path(__file__).resolve().parent / "cases"
LOAD = 25.0
SUPPLY = 1.2
OMEGA = 2 * math.pi * model.CARRIER

# Sokal's closed forms for the ideal stage at 50% duty with an RF choke and
# an infinite-Q tank (Analysis and Performance Evaluation of High Efficiency
# Amplifiers for 5G and Wi-Fi Waveforms, section 4.2)
POWER_FACTOR = 0.5768
SHUNT_FACTOR = 0.1836
EXCESS_FACTOR = 1.1525
PEAK_FACTOR = 3.562
DC_FACTOR = 1.7337
ON_LOSS_FACTOR = 1.365


def ideal_blocks(on_ohms, loaded_q=20.0, feed_h=600e-9, driver_w=0.0):
    """Lossless network and linear switch, sized by the closed forms, with the cascode a near short"""
    levels = np.round(np.arange(-2.0, 6.0001, 0.05), 6)
    gate = np.array([0.0, SUPPLY])
    cascode = model.Table("cascode", levels, levels, (levels[None, :] - levels[:, None]) / 1e-3)
    switch = model.Table("switch", levels, gate, np.array([0.0 * levels, levels / on_ohms]))
    tiny = model.Curve("node", levels, np.full(levels.size, 1e-15))
    stack = model.Stack(cascode=cascode, switch=switch, drain_cap=tiny, mid_cap=tiny)
    period = 1 / model.CARRIER
    time = np.arange(400) * period / 400
    waveform = np.where((time >= period / 4) & (time < 3 * period / 4), SUPPLY, 0.0)
    drive = model.Drive(time, waveform, waveform, SUPPLY, driver_w, 0.0, 0.0, SUPPLY / 2)
    shunt = SHUNT_FACTOR / (OMEGA * LOAD)
    network = model.Network(feed_h=feed_h, tank_h=(loaded_q * LOAD + EXCESS_FACTOR * LOAD) / OMEGA,
                            tank_f=1 / (OMEGA * loaded_q * LOAD), match_f=0.0, quality=math.inf, load_ohms=LOAD)
    return model.Blocks(stack, drive, np.full(16, shunt - 1e-15), 0.0, network)


def steady(blocks):
    print(f"solving the stage with {blocks.stack.on_resistance(SUPPLY):.3g} ohm on")
    return model.solve(blocks, [0], [SUPPLY], steps=500, settled=1e-4,
                       feed_start_a=SUPPLY / (DC_FACTOR * LOAD))[0]


@pytest.fixture(scope="module")
def lossless():
    return steady(ideal_blocks(on_ohms=0.02))


@pytest.fixture(scope="module")
def switch_loss():
    return steady(ideal_blocks(on_ohms=0.5))


# closed forms with the losses set to zero

def test_lossless_output_power(lossless):
    expected = POWER_FACTOR * SUPPLY**2 / LOAD
    assert lossless.pout_w == pytest.approx(expected, rel=0.025)


def test_lossless_drain_peak(lossless):
    assert lossless.drain_peak_v == pytest.approx(PEAK_FACTOR * SUPPLY, rel=0.03)


def test_lossless_zero_voltage_turn_on(lossless):
    assert abs(lossless.von_pct) < 1.0


def test_lossless_efficiency(lossless):
    assert lossless.pout_w / lossless.feed_w > 0.995


def test_lossless_feed_current(lossless):
    assert lossless.feed_w / SUPPLY == pytest.approx(SUPPLY / (DC_FACTOR * LOAD), rel=0.03)


# known losses

def test_switch_loss_matches_closed_form(switch_loss):
    # conduction loss of the ideal stage is 1.365 Ron/R of the output
    expected = ON_LOSS_FACTOR * 0.5 / LOAD
    stack = switch_loss.losses_w["switch"] + switch_loss.losses_w["cascode"]
    assert stack / switch_loss.pout_w == pytest.approx(expected, rel=0.2)


def test_switch_loss_moves_efficiency(lossless, switch_loss):
    drop = lossless.pout_w / lossless.feed_w - switch_loss.pout_w / switch_loss.feed_w
    expected = ON_LOSS_FACTOR * (0.5 - 0.02) / LOAD
    assert drop == pytest.approx(expected, rel=0.25)


def test_energy_balance(switch_loss):
    names = ("switch", "cascode", "feed", "tank", "match", "harmonics_in_load")
    stage = sum(switch_loss.losses_w[name] for name in names)
    assert switch_loss.feed_w == pytest.approx(stage + switch_loss.pout_w, rel=0.005)


def test_driver_power_moves_pae_by_its_share(switch_loss):
    driver = 10e-3
    loaded = dataclasses.replace(switch_loss, vdd_w=driver)
    expected = 100 * switch_loss.pout_w / (switch_loss.feed_w + driver)
    assert loaded.pae_pct == pytest.approx(expected, rel=1e-9)
    assert switch_loss.pae_pct - loaded.pae_pct > 20


# Rapp fit

def test_rapp_fit_recovers_parameters():
    supplies = np.linspace(0.3, 1.26, 9)
    amplitudes = model.rapp(supplies, 0.5, 0.45, 2.0)
    gain, saturation, smoothness, error = model.fit_rapp(supplies, amplitudes)
    assert gain == pytest.approx(0.5, rel=0.01)
    assert saturation == pytest.approx(0.45, rel=0.01)
    assert smoothness == pytest.approx(2.0, rel=0.02)
    assert error < 1e-6


def test_rapp_is_linear_far_below_saturation():
    assert model.rapp(0.01, 0.5, 10.0, 2.0) == pytest.approx(0.005, rel=1e-6)
    assert model.rapp(100.0, 0.5, 1.0, 3.0) == pytest.approx(1.0, rel=1e-3)


def test_rapp_fit_refuses_nan():
    with pytest.raises(model.ModelError):
        model.fit_rapp([0.3, 0.54, 0.78, 1.02, 1.26], [0.1, 0.2, math.nan, 0.3, 0.35])


def test_rapp_fit_refuses_too_few_points():
    with pytest.raises(model.ModelError):
        model.fit_rapp([0.3, 0.78, 1.26], [0.1, 0.2, 0.3])


# best code

def _points(pae_by_code, supply=1.2):
    points = {}
    for code, pae in enumerate(pae_by_code):
        points[(supply, code)] = dataclasses.replace(
            model.Point(code=code, supply_v=supply, pout_w=1e-3, amplitude_v=0.3, feed_w=1e-3, vdd_w=0.0,
                        bias_w=0.0, input_w=0.0, losses_w={}, von_pct=5.0, vsw_on_pct=5.0, drain_peak_v=3.0,
                        mid_peak_v=0.5, periods=20),
            pout_w=pae / 100 * 1e-3)
    return points


def test_best_code_either_order():
    assert model.best_code(_points([5, 9, 7, 3]), 1.2) == 1
    assert model.best_code(_points([3, 7, 9, 5]), 1.2) == 2


def test_best_code_tie_goes_low():
    assert model.best_code(_points([4, 8, 8, 2]), 1.2) == 1


def test_best_code_needs_the_supply():
    with pytest.raises(model.ModelError):
        model.best_code(_points([4, 8]), 1.14)


# block figures

def test_drain_block_read():
    bank, divider = model.read_drain((CASES / "model_drain_good.log").read_text())
    assert bank.shape == (16,)
    assert bank[15] - bank[0] == pytest.approx(15 * 8.08e-15, rel=1e-6)
    assert divider == pytest.approx(34.5e-15)


@pytest.mark.parametrize("case", ["model_drain_missing_code.log", "model_drain_garbled.log",
                                  "model_drain_no_divider.log"])
def test_drain_block_bad_output_fails(case):
    with pytest.raises(model.ModelError):
        model.read_drain((CASES / case).read_text())


@pytest.mark.parametrize("case", ["model_stack_iv_ragged.txt", "model_stack_iv_nan.txt", "absent.txt"])
def test_table_bad_file_fails(case):
    with pytest.raises(model.ModelError):
        model.read_table(CASES / case, 2)


def test_network_read_from_the_deck():
    network = model.Network.from_deck()
    assert network.feed_h == pytest.approx(9e-9)
    assert network.tank_f == pytest.approx(3.1831e-12)
    assert network.feed_ohms == pytest.approx(OMEGA * 9e-9 / 15)
    assert network.match_f == 0.0 and network.match_ohms == math.inf


def test_network_missing_value_fails():
    with pytest.raises(model.ModelError):
        model.Network.from_deck(CASES / "model_network_missing.sp")


def test_table_with_nan_fails():
    current = np.zeros((2, 5))
    current[1, 2] = math.nan
    with pytest.raises(model.ModelError):
        model.Table("switch", np.linspace(0, 1, 5), np.array([0.0, 1.2]), current)


def test_table_with_uneven_grid_fails():
    with pytest.raises(model.ModelError):
        model.Table("cascode", np.array([0.0, 0.1, 0.3, 0.4]), np.array([0.0, 1.2]), np.zeros((2, 4)))


def test_curve_with_negative_capacitance_fails():
    with pytest.raises(model.ModelError):
        model.Curve("drain_cap", np.linspace(0, 1, 3), np.array([1e-13, -1e-15, 1e-13]))


def test_stack_block_with_short_table_fails(tmp_path):
    (tmp_path / "cascode_iv.txt").write_text("-5.000000e-01 1.2e-03\n")
    with pytest.raises(model.ModelError):
        model.read_stack(tmp_path, "")


def test_drive_with_nan_fails():
    time = np.arange(400) * 1e-12
    gate = np.zeros(400)
    gate[10] = math.nan
    with pytest.raises(model.ModelError):
        model.Drive(time, gate, gate, 1.2, 1e-3, 1e-4, 0.0, 0.4)


def test_bank_needs_sixteen_codes():
    blocks = ideal_blocks(on_ohms=0.5)
    with pytest.raises(model.ModelError):
        model.Blocks(blocks.stack, blocks.drive, np.full(15, 1e-14), 0.0, blocks.network)


def test_table_interpolation_is_exact_on_a_plane():
    drain = np.linspace(-1, 2, 31)
    gate = np.linspace(0, 1.2, 5)
    table = model.Table("switch", drain, gate, 0.01 * drain[None, :] + 0.02 * gate[:, None])
    assert table(np.array([0.37]), np.array([0.71]))[0] == pytest.approx(0.01 * 0.37 + 0.02 * 0.71)
    # past the edges the table extends linearly
    assert table(np.array([2.5]), np.array([0.3]))[0] == pytest.approx(0.01 * 2.5 + 0.02 * 0.3)
