* Crovane 150 mV loop with VDD stepped up by dv and back, centred on the corner's supply
.include ../cells/crovane.spice
.include resonator.spice
.param vbal=1.186 dv=0.6

vsup vsrc 0 pwl(0 {vdd-dv/2} 500u {vdd-dv/2} 501u {vdd+dv/2} 800u {vdd+dv/2} 801u {vdd-dv/2})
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
