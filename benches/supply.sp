* Crovane settled amplitude at 3.0 and 3.6 V on both ranges
.include ../cells/crovane.spice
.include resonator.spice
.param vbal=1.18 vs=3.0 rng=0 kick=30

vsup vsrc 0 {vs}
rsup vsrc vdd 1
vref refsrc 0 2.0
rref refsrc ref 1k
vrange rngsrc 0 {rng*vs}
rrange rngsrc range 1k

* Each run starts near balance (resonator charged, VCTRL preset) and is long
* enough for the amplitude loop to settle from there.
xres drive sense 0 resonator kick={kick}
xdut vdd 0 ref range sense drive crovane
.ic v(xdut.vctrl)={vbal} v(xdut.xintegrator.z)={vbal}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive) v(xdut.tiaout) v(xdut.vctrl) i(vsup)

tran 5n 400u 0 10n
wrdata loop150_lo.dat v(drive) v(xdut.tiaout) v(xdut.vctrl) i(vsup)

alterparam vs=3.6
reset
tran 5n 400u 0 10n
wrdata loop150_hi.dat v(drive) v(xdut.tiaout) v(xdut.vctrl) i(vsup)

alterparam rng=1
alterparam kick=100
reset
tran 5n 400u 0 10n
wrdata loop500_hi.dat v(drive) v(xdut.tiaout) v(xdut.vctrl) i(vsup)

alterparam vs=3.0
reset
tran 5n 400u 0 10n
wrdata loop500_lo.dat v(drive) v(xdut.tiaout) v(xdut.vctrl) i(vsup)
.endc
.end
