* Crovane model fit: oscillator loop gain at fs, its feedthrough share and VCTRL's load

vsup vdd 0 {vdd}
vref refsrc 0 2.0
rref refsrc ref 1k
rrange range 0 1k
xladder vdd 0 ref range vtia vcm vset crovane_ladder
xbias vdd 0 ib_tia ib_servo ib_det ib_int crovane_bias
rdet ib_det 0 5meg
rint ib_int 0 5meg

* VCTRL from a bench source through the integrator's own source resistance
vctl ctlsrc 0 dc 1.0 ac 0
rctl ctlsrc vctrl 6meg

* TIA and driver, the loop opened at the driver input. This source's plus side
* is the TIA's, so its Middlebrook ratios are taken the other way round.
xtia vdd 0 sense tiaout tiaout vtia vctrl ib_tia crovane_tia
vdrv tiaout drvin dc 0 ac 0
idrv 0 drvin dc 0 ac 0
xdriver vdd 0 drvin bias drive sense crovane_driver
xservo vdd 0 drive vcm bias ib_servo crovane_servo

* resonator with its pads, and the detector gate on DRIVE
rm drive m1 40k
lm m1 m2 1.27
cm m2 sense 19.9f
c0 drive sense 1p
cpd drive 0 2p
cps sense 0 2p
cdet drive 0 0.1p

* the top level's estimated wire loads
xw1 sense 0 cparasitic c=60f
xw2 drive 0 cparasitic c=60f
xw3 tiaout 0 cparasitic c=40f
xw4 vctrl 0 cparasitic c=20f
xw6 vtia 0 cparasitic c=30f
xw7 bias 0 cparasitic c=30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* oscillator loop at fs over VCTRL, voltage then current injection
foreach v 0.20 0.40 0.60 0.80 0.95 1.05 1.15 1.25 1.35 1.45 1.60 1.75 1.95
  alter vctl dc = $v
  let tag = floor($v*1000+0.5)
  alter vdrv ac = 1
  ac lin 3 1.00016meg 1.00216meg
  let tv = -v(tiaout)/v(drvin)
  let ad = v(drive)/v(drvin)
  set vplot = $curplot
  alter vdrv ac = 0
  alter idrv ac = 1
  ac lin 3 1.00016meg 1.00216meg
  let ti = -i(vdrv)/(1 + i(vdrv))
  let tosc = -({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let ad = {$vplot}.ad
  wrdata model_osc_{$&tag}.dat tosc ad
  alter idrv ac = 0
end

* the same with the motional branch removed, which leaves the C0 feedthrough
alter vctl dc = 1.15
alter rm = 1e15
alter vdrv ac = 1
ac lin 3 1.00016meg 1.00216meg
let tv = -v(tiaout)/v(drvin)
let ad = v(drive)/v(drvin)
set vplot = $curplot
alter vdrv ac = 0
alter idrv ac = 1
ac lin 3 1.00016meg 1.00216meg
let ti = -i(vdrv)/(1 + i(vdrv))
let tosc = -({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let ad = {$vplot}.ad
wrdata model_ft_1150.dat tosc ad
alter idrv ac = 0
alter rm = 40k

* VCTRL node behind the 6 MOhm, for the triode gate's load
foreach v 0.60 1.15 1.60
  alter vctl dc = $v
  let tag = floor($v*1000+0.5)
  alter vctl ac = 1
  ac dec 10 3k 30k
  let hctl = v(vctrl)/v(ctlsrc)
  wrdata model_ctl_{$&tag}.dat hctl
  alter vctl ac = 0
end
.endc
.end
