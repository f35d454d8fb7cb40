* Crovane TIA alone: op-amp loop gain over VCTRL, with the loop's source and loads

vsup vdd 0 {vdd}

* VTIA from the 2.0 V reference, through its 1 kOhm and the ladder's strap
vref refsrc 0 2.0
rref refsrc vtia 1.08k

* bias current from the bias cell's long PMOS mirror, about 20 MOhm and 50 fF
ibias vdd ib dc 2u
rib vdd ib 20meg
cib ib 0 50f

* VCTRL from a bench source through the integrator's own source resistance
vctl ctlsrc 0 1.0
rctl ctlsrc vctrl 6meg

* TIA with its op-amp loop opened between OUT and FB
xtia vdd 0 in out fb vtia vctrl ib crovane_tia
vinj fb out dc 0 ac 0
iinj 0 fb dc 0 ac 0

* Sense node: the 2 pF pad, and the resonator's 1 pF C0 and the 2 pF cancellation
* capacitor. In the loop these two return to DRIVE and to the driver's inverted
* copy, which follow OUT; here they return to ground.
xcpad in 0 cap_cmim w=36.5u l=36.5u
xc0 in 0 cap_cmim w=25.8u l=25.8u
xcx in 0 cap_cmim w=36.5u l=36.5u

* The driver's 10 pF coupling capacitor into its gate. The gate carries about
* 0.4 pF (Cgs and the Miller part of Cgd of the 150/0.5 common source, estimated
* from its size) and the 200 kOhm bias resistor to the servo's output.
xcc out gate cap_cmim w=82u l=82u
xcgate gate 0 cap_cmim w=16.3u l=16.3u
xrb gate bias 0 rhigh w=1u l=136u b=0
vbias bias 0 1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach v 0.15 0.50 0.80 1.00 1.10 1.20 1.30 1.40
  alter vctl dc = $v
  let tag = floor($v*1000+0.5)

  * Middlebrook: voltage ratio, then current ratio
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 20 2meg 1g
  let tv = -v(out)/v(fb)
  set vplot = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 20 2meg 1g
  let ti = i(vinj)/(1 - i(vinj))
  let tloop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  alter iinj ac = 0
  wrdata tia_alone_{$&tag}.dat tloop
end
.endc
.end
