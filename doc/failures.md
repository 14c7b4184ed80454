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

## Logic

- **No set C at 1.4 ns.** Every set ends in unit steps, whose carried settling error is up to x/(1 - x) LSB with x = exp(-3 ns / tau). That stays within the 0.1 LSB allowed where the redundancy is zero only for tau of 1.251 ns or less, whatever the number of steps. Set C is therefore derived at 1.25 ns, the DAC budget at slow_hot.
- **Set search did not finish.** A plain branch-and-bound search over 12-step sets ran for more than 600 s. The search now bisects the smallest margin over 40 fixed steps and tests feasibility at each, which takes 1 to 4 s a set.
- **`sequence` as a block name.** It is a SystemVerilog keyword, and Icarus stopped on it. The block was renamed.

## Whole ADC

- **Drive enable and its complement equal.** The first whole-ADC run saturated at code 0 or 1023 for every input away from mid-scale. DRVENB in clkgen came from an odd chain of three inverters after the inverted enable, so it equalled DRVEN. The zero bits' NMOS drivers then shorted the bottom plates to VREFN while tracking, which pulled 2 mA from the input, and floated those plates while converting. One inverter was removed, and the clkgen bench now checks DRVENB against the complement of DRVEN in both phases.
- **Code error growing with the input.** With both comparator designs the ladder read 62, 287, 512, 737 and 962 for 64, 288, 512, 736 and 960, so 2 LSB at the ends. The top-plate charge was right (the input read back from the top plates before each edge was within 0.15 LSB), but every clock edge kicked the two top plates apart by about 6.8 mV within 50 ps, always towards a high decision for a high input. Within the first 100 ps a top plate's impedance is set by the bottom-plate parasitics, which depend on the code, because an on PMOS driver adds more channel capacitance than an on NMOS driver, and near full scale one side is mostly PMOS-driven and the other NMOS-driven. The comparator's common-mode kick of 52 mV therefore became a differential error that grew with the input. A 1 pF cap_cmim on each top plate cut the differential kick to under 2 mV at the cost of the top-plate attenuation (about 0.95 to 0.80). A comparator with less kickback is the better fix and stays open.
- **VCMT and the top plates at power-up.** Starting from zero, the top plates took their charge from the VCMT decoupling, which fell to 0.55 V and was still 23 mV low at the first sampling instant. The whole-ADC benches start with the top plates at VCMT, as after power-up with the reference settled.
- **Sine runs one conversion too long.** The split sine bench stopped each run after five conversions instead of four, because the stop time counted one frame more than the conversions. The stop time now ends 5 ns after the last DONE.

- **No operating point.** The first ladder run stopped in gmin and source stepping, with the board reference network at NaN, because the bootstrap pump nodes have no DC solution. The whole-ADC benches now start the transient with `uic` from the board's settled reference and VCMT.
- **Operating point with the logic at zero.** The whole-ADC benches were moved from `uic` to an operating point. The logic's outputs in d_cosim are 0 at the operating point and take their reset values only after their 0.23 ns delay, so the operating point had the top switch open, the drivers off and the top plates floating at 0.13 V. When the top switch closed, the top plates pulled VCMT 95 mV low, and it was still 6 mV low at the first sampling instant (first run of the new start, tt). Holding the boundary cells at their reset levels and the floating top and bottom plates at theirs for the operating point (benches/adc_start.inc) left a dip of under 1 mV, and VCMT is 0.1 mV from 0.8 VREFP at the first sampling instant (ladder at tt).
- **Conversion CPU time over 60 s.** The first whole-ADC runs took about 1 s of CPU for every ns, so about 200 s a conversion, against 60 s. Five changes were tried on 80 ns windows at tt: KLU made it slower (138 s against 82 s); reltol of 1e-3 in place of 1e-4 halved the time points (82 s to 40 s, with the ladder still exact at tt); stopping the doubler pump outside reset and hold removed most of the 40% that the pump cost; one capacitor per bit in place of the unit hierarchy saved about 10%; and six-device drivers on the four LSBs took one DAC half from 27.1 s to 23.8 s for 200 ns. A conversion still takes about 150 s, 80% of it in the PSP device loads of about 560 transistors at a 20 ps step, so the sine bench runs as four parallel runs and the figure is open in signoff/pending.
