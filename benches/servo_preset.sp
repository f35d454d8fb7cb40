Crovane servo preset loop gain

* The servo is included by benches/servo_preset.py as crovane_servo_open, whose last
* two ports are the preset node and the replica follower's gate, cut apart.

vsup vdd 0 dc {vdd}

* VCM ladder tap, 1.30 V behind 40 kOhm
vvcm vcm_source 0 dc 1.3
rvcm vcm_source vcm 40k

* DRIVE behind the driver's 12 kOhm load. The source stands in for the driver at DC
* only: DRIVE falls 5 V for each volt that BIAS stands above the replica gate, through
* a 10 s lag, so the servo settles with the integrator at its working point and its
* own loop is open over the sweep.
blag lag_in 0 v = v(out) - v(xservo.replica_gate)
rlag lag_in lag 1meg
clag lag 0 10u
bdrive drive_source 0 v = 1.3 - 5*v(lag)
rdrive drive_source drive 12k

* bias block output, 200 nA with about 0.2 V of compliance below VDD
bbias vdd ibias i=200n*(1 - exp(-max(v(vdd, ibias), 0)/0.05))

* BIAS route and the driver's gate network: Rb, Cc to the TIA output, the gate itself
xroute out 0 cparasitic c=30f
xrb out gate 0 rhigh w=1u l=136u b=0
xcc tiaout gate cap_cmim w=82u l=82u
xgate gate 0 cparasitic c=0.3p
vtia tia_source 0 dc 2.0
rtia tia_source tiaout 1k

* servo, preset loop broken at the replica follower's gate
xservo vdd 0 drive vcm out ibias preset preset_gate crovane_servo_open
vinject preset_gate preset dc 0 ac 1
iinject 0 preset dc 0 ac 0

* Starting guesses near the working point. Without them ngspice's operating point
* falls back to a transient start at the slow corner and lands on a wrong solution.
.nodeset v(xservo.integrator)=1.8 v(preset)=1.8 v(out)=0.95 v(drive)=1.3
.nodeset v(xservo.filtered)=1.3 v(xservo.replica_drain)=1.3 v(xservo.replica_gate)=0.95

.control
set num_threads=1

* voltage injection
ac dec 40 100 1G
let tvoltage = -v(preset)/v(preset_gate)

* current injection
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 100 1G
let tcurrent = (1 + i(vinject))/(-i(vinject))

* Middlebrook loop gain
let tvoltage = ac1.tvoltage
let tpreset = (tvoltage*tcurrent - 1)/(tvoltage + tcurrent + 2)
set wr_singlescale
set wr_vecnames
wrdata servo_preset_1300.dat tpreset

.endc

.end
