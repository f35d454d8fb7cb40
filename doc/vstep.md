# VDD step in the 150 mV loop

Written by make vstep from the schematic at the typical corner (bench vstep, ngspice).
Steps: 3.0 to 3.6 V at 500 us, back to 3.0 V at 800 us, 1 us edges.

```
dev1_pct=-95.545
dev2_pct=81.135
resettle1_us=66.885
resettle2_us=163.46
```

dev is the largest change of the one-cycle fundamental of DRIVE after each step, against
the 20 cycles before it. The driver's load returns to VDD, so DRIVE's DC steps with VDD
until the servo pulls it back, and the cycle that holds that step is counted in full.
resettle is the time to come back within 3% and stay.
