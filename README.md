# una-sarcode

una-sarcode is a differential 10-bit, 5 MS/s SAR ADC hard macro on IHP SG13G2 for the analog inputs of a microcontroller. It converts a 2 V differential full scale (VREFP = 1.0 V) from a 200 MHz clock, one decision a cycle and 40 cycles a conversion, on a 1.2 V supply (1.08 to 1.32 V) from -40 to 105 C. Its search is the generalized non-binary redundant search: decision k moves the DAC by p(k), and wrong early decisions from incomplete settling or comparator noise are corrected by the redundancy of the later steps. One of four step sets is picked at production test by a 2-bit trim, so slow dice still convert at full rate and fast dice take fewer steps.

Every analog block is hand-written SPICE on the kit's devices and runs on transistors in ngspice, and the SAR logic is SystemVerilog that runs in the same simulation through d_cosim and Verilator.

```
INP -> [bootstrap P] -> [sampler P] -> [cdac P] -> top P --+
                        [dac_driver P] <- CODE             +-> [comparator] -> DEC, RDY -> [sar_logic] -> DOUT, DONE, DEC, SAMPLE
INN -> [bootstrap N] -> [sampler N] -> [cdac N] -> top N --+                                   |
CLK -> [clkgen] -> CLKC, TRACK, TOP, DRV_EN, pump clock  <-------------------------------- CODE, CMP_EN, TRACK, TOP, DRV_EN
VREFP -> [refcap]       VREFP -> [vcm] -> VCMT (top-plate level)
```

## Results

Every figure below comes from the CI run of commit 4331e59 (`.ci/run` on a fresh clone with PATH at /usr/local/bin:/usr/bin:/bin and an empty HOME, on this 8-core machine, nothing else running), which runs every bench at the corners shown with fixed seeds. The analog blocks are simulated on transistors in ngspice, with the logic in Verilator through d_cosim in every whole-ADC figure. The comparator is drawn, and every figure that includes it, the whole ADC's too, comes from its extracted layout (netlist column "extracted comparator"); the other blocks are simulated from their schematics with estimated wire loads. Model figures come from the Python model with its parameters from block simulations at the same corner (doc/model.md).

| figure | limit | tt | slow | slow_hot | fast | netlist |
|---|---|---|---|---|---|---|
| set picked by the trim on the model (steps) | | binary (10) | A (11) | A (11) | binary (10) | model, from extracted blocks |
| ladder code error, picked set, first conversion after reset counted (LSB) | 1 or less | 0 | 0 | 0 | 1 | extracted comparator |
| model against the transistor ladder, largest difference (LSB) | 0.5 or less | 0 | 0 | 0 | 0 | model and extracted comparator |
| top-plate residue before the last four decisions, transistors against the model (LSB) | 0.25 or less, our own | 0.087 | 0.069 | 0.101 | 0.094 | model and extracted comparator |
| supply current, VDDA plus VDDD, reference excluded, picked set (uA) | 100 or less at tt | 87.8 | 84.5 | 86.2 | 98.4 | extracted comparator |
| logic current from the flow's gate-level activity (uA) | 40 or less, our goal | 129.5, unmet | | | | flow layout, typical Liberty |
| supply and logic current together (uA) | 100 or less, our goal | 217.3, unmet | | | | |
| reference current into VREFP over whole frames, ladder's code centres 288 to 960, picked set (uA) | | 68.6 | 78.8 | 80.2 | 66.9 | extracted comparator |
| VCMT against 0.8 VREFP at the first sampling instant (mV) | 2 or less | 0.14 | 0.23 | 0.23 | 0.10 | extracted comparator |
| SNDR, 16 conversions, -0.5 dBFS at 7/16 fs, sine fit, picked set (dB) | 57 or more at tt | 61.8 | | | | extracted comparator |
| input-referred thermal noise (LSB rms) | 0.30 or less | 0.125 | 0.118 | 0.135 | 0.139 | model |
| SNDR, 4096 conversions, -0.5 dBFS near Nyquist, picked set (dB) | 57 or more (stretch 59 at slow) | 60.7 | 60.7 | 60.6 | 60.5 | model |
| SNDR of the binary set, same record (dB) | recorded at slow (stretch 57) | 60.6 | 60.7 | 60.4 | 60.5 | model |
| trim's tau against the transistor DAC's (%) | 20 or less | 4.1 | 5.1 | 3.8 | 0.6 | model and extracted comparator |
| tester's procedure on the whole ADC at 1.08 V and 105 C: ringing flags of step 7 | 0, our own | 0 | | 0 | 0 | extracted comparator |
| same: procedure's tau against the rising whole-ADC step's (%) | 20 or less, our own | 2.3 | | 3.4 | 2.5 | extracted comparator |
| same: set written (steps) | | binary (10) | | binary (10) | binary (10) | extracted comparator |
| DNL over 30 mismatch samples, worst set (LSB) | 0.5 or less | 0.29 worst sample | | | | schematic cdac |
| comparator input noise, estimate from .noise without reset noise (uV rms) | 400 or less at slow_hot (stretch 250) | | | 238.1, stretch not shown met | | extracted, `signoff run signoff/comparator.toml` |
| comparator input noise, estimate from .noise without reset noise (uV rms) | 300 or less | 220 | 210 | 238 | 244 | extracted comparator |
| comparator offset sigma, 30 seeds (mV) | 0.9 or less | 1.33, unmet | | | | extracted comparator |
| comparator preamplifier gain when the latch fires | 10 or more | 2.02, unmet | 1.63, unmet | 1.76, unmet | 2.00, unmet | extracted comparator |
| comparator decision for 1 mV (ns) | 0.6 or less at slow | | 1.33, unmet | 1.25, unmet | | extracted comparator |
| comparator current, 13 decisions a frame (uA) | 20 or less at tt | 44.9, unmet | | | | extracted comparator |
| differential kick on the DAC top plates at full scale (mV) | 0.5 or less | 0.71, unmet | 0.60, unmet | 0.61, unmet | 0.80, unmet | extracted comparator |
| comparator clock to ready (ns) | 1.5 or less at slow | | 2.18, unmet | 2.17, unmet | | extracted comparator |
| DEC settled ahead of RDY (ns) | 0.25 or more (0.45 at slow) | 0.52 | 0.79 | 0.85 | 0.33 | extracted comparator |
| wrong 1 mV decisions after 0.4 V ones | 0 | 0 | 2, unmet | 1, unmet | 0 | extracted comparator |
| DAC half time constant (ns) | 1.25 or less | 0.25 | 0.30 | 0.31 | 0.20 | extracted comparator |
| mixed code step against first-order settling, 3 ns after the edge (LSB) | 0.25 or less, our own | 0.044 | 0.185 | 0.045 | 0.162 | schematic |
| overshoot of the single-bit step (%) | 1 or less, our own | 0.013 | 0.008 | 0.012 | 0.085 | schematic |
| switch gate drive from the first frame after reset (V) | 1.6 or more | | 1.70 | 1.602 | | schematic |
| MSB switch Ron times C at VIN = 1.0 V, plate with its ground capacitance (ns) | 0.5 or less at slow | | 0.47 | | | schematic |
| largest thin-oxide node pair in the DAC half (V) | 1.32 or less | | | | 1.396, unmet | schematic |
| largest thick-oxide node pair in the DAC half (V) | 3.3 or less | | | | 3.20 | schematic |
| highest top plate, full scale and full-scale steps (V) | 1.32 or less | | | | 1.28 | schematic |
| sampler HD3 held on the bottom plates (dBc) | -70 or less at slow | | -99.0 | | | schematic |
| break-before-make gap, drive enable to tracking (ns) | 0.2 or more | 0.85 | 1.10 | 1.33 | 0.57 | schematic |
| VCMT against 0.8 VREFP, divider alone (mV) | 20 or less | 0.0003 | 0.0003 | 0.0003 | 0.0003 | schematic |
| reference decoupling and its Q against 1 nH | 200 pF or more, Q of 1 or less | 213 pF, 0.49 | 208 pF, 0.55 | 202 pF, 0.37 | 223 pF, 0.65 | schematic |
| comparator layout: DRC, LVS, area | clean, match | clean, match, 3944 um2 | | | | drawn, `signoff run signoff/comparator.toml` |
| LU.b tie distance and wide-metal spacing violations, our own check | 20 um or less, 0 | 7.68 um, 0 | | | | drawn |
| logic testbench failures, unknown outputs after reset | 0 | 0, 0 | | | | RTL |
| logic flow: routing and antenna violations | 0 | 0 | | | | flow layout |
| logic setup and hold slack with a 5% derate (ns) | 0 or more | | 0.009, 0.124 | | 0.061, 0.050 | flow layout, slow and fast Liberty |

The four planted faults (a capacitor bit built from the wrong unit group, clkgen's track request held off ahead of its delay line, the logic's step decode one index short, and the comparator's supply tracks widened past 0.39 um at the same pitch) are each caught by the fault check of `signoff run signoff/una_sarcode.toml`. The crossings of the ranges and the power-up from zero were run outside CI and are in doc/crossings.md: after power-up, RST_N must stay low for 3 us while VCMT charges.

The one ladder error is at fast, where four of the five levels fall on a decision: the fast corner's comparator threshold in the DAC's load is -0.80 to -0.90 mV, about -0.45 LSB at the input, which puts the code-centre levels within a few hundredths of an LSB of their transitions. The level at the centre of 960 reads 961, and the model reads the same code as the transistors at all five levels.

## Run time

The CI run of commit 4331e59 took 37.5 minutes, against the 30 minutes aimed for, with 1.8 minutes of pytest, and the run of commit 982c50e, whose figures are the same to the last digit, 33.9 minutes. The first spent 246 minutes of CPU, so the 8 cores were busy for most of it. The sign-off runs one bench a core less one (`make check` sets `-j`), every bench holds one simulation at a time except the sine bench, which runs two, and the flow runs on one core, so no more simulations run at once than there are cores. The last run with three more whole-ADC ladders beside it was of commit 74a65f1, before the present drivers (43.4 minutes, same verdicts, every bench within half its limit but the sine bench, whose limit then went from 75 to 90 minutes). The longest wall time of a single run of each bench in the run of commit 4331e59, against its time limit:

| bench | runs | wall time (min) | limit (min) |
|---|---|---|---|
| sine | 1 | 29.9 | 90 |
| ladder | 4 | 22.5 | 60 |
| model | 4 | 10.6 | 40 |
| trim_capture | 3 | 5.4 | 15 |
| sampler_ron | 3 | 3.5 | 30 |
| sampler_hd3 | 1 | 3.2 | 30 |
| flow | 1 | 1.9 | 30 |
| dac_mixed | 4 | 1.5 | 20 |
| dac_topplate | 1 | 1.0 | 30 |
| dac_tau, comparator_recovery, comparator_kick, comparator_timing, comparator_offset, comparator_noise | 4 to 30 | 0.8 or less | 20 or 30 |
| clkgen_bbm, logic, mismatch, refcap_q, vcm_level, rule_check | 1 to 30 | 0.2 or less | 20 or 30 |

The ladder's deck at tt, run again alone from that run's folder, takes 683 s of CPU for 1060 ns on one thread, about 129 s a conversion against the 60 s aimed for (signoff/pending, conversion_cpu). The comparator_offset deck takes a largest step of 50 ps, which gives every seed's offset within 0.05 mV of a 5 ps step in a quarter of the CPU time, and the threshold search behind the model takes about half the CPU of the ramps it replaced.

Every figure above that is unmet stands in signoff/pending with its reason, and CI prints that list at the end of every run. The datasheet is doc/datasheet.md.

No release is cut while signoff/pending holds a row. `signoff run signoff/comparator.toml` ends SIGNOFF PASS in every CI run; `--release` was not run on this commit.

## Step sets

| TRIM | set | steps | derived for DAC tau | p(k) |
|---|---|---|---|---|
| 00 | C (unprogrammed part) | 13 | 1.4 ns | 512 255 112 62 35 20 11 6 3 3 2 1 1 |
| 01 | B | 12 | 1.1 ns | 512 256 116 62 33 17 10 5 6 3 2 1 |
| 10 | A | 11 | 0.8 ns | 512 256 119 61 31 16 14 7 4 2 1 |
| 11 | binary | 10 | | 512 256 128 64 32 16 8 4 2 1 |

A step with no redundancy may carry 0.25 LSB of settling error, and each set takes the comparator noise of the corners where it is used (doc/sar_logic.md). The trim procedure picks the set of each die (doc/model.md and the tester procedure in doc/datasheet.md).

## Ports

| pin | direction | function |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic 1.2 V, ground |
| VREFP, VREFN | reference | 1.0 V and 0 V |
| INP, INN | analog in | differential input, each 0 to VREFP |
| CLK | in | 200 MHz |
| RST_N | in | asynchronous assertion, released on CLK, active low; hold it for 8 clock cycles with the clock running, and for 3 us after the supplies and the reference come up |
| TRIM1, TRIM0 | in | set select, static, read at frame cycle 0 |
| DOUT9 to DOUT0 | out | code, valid while DONE is high |
| DONE | out | one cycle per conversion |
| SAMPLE | out | high during the sampling cycle |
| DEC | out | decision k from its RDY to the next one; the frame's last decision until the edge into cycle 0 |

## Use

The project needs these tools on PATH: ngspice 45 with d_cosim, Verilator, Icarus Verilog, KLayout, Magic and Netgen, OpenROAD with its flow scripts in `$FLOW_HOME` and OpenSTA, Python 3 with its venv module, and `signoff`, the project's sign-off command. The kit is read from `$PDK_ROOT/ihp-sg13g2`, and the layout generator runs with `$PYTHON_EXE` where it is set.

The Python packages (numpy, pytest, gdstk and the klayout module) go into a virtual environment under build/, because a distribution's python3 refuses installs into the system. Every command below runs with that environment first on PATH:

    make venv
    export PATH="$PWD/build/venv/bin:$PATH"

One conversion at the typical corner (the five-level ladder, which converts from reset):

    make conversion CORNER=tt

The drawn comparator into build/gds/, and its picture into doc/:

    make layout
    make render

The tests (the project's own tests, the whole sign-off run of the comparator's and the macro's configurations, then the open items):

    make check

`.ci/run` installs what is missing, makes the virtual environment and runs `make check` from it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending with its reason.

Four runs lie outside CI. Their results are in doc/crossings.md and doc/comparator.md: `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, `make powerup` starts the whole ADC from 0 V, `make short-cycle` runs the comparator with the trim's shortened cycle at the four corners, and `make written-ladder` runs the ladder at the four corners with the set that the tester's procedure writes on each process.

The logic's stock OpenROAD flow, and the figures it prints as the flow bench:

    make flow

The datasheet's curves, from the run folders of `make signoff` (needs matplotlib):

    make plots

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level ip/una_sarcode.spice |
| rtl/ | sar_logic.sv, its clock gate and ripple stage, the generated package of step sets and the d_cosim wrapper |
| model/ | sets.py, which derives the step sets and writes rtl/sar_sets_pkg.sv; converter.py, the static DAC and redundant search; adc.py, the converter with settling, noise, threshold and mismatch; trim.py, the trim procedure; blocks.py, the block simulations that give the model its parameters; bench.py and ladder.py, the model and ladder benches; mismatch.py, the mismatch bench |
| flow/ | the stock OpenROAD flow of the logic, its constraints, and the script that judges its timing, violations and power |
| layout/ | the comparator's layout generator and its picture renderer |
| benches/ | ngspice decks of the benches, and the configuration of the runs outside CI |
| tb/ | the logic testbenches and their runner |
| tools/ | measurement and run scripts, our own rule check of the drawn layout, and the gm/ID sizing sweep (`make sizing`, into build/sizing/) |
| tests/ | pytest tests of the measurement scripts, the model, the rule check, the layout generator and the logic; tests/cases/ holds their inputs and tests/faults/ the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| doc/ | block notes, the layout note and picture, the crossings, the design review and the design failures |
