* Crovane amplitude loop opened: 20% drive steps into detector and integrator
.param amp=0.150 dir=1 tstep=150u vpre=0.80
vsup vdd 0 {vdd}
vref refsrc 0 2.0
rref refsrc ref 1k
rrange range 0 1k
xladder vdd 0 ref range vtia vcm vset crovane_ladder
xbias vdd 0 ib_tia ib_servo ib_det ib_int crovane_bias
rservo ib_servo 0 5meg

* Drive generator through 1 kOhm into the pad. The step lands on a zero
* crossing of the 1 MHz carrier, so it adds no DC kick.
bgen gen 0 v = 1.30 + {amp}*(1 + 0.2*{dir}*(time > {tstep}))*sin(6.283185307e6*time)
rgen gen drive 1k
cpd drive 0 2p

xdetector vdd 0 drive vset range hold repl ib_det crovane_detector
xintegrator vdd 0 repl hold vctrl vtia range ib_int crovane_integrator

* VCTRL's load is the TIA's triode gate; the TIA sits at its own DC point
xtia vdd 0 sense tiaout tiaout vtia vctrl ib_tia crovane_tia
cps sense 0 2p

* VCTRL preset mid-swing
.ic v(vctrl)={vpre} v(xintegrator.z)={vpre}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vctrl) v(hold) v(repl)
tran 5n 250u 0 10n
wrdata up.dat v(vctrl) v(hold) v(repl)
alterparam dir=-1
reset
tran 5n 250u 0 10n
wrdata down.dat v(vctrl) v(hold) v(repl)
.endc
.end
