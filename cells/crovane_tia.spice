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

* Output stage, 50 uA. It must carry the sense current (12.5 uA peak at
* 500 mV) into an Rf as low as 2 kOhm, so gm6 is kept near 0.5 mS.
xm6 OUT n2 VDD VDD sg13_hv_pmos w=60u l=0.5u ng=4
xm7 OUT IBIAS VSS VSS sg13_hv_nmos w=50u l=2u ng=4

* Miller compensation with nulling resistor, about 6 MHz crossover
* with the driver and the C0 cancellation in place
xrc n2 nc VSS rppd w=1u l=22u b=0
xcc nc OUT cap_cmim w=30u l=30u

* Feedback network, returned at FB. The top level joins FB to OUT; a testbench
* opens the op-amp loop between them.
* triode: 2 kOhm fully on, off above VTIA - |Vtp|
xmf IN VCTRL FB VTIA sg13_hv_pmos w=20u l=2u
* bound on Rf at the off end, 50 kOhm
xrf IN FB VSS rppd w=0.5u l=96u b=0
* Cf = 3 pF. The driver cancels C0, so Cf only sets the TIA's own lag and
* keeps the feedthrough loop under 0.5 even with the cancellation 20% off.
xcf IN FB cap_cmim w=44.7u l=44.7u
* The gate is bootstrapped to the mean of the triode's ends at 1 MHz, which
* cancels the Vds-squared term of the triode current (HD2 on TIAOUT).
* 1 pF each, against about 0.3 pF from VCTRL to ground.
xcg1 VCTRL IN cap_cmim w=26u l=26u
xcg2 VCTRL FB cap_cmim w=26u l=26u
.ends crovane_tia
