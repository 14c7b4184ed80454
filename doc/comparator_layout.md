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
- A pair whose nets keep to their own sides of the axis (LA and LB, SETN and SETP) shares one track, each net as the mirror image of the other. Pairs that cross the axis are nested around these shared tracks, the pair with the most straps innermost and the inputs outermost (INN, V2, DN, DEC, OUTN, shared tracks, OUTP, DECB, DP, V3, INP from the bottom). Every net then has the mirror image of its partner's neighbours. The straps of both nets of a pair reach the farther of their two tracks, so they carry the same length and crossings, and VSS shields the block from the plain tracks.

On the extracted netlist of the present circuit, the wiring capacitance of the two nets of a pair differs by 0.32% for DP and DN, 0.31% for OUTP and OUTN, 0.7% for DEC and DECB and for LA and LB, 1.1% for V2 and V3, and 1.4% for INP and INN (0.76 fF against 5.3 pF of top plate).

## Results

From `signoff run signoff/comparator.toml` at commit 329fc87 (the circuit of commit 41e439d, 59 devices, four dummies added):

| check | result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| LVS, Magic and netgen | match |
| extraction | 389.3 fF of wiring capacitance |
| area | 114.0 x 39.7 um, 4528 um2 |
| noise estimate at slow_hot, extracted | 207.7 uV (limit 400) |

The schematic gives 344.4 uV at slow_hot (`signoff sim signoff/comparator.toml comparator_noise --corner slow_hot --schematic`). The extracted preamplifier outputs carry more capacitance, so the integration window is longer.

The wiring of each signal net, in fF, on the same extraction:

| net | wiring | net | wiring |
|---|---|---|---|
| INP, INN | 54.3, 55.1 | CLKC | 20.9 |
| TAIL | 50.2 | LT | 20.6 |
| RES | 36.9 | V2, V3 | 15.3, 15.5 |
| DP, DN | 34.8, 34.7 | SETP, SETN | 13.3, 13.2 |
| OUTP, OUTN | 26.8, 26.9 | CLKCB | 9.0 |
| V1 | 24.8 | LA, LB | 7.8, 7.9 |
| DEC, DECB | 24.6, 24.7 | D1 to D4 | 6.9 to 7.1 |
| CLKL | 24.7 | RDY | 4.1 |

The channel holds 21 tracks, 13 of them in the mirrored block, so a strap that crosses it is about 12 um long. Most of what remains on DP, DN, INP, INN and TAIL lies in the input rows, where the straps of the lower row climb between those of the upper row, and in tracks that span the input rows (82 um for DP and DN). The latch and logic nets are led by their crossing straps and by the tracks of the nets that cross the axis.

## Timing of the extracted comparator

The comparator_timing testbench of signoff/una_sarcode.toml was run on the extracted netlist at commit 329fc87 (`signoff sim signoff/una_sarcode.toml comparator_timing --corner CORNER` in a working copy with `layout = "build/gds/{cell}.gds"` on the comparator's cell entry), and with `--schematic` for the schematic.

| corner | decision, extracted | decision, schematic | RDY, extracted | RDY, schematic | DEC to RDY, extracted | DEC to RDY, schematic |
|---|---|---|---|---|---|---|
| tt | 0.89 ns | 0.50 ns | 2.32 ns | 0.92 ns | 1.35 ns | 0.39 ns |
| slow | 1.72 ns | 0.93 ns | 3.68 ns | 1.46 ns | 1.83 ns | 0.48 ns |
| slow_hot | 1.54 ns | 0.84 ns | 3.90 ns | 1.49 ns | 2.21 ns | 0.61 ns |
| fast | 0.56 ns | 0.32 ns | 1.47 ns | 0.61 ns | 0.85 ns | 0.26 ns |

The frame current is 42.7 uA at tt against 24.3 uA on the schematic, and 37.0, 39.4 and 46.9 uA at slow, slow_hot and fast (20.6, 22.7 and 26.6 uA).

RDY at slow and slow_hot is far above its 1.5 ns, so the comparator's cell entry in signoff/una_sarcode.toml stays without its layout key. Both parts of the path miss:

- The decision at slow is 0.79 ns later than on the schematic. Its path carries CLKL (24.7 fF of wiring), OUTP and OUTN (26.8 fF) and DEC (24.6 fF). A CLKL pull-up of 2 um in place of 1 um took 0.17 ns off at slow, but at fast DEC then never rose for 1 mV, because the latch clock is slow on purpose to let the preamplifier gain build up.
- The ready delay's four inverters of 0.3/0.35 um drive 7 fF of wiring each (D1 to D4) and the NOR drives 24.7 fF (V1), so the DEC to RDY lead is three to four times its schematic value. With the four inverters at L = 0.13 um the lead at slow was 1.24 ns, and at 0.6/0.13 um (NMOS and PMOS) 0.70 ns, against the 0.45 ns needed.

Even with the schematic's lead, RDY at slow would come 2.2 ns after the clock, so the decision path must gain about 0.7 ns at slow before RDY can meet 1.5 ns. The circuit is to be sized against these loads.

## Rule check

tools/rule_check.py measures two kit rules on the drawn GDS, with the layer numbers from the kit's layer properties and the limits from the kit's DRC rule table:

- LU.b, the largest distance from any point of N+ active outside an NWell to a tied substrate tap (P+ active outside an NWell, with a contact). The taps are grown by a 128-sided polygon inscribed in a circle, and the radius at which they cover every N+ area is found by bisection to 2 nm.
- The wide-metal spacing rules M1.e and M1.f, M2.e to M5.f, and TM2.bR. A line is wide where an opening by half the width leaves something of it, and the space is checked against every shape of the layer over the stated parallel run. A pair of wide lines counts once.

The rule_check bench of signoff/una_sarcode.toml runs it on build/gds/comparator.gds (`signoff sim signoff/una_sarcode.toml rule_check`). At commit 329fc87 it gives a tie distance of 7.68 um and no spacing violation. The kit's own deck finds no LU.b or wide-spacing error either. On the planted fault (supply tracks widened to 0.42 um) the rule check counts 8 places of M3.e.
