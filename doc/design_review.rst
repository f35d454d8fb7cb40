Design review
=============

The plan was reviewed by reading before any circuit was drawn, and a second
reading added three start-up and budget cases. This table keeps every finding
that held, what we did about it and where it is checked. "Pending" in the last
column means the check exists but its figure is still on the pending list.
Figures are from the schematic, in the whole run of signoff/crovane.toml,
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - TIA phase margin of 14 to 28 degrees when Rf is low, because the
       op-amp was sized for a feedback factor well below one.
     - Breaks tia_phase_margin
     - The op-amp is compensated for unity feedback (1.35 pF Miller capacitor
       with a 5.7 kOhm nulling resistor, about 6 MHz crossover with the driver
       and the cancellation in place, 50 uA output stage).
     - tia_loop at eight VCTRL points, every corner
   * - R2
     - TIA, driver and C0 form a second loop at 0 degrees with a gain near 3
       at high Rf, so the circuit can start off resonance.
     - Breaks settling and amplitude
     - First cut as planned: Cf of 7.5 pF (1.5 Ad C0) on a resistive drive
       node. It left the slow corner with a start-up gain below one (see
       doc/failures.md), so the plan's fallback is built. The driver cell
       carries an inverted half-scale copy of DRIVE into 2 pF on SENSE, which
       cancels C0, and Cf is 3 pF. The feedthrough loop gain is 0.3 to 0.46.
     - tia_loop prints the feedthrough loop gain (motional branch removed);
       the loop benches print the oscillation frequency against fs
   * - R3
     - 500 mV range settles 10 to 15% high from a fixed K and from DRIVE's
       second harmonic.
     - Breaks amplitude_500
     - K is switched by RANGE (5.2 and 9.3 against the hold node's mean
       current), the driver is degenerated (HD2 under 1% on its own), and the
       amplitude is taken as the fundamental. The triode still leaves 8 to 10%
       of HD2 on DRIVE at 500 mV, so the 2% target is not met; the amplitude
       rows hold because they read the fundamental.
     - loop500 at every corner, with positive excursion, half peak-to-peak,
       fundamental and DRIVE HD2
   * - R4
     - The K cancellation holds at one temperature only.
     - Degrades margin
     - K is set at mid temperature; the residual is carried in the budget.
     - loop150 at slow and fast
   * - R5
     - A current-driven DRIVE lags 17 degrees at fs, so the loop phase
       and the frequency pull grow.
     - Stretch row, start-up
     - DRIVE is a 12 kOhm rppd node, about 13 degrees at 1 MHz.
     - tia_loop prints the oscillator loop phase at fs; the loop benches print
       the oscillation frequency
   * - R6
     - The hold node pole sits near the 500 mV crossover.
     - Degrades margin
     - Droop near 5 mV/us; integrator gm cut by 3.3 on the 500 mV range so both
       ranges cross near 4 kHz.
     - loop500; a setpoint step after settling is still to come
   * - R7
     - A 1 uA integrator tail needs 390 pF of Cint.
     - Area
     - 40 nA tail, 15 pF and 8 MOhm of rhigh (6 MOhm since R21).
     - cells/crovane_integrator.spice; olstep
   * - R8
     - Cint returned to VDD puts a supply step on VCTRL.
     - Degrades margin
     - Cint and Rz return to EDGE, a copy of the triode's turn-on edge taken
       from VTIA, so VDD never reaches the triode's gate.
     - make vstep (outside CI), recorded in doc/vstep.md: back within 3% of
       the amplitude 67 us after a 0.6 V step up and 163 us after the step
       down, typical corner, schematic
   * - R9
     - olstep with the loop open starts VCTRL at a rail.
     - Breaks step_response_down
     - VCTRL is preset mid-swing and each direction is stepped separately;
       a trace within 50 mV of a rail before the step fails the bench.
     - olstep at every corner; a railed trace in the tests of meas.olstep
   * - R10
     - The servo slews DRIVE too slowly from a poor preset.
     - Degrades settling
     - The servo's Ccomp is returned to a preset from a replica of the driver
       and its load whose drain is held at VCM.
     - servo_loop prints the time for DRIVE's DC to reach VCM within 15 mV
   * - C1
     - On the 500 mV range a tail cut by 3.3 slews VCTRL too slowly to settle
       by 600 us.
     - Breaks settling_500
     - The tail stays at 40 nA on both ranges; the 500 mV range cuts gm by
       source degeneration (3.9 MOhm a side, shorted on the 150 mV range).
       VCTRL powers up at the triode's turn-on edge (EDGE) instead of VTIA.
     - loop500 at every corner
   * - C2
     - A fixed Cf with an Ad that follows mobility and supply leaves the hot,
       low-supply crossing with a start-up gain near 1.7.
     - Degrades start-up
     - The driver is degenerated (gm RS of 2.6 to 4.4), so Ad is 4.7 to 5.3
       over corners and crossings, and with C0 cancelled the start-up gain no
       longer rests on Cf matching Ad.
     - Driver gain over the corners and crossings comes from a driver-only
       deck run once outside the repository's benches; loop benches at slow
       and fast
   * - C3
     - At power-up the follower charges HOLD towards VDD before the driver is
       biased, and the integrator then drives VCTRL far past balance.
     - Degrades settling
     - A PMOS clamp copies REPL less a Vgs and discharges HOLD exponentially
       once it passes REPL, so HOLD is back near its no-signal level within a
       few microseconds of DRIVE reaching VCM. The integrator itself is not
       held, because EDGE already starts VCTRL near the turn-on edge.
     - loop150 and loop500 at every corner
   * - R11
     - A resistive DRIVE within 15 degrees needs RD near 12 kOhm, so the
       driver draws (VDD - 1.3 V) / RD, 130 to 210 uA, not the planned 60 uA.
     - Budget
     - Accepted. The supply row (300 uA at typical) still holds; the driver
       needs no bias current, so its IBIAS port and the bias block's IB_DRV
       output are dropped.
     - loop500 idd_ua at typical
   * - R12
     - At power-up Cc takes about 9 pC through Rb, which lands on Ccomp and
       leaves the servo a millisecond of slewing.
     - Breaks settling
     - The servo drives OUT through an NMOS follower with a matched follower
       on the replica side, and Rb is 200 kOhm.
     - servo_loop at every corner
   * - R13
     - The op-amp loop of the TIA cannot be opened from outside the cell.
     - Testability
     - The feedback network returns at a port FB of its own, joined to OUT at
       the top level, so tia_loop opens the loop between them.
     - tia_loop
   * - R14
     - A 0.6 V supply step moves DRIVE's DC by about 0.25 V for a few
       microseconds, because RD returns to VDD. The detector reads the DC step
       as amplitude, so VCTRL dips by about 0.1 V and the amplitude dips
       by about 40% before it recovers.
     - Degrades margin, open
     - None yet. The settled amplitude moves by only 0.42% from 3.0 to 3.6 V,
       which is the row. The servo's replica copies RD to VDD, so a load
       that does not follow VDD means redrawing the servo too. A supply
       feed-forward in the driver alone cut the first dip from 42% to 25%
       with the earlier gate coupling but stretched the recovery, and was
       not kept (VDD step in the 150 mV loop, Cutting the cause). With the
       present coupling, before the integrator's fast path, the 0.6 V step
       moved DRIVE's DC by 186 mV and the amplitude by -27.8% (R44 for the
       circuit with the fast path).
     - make vstep, doc/vstep.md
   * - R15
     - Start-up windup. VCTRL wound up to 1.65 to 1.85 V, past the triode's
       turn-on edge, while the oscillation grew, and the per-cycle DRIVE
       amplitude peaked near twice the setpoint on both ranges at every
       corner. The decay from that peak set settling_500 at slow.
     - Breaks linearity of the resonator, settling margin
     - The integrator clamps VCTRL a few tens of mV above EDGE and limits
       Cint about 0.1 V below it, both with small PMOS followers biased from
       IBIAS, so the control stays continuous and the small-signal
       integrator and its zero are unchanged at balance. A fast-attack pair
       was tried and removed (doc/failures.md). The HOLD clamp's gate sits
       at ground at slow on the 150 mV range, as the review estimated (5 mV
       once settled, in loop150 at slow on CI's extracted netlists with the
       gate saved), so the clamp's 2 nA is missing there; the systematic error at slow on
       that range stays inside the row. In CI, with the core extracted and
       the present gate coupling (R18), the overshoot is 10 to 24% except
       on the 500 mV range at slow (28.3%, 29.0% after the 50 us ramp).
       The settling rows read 233 to 430 us.
     - loop150 and loop500 print overshoot_pct; settling rows; the
       slow-ramp rows (R20)
   * - R16
     - Start-up gain rests on C0 matching the cancellation. A C0 of 0.5 pF
       leaves the feedthrough negative and slows the start.
     - Degrades start-up
     - Recorded on the schematic at tt and slow. With the gate coupling of
       R18 both loops settle by 600 us from 0.7 to 1.5 pF, and at 0.5 pF
       only the 500 mV loop at slow misses (766 us). The start-up overshoot
       reaches 34 to 50% at 1.5 pF. On the earlier circuit the range began
       between 0.7 and 1.0 pF, and cancelling less was held to 1.85 pF by the
       feedthrough loop at fast, so the cancellation stays at 2 pF.
     - make resonator-range (Loop over the resonator range), the
       datasheet
   * - R17
     - Setpoint mismatch margin. 30 samples gave sigma 2.84% against 3%.
     - Binding row at risk
     - Sampling one group of devices at a time (doc/mismatch_groups.md)
       put the detector followers, the integrator's pair and mirror and the
       servo's mirror on top. Each of them now has four times its area, and
       30 samples on the extracted core give 1.60% in CI (doc/mismatch.md).
     - setpoint_mismatch
   * - R18
     - The loop runs 0.22 to 0.31% below fs at Q of 200, a loop phase of 45
       to 60 degrees at balance, and the phase moves with VCTRL.
     - Stretch row
     - The driver's gate coupling (rppd Rb of 60 kOhm, Cc of 4 pF) leads
       by about 25 degrees at fs and cancels the DRIVE pole and the TIA's
       lag. tia_loop reads -8.5, -2.2 and +4.8 degrees at the balance
       VCTRL on the extracted core (slow, tt, fast). HD2 and HD3 on TIAOUT
       lost 3 and 7 dB (doc/failures.md, with the other attempts).
     - tia_loop (phase_bal_deg), the model's pull row
   * - R19
     - The supply step record counts DRIVE's DC step as amplitude.
     - Record
     - The dip is now the fundamental of each cycle fitted with a straight
       line, the cycles of the supply edge left out, for steps of 0.6 V and
       0.1 V. On the circuit before the fast path it read -27.8% and -2.5%
       for the steps up, so the dip is real (R14).
     - make vstep (VDD step in the 150 mV loop)
   * - R20
     - Start-up rests on the 1 us supply ramp's kick. With a 100 us ramp at
       slow the 500 mV loop settled 667 us after the ramp.
     - Settling rows measured the ramp
     - The VCTRL clamp and the Cint limit (R15) keep the gain high until the
       amplitude nears the setpoint, so a slow start no longer winds up. Two
       rows of our own start both loops with a 50 us ramp at slow, and in
       CI they settle 334 and 401 us after the ramp.
     - slow_ramp_150 and slow_ramp_500
   * - R21
     - The triode-gate bootstrap puts about 2.3 pF behind Rz, a pole near the
       amplitude loop's crossover.
     - Loop damping
     - A 4% setpoint step up and down after settling, on both ranges at
       every corner, shows how well the loop is damped, each corner started
       at its own balance. The pole that the bootstrap puts behind Rz moves
       up as Rz falls, while the crossover, set by the proportional gain
       above the zero, moves down. Rz is now 6 MOhm, which cut the start-up
       overshoot at tt on the 150 mV range from 28.5% to 22% (schematic).
       The bootstrap is not isolated, because no step overshoots by 25%.
     - setpoint_step_150 and setpoint_step_500
   * - R22
     - Start without the ramp's kick. With VDD and REF already up and the
       resonator at its thermal level (0.4 mV on Cm at -40 C), the 500 mV
       loop at slow settled at 617 us, because Cint crept from its limit to
       its balance at the integrator's slew.
     - Breaks settling_500 for a slow supply
     - A normally-off sink into z (Cint's top) alone, up to about 100 to
       200 nA over corners, switched on by a second PMOS pair on HOLD and
       REPL once HOLD passes REPL by about 10% of the setpoint, and armed
       only after HOLD has first fallen below REPL with REPL valid. On the
       schematic the thermal starts at slow settle at 452 and 408 us (150 and
       500 mV).
     - thermal_start_150 and thermal_start_500
   * - R23
     - Overshoot grows with the distance from Cint's limit to the balance: 99%
       at Rm 15 kOhm on the 500 mV range at tt.
     - Resonator driven at twice its level
     - The fast path of R22 cuts it to 31.1% (schematic), short of the 25%
       aim. HOLD lags a fast-rising envelope by 10 to 20 us, so the rest is
       the detector's (doc/failures.md). Open.
     - overshoot_rm15_500 (pending); make resonator-range
   * - R24
     - The loop runs out of gain above about 90 kOhm.
     - Product range narrower than the model's
     - A first attempt (110 kOhm bound, 1.4 pF Cf) brought Rm 120 kOhm inside
       the window but slowed the thermal start at slow past 600 us, raised
       the start-up overshoot and broke the step and supply benches under
       KLU, so it was not kept (doc/failures.md). Open.
     - amplitude_rm120_150 and amplitude_rm120_500 (pending); make
       resonator-range
   * - R25
     - Half of the triode bootstrap goes to the op-amp's virtual ground, so
       the gate follows 0.47 of TIAOUT; the 500 mV tap sits half a unit high
       to offset the HD2 lift.
     - Stretch rows
     - Built only in the attempt of R24 (0.33 pF from FB alone, the gate at
       0.64 to 0.68 of TIAOUT, tap 36), where HD2 and HD3 at 500 mV read
       -27.6 and -52.2 dBc at tt. Not in the circuit yet. Open.
     - tia_hd2_500 and tia_hd3_500
   * - R26
     - The C0 copy runs at a gain of 0.33, so it cancels 0.66 pF and nearly
       cuts off at DRIVE's negative peak.
     - Margin
     - Built only in the attempt of R24 (copy AC-coupled and self-biased at
       twice the current, gain 0.50 to 0.51, residual -0.12 to +0.11 pF over
       corners). Not in the circuit yet. With the sweep of R27 the
       feedthrough loop at fast reads 0.503 with the triode off, just over
       its budget of 0.5. Open.
     - tia_loop (ft_gain); make resonator-range
   * - R27
     - tia_ac and tia_loop stopped at VCTRL of 1.40 V, below the triode's
       edge at fast.
     - Measurement
     - Both benches read EDGE from an integrator in the bench and sweep up
       to EDGE + 0.1 V. On the schematic the worst phase margin is 58.5 deg
       at fast and the tuning range 24.7 to 26.7 dB.
     - tia_phase_margin, tuning_range
   * - R28
     - Five private-well PMOS in the integrator 1.4 um apart with wells on
       different nets; the kit's deck passes them.
     - Foundry DRC, leakage
     - Wells of different nets at least 3.4 um apart with substrate ties
       between. layout/wells.py traces each well's net and fails make layout
       on wells of different nets closer than 1.8 um (doc/layout.md).
     - make layout; tests/test_wells.py
   * - R29
     - EDGE replica drawn unlike the triode; no fill exclusion; private
       routers and typed-in offsets.
     - Matching, maintainability
     - xme is drawn as xmf (two 10 um fingers in a guard ring). Fill
       exclusion covers matched devices, resistor and MIM arrays and the
       high-impedance routes in a chip view of each block, because Magic's
       extraction loses about half the wiring capacitance under the nofill
       layers. One channel helper in layout/core.tcl serves the detector,
       integrator and servo, and sizes come from the placed cells.
     - LVS and each drawn block's row
   * - R30
     - The model's pull uses two loop-gain forms and the small-signal phase.
     - Stretch row on a biased figure
     - Open, for the model's next revision.
     - pull_q2000
   * - R31
     - The model is judged on settled amplitude alone.
     - The model's main use unchecked
     - Open, for the model's next revision.
     - model_agreement
   * - R32
     - A fast path through the OTA's own output would step VCTRL through Rz
       and snap the gain.
     - Breaks the continuous control
     - The fast sink drives z alone (R22), so VCTRL follows it through Rz
       without a step, and it is off at balance. The integrator's
       unity-gain frequency reads 4.00 to 4.45 kHz with it (schematic).
     - integrator_unity_gain; setpoint-step rows
   * - R33
     - Growth from the thermal level is 12.4 e-folds, not the few the plan
       counted.
     - Plan's targets infeasible as written
     - Judged at 600 us with the aim of 480 us. The start-up gain at slow is
       still about 3.0; the attempt of R24 lowered it to 2.75. The fast path
       shortens the settling tail enough for both thermal starts to settle
       by 452 us (schematic).
     - thermal_start_150 and thermal_start_500
   * - R34
     - With the cancellation fixed, a loop stable at C0 of 1.5 pF cannot
       start at 120 kOhm with C0 of 0.7 pF.
     - Plan's range target infeasible
     - The record holds off-nominal C0 only up to 40 kOhm and judges
       120 kOhm on amplitude.
     - make resonator-range
   * - R35
     - A trim code searched on a detector-and-integrator bench misses the
       servo's offset.
     - Trimmed sigma
     - Open, with the setpoint trim.
     - the trimmed-sigma record (not built)
   * - R36
     - The additions would double CI's time.
     - CI aim
     - One CI row a feature where one run shows it (two thermal starts,
       Rm 15 and 120 kOhm at tt); the Rm, C0 and event matrices are make
       resonator-range. CI's run of commit 88afc77 took 2,791 s, against
       the aim of 30 minutes, so the time still has to be found in the runs
       themselves. Open.
     - CI wall time
   * - R37
     - With DVDD absent, cross-coupled level shifters start undetermined.
     - Amplitude window
     - Open, with the setpoint trim.
     - a level-shifter bench (not built)
   * - R38
     - CI's time. A whole-loop run with the core extracted costs about 1.4
       CPU seconds per us of transient on the slower machines, CI had grown
       to about 32,000 us of it, and the supply bench ran four loops in one
       deck, past its 30-minute time-out on a slower machine.
     - CI fails on a slower machine; 30-minute aim missed
     - The setpoint and supply benches read the settled amplitude as the
       integrator's balance, from its current at two drive levels with the
       loop opened at the resonator (150 and 4 x 150 us, against 400 and
       4 x 400 us). Loop runs end at 700 us and meas.loop counts a run as
       settled only with 100 us of held band. The model bench runs one
       ngspice at a time. The step runs stay at 800 us, because steps at
       120 and 200 us came before the start had settled, and the model's
       loops at 400 us, because 250 us did not settle (doc/failures.md).
       CI's run of commit 43ec1c9 took 4,288 s on one of the slower
       machines, so the aim is still missed. Open.
     - CI wall time and the bench time table in the README
   * - R39
     - After RANGE falls the armed sink integrates through the resonator's
       own decay and drives z past the shared balance.
     - RANGE lowered at its aim with no margin
     - Open. A disarm on the falling RANGE edge was designed and
       drawn (278 us to come back on the schematic, 300 us before), but the
       repaired fast path was taken out again after CI's run of 43ec1c9
       (doc/failures.md).
     - make resonator-range, RANGE lowered
   * - R40
     - At Rm 15 kOhm the 150 mV amplitude passes the setpoint before the
       latch arms, so the loop settles at 607 to 637 us at tt.
     - Specification's 600 us at tt within the resonator range
     - Open. A comparator on DRIVE's mean alone does not free the sink at
       power-up, because the excursion is held on HOLD; a latch that arms
       5 us after HOLD's first fall entered the band at 606 us on the
       extracted core. Taken out again with the repaired fast path.
     - settling_rm15_150 and overshoot_rm15_500 (pending)
   * - R41
     - The sink has no hysteresis, so RANGE raised takes 201 us against the
       150 us aim.
     - Plan target
     - Open. A switched sink with hysteresis read 120 us on the schematic,
       but was taken out again with the repaired fast path, because the
       step benches' kicked start fired it.
     - make resonator-range, RANGE raised
   * - R42
     - The in-phase transimpedance peaks near 21.7 kOhm whatever the Rf
       bound, so Rm of 120 kOhm needs its gain from the driver.
     - Plan target (Rm 120 kOhm)
     - Open, after the setpoint trim. The pending reasons name the cause.
     - amplitude_rm120_150 and amplitude_rm120_500 (pending)
   * - R43
     - The loop's damping at high Q was estimated without DRIVE's own
       proportional path.
     - Estimate withdrawn
     - Open, with the model's grid over Q.
     - the model's step rows (not built)
   * - R44
     - A 0.6 V supply step at slow drops the settled 150 mV amplitude to
       about 50 mV for 210 us, because the detector reads DRIVE's DC jump
       as amplitude and the integrator's fast sink then fires.
     - Robustness on a supply that is not quiet
     - Open. The comparator on DRIVE's mean was taken out again with the
       repaired fast path. make vstep still runs at tt only, and its
       record's table is from the circuit before the fast path.
     - make vstep
