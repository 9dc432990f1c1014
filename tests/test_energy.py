"""Supply power and the energy table, with ngspice's current sign."""

import numpy as np
import pytest

from nattap.energy import EnergyError, energy_table, supply_power


def axis():
    """0..20 ns in non-uniform steps (alternating 3 ps and 17 ps)."""
    steps = np.tile([3e-12, 17e-12], 1000)
    return np.concatenate(([0.0], np.cumsum(steps)))


def test_constant_supply_sign():
    t = axis()
    # delivering 2 mA at 1.8 V: ngspice shows i(vsrc) = -2 mA, power +3.6 mW
    assert supply_power(t, np.full(t.size, -2e-3), 1.8, 1e-9, 9e-9) == pytest.approx(3.6e-3)
    assert supply_power(t, -2e-3, 1.8, 1e-9, 9e-9) == pytest.approx(3.6e-3)
    assert supply_power(t, np.full(t.size, 2e-3), 1.8, 1e-9, 9e-9) == pytest.approx(-3.6e-3)


def test_ramp_current_off_grid_window():
    t = axis()
    i = -(1e-3 + 1e-3 * t / 20e-9)              # 1 mA rising to 2 mA drawn
    t0, t1 = 1.2345e-9, 17.891e-9
    mean_i = 1e-3 + 1e-3 * (t0 + t1) / 2 / 20e-9
    assert supply_power(t, i, 1.8, t0, t1) == pytest.approx(1.8 * mean_i, rel=1e-12)
    v = np.full(t.size, 1.8)
    assert supply_power(t, i, v, t0, t1) == pytest.approx(1.8 * mean_i, rel=1e-12)


def test_pulse_counts_once():
    t = np.linspace(0, 10e-9, 10001)
    i = np.where((t >= 4e-9) & (t < 5e-9), -10e-3, 0.0)   # 10 mA for 1 ns
    assert supply_power(t, i, 1.0, 0, 10e-9) == pytest.approx(1e-3, rel=2e-3)


def test_energy_table():
    t = axis()
    src = {"vdd_ctle": (np.full(t.size, -2e-3), 1.8), "vdd_clk": (-1e-3, 1.8)}
    tab = energy_table(t, src, 0, 20e-9, 2e9)
    assert tab["vdd_ctle"]["mW"] == pytest.approx(3.6)
    assert tab["vdd_ctle"]["pJ_per_bit"] == pytest.approx(1.8)   # 3.6 mW / 2 Gb/s
    assert tab["vdd_clk"]["mW"] == pytest.approx(1.8)
    assert tab["total"]["mW"] == pytest.approx(5.4)
    assert tab["total"]["pJ_per_bit"] == pytest.approx(2.7)
    assert energy_table(t, src, 0, 20e-9, 1e9)["total"]["pJ_per_bit"] == pytest.approx(5.4)


def test_bad_inputs():
    t = axis()
    with pytest.raises(EnergyError, match="no supply"):
        energy_table(t, {}, 0, 1e-9, 2e9)
    with pytest.raises(EnergyError, match="negative"):
        energy_table(t, {"vdd": (np.full(t.size, 1e-3), 1.8)}, 0, 1e-9, 2e9)
    with pytest.raises(EnergyError, match="outside the wave"):
        supply_power(t, -1e-3, 1.8, 0, 21e-9)
    with pytest.raises(EnergyError, match="outside the wave"):
        supply_power(t, -1e-3, 1.8, -1e-9, 1e-9)
    with pytest.raises(EnergyError, match="t0 < t1"):
        supply_power(t, -1e-3, 1.8, 2e-9, 1e-9)
    with pytest.raises(EnergyError, match="must match"):
        supply_power(t, np.zeros(t.size - 1), 1.8, 0, 1e-9)
    with pytest.raises(EnergyError, match="bitrate"):
        energy_table(t, {"vdd": (-1e-3, 1.8)}, 0, 1e-9, 0)
