import numpy as np
import pytest

from meas import mismatch

SERVO = """\
* servo
.subckt crovane_servo VDD VSS DRIVE VCM OUT IBIAS
xm1 mirror filtered tail VSS sg13_hv_nmos w=10u l=10u         $ large pair for offset
xm2 integrator VCM tail VSS sg13_hv_nmos w=10u l=10u
xrlp DRIVE filtered VSS rhigh w=1u l=1350u b=0
xcw OUT VSS cparasitic c=30f
.ends crovane_servo
"""


@pytest.fixture
def cells(tmp_path):
    source = tmp_path / "cells"
    source.mkdir()
    (source / "crovane_servo.spice").write_text(SERVO)
    return source


def written(cells, group):
    kept = mismatch.write_cells(group, cells, cells.parent / group)
    return kept, (cells.parent / group / "crovane_servo.spice").read_text().splitlines()


def test_named_devices_keep_their_mismatch(cells):
    kept, lines = written(cells, "servo_pair")
    assert kept == 2
    assert lines[2] == "xm1 mirror filtered tail VSS sg13_hv_nmos w=10u l=10u         $ large pair for offset"
    assert lines[4] == "xrlp DRIVE filtered VSS rhigh w=1u l=1350u b=0 mm_ok=0"


def test_remaining_devices_of_a_cell(cells):
    kept, lines = written(cells, "servo_rest")
    assert kept == 1
    assert lines[2].endswith("l=10u mm_ok=0 $ large pair for offset")
    assert lines[3].endswith("mm_ok=0")
    assert "mm_ok" not in lines[4]


def test_no_mismatch_and_parasitics_untouched(cells):
    kept, lines = written(cells, "none")
    assert kept == 0
    assert sum("mm_ok=0" in line for line in lines) == 3
    assert lines[5] == "xcw OUT VSS cparasitic c=30f"


def test_unknown_group_fails(cells):
    with pytest.raises(mismatch.MeasureError, match="unknown group"):
        mismatch.write_cells("servo", cells, cells.parent / "servo")


def write_samples(build, group, errors):
    for number, error in enumerate(errors, 1):
        folder = build / f"mm_{group}" / "spec" / "setpoint" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"err_pct = {error}\nfund_mv = 150\n")


def test_table_shares(tmp_path, capsys):
    write_samples(tmp_path, "all", [-1.0, 3.0, -4.0, 2.0])
    write_samples(tmp_path, "tia", [1.0, 1.0, 1.0, 3.0])
    write_samples(tmp_path, "servo_pair", [0.0, 2.0, -2.0, 0.0])
    mismatch.table(tmp_path, ["tia", "servo_pair"])
    rows = capsys.readouterr().out.splitlines()
    assert rows[2] == "| Servo OTA pair | 4 | 0.00 | 1.63 | 73% |"
    assert rows[3] == "| TIA | 4 | 1.50 | 1.00 | 27% |"
    assert rows[4] == "| Root sum of squares of the groups | | | 1.91 | 100% |"
    assert rows[5] == f"| All devices together | 4 | 0.00 | {np.std([-1.0, 3.0, -4.0, 2.0], ddof=1):.2f} | |"


def test_table_missing_group_fails(tmp_path):
    write_samples(tmp_path, "all", [-1.0, 3.0])
    with pytest.raises(mismatch.MeasureError, match="no sample"):
        mismatch.table(tmp_path, ["tia"])


def test_table_other_seeds_fail(tmp_path):
    write_samples(tmp_path, "all", [-1.0, 3.0, 2.0])
    write_samples(tmp_path, "tia", [1.0, 1.0])
    with pytest.raises(mismatch.MeasureError, match="differ"):
        mismatch.table(tmp_path, ["tia"])
