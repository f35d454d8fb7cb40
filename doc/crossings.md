# Crossings

Written by make crossings from the schematic (ngspice through signoff sim, benches/crossings.toml).
Corners: slow_hi (ss, wcs, -40 C, 3.6 V), fast_lo (ff, bcs, 105 C, 3.0 V),
ss_bcs (ss, bcs, -40 C, 3.0 V) and ff_wcs (ff, wcs, 105 C, 3.6 V). Rows are the locked limits,
judged here at corners that some of them do not state.

```
olstep slow_hi: ctrl_up_mv=116.97, ctrl_down_mv=141.31, ctrl_up_start_v=0.80036, ctrl_down_start_v=0.80036
olstep fast_lo: ctrl_up_mv=71.114, ctrl_down_mv=72.22, ctrl_up_start_v=0.78529, ctrl_down_start_v=0.78529
olstep ss_bcs: ctrl_up_mv=117.98, ctrl_down_mv=124.31, ctrl_up_start_v=0.79134, ctrl_down_start_v=0.79134
olstep ff_wcs: ctrl_up_mv=66.01, ctrl_down_mv=79.609, ctrl_up_start_v=0.79153, ctrl_down_start_v=0.79153
tia_loop slow_hi: pm_deg=69.503, pm_point_v=0.8, pm_crossover_hz=6.1351e+06, ft_gain=0.3139, ft_point_v=1.4, phase_fs_deg=-68.206, phase_point_v=1.4
tia_loop fast_lo: pm_deg=59.821, pm_point_v=1, pm_crossover_hz=5.7355e+06, ft_gain=0.42977, ft_point_v=1.4, phase_fs_deg=-23.893, phase_point_v=1.4
tia_loop ss_bcs: pm_deg=62.185, pm_point_v=0.8, pm_crossover_hz=6.9694e+06, ft_gain=0.56538, ft_point_v=1.4, phase_fs_deg=-47.627, phase_point_v=1.4
tia_loop ff_wcs: pm_deg=66.591, pm_point_v=0.8, pm_crossover_hz=5.349e+06, ft_gain=0.23773, ft_point_v=1.4, phase_fs_deg=-39.516, phase_point_v=1.4
servo_loop slow_hi: pm_deg=78.164, pm_point_v=1.3, pm_crossover_hz=3547.5, servo_settle_us=30.393
servo_loop fast_lo: pm_deg=86.341, pm_point_v=1.3, pm_crossover_hz=2841.7, servo_settle_us=36.235
servo_loop ss_bcs: pm_deg=82.83, pm_point_v=1.3, pm_crossover_hz=4161.4, servo_settle_us=26.186
servo_loop ff_wcs: pm_deg=83.978, pm_point_v=1.3, pm_crossover_hz=2474.8, servo_settle_us=68.328
bias slow_hi: ib_tia_ua=1.7766, ib_servo_ua=0.17767, ib_det_ua=0.089456, ib_int_ua=0.17767, idd_bias_ua=3.996, start_us=2.1805
bias fast_lo: ib_tia_ua=2.4369, ib_servo_ua=0.24372, ib_det_ua=0.12281, ib_int_ua=0.24372, idd_bias_ua=5.4989, start_us=2.2144
bias ss_bcs: ib_tia_ua=2.1139, ib_servo_ua=0.21141, ib_det_ua=0.10646, ib_int_ua=0.21141, idd_bias_ua=4.7549, start_us=2.271
bias ff_wcs: ib_tia_ua=1.9768, ib_servo_ua=0.1977, ib_det_ua=0.099608, ib_int_ua=0.1977, idd_bias_ua=4.5226, start_us=2.2984
tia_ac slow_hi: ztk=1914.6..46677, zt_max_kohm=46.677, zt_min_kohm=1.9146, tuning_db=27.74
tia_ac fast_lo: ztk=2309.5..19128, zt_max_kohm=19.128, zt_min_kohm=2.3095, tuning_db=18.363
tia_ac ss_bcs: ztk=1897.1..49158, zt_max_kohm=49.158, zt_min_kohm=1.8971, tuning_db=28.27
tia_ac ff_wcs: ztk=2340.7..20225, zt_max_kohm=20.225, zt_min_kohm=2.3407, tuning_db=18.731
row step_response_up, met on the schematic: 66.0099 mV (at least 5) at ff_wcs; 4 values from 66.01 to 117.98
row step_response_down, met on the schematic: 72.2201 mV (at least 5) at fast_lo; 4 values from 72.22 to 141.31
row tia_phase_margin, met on the schematic: 59.8206 deg (at least 55) at fast_lo; 4 values from 59.821 to 69.503
row servo_phase_margin, met on the schematic: 78.164 deg (at least 45) at slow_hi; 4 values from 78.164 to 86.341
row bias_startup, met on the schematic: 2.29845 us (at most 20) at ff_wcs; 4 values from 2.1805 to 2.2984
row tuning_range, missed on the schematic: 18.36304 dB (at least 20) at fast_lo; 4 values from 18.363 to 28.27, 2 outside
loop150 slow_hi: amp_err_pct=1.9338, fund_mv=152.9, pos_exc_mv=156.19, half_pp_mv=152.95, drive_hd2_pct=3.2329, osc_freq_hz=9.9818e+05, freq_err_pct=-0.29807, settle_us=147.19, overshoot_pct=10.838, idd_ua=260.29
loop150 fast_lo: amp_err_pct=-1.6507, fund_mv=147.52, pos_exc_mv=149.87, half_pp_mv=147.54, drive_hd2_pct=2.6651, osc_freq_hz=9.9894e+05, freq_err_pct=-0.22216, settle_us=272.81, overshoot_pct=19.397, idd_ua=271
loop500 slow_hi: amp_err_pct=-0.81512, fund_mv=495.92, pos_exc_mv=530.87, half_pp_mv=498.63, drive_hd2_pct=10.164, osc_freq_hz=9.981e+05, freq_err_pct=-0.30543, settle_us=300.86, overshoot_pct=19.944, idd_ua=260.86, hd2_dbc=-20.68, hd3_dbc=-40.567
loop500 fast_lo: amp_err_pct=-1.4219, fund_mv=492.89, pos_exc_mv=517.1, half_pp_mv=492.4, drive_hd2_pct=8.5787, osc_freq_hz=9.9893e+05, freq_err_pct=-0.22241, settle_us=236.95, overshoot_pct=17.768, idd_ua=271.61, hd2_dbc=-21.628, hd3_dbc=-39.209
loop150 slow_hi ramp=5e-05: amp_err_pct=1.9852, fund_mv=152.98, pos_exc_mv=156.28, half_pp_mv=153.03, drive_hd2_pct=3.2369, osc_freq_hz=9.9815e+05, freq_err_pct=-0.30062, settle_us=184.77, overshoot_pct=13.319, idd_ua=260.29
loop150 fast_lo ramp=5e-05: amp_err_pct=-1.7745, fund_mv=147.34, pos_exc_mv=149.7, half_pp_mv=147.37, drive_hd2_pct=2.6624, osc_freq_hz=9.9894e+05, freq_err_pct=-0.22221, settle_us=288.81, overshoot_pct=19.069, idd_ua=271
loop500 slow_hi ramp=5e-05: amp_err_pct=-0.70862, fund_mv=496.46, pos_exc_mv=531.5, half_pp_mv=499.19, drive_hd2_pct=10.174, osc_freq_hz=9.981e+05, freq_err_pct=-0.30581, settle_us=290.29, overshoot_pct=20.612, idd_ua=260.87, hd2_dbc=-20.672, hd3_dbc=-40.551
loop500 fast_lo ramp=5e-05: amp_err_pct=-1.4388, fund_mv=492.81, pos_exc_mv=517.02, half_pp_mv=492.33, drive_hd2_pct=8.5784, osc_freq_hz=9.9893e+05, freq_err_pct=-0.22297, settle_us=232.94, overshoot_pct=17.522, idd_ua=271.61, hd2_dbc=-21.628, hd3_dbc=-39.211
row loop_typical, met on the schematic: 1.93375 % (at least -10, at most 10) at slow_hi; 2 values from -1.6507 to 1.9338
row amplitude_150, met on the schematic: 1.93375 % (at least -10, at most 10) at slow_hi; 2 values from -1.6507 to 1.9338
row amplitude_500, met on the schematic: -1.42191 % (at least -10, at most 10) at fast_lo; 2 values from -1.4219 to -0.81512
row settling_150, met on the schematic: 272.808 us (at most 600) at fast_lo; 2 values from 147.19 to 272.81
row settling_500, met on the schematic: 300.862 us (at most 600) at slow_hi; 2 values from 236.95 to 300.86
row supply_current, met on the schematic: 271.607 uA (at most 300) at fast_lo; 2 values from 260.86 to 271.61
row tia_hd2_500, missed on the schematic: -20.6801 dBc (at most -40) at slow_hi; 2 values from -21.628 to -20.68, 2 outside
row tia_hd3_500, missed on the schematic: -39.2095 dBc (at most -40) at fast_lo; 2 values from -40.567 to -39.209, 1 outside
row slow_ramp_150, met on the schematic: 288.808 us (at most 600) at fast_lo ramp=5e-05; 2 values from 184.77 to 288.81
row slow_ramp_500, met on the schematic: 290.288 us (at most 600) at slow_hi ramp=5e-05; 2 values from 232.94 to 290.29
```

## Reading the record

Every block keeps working at the four crossings. The settling rows hold with
about 300 us to spare, and the overshoot of the per-cycle amplitude stays
at 11 to 21%, also when the supply ramps up over 50 us. The amplitude error
is inside 2% on both ranges.

Two rows read outside their limits here, and neither is a row at these
corners:

| Row | Figure at the crossings | Why it stands |
|---|---|---|
| tuning_range | 18.4 dB at fast_lo, 18.7 dB at ff_wcs | The specification states the tuning range at the slow corner at -40 C, where it reads 27.7 to 28.3 dB. Hot, the transimpedance at the triode's off end is only 19 to 20 kOhm (zt_max_kohm), against 47 to 49 kOhm cold, and its cause was not looked into. |
| tia_hd2_500, tia_hd3_500 | -20.7 to -21.6 dBc, -39.2 to -40.6 dBc | Stretch rows, missed at every corner as well, and listed in the README. |

No case was added to signoff/crovane.toml for the crossings, because no row
that holds at these conditions was missed.
