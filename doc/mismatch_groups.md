# Setpoint mismatch by device group

Written by make mismatch-groups: bench setpoint at tt on the schematics, 8 fixed-seed samples a group,
with the kit's mismatch on only in that group's devices (meas/mismatch.py names the groups).

| Group | Samples | Mean (%) | Sigma (%) | Share of variance |
|---|---|---|---|---|
| Servo OTA pair | 8 | 2.19 | 0.54 | 21% |
| Servo OTA mirror | 8 | 1.71 | 0.48 | 17% |
| Detector sinks, K units, bleed, clamp, hold | 8 | 1.91 | 0.45 | 14% |
| Integrator mirror | 8 | 2.15 | 0.45 | 14% |
| Integrator input pair and degeneration | 8 | 1.81 | 0.39 | 11% |
| Detector follower pair | 8 | 1.80 | 0.38 | 11% |
| Ladder and setpoint mux | 8 | 2.01 | 0.29 | 6% |
| Integrator bias, tail, Rz, Cint, edge | 8 | 1.93 | 0.19 | 3% |
| TIA | 8 | 1.97 | 0.18 | 2% |
| Bias | 8 | 1.95 | 0.03 | 0% |
| Driver | 8 | 1.96 | 0.01 | 0% |
| Servo preset, replica, bias, low-pass, buffer | 8 | 1.96 | 0.00 | 0% |
| Root sum of squares of the groups | | | 1.17 | 100% |
| All devices together | 8 | 1.71 | 1.77 | |
