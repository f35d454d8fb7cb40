# Setpoint mismatch

The untrimmed setpoint error on the 150 mV range is sampled at tt in the
setpoint bench. The row asks for a sigma of at most 3% over 30 samples, and
we aimed at 2.2% to keep a margin for the uncertainty of a 30-sample sigma
(about 13%).

The setpoint is a balance: the loop settles where the integrator's current is
zero. The bench therefore opens the loop at the resonator instead of settling
an envelope. A tone behind Rm stands for DRIVE at the motional branch, VCTRL
is held at the typical balance through 1 MOhm and Cint's top plate by a
source, and the integrator's current is read at DRIVE amplitudes 3% under and
3% over the setpoint (80 us, then 40 us). The setpoint of the sample is where
the straight line through the two points crosses zero. Every block of the
loop takes part, the servo's offset included, and the run is 120 us against
the 400 us of the closed-loop bench it replaced. meas.balance fails a level
whose current still moves by more than 5% of the change between the levels
across its window.

On the same six seeds at tt, extracted core, the balance bench read these
errors against the closed-loop bench started near balance and run for 400 us.
Over all 30 seeds it read a sigma of 1.54% and a mean of 1.30% (`signoff sim
signoff/crovane.toml setpoint --corner tt`, extracted core).

| Sample | Closed loop, 400 us | Balance, 120 us | Difference |
|---|---|---|---|
| 1 | -0.38% | -1.16% | -0.78% |
| 2 | 1.13% | -0.37% | -1.50% |
| 3 | 2.51% | 1.63% | -0.88% |
| 4 | 0.40% | -0.11% | -0.51% |
| 5 | 4.62% | 3.92% | -0.70% |
| 6 | 3.99% | 3.36% | -0.63% |
| Sigma | 2.00% | 2.10% | 0.35% |

The balance bench reads 0.83% lower on average. Part of it is DRIVE's mean,
which the servo is still pulling in at 80 us (about 0.3 mV at the end of the
first level, the same in every sample), and part is that the closed loop was
itself still moving by up to 0.04% at 350 us in the slowest sample. The mean
is the systematic error at tt, which the corner rows hold on the closed loop,
so only the sigma of this bench is a row.

## Where it comes from

The amplitude settles where the detector's HOLD equals its replica REPL, so
every offset between the two sides of the detector, of the integrator that
compares them, and of the servo that sets DRIVE's DC against VCM moves the
peak of DRIVE. One millivolt is 0.67% of the 150 mV setpoint.

`make mismatch-groups` writes cell copies with the kit's mismatch switched off
(mm_ok=0) on every device outside one group and samples the setpoint bench on
the schematics with each copy. The kit draws its Gaussians in turn for the
devices whose mismatch is on, so each group is an independent set of samples.
`doc/mismatch_groups.md` holds the table of the last pass, with 8 samples a
group, made with Rz still at 8 MOhm. The servo mirror's group and the
all-device run came after that mirror grew to 6 by 6 um, and the other
groups ran with it still at 3 by 3 um, its mismatch off.

| Group | Sigma, 8 samples |
|---|---|
| Servo OTA pair | 0.54% |
| Servo OTA mirror (6 by 6 um) | 0.48% |
| Detector sinks, K units, bleed, clamp | 0.45% |
| Integrator mirror | 0.45% |
| Integrator input pair and degeneration | 0.39% |
| Detector follower pair | 0.38% |
| Ladder and setpoint mux | 0.29% |
| Everything else | 0.27% together |
| Root sum of squares | 1.17% |
| All devices together | 1.77% |

An earlier pass of the same target, run with the servo mirror still at 3 by
3 um, gave that mirror 0.97%, the largest share. A first pass with 16 samples
a group, on the design before any resize, had put the detector followers
(1.32%), the integrator mirror (1.11%) and the integrator pair (0.98%) on top.

With 8 samples a group the sigmas are known only to about 25%, and the
all-device figure is above the root sum of squares of the groups by more than
that. We did not find why. In the one sample we looked into (30-sample run 2
below, sample 14, +8.4%) DRIVE's DC sat 4.2 mV under VCM and the follower's
gate-source voltage at the peak was 11.7 mV above the replica's at balance.
We did not trace it further, because run 3 below no longer shows such a
tail.

## Attempts

| Run | Change | Netlists | Samples | Mean | Sigma | Worst |
|---|---|---|---|---|---|---|
| 1 | none (the review's figure) | schematics | 30 | -2.0% | 2.84% | -8.5% |
| 2 | integrator pair (8/20) and mirror (8/40), then detector followers (20/10), each four times its area | TIA and servo extracted | 30 | 1.85% | 2.34% | 8.35% |
| 3 | servo mirror 6/6, four times its area | all four core blocks extracted | 30 | 1.70% | 1.36% | 3.97% |
| 4 | Rz of 6 MOhm (for the loop's damping) | all four core blocks extracted, CI | 30 | 1.76% | 1.60% | 4.13% |
| 4 | the same | schematics | 30 | 1.77% | 1.40% | 4.42% |
| 5 | driver gate coupling of 60 kOhm and 4 pF (for the loop phase at fs) | all four core blocks extracted, CI | 30 | 1.99% | 1.65% | 4.64% |
| 5 | the same | schematics | 30 | 1.98% | 1.52% | 4.80% |

Runs 2 and 3 are `signoff sim signoff/crovane.toml setpoint --corner tt
--samples 30`, the same draw as the CI run. Runs 4 and 5 are CI's own `signoff run`
on a clean clone, beside `signoff sim ... --schematic` on the same circuit. Extraction renumbers the devices,
so the draws of runs 2 and 3 fall on different devices and are not paired
samples. The mean is the systematic error at tt, which the corner rows hold.

Each larger device costs a little elsewhere. The servo mirror's gate now
takes longer to recover from the start-up overload, so DRIVE's DC reaches VCM
within 15 mV in 63 us at tt instead of 46 us (servo_loop, extracted servo),
which the loop's settling absorbs.
