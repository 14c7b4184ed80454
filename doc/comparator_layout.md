# Comparator layout

The comparator is the one drawn block of the macro. Its layout is generated from the subcircuit in ip/comparator.spice by layout/comparator.py (`make layout`, into build/gds/comparator.gds), so a change of the netlist needs no hand edit of the layout. Every MOS, MIM and poly resistor is the kit's PCell, made one at a time through the klayout module, and the generator adds the gate contacts, strip bars, vias, routing, tap rings and labels.

![Comparator layout](comparator_layout.png)

The picture is written by layout/render.py (`make render`) and is committed with it.

## Floorplan

- The NMOS devices stand in one row inside a P+ guard ring that ties the substrate to VSS. The PMOS devices stand in a second row, flipped, in one NWell with an N+ ring tied to VDD.
- Between the rows lies the routing channel. Every net has its own horizontal Metal3 track. Each terminal is brought to its track by a vertical strap at an x of its own, in Metal2 from the NMOS row and in Metal4 from the PMOS row, with a via only where the strap meets its own track. Since the two rows use different strap layers, no strap can short another, and the routing is correct by construction.
- The gate fingers of a device are joined by a poly bar on the side away from the channel and contacted in a column beside the device. Where a device has several source or drain strips, they are joined by a Metal1 bar, so each net of a device takes one strap.
- Devices that share nets are placed in common columns, an NMOS below the PMOS it drives or is driven by, so that the nets between them cross the channel and need little track.
- Straight poly resistors lie along the NMOS row. MIMs stand in the NWell beside the PMOS row, where the longer NMOS row leaves room. A MIM's top plate is brought out on TopMetal1 to a Metal5 island, and both plates drop in Metal4 straight down to their tracks.
- The ports (INP, INN, CLKC, DEC, RDY, VDD, VSS) are labelled on their Metal3 tracks in the top cell.

## Matching

- The input devices are found by their gates (INP and INN). With four units a side (the four instances of the netlist, or one instance split into four with a quarter of its fingers, which LVS merges back) they form a two-row common centroid, ABBA above BAAB, with a dummy of one finger at each end of each row whose gate, source and drain are tied to VSS. Every strap of an input row stands on a grid of the strip pitch, and the lower row is shifted by half a pitch, so that its straps climb between those of the upper row.
- Mirrored pairs are found from the netlist. Starting from INP and INN, two devices of the same size whose nets map onto each other form a pair, and the map grows with every pair found (DP to DN, OUTP to OUTN, SETN to SETP and so on). The member on the INP side is placed left of the axis and its partner is mirrored on the right. The pairs stand next to the axis, so the nets that cross between the latch halves stay short, and the two halves of every input row stand outside them.
- Every net of a mirrored pair runs between two VSS shield tracks, the tracks of a pair span the same x range, and the straps of both nets reach the farther of their two tracks. DP and DN then see the same neighbours, the same strap lengths and the same crossings.

On the extracted netlist of the present circuit, the wiring capacitance of DP and DN differs by 0.23%, that of OUTP and OUTN by 0.08%, that of LA and LB by 0.5% and that of INP and INN by 0.02%.

## Results

From `signoff run signoff/comparator.toml` at commit 3aecbf6 (the circuit of commit 2e07a06, 56 devices, two dummies added):

| check | result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| LVS, Magic and netgen | match |
| extraction | 486.7 fF of wiring capacitance |
| area | 108.6 x 60.2 um, 6541 um2 |
| noise estimate at slow_hot, extracted | 178.7 uV (limit 400) |

The schematic gives 278.6 uV at slow_hot (`signoff sim signoff/comparator.toml comparator_noise --corner slow_hot --schematic`). The extracted preamplifier outputs carry more capacitance, so the integration window is longer.

The wiring is large against the devices of the latch and the logic. The largest signal nets carry, in fF:

| net | wiring | net | wiring |
|---|---|---|---|
| INP, INN | 46.7 | DEC, DECB | 32.5 |
| DP, DN | 44.6 | CLKL | 30.5 |
| TAIL | 40.5 | V1 | 30.5 |
| OUTP, OUTN | 36.9 | CLKC | 25.3 |
| SETP, SETN | 23.8 | D1 to D4 | 13.4 to 13.8 |

Most of it is in the straps that cross the channel (21 um high) and in the tracks. We ran the comparator_timing testbench of signoff/una_sarcode.toml on the extracted netlist in a scratch copy with the layout key set for the comparator. At tt the decision took 1.09 ns (0.50 ns on the schematic), RDY came 3.50 ns after the clock (0.92 ns), and the frame current was 52.6 uA (24.6 uA). At slow RDY rose before DEC had settled, so no figure was printed. The circuit must therefore be sized with these loads, or the layout must route the latch and the ready delay locally, before the extracted comparator can replace the schematic in the macro.

## Rule check

tools/rule_check.py measures two kit rules on the drawn GDS, with the layer numbers from the kit's layer properties and the limits from the kit's DRC rule table:

- LU.b, the largest distance from any point of N+ active outside an NWell to a tied substrate tap (P+ active outside an NWell, with a contact). The taps are grown by a 128-sided polygon inscribed in a circle, and the radius at which they cover every N+ area is found by bisection to 2 nm.
- The wide-metal spacing rules M1.e and M1.f, M2.e to M5.f, and TM2.bR. A line is wide where an opening by half the width leaves something of it, and the space is checked against every shape of the layer over the stated parallel run. A pair of wide lines counts once.

The rule_check bench of signoff/una_sarcode.toml runs it on build/gds/comparator.gds (`signoff sim signoff/una_sarcode.toml rule_check`). On the present layout it gives a tie distance of 7.68 um and no spacing violation. The kit's own deck finds no LU.b or wide-spacing error either, and on the planted fault (supply tracks widened to 0.42 um) both count 32 places of M3.e.
