* Crovane TIA loop gain, feedthrough loop and oscillator loop phase over VCTRL
.param c0=1p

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

* TIA with its op-amp loop opened between OUT and FB
xtia vdd 0 sense out tiaout vtia vctrl ib_tia crovane_tia
vinj tiaout out dc 0 ac 0
iinj 0 tiaout dc 0 ac 0

* Driver, opened at its input for the outer loops. This source's plus side is
* the TIA's, so its Middlebrook ratios are taken the other way round.
vdrv tiaout drvin dc 0 ac 0
idrv 0 drvin dc 0 ac 0
xdriver vdd 0 drvin bias drive sense crovane_driver
xservo vdd 0 drive vcm bias ib_servo crovane_servo
xroute bias 0 cparasitic c=30f

* resonator with its pads, and the detector gate on DRIVE
rm drive m1 40k
lm m1 m2 1.27
cm m2 sense 19.9f
c0 drive sense {c0}
cpd drive 0 2p
cps sense 0 2p
cdet drive 0 0.1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* VCTRL points, a few low ones and then relative to EDGE
op
let edge_op = v(xint.edge)
set opplot = $curplot
setplot const
let edge = {$opplot}.edge_op
print edge
let points = vector(13)
let points[0] = 0.15
let points[1] = 0.5
let points[2] = edge - 0.6
let points[3] = edge - 0.5
let points[4] = edge - 0.4
let points[5] = edge - 0.3
let points[6] = edge - 0.25
let points[7] = edge - 0.2
let points[8] = edge - 0.15
let points[9] = edge - 0.1
let points[10] = edge - 0.05
let points[11] = edge
let points[12] = edge + 0.1
let index = 0
while index < length(points)
  let vc = points[index]
  alter vctl dc = $&vc
  let tag = floor(vc*1000+0.5)

  * op-amp loop, with everything in place
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 20 2meg 1g
  let tv = -v(out)/v(tiaout)
  set vplot = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 20 2meg 1g
  let ti = i(vinj)/(1 - i(vinj))
  let tloop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  set aplot = $curplot
  alter iinj ac = 0

  * oscillator loop, opened at the driver input
  alter vdrv ac = 1
  ac lin 301 0.985meg 1.007meg
  let tv = -v(tiaout)/v(drvin)
  set vplot = $curplot
  alter vdrv ac = 0
  alter idrv ac = 1
  ac lin 301 0.985meg 1.007meg
  let ti = -i(vdrv)/(1 + i(vdrv))
  let tosc = -({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  set oplot = $curplot

  * feedthrough loop, motional branch removed
  alter rm = 1e15
  alter idrv ac = 0
  alter vdrv ac = 1
  ac dec 20 100k 100meg
  let tv = -v(tiaout)/v(drvin)
  set vplot = $curplot
  alter vdrv ac = 0
  alter idrv ac = 1
  ac dec 20 100k 100meg
  let ti = -i(vdrv)/(1 + i(vdrv))
  let tft = -({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  alter idrv ac = 0
  alter rm = 40k

  wrdata tia_ft_{$&tag}.dat tft
  setplot $aplot
  wrdata tia_loop_{$&tag}.dat tloop
  setplot $oplot
  wrdata tia_osc_{$&tag}.dat tosc
  setplot const
  let index = index + 1
end
.endc
.end
