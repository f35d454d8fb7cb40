# Layout of the core

The four core blocks (TIA, detector, servo and integrator) are drawn in Magic
from the kit's own device generators. `make layout` runs `layout/core.tcl`,
which sources `layout/<block>.tcl` for each block in `LAYOUT_BLOCKS`, calls its
`draw_crovane_<block>` and writes `build/layout/crovane_<block>.magic.gds`
with a list of fill exclusion boxes beside it. `layout/fix_gds.py` then adds
the EXTBlock layer that Magic leaves off the rppd and rhigh resistors, and
rhigh's nSD, and writes two views of each block: `crovane_<block>.gds`, which
every configuration reads, and `crovane_<block>.chip.gds`, which also carries
the fill exclusion. Last, `layout/wells.py` checks the well spacing of the
chip views and fails `make layout` on a violation. `layout/png.py` makes the
pictures in this folder. The driver, bias and ladder are still schematics, and
no top level is drawn.

`core.tcl` holds the helpers that every block uses. `place` puts a generator
cell with its bounding box at a given point (turned a quarter left if asked),
`terminal` finds a terminal from the generator's labels, `measure` gives the
size a cell will take before it is placed, and `run`, `across`, `along` and
`via` paint straight metal. Widths, pitches and plate positions are read from
the placed cells, so a new w, l or MIM side moves the drawing with it instead
of leaving wires where the old cell ended.

The detector, servo and integrator wire through one channel helper
(`channel::` in `core.tcl`). A channel is a stack of Metal3 tracks, one a net,
between two rows of devices. Each pin drops on Metal2 to its net's track, and
Metal4 spines join a net's tracks across channels. Nothing is painted until
`channel::wire`, once every pin is known, so a track reaches only as far as its
drops, spines and extensions. For example, the integrator's input pair drops
its gates with `channel::drop 4 INP x y` before channel 4 is even opened, and
`channel::extend 4 INP 0.5` carries the track out to the port at the left edge.
There is no router beyond this. Every block is its own cell with its ports
labelled on metal, and the benches that probe an internal node (the
integrator's z and EDGE) find it under its schematic name.

Every configuration in `signoff/` reads the GDS, so `make layout` must run
before `signoff`. `signoff/crovane.toml` simulates the four blocks from their
extracted netlists in every bench, and each block has a configuration of its
own that runs DRC in the kit's KLayout deck, LVS with netgen and one row on
that block alone.

| Block | Area (um2) | Extracted wiring | Own row | Picture |
|---|---|---|---|---|
| crovane_tia | 9,890 | 220 fF | op-amp phase margin, TIA alone | layout_tia.png |
| crovane_detector | 15,593 | 495 fF | HOLD less REPL at the setpoint | layout_detector.png |
| crovane_servo | 41,717 | 1,112 fF | preset loop phase margin | layout_servo.png |
| crovane_integrator | 49,395 | 2,079 fF | unity-gain frequency gm / 2 pi Cint | layout_integrator.png |

Areas and wiring (the sum of the capacitors in the extracted netlist) are
from each block's own `signoff run`. The figures of the rows are in the README.

## Well spacing

The kit's KLayout deck checks NW.b1 (1.8 um of p-well between n-wells of
different nets) by net, but it joins source and drain through the channel.
Two wells whose devices meet through a channel then read as one net, and the
deck passes them at 1.4 um. The integrator's odd-body PMOS were first drawn
that way.

`layout/wells.py` stands in for the rule. It traces the net of every well
through its n-taps, contacts, metals and vias, with the diffusion cut at every
gate and the poly cut at every resistor marker, so neither a channel nor a
resistor body joins two nets. Two wells of different nets closer than 1.8 um
fail `make layout`, and each pair is printed with the gap, both wells and
their nets. On the earlier integrator it printed, among others:

```
crovane_integrator: n-wells 1.400 um apart at (28.86,64.63;30.26,69.001), (16.2,64.63;28.86,72.47) on VTIA and (30.26,64.63;35.78,67.87) on EDGE
```

A well with no tie counts as a net of its own, and a GDS that is missing or
can't be read fails. `--any` fails close wells of the same net as well. The
check covers only the spacing between separate NWell (31/0) shapes. It does
not see nets joined outside the block, so two wells that only the top level
joins are judged as different nets, which errs on the strict side. The other
well rules, same-net spacing included, are left to the kit's deck.

In the other three blocks, the TIA's VTIA well, the detector's two clamp wells
(on REPL and HOLD) and the servo's VDD well all stand at least 1.8 um from any
well of another net.

## Fill exclusion

Fill is kept off the matched devices, the resistor and MIM arrays and the
high-impedance routes: HOLD and REPL in the detector, z, EDGE and OUT (VCTRL)
in the integrator, and IN and VCTRL in the TIA. In the servo every matched row,
resistor and capacitor is covered. The scripts list the boxes (`nofill_over`
for instances, `shielded` or `channel::quiet` for routes, each 1 um past the
shape), and `fix_gds.py` puts their union, clipped to the block, on every
nofill layer of the kit: Activ (1/23), GatPoly (5/23), Metal1 to Metal5 (8/23,
10/23, 30/23, 50/23, 67/23), TopMetal1 (126/23) and TopMetal2 (134/23).

| Block | Metal1.nofill (um2) | Share of the block |
|---|---|---|
| crovane_tia | 6,541 | 66% |
| crovane_detector | 6,368 | 41% |
| crovane_servo | 25,621 | 61% |
| crovane_integrator | 25,732 | 52% |

The fill exclusion is in the chip views only. With the nofill layers in the
GDS that signoff extracts, Magic lost about half the wiring capacitance (the
TIA read 107 fF instead of 220 fF, and VCTRL 0.6 fF to ground instead of
12.2 fF), because it reads them as obstructions that shield the metal from the
substrate. The chip views passed the kit's DRC and LVS when they were made,
through a copy of each block's configuration pointed at the chip view. CI
does not run that copy.

Note that Magic reads Activ.nofill and GatPoly.nofill as obstructions on the
plane that holds diffusion, poly and the poly resistors, where they would cut
the devices. These two layers therefore leave holes over every Activ, GatPoly
and PolyRes shape, where fill can't go anyway.

## TIA

The transistors sit in rows under the capacitors. From the bottom there is a
substrate tie, the NMOS mirror, the input pair, a second tie and the VDD well.
The mirror holds a dummy, three tail units, the bias diode xm0, three more
tail units and a dummy, so the tail is centred on xm0. The input pair is
interdigitated as xm1 xm2 xm2 xm1 between dummies, and so is the PMOS mirror
(xm3 xm4 xm4 xm3). xm7 and xm6 stand on the OUT trunk to the right, with the
Miller resistor beside them. The triode has its own VTIA well at the left,
next to the 50 kOhm bound, which is eight 12 um rppd segments in series.

Cf is four 22.35 um units in parallel because the generator stops at 30 um a
side. Cc and the two bootstrap caps are single units. Each MIM's top plate
(TopMetal1), which its bottom plate shields from the substrate, goes to the
node that the schematic names first: IN for Cf, nc for Cc and VCTRL for the
bootstrap caps. Metal 3 runs along the rows and metal 4 between them.

The TIA-alone bench (`benches/tia_alone.sp`) opens the op-amp loop between
OUT and FB. It loads the sense node with the 2 pF pad, C0 and the 2 pF
cancellation capacitor (the last two returned to ground rather than to the
driver) and OUT with the driver's coupling capacitor into its gate. VCTRL
comes through 6 MOhm, VTIA through 1.08 kOhm, and IBIAS from 2 uA with
20 MOhm across it. This is harsher than the whole loop's TIA bench, which
reads 3.5 to 6 degrees more at each corner in CI (extracted), mostly because C0 and the
cancellation capacitor return to ground here.

The planted layout fault, `tests/faults/tia_n1_via.patch`, leaves out the via
that lands the n1 trunk on the PMOS mirror's gates. `signoff run
signoff/crovane_tia.toml` applies it to a copy, and LVS reports the open.

## Detector

The detector's accuracy rests on the follower pair and on the ratio of the K
replica sinks to the bleed, so those set the floorplan. The twenty-two 4/16
sink units lie in two rows on one column grid between dummies. The bleed xmb
is at the centre of the upper row, with four REPL units, four kx units and
two diodes mirrored about it. The lower row has eight diodes, two kx units
and one REPL unit under the bleed. xmcs (l=80u) sits in the lower row, and
the range switch and the two clamp PMOS, each in its own well, sit above it.

The followers xmf and xmr are each two 10/10 pieces, drawn dummy A B B A dummy
and centred over the bleed. LVS merges the pieces back to w=20u. The hold
capacitor is four 18 um MIM units in one row, with HOLD on the top plate.
DRIVE appears only in the follower channel, on the track furthest from HOLD.
About 50 fF of the extracted wiring is on HOLD.

The detector-alone bench (`benches/detector_alone.sp`) drives DRIVE with a
1 MHz sine of exactly the 150 mV setpoint on VCM and puts VSET 150 mV above
VCM. HOLD less REPL over the last 10 of 60 cycles is the detector's error at
balance, and its limit of 7.5 mV is 5% of the setpoint.

## Servo

The devices sit in rows, placed from their bounding boxes, and every row
drops its pins on Metal2 into a channel of Metal3 tracks below it. Metal4
spines join a net's tracks, in a bank left of the rows, or straight over the
devices for the mirror, tail and replica nodes. The MIM capacitors are at the
left, built from units of at most 30 um a side, with their top plates on the
integrator, filtered and preset nodes.

- Each OTA pair and each PMOS mirror is one ABBA device of four fingers with a
  shared source, between two dummies, and each mirror sits above its pair.
- The 75 bias mirror units lie in three adjacent rows. The reference (xmb) is
  in the middle row between xmpt and xmrs, and xmos is split over the rows
  above and below.
- The rhigh filter is 30 segments of 45 um. The replica load is six straight
  232 um rppd units, the driver's own unit, so the driver's load must also be
  drawn as straight 232 um units to keep the ratio of 30 (doc/failures.md
  shows what segments cost).
- The 30 fF estimate of the BIAS route is xw7 in `cells/crovane.spice`, and a
  cparasitic on the servo output in the benches that place the servo without
  the top level, since LVS compares drawn devices only.

The preset loop (preset OTA, replica follower, replica driver) is a feedback
amplifier inside the servo. `benches/servo_preset.py` cuts the extracted or
schematic netlist open at the replica follower's gate and runs
`benches/servo_preset.sp` with a Middlebrook injection there, so its phase
margin is the servo's own row at every corner.

## Integrator

The input pair is xm1a xm2a xm2b xm1b (4 um each) between dummies, and the
mirror is a 2 x 2 common centroid (xm3a xm4a over xm4b xm3b) with dummies.
The bias row is a dummy, xmn2, xmb1, xmb2, xmn1, xmb3, xmzb, xmb4, xmb5, xmn3
and a dummy, then xmcb, and the tail mirror is a dummy, xmpd, xmt and a
dummy.

Five of the PMOS whose body is not VDD (xme, xmcd, xmzd, xmcl and xmzc) sit
in one row, each in an NWell of its own. The wells stand 3.4 um apart with a
substrate tie between every two, because their bodies are on VTIA, EDGE, OUT
and z. xme is drawn as the triode xmf that it copies, two 10 um fingers in a
guard ring in the same orientation, and its source and ring go to VTIA. Its
strips leave on Metal3 across the fingers, since a Metal2 drop along a strip
would pass the gate pads closer than 0.21 um. The other four have a tie strip
under them.

The fast path's mirror onto z continues that row, so z's track in the channel
below grows only by the mirror's own length. xmfo is drawn as 16 fingers of
0.5 um, the size of its diode xmfdi, in two halves of eight on either side of
xmfdi and between dummies, with the ARM switch xmfs at the end and a
substrate tie under the group. LVS merges the halves back to w=8u.

The rest of the fast path lies in four rows under the mirror, each over a
channel of its own. From the top, they are:

| Row | Devices, left to right |
|---|---|
| NMOS, 1/4 and latch | dummy, xmks1, xmda1, xmks2, xmda2, xmks3, dummy, xmvs, xml1 to xml3, xmin, xmfbk, xmfz |
| NMOS, 2/10 | dummy, xmkf1, xmdb1, xmkf2, xmkf6, xmdb2, xmkf3, xmdb3, xmkf7, xmkf4, xmdb4, xmkf5, dummy, xmkfs |
| PMOS, comparator | dummy, xmfa, xmfb, xmfc, xmfd, xmfd, xmfc, xmfb, xmfa, dummy, xmft, then xmv |
| PMOS, long devices | xmtra, xmpu, xmip, then the DISARM capacitor xcd |

The comparator pair is one common-centroid row, each device split into two
halves (2 um, and 2.2 um for xmfc). The four HOLD side diodes, the five FAST
sinks and the two range sinks interleave so that each group is centred on
the middle of its row, and the REPL side diodes sit among their three SET
sinks in the same way. The two PMOS rows share one VDD well. xmv, whose body
is on VTIA, stands in an NWell of its own 3.4 um to the right of it, with a
substrate tie between. The schematic's latch devices xms1 to xms3 are drawn
as xml1 to xml3, because the degeneration switches already hold those
names. LVS matches by connection, so only the drawing is affected.

The 10 um MIM xcd sits right of the long PMOS, with its top plate on DISARM
and its bottom plate on VDD. The nets that stay below the mirror (da, db,
SET, VALID and DISARM) share the spine columns of clamp_gate, limit_gate,
EDGE, tail and s1, which only start above it. INP, INN, RANGE, VTIA, FAST
and ARM get columns of their own, so the bank is six columns wider.

Cint is 16 units of 25 um, exactly 10,000 um2, with its top plate on z and
the bottom plate, which shields it from the substrate, on EDGE. The rhigh
resistors are drawn as series strips. Each extra strip adds a head of about
317 Ohm in the kit's model, equal to 0.098 um of strip at tt, so each strip
is drawn that much shorter: xrd1 and xrd2 are 14 strips of 102.05 um, and
xrz is 22 strips of 100.135 um. xrd1 and xrd2 sit side by side in the same
orientation.

The integrator-alone bench (`benches/integrator_alone.sp`) measures the
unity-gain frequency from the differential input to z on the 150 mV range,
with the inputs at 0.7 V and 200 nA into IBIAS. OUT is held 0.3 V below EDGE
through a 1 GH inductor, which fixes its DC level and is open across the
sweep. The 500 mV range's figure is printed beside it without a row.
