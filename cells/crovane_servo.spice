* Crovane drive-node DC servo
.subckt crovane_servo VDD VSS DRIVE VCM OUT IBIAS

* bias mirror, 40 nA units
xmb IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=2u m=5
xmt tail IBIAS VSS VSS sg13_hv_nmos w=1u l=10u                $ about 6 nA, sets the crossover
xmpt replica_tail IBIAS VSS VSS sg13_hv_nmos w=2u l=2u m=10   $ 400 nA
xmos OUT IBIAS VSS VSS sg13_hv_nmos w=2u l=2u m=50            $ 2 uA, sinks the Cc recharge
xmrs replica_gate IBIAS VSS VSS sg13_hv_nmos w=2u l=2u m=10   $ 400 nA, one fifth of the output follower

* DRIVE low-pass, about 50 kHz
xrlp DRIVE filtered VSS rhigh w=1u l=1350u b=0
xclp filtered VSS cap_cmim w=33u l=33u

* servo OTA
xm1 mirror filtered tail VSS sg13_hv_nmos w=10u l=10u         $ large pair for offset
xm2 integrator VCM tail VSS sg13_hv_nmos w=10u l=10u
xm3 mirror mirror VDD VDD sg13_hv_pmos w=6u l=6u               $ at 3 by 3 um its offset was the largest share of setpoint sigma
xm4 integrator mirror VDD VDD sg13_hv_pmos w=6u l=6u

* Ccomp returns to PRESET rather than VSS, so the integrator starts at the replica's gate voltage and only integrates the residual.
xccomp integrator preset cap_cmim w=115u l=115u

* The driver bias is buffered because at power-up Cc must take about 9 pC through Rb, which would otherwise land on Ccomp and need a millisecond of servo slewing to undo.
xmo VDD integrator OUT VSS sg13_hv_nmos w=4u l=1u m=5

* driver replica, N = 30
xrd1 VDD load1 VSS rppd w=1u l=232u b=0
xrd2 load1 load2 VSS rppd w=1u l=232u b=0
xrd3 load2 load3 VSS rppd w=1u l=232u b=0
xrd4 load3 load4 VSS rppd w=1u l=232u b=0
xrd5 load4 load5 VSS rppd w=1u l=232u b=0
xrd6 load5 replica_drain VSS rppd w=1u l=232u b=0
xmr replica_drain replica_gate replica_source VSS sg13_hv_nmos w=5u l=0.5u ng=1
xrs1 replica_source degen1 VSS rppd w=1u l=24.5u b=0
xrs2 degen1 degen2 VSS rppd w=1u l=24.5u b=0
xrs3 degen2 degen3 VSS rppd w=1u l=24.5u b=0
xrs4 degen3 degen4 VSS rppd w=1u l=24.5u b=0
xrs5 degen4 degen5 VSS rppd w=1u l=24.5u b=0
xrs6 degen5 VSS VSS rppd w=1u l=24.5u b=0

* replica follower, cancels the output follower's VGS
xmrf VDD preset replica_gate VSS sg13_hv_nmos w=4u l=1u

* preset OTA holds the replica drain at VCM
xm5 replica_mirror replica_drain replica_tail VSS sg13_hv_nmos w=4u l=2u
xm6 preset VCM replica_tail VSS sg13_hv_nmos w=4u l=2u
xm7 replica_mirror replica_mirror VDD VDD sg13_hv_pmos w=4u l=4u
xm8 preset replica_mirror VDD VDD sg13_hv_pmos w=4u l=4u
xcp preset VSS cap_cmim w=38u l=38u                             $ about 1.4 MHz preset loop

.ends crovane_servo
