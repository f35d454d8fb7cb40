import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("servo_preset", ROOT / "benches" / "servo_preset.py")
servo_preset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(servo_preset)

SCHEMATIC = """* cells
.subckt crovane_servo VDD VSS DRIVE VCM OUT IBIAS
xmo VDD integrator OUT VSS sg13_hv_nmos w=4u l=1u m=5
xmrf VDD preset replica_gate VSS sg13_hv_nmos w=4u l=1u
xm6 preset VCM replica_tail VSS sg13_hv_nmos w=4u l=2u
.ends crovane_servo
.subckt crovane_driver VDD VSS IN BIAS OUT CANCEL
xm1 OUT preset source VSS sg13_hv_nmos w=5u l=0.5u
.ends crovane_driver
"""

# Magic writes a device's drain and source either way round, and may continue a line
EXTRACTED = """.subckt crovane_servo VDD VSS DRIVE VCM OUT IBIAS
X12 replica_gate preset VDD VSS sg13_hv_nmos ad=1.36p pd=8.68u
+ as=1.36p ps=8.68u w=4u l=1u
Cw3 preset VSS 1e-15
.ends
"""


def test_cuts_the_follower_gate_in_the_schematic():
    text = servo_preset.cut_open(SCHEMATIC)
    assert ".subckt crovane_servo_open VDD VSS DRIVE VCM OUT IBIAS preset preset_gate" in text
    assert "xmrf VDD preset_gate replica_gate VSS sg13_hv_nmos w=4u l=1u" in text
    assert "xm6 preset VCM replica_tail VSS" in text
    assert "xm1 OUT preset source VSS" in text
    assert ".ends crovane_servo_open" in text


def test_cuts_the_follower_gate_either_way_round():
    text = servo_preset.cut_open(EXTRACTED)
    assert "X12 replica_gate preset_gate VDD VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u" in text
    assert "Cw3 preset VSS 1e-15" in text


def test_fails_without_the_follower():
    with pytest.raises(SystemExit, match="found 0 replica followers"):
        servo_preset.cut_open(SCHEMATIC.replace("xmrf VDD preset", "xmrf VDD other"))
