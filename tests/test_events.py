import numpy as np
import pytest

from meas import events

# VDD up at 10 to 11 us, RANGE raised at 150 us and lowered at 300 us, VDD lost from 450 to 472 us
VDD = 3.3


def supply(t):
    return VDD * np.interp(t, [0, 10e-6, 11e-6, 450e-6, 451e-6, 471e-6, 472e-6], [0, 0, 1, 1, 0, 0, 1])


def range_pin(t):
    return VDD * np.interp(t, [0, 150e-6, 150.1e-6, 300e-6, 300.1e-6], [0, 0, 1, 1, 0])


def envelope(t):
    """Known recoveries: 150 mV reached by ramps, a decay to 150 mV, and a 30% overshoot after the loss."""
    us = t * 1e6
    start = 0.150 * np.clip((us - 11) / 50, 0, 1)
    up = 0.150 + 0.350 * np.clip((us - 150) / 80, 0, 1)
    down = 0.150 + 0.350 * np.exp(-(us - 300) / 40)
    back = np.interp(us, [472, 520, 560], [0, 0.195, 0.150])
    return np.select([us < 150, us < 300, us < 450, us < 472], [start, up, down, 0 * us], back)


@pytest.fixture
def table(time_grid, write_table):
    t = time_grid(650e-6, 5e-9)
    drive = 1.3 * supply(t) / VDD + envelope(t) * np.sin(2 * np.pi * 1e6 * t)
    return write_table("events.dat", "time", t, {"v(drive)": drive, "v(vdd)": supply(t), "v(range)": range_pin(t)})


def test_events_recovery_times(table, call):
    code, figures, err = call(events, table, "--fs", 1e6)
    assert code == 0, err
    assert list(figures) == ["start_us", "start_overshoot_pct", "range_up_us", "range_up_overshoot_pct",
                             "range_down_us", "vdd_back_us", "vdd_back_overshoot_pct"]
    # The band is entered at 56 us, 218.6 us, 426.1 us and left for good at 546.7 us
    assert figures["start_us"] == pytest.approx(56 - 10.9, abs=1.5)
    assert figures["range_up_us"] == pytest.approx(218.6 - 150.05, abs=1.5)
    assert figures["range_down_us"] == pytest.approx(426.1 - 300.05, abs=1.5)
    assert figures["vdd_back_us"] == pytest.approx(546.7 - 471.9, abs=1.5)
    assert figures["vdd_back_overshoot_pct"] == pytest.approx(30, abs=1.5)
    assert figures["start_overshoot_pct"] == pytest.approx(0, abs=1)


def test_events_unsettled_segment_is_a_lower_bound(time_grid, write_table, call):
    t = time_grid(200e-6, 5e-9)
    amplitude = 0.150 * np.clip((t - 11e-6) / 50e-6, 0, 1) * 0.5
    path = write_table("events.dat", "time", t, {
        "v(drive)": 1.3 + amplitude * np.sin(2 * np.pi * 1e6 * t), "v(vdd)": supply(t), "v(range)": 0 * t})
    code, figures, err = call(events, path)
    assert code == 0, err
    assert figures["start_us"] == pytest.approx(200 - 10.9, abs=1.5)
    assert "lower bound" in err


def test_events_need_a_supply(time_grid, write_table, call):
    t = time_grid(50e-6, 5e-9)
    path = write_table("events.dat", "time", t, {
        "v(drive)": np.sin(2 * np.pi * 1e6 * t), "v(vdd)": 0 * t, "v(range)": 0 * t})
    code, figures, err = call(events, path)
    assert code == 1 and not figures
    assert "VDD never rises" in err


@pytest.mark.parametrize("name", ["missing.dat", "garbled.txt", "empty.txt"])
def test_events_bad_input_fails(cases, call, name):
    code, figures, err = call(events, cases / name)
    assert code == 1 and not figures
    assert err.startswith("meas.events:")
