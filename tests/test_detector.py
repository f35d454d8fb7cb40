import numpy as np
import pytest

from meas import detector

PERIOD = 1e-6
OFFSET = -5e-3
DROOP = 6e-3


@pytest.fixture
def hold(time_grid, write_table):
    """HOLD as a sawtooth that jumps up at each peak and droops, settling onto REPL plus an offset."""
    def write(stop=30e-6, tau=None):
        t = time_grid(stop, 5e-9)
        phase = (t / PERIOD) % 1
        repl = 1.44 + 0 * t
        hold = repl + OFFSET + DROOP * (0.5 - phase)
        if tau:
            hold = hold - 0.02 * np.exp(-t / tau)
        return write_table("detector.dat", "time", t, {"v(hold)": hold, "v(repl)": repl})
    return write


def test_detector_mean_ripple_and_error(hold, call):
    code, figures, err = call(detector, hold(), "--period", PERIOD, "--cycles", 10, "--setpoint", 0.15)
    assert code == 0, err
    assert figures["hold_repl_mv"] == pytest.approx(1e3 * OFFSET, abs=0.01)
    assert figures["drift_mv"] == pytest.approx(0, abs=0.01)
    assert figures["ripple_mv"] == pytest.approx(1e3 * DROOP, rel=0.02)
    assert figures["error_pct"] == pytest.approx(100 * OFFSET / 0.15, abs=0.01)


def test_detector_without_setpoint_gives_no_percentage(hold, call):
    _, figures, _ = call(detector, hold(), "--period", PERIOD)
    assert set(figures) == {"hold_repl_mv", "drift_mv", "ripple_mv"}


def test_detector_shows_a_hold_still_settling(hold, call):
    _, figures, _ = call(detector, hold(tau=8e-6), "--period", PERIOD, "--cycles", 10)

    # window means of the -20 mV exponential over 20 to 30 us and 10 to 20 us
    def mean(start, stop):
        return -20 * 8 * (np.exp(-start / 8) - np.exp(-stop / 8)) / (stop - start)
    assert figures["drift_mv"] == pytest.approx(mean(20, 30) - mean(10, 20), rel=0.01)


def test_detector_needs_two_windows_of_data(hold, call):
    code, figures, err = call(detector, hold(stop=15e-6), "--period", PERIOD, "--cycles", 10)
    assert (code, figures) == (1, {})
    assert "less than twice" in err


@pytest.mark.parametrize("args, message", [
    (["--period", 0], "--period must be positive"),
    (["--period", PERIOD, "--cycles", 0], "--cycles at least 1"),
    (["--period", PERIOD, "--setpoint", -0.15], "--setpoint must be positive"),
])
def test_detector_refuses_bad_arguments(hold, call, args, message):
    code, figures, err = call(detector, hold(), *args)
    assert (code, figures) == (1, {})
    assert message in err


@pytest.mark.parametrize("name", ["empty.txt", "header_only.txt", "tran_small.txt"])
def test_detector_cli_bad_file(cases, run_module, name):
    code, figures, err = run_module("detector", cases / name, "--period", PERIOD)
    assert (code, figures) == (1, {})
    assert err.startswith("meas.detector: ")
