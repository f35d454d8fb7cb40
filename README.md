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
  VTIA->|  tia  |--------->| driver (Cc, Rb,    |<--------| servo  |<+ low-passed
        +---^---+          | RD, RS, inverter)  |         +---^----+ |
            | VCTRL        +--------------------+             | VCM  |
      +-----+------+   HOLD, REPL   +----------+              |      |
      | integrator |<---------------| detector |<-------------+------+
      +------------+                +----^-----+   VSET       |
                                         |                    |
   REF (2.0 V through 1 kOhm) --> ladder (rppd, RANGE mux) --> VTIA, VCM, VSET
   bias (beta multiplier with start-up) --> IB_TIA, IB_SERVO, IB_DET, IB_INT
```

## Blocks

One block a file in `cells/`, each a hand-written SPICE subcircuit with the
reasons for its sizes beside the devices. `cells/crovane.spice` wires them.

| Cell | Function | Ports |
|---|---|---|
| crovane | top level | VDD VSS REF RANGE SENSE DRIVE |
| crovane_tia | two-stage Miller op-amp, triode Rf with a 50 kOhm rppd bound, 3 pF Cf, gate bootstrap | VDD VSS IN OUT FB VTIA VCTRL IBIAS |
| crovane_driver | degenerated NMOS common source into 12 kOhm of rppd, Cc and Rb on the gate, C0 cancellation | VDD VSS IN BIAS OUT CANCEL |
| crovane_servo | 5T OTA DC servo with low-pass and a buffered output, Ccomp returned to a replica preset | VDD VSS DRIVE VCM OUT IBIAS |
| crovane_detector | NMOS peak follower, 2 pF hold, bleed, replica at K times the hold current, HOLD clamp | VDD VSS DRIVE VSET RANGE HOLD REPL IBIAS |
| crovane_integrator | PMOS-input 5T OTA into 8 MOhm and 15 pF, returned to the triode's turn-on edge | VDD VSS INP INN OUT VTIA RANGE IBIAS |
| crovane_bias | self-cascoded beta multiplier with start-up | VDD VSS IB_TIA IB_SERVO IB_DET IB_INT |
| crovane_ladder | 40-unit rppd ladder, RANGE inverter and transmission-gate mux | VDD VSS REF RANGE VTIA VCM VSET |

RANGE is a static CMOS input: low selects 150 mV, high selects 500 mV. FB is
joined to OUT at the top level and is brought out so that a testbench can
open the op-amp loop. CANCEL is joined to SENSE.

## Results

Every figure below comes from `signoff run signoff/crovane.toml` with the TIA
and the servo simulated from their extracted layouts and the other blocks as schematics, at tt
(3.3 V, 27 C), slow (ss, wcs passives, 3.0 V, -40 C) and fast (ff, bcs
passives, 3.6 V, 105 C). The mismatch row is 30 fixed-seed samples at tt.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Amplitude error, 150 mV range | +-10% | -2.0% | -1.1% | -5.8% |
| Amplitude error, 500 mV range | +-10% | -5.7% | -2.3% | -5.9% |
| Settling from the supply ramp, 150 mV | 600 us | 382 us | 370 us | 300 us |
| Settling from the supply ramp, 500 mV | 600 us | 378 us | 596 us | 279 us |
| Amplitude change, 3.0 to 3.6 V | 3% | 0.36% | | |
| VCTRL move in 100 us, 20% step up | 5 mV | 88 mV | 119 mV | 74 mV |
| VCTRL move in 100 us, 20% step down | 5 mV | 98 mV | 144 mV | 75 mV |
| TIA phase margin, worst over VCTRL | 55 deg | 64.5 deg | 69.3 deg | 59.3 deg |
| Servo phase margin | 45 deg | 83.7 deg | 79.2 deg | 86.9 deg |
| Bias start-up | 20 us | 2.3 us | 2.4 us | 2.1 us |
| Transimpedance tuning at 1 MHz | 20 dB | | 27.8 dB | |
| VDD current, 500 mV range | 300 uA | 263 uA | | |
| Setpoint error sigma, 150 mV range | 3% | 2.33% | | |
| Model against transistors | 5% | not built | | |
| TIA HD2, 500 mV range (stretch) | -40 dBc | -21.7 dBc | -20.4 dBc | -22.6 dBc |
| TIA HD3, 500 mV range (stretch) | -40 dBc | -40.7 dBc | -39.9 dBc | -40.9 dBc |

The same run printed these design figures beside the rows.

| Figure | tt | slow | fast |
|---|---|---|---|
| Oscillation frequency against fs, 150 mV | -0.26% | -0.30% | -0.22% |
| DRIVE second harmonic, 500 mV | 9.0% | 10.4% | 8.1% |
| Positive excursion and half peak-to-peak, 500 mV | 500 / 473 mV | 522 / 492 mV | 497 / 471 mV |
| Feedthrough loop gain, motional branch removed | 0.41 | 0.30 | 0.45 |
| Oscillator loop phase at fs, triode off | -53 deg | -69 deg | -24 deg |
| DRIVE DC within 15 mV of VCM after the ramp | 42 us | 47 us | 10 us |
| VDD current, 500 mV range | 263 uA | 213 uA | 329 uA |

The whole run took 35.5 minutes on two cores. Against the earlier run on the
schematic alone, the extracted TIA moves the rows by little: the TIA's phase
margin by 0.1 to 0.2 degrees, the slow 500 mV settling from 588 to 596 us. The
setpoint sigma came out at 2.33% against 2.84% on the schematic. The
extraction renumbers the TIA's devices, so the 30 samples draw their mismatch
differently, and a sigma from 30 samples is itself only known to about 13%.

The servo bench feeds the driver's input from a 2.0 V bench source through
1 kOhm, standing for the TIA output, with a 100 mV, 1 MHz tone on it; the loop
benches run the real TIA. The VDD current row is stated at typical only. At the fast corner the driver's
rppd load alone takes (VDD - 1.3 V) / 12 kOhm, so the whole IP draws 329 uA
there. The second harmonic on DRIVE is 8 to 10% at 500 mV because the triode
still bends the TIA output. The amplitude is taken as the fundamental, so this
does not move the amplitude rows, but the plan's target of 2% is not met.

## Drawn TIA

The TIA is drawn by `layout/tia.tcl` from the kit's Magic device generators,
and `make layout` writes it to `build/layout/crovane_tia.gds`
(`doc/layout_tia.png`, made by `layout/png.py`, shows it). `layout/core.tcl`
draws each block named in `LAYOUT_BLOCKS` with a few helpers that place
generator cells and paint straight metal runs and vias. `layout/fix_gds.py`
then adds the EXTBlock layer that Magic leaves off its rppd and rhigh, and
rhigh's nSD. Another block plugs in with `layout/<block>.tcl` holding a proc
`draw_crovane_<block>`, its name in `LAYOUT_BLOCKS`, and a `[[cell]]` entry
with its GDS in `signoff/crovane.toml`.

The transistors sit in rows under the capacitors. From the bottom there is a
substrate tie, the NMOS mirror, the input pair, a second tie and the VDD well.
The mirror holds a dummy, three tail units, the bias diode xm0, three more
tail units and a dummy, so the tail is centred on xm0. The input pair is
interdigitated as xm1 xm2 xm2 xm1 between dummies, and so is the PMOS mirror
(xm3 xm4 xm4 xm3). xm7 and xm6 stand on the OUT trunk to the right, with the
Miller resistor beside them. The triode has its own VTIA well at the left,
next to the 50 kOhm bound, which is eight 12 um rppd segments in series.
Cf is four 22.35 um units in parallel because the generator stops at 30 um a
side; Cc and the two bootstrap caps are single units. Each MIM's top plate
(TopMetal1), which its bottom plate shields from the substrate, goes to the
node that the schematic names first: IN for Cf, nc for Cc and VCTRL for the
bootstrap caps. Metal 3 runs along the rows and metal 4 between them, and the
ports are labelled on metal 3 and 4.

`signoff/crovane_tia.toml` checks the drawn TIA on its own: DRC in the kit's
KLayout deck, LVS, and a row of its own, the op-amp's phase margin from
`benches/tia_alone.sp`. That bench opens the op-amp loop between OUT and FB,
loads the sense node with the 2 pF pad, C0 and the 2 pF cancellation
capacitor (the last two returned to ground rather than to the driver) and
OUT with the driver's coupling capacitor into its gate. VCTRL comes through
8 MOhm, VTIA through 1.08 kOhm, and IBIAS from 2 uA with 20 MOhm across it. Its planted layout fault,
`tests/faults/tia_n1_via.patch`, leaves out the via that lands the n1 trunk on
the PMOS mirror's gates, and LVS reports the open.

`signoff run signoff/crovane_tia.toml` ends in SIGNOFF PASS: no DRC error in
the kit's deck, LVS matched (20 devices after merging, 8 ports), 9,890 um2 and
220 fF of extracted wiring, and the planted fault caught by LVS. Its row on the
extracted netlist, with the schematic beside it from `signoff sim ... --schematic`:

| TIA-alone phase margin (limit 55 deg) | tt | slow | fast |
|---|---|---|---|
| Extracted | 59.4 deg | 63.2 deg | 55.6 deg |
| Schematic | 59.5 deg | 63.3 deg | 55.9 deg |
| Crossover, extracted | 7.9 MHz | 8.0 MHz | 8.2 MHz |

The worst point is VCTRL = 0.5 V at tt and slow and 0.15 V at fast, toward the
triode's on end. This bench is harsher than the whole loop's, which reads 4 to
6 degrees more at each corner (the table above). A trial run with the pad
alone on the sense node read 76.6 deg at tt, extracted, so most of the
difference comes from returning C0 and the cancellation capacitor to ground
rather than to the driver. At tt the loop's own TIA
bench (`signoff sim signoff/crovane.toml tia_loop`) reads 64.5 deg and a loop
phase at fs of -53.1 deg with the TIA extracted, against 64.6 deg and -52.5 deg
on the schematic.

## Servo layout

The servo is the first block drawn (`doc/layout_servo.png`). `layout/servo.tcl`
builds it in Magic from the kit's device generators. The devices sit in rows,
placed from their bounding boxes, and every row drops its pins on Metal2 into a
channel of Metal3 tracks below it. Metal4 spines join a net's tracks, in a bank
left of the rows, or straight over the devices for the mirror, tail and replica
nodes. The MIM capacitors are at the left, built from units of at most 30 um a
side, with their top plates on the integrator, filtered and preset nodes.

- Each OTA pair and each PMOS mirror is one ABBA device of four fingers with a
  shared source, between two dummies, and each mirror sits above its pair.
- The 75 bias mirror units lie in three adjacent rows. The reference (xmb) is
  in the middle row between xmpt and xmrs, and xmos is split over the rows
  above and below.
- The rhigh filter is 30 segments of 45 um. The replica load is six straight
  232 um rppd units, the driver's own unit, so the driver's load must also be
  drawn as straight 232 um units to keep the ratio of 30 (the design failures
  note shows what segments cost).
- The 30 fF estimate of the BIAS route, once xcw inside the servo, is now xw7
  in `cells/crovane.spice`, and a cparasitic on the servo output in the
  benches that place the servo without the top level, since LVS compares drawn
  devices only.

`make layout` runs Magic on `layout/core.tcl` for the blocks in
`LAYOUT_BLOCKS` and then `layout/fix_gds.py`, which adds the EXTBlock and nSD
layers that Magic leaves off the rppd and rhigh resistors.
`signoff/crovane_servo.toml` judges the drawn servo alone (DRC in the kit's
KLayout deck, LVS with netgen, extraction) and holds one row of its own, the
phase margin of the preset loop (preset OTA, replica follower, replica
driver). Its bench, `benches/servo_preset.py`, cuts the netlist open at the
replica follower's gate and runs `benches/servo_preset.sp` with a Middlebrook
injection there. `signoff/crovane.toml` simulates the extracted servo in every
bench.

| Preset loop | tt | slow | fast |
|---|---|---|---|
| Phase margin, extracted (limit 45 deg) | 60.4 deg | 58.6 deg | 62.5 deg |
| Crossover, extracted | 1.29 MHz | 1.37 MHz | 1.17 MHz |
| Phase margin, schematic | 64.4 deg | 63.3 deg | 65.9 deg |

The extracted figures come from `signoff run signoff/crovane_servo.toml`
(SIGNOFF PASS), which also reported an area of 41,400 um2, and the schematic
ones from `signoff sim ... --schematic`. In `signoff sim signoff/crovane.toml
servo_loop --corner tt` the extracted servo gives a servo phase margin of 83.4
deg at 3.23 kHz and brings DRIVE within 15 mV of VCM 46 us after the supply
ramp, against 83.7 deg at 3.26 kHz and 42 us for the schematic.

## Running it

The machine needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`
and the `signoff` command, which this project relies on as its sign-off tool.
Only a run whose last line reads SIGNOFF PASS is signed off. With the model
still open, a whole run of `signoff/crovane.toml` ends in SIGNOFF OPEN.

```
make setup && make loop     # Python packages, then the 150 mV loop at typical
make test                   # the measurement tests (pytest)
make layout                 # the drawn blocks' GDS, which every configuration reads
```

`make loop` prints the amplitude error, the settling time and the supply
current of the 150 mV loop at typical. `make signoff` runs every row at every
corner, and `make vstep` steps VDD in the settled loop (recorded in
`doc/vstep.md`). `.ci/run` installs the Python packages into `build/venv`,
runs `make layout` and `python3 -m pytest -q`, then `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`. A whole CI run in a fresh clone took 7.4 minutes (445 s) on
this 8-core machine.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | the circuit, one subcircuit a file |
| layout | the Magic scripts that draw the blocks, and the GDS fix and picture scripts |
| benches | ngspice testbenches, one a row group, and the bench resonator |
| meas | measurement scripts that the benches call after ngspice (numpy, scipy) |
| tests | pytest tests of `meas`, with their small inputs in `tests/cases` |
| layout | Magic scripts that draw the blocks, their driver, the GDS fix and the picture script |
| signoff | the locked limits, the configurations and the pending list |
| doc | design review, design failures, supply step record, layout picture |

## Open items

`signoff/pending` lists what is not met or not built: the Verilog-A model and
its agreement row, the drawn detector, servo and integrator, the planted faults in circuits, the runs
at the crossings of the specification's ranges, the setpoint step after
settling and the datasheet.
