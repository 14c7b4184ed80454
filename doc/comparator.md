# Comparator

The comparator is a dynamic integrating preamplifier driving a double-tail latch. Inverters buffer the latch outputs into an SR latch that holds DEC through the reset phase, and a delay line makes the ready edge. Every device is LV, because the inputs stay within 0.3 to 1.3 V and no node pair sees more than 1.32 V.

## Ports

| pin | direction | function |
|---|---|---|
| INP, INN | analog in | DAC top plates, common mode near VCMT = 0.8 V |
| CLKC | in | decision clock, evaluates while high |
| DEC | out | 1 when V(INP) > V(INN) at the rising edge of CLKC, held through reset |
| RDY | out | rises once DEC is valid, falls in the reset phase |
| VDD, VSS | supply | 1.2 V, ground |

## Operation

While CLKC is low, DP and DN are precharged to VDD. They hold both latch outputs (OUTP, OUTN) at VSS through the latch input devices, and the latch tails are off. When CLKC rises, the input pair (32 um2 each) discharges DP and DN at rates set by the input difference, and the latch tails turn on through the local inverter (CLKCB). The latch output on the side whose preamplifier output falls first is released first, and the cross-coupled pairs regenerate. The PMOS pair does most of the work while the outputs are still low. The NMOS pair only takes over near the trip point.

Once either latch output is high, V1 falls. It turns off a second tail device in series with the clocked one, so the preamplifier stops drawing current for the rest of the phase. V1 also starts the ready delay, four inverters of L = 0.42 um and a driver, which hold RDY back by 0.29 to 0.68 ns over the corners.

We buffer OUTP and OUTN with identical inverters before the SR latch. In reset each inverter sees the same input and drives the same output level whatever the last decision was, so the latch nodes carry no load that depends on history. The SR latch is a NAND pair with both halves the same size, and its DEC node drives the pin directly (two gate delays from the latch outputs). The PMOS stack of the V1 NOR is doubled in both input orders for the same reason.

## Results

Schematic with estimated loads, from `comparator_timing` and `comparator_noise`. The input is 1 mV of each sign, from 50 ohm with 5 pF on each input. DEC and RDY each drive 15 fF. CLKC comes through two inverters from a 50 ohm source with 100 ps edges.

| figure | tt | slow | slow_hot | fast | goal |
|---|---|---|---|---|---|
| decision_ns (CLKC to DEC, worst sign) | 0.40 | 0.86 | 0.66 | 0.25 | 0.3 tt, 0.6 slow |
| dec_to_rdy_ns (DEC settled to RDY, smaller sign) | 0.44 | 0.52 | 0.68 | 0.29 | 0.25 tt and fast, 0.45 slow |
| rdy_ns (CLKC to RDY, worst sign) | 0.86 | 1.42 | 1.39 | 0.57 | 1.0 tt, 1.5 slow |
| kickback_mv (one top plate, 5 pF) | 15.1 | 11.9 | 11.7 | 17.4 | |
| kickback_diff_mv (differential) | 0.08 | 0.08 | 0.06 | 0.10 | |
| supply_current_ua (every cycle clocked) | 116 | 113 | 111 | 122 | |
| charge_per_decision_fc | 581 | 563 | 551 | 609 | |
| frame_current_ua (13 of 40 cycles clocked) | 38.1 | 36.9 | 36.2 | 39.8 | 20 tt |
| wrong_decisions (7 alternating decisions) | 0 | 0 | 0 | 0 | 0 |
| noise_uv (estimate from .noise) | 257 | 568 | 289 | 243 | 300 slow_hot, limit 400 |

The timing testbench clocks seven decisions and then holds CLKC low for two cycles. The frame figure weights the clocked and idle averages 13 to 27. The idle current is 0.25 to 0.40 uA.

## Decisions and history

The input alternates in sign every cycle, and the testbench reads DEC before every falling edge, the first decision after the operating point included. Without mismatch no decision was wrong at any corner for ±0.05 mV, and none at tt for ±0.01 mV, so any dependence on the previous decision is below 10 uV at tt. The first version of the SR latch loaded OPB and ONB unequally, which shifted every decision by more than 0.05 mV towards OUTP. Equal halves removed it.

With the kit's mismatch library the picture changes. Near its trip point a sample decides differently depending on the decisions before it, over a band of about 0.1 mV.

## Offset

`comparator_offset` ramps the differential input slowly from two 50 ohm sources with 5 pF each, at 200 MHz. Two warm-up decisions are not read, since the first decisions after the operating point start from a fully charged tail node. Each pass ramps across the present bracket in eight steps and keeps the inputs on either side of the change of DEC, starting from ±10 mV. Parameters are changed between passes with alterparam. After at most five passes the testbench prints `offset_mv` (the magnitude of the bracket midpoint) and `resolution_mv` (half its width). Where the band of history-dependent decisions is reached, the search stops there and says so, and the resolution is then about 0.05 mV.

At tt with `mos_tt_mismatch` and seeds 1 to 30, 29 samples gave offsets between -7.0 and +9.0 mV, with a sigma of 4.7 mV and a mean of 1.1 mV. Seed 28 did not change within ±10 mV, which the testbench reports as an error. This misses the 0.9 mV goal by a factor of five. The input pair alone accounts for about 0.7 mV. The remainder comes from the latch, whose devices are near minimum area and regenerate only after DP and DN have fallen close to the threshold of the latch input devices. Their mismatch is then referred to the input through a preamplifier gain of only 5 to 7. Latch devices of L = 0.3 um (1.2 to 2.4 um2) gave 0.2 to 3.0 mV on four seeds and slowed the decision to 0.63 ns at tt.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate from .noise. The testbench holds three copies of the comparator:

- A transient copy with 1 mV at its input gives the integration window Tint (CLKC to the peak of the preamplifier's differential output), the gain at that peak, and the regeneration time Tregen from that peak to a 50% output difference.
- A preamplifier copy with CLKC high and DP and DN held through inductors at the mid-integration voltage gives the input-referred density. It is integrated over 1/(2 Tint), the noise bandwidth of an integrator of window Tint.
- A latch copy with DP and DN driven at their level at the gain peak and the latch outputs held at their common mode gives the latch density. The noise current into the holding sources is sensed by noiseless controlled sources and referred to DP. It is integrated over 1/(2 Tregen) and divided by the square of the preamplifier gain.

Both densities are read at 100 MHz. At slow_hot the preamplifier gives 154 uV, the latch 244 uV and the sum 289 uV. At slow (cold) the latch input devices are almost off at the gain peak, so the latch term is referred through a very small transconductance and the sum reaches 568 uV. The testbench reaches DP, DN, OUTP and OUTN by their hierarchical names, so the extracted netlist must keep these names.

## Open points

- The offset sigma of 4.7 mV is far above the 0.9 mV goal, and this version must not be used where matching matters until the latch is reworked. The first version of this block (PMOS-input latch with 2 um2 input devices) measured about 0.66 mV over 12 seeds, with a decision time of 0.80 ns at tt and 1.27 ns at slow.
- The decision time misses its budget at tt (0.40 against 0.30 ns) and at slow (0.86 against 0.60 ns). At slow the latch outputs settle near 0.5 V, where both pairs are close to threshold at 1.08 V and -40 C, and the regeneration time constant grows to about 100 ps. A latch whose regeneration is carried by a tail current, such as a StrongARM second stage with its own clocked tail, is the likely remedy. A first trial of that stage stalled, because DP and DN fell below the threshold of its input pair before its tail turned on.
- The frame current is 38 uA at tt against a budget of 20 uA. The preamplifier takes about 350 fC a decision, most of it to recharge the tail node, whose capacitance is set by the gate area of the input pair. The latch takes 80 fC, CLKCB 30 fC and the logic and output drivers 110 fC.
- The noise estimate at slow exceeds the 400 uV limit that applies at slow_hot.
