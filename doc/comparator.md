# Comparator

The comparator is a dynamic integrating preamplifier driving a StrongARM latch with a PMOS input pair. An SR latch holds the decision through the reset phase, and a delay line makes the ready edge. Every device is LV, because the inputs stay within 0.3 to 1.3 V and no node pair sees more than 1.32 V.

## Ports

| pin | direction | function |
|---|---|---|
| INP, INN | analog in | DAC top plates, common mode near VCMT = 0.8 V |
| CLKC | in | decision clock, evaluates while high |
| DEC | out | 1 when V(INP) > V(INN) at the rising edge of CLKC, held through reset |
| RDY | out | rises once DEC is valid, falls in the reset phase |
| VDD, VSS | supply | 1.2 V, ground |

## Operation

While CLKC is low, DP and DN are precharged to VDD, the latch outputs are held low and the SR latch keeps the last decision. When CLKC rises, the input pair (50 um2 each) discharges DP and DN at rates set by the input difference. The latch input PMOS pair turns on as DP and DN fall, so the latch starts by itself once the preamplifier has integrated about one PMOS threshold. No second clock phase is needed for the latch, apart from a local inverter (CLKCB) that switches its tail and reset devices.

Once either latch output is high, V1 falls. It turns off a second tail device in series with the clocked one, so the preamplifier stops with DP and DN part-way down instead of at ground. This saves the charge of the large source node and of DP and DN at every decision. V1 also starts the ready delay, four long-channel inverters and a driver, which holds RDY back by about 0.5 ns at tt so that DEC has reached the register through its fan-out before RDY clocks it.

XP and XN have no reset switch. They discharge through the cross-coupled PMOS to about one threshold above the low outputs, which starts regeneration earlier than a reset to VSS would.

## Results

Schematic with estimated loads, from `comparator_timing` and `comparator_noise`. The input is 1 mV of each sign, from 50 ohm with 5 pF on each input. DEC and RDY each drive 15 fF. CLKC comes through two inverters from a 50 ohm source with 100 ps edges.

| figure | tt | slow | slow_hot | fast | goal |
|---|---|---|---|---|---|
| decision_ns (CLKC to DEC, worst sign) | 0.80 | 1.27 | 1.11 | 0.52 | 0.3 tt, 0.6 slow |
| dec_to_rdy_ns (DEC settled to RDY, smaller sign) | 0.50 | 0.54 | 0.78 | 0.34 | 0.25 tt, 0.45 slow |
| rdy_ns (CLKC to RDY, worst sign) | 1.35 | 2.00 | 1.98 | 0.89 | about 1.5 at slow_hot |
| kickback_mv (one top plate, 5 pF) | 9.1 | 5.9 | 5.8 | 11.2 | |
| kickback_diff_mv (differential) | 0.19 | 0.06 | 0.11 | 0.30 | |
| supply_current_ua (200 MHz, every cycle) | 105 | 89 | 85 | 108 | |
| noise_uv (estimate from .noise) | 188 | 183 | 282 | 149 | 300 slow_hot, limit 400 |

The timing bench clocks the comparator on every cycle. In a frame only 13 of 40 cycles reach CLKC, so the frame average at tt is about 105 x 13/40 = 34 uA.

Offset at tt from a ramp of the input (0.5 mV steps) with the kit's mismatch library, seeds 1 to 12: sigma about 0.66 mV and mean about 0.31 mV. Without mismatch the ramp gives 0.36 mV, which is within the step size. The ramp deck is not yet a testbench.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate from .noise. The bench holds three copies of the comparator:

- A transient copy with 1 mV at its input gives the integration window Tint (CLKC to the peak of the preamplifier's differential output, just before the latch pulls DP and DN into triode), the gain at that peak, and the regeneration time Tregen from that peak to a 50% output difference.
- A preamplifier copy with CLKC high and DP and DN held through inductors at the mid-integration voltage gives the input-referred density. It is integrated over 1/(2 Tint), the noise bandwidth of an integrator of window Tint.
- A latch copy with DP and DN driven at the trip level gives the latch density at its own input. It is integrated over 1/(2 Tregen) and divided by the square of the preamplifier gain.

Both densities are read at 100 MHz, where both spectra change by less than 20% between 10 MHz and 1 GHz. At slow_hot the preamplifier gives 161 uV, the latch 231 uV and the sum 282 uV. The bench reaches DP, DN, XP, XN, OUTP and OUTN by their hierarchical names, so the extracted netlist must keep these names.

## Open points

- The decision time misses its budget by a factor of about 2.5 at tt and 2 at slow. About 0.15 ns goes to a bump of DP above VDD at the clock edge, which is the channel charge of the large input pair that the drains supply as it turns on. The latch then regenerates near the NMOS threshold, with a time constant of about 45 ps. A cascode between the input pair and DP would remove the bump and shield the input drains.
- RDY comes 2.0 ns after CLKC at the slow corners against about 1.5 ns in the timing budget, because of the slow decision. The DEC-to-RDY lead itself meets the budget at every corner.
- The supply current is about 34 uA in a frame at tt against a budget of 20 uA.
- The preamplifier gain at the moment the latch starts is only 4.5 to 7, because the latch PMOS threshold is close to the headroom left above the tail at 0.8 V common mode. The latch is therefore the larger share of the noise at slow_hot.
