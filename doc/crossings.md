# Crossings

Written by make crossings from the schematic (ngspice through signoff sim, benches/crossings.toml).
Corners: slow_hi (ss, wcs, -40 C, 3.6 V), fast_lo (ff, bcs, 105 C, 3.0 V),
ss_bcs (ss, bcs, -40 C, 3.0 V) and ff_wcs (ff, wcs, 105 C, 3.6 V). Rows are the locked limits,
judged here at corners that some of them do not state.

```
olstep slow_hi: ctrl_up_mv=102.62, ctrl_down_mv=118.4, ctrl_up_start_v=0.80109, ctrl_down_start_v=0.80109
olstep fast_lo: ctrl_up_mv=64.723, ctrl_down_mv=64.278, ctrl_up_start_v=0.78694, ctrl_down_start_v=0.78694
olstep ss_bcs: ctrl_up_mv=105.66, ctrl_down_mv=107.47, ctrl_up_start_v=0.79303, ctrl_down_start_v=0.79303
olstep ff_wcs: ctrl_up_mv=59.294, ctrl_down_mv=66.324, ctrl_up_start_v=0.79325, ctrl_down_start_v=0.79325
tia_loop slow_hi: pm_deg=69.505, pm_point_v=0.8, pm_crossover_hz=6.1347e+06, ft_gain=0.31391, ft_point_v=1.4, phase_fs_deg=-68.223, phase_point_v=1.4
tia_loop fast_lo: pm_deg=59.824, pm_point_v=1, pm_crossover_hz=5.7351e+06, ft_gain=0.42976, ft_point_v=1.4, phase_fs_deg=-23.899, phase_point_v=1.4
tia_loop ss_bcs: pm_deg=62.187, pm_point_v=0.8, pm_crossover_hz=6.969e+06, ft_gain=0.56539, ft_point_v=1.4, phase_fs_deg=-47.642, phase_point_v=1.4
tia_loop ff_wcs: pm_deg=66.593, pm_point_v=0.8, pm_crossover_hz=5.3486e+06, ft_gain=0.23773, ft_point_v=1.4, phase_fs_deg=-39.523, phase_point_v=1.4
servo_loop slow_hi: pm_deg=78.164, pm_point_v=1.3, pm_crossover_hz=3547.5, servo_settle_us=30.393
servo_loop fast_lo: pm_deg=86.341, pm_point_v=1.3, pm_crossover_hz=2841.7, servo_settle_us=36.235
servo_loop ss_bcs: pm_deg=82.83, pm_point_v=1.3, pm_crossover_hz=4161.4, servo_settle_us=26.186
servo_loop ff_wcs: pm_deg=83.978, pm_point_v=1.3, pm_crossover_hz=2474.8, servo_settle_us=68.328
bias slow_hi: ib_tia_ua=1.7766, ib_servo_ua=0.17767, ib_det_ua=0.089456, ib_int_ua=0.17767, idd_bias_ua=3.996, start_us=2.1805
bias fast_lo: ib_tia_ua=2.4369, ib_servo_ua=0.24372, ib_det_ua=0.12281, ib_int_ua=0.24372, idd_bias_ua=5.4989, start_us=2.2144
bias ss_bcs: ib_tia_ua=2.1139, ib_servo_ua=0.21141, ib_det_ua=0.10646, ib_int_ua=0.21141, idd_bias_ua=4.7549, start_us=2.271
bias ff_wcs: ib_tia_ua=1.9768, ib_servo_ua=0.1977, ib_det_ua=0.099608, ib_int_ua=0.1977, idd_bias_ua=4.5226, start_us=2.2984
tia_ac slow_hi: ztk=1914.7..46688, zt_max_kohm=46.688, zt_min_kohm=1.9147, tuning_db=27.742
tia_ac fast_lo: ztk=2309.6..19132, zt_max_kohm=19.132, zt_min_kohm=2.3096, tuning_db=18.364
tia_ac ss_bcs: ztk=1897.1..49179, zt_max_kohm=49.179, zt_min_kohm=1.8971, tuning_db=28.274
tia_ac ff_wcs: ztk=2340.8..20228, zt_max_kohm=20.228, zt_min_kohm=2.3408, tuning_db=18.732
row step_response_up, met on the schematic: 59.2936 mV (at least 5) at ff_wcs; 4 values from 59.294 to 105.66
row step_response_down, met on the schematic: 64.2783 mV (at least 5) at fast_lo; 4 values from 64.278 to 118.4
row tia_phase_margin, met on the schematic: 59.8235 deg (at least 55) at fast_lo; 4 values from 59.824 to 69.505
row servo_phase_margin, met on the schematic: 78.164 deg (at least 45) at slow_hi; 4 values from 78.164 to 86.341
row bias_startup, met on the schematic: 2.29845 us (at most 20) at ff_wcs; 4 values from 2.1805 to 2.2984
row tuning_range, missed on the schematic: 18.36447 dB (at least 20) at fast_lo; 4 values from 18.364 to 28.274, 2 outside
loop150 slow_hi: amp_err_pct=1.7642, fund_mv=152.65, pos_exc_mv=155.82, half_pp_mv=152.68, drive_hd2_pct=3.1591, osc_freq_hz=9.9817e+05, freq_err_pct=-0.29861, settle_us=260.48, overshoot_pct=10.299, idd_ua=260.29
loop150 fast_lo: amp_err_pct=-1.5508, fund_mv=147.67, pos_exc_mv=149.92, half_pp_mv=147.68, drive_hd2_pct=2.613, osc_freq_hz=9.9893e+05, freq_err_pct=-0.22235, settle_us=279.81, overshoot_pct=21.955, idd_ua=271
loop500 slow_hi: amp_err_pct=-0.99819, fund_mv=495.01, pos_exc_mv=528.67, half_pp_mv=497.61, drive_hd2_pct=9.9409, osc_freq_hz=9.981e+05, freq_err_pct=-0.30515, settle_us=341.92, overshoot_pct=18.581, idd_ua=260.86, hd2_dbc=-20.874, hd3_dbc=-41.186
loop500 fast_lo: amp_err_pct=-1.2523, fund_mv=493.74, pos_exc_mv=516.93, half_pp_mv=493.24, drive_hd2_pct=8.4167, osc_freq_hz=9.9893e+05, freq_err_pct=-0.22256, settle_us=249.96, overshoot_pct=20.571, idd_ua=271.61, hd2_dbc=-21.794, hd3_dbc=-39.645
loop150 slow_hi ramp=5e-05: amp_err_pct=1.7936, fund_mv=152.69, pos_exc_mv=155.87, half_pp_mv=152.73, drive_hd2_pct=3.1623, osc_freq_hz=9.9815e+05, freq_err_pct=-0.30093, settle_us=255.9, overshoot_pct=11.224, idd_ua=260.29
loop150 fast_lo ramp=5e-05: amp_err_pct=-1.6745, fund_mv=147.49, pos_exc_mv=149.75, half_pp_mv=147.52, drive_hd2_pct=2.6111, osc_freq_hz=9.9893e+05, freq_err_pct=-0.22248, settle_us=299.82, overshoot_pct=21.553, idd_ua=271
loop500 slow_hi ramp=5e-05: amp_err_pct=-0.94764, fund_mv=495.26, pos_exc_mv=529, half_pp_mv=497.89, drive_hd2_pct=9.9458, osc_freq_hz=9.981e+05, freq_err_pct=-0.30586, settle_us=331.36, overshoot_pct=19.128, idd_ua=260.86, hd2_dbc=-20.87, hd3_dbc=-41.176
loop500 fast_lo ramp=5e-05: amp_err_pct=-1.2549, fund_mv=493.73, pos_exc_mv=516.92, half_pp_mv=493.23, drive_hd2_pct=8.4181, osc_freq_hz=9.9893e+05, freq_err_pct=-0.22313, settle_us=246.96, overshoot_pct=20.309, idd_ua=271.61, hd2_dbc=-21.793, hd3_dbc=-39.643
row loop_typical, met on the schematic: 1.76418 % (at least -10, at most 10) at slow_hi; 2 values from -1.5508 to 1.7642
row amplitude_150, met on the schematic: 1.76418 % (at least -10, at most 10) at slow_hi; 2 values from -1.5508 to 1.7642
row amplitude_500, met on the schematic: -1.25226 % (at least -10, at most 10) at fast_lo; 2 values from -1.2523 to -0.99819
row settling_150, met on the schematic: 279.812 us (at most 600) at fast_lo; 2 values from 260.48 to 279.81
row settling_500, met on the schematic: 341.924 us (at most 600) at slow_hi; 2 values from 249.96 to 341.92
row supply_current, met on the schematic: 271.609 uA (at most 300) at fast_lo; 2 values from 260.86 to 271.61
row tia_hd2_500, missed on the schematic: -20.8736 dBc (at most -40) at slow_hi; 2 values from -21.794 to -20.874, 2 outside
row tia_hd3_500, missed on the schematic: -39.6449 dBc (at most -40) at fast_lo; 2 values from -41.186 to -39.645, 1 outside
row slow_ramp_150, met on the schematic: 299.818 us (at most 600) at fast_lo ramp=5e-05; 2 values from 255.9 to 299.82
row slow_ramp_500, met on the schematic: 331.358 us (at most 600) at slow_hi ramp=5e-05; 2 values from 246.96 to 331.36
```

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
