# una-sarcode datasheet

una-sarcode is a differential 10-bit, 5 MS/s SAR ADC hard macro on IHP SG13G2 for the analog inputs of a microcontroller. It converts a 2 V differential full scale from a 1.0 V reference, one decision every cycle of a 200 MHz clock and 40 cycles a conversion. The search is the generalized non-binary redundant search of "SAR ADC That is Configurable to Optimize Yield": decision k moves the DAC by p(k), and wrong early decisions from incomplete settling or comparator noise are corrected by the redundancy of the later steps. One of four step sets is selected by the TRIM pins, and production test writes the set that each die needs, so slow dice convert at full rate with more steps and fast dice take fewer steps and less current.

Every figure below names the run that made it and whether it comes from the model, from schematics or from the extracted comparator layout. The whole ADC runs on transistors in ngspice with the logic in Verilator through d_cosim. The comparator is the one drawn block, and every figure that includes it comes from its extraction; the other analog blocks are simulated from their schematics with estimated wire loads.

## Ports

| pin | direction | function |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic supply, ground |
| VREFP, VREFN | reference | 1.0 V and 0 V |
| INP, INN | analog in | differential input, each 0 to VREFP, common mode 0.5 V |
| CLK | in | 200 MHz |
| RST_N | in | active low, asserted asynchronously, released on CLK |
| TRIM1, TRIM0 | in | step set, static, read at the edge into frame cycle 0 |
| DOUT9 to DOUT0 | out | code, valid in the cycle in which DONE is high |
| DONE | out | high for one cycle per conversion |
| SAMPLE | out | high during the sampling cycle |
| DEC | out | decision k from its RDY until the next RDY; the frame's last decision until the edge into cycle 0 |

DOUT settles 0.41 ns (typical) and 0.64 ns (slow) after DONE rises (flow/report_delays.tcl on the logic's layout), so the system takes DOUT and DONE on a CLK edge, not on the edge of DONE.

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDDA, VDDD | 1.08 V | 1.20 V | 1.32 V |
| temperature | -40 C | 27 C | 105 C |
| VREFP | | 1.0 V | |
| CLK | | 200 MHz | |
| RST_N low, clock running | 8 cycles | | |
| RST_N low after supplies and reference come up | 3 us | | |

The input is fed from 50 ohm a side, the clock from 50 ohm with 100 ps edges, and VREFP from a 100 nF board capacitor through 1 nH and 0.5 ohm of bond, in every bench. The 3 us after power-up come from the power-up bench outside CI (`make powerup`, doc/crossings.md).

## Electrical characteristics

Each row gives its limit and the worst figure over the corners tt (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case passives), slow_hot (ss, 1.08 V, 105 C, worst-case passives) and fast (ff, 1.32 V, -40 C, best-case passives). Run A is the CI run of commit 4331e59 (`.ci/run`, which runs `signoff run signoff/comparator.toml` and `signoff run signoff/una_sarcode.toml` whole), and run C is `python3 flow/run_flow.py` on the same logic, whose figures the flow bench of run A repeats.

| characteristic | limit | figure | corner of the figure | source | run |
|---|---|---|---|---|---|
| ladder code error, 5 code centres, picked set, first conversion after reset | 1 LSB or less | 1 LSB | fast (0 at tt, slow and slow_hot) | extracted comparator | A, ladder |
| model against the transistor ladder | 0.5 LSB or less | 0 LSB | every corner | model and extracted comparator | A, ladder |
| input-referred thermal noise, kT/C and the comparator estimate without its reset noise | 0.30 LSB rms or less | 0.139 LSB | fast | model | A, model |
| SNDR at -0.5 dBFS near Nyquist, picked set | 57 dB or more | 60.5 dB | fast | model | A, model |
| SNDR at the slow corners, stretch | 59 dB or more | 60.6 dB | slow_hot | model | A, model |
| trim's tau against the transistor DAC's | 20% or less | 5.1% | slow | model and extracted comparator | A, model |
| tester's procedure at 1.08 V and 105 C on the whole ADC: ringing flags, our goal | 0 | 0 | tt, ss and ff dice | extracted comparator | A, trim_capture |
| same: procedure's tau against the rising whole-ADC step's, our goal | 20% or less | 3.4% | ss die | extracted comparator | A, trim_capture |
| DNL, 30 fixed mismatch seeds, unit sigma from the kit's cap_cmim statistics | 0.5 LSB or less | 0.29 LSB | tt, sample 24 | schematic cdac | A, mismatch |
| comparator input noise, estimate from .noise | 400 uV rms or less at slow_hot | 238.1 uV without reset noise | slow_hot | extracted | A, comparator |
| comparator input noise, stretch | 250 uV rms or less at slow_hot | 238.1 uV without reset noise, not shown met | slow_hot | extracted | A, comparator |
| supply current, picked set, reference excluded | 100 uA or less at tt | 87.8 uA | tt | extracted comparator | A, ladder |
| SNDR of 16 conversions, -0.5 dBFS at 7/16 fs, picked set | 57 dB or more at tt | 61.8 dB | tt | extracted comparator | A, sine |
| binary set at the slow corners, recorded | 57 dB, stretch | 60.4 dB | slow_hot (60.7 dB at slow) | model | A, model |
| logic setup and hold slack, 5% derate | 0 ns or more | 0.009 ns setup at slow | slow | flow layout | C |
| logic routing and antenna violations | 0 | 0 | | flow layout | C |
| logic testbench failures and unknown outputs after reset | 0 | 0 and 0 | | RTL | A, logic |
| logic current from the gate-level activity, our goal | 40 uA or less | 129.5 uA, not met | typical Liberty | flow layout | C |
| supply and logic current together, our goal | 100 uA or less | 217.3 uA, not met | tt | | A and C |
| reference current into VREFP, ladder's code centres 288 to 960, picked set | | 80.2 uA | slow_hot | extracted comparator | A, ladder |
| comparator offset sigma, 30 seeds | 0.9 mV or less, our goal | 1.33 mV, not met | tt | extracted | A |
| comparator clock to ready | 1.5 ns or less at slow, our goal | 2.18 ns, not met | slow | extracted | A |
| differential kick on the top plates at full scale | 0.5 mV or less, our goal | 0.80 mV, not met | fast | extracted | A |
| DAC half time constant | 1.25 ns or less | 0.31 ns | slow_hot | extracted comparator | A |
| mixed code step against first-order settling, 3 ns after the edge, our goal | 0.25 LSB or less | 0.185 LSB | slow | schematic | A, dac_mixed |
| sampler HD3 on the bottom plates at 7/16 fs | -70 dBc or less at slow | -99.0 dBc | slow | schematic | A |
| largest thin-oxide node pair in the DAC half | 1.32 V or less | 1.40 V, not met | fast | schematic | A |
| largest thick-oxide node pair in the DAC half | 3.3 V or less | 3.20 V | fast | schematic | A |

The README carries every row of our own, at every corner. The rows marked "not met" stand in signoff/pending with the passes made on them.

## Step sets

| TRIM | set | steps | derived for DAC tau | p(k) |
|---|---|---|---|---|
| 00 | C, the default of an unprogrammed part | 13 | 1.4 ns | 512 255 112 62 35 20 11 6 3 3 2 1 1 |
| 01 | B | 12 | 1.1 ns | 512 256 116 62 33 17 10 5 6 3 2 1 |
| 10 | A | 11 | 0.8 ns | 512 256 119 61 31 16 14 7 4 2 1 |
| 11 | binary | 10 | | 512 256 128 64 32 16 8 4 2 1 |

The sets are derived for 3 ns of settling a step and 10 ns before the first decision (doc/sar_logic.md). In run A the trim on the model picked the binary set at tt and fast and set A at slow and slow_hot.

## Frame

A frame is 40 cycles of CLK and never waits for the comparator. With M the number of steps of the selected set:

| frame cycle | phase |
|---|---|
| 0 to 36-M | tracking, drivers off, DONE high in cycle 0 with DOUT of the previous frame |
| 37-M | SAMPLE high, the top switch opens at the rising edge (sampling instant), tracking ends at the falling edge |
| 38-M, 39-M | drivers on at code 512 from the rising edge of 38-M |
| 40-M to 39 | one decision at each rising edge, M in all |

While RST_N is low the macro holds the conversion state: tracking off, the top switch closed, the drivers on at code 512 and the comparator clock stopped. The third rising edge of CLK after RST_N rises starts cycle 0 of a frame, and the first DONE comes at the end of that frame.

## Currents

| current | tt | slow | slow_hot | fast | run |
|---|---|---|---|---|---|
| VDDA plus VDDD over whole frames, picked set (uA) | 87.8 | 84.5 | 86.2 | 98.4 | A, ladder |
| VREFP over whole frames, ladder's code centres 288 to 960, picked set (uA) | 68.6 | 78.8 | 80.2 | 66.9 | A, ladder |
| logic, from the flow (uA) | 129.5 | | | | C |

Both transistor currents are the ladder's: the mean over the four whole frames from its first DONE to its last, which convert the centres of codes 288, 512, 736 and 960 in that order with the set that the trim picks at the corner (binary at tt and fast, A at slow and slow_hot). Each decision draws reference charge into the bottom plates that rise and into the NMOS gates of the drivers whose bits fall, whose NOR runs from VREFP, so the reference current follows the codes converted and the set: set C takes 13 decisions a frame against the binary set's 10. The reference figure includes the VCMT divider's standing current. No other input sequence or set was run on transistors, so the figures are not a bound. The supply current counts the transistors. The logic runs in d_cosim, which draws no current, so its current comes from the flow's layout with the gate-level activity of a few frames at 200 MHz (doc/sar_logic.md). The logic's input pins load the ADC's own stages with about 10 uA more at typical, which neither figure counts.

## Tester procedure

The trim is run at 1.08 V and 105 C, where the DAC is slowest for any process, so the set it picks holds over the whole range. It needs the DEC pin, DOUT and control of each CLK edge.

1. Hold RST_N low for 8 cycles with TRIM = 00 (set C), then release it.
2. Ramp the differential input from -512 to +512 LSB in steps of 1/16 LSB or finer, one conversion a step, and read every decision on DEC (decision k in the cycle after its edge) and every code.
3. Repeat the ramp with the cycle before decision 2 stretched to 20 ns, CLK high for its first 1.45 ns and low for the rest. This is the reference capture.
4. Repeat the ramp with that cycle at 5 ns, then shortened in 0.1 ns steps, with CLK high for its first 1.45 ns and low for the rest, so that the comparator resets at the same point of every capture, no later than the code reaches the plates. Stop when the residue below exceeds 64 LSB, or at 2.55 ns, the shortest cycle that the comparator handles at every corner (`make short-cycle`, doc/comparator.md). If fewer than three cycles leave a residue of 1 to 64 LSB, add cycles longer than 5 ns, up to 8 ns.
5. For each capture, take the conversions with decision 1 high and find the input where decision 2 turns, then the same for decision 1 low. Take each turn as the split of the ramp that misclassifies the fewest decisions. Half the difference between the reference capture's distance of the two turns and this capture's is the residue of decision 2 in LSB.
6. Fit ln(residue / p(2)) against the cycle length T with a straight line over the residues of 1 to 64 LSB. tau is minus the inverse slope, and the update time t_u is the intercept times tau.
7. Ringing check: if any residue is below -0.5 LSB (an overshoot), if the rms of the logs about the line exceeds 0.15, or if a longer cycle leaves a residue larger by 0.5 LSB, the die rings. Write no set, keep TRIM = 00, and reject the die or grade it by the plain conversion tests.
8. From the fewest steps up (binary, A, B), take the first set that meets its derivation rule at the fitted settling and whose ramp codes match set C's. The rule is checked at tau' = 3 ns tau / (5 ns - t_u): where the carried settling error e(k) exceeds 0.5 LSB, the redundancy q(k) must exceed it by three comparator noise sigmas of that set, and a step without redundancy may carry 0.25 LSB. The binary set has no redundancy, so all of its steps must carry 0.25 LSB or less. Codes match when every code transition of the set's ramp lies within 0.5 LSB of set C's. If no faster set passes, set C is kept.
9. Write the set to the TRIM pins, or to the register that drives them.

Pass criteria: a fitted tau (no ringing flag), and a set that meets both conditions of step 8, set C included.

Steps 4 to 7 and the rule of step 8 were run on the whole ADC on transistors at 1.08 V and 105 C for tt, ss and ff dice (bench trim_capture, run A). Each die converts the centres of codes 700 and 300 with set C, the cycle before decision 2 stretched to 20 ns, and each capture's residue is read from the top plates at its cycle length. No die is flagged, and the procedure's tau lies within 2.3, 3.4 and 2.5% of the tau fitted to the rising whole-ADC step:

| die at 1.08 V, 105 C | procedure's tau | update time t_u | rising step's tau | set written by the rule of step 8 |
|---|---|---|---|---|
| tt | 0.257 ns | 2.30 ns | 0.263 ns | binary |
| ss (slow_hot) | 0.303 ns | 2.75 ns | 0.314 ns | binary |
| ff | 0.215 ns | 1.96 ns | 0.220 ns | binary |

The ramp comparison with set C in step 8 was not run on transistors, because a ramp takes thousands of conversions, so the written set meets the derivation rule alone. With the binary set on every process, the ladder reads every level within 0 LSB at tt, slow and slow_hot and within 1 LSB at fast, where the model reads the same codes, and the supply current at tt is 87.8 uA (`make written-ladder`, commit 4331e59, doc/crossings.md). In run A the procedure on the model, with noise and a mismatch sample drawn from fixed seed 2026, fitted tau within 5.1% of the transistor DAC's at every corner (model rows above). The model's own captures stop at a more cautious shortest cycle, RDY plus its fall plus 0.2 ns (2.67 ns at tt, 4.19 ns at slow), because it takes the comparator timing bench's figures alone.

## Curves

DNL of the worst of the 30 mismatch samples (run A, mismatch):

![DNL](datasheet_dnl.png)

The model's spectrum at the picked set, tt and slow_hot (run A, model):

![spectrum](datasheet_spectrum.png)

The ladder's code errors on transistors and in the model at every corner (run A, ladder):

![ladder](datasheet_ladder.png)

The drawn comparator (doc/comparator_layout.md):

![comparator layout](comparator_layout.png)

The curves are made by tools/datasheet_plots.py (`make plots`) from the run folders of the same benches.
