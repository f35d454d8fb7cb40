import numpy as np
import pytest

from meas import MeasureError, vstep

AMPLITUDE = 0.150
LEVEL = 1.65
STEPS = (40.3e-6, 120.3e-6)
EDGE = 1e-6
DC_TAU = 10e-6

# Back within 1% of the amplitude 16 us after a 5% jump
TAU = 16e-6 / np.log(5)


def envelope(t, jumps, tau=TAU):
    amplitude = np.full(t.shape, AMPLITUDE)
    for step_at, jump in zip(STEPS, jumps):
        after = t >= step_at
        amplitude[after] = AMPLITUDE * (1 + jump * np.exp(-(t[after] - step_at) / tau))
    return amplitude


def level(t, shifts):
    """DRIVE's DC: a ramp over the supply edge, then pulled back with DC_TAU."""
    dc = np.full(t.shape, LEVEL)
    for step_at, shift in zip(STEPS, shifts):
        ramp = np.clip((t - step_at) / EDGE, 0, 1)
        dc += shift * ramp * np.exp(-np.maximum(t - step_at - EDGE, 0) / DC_TAU)
    return dc


def first_cycle_dev(jump, step_at, tau=TAU):
    """Deviation in % at the middle of the first whole cycle after the edge (cycles start on whole us)."""
    middle = np.ceil((step_at + EDGE) * 1e6) * 1e-6 + 0.5e-6
    return 100 * jump * np.exp(-(middle - step_at) / tau)


@pytest.fixture
def run(time_grid, write_table):
    def write(jumps, shifts=(0.6, -0.6), tau=TAU, drive="v(drive)"):
        t = time_grid(180e-6, 2e-9)
        x = 2 * np.pi * 1e6 * t
        return write_table("vstep.dat", "time", t, {drive: level(t, shifts) + envelope(t, jumps, tau) * np.sin(x)})
    return write


ARGS = ("--steps", "40.3e-6,120.3e-6", "--edge", EDGE)


@pytest.mark.parametrize("jumps", [(-0.05, 0.04), (0.04, -0.05)])
def test_vstep_reads_the_dip_under_a_dc_step(run, call, jumps):
    code, figures, err = call(vstep, run(jumps), *ARGS)
    assert code == 0, err
    assert list(figures) == ["dev1_pct", "dev2_pct", "resettle1_us", "resettle2_us", "dc1_mv", "dc2_mv"]
    assert figures["dev1_pct"] == pytest.approx(first_cycle_dev(jumps[0], STEPS[0]), abs=0.1)
    assert figures["dev2_pct"] == pytest.approx(first_cycle_dev(jumps[1], STEPS[1]), abs=0.1)

    # 5% falls to 1% 16 us after the step, 4% after 14.1 us; each is counted to the end of its cycle
    five, four = (1, 2) if abs(jumps[0]) > abs(jumps[1]) else (2, 1)
    assert figures[f"resettle{five}_us"] == pytest.approx(15.7, abs=0.01)
    assert figures[f"resettle{four}_us"] == pytest.approx(13.7, abs=0.01)

    # The largest cycle mean is the one that ends the edge, from 41 to 42 us after the first step
    for index, step_at in enumerate(STEPS):
        cycle = np.linspace(41e-6, 42e-6, 1001) + step_at - STEPS[0]
        expected = 1e3 * (level(cycle, (0.6, -0.6)).mean() - level(np.array([step_at]), (0.6, -0.6))[0])
        assert figures[f"dc{index + 1}_mv"] == pytest.approx(expected, abs=5)


def test_vstep_dc_step_alone_reads_no_dip(run, call):
    code, figures, err = call(vstep, run((0.0, 0.0)), *ARGS)
    assert code == 0, err
    assert figures["dev1_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["dev2_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["resettle1_us"] == 0.0
    assert figures["dc1_mv"] > 500


def test_vstep_wider_band(run, call):
    code, figures, _ = call(vstep, run((-0.05, 0.04)), *ARGS, "--band", 0.02)
    assert code == 0

    # 0.05 exp(-t / TAU) = 0.02 at 9.1 us, 0.04 exp(-t / TAU) = 0.02 at 6.9 us
    assert figures["resettle1_us"] == pytest.approx(8.7, abs=0.01)
    assert figures["resettle2_us"] == pytest.approx(6.7, abs=0.01)


def test_vstep_without_a_disturbance(run, call):
    code, figures, _ = call(vstep, run((0.0, 0.0), shifts=(0.0, 0.0), drive="v(xosc.drive)"), *ARGS,
                            "--drive", "v(xosc.drive)")
    assert code == 0
    assert figures == pytest.approx({"dev1_pct": 0.0, "dev2_pct": 0.0, "resettle1_us": 0.0, "resettle2_us": 0.0,
                                     "dc1_mv": 0.0, "dc2_mv": 0.0}, abs=0.01)


def test_detrended_cycles_remove_a_line():
    t = np.linspace(0, 10e-6, 20001)
    y = 1.0 + 0.2 * t / 1e-6 + 0.1 * np.sin(2 * np.pi * 1e6 * t + 0.4)
    amplitudes, means = vstep.detrended_cycles(t, y, np.arange(0, 11) * 1e-6)
    assert amplitudes == pytest.approx(np.full(10, 0.1), abs=1e-5)
    assert means == pytest.approx(1.0 + 0.2 * (np.arange(10) + 0.5), abs=1e-5)


def test_step_response_function():
    edges = np.arange(31.0)
    amplitudes = np.concatenate((np.full(21, 1.0), [1.2, 0.9, 1.05, 1.0, 1.0, 1.1, 1.0, 1.0, 1.0]))
    assert vstep.step_response(edges, amplitudes, 21.0, 25.0, 0.01) == pytest.approx((20.0, 3.0))

    # The edge leaves out the cycle that starts inside it
    assert vstep.step_response(edges, amplitudes, 21.0, 25.0, 0.01, edge=0.5) == pytest.approx((-10.0, 3.0))

    # The reference for a later step takes in the first step's cycles.
    reference = (16 + 1.2 + 0.9 + 1.05 + 1.0) / 20
    assert vstep.step_response(edges, amplitudes, 25.0, 30.0, 0.01) == pytest.approx((100 * (1.1 / reference - 1), 2.0))
    with pytest.raises(MeasureError, match="does not come back"):
        vstep.step_response(edges, amplitudes, 21.0, 27.0, 0.01)
    with pytest.raises(MeasureError, match="19 whole cycles before"):
        vstep.step_response(edges, amplitudes, 19.5, 30.0, 0.01)
    with pytest.raises(MeasureError, match="no whole cycle after the edge"):
        vstep.step_response(edges, amplitudes, 21.0, 23.0, 0.01, edge=2.5)


def test_vstep_never_resettles(run, call):
    code, figures, err = call(vstep, run((0.05, -0.04), tau=200e-6), *ARGS)
    assert (code, figures) == (1, {})
    assert "does not come back" in err


def test_vstep_too_few_cycles_before(run, call):
    code, figures, err = call(vstep, run((0.05, -0.04)), "--steps", "10e-6,120e-6")
    assert (code, figures) == (1, {})
    assert "whole cycles before the step" in err


@pytest.mark.parametrize("args, message", [
    (("--steps", "40u,120u"), "not a comma-separated list"),
    (("--steps", "120e-6,40e-6"), "must increase"),
    (("--steps", "40e-6,200e-6"), "outside the data"),
    (("--steps", "40e-6,120e-6", "--edge=-1e-6"), "must not be negative"),
])
def test_vstep_bad_arguments(run, call, args, message):
    code, figures, err = call(vstep, run((0.05, -0.04)), *args)
    assert (code, figures) == (1, {})
    assert message in err


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "no_such_file.dat"])
def test_vstep_cli_bad_file(cases, run_module, name):
    code, figures, err = run_module("vstep", cases / name, "--steps", "1e-6")
    assert code != 0
    assert figures == {}
    assert len(err.strip().splitlines()) == 1


def test_vstep_cli(run, run_module):
    code, figures, err = run_module("vstep", run((0.05, -0.04)), *ARGS, "--band", 0.01)
    assert code == 0, err
    assert figures["resettle1_us"] == pytest.approx(15.7, abs=0.01)
