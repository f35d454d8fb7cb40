# Crovane

Crovane is the sustaining amplifier and amplitude control of a 1 MHz MEMS
reference oscillator on IHP SG13G2, built from sg13_hv devices for a 3.0 to
3.6 V supply and -40 to 105 C. The sense electrode feeds a two-stage Miller TIA
whose feedback is a PMOS triode in parallel with a MIM capacitor. An inverting,
resistively loaded common-source driver closes the loop on the drive electrode.
A peak detector compares the drive amplitude with a setpoint from a resistor
ladder (150 mV or 500 mV peak, picked by the RANGE pin), and a gm-C integrator
moves the triode's gate until the two agree. The control is continuous, so the
loop gain never snaps between extremes as it does with a comparator and an RC
filter.

```
            +----------------- resonator (bench) ------------------+
            |  Rm 40k, Lm 1.27 H, Cm 19.9 fF, C0 1 pF, pads 2 pF    |
          SENSE <------------- C0 cancellation (2 pF) --------+   DRIVE
            |                                                 |     ^
        +---v---+  TIAOUT  +--------------------+  gate   +--------+ |
  VTIA->| tia * |--------->| driver (Cc, Rb,    |<--------| servo *|<+ low-passed
        +---^---+          | RD, RS, inverter)  |         +---^----+ |
            | VCTRL        +--------------------+             | VCM  |
      +-----+--------+  HOLD, REPL  +------------+            |      |
      | integrator * |<-------------| detector * |<-----------+------+
      +--------------+              +-----^------+   VSET     |
                                          |                   |
   REF (2.0 V through 1 kOhm) --> ladder (rppd, RANGE mux) --> VTIA, VCM, VSET
   bias (beta multiplier with start-up) --> IB_TIA, IB_SERVO, IB_DET, IB_INT

   * drawn in layout/ and simulated from its extracted netlist
```

## Blocks

One block a file in `cells/`, each a hand-written SPICE subcircuit with the
reasons for its sizes beside the devices. `cells/crovane.spice` wires them.
The core (TIA, detector, servo and integrator) is also drawn, one Magic script
a block in `layout/`, and every bench simulates those four blocks from their
extracted layouts.

| Cell | Function | Ports |
|---|---|---|
| crovane | top level | VDD VSS REF RANGE SENSE DRIVE |
| crovane_tia | two-stage Miller op-amp, triode Rf with a 50 kOhm rppd bound, 3 pF Cf, gate bootstrap | VDD VSS IN OUT FB VTIA VCTRL IBIAS |
| crovane_driver | degenerated NMOS common source into 12 kOhm of rppd, Cc and Rb on the gate, C0 cancellation | VDD VSS IN BIAS OUT CANCEL |
| crovane_servo | 5T OTA DC servo with low-pass and a buffered output, Ccomp returned to a replica preset | VDD VSS DRIVE VCM OUT IBIAS |
| crovane_detector | NMOS peak follower, 2 pF hold, bleed, replica at K times the hold current, HOLD clamp | VDD VSS DRIVE VSET RANGE HOLD REPL IBIAS |
| crovane_integrator | PMOS-input 5T OTA into 6 MOhm and 15 pF, returned to the triode's turn-on edge, with an armed fast sink on Cint for large errors | VDD VSS INP INN OUT VTIA RANGE IBIAS |
| crovane_bias | self-cascoded beta multiplier with start-up | VDD VSS IB_TIA IB_SERVO IB_DET IB_INT |
| crovane_ladder | 40-unit rppd ladder, RANGE inverter and transmission-gate mux | VDD VSS REF RANGE VTIA VCM VSET |

RANGE is a static CMOS input: low selects 150 mV, high selects 500 mV. FB is
joined to OUT at the top level and is brought out so that a testbench can
open the op-amp loop. CANCEL is joined to SENSE.

## Results

The table below is from the CI run of the circuit before the integrator's fast
path was added, and it has not been redrawn from a run of the present
circuit. The present circuit's own figures so far are these. On the
schematic (`signoff sim --schematic`), the thermal-level starts at slow settle
in 452 us (150 mV) and 408 us (500 mV). In CI's run of commit 88afc77 with
the core extracted, the 500 mV overshoot at Rm of 15 kOhm read 33.5% and the
amplitude at Rm of 120 kOhm -34.5% and -29.0% (150 and 500 mV, tt), rows
listed in `signoff/pending`. With the present benches, the setpoint sigma
over 30 samples reads 1.54% on the extracted core, the model matched the
transistors within 0.82% at tt with its loops cut to 250 us (they are back
at 400 us), and the supply change reads 0.74% (`signoff sim
signoff/crovane.toml` of setpoint, model and supply at tt).

The setpoint and supply benches now read the settled amplitude as the
integrator's balance. Each opens the loop at the resonator with a tone
behind Rm, holds VCTRL through 1 MOhm and Cint's top plate with sources, and
takes the drive amplitude at which the integrator's current crosses zero
from two levels 3% either side of the setpoint. `doc/mismatch.md` compares it
with the closed loop on the same six seeds: 0.83% lower on average, with a
sigma of 2.10% against 2.00%. The supply change reads 0.74% this way,
against 0.42% from the closed loop. The loop benches end at 700 us, and a
run counts as settled only when the band then holds for 100 us.

The last whole CI run, of commit 43ec1c9, held a repaired fast path that was
taken out again, because the step benches' kicked start fired it and the
500 mV setpoint step at fast read 29.8% (`doc/failures.md`). That run is not
the present circuit, so its figures are not in the table; its bench times
are in "Running it".

Every row was run twice at tt (3.3 V, 27 C), slow (ss, wcs passives, 3.0 V,
-40 C) and fast (ff, bcs passives, 3.6 V, 105 C). The extracted figures (ext)
come from CI's `signoff run signoff/crovane.toml` on a clean clone, with the
TIA, detector, servo and integrator simulated from their extracted layouts
and the driver, bias and ladder as schematics. The schematic figures (sch)
come from `signoff sim signoff/crovane.toml ... --schematic` on the same
circuit, with every block a schematic, and the model rows only from the
extracted run. The mismatch row is 30 fixed-seed samples at tt in both runs,
but extraction renumbers the devices, so the two runs draw different
samples. A row that states one corner has its figure only there. The table
is written by `doc/results_table.py` (`doc/results_table.md`), and
`doc/datasheet.md` sets it out for a user of the IP.

| Row | Limit | tt sch | tt ext | slow sch | slow ext | fast sch | fast ext |
|---|---|---|---|---|---|---|---|
| Amplitude error, 150 mV loop at typical | -10 to 10 % | 2.13 | 2.05 |  |  |  |  |
| Amplitude error, 150 mV range | -10 to 10 % | 2.13 | 2.05 | 2.26 | 2.18 | -3.81 | -3.82 |
| Amplitude error, 500 mV range | -10 to 10 % | 1.62 | 1.56 | 2.17 | 2.07 | -0.0259 | 0.0228 |
| Settling from the supply ramp, 150 mV | at most 600 us | 312 | 323 | 319 | 318 | 114 | 233 |
| Settling from the supply ramp, 500 mV | at most 600 us | 333 | 345 | 438 | 430 | 272 | 281 |
| Settling after a 50 us ramp, 150 mV (own row) | at most 600 us |  |  | 289 | 305 |  |  |
| Settling after a 50 us ramp, 500 mV (own row) | at most 600 us |  |  | 404 | 410 |  |  |
| Overshoot of a 4% setpoint step, 150 mV (own row) | at most 25 % | 0.331 | 0.366 | 12.7 | 14.2 | 0.107 | 0.115 |
| Overshoot of a 4% setpoint step, 500 mV (own row) | at most 25 % | 2.36 | 2.52 | 1.55 | 1.68 | 4.39 | 4.58 |
| Amplitude change, 3.0 to 3.6 V | at most 3 % | 0.43 | 0.422 |  |  |  |  |
| VCTRL move in 100 us, 20% step up | at least 5 mV | 76.1 | 74.9 | 102 | 99.9 | 65.6 | 64.8 |
| VCTRL move in 100 us, 20% step down | at least 5 mV | 81.2 | 80.9 | 118 | 118 | 65.2 | 64.6 |
| TIA phase margin, worst over VCTRL | at least 55 deg | 64.1 | 63.8 | 69.1 | 68.8 | 58.5 | 58.2 |
| Servo phase margin | at least 45 deg | 85.3 | 84.9 | 82.5 | 82 | 87.3 | 86.9 |
| Bias start-up | at most 20 us | 2.26 | 2.26 | 2.39 | 2.39 | 2.09 | 2.09 |
| Transimpedance tuning at 1 MHz | at least 20 dB |  |  | 26.8 | 26.9 |  |  |
| VDD current, 500 mV range | at most 300 uA | 263 | 263 |  |  |  |  |
| Setpoint error sigma, 150 mV, 30 samples | at most 3 % | 1.52 | 1.65 |  |  |  |  |
| Model against transistors | at most 5 % |  | 0.377 |  | 0.613 |  | 0.829 |
| TIA HD2, 500 mV range (stretch) | at most -40 dBc | -18.8 | -18.5 | -18 | -17.8 | -19.5 | -19.2 |
| TIA HD3, 500 mV range (stretch) | at most -40 dBc | -33.8 | -33.2 | -33.5 | -33 | -33.8 | -33.2 |
| Frequency pull at Q of 2,000, model (stretch) | at most 50 ppm |  | 9.3 |  | 47.7 |  | 31.1 |

Every row passes on the extracted core except the stretch rows on the TIA's
distortion. The driver's gate coupling, which holds the loop phase at fs
within 10 degrees at every corner, costs about 3 and 7 dB of HD2 and HD3
(`doc/failures.md`). The same runs printed these design figures beside the
rows.

| Figure | tt sch | tt ext | slow sch | slow ext | fast sch | fast ext |
|---|---|---|---|---|---|---|
| Start-up overshoot, 150 mV (aim 25%) (%) | 16.4 | 15.6 | 16.8 | 17.5 | 9.92 | 10.1 |
| Start-up overshoot, 500 mV (aim 25%) (%) | 23.2 | 23.5 | 27.1 | 28.3 | 16.1 | 17 |
| Oscillation frequency against fs, 150 mV (%) | -0.146 | -0.146 | -0.183 | -0.184 | -0.109 | -0.109 |
| DRIVE second harmonic, 500 mV (%) | 13.1 | 13.5 | 14.5 | 14.8 | 12.1 | 12.6 |
| Feedthrough loop gain, motional branch removed | 0.37 | 0.37 | 0.277 | 0.276 | 0.416 | 0.416 |
| Oscillator loop phase at fs, balance VCTRL (deg) | -2.29 | -2.23 | -8.58 | -8.51 | 4.75 | 4.81 |
| Oscillator loop phase at fs, triode off (deg) | -31.4 | -31.9 | -48.9 | -49.4 | -1.74 | -1.83 |
| DRIVE DC within 15 mV of VCM after the ramp (us) | 8.64 | 9.95 | 10.9 | 20 | 6.54 | 7.18 |
| VDD current, 500 mV range (uA) | 263 | 263 | 213 | 213 | 329 | 329 |

The oscillation frequency figures hold the transient's own error. At the
loop benches' step, ngspice rings the bench resonator alone 1,310 ppm low
(0.006% at a 2 ns step), so nearly all of the -0.15% at tt is the
integration method. The model bench takes the loop's frequency against the
lone resonator for that reason (`doc/model.md`), and the pull row is the
model's.

The start-up overshoot is the largest per-cycle amplitude over the setpoint,
taken as a running median of five cycles. The aim of 25% is missed on the
500 mV range at slow (28.3% extracted). The attempts are in
`doc/failures.md`.

The servo bench feeds the driver's input from a 2.0 V bench source through
1 kOhm, standing for the TIA output, with a 100 mV, 1 MHz tone on it; the
loop benches run the real TIA. The VDD current row is stated at typical
only. At the fast corner the driver's rppd load alone takes (VDD - 1.3 V) /
12 kOhm, so the whole IP draws 329 uA there. The second harmonic on DRIVE is
12 to 15% at 500 mV. The amplitude is taken as the fundamental, so this does
not move the amplitude rows, but the plan's target of 2% is not met. The
setpoint mismatch is recorded by group in `doc/mismatch.md`, and the
crossings of the specification's ranges in `doc/crossings.md`.

## Layout

The four core blocks are drawn in Magic from the kit's device generators by
`make layout`, which writes `build/layout/crovane_<block>.gds`. Each block has
a configuration of its own in `signoff/` that runs DRC in the kit's KLayout
deck, LVS with netgen and one row on that block alone, and every one of them
ends in SIGNOFF PASS. `doc/layout.md` describes the floorplans and the
matching, and the pictures are in `doc/`.

| Block | Area (um2) | Own row | Limit | tt sch / ext | slow sch / ext | fast sch / ext |
|---|---|---|---|---|---|---|
| crovane_tia | 9,890 | op-amp phase margin, TIA alone | at least 55 deg | 59.5 / 59.4 | 63.3 / 63.2 | 55.9 / 55.6 |
| crovane_detector | 15,593 | HOLD less REPL at the setpoint | -7.5 to 7.5 mV | -5.17 / -5.08 | -4.56 / -4.47 | -2.47 / -2.38 |
| crovane_servo | 41,688 | preset loop phase margin | at least 45 deg | 64.5 / 60.4 | 63.3 / 58.6 | 65.9 / 62.5 |
| crovane_integrator | 36,082 | unity-gain frequency gm / 2 pi Cint | 3.0 to 5.5 kHz | 4.17 / 4.12 | 4.45 / 4.40 | 3.95 / 3.90 |

The extracted figures and the areas come from CI's `signoff run` on each
block's own configuration, and the schematic ones from `signoff sim
signoff/crovane_<block>.toml <bench> --schematic`. The drawn core covers
103,253 um2 in its four cells, without a top level.

## Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a
copy of the project, rebuilds with `make layout` and judges on one item. The
two circuit slips change the schematic and the layout alike, so LVS still
matches and the row itself must catch them.

| Fault | Configuration | Caught by | Figures with the fault |
|---|---|---|---|
| Miller capacitor tied straight to n2, nulling resistor left out (`tia_no_nulling_resistor.patch`) | crovane_tia | tia_alone_phase_margin | 37.4, 37.3 and 37.7 deg at tt, slow and fast, against at least 55 |
| One of the five 150 mV replica sink units wired to the switched kx net, so K is 4 (`detector_k_units.patch`) | crovane_detector | detector_transfer | HOLD - REPL of -10.6, -9.6 and -9.2 mV, against -7.5 to 7.5 |
| One via of the TIA's n1 trunk left out (`tia_n1_via.patch`) | crovane_tia | LVS | the open |

The figures come from `signoff sim` on a patched copy with the core
extracted. The K slip also moves the model. On the same patched copy the
model bench at tt puts the settled 150 mV amplitude at 162.2 mV, against
153.4 mV without the slip, and the transistor loop agrees (161.6 mV). That
is 8% above the setpoint and inside the amplitude window, so only the
detector's own row catches it.

## Running it

The machine needs ngspice 45 with OSDI, OpenVAF, Magic, the IHP SG13G2 kit under
`$PDK_ROOT` and the `signoff` command, which this project relies on as its
sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off,
and every configuration in `signoff/` ends in SIGNOFF PASS in CI.

```
make setup && make loop     # Python packages, then the 150 mV loop at typical
make test                   # the measurement tests (pytest)
make layout                 # the drawn blocks' GDS, which every configuration reads
make signoff                # every row of signoff/crovane.toml at every corner
```

`make loop` draws the core and prints the amplitude error, the settling time
and the supply current of the 150 mV loop at typical, with the core
extracted. Six targets run outside CI because
they take long: `make model-grid` runs the model bench at typical on the
extracted core and then its fitted Verilog-A model over Q and Rm
(`doc/model_grid.md`), `make vstep` steps VDD by 0.6 V and by 0.1 V in the
settled 150 mV loop (`doc/vstep.md`), `make resonator-range`
runs both loops at tt and slow over Rm of 15 to 120 kOhm and C0 of 0.7 to 1.5 pF,
and the 150 mV loop through a RANGE toggle, REF up before VDD and a 20 us VDD
loss, on the schematic (`doc/resonator_range.md`), `make crossings` runs the block benches and both
loops at the crossings of the specification's ranges (`doc/crossings.md`),
`make mismatch-groups` samples the setpoint with one group of devices
mismatched at a time (`doc/mismatch_groups.md`), and `make plots` draws the
datasheet plots.

`make plots` runs loop150, loop500, tia_ac and tia_loop at tt with the core
extracted and writes the PNGs in `doc/plots/`. Both loops also run once more
with the 50 us supply ramp of their own rows, so this takes about 12 minutes
with two simulations at a time. The setpoint histogram is drawn from the 30 samples of an
existing run, `build/signoff/crovane` unless `MISMATCH_RUN` names another, and
the target stops at once if that run has no setpoint samples. `make
plot-pictures` redraws from runs already made. The results table is written
by `doc/results_table.py` from the `spec/values.csv` of named runs, for
example `make results-table RUNS="sch=build/sch ext=build/signoff/crovane"`.

`.ci/run` installs the Python packages into `build/venv`, runs `make layout`
and `make test`, then `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`. CI's run of commit 43ec1c9 on a clean clone took
4,288 s (71.5 minutes) on this 8-core machine, against the aim of 30
minutes. The spec check of `signoff/crovane.toml` took 3,950 s of it. That
commit held the repaired fast path that was taken out again; its benches are
the present ones but for the model's loops (250 us there, 400 us now) and
the setpoint steps' presets. Its benches ran for these times, each run taken
from its own run files' times (`python3 -m meas.bench_times
build/signoff/crovane`). Every run is one single-threaded ngspice, so the sum
is the CPU time to within the machine's sharing.

| Bench | Runs | Run time, all runs (s) | Longest run (s) |
|---|---|---|---|
| loop500 | 7 | 6,604 | 1,060 |
| loop150 | 7 | 6,315 | 967 |
| setpoint | 30 | 5,045 | 207 |
| step150 | 3 | 3,456 | 1,185 |
| step500 | 3 | 3,423 | 1,178 |
| model | 3 | 2,270 | 1,010 |
| olstep | 3 | 1,129 | 405 |
| tia_loop | 3 | 976 | 341 |
| supply | 1 | 834 | 834 |
| servo_loop | 3 | 302 | 112 |
| tia_ac | 1 | 64 | 64 |
| bias | 3 | 7 | 3 |
| all | 67 | 30,426 | 1,185 |

This machine is one of the slower of its kind: a 700 us loop run with the
core extracted took 900 to 1,060 s, about 1.4 s per us. The whole-loop
transient is now about 21,000 us, against about 32,000 us before. The
setpoint samples went from 400 to 120 us each, the supply bench from four
400 us loops to four 150 us balance runs, and the loop runs from 900 to
700 us. The step runs are still 800 us, because steps taken 120 and 200 us
after the start came before the kicked start had settled, and the model's
loops went back to 400 us after 250 us did not settle (`doc/failures.md`).
The longest run, 1,185 s, is within the 30-minute time-out of a run but over
half of it. A run of that length fits CI's 2-hour limit but misses the
30-minute aim by more than a factor of two on this machine. The loop benches
(12,900 s) and the step benches (6,900 s) are most of what is left, and both
spend most of their time settling from their start.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | the circuit, one subcircuit a file |
| layout | Magic scripts that draw the core blocks, their driver, the GDS fix and the picture script |
| benches | ngspice testbenches, one a row group, and the bench resonator |
| meas | measurement scripts that the benches call after ngspice (numpy, scipy) |
| model | the Verilog-A envelope model, compiled with OpenVAF by the model bench |
| tests | pytest tests of `meas` and of the datasheet scripts, with their small inputs in `tests/cases` and the planted faults in `tests/faults` |
| signoff | the locked limits, the configurations and the pending list |
| doc | design review, design failures, layout notes and pictures, crossings, mismatch, supply step and C0 range records, the datasheet, its plots and results table with their scripts |

## Open items

`signoff/pending` lists every row that is not met yet and every part of the
specification that is not built yet, and CI prints it. The rows not met are
the 150 mV loop's settling at Rm of 15 kOhm (607 to 637 us on the schematic
against 600 us), the start-up overshoot at Rm of 15 kOhm on the 500 mV range
(33.5% extracted against 25%) and the amplitude at Rm of 120 kOhm on both
ranges. At 120 kOhm the in-phase transimpedance Rf / (1 + (w Rf Cf)^2)
peaks near 21.7 kOhm with the fitted Cf whatever the Rf bound, and Cint's
state limit holds VCTRL about 0.1 V below the triode's edge, where the
triode still conducts, so the gain must come from the driver. The 150 mV
range already ends 11.5% low at 80 kOhm at tt (`doc/resonator_range.md`).
The bootstrap and C0 cancellation repairs of the design review (R25, R26)
and the top of the range (R42) come after the setpoint trim. The seven rows
of the setpoint trim's logic are pending, because the trim is not built, and
so are the Duffing resonator, the trim DAC and its level shifters, the trim
logic and its planted fault.

The fast path's three repairs of the design review (R39 to R41) were built
and drawn, and taken out again after CI's run of 43ec1c9: the step benches'
kicked start fired the faster-arming sink and the 500 mV setpoint step at
fast read 29.8%. On the schematic they brought RANGE raised back within 10%
in 120 us (201 us before, aim 150 us) and the 150 mV loop at Rm of 15 kOhm
to 443 us. They stay in the history (the merge b6d7a80 and its revert) with
their failure notes. CI's time is over its aim (see "Running it"), and
`make vstep` still runs at tt only (R44).

The stretch rows on the TIA's HD2 and HD3 at 500 mV are printed as missed in
every run and gate nothing. The design's own aims that are missed are listed
in `doc/resonator_range.md` (start-up overshoot over 25% at Rm of 15 kOhm and
at C0 of 1.5 pF, RANGE raised while running back within 10% in 201 us against
150 us) and `doc/failures.md`.

The fill exclusion is drawn in a chip view of each block
(`build/layout/crovane_<block>.chip.gds`), while signoff reads the view
without it, because Magic's extraction loses about half the wiring
capacitance under the kit's nofill layers (the integrator read 594 fF against
1,323 fF). The chip view differs from the signed-off view only by those
layers. CI does not run DRC or LVS on the chip views.
