import numpy as np
import pytest

from meas import MeasureError, wave

FREQUENCY = 1e6
OMEGA = 2 * np.pi * FREQUENCY


# Reading tables

def test_read_transient_columns(cases):
    t, columns = wave.read(cases / "tran_small.txt", ["v(drive)", "i(vsup)"])
    assert t == pytest.approx([0.0, 1e-10, 3.5e-10, 9e-10])
    assert columns["v(drive)"] == pytest.approx([0.0, 1.25e-3, 4.375e-3, 1.125e-2])
    assert columns["i(vsup)"] == pytest.approx([0.0, -1.2e-6, -4.2e-6, -1.08e-5])
    assert set(columns) == {"v(drive)", "i(vsup)"}


def test_read_pairs_a_doubled_name_into_complex(cases):
    frequency, columns = wave.read(cases / "ac_small.txt", ["v(out)", "vm(out)"])
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert columns["v(out)"] == pytest.approx([1.0, 0.5 - 0.5j, -0.2j])
    assert not np.iscomplexobj(columns["vm(out)"])
    assert columns["vm(out)"] == pytest.approx([1.0, 0.707106781, 0.2])


def test_read_names_ignore_case(cases):
    _, columns = wave.read(cases / "tran_small.txt", ["V(DRIVE)"])
    assert columns["V(DRIVE)"][1] == pytest.approx(1.25e-3)


def test_read_real_rejects_complex(cases):
    with pytest.raises(MeasureError, match="complex"):
        wave.read_real(cases / "ac_small.txt", ["v(out)"])


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty file"),
    ("header_only.txt", "header only"),
    ("garbled.txt", r"line 3: '1\.2500#000e-03' is not a number"),
    ("ragged.txt", "line 4: 2 cells, the header names 3"),
    ("decreasing.txt", "line 4: time does not increase"),
    ("no_header.txt", "not a header"),
])
def test_read_bad_cases(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        wave.read(cases / name, ["v(drive)"])


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wave.read(tmp_path / "loop.dat", ["v(drive)"])


def test_read_unknown_name(cases):
    with pytest.raises(MeasureError, match=r"no column 'v\(vctrl\)'"):
        wave.read(cases / "tran_small.txt", ["v(drive)", "v(vctrl)"])


def test_read_repeated_time(tmp_path):
    path = tmp_path / "repeat.dat"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n 1e-9 3\n")
    with pytest.raises(MeasureError, match="line 4: time does not increase"):
        wave.read(path, ["v(a)"])


def test_read_non_finite_value(tmp_path):
    path = tmp_path / "nan.dat"
    path.write_text(" time v(a)\n 0 1\n 1e-9 nan\n")
    with pytest.raises(MeasureError, match="line 3: value is not finite"):
        wave.read(path, ["v(a)"])


def test_read_name_split_across_columns(tmp_path):
    path = tmp_path / "split.dat"
    path.write_text(" frequency v(a) v(b) v(a)\n 1 1 2 3\n")
    with pytest.raises(MeasureError, match="appears 2 times"):
        wave.read(path, ["v(a)"])


def test_read_binary_file(tmp_path):
    path = tmp_path / "loop.raw"
    path.write_bytes(b"\xff\xfe\x00\x81binary")
    with pytest.raises(MeasureError, match="cannot be read as text"):
        wave.read(path, ["v(a)"])


# Signal helpers

def test_mean_between_is_exact_on_a_line(time_grid):
    t = time_grid(10e-6, 50e-9)
    y = 2.0 + 3e5 * t
    assert wave.mean_between(t, y, 2e-6, 6e-6) == pytest.approx(2.0 + 3e5 * 4e-6, rel=1e-9)
    assert wave.mean_between(t, y, np.array([0.0, 1e-6]), np.array([2e-6, 5e-6])) == pytest.approx(
        [2.0 + 3e5 * 1e-6, 2.0 + 3e5 * 3e-6], rel=1e-9)


def test_running_mean_takes_the_dc_of_a_sine(time_grid):
    t = time_grid(10e-6, 2e-9)
    y = 1.65 + 0.2 * np.sin(OMEGA * t + 0.4)
    assert wave.running_mean(t, y, 1 / FREQUENCY) == pytest.approx(1.65, abs=2e-5)


def test_running_mean_is_centred_and_held_inside(time_grid):
    t = time_grid(10e-6, 10e-9)
    mean = wave.running_mean(t, 1e6 * t, 1e-6)
    middle = (t > 0.5e-6) & (t < 9.5e-6)
    assert mean[middle] == pytest.approx(1e6 * t[middle], abs=1e-9)
    assert mean[t < 0.5e-6] == pytest.approx(0.5, abs=1e-9)
    assert mean[t > 9.5e-6] == pytest.approx(9.5, abs=1e-9)


def test_running_mean_needs_one_period(time_grid):
    t = time_grid(0.8e-6, 10e-9)
    with pytest.raises(MeasureError, match="less than one period"):
        wave.running_mean(t, np.sin(OMEGA * t), 1e-6)


def test_uniform_grid_leaves_out_the_stop(time_grid):
    t = time_grid(4e-6, 30e-9)
    samples = wave.uniform(t, 5e5 * t, 1e-6, 2e-6, 4)
    assert samples == pytest.approx([0.5, 0.625, 0.75, 0.875])
    rows = wave.uniform(t, 5e5 * t, [0.0, 2e-6], [1e-6, 4e-6], 2)
    assert rows.shape == (2, 2)
    assert rows == pytest.approx(np.array([[0.0, 0.25], [1.0, 1.5]]))


def test_fourier_over_several_cycles(time_grid):
    t = time_grid(30e-6, 1e-9)
    y = 0.7 + 0.15 * np.sin(OMEGA * t + 0.3) + 0.0045 * np.sin(2 * OMEGA * t + 1.1) + 0.0015 * np.cos(3 * OMEGA * t)
    levels = wave.fourier(t, y, 5e-6, 25e-6, cycles=20)
    assert levels == pytest.approx([0.7, 0.15, 0.0045, 0.0015], rel=2e-4)


def test_fourier_per_cycle_follows_the_envelope(time_grid):
    t = time_grid(12e-6, 1e-9)
    y = (0.1 + 1e4 * t) * np.sin(OMEGA * t)
    starts = np.arange(1, 11) * 1e-6
    amplitudes = wave.fourier(t, y, starts, starts + 1e-6, orders=1)[:, 1]
    assert amplitudes == pytest.approx(0.1 + 1e4 * (starts + 0.5e-6), rel=1e-3)


def test_rising_crossings_interpolate_and_skip_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    y = np.array([-1.0, 1.0, 3.0, -1.0, -3.0, 1.0, 2.0])
    assert wave.rising_crossings(t, y) == pytest.approx([0.5, 4.75])


def test_rising_crossings_hysteresis_ignores_ripple():
    t = np.arange(8.0)
    y = np.array([-1.0, 0.5, -0.05, 0.5, 1.0, -1.0, -0.5, 1.0])
    assert wave.rising_crossings(t, y) == pytest.approx([2 / 3, 2 + 0.05 / 0.55, 6 + 0.5 / 1.5])
    assert wave.rising_crossings(t, y, hysteresis=0.2) == pytest.approx([2 / 3, 6 + 0.5 / 1.5])


def test_cycle_edges_about_a_drifting_mean(time_grid):
    t = time_grid(30e-6, 2e-9)
    y = 1.2 + 2e3 * t + 0.15 * np.sin(OMEGA * t - 0.5)
    edges = wave.cycle_edges(t, y, 1 / FREQUENCY)
    expected = (0.5 / (2 * np.pi) + np.arange(30)) / FREQUENCY
    assert len(edges) == 30
    assert edges[1:] == pytest.approx(expected[1:], abs=2e-10)

    # The first edge sits where the held start window lags the ramp by 0.8 mV.
    assert edges[0] == pytest.approx(expected[0], abs=2e-9)


def test_cycle_edges_of_a_flat_trace(time_grid):
    t = time_grid(30e-6, 5e-9)
    assert wave.cycle_edges(t, np.full(t.shape, 1.65), 1e-6).size == 0
