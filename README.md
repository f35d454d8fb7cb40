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
| crovane_integrator | PMOS-input 5T OTA into 6 MOhm and 15 pF, returned to the triode's turn-on edge | VDD VSS INP INN OUT VTIA RANGE IBIAS |
| crovane_bias | self-cascoded beta multiplier with start-up | VDD VSS IB_TIA IB_SERVO IB_DET IB_INT |
| crovane_ladder | 40-unit rppd ladder, RANGE inverter and transmission-gate mux | VDD VSS REF RANGE VTIA VCM VSET |

RANGE is a static CMOS input: low selects 150 mV, high selects 500 mV. FB is
joined to OUT at the top level and is brought out so that a testbench can
open the op-amp loop. CANCEL is joined to SENSE.

## Results

Every row was run twice at tt (3.3 V, 27 C), slow (ss, wcs passives, 3.0 V,
-40 C) and fast (ff, bcs passives, 3.6 V, 105 C). The extracted figures (ext)
come from CI's `signoff run signoff/crovane.toml` on a clean clone, with the
TIA, detector, servo and integrator simulated from their extracted layouts
and the driver, bias and ladder as schematics. The schematic figures (sch)
come from `signoff sim signoff/crovane.toml ... --schematic` on the same
circuit, with every block a schematic. The mismatch row is 30 fixed-seed
samples at tt in both runs, but extraction renumbers the devices, so the two
runs draw different samples. A row that states one corner has its figure
only there.

RESULTS_GENERATED

## Layout

The four core blocks are drawn in Magic from the kit's device generators by
`make layout`, which writes `build/layout/crovane_<block>.gds`. Each block has
a configuration of its own in `signoff/` that runs DRC in the kit's KLayout
deck, LVS with netgen and one row on that block alone, and every one of them
ends in SIGNOFF PASS. `doc/layout.md` describes the floorplans and the
matching, and the pictures are in `doc/`.

LAYOUT_TABLE

The planted layout fault, `tests/faults/tia_n1_via.patch`, leaves out one via
of the TIA's n1 trunk, and LVS reports the open in `signoff run
signoff/crovane_tia.toml`.

## Running it

The machine needs ngspice 45 with OSDI, Magic, the IHP SG13G2 kit under
`$PDK_ROOT` and the `signoff` command, which this project relies on as its
sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off.
With the model still open, a whole run of `signoff/crovane.toml` ends in
SIGNOFF OPEN.

```
make setup && make loop     # Python packages, then the 150 mV loop at typical
make test                   # the measurement tests (pytest)
make layout                 # the drawn blocks' GDS, which every configuration reads
make signoff                # every row of signoff/crovane.toml at every corner
```

`make loop` prints the amplitude error, the settling time and the supply
current of the 150 mV loop at typical. Three targets run outside CI because
they take long: `make vstep` steps VDD in the settled loop (`doc/vstep.md`),
`make crossings` runs the block benches and both loops at the crossings of the
specification's ranges (`doc/crossings.md`), and `make mismatch-groups`
samples the setpoint with one group of devices mismatched at a time
(`doc/mismatch_groups.md`).

`.ci/run` installs the Python packages into `build/venv`, runs `make layout`
and `make test`, then `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`. CI_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | the circuit, one subcircuit a file |
| layout | Magic scripts that draw the core blocks, their driver, the GDS fix and the picture script |
| benches | ngspice testbenches, one a row group, and the bench resonator |
| meas | measurement scripts that the benches call after ngspice (numpy, scipy) |
| tests | pytest tests of `meas`, with their small inputs in `tests/cases` and the planted faults in `tests/faults` |
| signoff | the locked limits, the configurations and the pending list |
| doc | design review, design failures, layout notes and pictures, crossings, mismatch and supply step records |

## Open items

`signoff/pending` lists what is not met or not built: the Verilog-A model and
its agreement row, the two planted faults in circuits and the datasheet.
