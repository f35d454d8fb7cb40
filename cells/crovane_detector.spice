* Crovane detector: positive-peak follower on DRIVE, hold capacitor and replica
.subckt crovane_detector VDD VSS DRIVE VSET RANGE HOLD REPL IBIAS

* Followers, matched. At 50 um2 each their offset gave 1.3% of setpoint
* sigma, the largest share, so they have four times that area.
xmf VDD DRIVE HOLD VSS sg13_hv_nmos w=20u l=10u
xmr VDD VSET REPL VSS sg13_hv_nmos w=20u l=10u

* hold capacitor, 2 pF for 5 mV/us of droop
xch HOLD VSS cap_cmim w=36u l=36u

* Sink units, 10 nA each from the 100 nA input. Wide and long, so the
* bleed-to-replica ratio holds to a few percent.
xmd1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmd2 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmd3 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmd4 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmd5 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmd6 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmd7 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmd8 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmd9 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmd10 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=16u

* bleed, one unit
xmb HOLD IBIAS VSS VSS sg13_hv_nmos w=4u l=16u

* Replica sink, K times the hold node's mean current (12 nA). The follower
* conducts only near each peak, so its peak current is about
* sqrt(2 pi A / n UT) times its mean: K = 5.2 at 150 mV, 9.3 at 500 mV.
xmk1 REPL IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmk2 REPL IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmk3 REPL IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmk4 REPL IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmk5 REPL IBIAS VSS VSS sg13_hv_nmos w=4u l=16u

* six more units on the 500 mV range
xmsw REPL RANGE kx VSS sg13_hv_nmos w=4u l=1u
xmk7 kx IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmk8 kx IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmk9 kx IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmk10 kx IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmk11 kx IBIAS VSS VSS sg13_hv_nmos w=4u l=16u
xmk12 kx IBIAS VSS VSS sg13_hv_nmos w=4u l=16u

* HOLD clamp. Until the servo has pulled DRIVE down from VDD at power-up,
* the follower charges HOLD far above REPL. The clamp copies REPL less a
* PMOS Vgs at 2 nA and discharges HOLD exponentially once HOLD passes REPL,
* so HOLD is back near its no-signal level within a few us. At balance it
* adds 2 nA to the bleed, which K counts.
xmcr REPL VG VG REPL sg13_hv_pmos w=2u l=4u
xmcs VG IBIAS VSS VSS sg13_hv_nmos w=4u l=80u
xmcl VSS VG HOLD HOLD sg13_hv_pmos w=2u l=4u
.ends crovane_detector
