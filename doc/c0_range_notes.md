## Reading the record

The driver's inverter puts an inverted half-scale copy of DRIVE into 2 pF on
SENSE, so it cancels 1 pF of feedthrough. With a smaller C0 the net
feedthrough turns negative, the start-up gain falls and the envelope grows
more slowly. Every case from 0.7 to 1.5 pF meets both limits at both
corners, and at 0.5 pF only the 500 mV loop at slow misses, settling in
766 us (831 us after a 50 us ramp). So the range over which both loops
settle by 600 us runs from between 0.5 and 0.7 pF to at least 1.5 pF.

Above 1 pF the net feedthrough is positive and the start-up gain rises. The
loops settle in 186 to 381 us, and the start-up overshoot reaches 34 to 44%
on the 150 mV range at slow and 50% on the 500 mV range at tt after the
50 us ramp, all at 1.5 pF, against the design's aim of 25%. No row limits it.

The range is wider than on the earlier circuit, whose gate coupling sat at
80 kHz (200 kOhm of rhigh and 10 pF). There neither loop started at 0.5 pF at
slow, the 150 mV loop took 753 us at 0.7 pF, and the overshoot reached 154 to
475% at 1.3 and 1.5 pF. The coupling of 60 kOhm and 4 pF was chosen for the
loop phase at fs (`doc/failures.md`). It changed both that phase and the
driver's gain, and the two effects on the C0 range were not separated.

## Cancelling less than all of C0

This study was run on the earlier circuit, with the 80 kHz gate coupling,
and was not repeated after the coupling changed. A smaller cancellation
capacitor (xcx) moves the balance point above 1 pF, so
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
