import importlib
import sys

import numpy as np
import pytest

from conftest import ROOT
from meas import MeasureError

sys.path.insert(0, str(ROOT / "doc" / "plots"))
startup = importlib.import_module("startup")
transimpedance = importlib.import_module("transimpedance")
tia_loop = importlib.import_module("tia_loop")
setpoint_mismatch = importlib.import_module("setpoint_mismatch")

FS = 1.00116e6


@pytest.fixture
def run_root(tmp_path):
    root = tmp_path / "plots"
    (root / "netlists").mkdir(parents=True)
    (root / "netlists" / "crovane_tia.spice").write_text("* extracted\n")
    (root / "netlists" / "crovane_driver.schematic.spice").write_text("* schematic\n")
    return root


def bench_folder(root, bench, where="tt"):
    folder = root / "spec" / bench / where
    folder.mkdir(parents=True)
    return folder


def envelope(t):
    """50 mV rising to 150 mV peak over 60 us, then flat."""
    return 0.05 + 0.1 * np.minimum(t / 60e-6, 1.0)


@pytest.fixture
def loop_dat(run_root, time_grid):
    t = time_grid(100e-6, 2e-9)
    columns = np.column_stack([t, 1.65 + envelope(t) * np.sin(2 * np.pi * FS * t), 1.4 - 2e3 * t])
    path = bench_folder(run_root, "loop150") / "loop.dat"
    with path.open("w") as handle:
        handle.write(" time v(drive) v(xdut.vctrl)\n")
        np.savetxt(handle, columns, fmt="% .10e")
    return path


# Start-up

def test_startup_cycles_follow_the_envelope(loop_dat):
    middle, amplitude, control = startup.cycles(loop_dat, 0.150, FS, "v(drive)", "v(xdut.vctrl)")
    assert len(middle) > 90
    assert np.diff(middle) == pytest.approx(1 / FS, rel=1e-3)
    assert amplitude == pytest.approx(envelope(middle), rel=0.01)
    assert amplitude[-1] == pytest.approx(0.150, rel=1e-3)
    assert control == pytest.approx(1.4 - 2e3 * middle, abs=1e-4)


def test_startup_draws(loop_dat, tmp_path):
    target = tmp_path / "startup.png"
    assert startup.main(["--run", str(loop_dat), "0.150", str(target)]) == 0
    assert target.read_bytes()[:4] == b"\x89PNG"


def test_startup_fails_on_a_garbled_table(run_root, cases, tmp_path):
    path = bench_folder(run_root, "loop500") / "loop.dat"
    path.write_text((cases / "garbled.txt").read_text())
    assert startup.main([str(tmp_path / "startup.png"), "--run", str(path), "0.5"]) == 1
    assert not (tmp_path / "startup.png").exists()


def test_startup_bad_setpoint(loop_dat, tmp_path):
    assert startup.main([str(tmp_path / "startup.png"), "--run", str(loop_dat), "150mV"]) == 1


# Transimpedance

def test_transimpedance_draws_and_fails(run_root, tmp_path):
    folder = bench_folder(run_root, "tia_ac")
    good = folder / "tia_zt.dat"
    good.write_text(" vctrl zt_ohm\n 0.15 2000\n 0.8 4000\n 1.4 40000\n")
    assert transimpedance.main([str(good), str(tmp_path / "zt.png")]) == 0
    bad = folder / "tia_bad.dat"
    bad.write_text(" vctrl zt_ohm\n 0.15 2000\n 0.8 40#00\n")
    assert transimpedance.main([str(bad), str(tmp_path / "bad.png")]) == 1
    assert transimpedance.main([str(folder / "none.dat"), str(tmp_path / "none.png")]) == 1


# TIA loop

def test_tia_loop_keeps_the_ends_and_the_worst_margin():
    margins = [66.2, 65.1, 64.3, 64.7, 66.0, 69.2, 76.3, 86.2]
    points = [0.15, 0.5, 0.8, 1.0, 1.1, 1.2, 1.3, 1.4]
    sweeps = [(point, None, None, pm, None) for point, pm in zip(points, margins)]
    assert [row[0] for row in tia_loop.chosen(sweeps, 4)] == [0.15, 0.8, 1.1, 1.4]
    assert [row[0] for row in tia_loop.chosen(sweeps, 3)] == [0.15, 0.8, 1.4]


def test_tia_loop_margin_of_a_known_loop(run_root, write_table):
    # one pole at 100 kHz under a gain of 100 crosses at 100 kHz times sqrt(100^2 - 1)
    frequency = np.logspace(np.log10(2e6), 9, 141)
    gain = 100 / (1 + 1j * frequency / 1e5)
    folder = bench_folder(run_root, "tia_loop")
    path = write_table("tia_loop_800.dat", "frequency", frequency, {"tloop": gain})
    target = folder / "tia_loop_800.dat"
    target.write_text(path.read_text())
    point, _, _, pm, crossover = tia_loop.sweep(target, "tloop")
    assert point == pytest.approx(0.8)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(9999))), abs=0.05)
    assert crossover == pytest.approx(1e5 * np.sqrt(9999), rel=0.01)


# Setpoint mismatch and layout

def test_setpoint_mismatch_draws_and_fails(run_root, tmp_path):
    for number, value in enumerate([1.2, -0.4, 2.9, 1.7], 1):
        sample = run_root / "spec" / "setpoint" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(f"err_pct = {value}\nfund_mv = 150\n")
    assert setpoint_mismatch.main([str(run_root), str(tmp_path / "mismatch.png")]) == 0
    assert setpoint_mismatch.main([str(tmp_path / "elsewhere"), str(tmp_path / "none.png")]) == 1
    assert not (tmp_path / "none.png").exists()


def test_core_layout_without_a_gds(tmp_path):
    core_layout = importlib.import_module("core_layout")
    assert core_layout.main([str(tmp_path / "core.png"), str(tmp_path / "crovane_tia.gds")]) == 1
