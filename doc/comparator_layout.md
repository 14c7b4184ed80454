# Comparator layout

The comparator is the one drawn block of the macro. Its layout is generated from the subcircuit in ip/comparator.spice by layout/comparator.py (`make layout`, into build/gds/comparator.gds), so a change of the netlist needs no hand edit of the layout. Every MOS is the kit's PCell, made one at a time through the klayout module, and the generator adds the gate contacts, vias, routing, tap rings and labels.

![Comparator layout](comparator_layout.png)

The picture is written by layout/render.py (`make render`) and is committed with it.

## Floorplan

- The NMOS devices stand in one row inside a P+ guard ring that ties the substrate to VSS. The PMOS devices stand in a second row, flipped, in one NWell with an N+ ring tied to VDD.
- Between the rows lies the routing channel. Every net has its own horizontal Metal3 track. Each source, drain and gate is brought to its track by a vertical strap at an x of its own, in Metal2 from the NMOS row and in Metal4 from the PMOS row, with a via only where the strap meets its own track. Since the two rows use different strap layers, no strap can short another, and the routing is correct by construction.
- Every finger of a device has its own strap. The gate fingers are joined by a poly bar on the side away from the channel and contacted in a column beside the device.
- A cap_cmim stands in the NWell beside the PMOS row, where the longer NMOS row leaves room. Its top plate is brought out on TopMetal1 to a Metal5 island, and both plates drop in Metal4 straight down to their tracks (the bottom plate to the nearest VSS track).
- The ports (INP, INN, CLKC, DEC, RDY, VDD, VSS) are labelled on their Metal3 tracks in the top cell.

## Matching

- The input devices are found by their gates (INP and INN). Each side is drawn as four units, either the four instances of the netlist or one instance split into four with a quarter of its fingers, which LVS merges back. The units stand in ABBA order in the middle of the NMOS row, with a dummy of one finger at each end whose gate, source and drain are tied to VSS.
- Mirrored pairs are found from the netlist. Starting from INP and INN, two devices of the same size whose nets map onto each other form a pair, and the map grows with every pair found (DP to DN, OUTP to OUTN, SETN to SETP and so on). The member on the INP side is placed left of the axis and its partner is mirrored on the right, so the latch, the buffers and the SR latch are mirror images. Devices without a partner fill the row ends.
- Every net of a mirrored pair runs between two VSS shield tracks, the tracks of a pair span the same x range, and the straps of both nets reach the farther of their two tracks. DP and DN then see the same neighbours, the same strap lengths and the same crossings.

On the extracted netlist of the present circuit, the wiring capacitance of DP and DN differs by 0.4% (39.6 and 39.7 fF), that of OUTP and OUTN by 0.06%, and that of INP and INN by 1.3%. The input difference comes from the ABBA order, in which an A unit and a B unit never have the same neighbours.

## Results

From `signoff run signoff/comparator.toml` on ip/comparator.spice as of commit 1da6fca (55 devices with the dummies, one 10 x 10 um cap_cmim):

| check | result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| LVS, Magic and netgen | match |
| extraction | 682 fF of wiring capacitance |
| area | 103.3 x 58.8 um, 6070 um2 |
| noise estimate at slow_hot, extracted | no value, because the noise testbench does not yet decide with this circuit (the schematic fails the same way) |

On the previous circuit (the double-tail latch, layout of commit 3a99dcc), the same run gave 226.9 uV at slow_hot on the extracted netlist against 288.8 uV on the schematic (`signoff sim signoff/comparator.toml comparator_noise --corner slow_hot --schematic`). The extracted preamplifier outputs carry more capacitance, so they fall more slowly and the gain at the latch trip point was higher (5.3 against 4.6).

## Rule check

tools/rule_check.py measures two kit rules on the drawn GDS, with the layer numbers from the kit's layer properties and the limits from the kit's DRC rule table:

- LU.b, the largest distance from any point of N+ active outside an NWell to a tied substrate tap (P+ active outside an NWell, with a contact). The taps are grown by a 128-sided polygon inscribed in a circle, and the radius at which they cover every N+ area is found by bisection to 2 nm.
- The wide-metal spacing rules M1.e and M1.f, M2.e to M5.f, and TM2.bR. A line is wide where an opening by half the width leaves something of it, and the space is checked against every shape of the layer over the stated parallel run. A pair of wide lines counts once.

The rule_check bench of signoff/una_sarcode.toml runs it on build/gds/comparator.gds. On the present layout it gives a tie distance of 4.36 um and no spacing violation. The kit's own deck finds the same, and on the planted fault (supply tracks widened to 0.42 um) both count 36 places of M3.e.
