* Crovane in-loop transimpedance at 1 MHz over the control range
vsup vdd 0 {vdd}
vref refsrc 0 2.0
rref refsrc ref 1k
rrange range 0 1k
xladder vdd 0 ref range vtia vcm vset crovane_ladder
xbias vdd 0 ib_tia ib_servo ib_det ib_int crovane_bias
rdet ib_det 0 5meg

* The integrator is here only for EDGE, its diode copy of the triode, so the
* sweep can be set from the triode's own turn-on edge at each corner.
* HOLD sits 100 mV below REPL, as with no signal, because with both inputs equal
* the fast path's arming latch has no definite state and the operating point fails.
vrepl repl 0 0.7
vhold hold 0 0.6
xint vdd 0 repl hold intout vtia range ib_int crovane_integrator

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

* VCTRL points, a few low ones and then relative to EDGE
op
let edge_op = v(xint.edge)
set opplot = $curplot
setplot const
let edge = {$opplot}.edge_op
print edge
let vc = vector(14)
let vc[0] = 0.15
let vc[1] = 0.3
let vc[2] = 0.5
let vc[3] = edge - 0.6
let vc[4] = edge - 0.5
let vc[5] = edge - 0.4
let vc[6] = edge - 0.3
let vc[7] = edge - 0.25
let vc[8] = edge - 0.2
let vc[9] = edge - 0.15
let vc[10] = edge - 0.1
let vc[11] = edge - 0.05
let vc[12] = edge
let vc[13] = edge + 0.1
let zt = vector(14)
let k = 0
while k < 14
  let level = vc[k]
  alter vctl dc = $&level
  ac lin 3 0.99meg 1.01meg
  let zmag = mag(v(tiaout))
  meas ac ztk find zmag at=1meg
  set acplot = $curplot
  setplot const
  let zt[k] = {$acplot}.ztk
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
