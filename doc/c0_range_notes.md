## Reading the record

The driver's inverter puts an inverted half-scale copy of DRIVE into 2 pF on
SENSE, so it cancels 1 pF of feedthrough. With a smaller C0 the net
feedthrough turns negative, the start-up gain falls and the envelope grows
more slowly. At the typical corner the loops still start at 0.5 pF, but the
500 mV loop needs 686 us (811 us after a 50 us ramp) and the 150 mV loop
607 us after a 50 us ramp. At the slow corner neither loop starts at 0.5 pF,
and at 0.7 pF the 150 mV loop takes 753 us while the 500 mV loop has not
settled by the end of the run. Every case from 1.0 to 1.5 pF meets both
limits at both corners, so the range over which both loops settle by 600 us
starts between 0.7 and 1.0 pF and reaches at least 1.5 pF.

Above 1 pF the net feedthrough is positive and the start-up gain rises. The
loops still settle in 150 to 300 us, but the envelope overshoots far past the
setpoint before the integrator brings VCTRL down: 154% at 1.3 pF and 311% at
1.5 pF on the 150 mV range at tt, and 475% at 1.5 pF at slow. No row limits
this overshoot, and its aim of 25% is only a design figure, but at 1.5 pF
and slow the 150 mV range briefly swings DRIVE by about 0.85 V peak. The two
stretch rows on the TIA's distortion also read worse there (HD2 of
-18.2 dBc at slow, HD3 of -32.6 dBc at tt, both at 1.5 pF).

The feedthrough loop of bench tia_loop (motional branch removed) was read at
the same values with `signoff sim signoff/crovane.toml tia_loop --corner
tt,slow --schematic --at c0=...`. It is 0.21 (tt) and 0.30 (slow) at 0.5 pF
and 0.10 at 0.7 pF, against 0.41 and 0.30 at 1 pF. At 1.3 and 1.5 pF the
bench reads no phase margin, because near the top of the VCTRL sweep (1.2
to 1.4 V, the triode nearly off) the op-amp loop gain is already below one at
2 MHz, the bottom of its sweep. Those points were not looked into further.

## Cancelling less than all of C0

A smaller cancellation capacitor (xcx) moves the balance point above 1 pF, so
a small C0 leaves less negative feedthrough. We keep the
feedthrough loop under 0.5 at tt, slow and fast, and the TIA's phase margin
must hold its row. Each value below was run with
`signoff sim signoff/crovane.toml tia_loop --corner tt,slow,fast --schematic
-D cells=...` on a copy of the cells with only xcx changed, with C0 at 1 pF.

| xcx (pF) | Feedthrough loop tt / slow / fast | TIA phase margin tt / slow / fast (deg) | Loop phase at fs tt / slow / fast (deg) |
|---|---|---|---|
| 2.0 (now) | 0.406 / 0.304 / 0.451 | 64.6 / 69.5 / 59.5 | -52.5 / -68.4 / -23.7 |
| 1.9 | 0.442 / 0.344 / 0.478 | 64.9 / 69.8 / 59.6 | -51.9 / -67.8 / -23.3 |
| 1.85 | 0.463 / 0.366 / 0.494 | 65.1 / 70.0 / 59.6 | -51.6 / -67.5 / -23.1 |
| 1.8 | 0.483 / 0.388 / 0.509 | 65.2 / 70.2 / 59.6 | -51.4 / -67.2 / -22.9 |
| 1.7 | 0.519 / 0.427 / 0.537 | 65.5 / 70.6 / 59.4 | -50.9 / -66.6 / -22.5 |
| 1.6 | 0.559 / 0.470 / 0.567 | 65.7 / 71.0 / 57.7 | -50.3 / -66.0 / -22.0 |

The phase margin is never the limit. The feedthrough loop at fast crosses 0.5
between 1.85 and 1.8 pF, so 1.85 pF (35.1 um square) is the least
cancellation allowed. Both loops were then run with xcx at 1.85 pF where the
record above shows the edge of the range and at the nominal C0, with
`signoff sim signoff/crovane.toml loop150 loop500 --corner slow --at c0=7e-13`
and `--corner tt,fast --at c0=1e-12`, schematic, on the same copy of the
cells. The figures for 2.0 pF come from the record above and, at fast, from
the schematic column of the README's results.

| Case | xcx 2.0 pF: settling (us), error (%), overshoot (%) | xcx 1.85 pF: settling (us), error (%), overshoot (%) |
|---|---|---|
| 150 mV, slow, C0 0.7 pF | 753, 6.96, 7 | 363, 2.04, 8 |
| 150 mV, slow, 50 us ramp, C0 0.7 pF | not settled, -86.7, -66 | 836, -8.75, 7 |
| 500 mV, slow, C0 0.7 pF | not settled, -84.1, -84 | not settled, 10.5, 12 |
| 500 mV, slow, 50 us ramp, C0 0.7 pF | not settled, -94.6, -90 | not settled, -65.8, -65 |
| 150 mV, tt, C0 1 pF | 315, 2.26, 22 | 309, 2.27, 40 |
| 500 mV, tt, C0 1 pF | 287, -1.04, 23 | 275, -1.24, 28 |
| 150 mV, fast, C0 1 pF | 280, -0.72, 27 | 276, -0.69, 28 |
| 500 mV, fast, C0 1 pF | 241, -1.37, 22 | 235, -1.53, 23 |

At 1.85 pF only one of the four slow cases at 0.7 pF comes inside the
settling limit, and the start-up overshoot of the 150 mV loop at tt and
nominal C0 rises from 22% to 40%, past its aim of 25%. The low end of the
range stays above 0.7 pF at slow for that cost, so the cancellation stays at
2 pF. A wider range needs more start-up gain at slow than the
feedthrough loop at fast leaves room for.
