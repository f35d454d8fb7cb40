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
.ends crovane_integrator
