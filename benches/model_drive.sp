* Crovane model fit: detector transfer on the driver's own waveform, loop opened at the resonator

* The run script sets range (0 or 1), vbal and the tone levels a1 to a4.
.param t1=30u tp=25u
vsup vdd 0 {vdd}
vref refsrc 0 2.0
rref refsrc ref 1k
vrange rangesrc 0 {range*vdd}
rrange rangesrc range 1k
xladder vdd 0 ref range vtia vcm vset crovane_ladder
xbias vdd 0 ib_tia ib_servo ib_det ib_int crovane_bias
rint ib_int 0 5meg

* VCTRL held at the balance that the loop-gain fit predicts, through 6 MOhm
vctl ctlsrc 0 {vbal}
rctl ctlsrc vctrl 6meg

xtia vdd 0 sense tiaout tiaout vtia vctrl ib_tia crovane_tia
xdriver vdd 0 tiaout bias drive sense crovane_driver
xservo vdd 0 drive vcm bias ib_servo crovane_servo
xdetector vdd 0 drive vset range hold repl ib_det crovane_detector

* The motional branch at series resonance is Rm alone, so a bench tone behind
* Rm stands for DRIVE there, and DRIVE carries an Rm of its own to ground. Each
* Rm is in series with an LC tuned to fs at a Q of 10, so the branches pass the
* fundamental only, as the motional branch does, keep SENSE's DC and settle
* within 10 us. Without the series C, 50 uA of DC through Rm moves the triode
* off its working point. The tone steps up through four plateaus.
vlevel level 0 pwl(0 {a1} {t1} {a1} {t1+1u} {a2} {t1+tp} {a2} {t1+tp+1u} {a3}
+ {t1+2*tp} {a3} {t1+2*tp+1u} {a4})
btone tone 0 v = v(level)*sin(2*pi*1.00116e6*time)
rm tone tone1 40k
lm tone1 tone2 63.59m
cm tone2 sense 397.4f
rload drive load1 40k
lload load1 load2 63.59m
cload load2 0 397.4f
c0 drive sense 1p
cpd drive 0 2p
cps sense 0 2p

* the top level's estimated wire loads
xw1 sense 0 cparasitic c=60f
xw2 drive 0 cparasitic c=60f
xw3 tiaout 0 cparasitic c=40f
xw4 vctrl 0 cparasitic c=20f
xw5 hold 0 cparasitic c=10f
xw6 vtia 0 cparasitic c=30f
xw7 bias 0 cparasitic c=30f

.control
set num_threads=1
save v(drive) v(tone) v(hold) v(repl) v(vcm)
tran 5n 105u 0 10n
set wr_singlescale
set wr_vecnames
wrdata drive.dat v(drive) v(tone) v(hold) v(repl) v(vcm)
.endc
.end
