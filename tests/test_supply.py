import numpy as np
import pytest

from meas import supply

NAMES = ["balance150_lo.dat", "balance150_hi.dat", "balance500_lo.dat", "balance500_hi.dat"]
SWITCH = 80e-6


@pytest.fixture
def runs(time_grid, write_table):
    """The four two-level runs, each balancing at the given amplitude in mV, each on its own grid."""
    def write(amplitudes_mv, drive="v(drive)"):
        for seed, (name, amplitude) in enumerate(zip(NAMES, amplitudes_mv)):
            t = time_grid(120e-6, 2e-9, seed=seed)
            setpoint = 0.150 if "150" in name else 0.500
            level = setpoint * np.where(t < SWITCH, 0.97, 1.03)
            x = 2 * np.pi * 0.999e6 * t
            current = -0.25e-6 * (level - 1e-3 * amplitude)
            path = write_table(name, "time", t, {drive: 1.29 + level * np.sin(x), "iint": current})
        return path.parent
    return write


@pytest.mark.parametrize("amplitudes, changes", [
    ([148, 152, 500, 505], [400 / 148, 1.0]),
    ([150, 151.5, 490, 505], [1.0, 1500 / 490]),
    ([152, 148, 500, 500.5], [400 / 152, 0.1]),
    ([150, 146, 500, 500], [400 / 150, 0.0]),
])
def test_supply_takes_the_larger_change(runs, call, amplitudes, changes):
    code, figures, err = call(supply, runs(amplitudes), "--switch", SWITCH)
    assert code == 0, err
    assert list(figures) == ["amp150_lo_mv", "amp150_hi_mv", "amp500_lo_mv", "amp500_hi_mv",
                             "change150_pct", "change500_pct", "amp_change_pct"]
    assert [figures[name] for name in list(figures)[:4]] == pytest.approx(amplitudes, rel=1e-4)
    assert figures["change150_pct"] == pytest.approx(changes[0], abs=0.01)
    assert figures["change500_pct"] == pytest.approx(changes[1], abs=0.01)
    assert figures["amp_change_pct"] == pytest.approx(max(changes), abs=0.01)


def test_supply_drive_name(runs, call):
    folder = runs([150, 150, 500, 510], drive="v(xosc.drive)")
    code, figures, _ = call(supply, folder, "--switch", SWITCH, "--drive", "v(xosc.drive)")
    assert code == 0
    assert figures["amp_change_pct"] == pytest.approx(2.0, abs=0.01)


def test_supply_missing_run(runs, call):
    folder = runs([150, 150, 500, 500])
    (folder / "balance500_hi.dat").unlink()
    code, figures, err = call(supply, folder, "--switch", SWITCH)
    assert (code, figures) == (1, {})
    assert "balance500_hi.dat: no such file" in err


def test_supply_needs_the_switch(runs, call):
    code, figures, err = call(supply, runs([150, 150, 500, 500]))
    assert (code, figures) == (1, {})
    assert "--switch" in err


def test_supply_cli(runs, run_module):
    code, figures, err = run_module("supply", runs([148, 152, 500, 505]), "--switch", "8e-5")
    assert code == 0, err
    assert figures["amp_change_pct"] == pytest.approx(400 / 148, abs=0.01)
