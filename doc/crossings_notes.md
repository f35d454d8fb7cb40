
## Reading the record

Every block keeps working at the four crossings. The settling rows hold with
at least 218 us to spare, and the overshoot of the per-cycle amplitude stays
at 7 to 27%, also when the supply ramps up over 50 us. The amplitude error
is inside 5.2% on both ranges, the largest being the 150 mV range at fast_lo
(-5.15%).

Two rows read outside their limits here, and neither is a row at these
corners:

| Row | Figure at the crossings | Why it stands |
|---|---|---|
| tuning_range | 17.7 dB at fast_lo, 18.3 dB at ff_wcs | The specification states the tuning range at the slow corner at -40 C, where it reads 26.2 to 26.8 dB. Hot, the transimpedance at the triode's off end is only 18 to 19 kOhm (zt_max_kohm), against 39 to 42 kOhm cold, and its cause was not looked into. |
| tia_hd2_500, tia_hd3_500 | -18.4 to -18.9 dBc, -32.9 to -34.0 dBc | Stretch rows, missed at every corner as well (README). |

Two design figures also sit outside their targets here. The loop phase at fs
at the balance VCTRL reads -12.2 degrees at ff_wcs, against the aim of 10
degrees that holds at tt, slow and fast, and the feedthrough loop reads 0.508
at ss_bcs, against its aim of 0.5.

No case was added to signoff/crovane.toml for the crossings, because no row
that holds at these conditions was missed.
