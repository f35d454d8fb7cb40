* Crovane 500 mV loop: setpoint stepped up and back by about 4% after settling
.include ../cells/crovane.spice
.include resonator.spice
.param vbal=1.175 tup=300u tdown=550u tstop=800u
.csparam tstop={tstop}

vsup vsrc 0 {vdd}
rsup vsrc vdd 1
vref refsrc 0 2.0
rref refsrc ref 1k
rrange vsrc range 1k

* Setpoint step. Currents through 1 MOhm into the 500 mV tap and out of VCM
* move VSET by about 20 mV and leave VCM where it was (1.48 uA in, 0.39 uA
* out on the 4.94 kOhm units); each source rests at its tap's own level.
vup up 0 pwl(0 1.816 {tup} 1.816 {tup+1u} 3.296 {tdown} 3.296 {tdown+1u} 1.816)
rup up xdut.xladder.set500 1meg
vdown down 0 pwl(0 1.293 {tup} 1.293 {tup+1u} 0.908 {tdown} 0.908 {tdown+1u} 1.293)
rdown down xdut.vcm 1meg

xres drive sense 0 resonator kick=100
xdut vdd 0 ref range sense drive crovane
* VCTRL and Cint start at vbal, which each row sets to its corner's balance,
* since Cint would otherwise still be settling at the first step
.ic v(xdut.vctrl)={vbal} v(xdut.xintegrator.z)={vbal}

.control
set num_threads=1
save v(drive) v(xdut.vctrl)
tran 5n $&tstop 0 10n
set wr_singlescale
set wr_vecnames
wrdata step.dat v(drive) v(xdut.vctrl)
.endc
.end
