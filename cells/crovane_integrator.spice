* Crovane integrator: PMOS-input 5T OTA into Rz and Cint
.subckt crovane_integrator VDD VSS INP INN OUT VTIA RANGE IBIAS

* bias input, 5 units of 40 nA from 200 nA
xmb1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u
xmb2 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u
xmb3 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u
xmb4 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u
xmb5 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u

* tail, 40 nA on both ranges
xmn1 pd IBIAS VSS VSS sg13_hv_nmos w=2u l=10u
xmpd pd pd VDD VDD sg13_hv_pmos w=2u l=10u
xmt tail pd VDD VDD sg13_hv_pmos w=2u l=10u

* Input pair. Bodies on VDD raise |Vt|, so OUT can reach the triode's
* turn-on edge (about 1.6 V at fast) with the inputs near 0.7 V. The pair
* and the mirror each gave about 1% of setpoint sigma at 40 and 80 um2, so
* both have four times that area.
xm1 d1 INP s1 VDD sg13_hv_pmos w=8u l=20u
xm2 OUT INN s2 VDD sg13_hv_pmos w=8u l=20u

* Degeneration, 3.9 MOhm a side. It cuts gm by 3.3 on the 500 mV range,
* where the plant gain is 3.3 times higher, and keeps the full tail for slew.
xrd1 tail s1 VSS rhigh w=0.5u l=1430u b=0
xrd2 tail s2 VSS rhigh w=0.5u l=1430u b=0
xms1 tail RANGE s1 VDD sg13_hv_pmos w=2u l=0.4u
xms2 tail RANGE s2 VDD sg13_hv_pmos w=2u l=0.4u

* mirror load
xm3 d1 d1 VSS VSS sg13_hv_nmos w=8u l=40u
xm4 OUT d1 VSS VSS sg13_hv_nmos w=8u l=40u

* Zero and integrating capacitor, returned to the triode's turn-on edge.
* EDGE copies the triode from VTIA, so VCTRL powers up with the triode just
* off and a supply step never reaches the triode's gate. The triode gate's
* 2.3 pF bootstrap puts a pole behind Rz; at 8 MOhm the start-up overshoot
* at tt on the 150 mV range was 28.5%, at 6 MOhm 22%.
xrz OUT z VSS rhigh w=0.5u l=2205u b=0
xcint z EDGE cap_cmim w=100u l=100u
xme EDGE EDGE VTIA VTIA sg13_hv_pmos w=20u l=2u
xmn2 EDGE IBIAS VSS VSS sg13_hv_nmos w=2u l=10u
xmn3 EDGE IBIAS VSS VSS sg13_hv_nmos w=2u l=10u

* VCTRL clamp. Above the turn-on edge the triode is already off, so any
* further rise is windup that the loop must later slew back. The clamp takes
* the whole tail near EDGE (40 nA against 5 nA in the matched diode) and
* leaks well under 1 nA at the balance points, 0.2 to 0.35 V below it.
* Short devices keep the gate's own capacitance small, so it settles within
* a few us of power-up.
xmcd clamp_gate clamp_gate EDGE EDGE sg13_hv_pmos w=0.4u l=2u
xmcb clamp_gate IBIAS VSS VSS sg13_hv_nmos w=1u l=40u
xmcl VSS clamp_gate OUT OUT sg13_hv_pmos w=0.4u l=2u

* Integrator state limit. Cint stops about 0.1 V below EDGE, where the
* triode is still almost off, while VCTRL can rise to the edge through Rz
* as long as the error is large. As the amplitude nears the setpoint the
* OTA current falls and VCTRL drops back towards Cint's level, so the gain
* starts to fall before the setpoint is reached.
xmzd limit_gate limit_gate EDGE EDGE sg13_hv_pmos w=0.4u l=2u
xmzb limit_gate IBIAS VSS VSS sg13_hv_nmos w=2u l=10u
xmzc VSS limit_gate z z sg13_hv_pmos w=1.3u l=2u

* Fast path comparator. A second pair on HOLD and REPL shares one 40 nA
* tail over four devices, and the sink ratios against the HOLD side's diode
* set where FAST starts to conduct: HOLD - REPL of about 10 mV at slow and
* 14 mV at fast on the 150 mV range, 20 and 30 mV on the 500 mV range, or
* roughly 10% over the setpoint. The REPL side device is 10% wider, which
* lowers the 150 mV threshold; any wider left a tail of current at
* balance that raised the unity-gain frequency at fast by 11%.
xmft ftail pd VDD VDD sg13_hv_pmos w=2u l=10u
xmfa da INP ftail VDD sg13_hv_pmos w=4u l=10u
xmfb db INN ftail VDD sg13_hv_pmos w=4u l=10u
xmfc FAST INP ftail VDD sg13_hv_pmos w=4.4u l=10u
xmfd SET INN ftail VDD sg13_hv_pmos w=4u l=10u

* A 1.25 nA trickle keeps the REPL side diode on when HOLD is far below
* REPL, because the operating point does not converge without it.
xmtra da pd VDD VDD sg13_hv_pmos w=0.5u l=80u

* HOLD side diode and FAST sinks
xmdb1 db db VSS VSS sg13_hv_nmos w=2u l=10u
xmdb2 db db VSS VSS sg13_hv_nmos w=2u l=10u
xmdb3 db db VSS VSS sg13_hv_nmos w=2u l=10u
xmdb4 db db VSS VSS sg13_hv_nmos w=2u l=10u
xmkf1 FAST db VSS VSS sg13_hv_nmos w=2u l=10u
xmkf2 FAST db VSS VSS sg13_hv_nmos w=2u l=10u
xmkf3 FAST db VSS VSS sg13_hv_nmos w=2u l=10u
xmkf4 FAST db VSS VSS sg13_hv_nmos w=2u l=10u
xmkf5 FAST db VSS VSS sg13_hv_nmos w=2u l=10u

* two more sinks on the 500 mV range
xmkfs FAST RANGE kfx VSS sg13_hv_nmos w=2u l=1u
xmkf6 kfx db VSS VSS sg13_hv_nmos w=2u l=10u
xmkf7 kfx db VSS VSS sg13_hv_nmos w=2u l=10u

* REPL side diode and SET sinks
xmda1 da da VSS VSS sg13_hv_nmos w=1u l=4u
xmda2 da da VSS VSS sg13_hv_nmos w=1u l=4u
xmks1 SET da VSS VSS sg13_hv_nmos w=1u l=4u
xmks2 SET da VSS VSS sg13_hv_nmos w=1u l=4u
xmks3 SET da VSS VSS sg13_hv_nmos w=1u l=4u

* REPL valid. Until the detector's bias arrives, the input pairs lift REPL
* to within a few hundred mV of VDD, and HOLD < REPL then means nothing.
* VALID is high only while REPL sits a PMOS threshold below VTIA.
xmv VALID INP VTIA VTIA sg13_hv_pmos w=1u l=10u
xmvs VALID IBIAS VSS VSS sg13_hv_nmos w=1u l=20u

* Arming latch. DISARM is coupled to VDD, so it powers up high and comes
* back high after a supply loss, and a 5 nA pull-up holds it there. SET
* and VALID together sink 20 nA from it, so HOLD must sit below REPL for
* about 25 us before ARM turns on and the feedback device holds it.
xcd DISARM VDD cap_cmim w=10u l=10u
xmpu DISARM pd VDD VDD sg13_hv_pmos w=1u l=40u
xml1 DISARM SET sn1 VSS sg13_hv_nmos w=1u l=2u
xml2 sn1 VALID sn2 VSS sg13_hv_nmos w=1u l=2u
xml3 sn2 IBIAS VSS VSS sg13_hv_nmos w=2u l=20u
xmip ARM DISARM VDD VDD sg13_hv_pmos w=0.5u l=4u
xmin ARM DISARM VSS VSS sg13_hv_nmos w=2u l=1u
xmfbk DISARM ARM VSS VSS sg13_hv_nmos w=1u l=2u

* Fast sink on z alone. FAST's excess over its sinks and a small dead-zone
* sink runs a diode mirrored 16 times onto z, 95 to 210 nA once the pair
* has switched (slow to fast). Nothing flows through Rz, so VCTRL follows
* z without a step.
xmfdi FAST FAST VSS VSS sg13_hv_nmos w=0.5u l=2u
xmfz FAST IBIAS VSS VSS sg13_hv_nmos w=0.5u l=60u
xmfo z FAST fo1 VSS sg13_hv_nmos w=8u l=2u
xmfs fo1 ARM VSS VSS sg13_hv_nmos w=2u l=1u
.ends crovane_integrator
