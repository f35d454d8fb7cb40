* Crovane detector alone: HOLD against REPL with DRIVE at the 150 mV setpoint
.param vcm=1.29 setpoint=0.15

vsup vdd 0 {vdd}

* DRIVE on the servo's DC level, which is VCM at tap 26 of the ladder, with a
* 1 MHz tone of exactly the setpoint. VSET at tap 29, RANGE low.
vdrive drive 0 dc {vcm} sin({vcm} {setpoint} 1meg)
vset vset 0 {vcm + setpoint}
vrange range 0 0

* bias from the bias cell's PMOS mirror
ibias vdd ib dc 100n

xdet vdd 0 drive vset range hold repl ib crovane_detector

* the top level's estimated HOLD wire
xw5 hold 0 cparasitic c=10f

.control
set num_threads=1
save v(hold) v(repl)
tran 5n 60u 0 5n
set wr_singlescale
set wr_vecnames
wrdata detector.dat v(hold) v(repl)
.endc
.end
