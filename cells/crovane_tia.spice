* Crovane TIA: two-stage Miller op-amp with triode and MIM feedback
.subckt crovane_tia VDD VSS IN OUT FB VTIA VCTRL IBIAS

* bias input, 2 uA
xm0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=2u

* input pair, 6 uA a side
* IN sits on the mirror's diode side, so the whole amplifier inverts.
xm1 n1 IN tail VSS sg13_hv_nmos w=20u l=1u ng=2
xm2 n2 VTIA tail VSS sg13_hv_nmos w=20u l=1u ng=2
xm3 n1 n1 VDD VDD sg13_hv_pmos w=4u l=1u
xm4 n2 n1 VDD VDD sg13_hv_pmos w=4u l=1u

* tail, 6 x 2 uA
xm5a tail IBIAS VSS VSS sg13_hv_nmos w=2u l=2u
xm5b tail IBIAS VSS VSS sg13_hv_nmos w=2u l=2u
xm5c tail IBIAS VSS VSS sg13_hv_nmos w=2u l=2u
xm5d tail IBIAS VSS VSS sg13_hv_nmos w=2u l=2u
xm5e tail IBIAS VSS VSS sg13_hv_nmos w=2u l=2u
xm5f tail IBIAS VSS VSS sg13_hv_nmos w=2u l=2u

* Output stage, 40 uA. It must carry the sense current (12.5 uA peak at
* 500 mV) into an Rf as low as 2 kOhm, so gm6 is kept near 0.5 mS.
xm6 OUT n2 VDD VDD sg13_hv_pmos w=60u l=0.5u ng=4
xm7 OUT IBIAS VSS VSS sg13_hv_nmos w=40u l=2u ng=4

* Miller compensation, about 8 MHz unity-feedback crossover
xrc n2 nc VSS rppd w=1u l=10u b=0
xcc nc OUT cap_cmim w=28u l=28u

* Feedback network, returned at FB. The top level joins FB to OUT; a testbench
* opens the op-amp loop between them.
* triode: 2 kOhm fully on, off above VTIA - |Vtp|
xmf IN VCTRL FB VTIA sg13_hv_pmos w=20u l=2u
* bound on Rf at the off end, 50 kOhm
xrf IN FB VSS rppd w=0.5u l=96u b=0
* Cf = 7.5 pF, 1.5 Ad C0 at Ad = 5
xcf IN FB cap_cmim w=70u l=70u
.ends crovane_tia
