# Crovane datasheet

Crovane is the sustaining amplifier and amplitude control of a 1 MHz MEMS
reference oscillator on IHP SG13G2, built from sg13_hv devices for a 3.0 to
3.6 V supply and -40 to 105 C. It holds the drive-electrode amplitude at
150 mV or 500 mV peak, picked by the RANGE pin, so the motional current stays
at a set level and the resonator stays linear. A gm-C integrator trims the
triode feedback resistor of the TIA until a peak detector on the drive node
agrees with a replica of the setpoint. The control is continuous, so the loop
gain never snaps between extremes as it does with a comparator and an RC
filter.

The figures below come from ngspice runs of the transistor circuit, with the
core (TIA, detector, servo and integrator) either as schematics or extracted
from its drawn layout, and from the Verilog-A envelope model. Each table
names its runs.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground, also the substrate |
| REF | input | 2.0 V reference, fed through 1 kOhm in every testbench. The ladder draws about 10 uA from it and sets every analog level, so the amplitude does not follow VDD |
| RANGE | input | static CMOS level: low selects 150 mV peak, high (VDD) selects 500 mV peak |
| SENSE | input | sense electrode, the TIA's virtual ground at about 2.0 V DC |
| DRIVE | output | drive electrode, resistive (12 kOhm of rppd to VDD), DC held at 1.29 V by the servo |

## Operating conditions

| Quantity | Range | Note |
|---|---|---|
| VDD | 3.0 to 3.6 V | |
| Temperature | -40 to 105 C | |
| Resonator | Rm 40 kOhm, Q 200, fs 1.00116 MHz | the benches' resonator: 1.27 H, 19.9 fF, 1 pF of feedthrough C0 and 2 pF of pad on each electrode |
| Motional resistance | 15 to 120 kOhm | envelope model, see below |
| Feedthrough C0 | see "Resonator range" | the driver cancels 1 pF |

The corners are tt (3.3 V, 27 C), slow (ss devices, wcs resistors and
capacitors, 3.0 V, -40 C) and fast (ff, bcs, 3.6 V, 105 C).

## Connecting it

Join SENSE and DRIVE to the two electrodes with as little wiring as possible.
The driver cancels 1 pF of electrode-to-electrode feedthrough with an inverted
half-scale copy of DRIVE into SENSE through 2 pF, so a resonator with another
C0 changes the start-up gain (see "Resonator range"). REF must be quiet,
because the setpoint is a fixed fraction of it and the amplitude follows it
in proportion.
