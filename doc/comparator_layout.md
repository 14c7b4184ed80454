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
- Mirrored pairs are found from the netlist. Starting from INP and INN, two devices of the same size whose nets map onto each other form a pair, and the map grows with every pair found (DP to DN, OUTP to OUTN, SETN to SETP and so on). The member on the INP side is placed left of the axis and its partner is mirrored on the right. The pairs stand next to the axis, so the nets that cross between the latch halves stay short. Single devices (the clock inverters, the latch tail, the preamplifier's tail switch and the ready delay) stand outside the pairs, and the two halves of every input row outside them, both at the distance of the wider side, so nothing but mirrored pairs lies near the axis and the input rows stay mirror images.
- The two MIMs from RES to INP and INN stand at mirrored places on either side of the PMOS row.
- A pair whose nets keep to their own sides of the axis (LA and LB, SETN and SETP) shares one track, each net as the mirror image of the other. Pairs that cross the axis are nested around these shared tracks, the pair with the most straps innermost and the inputs outermost. Every net then has the mirror image of its partner's neighbours.
- DEC and DECB run between VSS shields (INN, V2, DN, VSS, DEC, VSS, OUTN, shared tracks, OUTP, VSS, DECB, VSS, DP, V3, INP from the bottom). Only one of them moves while both latch outputs fall after the clock edge, because the set PMOS on the side that was low starts to raise it, and without the shields its coupling of 4 fF to OUTN and to DN made the latch lean towards its last decision. The straps of both nets of a pair reach the farther of their two tracks, so they carry the same length and crossings, and VSS shields the block from the plain tracks.

On the extracted netlist of commit 4f6aa61, the wiring capacitance of the two nets of a pair differs by 0.55% for DP and DN, 0.02% for OUTP and OUTN, under 0.01% for LA and LB, 0.44% for DEC and DECB, 1.4% for V2 and V3, and 3.7% for INP and INN (2.1 fF against 5.3 pF of top plate). DEC couples 0.65 fF to OUTN and 0.1 fF to DN.

## Results

From `signoff run signoff/comparator.toml` at commit 4f6aa61 (55 devices):

| check | result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| LVS, Magic and netgen | match |
| extraction | 429.3 fF of wiring capacitance |
| area | 94.0 x 42.0 um, 3944 um2 |
| noise estimate at slow_hot, extracted | 238.1 uV without reset noise (limit 400) |

The wiring of each signal net, in fF, on the same extraction:

| net | wiring | net | wiring |
|---|---|---|---|
| INP, INN | 54.5, 56.6 | CLKL | 23.3 |
| TAIL | 55.5 | LT | 21.6 |
| DP, DN | 44.7, 44.4 | CLKC | 19.4 |
| OUTP, OUTN | 29.9, 29.9 | V2, V3 | 17.4, 17.7 |
| DEC, DECB | 29.0, 29.1 | SETP, SETN | 15.1, 15.1 |
| RES | 27.3 | CLKCB | 14.2 |
| V1 | 23.7 | LA, LB | 10.8, 10.8 |
| D1, D2 | 8.1, 8.2 | RDY | 4.7 |

The channel holds 25 tracks, 17 of them in the mirrored block with its shields, so a strap that crosses it is about 14 um long. Most of what remains on DP, DN, INP, INN and TAIL lies in the input rows, where the straps of the lower row climb between those of the upper row, and in the tracks that span the input rows. The latch and logic nets are led by their crossing straps and by the tracks of the nets that cross the axis.

## Timing of the extracted comparator

The macro's configuration simulates the comparator from this layout, in every block testbench and in the whole ADC. The figures at each corner are in the comparator note (section Results). At slow the extracted decision takes 1.33 ns against 0.94 ns on the schematic, and RDY comes 2.18 ns after the clock against 1.5 ns; at slow_hot 1.25 and 2.17 ns. The whole-ADC ladder reads every level within 1 LSB at every corner with it.

Two things set the slow corner:

- When the latch fires, DP and DN have fallen to about 0.55 V, where the latch inputs are close to threshold at -40 C, and each latch output carries 30 fF of wiring, so the latch regenerates slowly from mid-rail.
- The ready delay keeps a lead of 0.25 ns or more at fast, and its stages, which drive 8 fF of wiring each, are 2.4 times slower at slow, so the lead there is 0.8 ns.

A copy of the extracted netlist with every wiring capacitor scaled gives RDY at 1.70 ns at slow with half the wiring, 1.39 ns with a quarter and 1.07 ns with none (doc/failures.md, Sized for the extracted loads, second pass). The channel's straps set that wiring, so 1.5 ns needs a compact drawing of the latch, its clock and the ready delay with local routing.
