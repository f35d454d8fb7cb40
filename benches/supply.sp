* Crovane settled amplitude at 3.0 and 3.6 V on both ranges, as the integrator's balance
.include ../cells/crovane.spice
.param fs=1.00116meg vs=3.0 rng=0 vbal=1.204 gain=1.11 setpoint=0.150 tswitch=100u tstop=150u
.csparam tstop={tstop}

vsup vsrc 0 {vs}
rsup vsrc vdd 1
vref refsrc 0 2.0
rref refsrc ref 1k
vrange rngsrc 0 {rng*vs}
rrange rngsrc range 1k

* Loop opened at the resonator, as in the setpoint bench: a tone behind Rm
* at 3% under, then 3% over the setpoint, and DRIVE loaded by Rm. The
* first level is longer than the setpoint bench's, because the 500 mV range's
* distortion moves DRIVE's mean further and the servo takes longer to follow.
vlevel level 0 pwl(0 {0.97*setpoint/gain} {tswitch} {0.97*setpoint/gain} {tswitch+1u} {1.03*setpoint/gain})
btone tone 0 v = v(level)*sin(2*pi*fs*time)
rm tone tone1 40k
lm tone1 tone2 63.59m
cm tone2 sense 397.4f
rload drive load1 40k
lload load1 load2 63.59m
cload load2 0 397.4f
c0 drive sense 1p
cpd drive 0 2p
cps sense 0 2p

xdut vdd 0 ref range sense drive crovane

* integrator's current into held z and VCTRL
vz xdut.xintegrator.z 0 {vbal}
vctl ctlsrc 0 {vbal}
rctl ctlsrc xdut.vctrl 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive) i(vz) i(vctl)

tran 5n $&tstop 0 10n
let iint = i(vz) + i(vctl)
wrdata balance150_lo.dat v(drive) iint

alterparam vs=3.6
reset
tran 5n $&tstop 0 10n
let iint = i(vz) + i(vctl)
wrdata balance150_hi.dat v(drive) iint

alterparam rng=1
alterparam setpoint=0.5
alterparam vbal=1.231
alterparam gain=1.31
reset
tran 5n $&tstop 0 10n
let iint = i(vz) + i(vctl)
wrdata balance500_hi.dat v(drive) iint

alterparam vs=3.0
reset
tran 5n $&tstop 0 10n
let iint = i(vz) + i(vctl)
wrdata balance500_lo.dat v(drive) iint
.endc
.end
