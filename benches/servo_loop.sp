Crovane servo loop gain and start-up

* supply and bench reference
vsup vdd_src 0 dc {vdd} pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vref ref 0 dc 2.0 pwl(0 0 1u 2.0)

* VCM ladder tap, 1.30 V behind 40 kOhm
rtap_top ref vcm 61.5k
rtap_bottom vcm 0 114.3k

* bias block output, 200 nA with about 0.2 V of compliance below VDD
bbias vdd ibias i=200n*(1 - exp(-max(v(vdd, ibias), 0)/0.05))

* TIA output behind 1 kOhm, 100 mV peak at 1 MHz for 500 mV on DRIVE
vtia tia_dc 0 dc 2.0 pwl(0 0 1u 2.0)
vsignal tia_source tia_dc dc 0 sin(0 0.1 1Meg)
rtia tia_source tiaout 1k

* TIA virtual ground
vsense sense 0 dc 2.0 pwl(0 0 1u 2.0)

* resonator, feedthrough and pads
rm drive motional1 40k
lm motional1 motional2 1.27
cm motional2 sense 19.9f
c0 drive sense 1p
cpad_drive drive 0 2p
cpad_sense sense 0 2p

* detector follower gate and the DRIVE route
cdetector drive 0 0.1p
cwire_drive drive 0 60f

* servo and driver, loop broken at the servo output
xservo vdd 0 drive vcm out ibias crovane_servo
vinject bias out dc 0 ac 1
iinject 0 out dc 0 ac 0
xroute out 0 cparasitic c=30f
xdriver vdd 0 tiaout bias drive sense crovane_driver

.control
set num_threads=1

* voltage injection
ac dec 40 10 10Meg
let tvoltage = -v(out)/v(bias)

* current injection
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 10 10Meg
let tcurrent = (1 + i(vinject))/(-i(vinject))

* Middlebrook loop gain
let tvoltage = ac1.tvoltage
let tservo = (tvoltage*tcurrent - 1)/(tvoltage + tcurrent + 2)
set wr_singlescale
set wr_vecnames
wrdata servo_loop_1300.dat tservo

* start-up from the supply ramp
tran 10n 200u 0 10n
wrdata servo_dc.dat v(drive) v(vcm)

.endc

.end
