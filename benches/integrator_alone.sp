* Crovane integrator alone: unity-gain frequency of the input pair into Cint, both ranges

vsup vdd 0 {vdd}

* VTIA from the 2.0 V reference, through its 1 kOhm and the ladder's strap
vref refsrc 0 2.0
rref refsrc vtia 1.08k

* IB_INT from the bias cell, 200 nA with about 0.2 V of compliance below VDD
bbias vdd ib i=200n*(1 - exp(-max(v(vdd, ib), 0)/0.05))

* RANGE low (150 mV range) while vsel is 0, at VDD (500 mV range) while it is 1
vsel sel 0 0
brange range 0 v = v(sel)*v(vdd)

* Both inputs at the detector's settled level. OUT is held 0.3 V below EDGE, where VCTRL
* balances in the loop, through 1 GH, which is a short at DC and open at the frequencies swept.
vinp inp 0 dc 0.7 ac 1
vinn inn 0 dc 0.7
bhold hold 0 v = v(xdut.edge) - 0.3
lhold hold out 1g

xdut vdd 0 inp inn out vtia range ib crovane_integrator

.control
set num_threads=1
op
let out_v = v(out)
let edge_v = v(xdut.edge)
let out_na = 1e9*i(lhold)
print out_v edge_v out_na

* 150 mV range, then 500 mV range
ac dec 40 10 1meg
let gain = mag(v(xdut.z)/(v(inp) - v(inn)))
meas ac ugf_hz when gain=1 fall=1
let ugf_khz = ugf_hz/1000
print ugf_khz
alter vsel dc = 1
ac dec 40 10 1meg
let gain = mag(v(xdut.z)/(v(inp) - v(inn)))
meas ac ugf500_hz when gain=1 fall=1
let ugf500_khz = ugf500_hz/1000
print ugf500_khz
.endc
.end
