* Crovane 150 mV loop started near balance, one mismatch sample a run
.include ../cells/crovane.spice
.include resonator.spice
.param vbal=1.186

* supply and reference settled; RANGE low
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
vref refsrc 0 2.0
rref refsrc ref 1k
rrange range 0 1k

* The resonator starts at about 150 mV and VCTRL at the typical balance, so
* 400 us covers the amplitude loop's own settling from there.
xres drive sense 0 resonator kick=30
xdut vdd 0 ref range sense drive crovane
.ic v(xdut.vctrl)={vbal} v(xdut.xintegrator.z)={vbal}

.control
set num_threads=1
save v(drive) v(xdut.tiaout) v(xdut.vctrl) i(vsup)
tran 5n 400u 0 10n
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(drive) v(xdut.tiaout) v(xdut.vctrl) i(vsup)
.endc
.end
