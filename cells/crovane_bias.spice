* Crovane bias: self-cascoded beta multiplier with start-up

.subckt crovane_bias VDD VSS IB_TIA IB_SERVO IB_DET IB_INT

* PMOS mirror, 200 nA a unit
xm1 pgate pgate VDD VDD sg13_hv_pmos w=1u l=10u ng=1 m=5
xm2 cgate pgate VDD VDD sg13_hv_pmos w=1u l=10u ng=1 m=5

* NMOS pair, K = 8
xm3 ngate ngate VSS VSS sg13_hv_nmos w=20u l=2u ng=1
xm4 drain ngate rtop VSS sg13_hv_nmos w=20u l=2u ng=1 m=8
xr1 rtop VSS VSS rppd w=1u l=294u b=0

* cascodes
xm5 cgate cgate ngate VSS sg13_hv_nmos w=10u l=2u ng=1
xm6 pgate cgate drain VSS sg13_hv_nmos w=10u l=2u ng=1

* temperature trim
* This long pair adds 6% (fast) to 23% (slow) to the mirror current, because cgate
* rises in the cold. It flattens the PTAT rise of the core, which alone reads
* about +38% at the fast corner, outside the +-35% budget.
xm7 pgate cgate trim VSS sg13_hv_nmos w=1u l=100u ng=1
xm8 trim cgate VSS VSS sg13_hv_nmos w=1u l=100u ng=1

* start-up
* The pull-up on start sits below two diodes and is gated by cgate, so it draws
* under 100 nA once the core runs. It never turns fully off, which restarts the
* core after a supply dip even when the cold ngate still holds charge.
xm9 pull1 pull1 VDD VDD sg13_hv_pmos w=1u l=10u ng=1
xm10 pull2 pull2 pull1 pull1 sg13_hv_pmos w=1u l=10u ng=1
xm11 start cgate pull2 pull2 sg13_hv_pmos w=0.5u l=20u ng=1
xm12 start ngate VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm13 pgate start VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* outputs
xm14 IB_TIA pgate VDD VDD sg13_hv_pmos w=1u l=10u ng=1 m=10
xm15 IB_SERVO pgate VDD VDD sg13_hv_pmos w=1u l=10u ng=1
xm16 IB_INT pgate VDD VDD sg13_hv_pmos w=1u l=10u ng=1
xm17 detector pgate VDD VDD sg13_hv_pmos w=1u l=10u ng=1
xm18 IB_DET pgate detector VDD sg13_hv_pmos w=1u l=10u ng=1

.ends crovane_bias
