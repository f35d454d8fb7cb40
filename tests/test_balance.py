import numpy as np
import pytest

from meas import MeasureError, balance

FS = 1e6
SWITCH = 80e-6
SLOPE = -0.37e-9 / 1.5e-3  # A/V: 0.37 nA less for each 1% of 150 mV


@pytest.fixture
def two_levels(time_grid, write_table):
    """DRIVE at low then high amplitude, and an integrator current linear in amplitude about a balance."""
    def write(center, low=0.1455, high=0.1545, name="balance.dat", settle=None, stop=120e-6, drive="v(drive)"):
        t = time_grid(stop, 2e-9)
        amplitude = np.where(t < SWITCH, low, high)
        current = SLOPE * (amplitude - center)
        if settle is not None:
            current = current + settle(t)
        columns = {drive: 1.29 + amplitude * np.sin(2 * np.pi * FS * t) - 0.01 * amplitude * np.cos(4 * np.pi * FS * t),
                   "iint": current + 30e-9 * np.sin(2 * np.pi * FS * t + 0.4)}
        return write_table(name, "time", t, columns)
    return write


@pytest.mark.parametrize("center", [0.1425, 0.150, 0.1530, 0.158])
def test_balance_of_a_known_line(two_levels, call, center):
    code, figures, err = call(balance, two_levels(center), "--setpoint", 0.150, "--switch", SWITCH, "--fs", FS)
    assert code == 0, err
    assert figures["fund_mv"] == pytest.approx(1e3 * center, abs=0.02)
    assert figures["err_pct"] == pytest.approx(100 * (center - 0.150) / 0.150, abs=0.015)
    assert figures["low_mv"] == pytest.approx(145.5, abs=0.01)
    assert figures["high_mv"] == pytest.approx(154.5, abs=0.01)
    assert figures["slope_na_per_pct"] == pytest.approx(-0.37, rel=1e-3)


def test_balance_levels_in_either_order(two_levels, call):
    path = two_levels(0.151, low=0.1545, high=0.1455)
    code, figures, err = call(balance, path, "--setpoint", 0.150, "--switch", SWITCH, "--fs", FS)
    assert code == 1
    assert "not above" in err


def test_balance_current_that_rises_with_amplitude_fails():
    with pytest.raises(MeasureError, match="does not fall"):
        balance.balance((0.145, -1e-9), (0.155, 1e-9))


def test_balance_level_still_settling_fails(two_levels, call):
    # A 4 nA tail decaying over 50 us at the low level, 0.2 nA between the halves of its window
    path = two_levels(0.150, settle=lambda t: 4e-9 * np.exp(-t / 50e-6) * (t < SWITCH))
    code, figures, err = call(balance, path, "--setpoint", 0.150, "--switch", SWITCH, "--fs", FS)
    assert (code, figures) == (1, {})
    assert "low level" in err and "moved" in err


def test_balance_too_short_a_high_level(two_levels, call):
    path = two_levels(0.150, stop=95e-6)
    code, _, err = call(balance, path, "--setpoint", 0.150, "--switch", SWITCH, "--fs", FS)
    assert code == 1
    assert "high level" in err and "at least 20 needed" in err


def test_balance_data_ending_before_the_switch(two_levels, call):
    code, _, err = call(balance, two_levels(0.150, stop=70e-6), "--setpoint", 0.150, "--switch", SWITCH)
    assert code == 1
    assert "before the switch" in err


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "header_only.txt", "no_header.txt", "ragged.txt"])
def test_balance_bad_file(cases, call, name):
    code, figures, err = call(balance, cases / name, "--setpoint", 0.150, "--switch", SWITCH)
    assert (code, figures) == (1, {})
    assert err.startswith("meas.balance: ")


def test_balance_missing_current(two_levels, call):
    code, _, err = call(balance, two_levels(0.150), "--setpoint", 0.150, "--switch", SWITCH, "--current", "i(vz)")
    assert code == 1
    assert "no column" in err


def test_balance_cli(two_levels, run_module):
    code, figures, err = run_module("balance", two_levels(0.1525), "--setpoint", "0.150", "--switch", "8e-5",
                                    "--fs", "1e6")
    assert code == 0, err
    assert figures["err_pct"] == pytest.approx(100 * 0.0025 / 0.150, abs=0.015)
