* Crovane 150 mV setpoint as the integrator's balance, one mismatch sample a run
.include ../cells/crovane.spice
.param fs=1.00116meg vbal=1.204 gain=1.11 alow=0.1455 ahigh=0.1545 tswitch=80u tstop=120u
.csparam tstop={tstop}

* supply and reference settled; RANGE low
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
vref refsrc 0 2.0
rref refsrc ref 1k
rrange range 0 1k

* The loop is opened at the resonator. At series resonance the motional branch
* is Rm alone, so a bench tone behind Rm stands for DRIVE there, and DRIVE
* carries an Rm of its own to ground. Each Rm is in series with an LC tuned to
* fs at a Q of 10, so the branches pass the fundamental only and keep SENSE's
* DC. The tone steps from alow to ahigh at tswitch, both scaled by gain, the
* drive's gain at vbal.
vlevel level 0 pwl(0 {alow/gain} {tswitch} {alow/gain} {tswitch+1u} {ahigh/gain})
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

* Cint's top plate is held at vbal and VCTRL through 1 MOhm, which leaves the
* triode gate's bootstrap mostly free at fs. The integrator's current is the
* sum of both holding currents, and it is zero where the loop would settle.
vz xdut.xintegrator.z 0 {vbal}
vctl ctlsrc 0 {vbal}
rctl ctlsrc xdut.vctrl 1meg

.control
set num_threads=1
save v(drive) i(vz) i(vctl)
tran 5n $&tstop 0 10n
let iint = i(vz) + i(vctl)
set wr_singlescale
set wr_vecnames
wrdata balance.dat v(drive) iint
.endc
.end
