## How the figures are taken

The amplitude is the fundamental of each cycle of DRIVE, fitted together with
a straight line across that cycle, so a DC level that moves during the cycle
is not read as amplitude. Every fit spans the median period from the cycle's
rising edge. The cycles that hold any part of the 1 us supply edge are left
out, because DRIVE's DC moves by several hundred mV within that one cycle and
no one-cycle fit can tell that from a change of amplitude. The resonator's
envelope time constant is about 64 us (2Q / w with Q near 200), so the
amplitude itself cannot move far within the one or two cycles left out.

| Figure | Meaning |
|---|---|
| Amplitude change | largest change of the cycle amplitude after the edge, against the mean of the 20 cycles before the step, signed |
| Back within 3% | time from the step to the end of the last cycle more than 3% from that mean |
| DRIVE DC change | largest change of the cycle mean after the step, edge cycles included, against the 20 cycles before the step |

## Reading the record

The dip is real and is not the DC step counted as amplitude. With VDD 0.6 V
higher, the 12 kOhm load (returned to VDD) lifts DRIVE's DC by 186 mV, and
VCTRL falls from 1.19 V to 1.11 V within 15 us before the loop recovers.
That is what the amplitude loop does when the detector's peak follower reads
the DC step as a larger amplitude, though HOLD is not saved in this bench.
On the way down the DC falls, VCTRL rises to 1.22 V and the amplitude
overshoots by 6.7%. The 0.1 V step moves the amplitude by 2.5% and never
leaves the 3% band.

The earlier figure of -95.5% for the 0.6 V step came from the plain one-cycle
fundamental, which counts a DC ramp of D over one cycle as an amplitude of
about D / pi and so read the DC step, not the envelope.

## Cutting the cause

DRIVE's DC follows VDD because the load returns to VDD while the NMOS current
is fixed by its gate. The servo's replica (crovane_servo, drawn and extracted
in CI) copies that load at a ratio of 30, also returned to VDD, and its preset
moves the driver's bias with VDD. A load that does not follow VDD in the
driver alone would therefore leave the replica moving the bias the wrong way,
so the driver and the replica must change together, which means redrawing
the servo. Two such loads were weighed and not simulated:

| Load | Cost |
|---|---|
| PMOS current source with RD returned to VSS | RD then carries VCM / RD (about 108 uA at tt) on top of the NMOS current, so the VDD current would rise to about 370 uA against the specification's 300 uA unless the NMOS current, RS and Ad were all set again |
| RD returned to a regulated rail | no rail above REF (2.0 V) exists, and at 2.0 V the 12 kOhm load leaves about 58 uA, too little for Ad near 5 without a new bias and RS |

One change that leaves the replica alone was simulated, a feed-forward in
the driver. It was tried before the driver's gate coupling moved to 60 kOhm
and 4 pF for the loop phase at fs, so the "Now" column below is that earlier
circuit (with the present coupling, and before the integrator's fast path,
the same 0.6 V step read -27.8% and 186 mV, as in the table at the top). An extra NMOS (10 um by 0.5 um, 12 kOhm of source degeneration)
hangs on DRIVE with its gate coupled to VDD through 1 pF and returned to the
driver's BIAS through 2 MOhm. A VDD step is meant to lift its current by
about dVDD / RD for about 2 us while the preset takes over. It was run on the
schematic at tt with the 0.6 V step (`signoff sim signoff/crovane.toml vstep
--corner tt --schematic --at dv=0.6 -D cells=...` on a copy of the cells) and
through tia_loop at tt, slow and fast.

| Figure, 0.6 V step at tt, schematic | Now | With the feed-forward |
|---|---|---|
| Amplitude change, step up (%) | -41.9 | -24.7 |
| Amplitude change, step down (%) | 25.2 | -24.8 |
| Back within 3%, step up (us) | 43.9 | 186.1 |
| Back within 3%, step down (us) | 169.5 | 219.6 |
| DRIVE DC change, step up (mV) | 386 | 151 |
| DRIVE DC change, step down (mV) | -341 | -200 |
| TIA phase margin, tt / slow / fast (deg) | 64.6 / 69.5 / 59.5 | 64.7 / 69.5 / 59.6 |
| Feedthrough loop, tt / slow / fast | 0.406 / 0.304 / 0.451 | 0.397 / 0.298 / 0.441 |

The first dip falls to about 25%, but the recovery takes four times as long.
The feed-forward and the preset both correct the step, the servo's
integrator answers the excess, and DRIVE's DC then sits about 50 mV below
its level before the step for tens of us. On the way down the device can
only give up the current it rests at, so the DC change falls only from 341
to 200 mV. The feed-forward
was not taken further, and the loops, the supply bench and the VDD current
were not run with it, so it is not part of the design.
