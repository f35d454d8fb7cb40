* Crovane reference ladder and setpoint mux

.subckt crovane_ladder VDD VSS REF RANGE VTIA VCM VSET

* ladder, 40 units of 50 mV
xr1 REF tap39 VSS rppd w=1u l=19u b=0
xr2 tap39 tap38 VSS rppd w=1u l=19u b=0
xr3 tap38 tap37 VSS rppd w=1u l=19u b=0
* The 500 mV tap sits half a unit above tap 36, because DRIVE's second
* harmonic lifts the positive peak that the detector reads about 5% above
* the fundamental at that level.
xr4a tap37 set500 VSS rppd w=1u l=9.5u b=0
xr4b set500 tap36 VSS rppd w=1u l=9.5u b=0
xr5 tap36 tap35 VSS rppd w=1u l=19u b=0
xr6 tap35 tap34 VSS rppd w=1u l=19u b=0
xr7 tap34 tap33 VSS rppd w=1u l=19u b=0
xr8 tap33 tap32 VSS rppd w=1u l=19u b=0
xr9 tap32 tap31 VSS rppd w=1u l=19u b=0
xr10 tap31 tap30 VSS rppd w=1u l=19u b=0
xr11 tap30 tap29 VSS rppd w=1u l=19u b=0
xr12 tap29 tap28 VSS rppd w=1u l=19u b=0
xr13 tap28 tap27 VSS rppd w=1u l=19u b=0
xr14 tap27 VCM VSS rppd w=1u l=19u b=0
xr15 VCM tap25 VSS rppd w=1u l=19u b=0
xr16 tap25 tap24 VSS rppd w=1u l=19u b=0
xr17 tap24 tap23 VSS rppd w=1u l=19u b=0
xr18 tap23 tap22 VSS rppd w=1u l=19u b=0
xr19 tap22 tap21 VSS rppd w=1u l=19u b=0
xr20 tap21 tap20 VSS rppd w=1u l=19u b=0
xr21 tap20 tap19 VSS rppd w=1u l=19u b=0
xr22 tap19 tap18 VSS rppd w=1u l=19u b=0
xr23 tap18 tap17 VSS rppd w=1u l=19u b=0
xr24 tap17 tap16 VSS rppd w=1u l=19u b=0
xr25 tap16 tap15 VSS rppd w=1u l=19u b=0
xr26 tap15 tap14 VSS rppd w=1u l=19u b=0
xr27 tap14 tap13 VSS rppd w=1u l=19u b=0
xr28 tap13 tap12 VSS rppd w=1u l=19u b=0
xr29 tap12 tap11 VSS rppd w=1u l=19u b=0
xr30 tap11 tap10 VSS rppd w=1u l=19u b=0
xr31 tap10 tap9 VSS rppd w=1u l=19u b=0
xr32 tap9 tap8 VSS rppd w=1u l=19u b=0
xr33 tap8 tap7 VSS rppd w=1u l=19u b=0
xr34 tap7 tap6 VSS rppd w=1u l=19u b=0
xr35 tap6 tap5 VSS rppd w=1u l=19u b=0
xr36 tap5 tap4 VSS rppd w=1u l=19u b=0
xr37 tap4 tap3 VSS rppd w=1u l=19u b=0
xr38 tap3 tap2 VSS rppd w=1u l=19u b=0
xr39 tap2 tap1 VSS rppd w=1u l=19u b=0
xr40 tap1 VSS VSS rppd w=1u l=19u b=0

* VTIA strap
* SPICE can't join two ports directly, so a short, wide rppd (about 80 Ohm)
* stands for the metal from REF.
xr41 REF VTIA VSS rppd w=4u l=1u b=0

* RANGE inverter
xm1 range_b RANGE VDD VDD sg13_hv_pmos w=1u l=2u ng=1
xm2 range_b RANGE VSS VSS sg13_hv_nmos w=1u l=2u ng=1

* tap 29 when RANGE is low
xm3 tap29 range_b VSET VSS sg13_hv_nmos w=1u l=0.5u ng=1
xm4 tap29 RANGE VSET VDD sg13_hv_pmos w=2u l=0.5u ng=1

* tap 36.5 when RANGE is high
xm5 set500 RANGE VSET VSS sg13_hv_nmos w=1u l=0.5u ng=1
xm6 set500 range_b VSET VDD sg13_hv_pmos w=2u l=0.5u ng=1

* decoupling
xc1 VTIA VSS cap_cmim w=58u l=58u
xc2 VCM VSS cap_cmim w=45u l=45u
xc3 VSET VSS cap_cmim w=45u l=45u

.ends crovane_ladder
