import numpy as np
import pytest

from meas import MeasureError, vstep

AMPLITUDE = 0.150
STEPS = (40e-6, 120e-6)

# Back within 1% 16 us after a 5% jump, midway through a cycle
TAU = 16e-6 / np.log(5)


def envelope(t, jumps, tau=TAU):
    amplitude = np.full(t.shape, AMPLITUDE)
    for step_at, jump in zip(STEPS, jumps):
        after = t >= step_at
        amplitude[after] = AMPLITUDE * (1 + jump * np.exp(-(t[after] - step_at) / tau))
    return amplitude


@pytest.fixture
def run(time_grid, write_table):
    def write(jumps, tau=TAU, drive="v(drive)"):
        t = time_grid(180e-6, 2e-9)
        x = 2 * np.pi * 1e6 * t
        return write_table("vstep.dat", "time", t, {drive: 1.65 + envelope(t, jumps, tau) * np.sin(x)})
    return write


def test_vstep_deviation_and_resettling(run, call):
    code, figures, err = call(vstep, run((0.05, -0.04)), "--steps", "40e-6,120e-6")
    assert code == 0, err
    assert list(figures) == ["dev1_pct", "dev2_pct", "resettle1_us", "resettle2_us"]

    # The first cycle after each step is the worst, its middle 0.5 us after the step. The running mean
    # sees the abrupt jump and moves that cycle's first edge by 2 ns, hence the looser tolerance.
    assert figures["dev1_pct"] == pytest.approx(5 * np.exp(-0.5e-6 / TAU), abs=0.15)
    assert figures["dev2_pct"] == pytest.approx(-4 * np.exp(-0.5e-6 / TAU), abs=0.15)
    assert figures["resettle1_us"] == pytest.approx(16.0, abs=0.01)
    assert figures["resettle2_us"] == pytest.approx(14.0, abs=0.01)


def test_vstep_wider_band(run, call):
    code, figures, _ = call(vstep, run((-0.05, 0.04)), "--steps", "40e-6,120e-6", "--band", 0.02)
    assert code == 0
    assert figures["dev1_pct"] == pytest.approx(-5 * np.exp(-0.5e-6 / TAU), abs=0.15)
    assert figures["dev2_pct"] == pytest.approx(4 * np.exp(-0.5e-6 / TAU), abs=0.15)

    # 0.05 exp(-t / TAU) = 0.02 at 9.1 us, 0.04 exp(-t / TAU) = 0.02 at 6.9 us
    assert figures["resettle1_us"] == pytest.approx(9.0, abs=0.01)
    assert figures["resettle2_us"] == pytest.approx(7.0, abs=0.01)


def test_vstep_without_a_disturbance(run, call):
    code, figures, _ = call(vstep, run((0.0, 0.0), drive="v(xosc.drive)"), "--steps", "40e-6,120e-6",
                            "--drive", "v(xosc.drive)")
    assert code == 0
    assert figures == pytest.approx({"dev1_pct": 0.0, "dev2_pct": 0.0, "resettle1_us": 0.0, "resettle2_us": 0.0},
                                    abs=0.01)


def test_step_response_function():
    edges = np.arange(31.0)
    amplitudes = np.concatenate((np.full(21, 1.0), [1.2, 0.9, 1.05, 1.0, 1.0, 1.1, 1.0, 1.0, 1.0]))
    assert vstep.step_response(edges, amplitudes, 21.0, 25.0, 0.01) == pytest.approx((20.0, 3.0))

    # The reference for a later step takes in the first step's cycles.
    reference = (16 + 1.2 + 0.9 + 1.05 + 1.0) / 20
    assert vstep.step_response(edges, amplitudes, 25.0, 30.0, 0.01) == pytest.approx((100 * (1.1 / reference - 1), 2.0))
    with pytest.raises(MeasureError, match="does not come back"):
        vstep.step_response(edges, amplitudes, 21.0, 27.0, 0.01)
    with pytest.raises(MeasureError, match="19 whole cycles before"):
        vstep.step_response(edges, amplitudes, 19.5, 30.0, 0.01)


def test_vstep_never_resettles(run, call):
    code, figures, err = call(vstep, run((0.05, -0.04), tau=200e-6), "--steps", "40e-6,120e-6")
    assert (code, figures) == (1, {})
    assert "does not come back" in err


def test_vstep_too_few_cycles_before(run, call):
    code, figures, err = call(vstep, run((0.05, -0.04)), "--steps", "10e-6,120e-6")
    assert (code, figures) == (1, {})
    assert "whole cycles before the step" in err


@pytest.mark.parametrize("steps, message", [
    ("40u,120u", "not a comma-separated list"),
    ("120e-6,40e-6", "must increase"),
    ("40e-6,200e-6", "outside the data"),
])
def test_vstep_bad_steps(run, call, steps, message):
    code, figures, err = call(vstep, run((0.05, -0.04)), "--steps", steps)
    assert (code, figures) == (1, {})
    assert message in err


def test_vstep_cli(run, run_module):
    code, figures, err = run_module("vstep", run((0.05, -0.04)), "--steps", "40e-6,120e-6", "--band", 0.01)
    assert code == 0, err
    assert figures["resettle1_us"] == pytest.approx(16.0, abs=0.01)
