
## Reading the record

Every block keeps working at the four crossings. The settling rows hold with
at least 258 us to spare, and the overshoot of the per-cycle amplitude stays
at 10 to 22%, also when the supply ramps up over 50 us. The amplitude error
is inside 2% on both ranges.

Two rows read outside their limits here, and neither is a row at these
corners:

| Row | Figure at the crossings | Why it stands |
|---|---|---|
| tuning_range | 18.4 dB at fast_lo, 18.7 dB at ff_wcs | The specification states the tuning range at the slow corner at -40 C, where it reads 27.7 to 28.3 dB. Hot, the transimpedance at the triode's off end is only 19 to 20 kOhm (zt_max_kohm), against 47 to 49 kOhm cold, and its cause was not looked into. |
| tia_hd2_500, tia_hd3_500 | -20.9 to -21.8 dBc, -39.6 to -41.2 dBc | Stretch rows. HD2 misses at every corner as well, and HD3 at fast by 0.01 dB on the extracted core (README). |

No case was added to signoff/crovane.toml for the crossings, because no row
that holds at these conditions was missed.
