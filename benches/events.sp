* Crovane 150 mV loop through supply and RANGE events
.include ../cells/crovane.spice
.include resonator.spice
.param ramp=1u tvdd=0 refearly=0 tloss=1 tup=1 tdown=2 tstop=1m
.csparam tstop={tstop}

* VDD ramps at tvdd, drops to 0 for 20 us at tloss and returns, with 1 us edges.
* REF ramps with VDD, or is up from t = 0 with refearly=1, and stays up through a loss.
vsup vsrc 0 pwl(0 0 {tvdd+1n} 0 {tvdd+ramp} {vdd} {tloss} {vdd} {tloss+1u} 0 {tloss+21u} 0 {tloss+22u} {vdd})
rsup vsrc vdd 1
vref refsrc 0 pwl(0 {refearly*2.0} {tvdd+1n} {refearly*2.0} {tvdd+ramp} 2.0)
rref refsrc ref 1k

* RANGE low (150 mV), raised at tup and lowered at tdown
vrange rangesrc 0 pwl(0 0 {tup} 0 {tup+100n} {vdd} {tdown} {vdd} {tdown+100n} 0)
rrange rangesrc range 1k

xres drive sense 0 resonator
xdut vdd 0 ref range sense drive crovane

.control
set num_threads=1
save v(drive) v(vdd) v(range) v(xdut.vctrl)
tran 5n $&tstop 0 10n
set wr_singlescale
set wr_vecnames
wrdata events.dat v(drive) v(vdd) v(range) v(xdut.vctrl)
.endc
.end
