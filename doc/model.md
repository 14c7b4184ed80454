# Model and trim

The model in model/adc.py converts any input record through the redundant search of "SAR ADC That is Configurable to Optimize Yield" (sections II and III) without transistors. Its parameters come from block simulations at the same corner, which the model bench, the ladder and the sine bench run again for themselves through model/blocks.py, because benches share no results. The trim procedure in model/trim.py reads a die through its decisions, as a tester does, and picks its step set.

## Conversion

Inputs, levels and errors are in LSB of the differential input, with 0 at the threshold of code 512. For one conversion:

- The held input is VIN + c VIN^3 plus a kT/C draw. The cubic term is the sampler's third harmonic from the sampler distortion bench, taken as compressive because the bench gives its magnitude only.
- The DAC starts from the held input, because the bottom plates hold it when the top switch opens, and moves towards the threshold of each code by eq. (3), Vact(k) = Vact(k-1) + (Vref(k) - Vact(k-1))(1 - exp(-T/tau)), with the threshold taken from the arrays' capacitances.
- T is two cycles less the driver delay before decision 1, and 5 ns less the update time before every later decision.
- Decision k is high when the held input and a fresh noise draw exceed the DAC value and the comparator's threshold at that code.
- Dout = Vref(M) + (s(M) - 1)/2, eq. (2).

`Die` can also settle as a second-order system with overshoot, which the trim must flag. Only the tests use it.

## Parameters

| parameter | from | deck or script |
|---|---|---|
| tau, driver delay | first-order fit to the top plate after a 256 LSB code step, the delay where the fitted exponential leaves the old level | benches/dac_tau.sp, model/blocks.py |
| top-plate attenuation a | the same step's size against 250 mV | benches/dac_tau.sp |
| update time | CLK to CLKC, CLKC to RDY, RDY to CODE and the driver delay | benches/clkgen_bbm.sp, benches/comparator_timing.sp, ip/una_sarcode.spice, benches/dac_tau.sp |
| comparator noise | .noise estimate over the integration and regeneration windows, divided by a; it leaves out the reset noise of the comparator's precharged nodes (comparator notes, section Noise estimate), so the model's thermal noise and SNDR leave it out too | benches/comparator_noise.sp, tools/noise_integrate.py |
| comparator threshold at codes 64, 288, 512, 736 and 960 | a binary search of the differential input on the top plates, with both DAC halves holding the code, each decision from freshly reset top plates and only decisions that follow a low one counted, until the bracket is within 30 uV | benches/comparator_threshold.sp |
| array capacitances | each bit group of both arrays by an AC analysis | model/mismatch.py |
| unit capacitor errors | 1% over the square root of the unit's area in um2, the kit's cap_cmim statistics, drawn unit by unit | model/adc.py |
| kT/C | sqrt(2 kT / (a Ctot)) at the corner's temperature | model/adc.py |
| sampler third harmonic | held bottom-plate voltage over one input period at 7/16 fs | benches/sampler_hd3.sp, tools/sampler_hd3.py |

The comparator's threshold in its DAC load holds its own offset and the kick that the bottom plates' code-dependent impedance turns differential. At tt it moves from -1.31 mV at code 64 to +0.10 mV at code 960 (`signoff sim signoff/una_sarcode.toml model --corner tt` on commit 781cae8). The transistor ladder at tt reads 65 for the level at the centre of code 64, and the model reads it only with this profile.

The model bench adds a random offset drawn from 1.33 mV sigma, the spread of the extracted comparator over 30 seeds, with the fixed seed 2026 that also draws the unit capacitors. The ladder's model runs without noise, random offset or mismatch, as the transistor ladder at a corner has none.

## Trim procedure

model/trim.py runs the tester procedure of the datasheet (una-sarcode datasheet, section Tester procedure) on a die of the model: the ramps with set C, the stretched reference capture, the shortened cycles before decision 2, the brackets of decision 2, the fit of tau and the update time, the ringing check and the pick of the fewest steps. Each bracket is the split of the ramp that misclassifies the fewest decisions, because noise and mismatch stay on, as a tester sees them. The model's captures stop at its own shortest cycle, CLK high until RDY and low for the comparator's reset and the fall of RDY, each with 0.1 ns of margin, from the comparator timing bench at the same corner. That is longer than the 2.55 ns that the comparator handles (doc/comparator.md), because the timing bench gives no figure for the reset alone.

## Results

From the CI run of commit 4331e59, model and ladder benches:

| figure | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| DAC tau, transistors (ns) | 0.254 | 0.301 | 0.309 | 0.203 |
| update time, CLK to the code at the bottom plates (ns) | 1.98 | 3.21 | 3.20 | 1.30 |
| trim's tau, trim's update time (ns) | 0.265, 1.94 | 0.316, 3.15 | 0.321, 3.16 | 0.205, 1.30 |
| tau error (%) | 4.1 | 5.1 | 3.8 | 0.6 |
| shortest capture cycle of the model (ns) | 2.67 | 4.19 | 4.27 | 1.77 |
| picked set | binary | A | A | binary |
| thermal noise, of which kT/C (LSB rms) | 0.125, 0.021 | 0.118, 0.018 | 0.135, 0.023 | 0.139, 0.020 |
| SNDR, picked set, binary set (dB) | 60.7, 60.6 | 60.7, 60.7 | 60.6, 60.4 | 60.5, 60.5 |
| ladder codes, transistors, for 64 288 512 736 960 | 64 288 512 736 960 | 64 288 512 736 960 | 64 288 512 736 960 | 64 288 512 736 961 |
| ladder codes, model | 64 288 512 736 960 | 64 288 512 736 960 | 64 288 512 736 960 | 64 288 512 736 961 |

The binary set passes the rule only where the residue after a full cycle is below about 0.25 LSB, so it is taken at tt and fast. At the slow corners the update time of 3.2 ns leaves 1.8 ns of settling, the binary set misses its rule at decision 2, and set A is taken.

The model reads the transistors' code at every level and corner. At fast the comparator's threshold in the DAC's load puts the level at the centre of 960 within a few hundredths of an LSB of its transition, and both read 961.
