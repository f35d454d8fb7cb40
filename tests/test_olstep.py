import numpy as np
import pytest

from meas import olstep

STEP_AT = 300e-6
WINDOW = 100e-6


def ctrl_trace(t, start, drift, move, tau):
    """VCTRL with a steady drift, moving by `move` with time constant tau after the step."""
    settle = np.where(t > STEP_AT, 1 - np.exp(-(t - STEP_AT) / tau), 0.0)
    return start + drift * t + move * settle


@pytest.fixture
def runs(time_grid, write_table):
    def write(up, down, name="v(vctrl)"):
        # The step source puts a breakpoint at the step, as ngspice does.
        t = np.union1d(time_grid(450e-6, 50e-9), [STEP_AT])
        return (write_table("up.dat", "time", t, {"v(drive)": 0 * t, name: ctrl_trace(t, *up)}),
                write_table("down.dat", "time", t, {"v(drive)": 0 * t, name: ctrl_trace(t, *down)}))
    return write


UP = (1.2, 100.0, -0.020, 30e-6)
DOWN = (1.5, -60.0, 0.015, 40e-6)


def test_olstep_removes_the_drift(runs, call):
    up, down = runs(UP, DOWN)
    code, figures, err = call(olstep, up, down, "--step-at", STEP_AT, "--high", 3.3)
    assert code == 0, err
    assert list(figures) == ["ctrl_up_mv", "ctrl_down_mv", "ctrl_up_start_v", "ctrl_down_start_v"]
    assert figures["ctrl_up_mv"] == pytest.approx(20 * (1 - np.exp(-100 / 30)), abs=1e-3)
    assert figures["ctrl_down_mv"] == pytest.approx(15 * (1 - np.exp(-100 / 40)), abs=1e-3)
    assert figures["ctrl_up_start_v"] == pytest.approx(1.2 + 100 * STEP_AT, abs=1e-6)
    assert figures["ctrl_down_start_v"] == pytest.approx(1.5 - 60 * STEP_AT, abs=1e-6)


def test_olstep_window_and_column(runs, call):
    up, down = runs(UP, DOWN, name="v(x1.vc)")
    code, figures, _ = call(olstep, up, down, "--step-at", STEP_AT, "--window", 50e-6, "--high", 3.0,
                            "--ctrl", "v(x1.vc)")
    assert code == 0
    assert figures["ctrl_up_mv"] == pytest.approx(20 * (1 - np.exp(-50 / 30)), abs=1e-3)
    assert figures["ctrl_down_mv"] == pytest.approx(15 * (1 - np.exp(-50 / 40)), abs=1e-3)


def test_olstep_wrong_way_is_negative(runs, call):
    up, down = runs((1.2, 100.0, 0.020, 30e-6), (1.5, -60.0, -0.015, 40e-6))
    code, figures, _ = call(olstep, up, down, "--step-at", STEP_AT, "--high", 3.3)
    assert code == 0
    assert figures["ctrl_up_mv"] == pytest.approx(-20 * (1 - np.exp(-100 / 30)), abs=1e-3)
    assert figures["ctrl_down_mv"] == pytest.approx(-15 * (1 - np.exp(-100 / 40)), abs=1e-3)


def test_drift_corrected_move():
    t = np.linspace(0, 10, 11)
    move, at = olstep.drift_corrected_move(t, 2 * t + np.where(t > 5, 3.0, 0.0), 5, 2)
    assert (move, at) == pytest.approx((3.0, 10.0))


@pytest.mark.parametrize("up, down, high, which", [
    ((0.04, 0.0, -0.02, 30e-6), DOWN, 3.3, "up.dat"),
    (UP, (3.3 - 0.045 - 60 * STEP_AT, 60.0, 0.015, 40e-6), 3.3, "down.dat"),
    (UP, (1.70, -600.0, 0.015, 40e-6), 1.62, "down.dat"),
])
def test_olstep_railed_before_the_step(runs, call, up, down, high, which):
    code, figures, err = call(olstep, *runs(up, down), "--step-at", STEP_AT, "--high", high)
    assert (code, figures) == (1, {})
    assert which in err and "railed before the step" in err


def test_olstep_rail_after_the_step_is_allowed(runs, call):
    up, down = runs((0.09, 0.0, -0.06, 10e-6), DOWN)
    code, figures, _ = call(olstep, up, down, "--step-at", STEP_AT, "--high", 3.3)
    assert code == 0
    assert figures["ctrl_up_mv"] == pytest.approx(60 * (1 - np.exp(-10)), abs=1e-3)


def test_olstep_window_outside_the_data(runs, call):
    up, down = runs(UP, DOWN)
    code, figures, err = call(olstep, up, down, "--step-at", 400e-6, "--high", 3.3)
    assert (code, figures) == (1, {})
    assert "does not cover" in err


def test_olstep_needs_the_step_time(runs, call):
    code, figures, err = call(olstep, *runs(UP, DOWN), "--high", 3.3)
    assert (code, figures) == (1, {})
    assert "--step-at" in err


def test_olstep_missing_column(runs, call):
    code, figures, err = call(olstep, *runs(UP, DOWN), "--step-at", STEP_AT, "--high", 3.3, "--ctrl", "v(vc)")
    assert (code, figures) == (1, {})
    assert "no column 'v(vc)'" in err


def test_olstep_cli(runs, run_module):
    code, figures, err = run_module("olstep", *runs(UP, DOWN), "--step-at", STEP_AT, "--window", WINDOW,
                                    "--low", 0, "--high", 3.3)
    assert code == 0, err
    assert figures["ctrl_up_mv"] == pytest.approx(19.287, abs=1e-3)
