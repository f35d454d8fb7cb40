* Crovane closed loop, 150 mV range: VDD lost for 20 us while REF stays up
.include ../cells/crovane.spice
.include resonator.spice
.param c0=1p rm=40k tstop=800u
.csparam tstop={tstop}

* The loop starts settled near 150 mV. VDD falls in 1 us at 200 us, stays at
* 0 V for 20 us and returns in 1 us, while REF holds 2.0 V throughout.
vsup vsrc 0 pwl(0 {vdd} 200u {vdd} 201u 0 221u 0 222u {vdd})
rsup vsrc vdd 1
vref refsrc 0 2.0
rref refsrc ref 1k
rrange range 0 1k

xres drive sense 0 resonator c0={c0} rm={rm} kick=30
xdut vdd 0 ref range sense drive crovane

.control
set num_threads=1
save v(drive) v(xdut.vctrl) v(xdut.hold) v(xdut.repl) v(xdut.xintegrator.arm) v(xdut.xintegrator.z) i(vsup)
tran 5n $&tstop 0 10n
set wr_singlescale
set wr_vecnames
wrdata dropout.dat v(drive) v(xdut.vctrl) v(xdut.hold) v(xdut.repl) v(xdut.xintegrator.arm) v(xdut.xintegrator.z) i(vsup)
.endc
.end
