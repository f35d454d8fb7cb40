* Crovane drive-electrode driver
.subckt crovane_driver VDD VSS IN BIAS OUT CANCEL

* gate coupling
* Rb and Cc put a high-pass corner near 500 kHz (with the servo follower's 1/gm in
* series), which leads by about 25 degrees at fs. That cancels the DRIVE pole and the
* TIA's own lag at the balance VCTRL, so the loop runs close to series resonance.
* Rb is rppd rather than rhigh to keep the corner within 20% over process and temperature.
xcc IN gate cap_cmim w=52u l=52u                        $ 4 pF
xrb BIAS gate VSS rppd w=1u l=233u b=0                  $ 60 kOhm

* common source, 30 units of the servo replica
xm1 OUT gate source VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=30

* load and degeneration, 5 units in parallel
xrd VDD OUT VSS rppd w=1u l=232u b=0 m=5                $ 12 kOhm, resistive drive node
xrs source VSS VSS rppd w=1u l=24.5u b=0 m=5            $ 1.3 kOhm, Ad near 5

* C0 cancellation. An inverted half-scale copy of DRIVE drives 2 pF into the
* sense node, so the resonator's feedthrough current never reaches the TIA and
* Cf is free to stay small. Gain is RD2 / (RS2 + 1/gm), sized for 0.5.
xmc inv OUT invs VSS sg13_hv_nmos w=5u l=1u
xrs2 invs VSS VSS rppd w=1u l=77u b=0                  $ 20 kOhm, about 27 uA
xrd2 VDD inv VSS rppd w=1u l=42u b=0                   $ 11 kOhm
xcx inv CANCEL cap_cmim w=36.5u l=36.5u                $ 2 pF, C0 / 0.5
* source bypass, its zero cancels the output pole so the copy stays in phase
xcs2 invs VSS cap_cmim w=29u l=29u                     $ 1.26 pF

.ends crovane_driver
