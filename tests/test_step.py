import numpy as np
import pytest

from meas import MeasureError, step

AMPLITUDE = 0.150
STEPS = (60e-6, 260e-6)
TAU = 20e-6


def envelope(t, size, ring):
    """Second-order steps up and back by size, ringing past the new level by ring (share of the step)."""
    zeta = -np.log(ring) / np.sqrt(np.pi ** 2 + np.log(ring) ** 2)
    wn = 1 / (zeta * TAU)
    wd = wn * np.sqrt(1 - zeta ** 2)
    level = np.full(t.shape, AMPLITUDE)
    for index, step_at in enumerate(STEPS):
        x = np.maximum(t - step_at, 0)
        response = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta * wn / wd * np.sin(wd * x))
        level += (1 if index == 0 else -1) * size * AMPLITUDE * np.where(t > step_at, response, 0)
    return level


@pytest.fixture
def run(time_grid, write_table):
    def write(size, ring, stop=460e-6):
        t = time_grid(stop, 2e-9)
        drive = 1.3 + envelope(t, size, ring) * np.sin(2 * np.pi * 1e6 * t)
        return write_table("step.dat", "time", t, {"v(drive)": drive})
    return write


def test_step_overshoot_of_a_known_response(run, call):
    code, figures, err = call(step, run(0.04, 0.2), "--steps", "60e-6,260e-6")
    assert code == 0, err
    assert list(figures) == ["step1_pct", "overshoot1_pct", "step2_pct", "overshoot2_pct", "step_overshoot_pct"]
    assert figures["step1_pct"] == pytest.approx(4.0, abs=0.02)
    assert figures["step2_pct"] == pytest.approx(-100 * 0.04 / 1.04, abs=0.02)

    # The five-cycle mean trims the peak a little
    assert figures["overshoot1_pct"] == pytest.approx(20.0, abs=0.5)
    assert figures["overshoot2_pct"] == pytest.approx(20.0, abs=0.5)
    assert figures["step_overshoot_pct"] == max(figures["overshoot1_pct"], figures["overshoot2_pct"])


def test_step_without_ringing_reads_nothing(run, call):
    _, figures, _ = call(step, run(0.04, 1e-6), "--steps", "60e-6,260e-6", "--prefix", "r150_")
    assert figures["r150_overshoot1_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["r150_step_overshoot_pct"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("rings", [(0.3, 0.1), (0.1, 0.3)])
def test_step_worst_in_either_order(rings):
    # Ten cycles past the new level after each step, then the level itself
    ends = np.arange(1, 121) * 1e-6
    amplitudes = np.full(120, 1.0)
    amplitudes[40:80] = 1.04
    amplitudes[40:50] = 1.04 + 0.04 * rings[0]
    amplitudes[80:90] = 1.0 - 0.04 * rings[1]
    first = step.step_response(ends, amplitudes, 40e-6, 80e-6)
    second = step.step_response(ends, amplitudes, 80e-6, 1)
    assert first == pytest.approx((4.0, 100 * rings[0]))
    assert second == pytest.approx((-100 * 0.04 / 1.04, 100 * rings[1]))


def test_step_too_short_after(run, call):
    code, figures, err = call(step, run(0.04, 0.2, stop=270e-6), "--steps", "60e-6,260e-6")
    assert (code, figures) == (1, {})
    assert "whole cycles after the step" in err


def test_step_that_does_not_move():
    with pytest.raises(MeasureError, match="did not move"):
        step.step_response(np.arange(1, 61) * 1e-6, np.ones(60), 30e-6, 1)


@pytest.mark.parametrize("args, message", [
    (["--steps", "260e-6,60e-6"], "must increase"),
    (["--steps", "1e-3"], "outside the data"),
    (["--steps", "x"], "not a comma-separated"),
])
def test_step_bad_arguments(run, call, args, message):
    code, figures, err = call(step, run(0.04, 0.2), *args)
    assert (code, figures) == (1, {})
    assert message in err


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "no_such_file.dat"])
def test_step_cli_bad_file(cases, run_module, name):
    code, figures, err = run_module("step", cases / name, "--steps", "1e-6")
    assert code != 0
    assert figures == {}
    assert len(err.strip().splitlines()) == 1


def test_step_window_still_moving_fails():
    # The new level is still climbing by 2% of the step a cycle when the window ends
    ends = np.arange(1, 81) * 1e-6
    amplitudes = np.full(80, 1.0)
    amplitudes[40:] = 1.0 + 0.04 * (1 - 0.98 ** np.arange(1, 41))
    with pytest.raises(MeasureError, match="had not settled"):
        step.step_response(ends, amplitudes, 40e-6, 80e-6)


def test_step_window_settled_within_a_tenth_passes():
    ends = np.arange(1, 81) * 1e-6
    amplitudes = np.full(80, 1.0)
    amplitudes[40:] = 1.04 - 0.04 * 0.85 ** np.arange(1, 41)
    size, overshoot = step.step_response(ends, amplitudes, 40e-6, 80e-6)
    assert size == pytest.approx(4.0, abs=0.2)
    assert overshoot < 1.0
