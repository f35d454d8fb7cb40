* Crovane in-loop transimpedance at 1 MHz over the control range
vsup vdd 0 {vdd}
vref refsrc 0 2.0
rref refsrc ref 1k
rrange range 0 1k
xladder vdd 0 ref range vtia vcm vset crovane_ladder
xbias vdd 0 ib_tia ib_servo ib_det ib_int crovane_bias
rdet ib_det 0 5meg
rint ib_int 0 5meg

* VCTRL from a bench source through the integrator's own source resistance
vctl ctlsrc 0 1.0
rctl ctlsrc vctrl 6meg

xtia vdd 0 sense tiaout tiaout vtia vctrl ib_tia crovane_tia
xdriver vdd 0 tiaout bias drive sense crovane_driver
xservo vdd 0 drive vcm bias ib_servo crovane_servo
xroute bias 0 cparasitic c=30f

* motional branch replaced by a bench current; C0, pads and detector load kept
iac 0 sense dc 0 ac 1
c0 drive sense 1p
cpd drive 0 2p
cps sense 0 2p
cdet drive 0 0.1p

.control
set num_threads=1
let zt = vector(14)
let vc = vector(14)
let k = 0
foreach v 0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.35 1.40
  alter vctl dc = $v
  ac lin 3 0.99meg 1.01meg
  let zmag = mag(v(tiaout))
  meas ac ztk find zmag at=1meg
  let zt[k] = ztk
  let vc[k] = $v
  let k = k + 1
end
let zt_max_kohm = vecmax(zt)/1000
let zt_min_kohm = vecmin(zt)/1000
let tuning_db = 20*log10(vecmax(zt)/vecmin(zt))
print zt_max_kohm zt_min_kohm tuning_db

* table for the datasheet plot, in a plot of its own with VCTRL as the scale
* (wrdata cannot write the constants plot that zt and vc live in)
setplot new
let vctrl = const.vc
let zt_ohm = const.zt
setscale vctrl
set wr_singlescale
set wr_vecnames
wrdata tia_zt.dat zt_ohm
.endc
.end
