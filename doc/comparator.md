# Comparator

The comparator is a dynamic integrating preamplifier driving an NMOS StrongARM latch. The preamplifier is a dynamic-bias integrator: its tail is a small cap_cmim reservoir that is emptied in reset and fills with the pair's charge during the decision, so the integration ends by itself once the tail has climbed back to cut-off. The latch is clocked through a slow inverter after CLKC, so that it fires once the preamplifier has integrated for a while. An output latch holds DEC through the reset phase, and a delay line makes the ready edge. Every device is LV. The inputs stay within 0.3 to 1.3 V, but at fast the clock edges push DP, DN and OUTP up to 1.41 to 1.43 V for a moment (see Open points).

## Ports

| pin | direction | function |
|---|---|---|
| INP, INN | analog in | DAC top plates, common mode near VCMT = 0.8 V |
| CLKC | in | decision clock, evaluates while high |
| DEC | out | 1 when V(INP) > V(INN) at the rising edge of CLKC, held through reset |
| RDY | out | rises once DEC is valid, falls in the reset phase |
| VDD, VSS | supply | 1.2 V, ground |

## Operation

While CLKC is low, DP and DN are precharged to VDD, the reservoir RES is emptied to VSS, and the pair's common source TAIL floats up to the cut-off level of the input pair (about 0.63 V at tt). The latch outputs OUTP and OUTN and its inner nodes LA and LB are precharged to VDD.

When CLKC rises, TAIL is connected to RES. Charge sharing pulls TAIL down by about 0.17 V, and the input pair discharges DP and DN at rates set by the input difference. The charge it moves ends up on RES, so TAIL climbs back towards cut-off and the current fades. The charge drawn from the supply is that of RES and of DP and DN, and the pair's gate area only sets how far TAIL first drops. CLKL rises one slow inverter later (about 0.13 ns at tt and 0.2 ns at the slow corners) and turns on the latch tail. The side whose preamplifier output has fallen further discharges its inner node more slowly, so the opposite latch output falls and the cross-coupled pairs regenerate.

Each input device is drawn as four separate instances (xmin1a to xmin1d, xmin2a to xmin2d) of W = 25 um, L = 0.8 um, the units of a common-centroid quad, so each device has 80 um2. Every unit has its own mismatch draw, including the per-instance length and width errors, which average over the four.

OUTN falling sets DEC directly through a PMOS, and OUTP falling clears it through an inverter and an NMOS. DECB is set and cleared the same way from the other side, so both latch outputs carry the same gates, and weak keepers hold DEC and DECB through reset. V1 falls once either buffered latch output is high and starts the ready delay, four inverters of L = 0.35 um and a driver.

## Results

Schematic with estimated loads. The timing figures come from `signoff sim comparator_timing` at each corner: 1 mV of each sign from 50 ohm with 5 pF on each input, DEC and RDY each driving 15 fF, and CLKC through two inverters from a 50 ohm source with 100 ps edges. Noise and gain come from `signoff sim comparator_noise`, the kick from `signoff sim comparator_kick`, and recovery from `signoff sim comparator_recovery`.

| figure | tt | slow | slow_hot | fast | goal |
|---|---|---|---|---|---|
| decision_ns (CLKC to DEC, worst sign) | 0.50 | 0.96 | 0.83 | 0.32 | 0.6 slow and slow_hot |
| dec_to_rdy_ns (DEC settled to RDY, smaller sign) | 0.39 | 0.48 | 0.61 | 0.26 | 0.25, 0.45 slow and slow_hot |
| rdy_ns (CLKC to RDY, worst sign) | 0.92 | 1.49 | 1.49 | 0.60 | 1.5 slow and slow_hot |
| frame_current_ua (13 of 40 cycles clocked) | 24.6 | 21.0 | 23.1 | 26.8 | 20 tt |
| charge_per_decision_fc | 371 | 316 | 346 | 406 | |
| wrong_decisions (7 alternating decisions) | 0 | 0 | 0 | 1 | 0 |
| kickback_mv (one top plate, 5 pF from 50 ohm) | 4.9 | 3.7 | 4.3 | 5.7 | |
| kick_diff_mv (DAC top plates, codes 960 and 64) | 5.1 | 3.2 | 2.7 | 4.8 | 0.5 |
| kick_cm_mv (DAC top plates, codes 960 and 64) | 29 | 21 | 25 | 32 | |
| preamp_gain (where the latch outputs leave reset) | 2.2 | 2.4 | 2.1 | 2.0 | 10 |
| noise_uv (estimate from .noise) | 288 | 192 | 279 | 399 | 300, limit 400 at slow_hot |
| recovery_errors | 0 | 0 | 0 | 0 | 0 |

`signoff sim comparator_offset --samples 30` at tt (seeds 1 to 30 of the kit's mismatch library) gave offsets from -3.2 to +1.6 mV with a sigma of 1.26 mV, against the 0.9 mV goal. The half-width of the bracket was 0.1 to 1.25 mV, the wider ones where a seed's decisions depend on the decision before.

The wrong decision at fast is the first one after the operating point, where DEC and DECB start from the keepers' metastable level and the tail from its cut-off level at the operating point. Every later decision is right at every corner.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate from .noise. The testbench holds three copies of the comparator:

- A transient copy with 1 mV at its input gives the instant when the latch outputs leave reset (their common mode 10% below VDD). The integration window Tint runs from CLKC to that instant, the regeneration window Tregen from there to a latch output difference of half the supply, and the preamplifier gain is the difference of DP and DN at that instant over the input.
- A preamplifier copy with CLKC high, TAIL held at its level half way through the window and DP and DN held through inductors half way between VDD and their level at the end of the window gives the input-referred density. It is integrated over 1/(2 Tint), the noise bandwidth of an integrator of window Tint. The dynamic-bias current falls during the window, so one bias point is an approximation.
- A latch copy with DP and DN driven at their level at the end of the window and the latch outputs held at their common mode there gives the latch density. The noise current into the holding sources is sensed by noiseless controlled sources and referred to DP. It is integrated over 1/(2 Tregen) and divided by the square of the preamplifier gain.

Both densities are read at 100 MHz. At slow_hot the preamplifier gives 174 uV, the latch 218 uV and the sum 279 uV. At fast the regeneration window is short (0.13 ns), so the latch term reaches 377 uV and the sum 399 uV. The testbench reaches DP, DN, TAIL, CLKL, OUTP and OUTN by their hierarchical names, so the extracted netlist must keep these names.

## Kickback

`comparator_kick` loads the inputs with two DAC halves (ip/dac_half.spice) with their real drivers, the macro's reference decoupling and VCMT divider, and the board reference network. The P array holds code 960 and the N array its complement, then code 64. The top plates float at VCMT once their switches open, and the comparator is clocked three times. The figure is the largest departure of the differential top-plate voltage from its value just before the second and third edges, up to the instant the latch outputs are half the supply apart.

The pair's channel charge, which forms as TAIL drops at the clock edge, kicks both top plates down by 25 to 32 mV. The top plate is held by the bottom plates only through their drivers, which are mostly PMOS on the side at code 960 and mostly NMOS on the other, so the two plates recover at different rates and 2.7 to 5.1 mV of the kick is differential at the decision. This is ten times the 0.5 mV goal.

## Open points

- Only the ready rows, recovery and the locked noise row are met. The decision time, the frame current, the preamplifier gain, the offset, the kick and the noise at fast miss their goals (table above).
- The preamplifier gain where the latch outputs leave reset is 2.0 to 2.4. The gain of an integrator is its gm/ID times the fall of its outputs, which is 13 to 20 per volt here, and the NMOS latch inputs stop working once DP and DN fall below about 0.6 V, so more gain needs a later latch and the decision time is already above its goal.
- At 1.08 V both cross-coupled pairs of the latch are near threshold around mid-rail at -40 C, and regeneration there takes about 0.45 ns.
- The kick needs the pair's channel charge to stay in place between reset and decision, or a cancelling charge with the same time course. Dummy devices on CLKC doubled it, and a weaker tail switch halved it to 2.7 mV at tt.
- Without the top-plate capacitors the whole ADC misses its ladder row: `signoff sim ladder --corner tt` gave codes 62 and 962 for the levels of codes 64 and 960 (2 LSB, the limit is 1 LSB), codes 287, 512 and 737 in between (within 1 LSB), and 72.8 uA of supply current. The error at full scale is the differential kick above.
- At fast the precharge devices couple the rising clock into DP and DN, which reach 1.41 V, and the latch reset devices push OUTP to 1.43 V, so thin-oxide node pairs exceed 1.32 V for a moment (transient of the comparator alone with 1 mV at the input). Smaller precharge devices or an NMOS clamp to VDD are the next step.
