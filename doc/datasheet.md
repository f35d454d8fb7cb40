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
| Motional resistance | 15 to 80 kOhm | both ranges within 10% of the setpoint on the transistors at tt and slow (schematic, "Resonator range"), except the 150 mV range at 80 kOhm and tt (11.5% low); at 15 kOhm the 150 mV range settles after 607 to 637 us at tt; neither range reaches the window at 120 kOhm |
| Q | 200 to 20,000 | envelope model; settling grows with Q |
| Feedthrough C0 | 0.7 to 1.5 pF | both loops settle by 600 us at 40 kOhm at tt and slow (schematic); the driver is sized to cancel 1 pF, and at its present gain of about 0.33 it cancels about 0.66 pF |

The corners are tt (3.3 V, 27 C), slow (ss devices, wcs resistors and
capacitors, 3.0 V, -40 C) and fast (ff, bcs, 3.6 V, 105 C).

## Connecting it

Join SENSE and DRIVE to the two electrodes with as little wiring as possible.
The driver cancels electrode-to-electrode feedthrough with an inverted copy of
DRIVE into SENSE through 2 pF. The copy was sized for a gain of 0.5, to cancel
1 pF, but runs at about 0.33 (body effect and its bias), so it cancels about
0.66 pF. A resonator with another C0 changes the start-up gain (see "Resonator range"). REF must be quiet,
because the setpoint is a fixed fraction of it and the amplitude follows it
in proportion.

## Performance

This table is from the CI run of the circuit before the integrator's fast path
was added; the README gives the present circuit's figures so far.

| Row | Limit | tt sch | tt ext | slow sch | slow ext | fast sch | fast ext |
|---|---|---|---|---|---|---|---|
| Amplitude error, 150 mV loop at typical | -10 to 10 % | 2.13 | 2.05 |  |  |  |  |
| Amplitude error, 150 mV range | -10 to 10 % | 2.13 | 2.05 | 2.26 | 2.18 | -3.81 | -3.82 |
| Amplitude error, 500 mV range | -10 to 10 % | 1.62 | 1.56 | 2.17 | 2.07 | -0.0259 | 0.0228 |
| Settling from the supply ramp, 150 mV | at most 600 us | 312 | 323 | 319 | 318 | 114 | 233 |
| Settling from the supply ramp, 500 mV | at most 600 us | 333 | 345 | 438 | 430 | 272 | 281 |
| Settling after a 50 us ramp, 150 mV (own row) | at most 600 us |  |  | 289 | 305 |  |  |
| Settling after a 50 us ramp, 500 mV (own row) | at most 600 us |  |  | 404 | 410 |  |  |
| Overshoot of a 4% setpoint step, 150 mV (own row) | at most 25 % | 0.331 | 0.366 | 12.7 | 14.2 | 0.107 | 0.115 |
| Overshoot of a 4% setpoint step, 500 mV (own row) | at most 25 % | 2.36 | 2.52 | 1.55 | 1.68 | 4.39 | 4.58 |
| Amplitude change, 3.0 to 3.6 V | at most 3 % | 0.43 | 0.422 |  |  |  |  |
| VCTRL move in 100 us, 20% step up | at least 5 mV | 76.1 | 74.9 | 102 | 99.9 | 65.6 | 64.8 |
| VCTRL move in 100 us, 20% step down | at least 5 mV | 81.2 | 80.9 | 118 | 118 | 65.2 | 64.6 |
| TIA phase margin, worst over VCTRL | at least 55 deg | 64.1 | 63.8 | 69.1 | 68.8 | 58.5 | 58.2 |
| Servo phase margin | at least 45 deg | 85.3 | 84.9 | 82.5 | 82 | 87.3 | 86.9 |
| Bias start-up | at most 20 us | 2.26 | 2.26 | 2.39 | 2.39 | 2.09 | 2.09 |
| Transimpedance tuning at 1 MHz | at least 20 dB |  |  | 26.8 | 26.9 |  |  |
| VDD current, 500 mV range | at most 300 uA | 263 | 263 |  |  |  |  |
| Setpoint error sigma, 150 mV, 30 samples | at most 3 % | 1.52 | 1.65 |  |  |  |  |
| Model against transistors | at most 5 % |  | 0.377 |  | 0.613 |  | 0.829 |
| TIA HD2, 500 mV range (stretch) | at most -40 dBc | -18.8 | -18.5 | -18 | -17.8 | -19.5 | -19.2 |
| TIA HD3, 500 mV range (stretch) | at most -40 dBc | -33.8 | -33.2 | -33.5 | -33 | -33.8 | -33.2 |
| Frequency pull at Q of 2,000, model (stretch) | at most 50 ppm |  | 9.3 |  | 47.7 |  | 31.1 |

The table is the one that `doc/results_table.py` writes into
`doc/results_table.md`. The schematic figures (sch) come from `signoff sim
signoff/crovane.toml` of every bench with `--schematic`, every block a
schematic. The extracted figures (ext) come from CI's `signoff run
signoff/crovane.toml` on a clean clone, with the TIA, detector, servo and
integrator simulated from their extracted layouts and the driver, bias and
ladder as schematics. The
mismatch row is 30 fixed-seed samples at tt in both runs, but extraction
renumbers the devices, so the two runs draw different samples. A row that
states one corner has its figure only there.

The model's own figures, from the model bench of the same CI run, sit beside
the transistor loops that the bench runs at each corner:

| Corner | Model, 150 mV (mV) | Loop, 150 mV (mV) | Model, 500 mV (mV) | Loop, 500 mV (mV) | amp_match_pct | VCTRL at 150 mV, model / loop (V) | Pull at Q of 2,000, model (ppm) |
|---|---|---|---|---|---|---|---|
| tt | 153.4 | 152.9 | 506.2 | 506.7 | 0.38 | 1.185 / 1.186 | 9.3 |
| slow | 153.9 | 153.0 | 511.2 | 508.7 | 0.61 | 1.089 / 1.090 | 47.7 |
| fast | 144.5 | 143.6 | 494.8 | 499.0 | 0.83 | 1.313 / 1.314 | 31.1 |

The model's parameters were fitted at each corner from the block runs of the
same bench, on the extracted core, and the loops are the whole transistor
circuit started near the model's balance (`doc/model.md`).

## Supply current and area

| Corner | VDD current, 500 mV range (uA) |
|---|---|
| tt | 263 |
| slow | 213 |
| fast | 329 |

These are the mean supply currents of the settled 500 mV loop (bench
loop500, schematic run above; the extracted run reads the same 263 uA at tt).
The specification bounds the current at typical only. At the fast corner the
driver's rppd load alone takes (VDD - 1.29 V) / 12 kOhm, so the IP draws
329 uA there. The 150 mV range draws about the same.

The drawn core (TIA, detector, servo and integrator) covers 116,595 um2 in
four cells: 9,890 um2 for the TIA, 15,593 for the detector, 41,717 for the
servo and 49,395 for the integrator with its fast path (each block's own
signoff run). The driver, bias and ladder are
schematic blocks with no layout, and there is no top-level layout.

## Start-up and settling

The loop starts from the supply ramp with VCTRL at its clamp near the
triode's turn-on edge, so the TIA starts close to its largest gain. As the
amplitude nears the setpoint the integrator brings VCTRL down to its balance
and the triode takes over part of Rf. Both ranges settle within 10% of the
setpoint and stay there 233 to 430 us after a 1 us ramp (extracted), and a
50 us ramp at the slow corner, which leaves no kick on DRIVE, still settles
in 305 us on the 150 mV range and 410 us on the 500 mV range.

![Start-up](plots/startup.png)

Large errors have a path of their own. Once the amplitude passes the setpoint
by about 10%, a second PMOS pair on HOLD and REPL turns on a sink of 100 to
200 nA (over corners) into Cint's top plate alone, so VCTRL follows through Rz
without a step and the small-signal loop is unchanged at balance. The sink is
armed only once HOLD has first fallen below REPL after power-up, because at
power-up HOLD is charged far above REPL while the servo brings DRIVE down.
With VDD and REF already up and the resonator starting from its thermal level
(0.4 mV on Cm at -40 C), both ranges settle at slow in 452 us (150 mV) and
408 us (500 mV), against 476 and 617 us without the fast path (schematic). The
start-up figure and plot above are from the circuit before the fast path.

The transimpedance at 1 MHz moves over about 25 dB as VCTRL goes from 0.15
to 1.4 V, from 2 kOhm with the triode fully on to the 36 kOhm of the rppd
bound and Cf with the triode off (bench tia_ac, tt, extracted). At the
balance VCTRL of 1.19 V it is about 12 kOhm, so that with the driver's gain
of about 4.3 (its gate coupling included) it carries Rm plus the 9.5 kOhm
that the driver and the TIA's input add in series with it (the model bench's
fit at tt, extracted).

![Transimpedance](plots/transimpedance.png)

The TIA's op-amp loop crosses over between 3 and 8 MHz, and its phase margin is
lowest with the triode part on. The plot shows the loop gain with everything
in place (pads, C0 and its cancellation on SENSE, the driver on OUT).

![TIA loop gain](plots/tia_loop.png)

## Loop phase at fs and frequency pull

The oscillator settles where its loop phase is zero, so any phase that the
sustaining amplifier adds at fs moves the frequency off series resonance by
the phase over 2Q. The driver's gate coupling (60 kOhm of rppd and 4 pF)
leads by about 25 degrees at fs, which cancels the lag of the DRIVE pole and
of the TIA at the balance VCTRL. Bench tia_loop opens the oscillator loop at
the driver's input and reads the phase at fs where the loop gain there
crosses 1. The figures below come from the CI run above, with the core
extracted:

| Corner | Loop phase at fs at balance (deg) | Balance VCTRL (V) | Pull at Q of 2,000, model (ppm) |
|---|---|---|---|
| tt | -2.2 | 1.183 | 9.3 |
| slow | -8.5 | 1.086 | 47.7 |
| fast | +4.8 | 1.306 | 31.1 |

The pull row of the specification (under 50 ppm at a Q of 2,000, model) is a
stretch row, and it is met at every corner, with slow the closest at
47.7 ppm. The model's pull scales as 1 / Q and changes with Rm (see
"Resonator range"). The
lead costs distortion on TIAOUT: HD2 and HD3 at 500 mV are about 3 and 7 dB
worse than with the earlier 80 kHz coupling, and both stretch rows on them are
missed.

The oscillation frequency that the loop benches print (freq_err_pct) is not a
measure of this pull. The bench resonator ringing alone in ngspice reads
0.13% low at the benches' 10 ns step limit with the gear method, and 0.006%
low at 2 ns, so nearly all of the -0.15% that loop150 prints at tt is the
integration method. The model bench rings the resonator alone at the same
step and takes the loop's frequency against it.

## Resonator range

The loop was designed on the bench resonator (Rm of 40 kOhm, Q of 200, C0 of
1 pF). The model covers the rest of the motional range. `make model-grid`
runs the fitted model at tt from power-up over a Q of 200 to 20,000 and an Rm
of 15 to 120 kOhm (`doc/model_grid.md`, model fed by the extracted core):

| Rm (kOhm) | Start gain | 150 mV range | 500 mV range |
|---|---|---|---|
| 15 | 6.2 | within 10% | within 10% |
| 30 | 3.9 | within 10% | within 10% |
| 40 | 3.1 | within 10% | within 10% |
| 60 | 2.2 | within 10% (-1.0%) | within 10% (-1.0%) |
| 90 | 1.5 | 11.7% low | within 10% (-9.3%) |
| 120 | 1.2 | 29.5% low | does not reach the setpoint |

The loop starts everywhere on the grid, because the in-phase gain with the
triode off stays above 1. Above about 60 kOhm the loop would need VCTRL
above Cint's state limit, so the amplitude settles low. Settling grows
with Q, since the envelope's time constant is 2Q / w0 while the integrator is
sized for a Q of 200: at 40 kOhm it takes 0.28 ms at a Q of 200, 1.7 ms at
2,000 and 11 ms at 20,000 on the 150 mV range. The pull falls as 1 / Q and
moves with Rm, because the phase of the rest of the loop is weighed against
Rm. At a Q of 2,000 on the 150 mV range it reads +21 ppm at 15 kOhm, +0.9 at
30, -9.3 at 40, -28 at 60, -58 at 90 and -93 at 120 kOhm.

The transistor loops were run over the same range by `make resonator-range`
(schematic, every block a schematic, `doc/resonator_range.md`), from the 1 us
supply ramp for 1.2 ms, with C0 off its nominal 1 pF only up to 40 kOhm:

| Rm (kOhm) | tt, 150 mV | tt, 500 mV | slow, 150 mV | slow, 500 mV |
|---|---|---|---|---|
| 15 | +3.6%, settles in 637 us | +3.2%, 498 us | +3.2%, 476 us | +1.4%, 323 us |
| 40 | +2.1%, 314 us | +1.6%, 226 us | +2.1%, 310 us | +2.1%, 226 us |
| 80 | 11.5% low | 8.9% low | 4.9% low | 6.3% low |
| 120 | 35.6% low | 29.9% low | does not start | does not start |

With C0 of 0.7 and 1.5 pF every case at 40 kOhm settles within 10% by 444 us,
and at 15 kOhm only the 150 mV loop misses 600 us (607 to 637 us at tt, 612 us
at slow with 1.5 pF). The start-up overshoot passes the design's aim of 25%
at 15 kOhm and at 1.5 pF (26 to 52%). The model's grid above is more hopeful
at the top of the range than the transistors. Above about 60 kOhm VCTRL rests
at Cint's state limit, about 0.1 V below the triode's turn-on edge, where the
triode still conducts.

## Supply step

The settled 150 mV loop was stepped in VDD by 0.6 V (3.0 to 3.6 V) and by
0.1 V (3.25 to 3.35 V) with 1 us edges (`make vstep`, schematic, tt,
`doc/vstep.md`). This table is from the circuit before the integrator's fast
path:

| Step | Amplitude change (%) | Back within 3% (us) | DRIVE DC change (mV) |
|---|---|---|---|
| 0.6 V up | -27.8 | 37 | 186 |
| 0.6 V down | +6.7 | 83 | -186 |
| 0.1 V up | -2.5 | never outside | 31 |
| 0.1 V down | +1.8 | never outside | -30 |

The driver's load returns to VDD, so a supply step moves DRIVE's DC until the
servo pulls it back, and the peak detector reads that as amplitude. On a
0.6 V step up the fast sink then fires, so the amplitude falls further than
the table shows and takes several times as long to come back within 3%
(design review R44). Return the IP's VDD to a quiet, regulated rail. A load
that does not follow VDD needs the servo's replica to change with it, and of
the two that were weighed one exceeds the specification's current and the
other leaves the driver too little gain (`doc/vstep.md`).
The settled amplitude moves by 0.42% from 3.0 to 3.6 V (the supply row).

## Using the model

The envelope model is `model/crovane.va` (module `crovane_envelope`). It
follows the amplitude of the DRIVE fundamental, VCTRL and the voltage on Cint,
so it can run the loop for tens of milliseconds at a Q of 20,000, where the
transistor circuit is out of reach. Compile it with `openvaf
model/crovane.va -o crovane.osdi` and load it in ngspice with `pre_osdi`. Its
parameters are written by every run of the model bench to
`model_params.json` in the run's folder, fitted at that corner from block
simulations of the same netlists. Set `q`, `rm` and `range` for your
resonator and range, start the three state nodes with `.ic` and run a
transient with `uic`. The PULL terminal carries the frequency pull in ppm as
a voltage. `doc/model.md` gives its equations, the fit and a complete deck.

The model matches the transistors on the settled amplitude within 0.4 to
0.8% at the three corners (the table under "Performance"). It leaves out the
supply, the servo, the bias start-up and any resonator nonlinearity, and it
starts from power-up with the integrator at its limits.

## Open figures

These figures miss a stretch row of the specification or an aim of the
design, and no binding row depends on them:

- HD2 and HD3 on TIAOUT at 500 mV read -18 to -19 dBc and -33 dBc against
  -40 dBc (stretch rows). The gate coupling that holds the loop phase at fs
  costs about 3 and 7 dB of them (`doc/failures.md`).
- The start-up overshoot is under the design's aim of 25% at every corner
  except the 500 mV loop at slow, which overshoots by 28.3% (29.0% after the
  50 us ramp) in the CI run, extracted. The 150 mV loop reads 10 to 20%.

## Mismatch and layout

![Setpoint mismatch](plots/setpoint_mismatch.png)

The untrimmed setpoint error on the 150 mV range has a sigma of 1.65% over 30
fixed-seed samples at tt with the core extracted (CI run above) and 1.52% on
the schematic, against 3%. The extracted samples have a mean of +1.99% and
span -1.37 to +4.64%.

![Core layout](plots/core_layout.png)
