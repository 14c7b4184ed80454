# Comparator

The comparator is a dynamic integrating preamplifier driving an NMOS StrongARM latch. The preamplifier is a dynamic-bias integrator: its tail is a small reservoir that is emptied in reset and fills with the pair's charge during the decision, so the integration ends by itself once the tail has climbed back to cut-off. The reservoir is two cap_cmim from RES to the inputs, which return most of the pair's kick to the top plates. The latch is clocked through a slow inverter after CLKC, so that it fires once the preamplifier has integrated for a while. An output latch holds DEC through the reset phase, and a delay line makes the ready edge. The macro simulates the comparator from its extracted layout (see the comparator layout note), and the figures below are those of the extracted netlist unless a row says otherwise. Every device is LV. The inputs stay within 0.3 to 1.3 V, but at fast the clock edges push DP and DN up to 1.38 V and OUTP to 1.33 V for a moment (see Open points).

## Ports

| pin | direction | function |
|---|---|---|
| INP, INN | analog in | DAC top plates, common mode near VCMT = 0.8 V |
| CLKC | in | decision clock, evaluates while high |
| DEC | out | 1 when V(INP) > V(INN) at the rising edge of CLKC, held through reset |
| RDY | out | rises once DEC is valid, falls in the reset phase |
| VDD, VSS | supply | 1.2 V, ground |

## Operation

While CLKC is low, DP and DN are precharged to VDD, the reservoir node RES is emptied to VSS, and the pair's common source TAIL floats up to the cut-off level of the input pair (about 0.63 V at tt). The latch outputs OUTP and OUTN and its inner nodes LA and LB are precharged to VDD.

When CLKC rises, TAIL is connected to RES. Charge sharing pulls TAIL down by about 0.2 V, and the input pair discharges DP and DN at rates set by the input difference. The charge it moves ends up on RES, so TAIL climbs back towards cut-off and the current fades. RES is held only by two 8 x 8 um cap_cmim, one to INP and one to INN. Most of the charge that TAIL sheds into RES at the edge was drawn from the top plates by the forming channel of the pair, and RES rising pushes it back into both plates with the same time course. The charge drawn from the supply is that of RES and of DP and DN, and the pair's gate area only sets how far TAIL first drops. CLKL rises one slow inverter later and turns on the latch tail. The side whose preamplifier output has fallen further discharges its inner node more slowly, so the opposite latch output falls and the cross-coupled pairs regenerate.

Each input device is drawn as four separate instances (xmin1a to xmin1d, xmin2a to xmin2d) of W = 25 um, L = 0.8 um, the units of a common-centroid quad, so each device has 80 um2. Every unit has its own mismatch draw, including the per-instance length and width errors, which average over the four.

OUTN falling sets DEC directly through a PMOS, and OUTP falling clears it through an inverter and an NMOS. DECB is set and cleared the same way from the other side, so both latch outputs carry the same gates, and weak keepers hold DEC and DECB through reset. A set PMOS loads its latch output with its whole channel only while its drain is high, so each latch output also drives a gate-only 1.4 um PMOS on the other side's node (DECB for OUTN, DEC for OUTP). The load on each latch output then no longer depends on the last decision. V1 falls once either buffered latch output is high and starts the ready delay, two inverters of 0.3/0.2 um and a driver. Each inverter drives about 8 fF of its drawn wiring, which sets most of its delay, so the delay is sized for the extracted layout: on the schematic it would be too short at fast.

## Results

Extracted comparator of commit 4f6aa61 (layout/comparator.py, extracted by signoff), each testbench run by `signoff sim signoff/una_sarcode.toml BENCH --corner CORNER` at the four corners. The timing figures come from `comparator_timing`: 1 mV of each sign from 50 ohm with 5 pF on each input, DEC and RDY each driving 15 fF, and CLKC through two inverters from a 50 ohm source with 100 ps edges. Noise and gain come from `comparator_noise`, the kick from `comparator_kick`, and recovery from `comparator_recovery`. The schematic column repeats the figures of the schematic at commit 9660eb3 with the ready delay of that time (four inverters of 0.3/0.35 um).

| figure | tt | slow | slow_hot | fast | schematic, tt/slow/slow_hot/fast | goal |
|---|---|---|---|---|---|---|
| decision_ns (CLKC to DEC, worst sign) | 0.73 | 1.33 | 1.25 | 0.46 | 0.50/0.94/0.83/0.32 | 0.6 slow and slow_hot |
| dec_to_rdy_ns (DEC settled to RDY, smaller sign) | 0.52 | 0.80 | 0.85 | 0.33 | 0.39/0.47/0.62/0.27 | 0.25, 0.45 slow and slow_hot |
| rdy_ns (CLKC to RDY, worst sign) | 1.30 | 2.18 | 2.17 | 0.82 | 0.92/1.48/1.49/0.60 | 1.5 slow and slow_hot |
| frame_current_ua (13 of 40 cycles clocked) | 44.9 | 38.3 | 41.3 | 49.3 | 28.9/23.8/26.6/32.1 | 20 tt |
| wrong_decisions (7 alternating decisions) | 0 | 0 | 0 | 0 | 0/0/0/0 | 0 |
| kickback_mv (one top plate, 5 pF from 50 ohm) | 1.7 | 1.5 | 1.5 | 1.7 | 1.7/1.5/1.5/1.7 | |
| kick_diff_mv (DAC top plates, codes 960 and 64; extracted with the drivers of commit 4331e59, CI run, schematic with the drivers before) | 0.71 | 0.60 | 0.61 | 0.80 | 1.10/0.74/0.93/1.23 | 0.5 |
| kick_cm_mv (DAC top plates, codes 960 and 64) | 6.4 | 4.4 | 4.5 | 7.4 | 6.4/5.4/5.6/7.4 | |
| preamp_gain (where the latch outputs leave reset) | 2.02 | 1.63 | 1.76 | 2.00 | 2.03/1.92/1.88/1.88 | 10 |
| noise_uv (estimate from .noise, without reset noise) | 220 | 210 | 238 | 244 | 217/175/239/238 | 300, limit 400 at slow_hot |
| recovery_errors | 0 | 2 | 1 | 0 | 0/0/0/0 | 0 |

`signoff sim comparator_offset --corner tt` (30 samples, seeds 1 to 30 of the kit's mismatch library) gives offsets from -3.8 to +2.8 mV with a sigma of 1.33 mV, against the 0.9 mV goal (1.24 mV on the schematic). The half-width of the bracket was 0.02 to 0.18 mV, except sample 19, whose search stopped at -3.8 +- 1.25 mV because DEC did not change along its second ramp.

The recovery errors are late decisions: after four decisions at 0.4 V the first 1 mV decision crosses half the supply 1.52 ns after the edge at slow, and the testbench reads DEC at 1.4 ns (doc/failures.md, Extracted recovery at slow).

`signoff sim ladder` with this extracted comparator reads 1, 0, 1 and 1 LSB of code error at tt, slow, slow_hot and fast, with 93.9 uA of supply current at tt, without top-plate capacitors.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate from .noise. It counts the preamplifier pair over the integration window and the latch over the regeneration window, and leaves out the reset noise of the precharged nodes: the kT/C frozen on DP, DN, LA, LB, OUTP and OUTN when their precharge releases, which the integrator carries to the latch as a fixed difference. No bench counts that term yet, and every noise figure in these notes leaves it out. The testbench holds three copies of the comparator:

- A transient copy with 1 mV at its input gives the instant when the latch outputs leave reset (their common mode 10% below VDD). The integration window Tint runs from CLKC to that instant, the regeneration window Tregen from there to a latch output difference of half the supply, and the preamplifier gain is the difference of DP and DN at that instant over the input.
- A preamplifier copy with CLKC high, TAIL held at its level half way through the window and DP and DN held through inductors half way between VDD and their level at the end of the window gives the input-referred density. It is integrated over 1/(2 Tint), the noise bandwidth of an integrator of window Tint. The dynamic-bias current falls during the window, so one bias point is an approximation.
- A latch copy with DP and DN driven at their level at the end of the window and the latch outputs held at their common mode there gives the latch density. The noise current into the holding sources is sensed by noiseless controlled sources and referred to DP. It is integrated over 1/(2 Tregen) and divided by the square of the preamplifier gain.

Both densities are read at 100 MHz. Before the latch was resized for its wiring, at slow_hot the preamplifier gave 189 uV, the latch 288 uV and the sum 344 uV, and at fast, with a regeneration window of 0.14 ns, the latch term reached 458 uV. The latch term is large because the preamplifier gain is below 2 where the latch fires. The resized circuit gives 239 uV at slow_hot and 238 uV at fast on the schematic, and 238 and 244 uV extracted. The testbench reaches DP, DN, TAIL, CLKL, OUTP and OUTN by their hierarchical names, so the extracted netlist must keep these names.

## Kickback

`comparator_kick` loads the inputs with two DAC halves (ip/dac_half.spice) with their real drivers, the macro's reference decoupling and VCMT divider, and the board reference network. The P array holds code 960 and the N array its complement, then code 64. The top plates float at VCMT once their switches open, and the comparator is clocked three times. The figure is the largest departure of the differential top-plate voltage from its value just before the second and third edges, up to the instant the latch outputs are half the supply apart.

The pair's channel, which forms as TAIL drops at the clock edge, draws charge from both top plates. Without the reservoir capacitors to the inputs this kicked both plates down by 21 to 32 mV. A top plate is held by the bottom plates only through their drivers, which are mostly PMOS on the side at code 960 and mostly NMOS on the other, so within the first 100 ps the two plates answer a common-mode charge differently, and 12 to 15% of every common-mode step appears between them.

With RES on the inputs the edge is mostly cancelled, and the common-mode kick is 5 to 8 mV. What is left comes from three places: the clock edge itself (CLKC through the tail switch into RES, and DP and DN rising above VDD), the integration, where the pair's gate-drain capacitance and RES do not quite balance, and the moment the latch fires, when the latch tail falls and pulls DP and DN down through the latch input devices. The last one sets the 1.23 mV at fast and the 1.10 mV at tt. With latch input devices of 24 um in place of 12 um the kick rose to 1.84 mV at tt and 1.73 mV at fast. The goal of 0.5 mV needs every common-mode step below about 4 mV.

## Shortened cycle

The tau capture of the trim shortens the cycle from decision 1's CLK edge to decision 2's, and both CLK edges of that cycle move. We check the comparator in such a cycle with `comparator_short_cycle` (benches/comparator_short_cycle.sp, outside CI, `make short-cycle`). It is the timing testbench with seven decisions of alternating sign, in which the cycle from decision 4 to decision 5 lasts `short` and CLK is low for the last `low` of it. The input of decision 5 moves when CLK falls in that cycle. A decision passes when RDY rises exactly once between its CLK edge and the next one at the clock source, and DEC is right at that rise. The end of the window matters because DEC_OUT takes the last decision at the next CLK edge, and the tester reads decision 1 there.

Three limits were found:

- CLK high. The latch decides and sets DEC, but when CLK falls too early the latch is reset before the low pulse at V1 has passed the ready delay. RDY then does not pulse and the decision is lost. Close to this limit RDY narrows (0.14 ns high at fast with 0.40 ns of CLK high).
- CLK low. At the next edge OUTP, OUTN, DP and DN are not yet back at VDD, and the latch repeats the last decision. RDY still pulses, so decision 1 is read twice. With 0.6 ns of CLK low at tt, OUTP and OUTN were still 50 mV apart at the edge. After a long high phase the losing preamplifier output starts its reset from lower down, so at slow and slow_hot the low time needed is 50 ps longer after 4 ns of CLK high than after 1.5 ns. At slow_hot with 0.95 ns of CLK low, DP and DN were 11.4 mV apart at the next edge after 4.05 ns of CLK high, and 9.2 mV after 1.45 ns.
- The cycle. RDY of decision 4 must rise before decision 5's edge. This sets the shortest cycle at every corner, which equals clock-to-RDY plus the clock buffer's delay to CLKC (0.08 ns at fast, 0.10 ns at tt and 0.15 ns at slow and slow_hot) within the 50 ps step of the search.

Each figure below is the shortest value that passed, and 50 ps less failed. The CLK low needed held both right after the shortest high time and after 4 ns of CLK high, and the shortest cycle passes with that low time. The model's figure is rdy_ns + rdy_fall_ns + 0.2 ns, as model/bench.py takes it from `comparator_timing`. The tester's cycle adds the model's margins to the search, 0.2 ns on the cycle and 0.1 ns on the CLK low time.

| corner | shortest cycle (ns) | CLK low needed (ns) | CLK high needed (ns) | model's figure (ns) | tester's cycle, CLK low (ns) | RDY high, low at the tester's cycle (ns) |
|---|---|---|---|---|---|---|
| tt | 1.40 | 0.65 | 0.65 | 2.67 | 1.60, 0.75 | 0.71, 0.90 |
| slow | 2.35 | 0.85 | 1.15 | 4.19 | 2.55, 0.95 | 1.22, 1.39 |
| slow_hot | 2.35 | 1.00 | 1.10 | 4.27 | 2.55, 1.10 | 1.15, 1.44 |
| fast | 0.90 | 0.45 | 0.40 | 1.77 | 1.10, 0.55 | 0.48, 0.62 |

The tester may use a shortened cycle of 2.55 ns with CLK low for 1.10 ns at every corner. `make short-cycle` runs the bench at that setting, its default, and every decision at every corner is right, with RDY pulsing once per decision. RDY is then high for at least 1.06 ns and low for at least 1.16 ns around the shortened cycle.

The model's figure is 0.87 to 1.92 ns longer than the shortest cycle. It assumes that RDY must fall before the next edge, but RDY falls through the same ready delay as it rises, and the next decision needs only the reset of the latch and the preamplifier, which comes much earlier. The capture that the model plans is therefore within the comparator's reach at every corner, provided CLK stays low for at least the time needed. The bench sets RDY against the CLK edge at the source and leaves out the decision register's clock-to-output and DEC_OUT's setup, which come on top of the 0.2 ns margin. The trim never goes below the update time, which already contains clock-to-RDY and the logic delay.

### Runs

The searches ran `signoff sim benches/outside_ci.toml comparator_short_cycle --corner CORNER --at short=... --at low=...` at commit 28953fb, with these values in ns:

| corner | short | low |
|---|---|---|
| tt | 1.30 to 1.60 in steps of 0.05 | 0.65 to 0.80 in steps of 0.05 |
| tt | 3.0 | 0.55, 0.60, 2.35, 2.40 |
| tt | 5.0 | 0.60 to 0.75 in steps of 0.05 |
| slow, slow_hot | 2.00 to 2.40 in steps of 0.05 | 0.80 to 1.00 in steps of 0.05 |
| slow | 4.0 | 0.70, 0.75, 2.85 to 3.00 in steps of 0.05 |
| slow | 5.0 | 0.80 to 0.95 in steps of 0.05 |
| slow_hot | 4.0 | 0.85, 0.90, 0.95, 2.85 to 3.00 in steps of 0.05 |
| slow_hot | 5.0 | 0.95 to 1.15 in steps of 0.05 |
| fast | 0.70 to 0.95 in steps of 0.05 | 0.40 to 0.55 in steps of 0.05 |
| fast | 3.0 | 0.40, 0.45, 2.60, 2.65 |
| fast | 5.0 | 0.40 to 0.55 in steps of 0.05 |

The latch and preamplifier levels at the edge come from a copy of the bench at the same commit that also saves OUTP, OUTN, DP and DN (tt with 2.0 ns and 0.6 ns, slow_hot with 2.4 and 5.0 ns and 0.95 ns). The model's figures and the clock buffer's delay come from `signoff sim signoff/una_sarcode.toml comparator_timing --corner tt,slow,slow_hot,fast` at commit 781cae8. The tester's cycles were checked at commit 73a7af2, each corner's own setting with `--at short=... --at low=...` and the setting for every corner, which is also slow_hot's, with the bench's defaults (`make short-cycle`).

## Open points

- The extracted comparator brings RDY 2.18 ns after the clock at slow and 2.17 ns at slow_hot, against 1.5 ns. Its decision takes 1.33 ns at slow, and the lead that the ready delay must keep at fast (0.25 ns) is 0.8 ns at slow. Scaling the extracted wiring shows that 1.5 ns needs about a third of it on the latch, clock and ready-delay nets (doc/failures.md). The ladder still converts within 1 LSB at every corner, with less settling time left than the plan's 3 ns at the slow corners.
- The kick is 0.60 to 0.80 mV against the 0.5 mV goal (CI run of commit 4331e59).
- The decision time, the frame current (44.9 uA at tt extracted, 28.9 uA on the schematic), the preamplifier gain (1.6 to 2.0), the offset (1.33 mV sigma) and recovery at slow and slow_hot miss their goals. The locked noise row (400 uV at slow_hot) passes on the estimate of 238 uV, which leaves out the reset noise of the precharged nodes (section Noise estimate).
- A larger reservoir buys gain and noise with decision time. On the schematic with 9 x 9 um capacitors the gain rose to 2.4 to 2.5 and the noise fell to 225 uV at tt, 229 uV at slow_hot and 300 uV at fast, but RDY came 1.63 ns after the clock at slow against 1.48 ns with 8 x 8 um.
- The preamplifier gain where the latch outputs leave reset is near 2. The gain of an integrator is its gm/ID times the fall of its outputs, which is 13 to 20 per volt here, and the NMOS latch inputs stop working once DP and DN fall below about 0.6 V, so more gain needs a later latch and the decision time is already above its goal. A PMOS-input latch, which would grow stronger as DP and DN fall, never turned on at slow, where the integration ends with DP and DN at 0.62 V.
- At 1.08 V both cross-coupled pairs of the latch are near threshold around mid-rail at -40 C, and extracted, with 30 fF on each latch output, regeneration there takes about 0.45 ns at slow.
- At fast (VDD = 1.32 V) DP and DN reach 1.38 V and OUTP and OUTN 1.33 V for a moment after the clock edge (timing testbench on the schematic, comparator alone), so thin-oxide node pairs exceed 1.32 V. Part comes from the precharge devices and latch reset devices turning off, and most of the rise of DP and DN comes with the fall of TAIL, when the forming channel takes part of its charge from the drains. A precharge clock one inverter later lowered the peak to 1.35 V only.
