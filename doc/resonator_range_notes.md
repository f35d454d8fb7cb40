## Reading the record

At the nominal 40 kOhm every case settles well inside 600 us on both ranges
and at both corners, with C0 anywhere from 0.7 to 1.5 pF. The fast sink on
Cint shortens the settling tail there (226 us on the 500 mV range at slow,
against 438 us before it was added).

The low end, 15 kOhm, regulates on both ranges, but the 150 mV loop at tt
creeps back from about 212 mV to its setpoint at the linear integrator's
slew and settles after 607 to 637 us. The amplitude passes the setpoint
about 70 us after the ramp, while the arming latch sets only 30 to 50 us
after HOLD has first fallen below REPL (65 to 146 us after the start in the
fast path's own power-up runs). So the fast path is most likely never armed
in that case. The 500 mV loop at 15 kOhm settles in time but overshoots by 31
to 52%, the reason overshoot_rm15_500 stays open.

The top of the range is short of the aim. At tt the 150 mV loop ends 11.5%
low at 80 kOhm and 35.6% low at 120 kOhm, and the 500 mV loop holds 80 kOhm
(8.9% low) but ends 29.9% low at 120 kOhm. At slow both loops hold 80 kOhm
(4.9% and 6.3% low). VCTRL then rests at Cint's state limit,
about 0.1 V below the triode's turn-on edge, where the triode still
conducts, so the loop has no gain left to raise. At slow neither loop starts
at 120 kOhm (the drive stays near 1 mV), because the in-phase loop gain with
the triode off is below one. The first attempt at a larger transimpedance
is in `doc/failures.md`.

Of the supply and RANGE events, only RANGE raised while running misses its
aim, at 201 us against 150 us. The amplitude peaks about 12% over the new
setpoint and hangs just above the band, because the 500 mV threshold of the
fast path at tt sits near 10% of the setpoint. RANGE lowered comes back in
300 us, REF up before VDD settles 372 us after VDD, and a 20 us VDD loss
settles 280 us after VDD returns.

A run whose envelope never reaches the setpoint has a negative overshoot,
which is how far its highest envelope stays below the setpoint.
