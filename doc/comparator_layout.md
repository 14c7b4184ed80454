# Comparator layout

The comparator is the one drawn block of the macro. Its layout is generated from the subcircuit in ip/comparator.spice by layout/comparator.py (`make layout`, into build/gds/comparator.gds), so a change of the netlist needs no hand edit of the layout. Every MOS, MIM and poly resistor is the kit's PCell, made one at a time through the klayout module, and the generator adds the gate contacts, strip bars, vias, routing, tap rings and labels.

![Comparator layout](comparator_layout.png)

The picture is written by layout/render.py (`make render`) and is committed with it.

## Floorplan

- The NMOS devices stand in one row inside a P+ guard ring that ties the substrate to VSS. The PMOS devices stand in a second row, flipped, in one NWell with an N+ ring tied to VDD.
- Between the rows lies the routing channel of horizontal Metal3 tracks. Each terminal is brought to its track by a vertical strap at an x of its own, in Metal2 from the NMOS row and in Metal4 from the PMOS row, with a via only where the strap meets its own track. The two rows use different strap layers, so there are no vertical constraints in the channel and the routing is correct by construction.
- Nets whose spans do not overlap share a track, with 0.4 um between their ends. Plain nets are packed first fit, most NMOS-bound first, and the groups of tracks are then ordered by NMOS straps less PMOS straps over their height, which makes the sum of strap lengths smallest.
- The channel lies over the inner edges of both rows and over both rings, which carry no Metal3. The rows stand only as far apart as the channel or the rings need (1.8 um from tie ring to well ring, active to active), so a strap is no longer than its way to its track.
- The gate fingers of a device are joined by a poly bar on the side away from the channel and contacted in a column beside it. Where a device has several source or drain strips, they are joined by a Metal1 bar, so each net of a device takes one strap.
- Devices that share nets are placed in common columns, an NMOS below the PMOS it drives or is driven by, so the nets between them cross the channel and need little track.
- Straight poly resistors lie along the NMOS row. MIMs stand in the NWell beside the PMOS row. A MIM's top plate is brought out on TopMetal1 to a Metal5 island, and both plates drop in Metal4 straight down to their tracks.
- VSS climbs from the tie ring to its tracks in Metal2. VDD lands on a side of the well ring above the channel and descends in Metal4.
- The ports (INP, INN, CLKC, DEC, RDY, VDD, VSS) are labelled on their Metal3 tracks in the top cell.

## Matching

- The input devices are found by their gates (INP and INN). With four units a side (the four instances of the netlist, or one instance split into four with a quarter of its fingers, which LVS merges back) they form a two-row common centroid, ABBA above BAAB, with a dummy of one finger at each end of each row whose gate, source and drain are tied to VSS. Every strap of an input row stands on a grid of the strip pitch, and the lower row is shifted by half a pitch, so that its straps climb between those of the upper row.
- Mirrored pairs are found from the netlist. Starting from INP and INN, two devices of the same size whose nets map onto each other form a pair, and the map grows with every pair found (DP to DN, OUTP to OUTN, SETN to SETP and so on). The member on the INP side is placed left of the axis and its partner is mirrored on the right. The pairs stand next to the axis, so the nets that cross between the latch halves stay short, and the two halves of every input row stand outside them. Single devices stand outside the input rows, so nothing but mirrored pairs lies near the axis.
- The two MIMs from RES to INP and INN stand at mirrored places on either side of the PMOS row.
- A pair whose nets keep to their own sides of the axis (LA and LB, SETN and SETP) shares one track, each net as the mirror image of the other. Pairs that cross the axis are nested around these shared tracks, the pair with the most straps innermost and the inputs outermost. Every net then has the mirror image of its partner's neighbours.
- DEC and DECB run between VSS shields (INN, V2, DN, VSS, DEC, VSS, OUTN, shared tracks, OUTP, VSS, DECB, VSS, DP, V3, INP from the bottom). Only one of them moves while both latch outputs fall after the clock edge, because the set PMOS on the side that was low starts to raise it, and without the shields its coupling of 4 fF to OUTN and to DN made the latch lean towards its last decision. The straps of both nets of a pair reach the farther of their two tracks, so they carry the same length and crossings, and VSS shields the block from the plain tracks.

On the extracted netlist of the present circuit, the wiring capacitance of the two nets of a pair differs by 0.46% for DP and DN, 0.27% for OUTP and OUTN, 0.41% for LA and LB, 0.84% for DEC and DECB, 1.5% for V2 and V3, and 2.4% for INP and INN (1.3 fF against 5.3 pF of top plate). DEC couples 0.7 fF to OUTN and 0.1 fF to DN.

## Results

From `signoff run signoff/comparator.toml` at commit 9660eb3 (59 devices):

| check | result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| LVS, Magic and netgen | match |
| extraction | 451.2 fF of wiring capacitance |
| area | 117.1 x 42.0 um, 4912 um2 |
| noise estimate at slow_hot, extracted | 231.5 uV (limit 400) |

The schematic gives 239.3 uV at slow_hot (`signoff sim signoff/una_sarcode.toml comparator_noise --corner slow_hot --schematic`). The extracted preamplifier outputs carry more capacitance, so the integration window is longer.

The wiring of each signal net, in fF, on the same extraction:

| net | wiring | net | wiring |
|---|---|---|---|
| INP, INN | 56.3, 57.6 | LT | 27.1 |
| TAIL | 53.9 | CLKC | 24.9 |
| DP, DN | 41.0, 40.8 | V2, V3 | 17.4, 17.6 |
| RES | 34.8 | SETP, SETN | 15.1, 15.0 |
| OUTP, OUTN | 29.9, 30.0 | CLKCB | 14.5 |
| DEC, DECB | 28.9, 29.1 | LA, LB | 10.8, 10.8 |
| CLKL | 27.5 | D1 to D4 | 5.7 to 6.9 |
| V1 | 26.4 | RDY | 3.6 |

The channel holds 25 tracks, 17 of them in the mirrored block with its shields, so a strap that crosses it is about 14 um long. Most of what remains on DP, DN, INP, INN and TAIL lies in the input rows, where the straps of the lower row climb between those of the upper row, and in tracks that span the input rows (82 um for DP and DN). The latch and logic nets are led by their crossing straps and by the tracks of the nets that cross the axis.

## Timing of the extracted comparator

The comparator_timing testbench of signoff/una_sarcode.toml was run on the extracted netlist at commit 9660eb3 (`signoff sim signoff/una_sarcode.toml comparator_timing --corner CORNER` in a working copy with `layout = "build/gds/{cell}.gds"` on the comparator's cell entry), and with `--schematic` for the schematic.

| corner | decision, extracted | decision, schematic | RDY, extracted | RDY, schematic | DEC to RDY, extracted | DEC to RDY, schematic |
|---|---|---|---|---|---|---|
| tt | 0.75 ns | 0.50 ns | 1.97 ns | 0.92 ns | 1.16 ns | 0.39 ns |
| slow | 1.38 ns | 0.94 ns | 3.03 ns | 1.48 ns | 1.55 ns | 0.47 ns |
| slow_hot | 1.29 ns | 0.83 ns | 3.28 ns | 1.49 ns | 1.89 ns | 0.62 ns |
| fast | 0.47 ns | 0.32 ns | 1.25 ns | 0.60 ns | 0.74 ns | 0.27 ns |

Every corner makes its seven decisions right on both netlists. The frame current is 47.0 uA at tt against 28.9 uA on the schematic, and 40.1, 43.2 and 51.6 uA at slow, slow_hot and fast (23.8, 26.6 and 32.1 uA).

RDY at slow and slow_hot is still about twice its 1.5 ns, so the comparator's cell entry in signoff/una_sarcode.toml stays without its layout key. The circuit is sized so that every ready row still holds on the schematic, and the latch inputs are kept for the kick. Both parts of the path miss:

- The decision at slow is 0.43 ns later than on the schematic. When the latch fires, DP and DN have fallen to about 0.55 V, where the latch inputs are close to threshold at -40 C, and the latch outputs carry 30 fF of wiring, so the latch regenerates slowly from mid-rail.
- A faster latch clock (CLKL pull-up of 3 um) took the extracted decision at slow to 1.05 ns, but the schematic then made a wrong first decision at slow.
- The ready delay, four inverters of 0.3/0.35 um, drives 6 to 7 fF of wiring at every stage, so the lead is three times its schematic value. Inverters sized for that wiring give too short a lead on the schematic.

With the extracted lead at its 0.45 ns, RDY at slow would come about 1.9 ns after the clock, so the decision path must still gain about 0.5 ns at slow before the layout key can be set.

## Rule check

tools/rule_check.py measures two kit rules on the drawn GDS, with the layer numbers from the kit's layer properties and the limits from the kit's DRC rule table:

- LU.b, the largest distance from any point of N+ active outside an NWell to a tied substrate tap (P+ active outside an NWell, with a contact). The taps are grown by a 128-sided polygon inscribed in a circle, and the radius at which they cover every N+ area is found by bisection to 2 nm.
- The wide-metal spacing rules M1.e and M1.f, M2.e to M5.f, and TM2.bR. A line is wide where an opening by half the width leaves something of it, and the space is checked against every shape of the layer over the stated parallel run. A pair of wide lines counts once.

The rule_check bench of signoff/una_sarcode.toml runs it on build/gds/comparator.gds (`signoff sim signoff/una_sarcode.toml rule_check`). At commit 9660eb3 it gives a tie distance of 7.68 um and no spacing violation. The kit's own deck finds no LU.b or wide-spacing error either. On the planted fault (supply tracks widened to 0.42 um) the rule check counts 20 spacing violations.
