# Design failures

Each entry is a failure met while the first cut was simulated, with its cause
and the fix that went in. The figures come from schematic runs made while the
cells were built (single blocks or the whole loop at one corner); the final
figures are in the README.

## VCTRL started below ground and the oscillation died

The first closed-loop run held the bench reference at 2.0 V from t = 0 while
VDD ramped. The operating point at t = 0 then set Cint's charge from leakage
paths, VCTRL started near -0.2 V with the triode fully on, and the oscillation
died before the integrator could pull VCTRL back. On chip the reference comes
up with the supply, so the loop benches now ramp REF with VDD. Cint and Rz
return to EDGE, a diode-connected copy of the triode hanging from VTIA, so
VCTRL powers up at the triode's turn-on edge whatever the start.

## Start-up gain near 1.2 with a low-gain driver

With a stand-in driver of Ad = 3.65 against a Cf sized for Ad = 5, the
envelope grew by e only every 330 us. The largest real part of Ad Zt is
1 / (2 w k C0) with k = Cf / (Ad C0) - 1, so the start-up gain depends on how
well Cf matches the driver, not on Rf. The driver is now degenerated (gm RS of
2.6 to 4.4) and holds Ad at 4.7 to 5.3 over corners and crossings. These figures are from the schematic, before any block was drawn.

## Feedthrough loop gain read as 3.6

The Middlebrook source at the driver input has its plus side on the TIA, the
opposite of the source at the op-amp output, so its voltage and current ratios
were inverted. The tia_loop bench now takes them the other way round and reads
0.65.

## Loop phase at fs read off resonance

The oscillator loop was swept at 200 points a decade, 1.2% a point against a
resonator bandwidth of 0.5%, so the nearest point to fs sat at 998 kHz. The
sweep is now linear, 50 Hz a point around fs. These figures are from the schematic, before any block was drawn.

## Servo wound up at power-up

Cc must take about 9 pC through Rb when TIAOUT comes up to 2 V. That charge
landed on the servo's Ccomp and left DRIVE 1 V below VCM for over a millisecond
at typical. The servo now drives OUT through an NMOS follower (with a matched
follower on the replica side), and Rb is 200 kOhm, so DRIVE's DC is within
15 mV of VCM by 48 us at slow. These figures are from the schematic, before any block was drawn.

## Start-up gain below one at the slow corner

With Cf = 7.5 pF (1.5 Ad C0) the slow corner never started: VCTRL went to
its top and the oscillation decayed. The residual feedback capacitance
Cf - Ad C0 lags the TIA by up to 45 degrees at the largest Rf, and the same
residual cuts the op-amp's feedback factor to about 0.25, so the op-amp adds
another 20 to 25 degrees. With the driver's own 13 degrees the loop crossed
zero phase with a gain near 1. The driver now cancels C0 with an inverted
half-scale copy of DRIVE into 2 pF on SENSE (a source bypass keeps the copy in
phase to a few MHz), Cf is 3 pF, and the loop gain at zero phase with
VCTRL at 1.4 V is 1.4 at slow, 1.7 at fast and 2.1 at typical (tia_loop in
the signoff run). That is still short of the planned excess gain of 3. In
the slow loop run TIAOUT already carries about 12 mV (DRIVE about 60 mV) 12 us
after the supply ramp, so the envelope starts large; a start from a small kick
has not been run and would take longer. These figures are from the schematic, before any block was drawn.

## Second harmonic of 17% on DRIVE at 500 mV

The triode's gate sat at a fixed VCTRL, so the Vds-squared term of its current
gave the TIA output -16 dBc of HD2 at 500 mV. Two 1 pF capacitors now tie the
gate to both ends of the triode, so at 1 MHz the gate follows their mean and
the term cancels to the extent the gate follows (an estimated three quarters,
from about 0.3 pF of other capacitance on VCTRL). HD2 on DRIVE fell to 8 to
10%, which is still above the plan's 2%. These figures are from the schematic, before any block was drawn.

## Overshoot of about twice the setpoint at start-up

With Cint free to charge to VDD, VCTRL wound up to 1.6 to 1.85 V while the
envelope grew, well past the triode's turn-on edge (EDGE, 1.28 to 1.59 V
over corners), and the per-cycle amplitude peaked near twice the setpoint.
A clamp that holds VCTRL near EDGE cut the peak at slow on the 500 mV range
from 118% to 63% over the setpoint, but Cint still started 0.2 to 0.35 V
above its balance level and the PI loop took it back at the integrator's
slew. The integrator now also limits Cint about 0.1 V below EDGE, while VCTRL
can still reach EDGE through Rz as long as the OTA is driven hard. VCTRL then
falls towards Cint's level as the amplitude nears the setpoint, and the
overshoot is 8 to 23% at every corner (loop runs of 900 us on the schematic).

## A fast-attack pair that killed the start

A second PMOS pair on HOLD and REPL, with 120 of its 200 nA sunk before a 1:10
mirror onto Cint, drained Cint at up to 0.8 uA once HOLD was more than about
14 mV above REPL. It cut the overshoot at slow on the 500 mV range to 24%, but
at slow on the 150 mV range it drained Cint to ground 20 us after power-up and
the oscillation died. HOLD is charged to about 0.95 V while the servo brings
DRIVE down from its power-up level, and REPL only falls to 0.64 V once the
detector's bias arrives. The HOLD clamp, whose gate is REPL less a PMOS Vgs,
cannot follow there because that gate already sits at ground (4 mV at slow on
the 150 mV range). The Cint limit above gave lower overshoot without the
pair, so the pair was removed. These figures are from 900 us runs of loop150 and loop500 at slow on the schematic.

## Clamp gates that lagged the start-up

The first clamp devices were 2 um by 10 um and 40 um by 4 um on a 5 nA diode,
so their shared gate slewed at a few mV/us and was still settling 40 us
after the supply ramp. At the typical corner the clamps did nothing during
the fastest start and the overshoot stayed at 36%. Short devices (L of 2 um)
and a separate 40 nA diode for the Cint limit let both gates settle within a
few microseconds. These figures are from loop150 at tt on the schematic.

## Overshoot read from the supply ramp

The first overshoot figure was the largest cycle amplitude after the first
cycle that rose through the setpoint. The supply ramp and the servo's start
leave single cycles at 200 to 360 mV on the 150 mV range, and one of them
counted as the peak. The envelope is now the running median of five cycle
amplitudes, so an isolated cycle drops out while a real overshoot, tens of
cycles wide, is kept. These figures are from loop150 on the schematic.

## A setpoint step that moved VCM too

The first setpoint-step bench pushed a current into VSET through 1 MOhm. The
current flows down the ladder, so VCM rose by 5.3 mV for a 6.4 mV rise of
VSET and the amplitude moved by only 1%. The bench now feeds tap 29 (or the
500 mV tap) and draws a matching current out of VCM, so only VSET moves. These figures are from step150 at tt on the schematic.

## Systematic error from the Cint limit

The Cint limit leaks a few hundred pA at the balance points, and on the
500 mV range the degenerated OTA needs several mV of error to supply it. With
the limit device at 2.6 um the settled amplitude at slow on the 500 mV range
fell from -2.4% to -6.4%. The device is now 1.3 um wide, the 150 mV range
runs five K units instead of six (which lifts its error by about 3%), and the
500 mV setpoint sits half a unit higher, because the second harmonic on DRIVE
lifts the positive peak about 5% above the fundamental there. These figures are from loop500 at slow on the schematic.

## Servo settling slowed by the replica load's segments

The first servo layout drew the replica load (six 232 um rppd units) as 24
segments of 58 um. Each segment adds the kit's contact resistance (35 ohm an
end in the rppd model), so the load stood about 0.35% above 30 times the
driver's, and in servo_loop at tt DRIVE took 57 us instead of 42 us to come
within 15 mV of VCM (extracted servo against the schematic one). The same
split written into the schematic gave 52 us, which pinned the cause. The load
is now drawn as six straight 232 um units, the driver's own unit, laid along
the bottom of the block, and the extracted servo takes 46 us.

## Preset loop margin from a wrong operating point

The first preset-loop bench read 63.0 deg at the slow corner, where the run
before it, on a layout that differed only in where the PMOS mirrors sat, had
read 58.6 deg. In the 63.0 deg run ngspice's operating point had failed its
gmin and source stepping and fallen back to a transient start. The bench now
gives starting guesses (.nodeset) for the servo's main nodes, converges by gmin
stepping at every corner (58.6 deg at slow again), and fails outright if
ngspice ever falls back to a transient start. Both figures are from servo_preset on the extracted servo.

## Clamp PMOS short of pSD at the gate's top end

The detector's clamp PMOS (xmcr, xmcl) were first drawn in their guard rings
with the top gate contact turned off, as the NMOS are, so that every terminal
leaves from the bottom. The generator then drew the pSD only 0.04 um past the
gate's top end, and the kit's deck reported pSD.i and pSD.i1 on both devices.
They now keep the top gate contact, which brings the pSD back, and their gate
via sits on it.

## Channel track against the tie's via stack

The lowest Metal3 track of each detector channel sat 0.3 um above the
substrate tie, and the tie's via stack up to the VSS spine put its Metal3 pad
0.2 um from that track (M3.b asks for 0.21 um). The tracks now start 0.6 um
above the tie.

## Hold capacitor left off HOLD

The hold capacitor was first drawn as a 2 x 2 array of 18 um units, and the
TopMetal1 run to HOLD stopped 0.4 um below the MIM, which broke MIM.e and left
a TopMetal1 notch (TM1.b). When the units moved into one row of four beside
the followers, to bring the block from 22,000 to 15,600 um2, the same run no
longer met anything, because a single row of units has no tab below it. LVS
saw the four merged units with their top plate on a net of its own. The run
now goes up across the MIM edge into the last unit's plate, as the generator's
own tab between rows does, and is as wide as the via's 2 um pad, since a
1.64 um run on that pad left a notch under the plate.

## Guard rings on the integrator's odd-body PMOS

Five PMOS in the integrator have bodies other than VDD (xme on VTIA, xmcd and
xmzd on EDGE, xmcl on OUT, xmzc on z). They were first drawn with the
generator's own guard ring and no lower gate contact, and the kit's KLayout
deck then reported eight gate ends short of their pSD enclosure (pSD.i1) and
the six strips of the 0.4 um devices under the Metal1 area (M1.d). Each of
these devices now sits in an NWell of its own with a tie strip under it, and
the strips of the 0.4 um devices have their Metal1 widened outward.

## Cint's z lead against the MIM

The TopMetal1 lead that takes Cint's top plate down to the z spine was first
2 um wide and reached 0.5 um into the array beside the generator's 1.64 um
tab. That left a notch (TM1.b) and came within 0.6 um of the MIM (MIM.e). The
lead is now as wide as the tab and starts at the array's edge.

## Integrator bench held OUT with a bench loop

The first integrator-alone bench held OUT below EDGE with a high-gain bench
loop onto INN. On the 500 mV range at the slow corner the operating point
settled on a false solution with INN near 1 kV, and the unity-gain measure
found no crossing. OUT is now held through a 1 GH inductor from a source
0.3 V below EDGE. That fixes the DC level without a loop and is open at every
frequency swept. That first run was not kept, so whether it read the schematic or the extracted integrator is not recorded.

## Extracted benches eight times slower

With the TIA and the servo extracted, one setpoint sample took 8.5 minutes
against 73 s on the schematics. Magic's extraction couples nearly every pair
of a block's nets with a capacitor (448 coupling capacitors among about 60
nets in the integrator), and ngspice's default sparse solver then filled the
matrix in from 1,361 to 18,752 non-zeroes, so each iteration cost eight times
as much. A 20 us slice of the setpoint bench ran in 59.6 s with the default
solver and in 7.5 s with KLU, with the same time steps. Every configuration
now asks ngspice for KLU.

## Setpoint step taken before the loop had settled

The step benches started the loop with VCTRL and Cint at the typical balance
(1.155 V) and stepped the setpoint at 300 us. At slow the balance is about
1.08 V, and Cint only comes down with the loop's slow pole (about 170 us,
near the Rz Cint zero), so at 300 us the amplitude was still falling by a few
mV. The step read 2.6% instead of 3.5% and the overshoot 67% of it on the
150 mV range (87% on the 500 mV range). At fast, where the balance is about
1.26 V, the amplitude was still rising at the step. Each corner now has a row
of its own that starts VCTRL and Cint at that corner's balance (vbal, read
from the settled loop runs on the extracted core).

## Start-up overshoot at tt and the pole behind Rz

With the larger detector followers and servo mirror, the 150 mV loop at tt
overshot by 28.5% at start-up on the schematic, above the aim of 25%. The
triode gate's bootstrap puts about 2.3 pF behind Rz, a pole only 6.5 times
above the zero whatever Rz is. Above the zero the crossover follows the
proportional gain gm Rz, so a lower Rz moves the crossover down and the pole
up. With 6 MOhm the overshoot was 22.0% and with 4 MOhm 24.8%, and at 4 MOhm
the 500 mV loop at slow settled in 386 us against 359 us at 6 MOhm, so Rz is
6 MOhm. The same three values gave a step overshoot at slow on the 150 mV
range of 32%, 17% and 0.3%, but that bench still started Cint at the typical
balance (the note before this one), so those step figures hold the settling
tail as well.

## Start-up overshoot at fast on the 150 mV range

The 150 mV loop at fast overshoots by 27.8% at start-up with the core
extracted (27.2% on the schematic), against the aim of 25%. Cint starts at
its limit, about 0.1 V below the turn-on edge, and the balance at fast lies
about 0.33 V below the edge, so after the first peak the amplitude rises once
more while Cint integrates down. Rz of 6 MOhm, chosen for the typical
corner, raised this figure from 23.9% (8 MOhm, schematic), and a lower Cint
limit would leave too little room above the slow corner's balance, about
0.19 V below the edge. It stays open as a design figure; no row depends on
it, and the loop still settles in 279 us there.

## Loop phase at fs

tia_loop read -26, -21 and -14 degrees at fs at the balance VCTRL (slow, tt,
fast, schematic), so at a Q of 2,000 the loop would run 61 to 113 ppm off
series resonance. Splitting the loop at fs at slow gave about -10 degrees
from Rf Cf (Rf is near 10 kOhm at balance), about -9 from the op-amp's finite
loop gain with 5 pF on SENSE, and -8 from the driver, where the DRIVE pole
(12 kOhm with about 3.3 pF) outweighs the lead of the old 80 kHz gate
coupling. We tried, on the schematic:

| change | slow | fast | cost |
|---|---|---|---|
| Cf 3 to 2 pF | +4 | +3 | TIA phase margin 44 deg at fast, so rejected |
| twice the TIA tail current | +3 | +2 | 12 uA, too little alone |
| cancellation 2 to 1.7 pF | +2 | +1 | feedthrough loop up |
| Rb of rhigh, 200 to 80 kOhm | +3 | +7 | the rhigh spread widens the corner spread |
| Rb of rppd 60 kOhm, Cc 4 pF | +18 | +19 | kept |

The gate coupling now has its corner near 500 kHz (with the servo follower's
1/gm in series), in rppd, whose spread is half that of rhigh. On the
extracted core tia_loop reads -8.5, -2.2 and +4.8 degrees at the balance
VCTRL (bench tia_loop, slow, tt, fast). The price is distortion. The
high-pass passes the harmonics on TIAOUT ahead of the fundamental and takes
about 10% of the driver's gain, so TIAOUT swings 22% more for the same
drive. In loop500 at tt on the schematic HD2 went from -21.5 to -18.8 dBc
and HD3 from -40.8 to -33.8 dBc. Three times the servo follower's sink
current left HD3 at -32.4 dBc, so the follower is not the cause. Both HD
rows and the pull row are stretch rows, and the lead stays because the
frequency stability depends on it.

The loop benches' freq_err_pct is not a measure of this phase. The bench
resonator ringing alone, with no loop, reads -0.132% at the benches' 10 ns
step limit (gear) and -0.006% at 2 ns, so most of the -0.15% that loop150
prints at tt is the integration method. The pull row is the model's.

## Supply step read from the one-cycle fundamental

The first supply-step record gave -95.5% for the 0.6 V step. Its measure
took the plain fundamental of each cycle of DRIVE, and in the cycle of the
supply edge DRIVE's DC rises by about 0.39 V, which that fundamental reads as
an amplitude of roughly D / pi. The measure now fits a straight line together
with the fundamental in each cycle and leaves out the cycles that hold the
supply edge. The first version of that fit spanned each cycle from edge to
edge, but a DC step moves the edges found about the running mean by up to 2%
of a cycle, and on a synthetic sine that read the cycle before the step about
3% off. Each fit now spans the median period from its rising edge. These
figures are from bench vstep at tt on the schematic.

## Amplitude dip after a supply step

With the DC removed, the 0.6 V step up still dips the amplitude by 41.9% and
the 0.1 V step by 9.1% (bench vstep at tt on the schematic). The driver's
load returns to VDD, so DRIVE's DC jumps with VDD, and VCTRL falls within
16 us of the step as if the detector had read the DC step as amplitude. The
servo's replica copies the load to VDD, so a load that does not follow VDD
needs the servo redrawn as well. A feed-forward NMOS in the driver, its gate
coupled to VDD, cut the first dip to 24.7% but stretched the recovery from
44 us to 186 us, so it was not kept. The dip stays open (VDD step in the 150
mV loop, Cutting the cause).

## Loops that do not start with a small C0

With the resonator's C0 at 0.5 pF neither loop starts at the slow corner,
and at 0.7 pF the 150 mV loop takes 753 us and the 500 mV loop does not
settle in 900 us (loop150 and loop500 on the schematic). The cancellation
injects 1 pF worth of inverted drive, so a smaller C0 leaves negative
feedthrough and less start-up gain. Cancelling less (xcx of 1.85 pF, the
least that keeps the feedthrough loop under 0.5 at fast) brought only one of
the four slow cases at 0.7 pF inside 600 us and raised the start-up
overshoot at tt from 22% to 40%, so the cancellation stays at 2 pF. The range
was recorded in a C0 record that the resonator-range record (Loop over the resonator range) has since replaced.

That was the circuit with the 80 kHz gate coupling (200 kOhm of rhigh and
10 pF). After the coupling moved to 60 kOhm and 4 pF for the loop phase at
fs, the same record shows both loops settling by 600 us from 0.7 to 1.5 pF
at tt and slow, and at 0.5 pF only the 500 mV loop at slow misses (766 us).

## Start-up overshoot after the gate coupling moved

With the driver's gate coupling at 60 kOhm and 4 pF (the note on the loop
phase at fs), the start-up overshoot moved. In CI, with the core extracted,
the 150 mV loop at fast now reads 10.1% (27.8% before), and the 500 mV loop
at slow reads 28.3%, and 29.0% after the 50 us ramp, against 19.3% before
and the aim of 25%. The coupling takes about 10% of the driver's gain, so
VCTRL balances about 30 mV higher, closer to Cint's limit. The cause of the
larger overshoot at slow was not traced further. No row depends on
the overshoot, and the loop still settles in 430 us there. It stays open as
a design figure.

## Fast path: comparator inputs left floating

The first fast path named its inputs HOLD and REPL inside the integrator,
whose ports are INP and INN, so the comparator read two floating nets and
VALID stayed at 0. The devices now use the port names. These figures and
those of the next four notes are from runs of the 150 mV and 500 mV loops on
the schematic at slow, outside signoff, while the fast path was sized.

## Fast path: arming glitch at power-up

With large SET mirror devices, SET was still high when VALID rose about
27 us into a 1 us ramp at slow, and DISARM dipped to 2.77 V. Small SET
mirrors (w=1 l=4), a longer VALID device and a 20 nA set current, which
filters HOLD < REPL for about 25 us, removed the dip.

## Fast path: operating point that silently became a transient

With the supply settled, the 500 mV thermal start at slow read 392 us and
25.5% overshoot, but the operating point had failed and the run had started
like a power-up. The comparator's REPL-side diode carries no current once
the pair is fully switched. A 1.25 nA trickle into it (xmtra) lets the
operating point converge. A trickle on the HOLD side shifted the threshold
and was removed.

## Fast path: a high-gain sink that overshot its balance

A high-gain comparator into a 240 nA limited sink reacted about 25 us late,
because its mirror gates were 480 um2, and once on it drove z from 1.17 V to
0.95 V, well below the 1.075 V balance. The 500 mV amplitude collapsed to
250 mV and the thermal start at slow settled at 604 us with 28.4%
overshoot. The current-mode output with small mirrors that replaced it
settles at 409 us with 27.7%.

## Fast path: threshold low enough to leak at balance

With the REPL-side device at 5.2 um the 150 mV threshold was low enough to
leave FAST about 88 mV up at balance at fast, a standing sink of 0.2 nA with
a gm of its own, and the integrator's unity-gain frequency at fast rose from
3.95 to 4.38 kHz (integrator_alone, schematic). At 4.4 um it reads 4.00 kHz,
and the thresholds sit near 10, 14 and 14 mV (slow, tt, fast) on the 150 mV
range and 20 to 30 mV on the 500 mV range.

## Overshoot at Rm 15 kOhm with the fast path

The fast path cut the 500 mV loop's start-up overshoot at Rm 15 kOhm and tt
from 99% (extracted core) to 31.1% (schematic), against the row's 25%. HOLD
lags a fast-rising envelope by 10 to 20 us, so the comparator sees the
excess late; in the thermal start at slow HOLD - REPL was still -27 mV at
370 us, when the amplitude was already 579 mV. The 150 mV loop at Rm 15 kOhm
was not helped (41.9%, settling at 637 us), and the run did not save ARM or
FAST, so the cause is not known. Both stay open: overshoot_rm15_500 is
listed in signoff/pending.

## RANGE lowered while running, with the fast path

The fast path pulls VCTRL from 1.17 to 0.91 V within 20 us of RANGE falling
to 150 mV, far below the 150 mV balance near 1.19 V. The amplitude then
undershoots to 81 mV while the main OTA slews VCTRL back at about 1.5 mV/us,
and the loop takes 383 us to come within 10% (about 300 us before). The
sink acts on z alone, as it must to leave no step across Rz, so VCTRL lags z
by about Rz times VCTRL's capacitance. A smaller maximum current or a
matched raising path are the candidates. The figure is from a RANGE toggle
at tt on the schematic, outside signoff.

## Maximum transimpedance raised with a smaller Cf

A first attempt at the resonator range raised the Rf bound to 110 kOhm with
Cf of 1.4 pF, narrowed the triode to 14 um, isolated the sense node with
2 kOhm, bootstrapped the gate from FB alone with 0.33 pF, moved the 500 mV tap
back to tap 36 and rebuilt the C0 copy (gate AC-coupled and self-biased at
twice the current, real gain 0.51). On the schematic it brought Rm 120 kOhm
at tt within the window (-6.7% and -9.1% on the two ranges, against -34% on
the 150 mV range before), TIAOUT HD2 and HD3 at 500 mV to -27.6 and -52.2
dBc at tt, and DRIVE HD2 from 13% to 4.4%, with the TIA phase margin at
58 deg or more. It was not kept, for three reasons. The start-up gain at slow
fell from about 3.0 to 2.75 (an e-fold every 36.5 us), so the thermal start
at slow settled at 701 and 771 us. The start-up overshoot from the ramp rose
to 34 to 44%. And the step and supply benches stopped at 5e-11 s with a
timestep too small under KLU, which main's TIA or main's driver alone avoid.
The model's fit also refused it, because the series load seen through the
loop phase moved from 11.6 to 17.7 kOhm over VCTRL. At slow the new copy
over-cancels C0 (-0.12 pF) and the Rf Cf corner lags 61 deg with the triode
off, which together hold the start gain down. The amplitude rows at Rm
120 kOhm stay open in signoff/pending. The figures are from tia_loop, tia_ac
and the loop benches on the schematic at each corner.

## Tuning range read low after a failed operating point

In CI's run of commit 88afc77 the tuning range at slow read 12.4 dB on the
extracted core, against 26.7 dB on the schematic. tia_ac now holds an
integrator for its EDGE, with both inputs on one 0.6 V source. The fast path's
arming latch then has no definite state, ngspice reported a singular matrix
at DISARM and fell back to a transient operating point, and the lowest VCTRL
points read 9.4 kOhm instead of 1.9 kOhm. The two TIA benches now hold HOLD
100 mV below REPL, as with no signal, so the latch is armed and the operating
point converges. tia_ac at slow on the extracted core then reads 26.8 dB.

## Setpoint balance bench with a DC path through Rm

The first setpoint bench that opened the loop put its tone straight through
Rm into SENSE. About 50 uA of DC then flowed through Rm, the triode left its
working point and DRIVE reached only 58 mV at VCTRL 1.204 V, so both levels
sat far below the setpoint and the integrator's current was saturated at
about 20 nA. The bench now takes the model bench's arrangement, with each Rm
in series with an LC tuned to fs at a Q of 10. The figures are from
`signoff sim signoff/crovane.toml setpoint --corner tt --samples 6` on the
extracted core.

## Setpoint balance bench with VCTRL held alone

With VCTRL held through 1 Ohm and Cint preset by .ic, Cint's top plate did
not start at VCTRL and relaxed through Rz with a 90 us time constant, so the
current read at each level was still moving by about 0.06 nA (0.2% of the
setpoint) every 10 us. Cint's top plate is now held by a source of its own
at the same level, VCTRL through 1 MOhm so that the gate bootstrap still
works at fs, and the integrator's current is the sum of the two holding
currents. What is left to settle is DRIVE's mean, which the servo follows
with a time constant of about 50 us after the tone starts. Same runs as
above.

## Supply balance on the 500 mV range at the 150 mV range's gain

The supply bench's balance runs first scaled the 500 mV tone by the 150 mV
range's drive gain (1.11). The 500 mV range's gain at its balance is about
1.31, so the high level reached 623 mV, 25% over the setpoint, the fast path
fired and the current fell by 150 nA within the window. The 500 mV runs now
use their own gain, and each first level lasts 100 us, because the larger
distortion on that range moves DRIVE's mean further. From `signoff sim
signoff/crovane.toml supply --corner tt` on the extracted core.

## Setpoint steps taken 120 and 200 us after the start

To save time the step benches first stepped at 120 us, then at 200 us,
from VCTRL and Cint preset at each corner's extracted balance. Neither
start had settled. The kicked resonator and the detector's empty hold
capacitor leave an excursion of about 28% in the first 20 us, and on the
500 mV range at tt it fired the fast path and pulled the amplitude 39% low.
The steps then read 80% overshoot (120 us) and 36% at slow on the 150 mV
range (200 us), against 12.7% with the step at 300 us. The steps are back at
300 and 550 us. meas.step now also fails a window whose last 20 cycles
still move by more than 10% of the step, so a shortened run cannot pass on
a level it never reached. From `signoff sim signoff/crovane.toml step150
step500` at each row's corner, extracted core.

## Fast path: a DC reference does not free the sink at power-up

The DC pair (DRIVE's low-passed mean against VCM) was first meant to let the
sink act as soon as REPL was valid. In the 150 mV loop at Rm 15 kOhm (tt,
schematic) HOLD still sat 1.27 V above REPL at 26 us and 60 mV above at
40 us, while DRIVE's mean was already within 10 mV of VCM. The power-up
excursion is held on HOLD, not on DRIVE, and the HOLD clamp takes about
30 us to release it, so FAST was high from 16 to 54 us. The same run showed
that coupling DISARM to VSS does not make the latch power up armed: DISARM
still reached 2.8 V within the 1 us ramp, pulled up through the 5 nA pull-up
and the kick device while their gates lagged VDD. The latch therefore still
arms on HOLD's first fall below REPL, but with 80 nA instead of 20 nA, about
5 us after the fall. In the next run it armed between 60 and 70 us, ahead of
the amplitude's crossing of the setpoint at 79 us. With the 25 us filter
DISARM had only reached 1.5 V when HOLD rose back over REPL.

## Fast path: a mirrored sink that ran weak between its thresholds

With hysteresis added to the sink that mirrored FAST's excess current 16
times, the 150 mV loop at Rm 15 kOhm (tt, schematic) settled at 596 us.
From 100 to 330 us HOLD - REPL sat at 7 to 9 mV, between the two
thresholds, and the sink ran at about a tenth of its 120 nA while the
amplitude stayed 12% over. The sink is now a fixed current switched by FAST
and ARM, with FAST swinging nearly 2 V.

## Fast path: hysteresis thresholds read from a ramp

The comparator alone, on a HOLD ramp of 0.1 mV/us, read about 8 mV of
hysteresis on the 150 mV range with no hysteresis current at all. FAST now
swings nearly 2 V on a fraction of a nA of excess, and its slew lags the
ramp by about 6 mV on the way down. A 1.25 nA hysteresis current on that
range then put the turn-off point at -0.4 to 0.4 mV (slow to fast), so the
150 mV range has none and the 500 mV range has 3 nA, which turns off at 7 to
8 mV. Held at HOLD = REPL after a firing, FAST rests at 0.09 V at fast and
the sink carries 40 pA (the previous sink carried 70 pA there). These runs
were outside signoff.

## Fast path: a fixed sink that overshot after RANGE was raised

A 100 nA sink on both ranges cut the 150 mV loop's settling at Rm 15 kOhm to
456 us (tt, schematic), but in the RANGE toggle at tt one firing on the
500 mV range carried z from 1.217 to 1.110 V, 55 mV past its balance, and the
amplitude fell to 404 mV. RANGE raised still took 201 us to come within
10%. The plant gain is 3.3 times higher on the 500 mV range, so the sink
there is now 50 nA. RANGE raised then reads 120 us and the 150 mV loop at
Rm 15 kOhm 441 us.

## RANGE lowered with the sink disarmed

A falling RANGE edge now disarms the sink until HOLD first falls below REPL,
and the sink no longer moves z during the decay. In the RANGE toggle at tt
(schematic) z still fell from 1.170 to 1.104 V, from the main OTA's own
integration while HOLD droops, the amplitude undershot to 132 mV and came
within 10% 278 us after the edge (300 us before the change). The latch had
not re-armed by the end of the run, 300 us after the edge, although HOLD
sat 15 mV below REPL: SET needs HOLD about that far below REPL, because its
sinks are 1.5 times the REPL side diode. With one SET sink a diode unit
the latch re-armed 150 us after the edge, with HOLD 11 mV below REPL, and
the toggle's figures did not change. The 150 mV and 500 mV loops at slow
and at Rm 15 kOhm (tt) moved by 2 us at most, and at slow SET had fallen
before VALID rose, so the faster latch gave no arming glitch.

## Fast path layout: DRIVE's filter MIM drawn at 30 um

xcm (32 um square) was first placed as one unit. Magic's cap_cmim generator
stops at 30 um, prints a warning and draws that, so the plate leads, placed
for 32 um, met neither plate and LVS saw both plates on nets of their own.
xcm is now 2 x 2 units of 16 um with the columns bridged as in Cint.

## Fast path layout: z shorted to VSS through the sink's tie

The substrate tie under the new sink group put its via 0.2 um inside the
first device. With a dummy first this was harmless, but xmfo now leads the
group, and the tie's drop to VSS met xmfo's drop to z, which LVS reported as
z merged into VSS. The tie now starts 0.8 um further left, with its via
clear of the group.

## Fast path layout: kick pull-up far from a well tie

xmkp (0.5/40) extends the first PMOS row past the comparator, and its far
end stood more than 20 um from the nearest well tie (LU.a in the kit's deck).
That row's tie now runs on under xmkp, inside the well step that holds it.

## Fast path layout: TopMetal1 notch at xcm's top plate lead

A 2 um TopMetal1 lead beside the array's own 1.64 um tab left a notch
(TM1.b). At the tab's width it still did, because the via's 2 um pad stood
only 1.3 um below the plate. The lead now continues the tab at 1.64 um, and
the pad sits 2 um below the array's edge.

## Rm 15 kOhm on the 150 mV range after the fast path repairs

With the repaired fast path the 150 mV loop at Rm 15 kOhm settles in 443 us
on the schematic, but on the extracted core (tt, `signoff sim
signoff/crovane.toml loop150 --corner tt --at rm=15e3`) it enters the band
at 606 us and has not held it for 100 us when the run ends at 700 us. The
sink now acts early (VCTRL falls from 1.27 to 1.06 V by 200 us), but the
balance at this Rm lies 8.4% over the setpoint, so the amplitude comes back
up to 166 mV at 530 us and then creeps down along the band's edge while the
main OTA alone moves VCTRL (1.06 to 1.00 V over 450 us). The systematic error
at low Rm, not the fast path, is what holds the row now. The 500 mV loop in
the same run settles in 392 us with 31.7% start-up overshoot.

## A setpoint sample whose first level had not settled

In the CI run of the repaired fast path (commit 43ec1c9, extracted core),
one of the 30 setpoint samples (sample 27) failed meas.balance: its current
at the first level still moved by 0.9 nA across the window. The tone had
been switched on at full level at t = 0, HOLD went far over REPL within
15 us, the integrator's OTA saturated at about 44 nA, DRIVE fell from 142
to 120 mV, and the first level was still recovering at 60 to 80 us. The
other 29 samples read a sigma of 1.62%. The tone now rises over 20 us.

## Model loops cut to 250 us

The model bench's transistor loops were cut from 400 to 250 us for CI's
time. With the first fast path the loops drifted by 0.13% at the end (tt,
`signoff sim ... model --corner tt`), but in the CI run of the repaired fast
path the 500 mV loop at tt still moved by 2.03% over its last 20 cycles, past
the bench's 1% check. The loops are back at 400 us.

## Repaired fast path taken out again

CI's run of commit 43ec1c9, with the repaired fast path and its redrawn
integrator, passed every row outside the pending list but three, and each of
the three came from a bench's start rather than from the regulated loop.
The 500 mV setpoint step at fast read 29.8%, and still 25.6% with its steps
moved to 400 and 650 us (`signoff sim signoff/crovane.toml step500 --corner
fast`): the step bench's kicked start fires the faster-arming sink, the
amplitude falls to 350 mV and is still recovering at the first step. In the
setpoint bench, samples 13, 21 and 27 failed the settling check with a tone
ramped in over 20 us. The 500 mV model loop at tt had not settled in 250 us.
There was no time left in the session to mend the step benches' start and
to run CI again, so the circuit is back at the first fast path, and the
repaired integrator with its layout (SIGNOFF PASS on its own configuration)
stays in the history (the merge b6d7a80 and the revert that follows it) for the next attempt. The thermal start at slow
on the 500 mV range also read 537 us with it, against 450 us before.
