# Crossings and power-up

The CI corners pair slow transistors with slow passives at 1.08 V and fast ones with fast passives at 1.32 V. The specification's ranges also allow the crossings below, which we run once outside CI with `make crossings` from benches/outside_ci.toml. That configuration includes the macro's own, so every row of our own and of the specification is judged at the crossings too.

| corner | process | VDD | temperature | passives |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 105 C | bcs |
| fast_hot_high | ff | 1.32 V | 105 C | bcs |
| slow_hot_bcs | ss | 1.08 V | 105 C | bcs |
| fast_wcs | ff | 1.32 V | -40 C | wcs |

## Results

The DAC half and clkgen rows below are from `signoff sim benches/outside_ci.toml clkgen_bbm sampler_ron dac_tau` at the four crossings on the drivers of commit 4331e59 (run folder build/crossings), and the VCMT, decoupling and comparator rows from `make crossings` on commit d195ec2, whose blocks are unchanged since. The DAC half, clkgen, VCMT and decoupling rows come from the schematics, and the comparator rows from the extracted comparator. Rows that apply at one corner in CI are judged at every crossing here.

| row | limit | fast_hot_low | fast_hot_high | slow_hot_bcs | fast_wcs |
|---|---|---|---|---|---|
| dac_tau_budget (ns) | 1.25 or less | 0.20 | 0.21 | 0.23 | 0.28 |
| switch_drive (V) | 1.6 or more | 1.70 | 2.10 | 1.63 | 2.20 |
| switch_ron_c, plate with its ground capacitance (ns) | 0.5 or less at slow | 0.53 | 0.40 | 0.76 | 0.26 |
| lv_node_pairs (V) | 1.32 or less | 1.13 | 1.38 | 1.19 | 1.40 |
| hv_node_pairs (V) | 3.3 or less | 2.77 | 3.16 | 2.80 | 3.27 |
| highest boosted gate (V) | | 2.74 | 3.11 | 2.77 | 3.22 |
| break_before_make (ns) | 0.2 or more | 0.97 | 0.75 | 1.33 | 0.57 |
| drive_enable_complement (V) | 0.1 or less | 9e-6 | 9e-6 | 1.4e-4 | 5e-8 |
| vcm_level (mV) | 20 or less | 0.0003 | 0.0003 | 0.0003 | 0.0003 |
| refcap_q | 1 or less | 0.65 | 0.65 | 0.67 | 0.77 |
| refcap_size (pF) | 200 or more | 219 | 219 | 202 | 223 |

The comparator (extracted, comparator_timing and comparator_noise):

| figure | limit | fast_hot_low | fast_hot_high | slow_hot_bcs | fast_wcs |
|---|---|---|---|---|---|
| noise (uV, estimate from .noise, without reset noise) | 400 at slow_hot, 300 every corner | 260.5 | 302.5 | 326.6 | 181.1 |
| preamplifier gain | 10 | 1.73 | 1.64 | 1.32 | 2.54 |
| decision (ns) | 0.6 at slow | 0.74 | 0.51 | 1.23 | 0.46 |
| clock to ready (ns) | 1.5 or less at slow | 1.32 | 0.93 | 2.16 | 0.82 |
| DEC ahead of RDY (ns) | 0.25 or more, 0.45 at slow | 0.52 | 0.38 | 0.85 | 0.33 |
| frame current (uA) | 20 at tt | 44.6 | 55.1 | 40.4 | 50.1 |

What the crossings show:

- The thick-oxide pairs now hold at every crossing. The largest is 3.27 V at fast_wcs, on the bootstrap's gate switch (xmon) and its release (xmkeep), between the top of the bootstrap capacitor and the switch's gate x at the turn-off of the second frame. It was 3.36 V before the wider cascode and the TRACKB capacitor on x (commit cb9cd96), because the falling TRACK edge pulled x 0.14 V below VSS while the capacitor was at its highest. The boosted gate itself reaches 3.22 V there.
- The thin-oxide pairs at fast_hot_high and fast_wcs (1.37 and 1.39 V) miss as they do at the fast corner, for the same overshoots of the doubler's logic, and stay with that row in signoff/pending.
- The comparator's noise grows hot, where its preamplifier gain falls to 1.3 to 1.6: 302.5 uV at fast_hot_high and 326.6 uV at slow_hot_bcs. Both lie under the 400 uV of the specification but above the 300 uV that every CI corner's estimate meets, so the case stands in signoff/pending (crossing_comparator_noise) with the gain that causes it.
- With the extracted comparator, clock to ready is 2.16 ns at slow_hot_bcs, as at the CI corners slow and slow_hot, where it stands in signoff/pending (ready_time_slow). The DEC lead holds its 0.25 ns at every crossing, and its 0.45 ns for slow corners at slow_hot_bcs.
- Ron times C of the MSB switch, with the plate's ground capacitance, is 0.76 ns at slow_hot_bcs and 0.53 ns at fast_hot_low. The sampler is budgeted at the slow corner only, and the CI corner slow_hot already gives 1.00 ns, so this is no new case. At slow_hot_bcs the bench reads a negative on-resistance at VIN = 0 (-152 ohm), which the largest value over the input range does not take.
- The gate drive keeps 27 mV of margin at slow_hot_bcs, more than the 3 mV of the CI corner slow_hot.
- The DAC tau lies between 0.20 and 0.28 ns at every crossing, inside the 0.20 to 0.31 ns of the CI corners, because the rppd resistors that set it move little with process and temperature.

## Power-up

`make powerup` starts the whole ADC from 0 V on every node, ramps VDDA, VDDD and the board reference in 100 ns and holds RST_N low (benches/powerup.sp at tt). VREFP reaches 2 mV of its level after 0.68 us, the doublers reach 99% of their 2.32 V after 0.15 us, and VCMT reaches 2 mV of 0.8 VREFP after 2.58 us, because the divider (about 19 kohm at VCMT) charges the 9.6 pF decoupling and both top plates. RST_N must therefore stay low for 3 us after the supplies and the reference are up before the first conversion counts.

## Set written by the tester

The tester's procedure on the whole ADC at 1.08 V and 105 C (trim_capture, CI run of commit 4331e59) writes the binary set on tt, ss and ff dice. `make written-ladder` converts the ladder at every corner with the set written on that corner's process, in place of the model's trim at the corner (benches/outside_ci.toml, written_ladder, commit 4331e59, run folder build/written-ladder). The ladder's code error stays within its 1 LSB, the model reads the same codes, and the supply current at tt is that of the CI ladder, which picks the binary set there too.

| figure | limit | tt | slow | slow_hot | fast |
|---|---|---|---|---|---|
| set written on the process | | binary (tt die) | binary (ss die) | binary (ss die) | binary (ff die) |
| ladder code error (LSB) | 1 or less | 0 | 0 | 0 | 1 |
| model against the ladder (LSB) | 0.5 or less | 0 | 0 | 0 | 0 |
| top-plate residues against the model (LSB) | 0.25 or less | 0.087 | 0.108 | 0.129 | 0.094 |
| supply current (uA) | 100 or less at tt | 87.8 | 77.6 | 79.1 | 98.4 |

The CI ladder picks set A at slow and slow_hot, where the model's trim runs at the corner's own condition. The model takes an update time of 3.2 ns there from its block benches (comparator timing and the logic's delay), while the capture on the ss die fits 2.75 ns at the same condition, so the model sees 0.45 ns less settling than the whole ADC has and passes the binary set over. The cause of the difference was not traced.
