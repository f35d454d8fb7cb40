import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "wells.py"


def check(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True,
                            timeout=60)
    return result.returncode, result.stdout


@pytest.fixture
def wells_gds(tmp_path):
    """A one-cell GDS with the given n-well boxes (um) on 31/0, and more shapes by layer."""
    def write(boxes, name="wells.gds", shapes=()):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("block")
        for box in boxes:
            cell.shapes(layout.layer(31, 0)).insert(db.DBox(*box))
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        path = tmp_path / name
        layout.write(str(path))
        return path
    return write


ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
PAIR = [(0, 0, 5, 5), (6.4, 0, 11.4, 5)]


def tie(x, y_bottom):
    """An n-tap in a well at x, a Metal1 bar from it down to y_bottom and a contact there."""
    return [(ACTIV, (x - 0.5, 1, x + 0.5, 2)),
            (CONT, (x - 0.1, 1.4, x + 0.1, 1.6)),
            (METAL1, (x - 0.3, y_bottom - 0.2, x + 0.3, 1.8)),
            (CONT, (x - 0.1, y_bottom - 0.1, x + 0.1, y_bottom + 0.1))]


def test_wells_too_close_fail(wells_gds):
    code, out = check(wells_gds([(0, 0, 5, 5), (6.4, 0, 11.4, 5)]))
    assert code == 1
    assert "1.400 um apart" in out
    assert "(5,0;6.4,5)" in out


def test_wells_at_the_rule_pass(wells_gds):
    code, out = check(wells_gds([(0, 0, 5, 5), (6.8, 0, 11.8, 5)]))
    assert code == 0, out


def test_corner_to_corner_is_euclidean(wells_gds):
    # 1.2 um across each axis is 1.697 um corner to corner
    code, out = check(wells_gds([(0, 0, 5, 5), (6.2, 6.2, 10, 10)]))
    assert code == 1
    assert "1.697 um apart" in out


def test_notch_inside_one_well_passes(wells_gds):
    # a U-shaped well whose arms are 1 um apart is one region
    code, out = check(wells_gds([(0, 0, 7, 2), (0, 2, 3, 6), (4, 2, 7, 6)]))
    assert code == 0, out


def test_same_net_wells_may_be_close(wells_gds):
    # both wells tied to one Metal1 strap
    shapes = tie(1.5, -3) + tie(8.5, -3) + [(METAL1, (1.2, -3.3, 8.8, -2.7))]
    path = wells_gds(PAIR, shapes=shapes)
    code, out = check(path)
    assert code == 0, out
    code, out = check("--any", path)
    assert code == 1


def test_channel_does_not_join_wells(wells_gds):
    # each well tied to one side of an NMOS channel, which the kit's deck reads as one net
    channel = [(ACTIV, (0, -6, 11.4, -5)), (GATPOLY, (5, -7, 6, -4))]
    code, out = check(wells_gds(PAIR, shapes=tie(1.5, -5.5) + tie(8.5, -5.5) + channel))
    assert code == 1
    assert "1.400 um apart" in out

    # without the gate the diffusion is one wire, and the wells one net
    code, out = check(wells_gds(PAIR, "plain.gds", tie(1.5, -5.5) + tie(8.5, -5.5) + channel[:1]))
    assert code == 0, out


def test_each_file_judged(wells_gds):
    good = wells_gds([(0, 0, 5, 5)], "good.gds")
    bad = wells_gds([(0, 0, 5, 5), (5.5, 0, 8, 5)], "bad.gds")
    code, out = check(good, bad)
    assert code == 1
    assert "0.500 um apart" in out


def test_missing_file_fails(tmp_path):
    code, out = check(tmp_path / "absent.gds")
    assert code == 1
    assert "cannot read" in out


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    code, out = check(path)
    assert code == 1
    assert "cannot read" in out


def test_no_files_is_an_error():
    code, _ = check()
    assert code == 2
