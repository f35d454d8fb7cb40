* Crovane 150 mV loop with VDD stepped 3.0 -> 3.6 -> 3.0 V
.include ../cells/crovane.spice
.include resonator.spice
.param vbal=1.186

vsup vsrc 0 pwl(0 3.0 500u 3.0 501u 3.6 800u 3.6 801u 3.0)
rsup vsrc vdd 1
vref refsrc 0 2.0
rref refsrc ref 1k
rrange range 0 1k

xres drive sense 0 resonator kick=30
xdut vdd 0 ref range sense drive crovane
.ic v(xdut.vctrl)={vbal} v(xdut.xintegrator.z)={vbal}

.control
set num_threads=1
save v(drive) v(xdut.vctrl) i(vsup)
tran 5n 1100u 0 10n
set wr_singlescale
set wr_vecnames
wrdata vstep.dat v(drive) v(xdut.vctrl)
.endc
.end
