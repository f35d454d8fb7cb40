import numpy as np
import pytest

from meas import MeasureError, margin

FREQUENCY = np.logspace(2, 9, 701)
S = 2j * np.pi * FREQUENCY


def two_pole(a0, f1, f2, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def two_pole_margin(a0, f1, f2):
    """Phase margin and crossover by hand: |T| = 1 is a quadratic in f squared."""
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - a0 ** 2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(crossover / f1) + np.arctan(crossover / f2)), crossover


def poles(a0, fp, order):
    return a0 / (1 + S / (2 * np.pi * fp)) ** order


def band_pass(gain, f0=1e6, q=5.0):
    return gain / (1 + 1j * q * (FREQUENCY / f0 - f0 / FREQUENCY))


@pytest.fixture
def sweep(write_table):
    def write(name, **vectors):
        return write_table(name, "frequency", FREQUENCY, {f"v({key})": value for key, value in vectors.items()})
    return write


@pytest.mark.parametrize("worse_first", [True, False])
def test_pm_takes_the_worst_file(sweep, call, worse_first):
    worse = sweep("tia_loop_0150.dat", loop=two_pole(1000, 1e3, 1e6))
    better = sweep("tia_loop_0900.dat", loop=two_pole(1000, 1e3, 3e6))
    files = [worse, better] if worse_first else [better, worse]
    code, figures, err = call(margin, *files, "--pm", "v(loop)")
    assert code == 0, err
    expected, crossover = two_pole_margin(1000, 1e3, 1e6)
    assert list(figures) == ["pm_deg", "pm_point_v", "pm_crossover_hz"]
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.05)
    assert figures["pm_point_v"] == pytest.approx(0.150)
    assert figures["pm_crossover_hz"] == pytest.approx(crossover, rel=1e-3)


@pytest.mark.parametrize("worse_first", [True, False])
def test_pm_worst_at_the_other_point(sweep, call, worse_first):
    better = sweep("tia_loop_0150.dat", loop=two_pole(300, 1e3, 2e6))
    worse = sweep("tia_loop_0900.dat", loop=two_pole(2000, 1e3, 1e6))
    files = [worse, better] if worse_first else [better, worse]
    _, figures, _ = call(margin, *files, "--pm", "v(loop)")
    expected, crossover = two_pole_margin(2000, 1e3, 1e6)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.05)
    assert figures["pm_point_v"] == pytest.approx(0.900)
    assert figures["pm_crossover_hz"] == pytest.approx(crossover, rel=1e-3)


def test_pm_unwraps_past_180(sweep, call):
    # Three equal poles and a gain of 27 cross over at sqrt(8) times the pole.
    path = sweep("servo_loop_0000.dat", loop=poles(27, 1e5, 3))
    code, figures, _ = call(margin, path, "--pm", "v(loop)")
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(np.sqrt(8))), abs=0.05)
    assert figures["pm_crossover_hz"] == pytest.approx(np.sqrt(8) * 1e5, rel=1e-3)
    assert figures["pm_point_v"] == 0.0


def test_phase_margin_function():
    pm, crossover = margin.phase_margin(FREQUENCY, two_pole(100, 1e4, 5e6))
    expected, expected_crossover = two_pole_margin(100, 1e4, 5e6)
    assert pm == pytest.approx(expected, abs=0.05)
    assert crossover == pytest.approx(expected_crossover, rel=1e-3)


@pytest.mark.parametrize("larger_first", [True, False])
def test_peak_takes_the_largest(sweep, call, larger_first):
    larger = sweep("tia_ac_0450.dat", ft=band_pass(12.0))
    smaller = sweep("tia_ac_1200.dat", ft=band_pass(7.0))
    files = [larger, smaller] if larger_first else [smaller, larger]
    code, figures, _ = call(margin, *files, "--peak", "v(ft)")
    assert code == 0
    assert figures == pytest.approx({"ft_gain": 12.0, "ft_point_v": 0.45}, rel=1e-6)


@pytest.mark.parametrize("larger_first", [True, False])
def test_phase_at_follows_the_largest_magnitude(sweep, call, larger_first):
    larger = sweep("tia_ac_0300.dat", ft=poles(50, 4e5, 3))
    smaller = sweep("tia_ac_0600.dat", ft=poles(1, 2e6, 2))
    files = [larger, smaller] if larger_first else [smaller, larger]
    code, figures, _ = call(margin, *files, "--phase-at", "v(ft)", 1.234e6)
    assert code == 0

    # -216.1 degrees, wrapped
    expected = 360 - 3 * np.degrees(np.arctan(1.234e6 / 4e5))
    assert figures["phase_fs_deg"] == pytest.approx(expected, abs=0.05)
    assert figures["phase_point_v"] == pytest.approx(0.3)


def test_value_at_wraps_into_the_half_open_range():
    frequency = np.array([1e5, 1e6, 1e7])
    assert margin.value_at(frequency, np.array([1j, -1, 1j]), 1e6)[1] == pytest.approx(180.0, abs=1e-9)
    assert margin.value_at(frequency, np.array([-1j, -1, -1j]), 1e6)[1] == pytest.approx(180.0, abs=1e-9)
    magnitude, phase = margin.value_at(frequency, np.array([2.0, 2j, -2.0]), 10 ** 6.5)
    assert (magnitude, phase) == pytest.approx((2.0, 135.0))


def test_options_combine(sweep, call):
    path = sweep("tia_loop_0150.dat", loop=two_pole(1000, 1e3, 1e6), ft=band_pass(3.0))
    code, figures, _ = call(margin, path, "--phase-at", "v(loop)", 1e6, "--peak", "v(ft)", "--pm", "v(loop)")
    assert code == 0
    assert list(figures) == ["pm_deg", "pm_point_v", "pm_crossover_hz", "ft_gain", "ft_point_v",
                             "phase_fs_deg", "phase_point_v"]
    assert figures["ft_gain"] == pytest.approx(3.0)
    assert figures["phase_fs_deg"] == pytest.approx(-np.degrees(np.arctan(1e3) + np.arctan(1.0)), abs=0.01)


def test_operating_point_from_the_name():
    assert margin.operating_point("/run/tia_loop_0150.dat") == pytest.approx(0.150)
    assert margin.operating_point("loop2_1250.dat") == pytest.approx(1.250)
    with pytest.raises(MeasureError, match="no operating point"):
        margin.operating_point("/run/7/tia_loop.dat")


@pytest.mark.parametrize("vector, message", [
    (two_pole(1e5, 1e3, 1e8, FREQUENCY[:501]), "does not fall through 1"),
    (two_pole(0.5, 1e3, 1e6, FREQUENCY[:501]), "below 1"),
])
def test_pm_failures(write_table, call, vector, message):
    path = write_table("tia_loop_0150.dat", "frequency", FREQUENCY[:501], {"v(loop)": vector})
    code, figures, err = call(margin, path, "--pm", "v(loop)")
    assert (code, figures) == (1, {})
    assert "tia_loop_0150.dat" in err and message in err


def test_one_bad_file_fails_the_call(sweep, call):
    good = sweep("tia_loop_0150.dat", loop=two_pole(1000, 1e3, 1e6))
    flat = sweep("tia_loop_0300.dat", loop=0.5 + 0 * S)
    code, figures, err = call(margin, good, flat, "--pm", "v(loop)")
    assert (code, figures) == (1, {})
    assert "tia_loop_0300.dat" in err


def test_name_without_point(sweep, call):
    code, figures, err = call(margin, sweep("tia_loop.dat", loop=two_pole(1000, 1e3, 1e6)), "--pm", "v(loop)")
    assert (code, figures) == (1, {})
    assert "no operating point" in err


def test_pm_needs_a_complex_vector(write_table, call):
    path = write_table("tia_loop_0150.dat", "frequency", FREQUENCY, {"vm(loop)": np.abs(two_pole(1e3, 1e3, 1e6))})
    code, figures, err = call(margin, path, "--pm", "vm(loop)")
    assert (code, figures) == (1, {})
    assert "complex vector" in err


def test_peak_accepts_a_magnitude_column(write_table, call):
    path = write_table("tia_ac_0150.dat", "frequency", FREQUENCY, {"vm(ft)": np.abs(band_pass(4.0))})
    code, figures, _ = call(margin, path, "--peak", "vm(ft)")
    assert code == 0
    assert figures["ft_gain"] == pytest.approx(4.0)


@pytest.mark.parametrize("args, message", [
    ([], "nothing to measure"),
    (["--phase-at", "v(loop)", "1e12"], "outside the sweep"),
    (["--phase-at", "v(loop)", "fs"], "not a number"),
    (["--pm", "v(lg)"], "no column 'v(lg)'"),
])
def test_margin_bad_requests(sweep, call, args, message):
    code, figures, err = call(margin, sweep("tia_loop_0150.dat", loop=two_pole(1e3, 1e3, 1e6)), *args)
    assert (code, figures) == (1, {})
    assert message in err


def test_linear_sweep_from_zero(write_table, call):
    frequency = np.linspace(0, 1e7, 101)
    path = write_table("tia_loop_0150.dat", "frequency", frequency, {"v(loop)": two_pole(1e3, 1e3, 1e6, frequency)})
    code, figures, err = call(margin, path, "--pm", "v(loop)")
    assert (code, figures) == (1, {})
    assert "log sweep" in err


def test_margin_cli(sweep, run_module):
    paths = [sweep("tia_loop_0150.dat", loop=two_pole(1000, 1e3, 1e6)),
             sweep("tia_loop_0900.dat", loop=two_pole(1000, 1e3, 3e6))]
    code, figures, err = run_module("margin", *paths, "--pm", "v(loop)")
    assert code == 0, err
    assert figures["pm_deg"] == pytest.approx(two_pole_margin(1000, 1e3, 1e6)[0], abs=0.05)


@pytest.mark.parametrize("rising_first", [True, False])
def test_balance_between_the_points_around_unity(sweep, call, rising_first):
    # |T| at 1 MHz is 0.5, 2 and 4 at 1.0, 1.2 and 1.3 V; the phase is -40, -20 and -10 degrees
    def gain(magnitude, degrees):
        return np.full(FREQUENCY.shape, magnitude * np.exp(1j * np.radians(degrees)))
    files = [sweep("tia_osc_1000.dat", osc=gain(0.5, -40)), sweep("tia_osc_1200.dat", osc=gain(2.0, -20)),
             sweep("tia_osc_1300.dat", osc=gain(4.0, -10))]
    if not rising_first:
        files.reverse()
    code, figures, _ = call(margin, *files, "--balance-at", "v(osc)", 1e6)
    assert code == 0

    # log2 of the magnitude is -1 and 1, so unity falls half way
    assert figures["balance_v"] == pytest.approx(1.1)
    assert figures["phase_bal_deg"] == pytest.approx(-30.0)


def test_balance_off_centre():
    rows = [(0.25, -50.0, 1.0), (2.0, -20.0, 1.3)]
    # log(0.25) / (log(0.25) - log(2)) = 2/3
    assert margin.balance(rows) == pytest.approx((1.2, -30.0))


def test_balance_needs_a_crossing(sweep, call):
    files = [sweep("tia_osc_1000.dat", osc=np.full(FREQUENCY.shape, 0.5 + 0j)),
             sweep("tia_osc_1200.dat", osc=np.full(FREQUENCY.shape, 0.8 + 0j))]
    code, _, message = call(margin, *files, "--balance-at", "v(osc)", 1e6)
    assert code != 0
    assert "never crosses 1" in message
