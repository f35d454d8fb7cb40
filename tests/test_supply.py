import numpy as np
import pytest

from meas import supply

NAMES = ["loop150_lo.dat", "loop150_hi.dat", "loop500_lo.dat", "loop500_hi.dat"]


@pytest.fixture
def runs(time_grid, write_table):
    """Write the four supply runs with the given settled amplitudes in mV, each on its own grid."""
    def write(amplitudes_mv, drive="v(drive)"):
        for seed, (name, amplitude) in enumerate(zip(NAMES, amplitudes_mv)):
            t = time_grid(35e-6, 2e-9, seed=seed)
            x = 2 * np.pi * 0.999e6 * t
            path = write_table(name, "time", t, {drive: 1.65 + 1e-3 * amplitude * np.sin(x), "i(vsup)": 0 * t})
        return path.parent
    return write


@pytest.mark.parametrize("amplitudes, changes", [
    ([148, 152, 500, 505], [400 / 148, 1.0]),
    ([150, 151.5, 490, 505], [1.0, 1500 / 490]),
    ([152, 148, 500, 500.5], [400 / 152, 0.1]),
    ([500, 500, 150, 146], [0.0, 400 / 150]),
])
def test_supply_takes_the_larger_change(runs, call, amplitudes, changes):
    code, figures, err = call(supply, runs(amplitudes))
    assert code == 0, err
    assert list(figures) == ["amp150_lo_mv", "amp150_hi_mv", "amp500_lo_mv", "amp500_hi_mv",
                             "change150_pct", "change500_pct", "amp_change_pct"]
    assert [figures[name] for name in list(figures)[:4]] == pytest.approx(amplitudes, rel=1e-4)
    assert figures["change150_pct"] == pytest.approx(changes[0], abs=0.01)
    assert figures["change500_pct"] == pytest.approx(changes[1], abs=0.01)
    assert figures["amp_change_pct"] == pytest.approx(max(changes), abs=0.01)


def test_supply_drive_name(runs, call):
    code, figures, _ = call(supply, runs([150, 150, 500, 510], drive="v(xosc.drive)"), "--drive", "v(xosc.drive)")
    assert code == 0
    assert figures["amp_change_pct"] == pytest.approx(2.0, abs=0.01)


def test_supply_missing_run(runs, call):
    folder = runs([150, 150, 500, 500])
    (folder / "loop500_hi.dat").unlink()
    code, figures, err = call(supply, folder)
    assert (code, figures) == (1, {})
    assert "loop500_hi.dat: no such file" in err


def test_supply_run_without_oscillation(runs, call):
    folder = runs([150, 150, 0, 500])
    code, figures, err = call(supply, folder)
    assert (code, figures) == (1, {})
    assert "loop500_lo.dat: 0 whole cycles" in err


def test_supply_cli(runs, run_module):
    code, figures, err = run_module("supply", runs([148, 152, 500, 505]))
    assert code == 0, err
    assert figures["amp_change_pct"] == pytest.approx(400 / 148, abs=0.01)
