# Design failures

Each entry names what failed, why, and what was changed. Entries are in the order they were met.

## Clock and reference

- **clkgen bench inputs at mid-rail.** The requests sat at 0.67 V and the break-before-make measures found no edge. The kit's sg13g2_inv_1 takes its output first (Y A VDD VSS), and the bench had the pins the other way round. The bench now follows the kit's port order.
- **Break-before-make gap read as 92 uA of idle current.** The averaging window of the clkgen bench included the drive enable's rising edge, which charges 300 fF of enables. The window now lies wholly in the steady clocked part.
- **Reference damping measured as step overshoot.** With a series damping resistor the first response to a load step is resistive, so the overshoot figure was 184% and meaningless. The bench now extracts the decoupling capacitance and its series resistance at the LC resonance and computes Q from them.
- **VCMT held by a leaking capacitor.** With the divider cut to about 24 kohm a unit (9 uA from VREFP), the gate leakage of the 2,000 um2 thin-oxide NMOS decoupling pulled VCMT 1.3 mV low at tt and 2.5 mV low at fast (vcm_level). A 9.6 pF cap_cmim replaced it, and the error is now below 1 uV at every corner.
- **Doubler clocked every cycle.** Pumping at 200 MHz through the whole frame cost about 40% of the whole-ADC simulation time and most of the bootstrap current. clkgen now gates the pump clock with TRACK, so the doublers run in reset and in the hold cycles only.
- **Top switch closed after the drivers were off.** At the start of tracking TOP and the drive enable switched on the same edge, and the slower top phase (two halves of 80 um gates) closed the top switch after the drivers were three-stated. Its gate edge then kicked the floating bottom plates about 0.13 V below VSS, and the termination driver's enable PMOS saw 1.45 V at fast. The drive enable now falls only once TOPONB has fallen. The first version held the enable on whenever the top switch was open, so after the sampling instant the drivers turned on as soon as TRACK fell, 2 ns ahead of their request. The sampler_ron bench, which runs through clkgen, showed it, and the hold now applies only while the top switch is requested and not yet closed.
- **Smaller final drivers for CLKD and the drive enables.** To slow the edges that overshoot the rails in the DAC half, CLKD was driven from inv1 in place of inv2 and DRVEN and DRVENB from inv4 in place of inv8 (sampler_ron deck by hand at fast). The drivers' gate nodes then overshot by 45 mV in place of 61 mV, but CLKD overshot by 77 mV in place of 68 mV. The overshoot comes from the input edge of the final inverter through its own channel, and the smaller inverter loads that input less, so its input edge is faster. Reverted.

## Comparator

- **183 uA at 200 MHz.** The tail node carried about 500 fF of input-pair gate capacitance that was charged at every reset and dumped at every decision, and the preamplifier outputs fell to 0 V. A smaller tail with a stop device driven by the latch's decided output brought it to about 100 uA when clocked every cycle.
- **Latch at mid-rail for 0.5 ns.** An oversized preamplifier current drove both preamplifier outputs to 0 V, so the latch lost its input and its cross-coupled NMOS were too weak. The tail current is now limited and the cross-coupled devices are larger.
- **Latch internal nodes at -0.4 V.** They floated after reset and were pulled below ground through coupling as the preamplifier outputs fell. Their reset switches were removed.
- **RDY only 0.19 ns after DEC at slow.** The ready delay was lengthened from two to four inverters.
- **Offset sigma of 4.7 mV after the speed pass.** The second design (a double-tail latch gated by the preamplifier outputs) met the ready timing, but its near-minimum latch devices regenerate only once the preamplifier outputs approach their threshold, where the preamplifier gain is 5 to 7, so the latch mismatch reached the input almost undivided. The first design had 0.66 mV with 12 seeds. The offset is listed as open in signoff/pending.
- **Built-in offset toward one output.** Every decision at 0.05 mV came out high, because the two halves of the SR latch loaded the latch outputs unequally and the ready NOR's PMOS stack was asymmetric. Equal halves and a PMOS stack doubled in both input orders removed it.
- **DEC 130 ps after the latch.** The path had four stages of 1 um devices. DEC is now the NAND SR latch's own output, with larger devices, which cut the delay to about 55 ps.
- **Ready delay too short at fast.** With L = 0.35 um in the delay inverters the DEC-to-RDY lead fell to 0.225 ns at fast and 0.41 ns at slow; L = 0.42 um meets both.
- **Offset search failed with mismatch.** DEC changed several times within about 0.1 mV near the trip point, and the first decisions after the operating point start from a charged tail. The search brackets from the first high to the last low decision and skips two warm-up decisions.
- **Third design traded offset for current.** A StrongARM latch behind the same preamplifier, with a 96 um2 input pair and a tail stack gated by the preamplifier outputs, brought the offset sigma over 30 seeds to 1.59 mV and met every timing row, but took 68 uA a frame at tt (the whole macro is held to 100 uA) and kicked the top plates by up to 26 mV. On the way, a StrongARM latch on the old preamplifier gave no better offset because the preamplifier outputs collapsed to VSS in 0.3 ns, a single tail stack sent every decision to one side until a second branch in the opposite order balanced it, and the kit's per-device length error set a floor of about 1 mV for a 32 um2 pair. The second design stays in the macro, and the offset stays open.
- **Integration gain collapsed at slow_hot.** With 1 mV at the input the preamplifier gain at the latch's trip point was about 1, because the latch input PMOS threshold uses the headroom above the tail and pushes the pair into triode. The noise estimate now ends its window at the preamplifier's gain peak (gain 4.5 to 7). The circuit is unchanged, and the decision time is still above its budget.
- **Drain switches collapsed the preamplifier outputs.** A fourth design put clocked switches between the 80 um2 input devices and DP and DN and kept the tail charged between decisions, so that the pair's channel would not be rebuilt every cycle. The tail node carried the pair's gate capacitance at 0.23 V, and DP and DN fell from 1.2 V to 0.27 V within 0.1 ns of the switches closing, with 45 uV of difference for 1 mV at the input (tt, transient of the comparator alone). The switches were dropped.
- **Dynamic-bias preamplifier into a PMOS-input StrongARM latch.** With a 18 x 18 um reservoir the latch outputs were half the supply apart 0.65 ns after the clock at tt and 1.16 ns at slow, and the preamplifier gain was 2 where the latch outputs left reset. A stronger latch (16 um input devices) brought this to 0.38 and 0.82 ns but fired at a gain of 1.6. The PMOS inputs only conduct once DP and DN have fallen by a threshold, and at 1.08 V and -40 C the regeneration then runs with 0.1 V of overdrive.
- **Floating inverter amplifier.** NMOS and PMOS input halves of 80 um2 each, run from a 22 x 22 um cap_cmim reservoir between floating source nodes and charged to VDD in reset, into the NMOS StrongARM. The PMOS half sees only 0.28 V of source-gate voltage at VCMT = 0.8 V and 1.08 V, so it adds little gain at the slow corners. comparator_timing gave 0.67 ns at tt, 1.14 ns at slow and 1.09 ns at slow_hot, 48 uA a frame at tt because the whole reservoir is recharged, and a gain of 4 to 6 where the latch fires (transient of the comparator alone).
- **Cascoded preamplifier.** Cascodes between the pair and DP and DN, with the pair drains precharged to VDD less a threshold, cut the output capacitance by about three. At slow the precharge left the pair 0.13 V of drain-source voltage, the gain stayed below 3 and the PMOS-input latch took 1.4 ns. With the NMOS StrongARM on a delayed clock the latch input devices pulled DP and DN down by 0.7 V when they switched on (slow), which starved their own drive.
- **Output latch and its history.** Setting DEC straight from OUTN through a PMOS saves one gate against a NOR SR latch behind the buffers (0.1 ns at slow). Its set devices turn on while both latch outputs dip together, so their load depends on the last decision: 0.14 mV of built-in offset and a band of 0.1 mV in which the decision depends on the one before (tt, no mismatch), and the first decision after the operating point is wrong at fast. With a smaller latch (8 um tail and input devices) DEC stuck high at fast. A NAND SR latch on the unbuffered latch outputs sent every decision to one side. The keeper latch stays with the larger latch, which decides correctly after the first decision at every corner.
- **Smaller latch, earlier clock and a NOR SR latch.** A variant with 8 um latch input devices (L = 0.4 um), the latch clock through an L = 0.16 um inverter, a NOR SR latch behind the buffers and a 22 um rppd unit in the ready delay met every ready row (decision 0.93 ns at slow and 0.84 ns at slow_hot, RDY 1.46 and 1.48 ns, lead 0.26 ns at fast) and took 23.9 uA a frame at tt. The latch fired at a preamplifier gain of 1.5 at slow_hot, so the noise estimate there was 455 uV, above the 400 uV limit, and the offset sigma over 30 seeds at tt was 2.85 mV. The ladder at tt gave 2 LSB of code error at codes 64 and 960 once the top-plate capacitors were gone. It was replaced by the larger latch on a later clock.
- **Ready delay against the slow corners.** The lead needed at fast fixes the delay of a chain of long inverters, and long devices slow down hot, so with a slow latch RDY came 1.54 ns after the clock at slow_hot. Short inverters with cap_cmim loads, or an RC stage behind a weak inverter, spread more between fast and slow. The faster keeper output latch leaves the four L = 0.35 um inverters enough room.
- **Kickback on the real top plates.** With the top-plate capacitors removed, comparator_kick (two DAC halves at codes 960 and 64) gives 25 to 32 mV of common-mode kick and 2.7 to 5.1 mV of differential kick at the decision, against a goal of 0.5 mV. The kick comes from the input pair's channel, which forms as TAIL drops at the clock edge. Dummy devices of 25 and 50 um on CLKC, meant to release an opposite charge at the same edge, raised the differential kick to 9 to 10 mV, because their charge moves at the edge while the pair's follows the tail. A weaker tail switch (2 um in place of 8 um) spread the tail drop and halved the kick to 2.7 mV at tt, still five times the goal, but the first decision after the operating point went wrong at every corner and DEC stopped following the input at fast, so it was not kept. The kick stays open.
- **Fifth design.** Dynamic-bias preamplifier with four-unit 80 um2 input devices and a 12 x 12 um reservoir, NMOS StrongARM with 12 um input devices (L = 0.3 um) on a clock delayed by an L = 0.2 um inverter, keeper output latch. It meets the ready rows, recovery and the locked noise row (279 uV at slow_hot) and misses the decision time (0.96 ns at slow), the frame current (24.6 uA at tt), the preamplifier gain (2.0 to 2.4), the kick (5.1 mV), the noise at fast (399 uV against 300 uV) and the offset (1.26 mV sigma over 30 seeds at tt against 0.9 mV). Without the top-plate capacitors the ladder at tt misses by one LSB (codes 62 and 962 for 64 and 960).
- **Clock feedthrough above 1.32 V.** At fast the precharge devices couple the rising clock into DP and DN, which reach 1.41 V, and OUTP reaches 1.43 V, on thin-oxide devices. Not yet mended.
- **Reservoir returned to the inputs.** Splitting the 12 x 12 um reservoir into capacitors from RES to INP and INN gives the top plates back, as RES rises at the edge, the charge that the pair's gates gave to TAIL. comparator_kick at tt with a w x w um capacitor on each input and an m x m um remainder to VSS gave 1.69 mV (w = 6, m = 8), 1.35 mV (7, 8), 1.15 mV (8, 8), 1.19 mV (9, 8), 1.16 mV (10, 8) and 1.23 mV (10, 4), and with no remainder 1.79 mV (w = 5), 1.50 mV (6), 1.18 mV (7), 0.95 mV (8) and 1.16 mV (9). The common-mode kick fell from 29 mV to 5 to 12 mV, but the differential kick levels out near 1 mV, because what is left is no longer the edge. At tt the largest departure moved to the moment the latch fires, when the latch tail falls and pulls DP and DN down through the latch input devices, and the pair's gate-drain capacitance carries this to both top plates. About 12 to 15% of every common-mode step appears as a difference between the plates within 100 ps, so the goal of 0.5 mV needs every common-mode step below about 4 mV. The 8 x 8 um pair without a remainder is kept (sixth design).
- **Clock on the inputs and on DP and DN.** cap_cmim of 3 x 3 and 4.5 x 4.5 um from CLKL to DP and DN, meant to hold DP and DN up while the latch tail falls, changed the differential kick at fast from 1.32 mV to 1.33 and 1.50 mV, and the same capacitors from CLKL to INP and INN raised it to 1.45 and 1.68 mV and slowed the latch, because the clock edge leads the fall of the latch tail (kick testbench at fast, code 960 and 64, run by hand).
- **Delayed precharge clock.** Releasing the precharge devices one inverter after CLKC, so that they still hold DP and DN while the pair's channel forms, lowered the peak of DP at fast from 1.38 to 1.35 V and the differential kick from 1.28 to 1.24 mV. A 0.6 um precharge device on top of it gave 1.36 V, and a 4 um latch tail device left the peak at 1.38 V. The rest of the rise comes with the fall of TAIL, when part of the forming channel's charge is taken from the drains (timing testbench at fast, run by hand). Neither change was kept.
- **First decision after the operating point.** A set PMOS whose drain is high loads its latch output with its whole channel, so the latch output whose set device had fired last was the heavier one, and the latch leaned towards the opposite of the last decision. At fast this turned the first decision after the operating point. A gate-only dummy PMOS of 0.7 um on each latch output, with its source and drain on the other side's node (DECB for OUTN, DEC for OUTP), balances the load and corrects it at every corner. Dummies of 0.8, 1 and 1.25 um also corrected it, and 2.5 um slowed the decision at fast from 0.32 to 0.36 ns. With 1 um RDY came 1.4996 ns after the clock at slow_hot, so 0.7 um was kept.
- **Sixth design (in the macro).** The fifth design with its reservoir as two 8 x 8 um cap_cmim from RES to the inputs and the dummy set PMOS. comparator_kick gives 0.98, 0.72, 0.59 and 1.29 mV at tt, slow, slow_hot and fast (from 5.1, 3.2, 2.7 and 4.8 mV), the ladder at tt reads every level exactly, and every decision is right at every corner. The reservoir to ground shrank from 144 to 128 um2 of cap_cmim, so the preamplifier gain fell to 1.8 to 2.0 and the noise estimate rose to 344 uV at slow_hot (from 279 uV) and 480 uV at fast. The kick, decision time, frame current, gain, offset (1.19 mV sigma over 30 seeds at tt) and the noise at tt and fast still miss their goals, and a 9 x 9 um pair, which meets the noise, breaks the ready time at slow (1.63 ns).
- **Sized for the extracted loads, first pass.** With the layout key set, `comparator_timing` was run at slow and fast on each trial (scratch copies with the VSS shields on DEC and DECB). The slow corner is set by the latch: when it fires, DP and DN are near 0.55 V, the latch inputs are close to threshold at -40 C, and OUTN needs 0.37 ns to fall from half the supply to 30% against 0.24 ns on the schematic. The extracted figures at slow, as decision, DEC to RDY and RDY:
  - CLKL pull-up 3 um, CLKC inverter doubled, latch inputs 24 um, latch cross pairs 8 and 6 um, set devices 5 and 3 um with 1.4 um dummies, latch buffers 4/1 um, NOR pull-downs 2 um: 1.05, 0.58 and 1.72 ns, and 0.22 ns of lead at fast. A pull-up of 4 um, a latch tail of 24 um gained 0.01 ns, and latch cross pairs of 12 and 9 um lost 0.02 ns.
  - With the ready delay as four inverters of 1/0.35 um the lead was 0.77 ns at slow and 0.40 ns at fast, and with 1.5/0.3 um 0.58 and 0.29 ns. A delay of long devices keeps a smaller ratio of slow to fast (1.8 to 2.0 against 2.7 for 0.6/0.13 um).
  - The best pass, with the ready delay as two inverters of 1.5/0.5 um, gave 1.05, 0.51 and 1.66 ns at slow, 0.94, 0.64 and 1.68 ns at slow_hot, 0.55, 0.41 and 1.03 ns at tt and 0.35, 0.28 and 0.66 ns at fast, so RDY still missed 1.5 ns by 0.16 ns. On the schematic this circuit made a wrong first decision at slow, because of the 3 um CLKL pull-up, and its lead fell to 0.36 ns at slow and 0.20 ns at fast. With the pull-up back at 1 um and two inverters of 1/0.65 um, the schematic held at slow and fast but RDY came at 1.53 ns at slow_hot.
  - The circuit of commit a2dca2f kept the 1 um pull-up, the 24 um latch inputs and four ready inverters of 0.6/0.35 um. It held every ready row on the schematic with a little more margin than before (0.465 ns of lead at slow, 0.262 ns at fast, RDY at 1.43 ns at slow_hot), and extracted it gave RDY at 2.40 ns at slow and 2.54 ns at slow_hot. The doubled latch inputs raised the schematic kick_diff_mv to 1.84, 0.83, 1.25 and 1.73 mV at tt, slow, slow_hot and fast (0.98, 0.72, 0.59 and 1.29 mV before), so they were taken back.
  - The circuit of commit 9660eb3 keeps the latch inputs at 12 um and the ready delay at 0.3/0.35 um and resizes the rest. Extracted it gives RDY at 3.03 ns at slow and 3.28 ns at slow_hot, and the decision at 1.38 and 1.29 ns. The decision must gain about 0.5 ns at slow, and the ready delay must be resized for its wiring, before RDY can meet 1.5 ns with a lead of 0.45 ns. The whole-ADC ladder at tt with this extracted comparator still reads every code right. This is open.
- **Sized for the extracted loads, second pass (in the macro).** The schematic is no longer held to the ready rows: the whole ADC simulates the extracted comparator, and each trial was judged on it alone (`comparator_timing` at the four corners on scratch copies of commit 2570ade, decision, lead and RDY at slow):
  - Single devices between the mirrored pairs and the input rows instead of beyond the input rows: 1.31 ns against 1.38 ns of decision, CLKL from 27.5 to 23.3 fF and the cell from 4912 to 4123 um2, but D1 to D4 from 6 to 8 fF, so RDY came at 3.41 ns. Kept.
  - The ready delay as two inverters of 0.3/0.35 um in place of four: lead 1.04 ns at slow and 0.49 ns at fast, RDY 2.43 ns. With 0.3/0.2 um, 0.80 and 0.33 ns (kept); with 0.3/0.13 um, 0.71 and 0.25 ns, below the 0.25 ns lead at fast. The lead keeps a ratio of 2.4 to 2.6 between slow or slow_hot and fast, so a lead of 0.25 ns at fast brings 0.6 ns or more at slow.
  - A faster latch clock: pull-up 1.5/0.13 um, decision 1.12 ns, but the preamplifier gain where the latch outputs leave reset fell to 0.99 at tt and the noise testbench refused it, and `comparator_recovery` gave 4 wrong decisions at fast; 3/0.13 um decided every cycle wrong at fast; 1.2/0.15 um, decision 1.20 ns and recovery met, but noise 295 to 345 uV against 300 at every corner; 1/0.17 um, decision 1.29 ns, noise 228 to 272 uV, recovery 1 at slow. The 1/0.2 um pull-up stays.
  - Latch cross pairs of 12 and 8 um (from 8 and 6 um): 0.03 ns; latch inputs of 24 um: 0.04 ns; smaller set devices (3 um) and latch buffers (2/1 um): 0.05 ns slower.
  - A PMOS-input StrongARM on DP and DN, clocked straight from CLKCB, whose inputs would grow stronger as DP and DN fall: at slow the integration ends with DP and DN at 0.62 V, less than a PMOS threshold below the supply, so the inputs never turned on and DEC never moved at any corner. Not kept.
  - With all wiring capacitance of the extracted netlist halved (a copy of the extracted netlist with every capacitor scaled), RDY came at 1.70 ns at slow; at a quarter, 1.39 ns; with none, 1.07 ns. Zeroing one group at a time: the ready-delay nets moved RDY by 0.83 ns, the latch outputs by 0.26 ns and the clock nets by 0.34 ns, and zeroing DP, DN, TAIL and RES made the decision 0.43 ns later, because the preamplifier then outruns the latch clock. The channel router's 14 um straps are the floor: RDY at 1.5 ns needs about a third of the present wiring on the latch, clock and ready-delay nets, which means a compact drawing of the latch with local routing, not a resizing.
  - The circuit of commit 4f6aa61: decision 0.73, 1.33, 1.25 and 0.46 ns at tt, slow, slow_hot and fast, lead 0.52, 0.80, 0.85 and 0.33 ns, RDY 1.30, 2.18, 2.17 and 0.82 ns, noise 220, 210, 238 and 244 uV, gain 2.02, 1.63, 1.76 and 2.00, frame current 44.9 uA at tt. The whole-ADC ladder with it reads 1, 0, 1 and 1 LSB of code error at tt, slow, slow_hot and fast (`signoff sim ladder`), so the macro takes the extracted comparator, and ready_time_slow stands unmet at 2.18 ns.
- **Extracted recovery at slow.** `comparator_recovery` on the extracted netlist gives 2 wrong 1 mV decisions after 0.4 V ones at slow, on the layout of commit a25a739 and on commit a2dca2f alike, and none at fast. The schematic gives none at either corner. The wrong decisions are late, not wrong: on commit 4f6aa61 the first 1 mV decision after the 0.4 V ones crosses half the supply 1.52 ns and 1.42 ns after the edge at slow (the timing testbench gives 1.33 ns for 1 mV when the previous input was 1 mV), and the testbench reads DEC 1.4 ns after each edge, before the bottom plates move at 1.5 ns; every later decision reads right. Recovery met its limit with the 1.2/0.15 um latch clock pull-up of the pass above (decision 1.20 ns), which cost the noise row. This is open, with 2 errors at slow and 1 at slow_hot.

## DAC half

- **Doubler start-up with HV NMOS refill.** After 40 ns of reset the doubled supply reached only 1.38 V at slow_hot and the switch gate drive was 1.19 V, because the HV NMOS threshold (about 0.9 V at ss with 1.08 V of source bias) left 0.2 V of overdrive. The refill devices are now LV PMOS whose gates follow their own pump node, with non-overlapping pump phases, which gives 1.65 to 1.70 V in the first frame.
- **HV refill PMOS and delayed refill phase.** Both were tried to keep the refill devices inside the LV voltage rule. The first left 1.39 V of gate drive at slow, and the second 1.27 V while overstressing its own delay inverters. Both were reverted; the overstress at the fast corner is still open.
- **Bootstrap bottom-plate pull-down.** As an LV device it saw 1.49 V at fast, and as a 0.6 um HV device it did not discharge the node within reset (1.28 V of gate drive at slow). A 2 um HV device does both.
- **Operating point of the DAC half.** The pump nodes float at DC, so no operating point converged. The benches set rshunt to 1e12 ohm, and the whole-ADC benches start from the settled board reference without an operating point.
- **Ron measured negative.** Ron was read 4.2 ns after tracking began, while the bottom plates were still settling from the previous code. The first level is now held for 10 ns.
- **Pump NAND stack node below VSS.** The stack node of each pump-phase NAND floated at about -0.2 V (1.52 V on the upper device at fast), because the lower device, gated by the other phase, turned off last and pulled it down through its overlap. The cross-coupled input now drives the upper device, so the node is charged up first. The largest pair of those devices fell to 1.43 V, set by the NAND output rising above VDD when the other phase rises.
- **Wider refill-enable NOR.** Four times the NMOS width held the refill enables closer to VSS (1.48 to 1.44 V), but their faster fall kicked the refill gates further below VSS (1.50 to 1.52 V). Reverted.
- **Transfer switches gated by the other pump node.** After each turn-off, VDD2 sags into the bootstrap capacitor, and the parked pump node, which is connected to VDD2 through its transfer switch, sags with it. At the next phase change that node dips below VDD by the sag while the other node is lifted to 2 VDD, so the gate of the lifted node's transfer switch saw 1.60 V at fast. Three gate drives were tried, each on the sampler_ron deck at slow and fast:
  - HV transfer switches, gated as before: 24 um gave 1.56 V of first-frame gate drive at slow and 48 um 1.52 V, because their gate load takes swing from the pump nodes.
  - HV transfer switches, 8 um, gated from VSS to VDD2 by an HV inverter of the own refill gate: both devices of that inverter conduct between the end of the refill and the lift, and again after the fall, so the switch conducted back into its pump node. VDD2 reached 1.53 V and the gate drive 0.83 V at slow.
  - LV transfer switches with the gate held between VDD and VDD2, pulled to VDD2 while the own pump node is down and to VDD while the other node is down: the switch turned off only once its own node had started to fall, and the gate drive fell to 1.24 V at slow.
  The last scheme with a 20 fF capacitor from the other pump node to the gate, which turns the switch off as that node lifts, is in the design: 1.73 V of first-frame gate drive at slow and 1.55 V at fast on the transfer switches (sampler_ron, schematic). The remaining stress is drain to source: the parked node still shares the sag and dips to 0.87 V, while the other node lifts VDD2 by 0.3 V within the same phase change. A 2 um transfer switch gave the same 1.55 V.
- **Transfer switches held off while tracking.** To keep the parked pump node out of the sag, an HV PMOS from VDD2, gated by the bootstrap's control node x (at VSS while tracking), pulled both transfer gates to VDD2 while tracking. The other gate pull-up, gated by a pump node at VDD, then conducted from VDD2 to VDD, so VDD2 fell to 1.70 V during tracking and the transfer switch saw 1.66 V at fast. Reverted.
- **Transfer switches still 1.55 V from drain to source.** A 0.4 pF capacitor on VDD2 takes part of the sag at turn-off and slows the rise of VDD2 at the next lift, which brought the transfer switches to 1.31 V at fast (sampler_ron deck by hand, and 1.35 V with 0.2 pF). It costs first-frame gate drive: 1.71 V at slow and 1.62 V at slow_hot against 1.73 V and 1.64 V without it. The 0.4 pF capacitor is in the design.
- **Larger refill switches.** 4 um refill PMOS with doubled HV gate inverters brought the transfer switches to 1.51 V at fast, but the larger inverters kicked the refill enables to 1.58 V, and the drive at slow fell to 1.70 V. Reverted.
- **Thin-oxide stress at the refill gates and enables.** After the transfer switches were fixed, the largest LV pair at fast was 1.49 V (sampler_ron at fast). Each refill enable falls in about 40 ps, and the HV inverter couples that edge into the refill gate, which went 0.17 V below VSS while the refill PMOS still held VDD. Each enable was also pulled 0.16 V below VSS when its pump node fell, because the NOR device gated by the falling phase was then its only hold, and the on HV PMOS of the refill-gate inverter couples the pump node into its gate. Every try below was first run on the sampler_ron deck by hand at fast and slow_hot:
  - All eight NOR devices as sg13_hv (1 um PMOS, 0.5 um NMOS): the refills started so late that the first-frame gate drive at slow_hot fell to 1.35 V.
  - 10 fF on each refill enable: the kicks fell to 87 mV on the enable and 65 mV on the refill gate, but the slower fall left the refill PMOS on while its pump node lifted at the restart after tracking (1.50 V), and the gate drive at slow_hot fell to 1.54 V. With 20 fF it was 1.53 V at fast. Two more delay inverters in front of the NANDs brought it to 1.46 V (long-channel inverters 1.44 V), but the drive at slow_hot fell to 1.56 V (1.59 V) and the long-channel version raised the HV pair to 3.31 V. Doubled NOR PMOS on top of the extra inverters gave back little of the drive (1.57 V at slow_hot).
  - A cascode HV NMOS gated by VDD in the refill-gate pull-down, as on x: the refill gates still went 0.13 V below VSS (1.45 V on the refill PMOS), and the slower pull-down cost 50 mV of gate drive at fast. With a half-width refill-gate PMOS and a 2 um stack, the refill gate no longer reached its pump node before the lift, and the drive at slow_hot fell to 1.35 V.
  - A capacitor from a node rising on the same edge to each refill gate: from two HV inverters it came too late (0.21 V below VSS), and from d1 and d2 at minimum size it cancelled most of the kick (1.38 V on the refill PMOS) but the swing of the refill gate then kicked d1 and d2 (1.44 V).
  The design now has the d1 and d2 capacitors (1.14 um cap_cmim), d1 and d2 at three times minimum width, and 1.2 um for the NOR NMOS gated by the own phase. The refill PMOS is at 1.38 V and the enables at 1.40 V. The largest LV pair is 1.395 V at fast (sampler_ron at fast), now shared by the enables, the pump NANDs and CLKD, with 1.603 V of gate drive at slow_hot (sampler_ron at slow_hot).
- **Thick-oxide pairs of the bootstrap at the fast_wcs crossing.** With ff devices, wcs capacitors, 1.32 V and -40 C, xmon and xmkeep saw 3.36 V (sampler_ron at fast_wcs, commit cb9cd96). The pair is bt (3.21 V at VIN = 1.0 V) against x at the turn-off of the second frame: the falling TRACK edge couples through xmxs and the cascode, which is still on, and pulls x 0.14 V below VSS before TRACKB rises and xmkeep releases x. The same kick gave the 3.28 V at fast. Each pass below was run on the sampler_ron deck by hand at fast_wcs, and at slow_hot where it kept that pair under 3.3 V:
  - xmxs returned to bb in place of VSS, so that x rises with the input while tracking: 3.15 V at fast_wcs, but at slow_hot the pull-down dumped x into the floating bb, never took x low enough to turn xmon on, and the first-frame gate drive was -1.0 V (`signoff sim` at slow_hot).
  - An HV NMOS from VDD to x, gated by TRACKB (2 um): 3.32 V, because TRACKB rises after most of the kick.
  - xmxs at 2 um with 4 fF from TRACKB to x: 3.25 V, but at slow_hot the pull-down pair then lost to xmkeep for several ns at turn-on, and the gate drive at the first input step was -0.11 V.
  - xmxs at 4 um with 10 fF from TRACKB: 3.27 V, with 1.578 V of gate drive at slow_hot.
  - The cascode at 8 um in place of 4 um: 3.31 V, with 1.604 V at slow_hot.
  The design has the 8 um cascode and 4 fF from TRACKB to x: 3.27 V at fast_wcs and 1.602 V at slow_hot by hand.
- **Drivers that slew, measured on mixed steps.** The drivers before this pass (MOS alone, 16 um PMOS and 5 um NMOS on bit 9, minimum stacked stages on bits 3 to 0) left 1.66 LSB of residue 3 ns after the edge from 740 to 735 at slow_hot, where first order with the fitted tau (0.657 ns) and driver delay (0.11 ns) gives 0.06 LSB, and 3.6 LSB from 511 to 512 against 0.01 LSB. From 512 to 256 the top plate had passed its final value by 9.6 LSB at 3 ns, because bit 9's NMOS pulls down faster than bit 8's PMOS pulls up (mixed error 12.7 LSB, dac_mixed at slow_hot, commit bd18ea4 with the old drivers). The single-bit step itself was not first order: 0.14 LSB of residue at 3 ns against 3.15 LSB from its own fit. The drivers were rebuilt as below.
- **Thick-oxide enable devices in series.** To keep DRVEN's overshoot off thin oxide, the series enable devices of the NAND and the NOR were made sg13_hv, on the output side of the data devices. At 1.08 V an HV device conducts about ten times less than an LV one of the same width (10 kohm um for the NMOS at slow_hot, against 1.1 kohm um), so the PMOS gates fell in 0.7 ns, the driver delay rose to 0.50 ns, and from 511 to 512 the low bits fell long before bit 9 rose: 630 LSB the wrong way and 101 LSB of residue at 3 ns (dac_mixed at slow_hot, this branch). The enable devices are LV again.
- **Wide single-finger output devices.** Bit 9's 58.9 um PMOS drawn as one finger conducted three times less than expected (9.9 kohm um at slow_hot against 3.6 kohm um for the same width in eight fingers, an operating point run by hand), and a 20 um finger 4.4 kohm um. The kit's model loses drive on wide fingers, so the driver is now made of 0.92 um PMOS and 0.3 um NMOS unit fingers. The old drivers' 16 um PMOS had the same loss.
- **Reference ringing at fast.** With the new drivers and the reference damped for Q 0.92 at fast, the 2.6 pC that bit 9 draws from 511 to 512 dipped VREFP by 12 mV and it rang back 3.2 mV over, and the top plate followed with 0.22 LSB left at 3 ns (mixed error 0.216 LSB at fast, 0.104 at slow, 0.013 at slow_hot, 0.093 at tt, dac_mixed, this branch). The damping resistor went from 0.3 to 0.5 square of rsil, which gives Q 0.65 at fast and 0.49 at tt (refcap_q), and the mixed error fell to 0.056 LSB at fast.
- **Drivers too fast for the trim.** The first unit drivers (64 units on bit 9, one unit to 8 array units) settled the top plate with 0.109, 0.132, 0.125 and 0.070 ns at tt, slow, slow_hot and fast and met the mixed row everywhere (dac_tau and dac_mixed, commit a8fd690). At slow the comparator allows no capture cycle below about 4.2 ns and the code reaches the plates about 3.2 ns after the edge, so decision 2 sees at least 1 ns of settling, where a 256 LSB step leaves 0.2 LSB at 0.13 ns: the trim finds no capture between 1 and 64 LSB and fits no tau, and the specification's tau_error row would be lost at slow and slow_hot. The drivers below were made slower for it.
- **A quarter of the driver units for a readable tau.** To leave the trim a few LSB of residue at the shortest capture cycle, bit 9 got 16 units down to one unit on bit 5, bit 4 and below the minimum stage with two segments, and bits 3 to 0 and the termination unit were padded to 16 array units. The top plate settled with 0.614 ns at slow, but the mixed error was 9.47 LSB (511 to 512, the top plate past its final value) and 6.08 LSB from 512 to 256 (the dac_mixed deck with these drivers at slow, this branch). Equal R C makes only the C-weighted mean of the bottom plates first order. The difference between the plates that rise and those that fall settles with the plates' own R C, about three times the top-plate tau, and any difference between pull-up and pull-down turns it into top-plate error. With the PMOS at 0.85 and 0.7 of its width, the error from 511 to 512 went to +6.8 and +44.9 LSB (tau 0.80 and 1.11 ns), so about 1 LSB for each percent of P to N mismatch, where the corners move that ratio by tens of percent. Dropped.
- **Half of the driver units.** Bit 9 with 32 units down to one unit on bit 4, bit 3 and below the minimum stage with two segments, bits 2 to 0 and the termination unit padded to 8 array units. tau was 0.245, 0.295, 0.286 and 0.191 ns and the mixed error 0.151, 0.181, 0.859 and 0.049 LSB at tt, slow, slow_hot and fast (dac_mixed deck with these drivers, this branch), so the row fails at slow_hot (511 to 512). The trim would still need about 0.34 ns at slow_hot, where its first cycle above the shortest leaves 1.4 ns of settling. One half drew 43.2 uA from VDD over the steps at tt, against 46.4 uA for the 64-unit drivers and 42.2 uA for the MOS-only ones. Dropped.
- **Common pole between the array and the comparator.** With the present drivers, 1 kohm of rppd (2 x 6.4 um) from the array's top plate to the comparator and a 16 x 16 um cap_cmim from the comparator side to VSS gave 0.672 ns and 0.267 ns of driver delay at slow, with the attenuation down to 0.861, but 3.17 LSB of mixed error from 511 to 512 (dac_mixed deck at slow, this branch). The cause was not traced. The filter capacitor would also add about 0.1 mV of kT/C to the comparator noise. Not pursued.
- **NMOS gate drive from VDD against the PMOS's VREFP.** The half-unit drivers missed the mixed row only at slow_hot, and the step of every bit (511 to 512) moved from +0.15 LSB at tt to -0.88 LSB at slow_hot, with the same drivers and the enable fix (the dac_mixed deck by hand). The NOR drove the NMOS gate to VDD, so the NMOS saw 1.08 to 1.32 V of drive while the PMOS saw VREFP, and their ratio moved with the supply and the temperature. With the NOR on VREFP and the same widths, the NMOS was too weak (-0.79 LSB at tt, -4.99 LSB at slow_hot). 1.3 times the NMOS width gave +0.056 and -0.092 LSB, and 1.6 times +0.32 and +1.31 LSB, so the NMOS is 1.3 times its earlier width (0.39 um a unit). That design gives a mixed error of 0.071, 0.165, 0.099 and 0.005 LSB at tt, slow, slow_hot and fast and a tau of 0.230, 0.299, 0.298 and 0.162 ns (signoff sim dac_mixed, commit 015ab99). One half draws 41.6 uA from VDD over the step sequence at tt, against 42.2 uA with the MOS-only drivers, because the NOR now charges the NMOS gates from VREFP.
- **Floating NAND stack node on the termination driver.** sampler_ron at fast read 1.535 V on the termination driver's xmpg_n1 (commit 432c706). CT is low there, so that device was off, and the stack node between it and the enable device sat at VSS while the driver was enabled. At the start of tracking (181 ns in that bench) DRVEN's falling edge pulled the node to -0.214 V through the enable device's gate overlap, with pg at VDD. On the same edge DRVENB's rise lifted the NOR output, which is high with CT low, to 1.399 V through xmng_n2's overlap, and ngm to 1.365 V. The other drivers hold code 1 in that bench, so only the termination driver showed it. The enable device now sits next to the NAND output, as it already did in the NOR, and a 0.3 um NMOS gated by DRVEN on ng and a 0.3 um PMOS gated by DRVENB on pg take the kick back out. The NOR device is as wide as wd on the upper bits. The termination driver's largest pair fell to 1.358 V and the largest driver pair is 1.361 V, set by DRVEN's own overshoot (sampler_ron at fast, commit a8fd690). Narrower enable pull-downs alone did not help, and a wider NOR pull-down made the kick worse (1.434 V), both on a single-driver deck with the DRVEN and DRVENB edges taken from sampler_ron at fast.

- **Set C's falling decision-2 step past its end at the tester's condition.** At 1.08 V and 105 C the step from 512 to 257 (bit 9 against bits 8 and 0) passed its end by 25.6, 35.0 and 14.9 LSB on tt, ss and ff dice, while 512 to 767 settled from one side, so the tester's capture read mean residues down to -7.8, -11.4 and -2.1 LSB and step 7 flagged every die (trim_capture at commit 17ee15e). Two DAC halves stepped from sources at slow_hot showed the cause. The plate of a bit that moves against the top plate is pushed past its rail (bit 8 of the N half to 1.23 V), and the driver's output pair, which took half of R and had VREFP of gate drive, ran into saturation there. Its unit NMOS gives 51 uA at 0.6 V and 62 uA at 1.2 V, where the resistor alone would double, so the falling bits slewed while the rising ones settled, and the smaller group of each half lagged the larger one. The single-bit steps hid it, because their plates all move with the top plate. The drivers were rebuilt with a resistor of nine tenths of R and an output pair three times wider (below), which passes all three dice with no flag.
- **Faster NMOS turn-on alone.** A NOR pull-up of 5 wd in place of 2 wd, with the output pair unchanged, made the overshoot worse (56 in place of 46 LSB at slow_hot, two halves from sources), because the N half, whose larger group rises, still overshot by half its step.
- **Resistor-dominated drivers without ground capacitance.** With the unit pair as before and a 40 um segment (27 kohm a unit) every driver was linear and the falling step lost its overshoot, but the tau rose to 0.35 ns and every step left a tail of about 1 LSB at 2 to 4 ns (two halves at slow_hot). With beta at 0.04 the plates settle nine times slower than the top plate, so a percent of R C between bits (the wiring, the switch junctions, the half drivers' resistor ends) reaches the top plate for several ns. Even ideal drivers with R set bit by bit from each plate's capacitance left 2 LSB at 3 ns on a bit-9 step. A fifth of the array capacitance on every plate to VSS brought the ratio to 3.9 and the tails under 0.1 LSB, with the pair three times wider so that it stays in triode at the shorter resistor.
- **Bit 9 and the P to N ratio, set on the mixed steps.** With the plates' own time constants within 0.4% of each other up and down (top plate held at VCMT, every bit stepping), the mixed steps still left -0.28 LSB at 3 ns from 512 to 256 at slow, and a 5% wider PMOS, which moved that by +0.16 LSB, left -0.33 LSB from 511 to 512 at slow_hot (-0.25 LSB of it from the PMOS at slow). Bit 9's segment 1% longer moved both by +0.44 and +0.58 LSB at slow, but only +0.13 and +0.17 at fast. Solving for both gave a PMOS of 3.23 um and bit 9 at 17.06 um, which leaves 0.185 LSB at slow and 0.162 at fast (dac_mixed, this branch).
- **Code lines of unequal load.** With the wider drivers the code lines of bits 9, 8 and 7 carry eight, four and two times the input load of the lower bits, and with sg13g2_buf_1 and inv_1 on every line the turn with decision 1 low reached the plates about 0.2 ns after the other (trim_capture on the tt die, 61.2 against 24.8 LSB at a 3 ns cycle). The boundary cells are now sized with the load, and the two turns agree within 0.1 ns.
- **Comparator reset in the captured cycle.** The whole-ADC capture read every cycle from one 20 ns cycle with CLK high for 2.5 ns, so the comparator's reset kick came 2.55 to 3.05 ns after decision 1 and bent the residues of the ff die, whose code reaches the plates at 2.0 ns (log rms 0.155, and the rising step's tau 24% from the procedure's). A real capture of 2.55 to 3.6 ns has CLK high for T less 1.10 ns, which puts the kick before the code. The tester now holds CLK high for 1.45 ns in every captured cycle, as in the shortest one, and the bench does the same (tau within 2.5% on the ff die).

## Logic

- **No set C at 1.4 ns.** Every set ends in unit steps, whose carried settling error is up to x/(1 - x) LSB with x = exp(-3 ns / tau). That stays within the 0.1 LSB allowed where the redundancy is zero only for tau of 1.251 ns or less, whatever the number of steps. Set C is therefore derived at 1.25 ns, the DAC budget at slow_hot.
- **Set search did not finish.** A plain branch-and-bound search over 12-step sets ran for more than 600 s. The search now bisects the smallest margin over 40 fixed steps and tests feasibility at each, which takes 1 to 4 s a set.
- **`sequence` as a block name.** It is a SystemVerilog keyword, and Icarus stopped on it. The block was renamed.
- **`cell` as an instance name.** The kit clock gate instantiated as `cell` stopped the flow's slang frontend, because `cell` is a SystemVerilog keyword too. It is now `kit_gate`.
- **Tree builder crash on the divided clocks.** With the ripple stages' generated clocks in the SDC from the start, the flow's CTS step stopped with signal 11 in `checkFanoutPreamble`. Its `repair_clock_inverters` clones the clock inverters that carry the divided clocks. The generated clocks are now created once the tree is built, when the SDC is read again after CTS.
- **361 uA from the first layout.** The tree builder balanced the ungated first counter stage against the gated registers with eight delay buffers on CLK, built a three-buffer tree for CLK's two sinks and a five-buffer tree for RDY, and the hold repair added 55 delay cells. Each buffer on CLK took about 9 uW. Trees are now built on the phase and frame clocks only, without latency balancing or dummy loads, with unit buffers, and the false hold checks below were removed (129.5 uA after the steps below, `python3 flow/run_flow.py`).
- **RDY counted as a clock running every cycle.** OpenSTA gives a clock's network the activity of its SDC waveform in place of the VCD's, so RDY's registers and buffers were read at 200 MHz, 3.3 times their real rate, and the first figure read 361 uA where it was 282 uA. The power session now deletes the RDY clock.
- **DEC through the whole adder.** Synthesis folded DEC into the two sums, so DEC reached CODE through eleven gates and the setup slack at slow was -1.27 ns. Kit muxes on DEC now keep the select last, and the path is DEC, a fanout buffer and a mux.
- **False hold repair.** The hold checks from the copy of TRIM to CODE against the RDY edge of the same cycle, and from run_n to the counter's divided clocks, which the flow also saw with the slow corner's clock latency at the fast corner, drew 55 hold cells, one of them on the first counter stage (4.9 uW). Neither pair can change together: TRIM's copy changes in cycle 0 and RDY pulses from cycle 40-M, and run_n is released while the counter is held. Both are false paths for hold now.
- **Step decode at 32 uW.** A binary step register with the set's step sizes as a table drew 32 uW in the table and the increment, because every RDY moved about two inputs of a wide decode, with fanout buffers on the lowest bit. A twisted ring of seven registers, of which one moves at each RDY and two decide each count, brought the step register and its decode from 43 to 22 uW.
- **Phase registers following the counter.** The first rework compared the counter with every phase edge's cycle for both the clock gate and the registers' inputs, so the decode and the registers' data pins moved on every cycle. With `edge_index` naming the next edge, only one six-bit match follows the counter.
- **Falling output references lost.** The output delays against the falling CLK edge were given before the minimum delays against the rising edge, and a set_output_delay without -add_delay replaced them, so TRACK, CMP_EN and DOUT were checked against the rising edge only. The falling references are now given last. With them DOUT, behind two clock gates, took 1.6 ns at slow against the phases' 1.25 ns, and the result pins got a budget of half a cycle of their own.
- **CODE late at slow.** With RDY driving all 18 RDY registers, CODE came 0.08 to 0.10 ns late against 0.6 ns at slow (RDY reached the registers 0.19 ns after the pin, with a 0.27 ns slew). A kit buffer now clocks the ring and the decision register, and the flow keeps it (set_dont_touch), because its buffer removal took out the first version. The slack at slow is now 0.009 ns.
- **Logic current over its goal.** The logic takes 129.5 uA at typical against 40 uA. The first counter stage alone costs 14.4 uW, because a flip-flop that toggles on every edge spends about 60 fJ a cycle in the kit's Liberty, and every RDY clocks 18 registers and recomputes both sums (about 70 uA together). This is open.

## Model and trim

- **Model one code off at the ends.** The first model took the comparator's offset from the offset bench, which loads it with two 5 pF capacitors, and read 64 where the transistor ladder at tt read 65 (agreement 1 LSB, ladder with the top plates probed, commit 781cae8). The top plates before the last decision of that level held -0.50 LSB, as the model has it, but the comparator decided high. Its threshold in the DAC's own load moves with the code, because the kick turns differential through the bottom plates' code-dependent impedance. The comparator_threshold deck now measures that threshold at five codes (-1.31 mV at code 64 to +0.10 mV at 960 at tt), and the model reads 65 there too.
- **Threshold ramp with memory.** The first threshold deck let the top plates float for the whole ramp and injected it through 20 fF. The decisions then depended on the ones before: the top-plate difference before an edge jumped by up to 2 mV between cycles at code 64. Resetting both top plates to their own VCMT before every decision removed the jumps, but the comparator still turns back and forth over about 0.3 mV near its threshold, so the threshold is the split that misclassifies the fewest decisions, as in the trim's brackets.
- **Residue biased by the threshold's code dependence.** The levels of decision 2 after a high and a low decision 1 sit at codes 767 and 257, where the threshold differs by up to 0.5 LSB, and the first capture took the residue against the nominal p(2). A reference capture with a 20 ns cycle before decision 2 now gives the settled distance of the two levels, so the offset, its change with the code and the MSB's mismatch cancel.
- **Too few captures at slow.** At slow and slow_hot the comparator allows nothing below 4.2 to 4.3 ns, where the residue is still 20 to 40 LSB, so only three or four cycles were left between the shortest and the nominal one. Cycles longer than 5 ns are now added, up to 8 ns, when fewer than three fall between 1 and 64 LSB.
- **Threshold ramps too slow for CI.** The ramp deck ran two passes of 13 decisions at each code, ten transients in all. It ran for 421 s at tt (model bench at tt on an otherwise idle machine, one thread) and took 383 s of CPU at slow (the deck alone through model.blocks.simulate with the model bench's header and extracted netlist), both at commit cb9cd96. Its second pass stepped about 0.17 mV, so each threshold was known to about 0.08 mV. The deck is now a binary search on the input, one transient a code, paused by `stop when` at each decision so that `alter` can set the next level from the decisions so far. Only a decision that follows a low one counts, and the search ends when the bracket is within 30 uV, after 13 to 16 decisions. The same runs on this branch took 265 s at tt and 200 s at slow, on a busier machine. The thresholds differ from the ramp deck's by 0.005 to 0.037 mV at tt and by 0.045 to 0.078 mV at slow, where its brackets were 0.17 mV wide.
- **Search aimed at the bare level.** The first search set the reset level to the point it aimed at. The top switch settles the plates for only 1.6 ns before the next decision, so about 0.44 of the previous level stayed on them with the 200 ohm source, and the kick of a high decision added about 0.1 mV at tt and 0.3 mV at slow. At code 288 at tt the search ended with a bracket of 0.24 mV, and at code 512 the decision after a high one, meant to be low, was high. The level is now set from a least-squares fit of the kept part and of the offsets after a low and after a high decision to the cycles so far.
- **Kept part from the last step alone.** Before the least-squares fit, the kept part was taken from the latest step over 1 mV with the offsets not yet known, and at slow with the 20 ohm source below a 1 mV step with an unknown 0.15 mV offset gave 0.09 in place of about 0.25. Code 64 then ended 80 uV wide after 14 decisions.
- **Faster reset source.** With 20 ohm in place of 200 ohm the sources' RC fell to 40 ps and the kept part to about a quarter, but the threshold moved. A ramp of 0.045 mV steps at code 512 at slow turned at -0.221 mV with 20 ohm and at -0.151 mV with 200 ohm. The 200 ohm source was kept.
- **Larger steps in the threshold deck.** A largest step of 250 ps in place of 100 ps took 242 s against 232 s at tt (search of 14 decisions a code) and moved the threshold at code 512 by about 0.02 mV. A reltol of 1e-3 stopped with "Timestep too small" at VREFP. Both were dropped.
- **Search and ramp apart at slow.** At code 512 at slow the search gives -0.228 mV, while a ramp of 0.045 mV steps on the same source turns at -0.151 mV, as the ramp deck does (-0.150 mV). Both count only decisions that follow a low one, but the search's inputs follow jumps of up to 4 mV and the ramp's a slow approach from below, so the threshold depends on the inputs of earlier cycles and not only on the last decision. At code 64 the two agree (-0.835 and -0.824 mV). The model's thresholds at slow therefore move by up to 0.08 mV (0.04 LSB at the comparator input) from the ramp deck's. This is open.

- **No tau fitted at fast with the faster DAC.** With the present drivers (0.16 ns at fast) the trim's 0.25 ns cycle steps left one capture between 1 and 64 LSB above the shortest cycle of 1.77 ns (2.19 LSB at 2 ns, 0.41 LSB at 2.25 ns), so the model bench at fast fitted no tau and printed no figure (signoff sim model at fast, commit 015ab99). The capture cycle now steps by 0.1 ns, which gives four captures there (7.66, 4.09, 2.12 and 1.22 LSB) and tau within 0.1% (signoff sim model at fast, commit 3dd0730), and tests/test_trim.py fits a 0.16 ns die on that grid.

## Whole ADC

- **Drive enable and its complement equal.** The first whole-ADC run saturated at code 0 or 1023 for every input away from mid-scale. DRVENB in clkgen came from an odd chain of three inverters after the inverted enable, so it equalled DRVEN. The zero bits' NMOS drivers then shorted the bottom plates to VREFN while tracking, which pulled 2 mA from the input, and floated those plates while converting. One inverter was removed, and the clkgen bench now checks DRVENB against the complement of DRVEN in both phases.
- **Code error growing with the input.** With both comparator designs the ladder read 62, 287, 512, 737 and 962 for 64, 288, 512, 736 and 960, so 2 LSB at the ends. The top-plate charge was right (the input read back from the top plates before each edge was within 0.15 LSB), but every clock edge kicked the two top plates apart by about 6.8 mV within 50 ps, always towards a high decision for a high input. Within the first 100 ps a top plate's impedance is set by the bottom-plate parasitics, which depend on the code, because an on PMOS driver adds more channel capacitance than an on NMOS driver, and near full scale one side is mostly PMOS-driven and the other NMOS-driven. The comparator's common-mode kick of 52 mV therefore became a differential error that grew with the input. A 1 pF cap_cmim on each top plate cut the differential kick to under 2 mV at the cost of the top-plate attenuation (about 0.95 to 0.80). A comparator with less kickback is the better fix and stays open.
- **VCMT and the top plates at power-up.** Starting from zero, the top plates took their charge from the VCMT decoupling, which fell to 0.55 V and was still 23 mV low at the first sampling instant. The whole-ADC benches start with the top plates at VCMT, as after power-up with the reference settled.
- **Sine runs one conversion too long.** The split sine bench stopped each run after five conversions instead of four, because the stop time counted one frame more than the conversions. The stop time now ends 5 ns after the last DONE.

- **No operating point.** The first ladder run stopped in gmin and source stepping, with the board reference network at NaN, because the bootstrap pump nodes have no DC solution. The whole-ADC benches now start the transient with `uic` from the board's settled reference and VCMT.
- **Operating point with the logic at zero.** The whole-ADC benches were moved from `uic` to an operating point. The logic's outputs in d_cosim are 0 at the operating point and take their reset values only after their 0.23 ns delay, so the operating point had the top switch open, the drivers off and the top plates floating at 0.13 V. When the top switch closed, the top plates pulled VCMT 95 mV low, and it was still 6 mV low at the first sampling instant (first run of the new start, tt). Holding the boundary cells at their reset levels and the floating top and bottom plates at theirs for the operating point (benches/adc_start.inc) left a dip of under 1 mV, and VCMT is 0.1 mV from 0.8 VREFP at the first sampling instant (ladder at tt).
- **Conversion CPU time over 60 s.** The first whole-ADC runs took about 1 s of CPU for every ns, so about 200 s a conversion, against 60 s. Five changes were tried on 80 ns windows at tt: KLU made it slower (138 s against 82 s); reltol of 1e-3 in place of 1e-4 halved the time points (82 s to 40 s, with the ladder still exact at tt); stopping the doubler pump outside reset and hold removed most of the 40% that the pump cost; one capacitor per bit in place of the unit hierarchy saved about 10%; and six-device drivers on the four LSBs took one DAC half from 27.1 s to 23.8 s for 200 ns. A conversion still takes about 150 s, 80% of it in the PSP device loads of about 560 transistors at a 20 ps step, so the sine bench runs as four parallel runs and the figure is open in signoff/pending. A sixth change left the time step to the truncation-error control with a largest step of 200 ps: the ladder at tt took 333 s for 1060 ns in place of 799 s (63 s a conversion). With the new comparator the same run takes 417 s (79 s a conversion), and with that comparator extracted 545 s (103 s a conversion, commit 4f6aa61), and the figure stays open.
- **Step options on the whole ADC.** One frame of the ladder deck (255 ns, reset and the 11 decisions of code 64, extracted comparator, trim 2, at tt on this branch) took 146 s of CPU: 6294 accepted and 2061 rejected time points, 29392 Newton iterations on 4491 equations, and 82% of the time in the device loads. Each 5 ns cycle takes about 120 points in reset, 80 while tracking and 190 while converting, and a third of them fall within 0.25 ns after the two edges of the board clock. Against that run, over the frame's 11 decisions:
  - trtol of 10, and of 1 over the first 60 ns, left the time points and the iterations exactly as they were. So did itl4 of 40. The truncation error and Newton failures at 10 iterations therefore do not set the step, which follows the breakpoints of the clock source and of the logic's bridges.
  - A largest step of 500 ps in place of 200 ps saved 3% of the iterations (28548) and moved the comparator inputs by up to 2.2 uV.
  - abstol of 1e-10 saved 1.4% (28988 iterations) and moved them by up to 4.1 uV.
  None of these was kept, because none comes near the 40% that a conversion must lose. The cause of the rejected points was not found.

- **Multi-bit steps slower than the DAC's tau.** At slow_hot the ladder read 65 and 735 for the levels at the centres of 64 and 736, where the model reads 64 and 736 (commit 7ecdf35, ladder with the top plates probed). The top plates before each decision show the DAC's lag growing as the steps shrink: 3 LSB of a 62 LSB step (x = 0.05, as the fitted tau gives), but 3.2 LSB of a 5 LSB step from 740 to 735, in which bits 0, 1, 3 and 4 rise while bit 5 falls. With many bottom plates switching both ways, the floating top plate couples each one past its rail (bit 8 to 1.29 V), and the drivers slew back in saturation: the bottom plates of bits 5 to 9 took 3.6 to 4.9 ns to settle within 20 mV (a DAC half with every bit toggling, by hand at slow_hot), against 0.66 ns for the tau of a single bit-8 step. The model settles every step with the bit-8 tau, so at slow_hot it misses these two codes, and model_agreement stays open there.
- **Drivers doubled.** Bits 4 to 9 with twice the driver widths settled the same toggling DAC half in 1.9 to 3.0 ns, but the bit-8 step of dac_tau then overshot by 2.4%, ringing against the reference's bond inductance, and the ladder stopped at the tau fit (ladder at slow_hot, scratch copy of commit 7ecdf35). The drivers were kept as they are.

- **Sine bench past half its limit on a busy machine.** With three more ladders running beside CI, the sine bench, two runs of eight conversions after its block simulations, took 37.7 of its 75 minutes (fresh clone of commit 74a65f1), so a slower machine would have timed it out first. Its limit is 90 minutes now; its length comes from one conversion's CPU time, which stays open.

## Layout

- **Metal1 under its least area.** The first comparator layout failed M1.d (0.09 um2) in 16 places on the PMOS of 0.3 and 0.5 um fingers, where the via landing on a source or drain strip left less than 0.09 um2 of Metal1. The landings are now 0.45 um long.
- **pSD notches between PMOS.** Each PMOS PCell draws its own pSD 0.18 um around its active area, and two of them left a gap under 0.31 um (pSD.b). One pSD rectangle now covers the whole PMOS row.
- **Noise estimate of 1724 uV on the extracted netlist.** The schematic gave 289 uV at slow_hot. The extracted DP and DN coupled unequally to their neighbours (4.4 fF from DP to V1 against 0.6 fF from DN, 3.8 fF from DN to TAIL2 against 0.5 fF from DP), so the differential preamplifier output peaked early at 9 mV for 1 mV of input, and the testbench took its gain peak with DP and DN still at 1.09 V, where the latch noise referred to the input is largest. The mirror map had been built without the input devices, so it never learned DP and DN, no pair was found, and every device was placed as a single. The map now starts from the whole netlist, the nets of each mirrored pair run between VSS shields over the same x range, and their straps reach the same height. The same run then gave 226.9 uV, and the wiring capacitance of DP and DN differs by under 1%.
- **No pairs with four-unit input devices.** With the input devices drawn as four parallel instances a side, each unit matched four candidates, so the pair search stopped at once and the latch was again placed without symmetry, although LVS and DRC passed. Parallel copies with the same nets are now taken as one candidate.
- **Three top cells in the GDS.** The unit cells made only to measure a device's size stayed in the file as top cells, so the rule check refused it. The generator now prunes them, and the bench names its top cell.
- **Second input row on the wrong grid.** The lower input row was aligned by its lowest strap, which after the strip bars was no longer the first strip, so a dummy's gate contact landed on a strip of the next unit (M1.b, and INP, INN and VSS shorted in LVS). It is now aligned by its first strip, and each bar reaches 0.105 um beyond its outer via (V1.c1).
- **Extracted comparator twice as slow.** The first layouts put 35 to 60 fF of wiring on most signal nets, because every net ran the width of the layout and every finger took its own strap across the channel. Common columns, the pairs next to the axis with the input rows split outside them, a two-row input centroid and strip bars brought the total from 675 fF to 487 fF, but at tt the extracted decision still took 1.09 ns against 0.50 ns and RDY came 3.50 ns after the clock. A track of its own for every net and two VSS shields around every mirrored net had made the channel 35 tracks (21 um) high. Packing the channel (nets that do not overlap share a track, mirrored pairs nested around their shared tracks inside one shielded block) and laying it over the row edges and the rings brought the same circuit to 338 fF, 23.5 fF on OUTP and OUTN and 7 fF on D1 to D4, and the extracted decision at tt to 0.87 ns with RDY at 2.27 ns. At slow RDY comes 3.6 ns after the clock against 1.5 ns, so the circuit must be sized against the extracted loads. This is open.
- **Clock devices on the axis.** Placing the single devices of the latch clock and tail (CLKL, CLKC, LT) on the axis between the latch halves cut CLKL from 28 to 20 fF, but the clock nets then coupled unevenly into the mirrored nets (1.4 fF from CLKL to DN, less than 1.2 fF to DP), and the extracted comparator never raised DEC for 1 mV at tt. The single devices stay outside the input rows, so only mirrored pairs stand near the axis.
- **Both input MIMs on one side.** With the reservoir split into MIMs from RES to INP and to INN, both stood on the right of the PMOS row, and the extracted comparator did not decide in the noise testbench at slow_hot. The MIMs of a mirrored pair now stand at mirrored places, and the noise estimate is 207.7 uV.
- **Wider track pitch.** At 0.64 um in place of 0.56 um the total wiring fell from 338 to 328 fF, but OUTP and OUTN rose from 23.5 to 24.0 fF and D1 to D4 from 7.0 to 7.4 fF, because their straps grew longer than their tracks' coupling fell. The pitch stays at 0.56 um.
- **Latch leaning towards its last decision, extracted.** In the nested block the DEC track lay between DN and OUTN (4.0 fF to DN, 4.3 fF to OUTN, and DECB the same on the other side). Both latch outputs fall together after the clock edge, so the set PMOS on the side whose latch output was low starts to raise it, and the coupling holds that side's latch output up. With the CLKL pull-up at 2 um the extracted comparator decided 0 in every cycle at fast (`comparator_timing`, scratch copy of commit a25a739 with the later ready-delay sizing), and it decided correctly once those six couplings were moved to ground in the extracted netlist. DEC and DECB now run between VSS shields, which leaves 0.7 fF to OUTN and 0.1 fF to DN and costs four tracks (DP and DN from 35 to 40 fF, OUTP and OUTN from 27 to 30 fF). With the shields a 2 um pull-up decides correctly at fast (0.49 ns). On the unchanged circuit (commit 11e2136) RDY came at 3.51, 3.70, 2.20 and 1.39 ns at slow, slow_hot, tt and fast (3.68, 3.90, 2.32 and 1.47 ns before), and the decision at 1.78, 1.65, 0.96 and 0.59 ns (1.72, 1.54, 0.89 and 0.56 ns before).
