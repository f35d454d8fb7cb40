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
tia_loop slow_hi: pm_deg=69.177, pm_point_v=0.8, pm_crossover_hz=6.1368e+06, ft_gain=0.28541, ft_point_v=1.4, phase_fs_deg=-48.611, phase_point_v=1.4, phase_bal_deg=-7.8794, balance_v=1.0798
tia_loop fast_lo: pm_deg=58.92, pm_point_v=1.05, pm_crossover_hz=5.6274e+06, ft_gain=0.39658, ft_point_v=1.4, phase_fs_deg=-1.9014, phase_point_v=1.4, phase_bal_deg=3.8675, balance_v=1.3192
tia_loop ss_bcs: pm_deg=61.251, pm_point_v=0.8, pm_crossover_hz=7.0329e+06, ft_gain=0.50826, ft_point_v=1.4, phase_fs_deg=-22.254, phase_point_v=1.4, phase_bal_deg=7.7555, balance_v=1.1029
tia_loop ff_wcs: pm_deg=66.302, pm_point_v=1, pm_crossover_hz=4.9153e+06, ft_gain=0.22157, ft_point_v=1.4, phase_fs_deg=-22.307, phase_point_v=1.4, phase_bal_deg=-12.155, balance_v=1.2826
servo_loop slow_hi: pm_deg=82.159, pm_point_v=1.3, pm_crossover_hz=3558.3, servo_settle_us=11.186
servo_loop fast_lo: pm_deg=87.446, pm_point_v=1.3, pm_crossover_hz=2842.5, servo_settle_us=6.0396
servo_loop ss_bcs: pm_deg=85.117, pm_point_v=1.3, pm_crossover_hz=4166, servo_settle_us=9.1302
servo_loop ff_wcs: pm_deg=85.956, pm_point_v=1.3, pm_crossover_hz=2476.9, servo_settle_us=7.7877
bias slow_hi: ib_tia_ua=1.7766, ib_servo_ua=0.17767, ib_det_ua=0.089456, ib_int_ua=0.17767, idd_bias_ua=3.996, start_us=2.1805
bias fast_lo: ib_tia_ua=2.4369, ib_servo_ua=0.24372, ib_det_ua=0.12281, ib_int_ua=0.24372, idd_bias_ua=5.4989, start_us=2.2144
bias ss_bcs: ib_tia_ua=2.1139, ib_servo_ua=0.21141, ib_det_ua=0.10646, ib_int_ua=0.21141, idd_bias_ua=4.7549, start_us=2.271
bias ff_wcs: ib_tia_ua=1.9768, ib_servo_ua=0.1977, ib_det_ua=0.099608, ib_int_ua=0.1977, idd_bias_ua=4.5226, start_us=2.2984
tia_ac slow_hi: ztk=1904.9..41670, zt_max_kohm=41.67, zt_min_kohm=1.9049, tuning_db=26.799
tia_ac fast_lo: ztk=2288..17638, zt_max_kohm=17.638, zt_min_kohm=2.288, tuning_db=17.74
tia_ac ss_bcs: ztk=1879.6..38517, zt_max_kohm=38.517, zt_min_kohm=1.8796, tuning_db=26.232
tia_ac ff_wcs: ztk=2328.2..19248, zt_max_kohm=19.248, zt_min_kohm=2.3282, tuning_db=18.347
row step_response_up, met on the schematic: 59.2936 mV (at least 5) at ff_wcs; 4 values from 59.294 to 105.66
row step_response_down, met on the schematic: 64.2783 mV (at least 5) at fast_lo; 4 values from 64.278 to 118.4
row tia_phase_margin, met on the schematic: 58.9205 deg (at least 55) at fast_lo; 4 values from 58.92 to 69.177
row servo_phase_margin, met on the schematic: 82.1589 deg (at least 45) at slow_hi; 4 values from 82.159 to 87.446
row bias_startup, met on the schematic: 2.29845 us (at most 20) at ff_wcs; 4 values from 2.1805 to 2.2984
row tuning_range, missed on the schematic: 17.73952 dB (at least 20) at fast_lo; 4 values from 17.74 to 26.799, 2 outside
loop150 slow_hi: amp_err_pct=2.3944, fund_mv=153.59, pos_exc_mv=154.91, half_pp_mv=153.82, drive_hd2_pct=4.4966, osc_freq_hz=9.9936e+05, freq_err_pct=-0.17954, settle_us=245.69, overshoot_pct=15.849, idd_ua=260.29
loop150 fast_lo: amp_err_pct=-5.15, fund_mv=142.28, pos_exc_mv=142.54, half_pp_mv=142.38, drive_hd2_pct=3.994, osc_freq_hz=1e+06, freq_err_pct=-0.11329, settle_us=144.25, overshoot_pct=6.9318, idd_ua=270.99
loop500 slow_hi: amp_err_pct=1.7329, fund_mv=508.67, pos_exc_mv=526.58, half_pp_mv=519.21, drive_hd2_pct=13.947, osc_freq_hz=9.9928e+05, freq_err_pct=-0.18727, settle_us=371.94, overshoot_pct=25.213, idd_ua=260.93, hd2_dbc=-18.365, hd3_dbc=-34.016
loop500 fast_lo: amp_err_pct=0.15485, fund_mv=500.77, pos_exc_mv=503.53, half_pp_mv=507.21, drive_hd2_pct=12.854, osc_freq_hz=9.9998e+05, freq_err_pct=-0.11819, settle_us=291.33, overshoot_pct=15.653, idd_ua=271.64, hd2_dbc=-18.918, hd3_dbc=-32.909
loop150 slow_hi ramp=5e-05: amp_err_pct=2.4507, fund_mv=153.68, pos_exc_mv=154.99, half_pp_mv=153.9, drive_hd2_pct=4.4971, osc_freq_hz=9.9937e+05, freq_err_pct=-0.17843, settle_us=284.25, overshoot_pct=20.623, idd_ua=260.29
loop150 fast_lo ramp=5e-05: amp_err_pct=-5.1928, fund_mv=142.21, pos_exc_mv=142.45, half_pp_mv=142.34, drive_hd2_pct=3.9927, osc_freq_hz=1e+06, freq_err_pct=-0.1133, settle_us=129.27, overshoot_pct=7.7823, idd_ua=270.99
loop500 slow_hi ramp=5e-05: amp_err_pct=1.7818, fund_mv=508.91, pos_exc_mv=526.84, half_pp_mv=519.45, drive_hd2_pct=13.949, osc_freq_hz=9.993e+05, freq_err_pct=-0.18533, settle_us=381.47, overshoot_pct=27.19, idd_ua=260.92, hd2_dbc=-18.365, hd3_dbc=-34.008
loop500 fast_lo ramp=5e-05: amp_err_pct=0.15561, fund_mv=500.78, pos_exc_mv=503.64, half_pp_mv=507.32, drive_hd2_pct=12.855, osc_freq_hz=9.9998e+05, freq_err_pct=-0.11818, settle_us=271.38, overshoot_pct=16.062, idd_ua=271.64, hd2_dbc=-18.918, hd3_dbc=-32.908
row loop_typical, met on the schematic: -5.15001 % (at least -10, at most 10) at fast_lo; 2 values from -5.15 to 2.3944
row amplitude_150, met on the schematic: -5.15001 % (at least -10, at most 10) at fast_lo; 2 values from -5.15 to 2.3944
row amplitude_500, met on the schematic: 1.7329 % (at least -10, at most 10) at slow_hi; 2 values from 0.15485 to 1.7329
row settling_150, met on the schematic: 245.685 us (at most 600) at slow_hi; 2 values from 144.25 to 245.69
row settling_500, met on the schematic: 371.935 us (at most 600) at slow_hi; 2 values from 291.33 to 371.94
row supply_current, met on the schematic: 271.641 uA (at most 300) at fast_lo; 2 values from 260.93 to 271.64
row tia_hd2_500, missed on the schematic: -18.3653 dBc (at most -40) at slow_hi; 2 values from -18.918 to -18.365, 2 outside
row tia_hd3_500, missed on the schematic: -32.909 dBc (at most -40) at fast_lo; 2 values from -34.016 to -32.909, 2 outside
row slow_ramp_150, met on the schematic: 284.251 us (at most 600) at slow_hi ramp=5e-05; 2 values from 129.27 to 284.25
row slow_ramp_500, met on the schematic: 381.469 us (at most 600) at slow_hi ramp=5e-05; 2 values from 271.38 to 381.47
```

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
