import numpy as np
import pytest

from meas import settle

FINAL = 10e-6
TAU = 2e-6


@pytest.fixture
def bias(time_grid, write_table):
    """A bias current rising to 10 uA with a 2 us time constant, optionally with a glitch."""
    def write(glitch=None):
        t = time_grid(50e-6, 10e-9)
        current = FINAL * (1 - np.exp(-t / TAU))
        if glitch:
            current = np.where((t > glitch[0]) & (t < glitch[1]), 1.5 * current, current)
        return write_table("bias.dat", "time", t, {"i(vbias)": current, "v(vdd)": 3.3 + 0 * t})
    return write


@pytest.fixture
def servo(time_grid, write_table):
    """DRIVE around a moving VCM: a 1 MHz, 150 mV sine on an offset decaying from 100 mV."""
    t = time_grid(60.25e-6, 2e-9)
    vcm = 1.6 + 1e3 * t
    drive = vcm + 0.1 * np.exp(-t / 10e-6) + 0.15 * np.sin(2 * np.pi * 1e6 * t)
    return write_table("servo.dat", "time", t, {"v(drive)": drive, "v(vcm)": vcm})


def test_settle_rising_to_the_final_value(bias, call):
    code, figures, err = call(settle, bias(), "--column", "i(vbias)", "--name", "start_us", "--rel-tol", 0.1)
    assert code == 0, err
    assert figures == {"start_us": pytest.approx(1e6 * TAU * np.log(10), abs=0.005)}


def test_settle_falling_to_the_final_value(time_grid, write_table, call):
    t = time_grid(50e-6, 10e-9)
    path = write_table("bias.dat", "time", t, {"i(vbias)": FINAL * (1 + 2 * np.exp(-t / TAU))})
    _, figures, _ = call(settle, path, "--column", "i(vbias)", "--name", "start_us", "--rel-tol", 0.1)
    assert figures["start_us"] == pytest.approx(1e6 * TAU * np.log(20), abs=0.005)


def test_settle_mean_over_a_period_against_a_target_column(servo, call):
    code, figures, err = call(settle, servo, "--column", "v(drive)", "--name", "dc_us", "--abs-tol", 0.015,
                              "--target-column", "v(vcm)", "--mean-over", 1e-6)
    assert code == 0, err
    assert figures["dc_us"] == pytest.approx(10 * np.log(0.1 / 0.015), abs=0.02)


def test_settle_without_the_mean_never_settles(servo, call):
    code, figures, err = call(settle, servo, "--column", "v(drive)", "--name", "dc_us", "--abs-tol", 0.015,
                              "--target-column", "v(vcm)")
    assert (code, figures) == (1, {})
    assert "ends outside the band" in err


def test_settle_relative_to_a_target_column(time_grid, write_table, call):
    t = time_grid(40e-6, 10e-9)
    target = 1.0 + 2e4 * t
    path = write_table("run.dat", "time", t, {"v(out)": target * (1 + 0.5 * np.exp(-t / 3e-6)), "v(ref)": target})
    _, figures, _ = call(settle, path, "--column", "v(out)", "--name", "out_us", "--rel-tol", 0.1,
                         "--target-column", "v(ref)")
    assert figures["out_us"] == pytest.approx(3 * np.log(5), abs=0.005)


def test_settle_counts_the_last_exit(bias, call):
    _, figures, _ = call(settle, bias(glitch=(20e-6, 21e-6)), "--column", "i(vbias)", "--name", "start_us",
                         "--rel-tol", 0.1)
    assert figures["start_us"] == pytest.approx(21.0, abs=0.02)


@pytest.mark.parametrize("after, glitch, expected", [
    (2e-6, None, 1e6 * TAU * np.log(10)),
    (10e-6, (7e-6, 8e-6), 10.0),
])
def test_settle_after(bias, call, after, glitch, expected):
    _, figures, _ = call(settle, bias(glitch), "--column", "i(vbias)", "--name", "start_us", "--rel-tol", 0.1,
                         "--after", after)
    assert figures["start_us"] == pytest.approx(expected, abs=0.005)


def test_settle_time_function():
    t = np.linspace(0.0, 10.0, 11)
    y = np.array([0, 0, 2, 5, 9, 9.5, 10, 11, 10, 10, 10.0])
    assert settle.settle_time(t, y, 10.0, 1.0) == pytest.approx(4.0)
    assert settle.settle_time(t, y, 10.0, 1.0, after=5.0) == 5.0
    assert settle.settle_time(t, y, 10.0, 0.6) == pytest.approx(7.4)
    assert settle.settle_time(t, np.full(11, 10.0), 10.0, 1.0) == 0.0


def test_final_value():
    t = np.linspace(0, 1, 1001)
    assert settle.final_value(t, 5 * t) == pytest.approx(5 * 0.995)
    assert settle.final_value(np.array([0.0, 1.0]), np.array([2.0, 3.0])) == 3.0


@pytest.mark.parametrize("args, message", [
    (["--column", "i(vbias)", "--name", "start_us", "--abs-tol", "1e-6"], "needs --target-column"),
    (["--column", "i(vbias)", "--name", "start_us", "--abs-tol", "1e-6", "--rel-tol", "0.1"], "not allowed"),
    (["--column", "i(vbias)", "--name", "start_us"], "required"),
    (["--column", "i(vbias)", "--name", "start us", "--rel-tol", "0.1"], "not a figure name"),
    (["--column", "i(vb)", "--name", "start_us", "--rel-tol", "0.1"], "no column 'i(vb)'"),
    (["--column", "i(vbias)", "--name", "start_us", "--rel-tol", "-0.1"], "positive"),
    (["--column", "i(vbias)", "--name", "start_us", "--rel-tol", "0.1", "--mean-over", "1e-3"], "less than one period"),
])
def test_settle_bad_requests(bias, call, args, message):
    code, figures, err = call(settle, bias(), *args)
    assert (code, figures) == (1, {})
    assert message in err


def test_settle_zero_target(time_grid, write_table, call):
    t = time_grid(10e-6, 10e-9)
    path = write_table("run.dat", "time", t, {"i(vx)": 0 * t})
    code, figures, err = call(settle, path, "--column", "i(vx)", "--name", "x_us", "--rel-tol", 0.1)
    assert (code, figures) == (1, {})
    assert "target is zero" in err


def test_settle_ends_outside(time_grid, write_table, call):
    t = time_grid(10e-6, 10e-9)
    path = write_table("run.dat", "time", t, {"v(a)": 1 + 0 * t, "v(b)": 1.1 + 0 * t})
    code, figures, err = call(settle, path, "--column", "v(a)", "--name", "a_us", "--abs-tol", 0.05,
                              "--target-column", "v(b)")
    assert (code, figures) == (1, {})
    assert "ends outside the band" in err


def test_settle_cli(bias, run_module):
    code, figures, err = run_module("settle", bias(), "--column", "i(vbias)", "--name", "start_us",
                                    "--rel-tol", 0.1)
    assert code == 0, err
    assert figures["start_us"] == pytest.approx(4.605, abs=0.005)


@pytest.mark.parametrize("order", [("i(fast)", "i(slow)"), ("i(slow)", "i(fast)")])
def test_settle_takes_the_latest_column(time_grid, write_table, call, order):
    t = time_grid(50e-6, 10e-9)
    columns = {"i(fast)": FINAL * (1 - np.exp(-t / TAU)), "i(slow)": FINAL * (1 - np.exp(-t / (3 * TAU)))}
    path = write_table("bias.dat", "time", t, columns)
    args = [word for name in order for word in ("--column", name)]
    code, figures, err = call(settle, path, *args, "--name", "start_us", "--rel-tol", 0.1)
    assert code == 0, err
    assert figures["start_us"] == pytest.approx(1e6 * 3 * TAU * np.log(10), abs=0.03)
