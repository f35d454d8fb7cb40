* Crovane top level: sustaining amplifier and amplitude loop
.subckt crovane VDD VSS REF RANGE SENSE DRIVE

* references
xladder VDD VSS REF RANGE VTIA VCM VSET crovane_ladder
xbias VDD VSS IB_TIA IB_SERVO IB_DET IB_INT crovane_bias

* sustaining amplifier
xtia VDD VSS SENSE TIAOUT TIAOUT VTIA VCTRL IB_TIA crovane_tia
xdriver VDD VSS TIAOUT BIAS DRIVE SENSE crovane_driver
xservo VDD VSS DRIVE VCM BIAS IB_SERVO crovane_servo

* amplitude loop
xdetector VDD VSS DRIVE VSET RANGE HOLD REPL IB_DET crovane_detector
xintegrator VDD VSS REPL HOLD VCTRL VTIA RANGE IB_INT crovane_integrator

* estimated wire loads
xw1 SENSE VSS cparasitic c=60f
xw2 DRIVE VSS cparasitic c=60f
xw3 TIAOUT VSS cparasitic c=40f
xw4 VCTRL VSS cparasitic c=20f
xw5 HOLD VSS cparasitic c=10f
xw6 VTIA VSS cparasitic c=30f
xw7 BIAS VSS cparasitic c=30f
.ends crovane
