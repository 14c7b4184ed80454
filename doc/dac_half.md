# DAC half

Each side of the converter has one DAC half (`dac_half` in ip/dac_half.spice). It samples the input on the bottom plates of a 1024-unit cap_cmim array, holds the charge on the top plate, and drives the bottom plates to VREFP or VREFN from the code. The subcircuit is structural. It places the bootstrap, the sampler, the array and eleven bit drivers, and adds the estimated wire loads (`Cwire_...`).

## Ports

| pin | level | function |
|---|---|---|
| VIN | 0 to VREFP | this side's input |
| TOP | about 0.3 to 1.3 V | top plate, to the comparator |
| C9 to C0 | VDD logic | code bits, bit i drives 2^i units |
| CT | VDD logic | termination unit (VSS on the P side, VDD on the N side) |
| TRACK, TRACKB | VDD logic | bottom switches closed while TRACK is high |
| TOPON, TOPONB | VDD logic | top plate held at VCMT while TOPON is high |
| DRVEN, DRVENB | VDD logic | drivers enabled while DRVEN is high, three-stated otherwise |
| CLKD | VDD logic, 200 MHz | pump clock of the bootstrap doubler, running only while TRACK is low (reset and hold) |
| VCMT | 0.8 VREFP | top-plate reset level |
| VREFP, VREFN | 1.0 V, 0 V | reference |
| VDD, VSS | 1.08 to 1.32 V | supply |

At the start of tracking TOPON rises first, DRVEN falls once the top switch is closed, and TRACK rises after DRVEN has been low for at least 0.2 ns. The top plate is therefore clamped to VCMT while the drivers still hold the bottom plates, and the top switch's gate edge cannot kick a floating bottom plate below VSS. At the sampling instant TOPON falls first, TRACK falls half a cycle later, and DRVEN rises at the next rising edge. clkgen enforces both orders from the loaded nets.

## Blocks

- **bootstrap** (ip/bootstrap.spice). A clocked doubler charges the bootstrap capacitor (0.8 pF) to VDD2, about 2 VDD, while TRACK is low. During tracking the capacitor sits between VIN and the switch gates, so the gates see about 1.6 VDD above the input.
  - CLKD is gated at the top level, so the pump runs only in reset and in the hold cycles. In steady state it only has to replace the charge that the switch gates take each frame, so every pump device is small.
  - The pump capacitors (0.4 pF each) are driven by cross-coupled NANDs, whose outputs are never low together, so the other phase always lifts before a pump node falls. The cross-coupled input drives the upper device of each NAND stack, so the stack node is charged before the lower device turns off.
  - The pump nodes are refilled by LV PMOS switches. Their gates follow the pump node through an HV inverter, which pulls them to VSS only while a refill enable (a NOR of CLKD and the own phase) is high. A three-gate delay line in front of the NANDs makes each enable fall before its pump node is lifted. An HV NMOS refill needs about 1 V of threshold at slow and never reached VDD within the reset cycles.
  - An enable falls in about 40 ps at fast, and the HV inverter couples that edge into the refill gate. A 2 fF capacitor from the delay line (d1 for rga, d2 for rgb), which rises on the same clock edge, cancels most of that kick, so the refill gate stays within 60 mV of VSS. d1 and d2 are three times minimum width so that the swing of the refill gate does not kick them in turn. While its pump node falls, an enable is held only by the NOR NMOS gated by the own phase, so that device is 1.2 um wide. The clock-gated NMOS, which sets the fall at the end of the refill, stays minimum.
  - The LV PMOS transfer switches have their own gate nodes (ta, tb), held between VDD and VDD2. A gate is pulled to VDD2 while its own pump node is down and to VDD while the other pump node is down, and a 20 fF capacitor from the other pump node turns the switch off as soon as that node lifts. The gate therefore never follows a pump node that dips below VDD, which the earlier gating from the other pump node did after every turn-off. A 0.4 pF capacitor on VDD2 takes part of the sag when the bootstrap capacitor is reconnected at turn-off, so the parked pump node dips less and the next lift raises VDD2 less, which keeps the transfer switches within VDD from drain to source.
  - At turn-off the gate pull-down is four times the switch from the capacitor to the gate, so the gate falls away from the capacitor at once and the capacitor keeps its charge. The gate of that switch (x) is pulled low through a cascode at VDD. At turn-off the falling TRACK edge couples through the lower device and the cascode, which is still on, and pulls x below VSS while the top of the capacitor is at its highest, which put 3.36 V on xmon and xmkeep at the fast_wcs crossing. The cascode is therefore twice the lower device, so more of x is tied to VDD, and 4 fF from TRACKB to x lifts it back as TRACKB rises.
- **sampler** (ip/sampler.spice). Eleven HV NMOS bottom switches (20 um for bit 9, scaled by weight down to bit 4, 0.5 um below) and the top switch, a transmission gate to VCMT whose 80 um PMOS carries it at slow. The top switch is sized against the tracking path, so that a full-scale input step at the start of tracking cannot lift the top plate above 1.32 V.
- **cdac** (ip/cdac.spice). Binary groups of two (cdac_u1 to cdac_u512), so that every unit is its own 1.8 x 1.8 um cap_cmim instance with its own mismatch draw. PLUS goes to TOP.
- **dac_driver** (ip/dac_driver.spice). Every driver is built from one unit: a 3.23 um PMOS finger from VREFP and a 1.17 um NMOS finger to VREFN, both at L = 0.13 um, and an rppd segment of 0.5 x 17 um from their drains to the bottom plate. Bit k from 4 up has 2^(k-4) units (32 fingers and 32 parallel segments on bit 9), one unit to 16 array units, so every bit has the same R per unit of capacitance. A NAND from VDD drives the PMOS gate and a NOR from VREFP the NMOS gate. The enable is part of the gate logic, so a disabled driver holds its PMOS gate at VDD and its NMOS gate at VSS, and stays off for any bottom-plate voltage from 0 to VREFP. The gate drive scales with the bit down to bit 6 and stays at that width on bits 5 and 4.
  - The resistor takes about nine tenths of each unit's R (9.8 kohm of about 11 kohm at slow_hot), and the output pair stays in triode over the whole swing, so every plate settles as a linear R C in both directions. This matters in a mixed step, where the top plate pushes the plates that move against it past a rail. A pair in saturation there slews while the other bits settle, and the top plate passes its end by tens of LSB.
  - Both output devices see VREFP of gate drive: the PMOS from VREFP down to VSS, and the NMOS from VSS up to VREFP, so their on-resistances follow each other over supply and temperature. The P to N ratio of 2.76 centres the residue of the mixed steps at 3 ns between slow and fast.
  - The NOR's series pull-up from VREFP is 4.5 times wd, 2.25 times the NAND's pull-down, so the NMOS of a falling bit turns on together with the PMOS of a rising one.
  - In both gates the enable device sits next to the output, so no stack node floats at a rail while the driver is enabled. DRVENB's rising edge still lifts a high NMOS gate above its rail through the NOR's pull-down, and DRVEN's falling edge pulls pg below VSS. A small NMOS gated by DRVEN on the NMOS gate and a small PMOS gated by DRVENB on the PMOS gate couple the opposite edge in and cancel most of it.
  - Bit 3, bits 2 to 0 and the termination unit use `dac_driver_lsb`, the same stage at half a unit's width with two segments in series, which is twice a unit's R for bit 3's eight array units. Bits 2 to 0 and the termination unit get cdac units from their bottom plate to VSS up to eight units, which track the array over the corners.
- **Ground capacitance.** Every plate carries a cap_cmim to VSS of a fifth of its array capacitance (527 fF on bit 9, 8.2 fF on each eight-unit plate), each solved from the kit's area and perimeter figures so that it follows the bit weight exactly.
  - With equal R C on every plate the C-weighted mean of the bottom plates, and with it the top plate, settles as one first-order step whichever bits move, with a unit's R C times (1 - a + beta), where a is the top-plate attenuation and beta the plates' capacitance to VSS over the array's. The difference between the plates that rise and those that fall settles with a unit's R C times (1 + beta). With the wiring alone beta is about 0.04, so the plates settle nine times slower than the top plate, and an R C that differs by a percent between bits leaves a tail of about 1 LSB for several ns. With beta at 0.24 the ratio is 3.9.
  - Each segment length sets the bit's R for its whole plate capacitance. Bit 4's plate carries more wiring and switch per unit (16.83 um), the half drivers' longer resistors add their own end capacitance (32.3 um for two segments, 5% short of twice a unit's), and bit 9 is 0.35% long (17.06 um). The last was set on the mixed steps at 3 ns, where it balances bit 9 against the rest at every corner.
  - The top-plate tau stays long enough for the trim's capture: 0.20 ns at fast and 0.31 ns at slow_hot, because the rppd resistor sets it and moves little over the corners.
- **Boundary cells** (ip/una_sarcode.spice). The code lines reach the drivers through kit buffers on the P side and kit inverters on the N side, sized with the drivers' input load: bits 9, 8 and 7 load their code line eight, four and two times as much as the lower bits and get sg13g2_buf_8, buf_4 and buf_2 (inv_8, inv_4, inv_2). With equal cells on every bit, bit 9's edge would reach its driver later than bit 8's, and a mixed step would start as two.

Estimated wire loads are 130 fF on the top plate (the comparator input comes on top of that), 20 fF on the boosted gate, 30 fF on VIN and 2 to 30 fF on the bottom plates.

## Testbenches

Every bench feeds the input from 50 ohm, the clock and control lines from 50 ohm with 100 ps edges, VREFP from a 100 nF board capacitor through 1 nH and 0.5 ohm, and VCMT from 2 kohm with 20 pF. Except in sampler_ron, CLKD comes from the kit's sg13g2_and2_1 of CLK and TRACKB on its own supply, as from the clock gate in clkgen. At the start of tracking TOPON rises at the clock edge, DRVEN falls 0.3 ns later and TRACK rises 0.6 ns after that, which cuts the last pump pulse before tracking to about 1 ns. dac_tau and dac_mixed have the drawn refcap behind the bond, and the other benches a 200 pF stand-in damped by 2 ohm. dac_tau and dac_mixed load the top plate with the comparator's netlist in reset, and the benches that hold no comparator with its 20 fF estimate. The benches set `rshunt=1e12` because the pump nodes float at DC and the operating point does not converge without it.

| bench | what it does | figures |
|---|---|---|
| dac_tau | reset, tracking at VIN = 0.5 V, sampling, code 512, then 512 to 768 | step_mv, vgs_track_v, and from tools/tau_fit.py tau_fit_ns, overshoot_pct, fit_rms_mv |
| dac_mixed | reset, tracking at VIN = 0.5 V, sampling, code 512, then the mixed steps below, 15 ns each, with the drawn refcap behind the board's reference | from tools/dac_mixed.py tau_ns, driver_delay_ns, attenuation, single_overshoot_pct, for each step STEP_residue_lsb, STEP_predicted_lsb, STEP_error_lsb, STEP_wrong_way_lsb, and wrong_way_max_lsb, mixed_error_lsb |
| sampler_ron | first frame after reset with an input staircase from 0 to 1.0 V and test currents on bottom plates 9 and 3, then code 1023 and a second frame at 1.0 V, with the phases from clkgen | ron9_vinK_ohm, ron3_vinK_ohm, vgs_vinK_v, rc9_max_ns, rc3_max_ns, vgs_min_v, gate_max, vdd2_max, pair_..._v, lv_pair_max_v, hv_pair_max_v, lv_pair_run_max_v, hv_pair_run_max_v |
| sampler_hd3 | both halves track a -0.5 dBFS differential sine at 2.1875 MHz after reset, the weighted bottom-plate voltage of each array is written out | from tools/sampler_hd3.py hd3_dbc, held_amplitude_v, input_hd3_dbc |
| dac_supply | nine reset cycles, then four 200 ns frames with 16 hold cycles (13 steps) at code 512 | idd_ua over frames 3 and 4, vgs_frame1_v, vgs_frame4_v |
| dac_topplate | full scale with the common mode moved by 0.1 V at code 512, then a full-scale input step at the start of tracking in both directions | top_fs_low_v, top_fs_high_v, kick_up_peak_v, kick_down_min_v, top_max_v, top_min_v |

tools/tau_fit.py finds the code edge in the capture, skips the first 0.5 ns, and fits `v = final + a exp(-t/tau)` over the next 3.5 ns. It refuses to fit if the top plate overshoots its settled value by more than 1% of the step, and it fails on a missing, empty, truncated, garbled or unordered capture. With the MOS-only drivers the settling was not first order, because the output PMOS started in saturation, so the fitted tau depended on the window.

dac_mixed is a command bench. tools/dac_mixed.py writes the code sequence into the deck, runs it in the run folder and reads the top plate and the ten code lines back. The steps are 512 to 768 (a single bit, for reference), 740 to 735, 511 to 512, and for each step set the transition of its searches over every input code with the most weight moving against the step, taken from the model's levels (511 to 512 for C, 512 to 256 for B, A and binary). Each step comes from its settled start code and is held for 15 ns. The script checks that the capture steps through exactly the codes it wrote, at the times it wrote them.

- One half's LSB at the top plate is the single-bit step over its 256 units, and the attenuation follows from it.
- tau and the driver delay are fitted to the single-bit step of the same run by the model's own fit (tools/tau_fit.py and the model's settling reader), and the first-order prediction of a step is its size times exp(-(3 ns - delay) / tau).
- The residue is the distance to the settled value (the mean of the last 0.5 ns of the hold) 3 ns after the code edge, positive while the top plate still lags. The error of a step is its residue less its prediction, and mixed_error_lsb is the largest magnitude over every step but the single-bit one.
- The wrong-way excursion is the farthest the top plate moves against the step from its start level, and the overshoot of the single-bit step is taken over its whole hold.

The script fails on an ngspice error, a missing, truncated or garbled capture, a code sequence other than the one written, and a single-bit step that rings past 1%.

The tracking of the sampler_hd3 bench is periodic in the input. tools/sampler_hd3.py therefore reads the held differential voltage at 16 equally spaced instants over one input period from 400 ns on, which gives the held value at 16 distinct sample phases, and takes the third harmonic from their DFT. The held value is what the top plate captures when TOPON falls. The same is done on the input pins, whose figure shows the numerical floor.

sampler_ron is a command bench. tools/sampler_ron.py writes the save and check lines of every device of the DUT into the deck between its marked lines, from the netlist under test (the schematic or the layout) and the deck's own include of dac_half, then runs the deck in the run folder. It fails the run on any ngspice error, on any failed meas (meas keeps its old value), and on a pair or summary figure that is missing, printed twice or not a finite number. Each pair figure is the largest range between the highest and lowest terminal of one device. The pair figures and the *_pair_max figures start at the end of reset, and the *_pair_run_max figures include the power-up in reset. We compare LV devices with 1.32 V and HV devices with 3.3 V.

In sampler_ron the phases and CLKD come from clkgen, whose requests pass through kit buffers 0.2 ns after their clock edge, as from the logic. A second DAC half with the complementary input and code loads the phases and VCMT, and both top plates carry the top level's 1 pF capacitors. The other benches still drive the phases from sources in the order clkgen gives them.

The supply figure is the whole VDD current of one half, so it holds the drivers' gate logic as well as the bootstrap. With a static code the drivers draw about 0.3 uA of it.

## Results

Schematic with estimated wire loads, 20 ps time step. The dac_tau, dac_mixed, sampler_ron, sampler_hd3 at slow, dac_topplate, clkgen_bbm and refcap_q rows are from the CI run of commit 4331e59. sampler_hd3 at tt, slow_hot and fast was run before the 0.4 pF VDD2 capacitor, the refill-gate capacitors and the present drivers, and the supply current is from the dac_supply deck run by hand at tt before the present drivers (it is not a configured bench). clkgen_bbm does not contain the bootstrap, and loads DRVEN and DRVENB with 440 and 730 fF, three and five times the input capacitance that the present drivers of both halves show to an AC source at tt.

| figure | bench | tt | slow | slow_hot | fast | budget |
|---|---|---|---|---|---|---|
| DAC tau, 512 to 768, fitted (ns) | dac_tau | 0.254 | 0.301 | 0.309 | 0.203 | 1.25 or less |
| mixed-step error, largest over the steps (LSB) | dac_mixed | 0.044 | 0.185 | 0.045 | 0.162 | 0.25 or less |
| overshoot of the single-bit step (%) | dac_mixed | 0.013 | 0.008 | 0.012 | 0.085 | 1 or less |
| driver delay fitted in dac_mixed (ns) | dac_mixed | 0.138 | 0.186 | 0.189 | 0.120 | |
| residue 3 ns after 740 to 735 (LSB) | dac_mixed | 0.010 | 0.025 | 0.025 | 0.015 | |
| residue 3 ns after 511 to 512 (LSB) | dac_mixed | 0.044 | 0.185 | 0.031 | -0.162 | |
| residue 3 ns after 512 to 256 (LSB) | dac_mixed | -0.005 | -0.035 | 0.074 | 0.096 | |
| largest wrong-way excursion (LSB) | dac_mixed | 15.7 | 3.6 | 1.4 | 37.5 | |
| reference decoupling and its Q | refcap_q | 213 pF, 0.49 | 208 pF, 0.55 | 202 pF, 0.37 | 223 pF, 0.65 | 200 pF or more, Q of 1 or less |
| smallest switch VGS, first frame (V) | sampler_ron | | 1.701 | 1.602 | 2.135 | 1.6 or more |
| bit 9 Ron C with the plate's ground capacitance, largest over the input range (ns) | sampler_ron | | 0.47 | 1.00 | 0.22 | 0.5 or less at slow |
| highest boosted gate (V) | sampler_ron | | 2.84 | 2.81 | 3.14 | 3.3 or less |
| largest HV node pair (V) | sampler_ron | | 2.87 | 2.85 | 3.20 | 3.3 or less |
| largest LV node pair after reset (V) | sampler_ron | | 1.26 | 1.18 | 1.40 | 1.32 or less at fast |
| largest driver node pair after reset (V) | sampler_ron | | | | 1.39 | |
| highest top plate (V) | dac_topplate | | | | 1.28 | 1.32 or less at fast |
| top switch closed ahead of DRVEN falling (ns) | clkgen_bbm | 0.83 | 1.26 | 1.33 | 0.55 | |
| HD3 of the held differential value (dBc) | sampler_hd3 | -113.8 | -99.0 | -97.0 | -122.8 | -70 or less at slow |
| VDD current of one half, frames 3 and 4 (uA) | dac_supply | 17.8 | | | | 7.5 (15 for both halves) |

The residues are signed, positive while the top plate still lags its final value, and the first-order prediction of every step is below 0.03 LSB with the fitted tau, so the error of a step is close to its residue. The wrong-way excursion comes in the first 0.2 ns, while the drivers of the bits that move turn over at slightly different times, and it is gone well before the decision.

The supply current was 47.7 uA per half with the first doubler and the gated clock, 15.9 uA before the transfer gates and the VDD2 capacitor of the present doubler, and 16.1 uA before the refill-gate capacitors and the wider delay line and enable devices. Before the present transfer gates, one 200 ns transient of a DAC half at tt (gear, reltol 1e-3, 20 ps step) took 24 s of CPU against 27 s for the first design on the same run. The 20 ps step sets 10500 time points, and loading the PSP devices (147 a half then) takes over 80% of the time, so the 1024 units cost little. sampler_ron simulates two halves and clkgen for 250 ns and takes about 90 s of CPU at one corner. dac_mixed simulates one half for 205 ns and takes about 75 s of CPU at one corner.

## Open points

- LV node pairs at fast exceed 1.32 V after reset (sampler_ron at fast, commit be8529a, 1.396 V on the PMOS of the refill-enable NOR). With VDD at 1.32 V, an edge that overshoots a rail by even a few mV puts more than 1.32 V across every thin-oxide device that also touches the other rail, and every device of the doubler's logic (clock inverter, delay line, pump NANDs, enable NORs) is at 1.34 to 1.40 V. Traced on the sampler_ron deck at fast:
  - The refill enables go 75 mV below VSS as their pump node falls. The enable is then held only by the NOR device gated by the own phase, which is turning off with that phase, while the falling pump node couples into the enable through the gate of the refill-gate inverter's HV PMOS (1.40 V).
  - The pump NAND outputs rise 75 mV above VDD as the other phase rises. Both PMOS of the NAND are then off or turning off (the delay-line input has risen and the other phase is rising), and the lift of the other pump node reaches the own pump node through the 20 fF transfer-gate capacitors and the transfer-switch gates, so the pump node and the NAND output float up together on the pump capacitor (1.39 V).
  - CLKD overshoots by 68 mV and undershoots by 48 mV, because the NAND output in clkgen swings in about 40 ps into the gate-drain capacitance of the final inverter (1.39 V on the clock inverter and the enable NOR). clkb, d1, d2 and d3 overshoot by 20 to 50 mV, from their own input edges and from the refill gates through the 2 fF capacitors (1.37 V). The refill PMOS is at 1.38 V, its gate 58 mV below VSS.
  - TOPON overshoots by 20 mV and TOPONB undershoots by 5 mV, which puts the top switch's NMOS at 1.34 V and its PMOS at 1.325 V.
  - DRVEN and DRVENB overshoot by 34 mV, which puts the drivers at up to 1.39 V (the termination driver's output PMOS, sampler_ron at fast, CI run of commit 4331e59). Thick-oxide enable devices conduct ten times less at 1.08 V and made the drivers far too slow.

  These overshoots are the gate-drain coupling of 20 to 40 ps edges at fast. A slower edge makes them smaller but not zero, and the smaller final inverter for CLKD made it worse (Design failures, DAC half). The row can be met only with thick-oxide devices for the doubler's logic and the top switch's NMOS, which need their timing and the first-frame drive at slow_hot checked again.
- The largest HV pair is 3.20 V at fast (sampler_ron at fast, commit 2ed96c2), on xmon and xmkeep between the top of the bootstrap capacitor and x at turn-off of the second frame. It was 3.28 V before the wider cascode and the TRACKB capacitor on x.
- The first-frame gate drive at slow_hot is 1.602 V, 2 mV above its 1.6 V row (sampler_ron at slow_hot, commit 2ed96c2). The VDD2 capacitor took about 25 mV of it and the refill-gate capacitors with the wider delay line another 14 mV.
- The supply current is more than twice its budget (17.8 uA a half against 7.5 uA). Smaller pump devices brought it to 12 uA per half, but then the first-frame VGS at slow fell to 1.55 V. Every pump node and logic node switches each hold cycle, so the cost scales with the 15.5 pump cycles of a frame rather than with the gate charge.
- One DAC half takes about 24 s of CPU for 200 ns, against the 12 s that the whole-ADC budget leaves it.
- Bit 9 Ron C with its plate's ground capacitance is 1.00 ns at slow_hot, above the 0.5 ns that holds at slow (0.47 ns). The held-value HD3 there was -97.0 dBc before the ground capacitance and was not run again.
- A full-scale input step at the start of tracking moves VCMT by about 0.16 V with 20 pF of decoupling, more than the top switch does, and VCMT then recovers with 2 kohm times 20 pF. The top plates of both sides share VCMT, so the two kicks largely cancel at the top level.
- A mixed step first moves the top plate the wrong way, by up to 1.4 to 37.5 LSB over the corners, within the first 0.2 ns, while the drivers of the bits that move turn over at slightly different times (dac_mixed, CI run of commit 4331e59). It is back within 0.19 LSB of first order at 3 ns, and the model does not hold this excursion.
