# Envelope model

The model in `model/crovane.va` follows the drive amplitude of the oscillator
instead of its waveform. It holds three states: the amplitude A of the DRIVE
fundamental, VCTRL, and the voltage on Cint. The resonator's envelope grows or
decays with the in-phase loop gain, the detector turns A into HOLD - REPL, and
the integrator moves VCTRL, which sets the triode's Rf and so the loop gain.
Because one step of the model spans many cycles, it can run the loop for tens
of milliseconds at a Q of 20,000, where the transistor loop is out of reach.

Every block value in it is a parameter, fitted at run time from block
simulations at the corner in use, so nothing in the model depends on today's
sizes. The model bench (`model` in `signoff/crovane.toml`, `meas/model.py`)
makes those block runs, fits them, compiles the model with OpenVAF, runs it,
and runs the whole transistor loop on both ranges to compare the settled
amplitude.

## Equations

The loop is opened at the motional branch. The TIA turns its input current
into TIAOUT through Z, the driver makes DRIVE from TIAOUT with its unloaded
gain A0, a small part of DRIVE comes back into SENSE through C0 less its
cancellation (Yft), and the motional current sees Rload in series with Rm
(the driver's output resistance and the TIA's input resistance).

| Name | Equation |
|---|---|
| Triode conductance | g = ktri vsmooth ln(1 + exp((vedge - VCTRL) / vsmooth)) |
| Feedback resistance | Rf = rppd / (1 + rppd g) |
| Transimpedance | Z = Rf exp(j phi0) / (1 + j w Rf ceff) |
| Loop gain at the motional branch | G = A0 Z / (1 - A0 Z Yft) / (Rm + Rload) |
| Large-signal gain | Gl = Re(G) (1 - comp min(A, comp_span)^2) / (1 + (A / amax)^4)^(1/4) |
| Envelope | dA/dt = (Gl - 1) A w0 (Rm + Rload) / (2 Q Rm) |
| Detector | HOLD - REPL = slope (A - zero) + curv (A - zero)^2, straight beyond the fitted span |
| Integrator OTA | I = itail tanh(gm (vos - (HOLD - REPL)) / itail) |
| VCTRL node | cvctrl dVCTRL/dt = I - (VCTRL - Vz) / rz - itail exp((VCTRL - vhigh) / vslope) + itail exp((vlow - VCTRL) / vslope) |
| Cint node | cint dVz/dt = (VCTRL - Vz) / rz - ilimit exp((Vz - zhigh) / vslope) |
| Frequency pull | pull = 10^6 Im(G) / Re(G) (Rm + Rload) / (2 Q Rm) |

Q is the resonator's own, w0 Lm / Rm, and w0 is 2 pi fs. The factor
(Rm + Rload) / Rm loads Q, so it sets both the envelope rate and the pull. The
pull is the tangent of the loop phase over twice the loaded Q, which is the
loop phase over 2Q when the phase is small. In steady state Gl is exactly 1,
VCTRL sits where that holds, and A sits where the integrator's current
balances the clamp and limit leakage. The compression term is held at the
largest amplitude that the stepped tone reached, and the last factor stands
for the driver clipping at ground, amax below DRIVE's DC. Without it an
envelope that overshoots far past the fitted span (at 15 kOhm the start gain
is 6) would grow without bound.

## Parameters and their fit

| Parameter | Meaning | Fitted from | tt, extracted (CI run) |
|---|---|---|---|
| q, rm, fs, range | resonator and range (0 for 150 mV, 1 for 500 mV) | set by the user | 200, 40 kOhm, 1.00116 MHz |
| rppd | Rf with the triode off | loop gain over VCTRL | 53.7 kOhm |
| ktri, vedge, vsmooth | triode conductance slope, turn-on edge and its rounding | loop gain over VCTRL | 0.401 mS/V, 1.348 V, 46.9 mV |
| ceff, phi0 | feedback capacitance and the fixed phase (a lead, from the driver's gate coupling) | loop gain over VCTRL | 3.66 pF, +7.5 deg |
| ad0 | driver gain with the motional branch removed | feedthrough run | 4.28 |
| rload | resistance in series with Rm | loop phase turn across fs | 9.52 kOhm |
| yft_re, yft_im | C0 feedthrough less its cancellation, as an admittance | feedthrough run | -0.014 uS, 2.14 uS |
| comp, comp_span | gain change with amplitude (per V^2) and the largest amplitude it was fitted at | drive gain on the stepped tone | -0.234, 625 mV |
| amax | DRIVE's DC, where the driver clips at ground | stepped tone, at its operating point | 1.293 V |
| det_zero, det_slope, det_curv, det_low, det_high (_150, _500) | detector transfer on each range | stepped tone | zero 157.0 and 516.0 mV, slope 0.622 and 0.734 |
| gm_150, gm_500, vos_150, vos_500 | OTA transconductance and input offset | integrator run | 398 and 115 nS, -1.86 and -6.33 mV |
| itail | OTA tail current | integrator run | 41.1 nA |
| cint, rz | integrating capacitor and zero resistor | integrator run | 15.9 pF, 7.00 MOhm |
| cvctrl | triode gate's load on VCTRL | VCTRL behind 6 MOhm | 2.22 pF |
| vhigh, zhigh, ilimit, vlow | VCTRL clamp, Cint's limit and its current, low rail | integrator run | 1.477 V, 1.320 V, 22.4 nA, 0 V |
| vslope | slope of the clamp and limit leakage | integrator run, OUT held 80 mV apart | 27.3 mV |

The block runs are plain decks in `benches/`, included with the kit's header
and the cell netlists that signoff passes in (the extracted core in CI).

- `model_ac.sp` opens the loop at the driver input with the real resonator and
  takes the Middlebrook loop gain at fs and 1 kHz either side, at 13 VCTRL
  points from 0.2 to 1.95 V. It repeats one point with the motional branch
  removed, which leaves the C0 feedthrough and the unloaded driver gain, and
  drives VCTRL through 6 MOhm for its load. The phase turn across fs gives
  Rload, the feedthrough run gives Yft, and what is left is Z, to which the
  triode form is fitted by least squares on log Z (both magnitude and phase).
- `model_drive.sp` feeds SENSE from a bench tone through Rm at fs, with VCTRL
  held at the predicted balance, and loads DRIVE with an Rm of its own. Both Rm
  are in series with an LC tuned to fs at a Q of 10, so only the fundamental
  passes, as in the motional branch. The tone steps through four levels (0.88
  to 1.15 of the setpoint over 105 us), and at the end of each the DRIVE
  fundamental, HOLD - REPL and the drive gain are read. The servo takes longer
  than the run to pull back the DC shift that the driver's distortion puts on
  DRIVE, and HOLD follows that shift one for one, so HOLD - REPL is corrected by
  DRIVE's mean against its operating point. A quadratic through the four points
  gives the detector's zero, slope and curvature. The run fails if the zero is
  not inside the levels run.
- `model_integrator.sp` runs the integrator with the real bias and ladder, its
  inputs at the detector's level and OUT held at the balance. It reads the
  short-circuit gm and the offset current, the tail current both ways, Cint and
  Rz from the open-output response at 1 kHz, and the clamp and limit voltages.
  OUT is held at the balance and 80 mV above it, and the change of current
  between the two gives the slope of the clamp and limit leakage, because the
  OTA's own current hardly moves. The offset is what the OTA carries at balance
  less that leakage, so the model draws exactly the measured current there.

The fit fails, and the bench exits non-zero, when a run reports an ngspice
error, the transimpedance fit misses by more than 10%, the detector's quadratic
misses a point by more than 1% of the setpoint, or the model does not settle.

## Comparison with the transistors

The bench runs the compiled model on both ranges at a Q of 200 and 40 kOhm
from power-up until it settles. It then runs the whole `crovane` top level on
each range for 400 us (`model_loop.sp`), with the resonator kicked to Q times
the model's amplitude and VCTRL and Cint started at the model's settled
values, so no corner's balance is written down anywhere. The settled amplitude
is the DRIVE fundamental over the last 20 cycles, and the run fails if it
still moves by more than 1% against the 20 cycles before. `amp_match_pct` is
the larger of the two ranges' |model - transistors| / transistors.
`pull_q2000_ppm` is the model's pull at a Q of 2,000 and 40 kOhm, the larger
of the two ranges.

These figures come from the model bench in CI's `signoff run
signoff/crovane.toml` on a clean clone, with the core extracted. Each model
column and the loop column beside it come from the same run. The loop's pull
is its frequency against the lone bench resonator (see below).

| Corner | Model 150 (mV) | Loop 150 (mV) | Model 500 (mV) | Loop 500 (mV) | amp_match_pct | pull_q2000_ppm (model) | VCTRL at 150 mV, model / loop (V) | Pull at Q 200, model / loop (ppm) |
|---|---|---|---|---|---|---|---|---|
| tt | 153.4 | 152.9 | 506.2 | 506.7 | 0.38 | 9.3 | 1.185 / 1.186 | -93 / -127 |
| slow | 153.9 | 153.0 | 511.2 | 508.7 | 0.61 | 47.7 | 1.089 / 1.090 | -477 / -500 |
| fast | 144.5 | 143.6 | 494.8 | 499.0 | 0.83 | 31.1 | 1.313 / 1.314 | +297 / +257 |

Every corner meets the specification's 5% on the model's agreement, and the
stretch row on the pull at a Q of 2,000 is met at every corner, with slow the
closest at 47.7 ppm against 50. The driver's gate coupling leads the loop by
about 25 degrees at fs and brings the loop phase at balance to -8.6, -1.7
and +5.6 degrees (slow, tt, fast, the model's figure). Before it, the same
bench read 76 to 167 ppm (`doc/failures.md`, the note on the loop phase at
fs).

The model and the loop agree on the settled amplitude within 1%. An earlier
fit on the circuit with the 80 kHz gate coupling read 1.2 to 2.0% high, more
on the 500 mV range, because DRIVE's harmonics then sat later against the
fundamental in the loop than on the stepped tone. With the present coupling
the model reads 0.4 to 0.6% high on the 150 mV range at every corner, and
on the 500 mV range 0.5% high at slow and 0.1 and 0.8% low at tt and fast.

Every ngspice run of the bench is single-threaded, and the bench runs them
one at a time, because signoff already runs one bench a core. The transistor
loops were cut to 250 us for CI's time, but with the repaired fast path the
500 mV loop at tt still moved by 2.03% over its last 20 cycles at 250 us in
CI's run, so they are back at 400 us, one after the other.

### The transient's own frequency error

At the loop benches' step (5 ns, at most 10 ns, gear), ngspice rings the bench
resonator alone 1,310 ppm below its analytic frequency. The oscillation
frequency of every loop bench carries that error, so the bench takes the
loop's frequency against the lone resonator rung at the same step
(`model_ring.sp`) and prints it as `loop_pull_q200_ppm`. In CI at tt that
reads -127 ppm against the model's -93 ppm, at slow -500 against -477 and at
fast +257 against +297. The README's oscillation frequency figures (-0.15%
at tt) are the plain frequency and still hold the error.

## Over Q and Rm

`make model-grid` runs the model bench at tt on the extracted core, then the
fitted model from power-up at a Q of 200 to 20,000 and an Rm of 15 to 120 kOhm
on both ranges, and writes `doc/model_grid.md`. These are the model's figures
alone, because no transistor loop was run away from a Q of 200 and 40 kOhm.

The loop starts everywhere on the grid, since the in-phase gain with the
triode off is 1.18 even at 120 kOhm. Up to 60 kOhm it settles within 10% of
the setpoint on both ranges (148.5 and 494.8 mV at 60 kOhm). At 90 kOhm the
150 mV range settles 11.7% low and the 500 mV range 9.3% low, and at
120 kOhm the 150 mV range settles 29.5% low while the 500 mV range never
reaches its setpoint. Once the error is small, VCTRL falls back toward Cint,
which its limit holds about 0.16 V below the clamp, and there the in-phase
gain at a large Rm is below 1, so the envelope settles low with the OTA's
standing current through Rz holding VCTRL up.

Settling grows with Q, because the envelope's time constant is 2Q / w0 and
the integrator is sized for a Q of 200. At 40 kOhm on the 150 mV range it
takes 0.28 ms at a Q of 200, 1.7 ms at 2,000 and 11 ms at 20,000. The pull
falls as 1 / Q and moves with Rm. At 40 kOhm on the 150 mV range it is
-93 ppm at a Q of 200, -9.3 ppm at 2,000 and -0.93 ppm at 20,000, and at a Q
of 2,000 it runs from +21 ppm at 15 kOhm to -93 ppm at 120 kOhm, so the
50 ppm of the stretch row holds there from 15 to 60 kOhm on both ranges.

## Using the model

Compile it once with `openvaf model/crovane.va -o crovane.osdi`, take the
parameters that a model bench run wrote to `model_params.json` in its run
folder, and put them on a `.model` line. The three state nodes are the
model's own terminals, so they take `.ic` and the transient needs `uic`.
Nothing else may be connected to them. PULL carries the pull in ppm as a
voltage.

```
* Crovane envelope at a Q of 5,000 and 60 kOhm, 150 mV range
.model env crovane_envelope q=5000 rm=60e3 fs=1.00116e6 range=0
+ rppd=5.38e+04 ktri=0.0004015 vedge=1.348 vsmooth=0.04686 ceff=3.664e-12 phi0=0.1315
+ ad0=4.283 rload=9516 yft_re=-1.378e-08 yft_im=2.136e-06 comp=-0.2343 comp_span=0.6255
+ amax=1.293 det_zero_150=0.157 det_slope_150=0.6223 det_curv_150=-0.2075 det_low_150=0.1338
+ det_high_150=0.1754 det_zero_500=0.516 det_slope_500=0.7344 det_curv_500=-0.5149
+ det_low_500=0.4631 det_high_500=0.6255 gm_150=3.983e-07 gm_500=1.151e-07 vos_150=-0.001859
+ vos_500=-0.006329 itail=4.109e-08 cint=1.589e-11 rz=7.003e+06 cvctrl=2.225e-12 vhigh=1.477
+ zhigh=1.32 ilimit=2.244e-08 vlow=8.247e-08 vslope=0.02725
n1 amp vctrl z pull env
.ic v(amp)=2m v(vctrl)=1.4774 v(z)=1.3202
.control
pre_osdi crovane.osdi
set num_threads=1
tran 10u 100m uic
plot v(amp) v(vctrl)
.endc
.end
```

The values above are the tt fit on the extracted core, from the model bench of CI's run. `make model-grid`
sweeps the model over Q and Rm on both ranges and writes
`doc/model_grid.md`.

## What the model leaves out

The detector is static. HOLD follows a rising amplitude within a cycle and a
falling one at the bleed's 5 mV/us, both far faster than the envelope's 64 us
at a Q of 200. The resonator is linear, and the amplitude is the fundamental
only. The supply and the servo are not modelled, and neither are the bias
start-up or the supply ramp, so the model starts from power-up with the
integrator at its limits and 2 mV of drive.
