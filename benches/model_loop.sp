* Crovane model check: the whole loop started near the model's balance

* The run script sets range (0 or 1), kick (the motional capacitor's start
* voltage, Q times the amplitude), vbal for VCTRL and zbal for Cint.
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
vref refsrc 0 2.0
rref refsrc ref 1k
vrange rangesrc 0 {range*vdd}
rrange rangesrc range 1k

xres drive sense 0 resonator kick={kick}
xdut vdd 0 ref range sense drive crovane
.ic v(xdut.vctrl)={vbal} v(xdut.xintegrator.z)={zbal}

.control
set num_threads=1
save v(drive) v(xdut.vctrl) i(vsup)
tran 5n 400u 0 10n
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(drive) v(xdut.vctrl) i(vsup)
.endc
.end
