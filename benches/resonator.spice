* Bench resonator: motional RLC, feedthrough C0 and pads
* KICK is the motional capacitor's voltage at t = 0; a short bench run uses it
* to start the resonator near its settled amplitude.
.subckt resonator DRIVE SENSE VSS kick=0 rm=40k lm=1.27 cm=19.9f c0=1p
rm DRIVE m1 {rm}
lm m1 m2 {lm}
vkick m2 m3 pwl(0 {kick} 10n 0)
cm m3 SENSE {cm}
c0 DRIVE SENSE {c0}
cpd DRIVE VSS 2p
cps SENSE VSS 2p
.ends resonator
