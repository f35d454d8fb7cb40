import numpy as np
import pytest

from meas import MeasureError, loop

SETPOINT = 0.150
OMEGA = 2 * np.pi * 1e6


def drive_wave(t, amplitude, frequency=1e6, hd2=0.0):
    """Drive on a 1 us supply ramp to 1.65 V; the second harmonic peaks with the fundamental."""
    x = 2 * np.pi * frequency * t
    return 1.65 * np.minimum(t / 1e-6, 1.0) + amplitude * (np.sin(x) - hd2 * np.cos(2 * x))


@pytest.fixture
def steady(time_grid, write_table):
    """156 mV peak at 1.002 MHz with 3% HD2, 123 uA supply current and a TIA output with known harmonics."""
    t = time_grid(40e-6, 1e-9)
    x = 2 * np.pi * 1.002e6 * t
    return write_table("loop.dat", "time", t, {
        "v(drive)": 1.65 + 0.156 * (np.sin(x) - 0.03 * np.cos(2 * x)),
        "v(tiaout)": 1.2 + 0.8 * np.sin(x + 0.3) + 0.008 * np.sin(2 * x + 1) + 0.0024 * np.sin(3 * x + 2),
        "v(vctrl)": 1.1 + 0 * t,
        "i(vsup)": -123e-6 + 15e-6 * np.sin(2 * x),
    })


def envelope_run(time_grid, write_table, envelope, stop=80e-6):
    t = time_grid(stop, 2e-9)
    return write_table("loop.dat", "time", t, {
        "v(drive)": drive_wave(t, envelope(t)),
        "i(vsup)": -100e-6 + 0 * t,
    })


def test_loop_steady_figures(steady, call):
    code, figures, err = call(loop, steady, "--setpoint", SETPOINT)
    assert code == 0, err
    assert list(figures) == ["amp_err_pct", "fund_mv", "pos_exc_mv", "half_pp_mv", "drive_hd2_pct",
                             "osc_freq_hz", "freq_err_pct", "settle_us", "overshoot_pct", "idd_ua"]
    assert figures["amp_err_pct"] == pytest.approx(4.0, abs=0.01)
    assert figures["fund_mv"] == pytest.approx(156.0, abs=0.02)
    assert figures["pos_exc_mv"] == pytest.approx(156.0 * 1.03, abs=0.02)
    assert figures["half_pp_mv"] == pytest.approx(156.0, abs=0.02)
    assert figures["drive_hd2_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["osc_freq_hz"] == pytest.approx(1.002e6, rel=1e-5)
    assert figures["freq_err_pct"] == pytest.approx(0.2, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(123.0, abs=0.01)

    # In the band from the first cycle, which starts where sin(x) = 0.03 cos(2x)
    assert figures["settle_us"] == pytest.approx(0.03 / (2 * np.pi * 1.002), abs=5e-4)


def test_loop_setpoint_below(steady, call):
    _, figures, _ = call(loop, steady, "--setpoint", 0.5)
    assert figures["amp_err_pct"] == pytest.approx(100 * (0.156 - 0.5) / 0.5, abs=0.01)


def test_loop_harmonics_of_the_tia(steady, call):
    code, figures, err = call(loop, steady, "--setpoint", SETPOINT, "--harmonics")
    assert code == 0, err
    assert list(figures)[-2:] == ["hd2_dbc", "hd3_dbc"]
    assert figures["hd2_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(0.003), abs=0.05)


def test_loop_short(steady, call):
    code, figures, _ = call(loop, steady, "--setpoint", SETPOINT, "--short")
    assert code == 0
    assert figures == pytest.approx({"err_pct": 4.0, "fund_mv": 156.0}, abs=0.02)


def test_loop_short_needs_no_supply_column(time_grid, write_table, call):
    t = time_grid(40e-6, 2e-9)
    path = write_table("loop.dat", "time", t, {"v(drive)": drive_wave(t, 0.147)})
    code, figures, _ = call(loop, path, "--setpoint", SETPOINT, "--short")
    assert code == 0
    assert figures["err_pct"] == pytest.approx(-2.0, abs=0.01)


def test_loop_other_column_names(time_grid, write_table, call):
    t = time_grid(40e-6, 2e-9)
    path = write_table("loop.dat", "time", t, {"v(x1.drv)": drive_wave(t, 0.5), "i(vdd)": -2e-4 + 0 * t})
    code, figures, err = call(loop, path, "--setpoint", 0.5, "--drive", "v(x1.drv)", "--supply", "i(vdd)")
    assert code == 0, err
    assert figures["fund_mv"] == pytest.approx(500.0, abs=0.05)
    assert figures["idd_ua"] == pytest.approx(200.0, abs=0.01)


def test_loop_settle_from_below(time_grid, write_table, call):
    # Inside 10% from 46 us, midway through a cycle, so the last cycle outside ends at 46 us
    tau = 46e-6 / np.log(10)
    path = envelope_run(time_grid, write_table, lambda t: SETPOINT * (1 - np.exp(-t / tau)))
    code, figures, err = call(loop, path, "--setpoint", SETPOINT)
    assert code == 0, err
    assert figures["settle_us"] == pytest.approx(46.0, abs=0.05)
    assert "note" not in err


def test_loop_settle_from_above(time_grid, write_table, call):
    tau = 30e-6 / np.log(5)
    path = envelope_run(time_grid, write_table, lambda t: SETPOINT * (1 + 0.5 * np.exp(-t / tau)))
    code, figures, _ = call(loop, path, "--setpoint", SETPOINT)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(30.0, abs=0.05)


def test_loop_not_settled_prints_the_end_time(time_grid, write_table, call):
    path = envelope_run(time_grid, write_table, lambda t: SETPOINT * (1 - np.exp(-t / 40e-6)), stop=60e-6)
    code, figures, err = call(loop, path, "--setpoint", SETPOINT)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(60.0, abs=1e-6)
    assert "had not held" in err


@pytest.mark.parametrize("hold, settle", [(40e-6, 30.0), (60e-6, 80.0)])
def test_loop_band_must_hold_after_settling(time_grid, write_table, call, hold, settle):
    # Inside the band from 30 us on, in an 80 us run: 50 us held meets 40 us, not 60 us
    envelope = lambda t: SETPOINT * np.where(t < 30e-6, 0.5, 1.0)
    path = envelope_run(time_grid, write_table, envelope, stop=80e-6)
    code, figures, err = call(loop, path, "--setpoint", SETPOINT, "--hold", hold)
    assert code == 0, err
    assert figures["settle_us"] == pytest.approx(settle, abs=1.01)


def test_loop_overshoot_of_a_known_envelope(time_grid, write_table, call):
    # Rises through the setpoint, peaks 30% over it at 60 us, then decays back
    def envelope(t):
        return SETPOINT * (1 + 0.3 * np.exp(-((t - 60e-6) / 30e-6) ** 2) - 0.6 * np.exp(-t / 4e-6))
    path = envelope_run(time_grid, write_table, envelope, stop=120e-6)
    code, figures, err = call(loop, path, "--setpoint", SETPOINT)
    assert code == 0, err
    assert figures["overshoot_pct"] == pytest.approx(30.0, abs=0.3)


def test_loop_overshoot_skips_single_cycles(time_grid, write_table, call):
    # Two lone cycles at three times the setpoint, as the supply ramp leaves them, then a rise to 10% over
    def envelope(t):
        lone = (t < 2e-6) | ((t > 9e-6) & (t < 10e-6))
        return np.where(lone, 3 * SETPOINT, SETPOINT * (1.1 - 0.8 * np.exp(-t / 10e-6)))
    path = envelope_run(time_grid, write_table, envelope)
    _, figures, _ = call(loop, path, "--setpoint", SETPOINT)
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=0.1)


def test_loop_settle_counts_from_the_ramp(time_grid, write_table, call):
    tau = 46e-6 / np.log(10)
    path = envelope_run(time_grid, write_table, lambda t: SETPOINT * (1 - np.exp(-t / tau)))
    code, figures, _ = call(loop, path, "--setpoint", SETPOINT, "--ramp", 20e-6)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(26.0, abs=0.05)


@pytest.mark.parametrize("peaks", [(1.3, 1.1), (1.1, 1.3)])
def test_overshoot_takes_the_larger_peak_in_either_order(peaks):
    amplitudes = SETPOINT * np.repeat([0.5, 0.9, peaks[0], 0.95, peaks[1], 1.0, 1.0], 6)
    assert loop.overshoot(amplitudes, SETPOINT) == pytest.approx(30.0)


def test_overshoot_of_runs_that_never_cross():
    # From above it counts from the start; from below the figure is negative
    assert loop.overshoot(SETPOINT * np.repeat([1.2, 1.1, 1.0], 6), SETPOINT) == pytest.approx(20.0)
    assert loop.overshoot(SETPOINT * np.repeat([0.2, 0.5, 0.8, 0.9], 6), SETPOINT) == pytest.approx(-10.0)
    # A power-up excursion, then growth that stops 8% short of the setpoint
    assert loop.overshoot(SETPOINT * np.repeat([3.0, 0.1, 0.5, 0.9, 0.92], 6), SETPOINT) == pytest.approx(-8.0)
    with pytest.raises(MeasureError, match="at least 6 needed"):
        loop.overshoot(SETPOINT * np.ones(5), SETPOINT)


def test_settle_time_picks_the_end_of_the_last_cycle_outside():
    edges = np.arange(6.0)
    amplitudes = np.array([0.5, 0.95, 1.2, 1.05, 0.98])
    assert loop.settle_time(edges, amplitudes, 1.0) == (3.0, True)
    assert loop.settle_time(edges, np.array([0.95, 1.0, 1.05, 1.0, 0.99]), 1.0) == (0.0, True)
    assert loop.settle_time(edges, np.array([0.95, 1.0, 1.05, 1.0, 0.8]), 1.0) == (5.0, False)


def test_cycle_amplitudes_and_fundamental(time_grid):
    t = time_grid(40e-6, 2e-9)
    drive = drive_wave(t, 0.1 + 2e3 * t, hd2=0.05)
    edges = loop.find_cycles(t, drive, 1e6)
    middles = (edges[:-1] + edges[1:]) / 2
    amplitudes = loop.cycle_amplitudes(t, drive, edges)
    assert amplitudes[2:] == pytest.approx(0.1 + 2e3 * middles[2:], rel=2e-3)
    assert loop.fundamental(t, drive, 1e6) == pytest.approx(0.1 + 2e3 * (edges[-21] + edges[-1]) / 2, rel=2e-3)


def test_last_cycles_levels(time_grid):
    t = time_grid(40e-6, 2e-9)
    drive = drive_wave(t, 0.2, hd2=0.04)
    levels = loop.last_cycles(t, drive, loop.find_cycles(t, drive, 1e6))
    assert levels == pytest.approx([1.65, 0.2, 0.008, 0.0], abs=2e-5)


def test_loop_too_few_cycles(time_grid, write_table, call):
    t = time_grid(20e-6, 2e-9)
    path = write_table("loop.dat", "time", t, {"v(drive)": drive_wave(t, 0.15), "i(vsup)": 0 * t})
    code, figures, err = call(loop, path, "--setpoint", SETPOINT)
    assert code == 1
    assert figures == {}

    # The supply ramp merges the first two cycles.
    assert "18 whole cycles" in err


def test_loop_no_crossing(time_grid, write_table, call):
    t = time_grid(40e-6, 5e-9)
    path = write_table("loop.dat", "time", t, {"v(drive)": drive_wave(t, 0.0), "i(vsup)": 0 * t})
    code, figures, err = call(loop, path, "--setpoint", SETPOINT)
    assert (code, figures) == (1, {})
    assert "0 whole cycles" in err


def test_find_cycles_fails_below_25():
    t = np.linspace(0, 24.5e-6, 20000)
    with pytest.raises(MeasureError, match="24 whole cycles"):
        loop.find_cycles(t, np.sin(OMEGA * t - 0.1), 1e6)


@pytest.mark.parametrize("extra, missing", [([], "i(vsup)"), (["--harmonics"], "v(tiaout)")])
def test_loop_missing_column(time_grid, write_table, call, extra, missing):
    t = time_grid(40e-6, 2e-9)
    columns = {"v(drive)": drive_wave(t, 0.15), "i(vsup)": 0 * t}
    columns.pop(missing, None)
    path = write_table("loop.dat", "time", t, columns)
    code, figures, err = call(loop, path, "--setpoint", SETPOINT, *extra)
    assert (code, figures) == (1, {})
    assert f"no column '{missing}'" in err


@pytest.mark.parametrize("args, message", [
    (["--setpoint", "0"], "must be positive"),
    (["--setpoint", "x"], "invalid float"),
    (["--setpoint", "0.15", "--short", "--harmonics"], "not allowed with"),
    (["--setpoint", "0.15", "--ramp=-1e-6"], "must not be negative"),
    ([], "--setpoint"),
])
def test_loop_bad_arguments(steady, call, args, message):
    code, figures, err = call(loop, steady, *args)
    assert (code, figures) == (1, {})
    assert message in err
    assert len(err.splitlines()) == 1


def test_loop_cli_from_the_project_root(steady, run_module):
    code, figures, err = run_module("loop", steady, "--setpoint", SETPOINT, "--harmonics")
    assert code == 0, err
    assert figures["fund_mv"] == pytest.approx(156.0, abs=0.02)
    assert len(figures) == 12


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "header_only.txt", "no_such_file.dat"])
def test_loop_cli_bad_file(cases, run_module, name):
    code, figures, err = run_module("loop", cases / name, "--setpoint", SETPOINT)
    assert code != 0
    assert figures == {}
    assert len(err.strip().splitlines()) == 1
