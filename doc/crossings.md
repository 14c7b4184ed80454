# Crossings and power-up

The CI corners pair slow transistors with slow passives at 1.08 V and fast ones with fast passives at 1.32 V. The specification's ranges also allow the crossings below, which we run once outside CI with `make crossings` from benches/outside_ci.toml. That configuration includes the macro's own, so every row of our own and of the specification is judged at the crossings too.

| corner | process | VDD | temperature | passives |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 105 C | bcs |
| fast_hot_high | ff | 1.32 V | 105 C | bcs |
| slow_hot_bcs | ss | 1.08 V | 105 C | bcs |
| fast_wcs | ff | 1.32 V | -40 C | wcs |

## Power-up

`make powerup` starts the whole ADC from 0 V on every node, ramps VDDA, VDDD and the board reference in 100 ns and holds RST_N low (benches/powerup.sp at tt). VREFP reaches 2 mV of its level after 0.68 us, the doublers reach 99% of their 2.32 V after 0.15 us, and VCMT reaches 2 mV of 0.8 VREFP after 2.58 us, because the divider (about 19 kohm at VCMT) charges the 9.6 pF decoupling and both top plates. RST_N must therefore stay low for 3 us after the supplies and the reference are up before the first conversion counts.
