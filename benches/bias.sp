crovane bias start-up from a 1 us supply ramp

* supply
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 10

xbias vdd 0 ib_tia ib_servo ib_det ib_int crovane_bias

* wires to the blocks
xwire_tia ib_tia 0 cparasitic c=100f
xwire_servo ib_servo 0 cparasitic c=100f
xwire_det ib_det 0 cparasitic c=100f
xwire_int ib_int 0 cparasitic c=100f

* IBIAS inputs of the blocks
vib_tia ib_tia tia_in 0
xload_tia tia_in tia_in 0 0 sg13_hv_nmos w=2u l=4u ng=1
vib_servo ib_servo servo_in 0
xload_servo servo_in servo_in 0 0 sg13_hv_nmos w=1u l=10u ng=1
vib_det ib_det det_in 0
xload_det det_in det_in 0 0 sg13_hv_nmos w=1u l=10u ng=1
vib_int ib_int int_in 0
xload_int int_in int_in 0 0 sg13_hv_nmos w=1u l=10u ng=1

.control
set num_threads=1
save vsup#branch vib_tia#branch vib_servo#branch vib_det#branch vib_int#branch
tran 20n 60u

* A run that stops short must print nothing, because avg over an empty window
* reads 0.
let end_time = time[length(time) - 1]
if end_time > 59.9e-6
  let tia_ua = 1e6 * i(vib_tia)
  let servo_ua = 1e6 * i(vib_servo)
  let det_ua = 1e6 * i(vib_det)
  let int_ua = 1e6 * i(vib_int)
  let vdd_ua = -1e6 * i(vsup)
  meas tran ib_tia_ua avg tia_ua from=50u to=60u
  meas tran ib_servo_ua avg servo_ua from=50u to=60u
  meas tran ib_det_ua avg det_ua from=50u to=60u
  meas tran ib_int_ua avg int_ua from=50u to=60u
  meas tran idd_bias_ua avg vdd_ua from=50u to=60u

  set wr_singlescale
  set wr_vecnames
  wrdata bias.dat i(vib_tia) i(vib_servo) i(vib_det) i(vib_int)
else
  echo error: transient stopped at $&end_time s
end
.endc

.end
