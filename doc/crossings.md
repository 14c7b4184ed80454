# Crossings and power-up

The CI corners pair slow transistors with slow passives at 1.08 V and fast ones with fast passives at 1.32 V. The specification's ranges also allow the crossings below, which we run once outside CI with `make crossings` from benches/outside_ci.toml. That configuration includes the macro's own, so every row of our own and of the specification is judged at the crossings too.

| corner | process | VDD | temperature | passives |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 105 C | bcs |
| fast_hot_high | ff | 1.32 V | 105 C | bcs |
| slow_hot_bcs | ss | 1.08 V | 105 C | bcs |
| fast_wcs | ff | 1.32 V | -40 C | wcs |

## Results

Every figure below is from the schematic (`make crossings`, which runs `signoff sim benches/outside_ci.toml` with each bench at the four crossings). Rows that apply at one corner in CI are judged at every crossing here.

| row | limit | fast_hot_low | fast_hot_high | slow_hot_bcs | fast_wcs |
|---|---|---|---|---|---|
| dac_tau_budget (ns) | 1.25 or less | 0.19 | 0.27 | 0.51 | 0.35 |
| switch_drive (V) | 1.6 or more | 1.70 | 2.11 | 1.63 | 2.20 |
| switch_ron_c (ns) | 0.5 or less at slow | 0.44 | 0.33 | 0.61 | 0.21 |
| lv_node_pairs (V) | 1.32 or less | 1.13 | 1.37 | 1.19 | 1.39 |
| hv_node_pairs (V) | 3.3 or less | 2.85 | 3.26 | 2.87 | 3.36 |
| break_before_make (ns) | 0.2 or more | 0.92 | 0.72 | 1.24 | 0.54 |
| drive_enable_complement (V) | 0.1 or less | 1e-5 | 9e-6 | 2e-7 | 5e-8 |
| vcm_level (mV) | 20 or less | 0.0003 | 0.0003 | 0.0003 | 0.0003 |
| refcap_q | 1 or less | 0.65 | 0.65 | 0.67 | 0.77 |
| refcap_size (pF) | 200 or more | 219 | 219 | 202 | 223 |

The comparator (schematic, comparator_timing and comparator_noise):

| figure | limit | fast_hot_low | fast_hot_high | slow_hot_bcs | fast_wcs |
|---|---|---|---|---|---|
| noise (uV, estimate from .noise) | 400 at slow_hot, 300 every corner | 286 | 332 | 316 | 179 |
| preamplifier gain | 10 | 1.67 | 1.53 | 1.42 | 2.37 |
| decision (ns) | 0.6 at slow | 0.51 | 0.36 | 0.81 | 0.32 |
| clock to ready (ns) | 1.5 or less at slow | 0.98 | 0.72 | 1.48 | 0.60 |
| DEC ahead of RDY (ns) | 0.25 or more, 0.45 at slow | 0.44 | 0.34 | 0.62 | 0.27 |
| frame current (uA) | 20 at tt | 30.4 | 38.1 | 25.7 | 32.9 |
| wrong decisions | 0 | 0 | 0 | 0 | 0 |

What the crossings show:

- The comparator's noise grows hot, where its preamplifier gain falls to 1.4 to 1.5: 332 uV at fast_hot_high and 316 uV at slow_hot_bcs. Both lie under the 400 uV of the specification but above the 300 uV that every CI corner meets, so the case stands in signoff/pending (crossing_comparator_noise) with the gain that causes it.
- Ready time and the DEC lead hold at every crossing, with 23 ps of margin on the ready time at slow_hot_bcs.

- The thick-oxide pairs of the bootstrap reach 3.36 V with fast transistors and worst-case (largest) passives at 1.32 V and -40 C, above the 3.3 V that the fast corner meets at 3.28 V. The boosted gate reaches 3.19 V there against 3.10 V at fast_hot_high; the pair that exceeds 3.3 V has not been traced further. It is not mended yet and stands in signoff/pending (crossing_hv_pairs).
- The thin-oxide pairs at fast_hot_high and fast_wcs (1.37 and 1.39 V) miss as they do at the fast corner, for the same overshoots, and stay with that row in signoff/pending.
- Ron times C of the MSB switch is 0.61 ns at slow_hot_bcs. The sampler is budgeted at the slow corner only, and the CI corner slow_hot already gives 0.78 ns, so this is no new case. The first Ron point at that crossing (VIN = 0) reads negative because the bottom plate has not settled within its hold, which does not raise the maximum.
- The gate drive keeps 27 mV of margin at slow_hot_bcs, more than the 3 mV of the CI corner slow_hot.

## Power-up

`make powerup` starts the whole ADC from 0 V on every node, ramps VDDA, VDDD and the board reference in 100 ns and holds RST_N low (benches/powerup.sp at tt). VREFP reaches 2 mV of its level after 0.68 us, the doublers reach 99% of their 2.32 V after 0.15 us, and VCMT reaches 2 mV of 0.8 VREFP after 2.58 us, because the divider (about 19 kohm at VCMT) charges the 9.6 pF decoupling and both top plates. RST_N must therefore stay low for 3 us after the supplies and the reference are up before the first conversion counts.
