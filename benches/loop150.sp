* Crovane closed loop, 150 mV range, from the supply ramp
.include ../cells/crovane.spice
.include resonator.spice
.param ramp=1u c0=1p rm=40k kick=0 settled=0 tstop=700u
.csparam tstop={tstop}

* Supply and reference ramp together, 1 us unless a row sets ramp; RANGE low.
* With settled=1 both sit at their final level from t = 0, and the resonator
* starts from KICK on its motional capacitor alone.
vsup vsrc 0 pwl(0 {settled*vdd} {ramp} {vdd})
rsup vsrc vdd 1
vref refsrc 0 pwl(0 {settled*2.0} {ramp} 2.0)
rref refsrc ref 1k
rrange range 0 1k

xres drive sense 0 resonator c0={c0} rm={rm} kick={kick}
xdut vdd 0 ref range sense drive crovane

.control
set num_threads=1
save v(drive) v(xdut.tiaout) v(xdut.vctrl) i(vsup)
tran 5n $&tstop 0 10n
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(drive) v(xdut.tiaout) v(xdut.vctrl) i(vsup)
.endc
.end
