* Crovane integrator: PMOS-input 5T OTA into Rz and Cint
.subckt crovane_integrator VDD VSS INP INN OUT VTIA RANGE IBIAS DRIVE VCM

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
* set where FAST switches: HOLD - REPL of about 7 to 9 mV on the 150 mV
* range and 21 to 26 mV on the 500 mV range (slow to fast, read on a
* 0.1 mV/us ramp). The REPL side device is 10% wider, which lowers the
* 150 mV threshold.
xmft ftail pd VDD VDD sg13_hv_pmos w=2u l=10u
xmfa da INP ftail VDD sg13_hv_pmos w=4u l=10u
xmfb db INN ftail VDD sg13_hv_pmos w=4u l=10u
xmfc FAST INP ftail VDD sg13_hv_pmos w=4.4u l=10u
xmfd SET INN ftail VDD sg13_hv_pmos w=4u l=10u

* DRIVE's mean, 6 us
xrm DRIVE mean VSS rhigh w=0.5u l=1470u b=0
xcm mean VSS cap_cmim w=32u l=32u

* DC pair. HOLD moves with DRIVE's DC as well as with the amplitude, so
* this pair takes DRIVE's mean against VCM out of the FAST decision, with
* half the tail so that its gain into FAST matches the HOLD pair's. The
* mean side is 25% wider, so its current into FAST cancels the VCM side's
* through the FAST sinks at balance.
xmmt mtail pd VDD VDD sg13_hv_pmos w=1u l=10u
xmfm FAST mean mtail VDD sg13_hv_pmos w=5u l=10u
xmfn db VCM mtail VDD sg13_hv_pmos w=4u l=10u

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

* One more sink on the 500 mV range. A second one would count the VCM
* side's current 1.75 times and put the threshold near 44 mV at tt.
xmkfs FAST RANGE kfx VSS sg13_hv_nmos w=2u l=1u
xmkf6 kfx db VSS VSS sg13_hv_nmos w=2u l=10u

* Hysteresis on the 500 mV range. While FAST is high, 3 nA leaves the
* HOLD side diode, so the sink stays on until HOLD - REPL is back to 7 or
* 8 mV. On the 150 mV range FAST's own slew, about 6 mV of HOLD at
* 0.1 mV/us, is hysteresis enough, and a hysteresis current there turned
* the sink off below balance.
xmhx db IBIAS hysx VSS sg13_hv_nmos w=0.6u l=40u
xmhr hysx RANGE hys VSS sg13_hv_nmos w=2u l=1u
xmhs hys FAST VSS VSS sg13_hv_nmos w=4u l=1u

* REPL side diode and SET sinks. One sink a diode unit lets SET rise with
* HOLD about 8 mV below REPL, so the latch re-arms after a RANGE fall; with
* three sinks it needed 15 mV and stayed disarmed at balance.
xmda1 da da VSS VSS sg13_hv_nmos w=1u l=4u
xmda2 da da VSS VSS sg13_hv_nmos w=1u l=4u
xmks1 SET da VSS VSS sg13_hv_nmos w=1u l=4u
xmks2 SET da VSS VSS sg13_hv_nmos w=1u l=4u

* REPL valid. Until the detector's bias arrives, the input pairs lift REPL
* to within a few hundred mV of VDD, and HOLD < REPL then means nothing.
* VALID is high only while REPL sits a PMOS threshold below VTIA.
xmv VALID INP VTIA VTIA sg13_hv_pmos w=1u l=10u
xmvs VALID IBIAS VSS VSS sg13_hv_nmos w=1u l=20u

* Arming latch. DISARM is coupled to VDD, so it powers up high and comes
* back high after a supply loss, and a 5 nA pull-up holds it there. It arms
* once HOLD has first fallen below REPL with REPL valid, which marks the end
* of the HOLD clamp's release after power-up; until then HOLD still carries
* DRIVE's power-up excursion, which no reference to DRIVE's mean can remove.
* SET and VALID together sink 80 nA, so the latch arms about 5 us after
* HOLD passes below REPL. A falling RANGE edge pulls DISARM high again
* through the kick device, so the sink never integrates through the
* resonator's own decay to the lower setpoint.
xcd DISARM VDD cap_cmim w=10u l=10u
xmpu DISARM pd VDD VDD sg13_hv_pmos w=1u l=40u
xml1 DISARM SET sn1 VSS sg13_hv_nmos w=1u l=2u
xml2 sn1 VALID sn2 VSS sg13_hv_nmos w=1u l=2u
xml3 sn2 IBIAS VSS VSS sg13_hv_nmos w=2u l=5u
xmip ARM DISARM VDD VDD sg13_hv_pmos w=0.5u l=4u
xmin ARM DISARM VSS VSS sg13_hv_nmos w=2u l=1u
xmfbk DISARM ARM VSS VSS sg13_hv_nmos w=1u l=2u

* RANGE fall detector. KICK rests at VDD and dips with a falling RANGE
* edge for about a microsecond, enough to overpower the feedback device.
* The pull-up's gate is on VSS, not pd, so KICK follows VDD at power-up.
xck KICK RANGE cap_cmim w=10u l=10u
xmkp KICK VSS VDD VDD sg13_hv_pmos w=0.5u l=40u
xmkd DISARM KICK VDD VDD sg13_hv_pmos w=2u l=0.4u

* Fast sink on z alone, switched by FAST and ARM: 100 nA (6.7 mV/us into
* Cint) on the 150 mV range and 50 nA on the 500 mV range, where the plant
* gain is 3.3 times higher and 100 nA carried z 55 mV past its balance
* after RANGE was raised. Nothing flows through Rz, so VCTRL follows z
* without a step.
xmfo z FAST fo1 VSS sg13_hv_nmos w=2u l=1u
xmfs fo1 ARM fo2 VSS sg13_hv_nmos w=2u l=1u
xmfi fo2 IBIAS VSS VSS sg13_hv_nmos w=2.5u l=10u

* second 50 nA on the 150 mV range
xmri range_b RANGE VDD VDD sg13_hv_pmos w=1u l=2u
xmrn range_b RANGE VSS VSS sg13_hv_nmos w=1u l=2u
xmfr fo2 range_b fo3 VSS sg13_hv_nmos w=2u l=1u
xmfj fo3 IBIAS VSS VSS sg13_hv_nmos w=2.5u l=10u
.ends crovane_integrator
