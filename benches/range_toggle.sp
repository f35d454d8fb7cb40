* Crovane closed loop: RANGE raised and lowered while running
.include ../cells/crovane.spice
.include resonator.spice
.param c0=1p rm=40k tstop=1000u
.csparam tstop={tstop}

* Supply and reference settled from t = 0, the resonator kicked to about the
* 150 mV level. RANGE is driven through 1 kOhm: high at 300 us, low at 600 us.
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
vref refsrc 0 2.0
rref refsrc ref 1k
vrange rangesrc 0 pwl(0 0 300u 0 301u {vdd} 600u {vdd} 601u 0)
rrange rangesrc range 1k

xres drive sense 0 resonator c0={c0} rm={rm} kick=30
xdut vdd 0 ref range sense drive crovane

.control
set num_threads=1
save v(drive) v(xdut.vctrl) v(range) i(vsup)
tran 5n $&tstop 0 10n
set wr_singlescale
set wr_vecnames
wrdata toggle.dat v(drive) v(xdut.vctrl) v(range) i(vsup)
.endc
.end
