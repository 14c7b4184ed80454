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

The whole-ADC, model and flow figures below come from `signoff sim signoff/una_sarcode.toml BENCH --corner CORNER` on commit 5cd8e08, one bench and one corner at a time on this 8-core machine, and the flow's from `python3 flow/run_flow.py` on the same logic. The comparator and block figures come from the same command on commit 4f6aa61, since when those blocks and their decks have not changed, and the rows of benches that hold no comparator (break-before-make, the VCMT divider, the reference decoupling) from the CI run of commit 2570ade. `.ci/run` runs every bench at the same corners with the same seeds. The analog blocks are simulated on transistors in ngspice, with the logic in Verilator through d_cosim in every whole-ADC figure. The comparator is drawn, and every figure that includes it, the whole ADC's too, comes from its extracted layout (netlist column "extracted comparator"); the other blocks are simulated from their schematics with estimated wire loads. Model figures come from the Python model with its parameters from block simulations at the same corner (doc/model.md).

| figure | limit | tt | slow | slow_hot | fast | netlist |
|---|---|---|---|---|---|---|
| set picked by the trim on the model (steps) | | A (11) | B (12) | B (12) | binary (10) | model, from extracted blocks |
| ladder code error, picked set, first conversion after reset counted (LSB) | 1 or less | 1 | 1 | 1 | 1 | extracted comparator |
| model against the transistor ladder, largest difference (LSB) | 0.5 or less | 0 | 1, unmet | 1, unmet | 0 | model and extracted comparator |
| supply current, VDDA plus VDDD, reference excluded, picked set (uA) | 100 or less at tt | 88.4 | 83.6 | 84.9 | 90.9 | extracted comparator |
| logic current from the flow's gate-level activity (uA) | 40 or less, our goal | 129.5, unmet | | | | flow layout, typical Liberty |
| supply and logic current together (uA) | 100 or less, our goal | 217.9, unmet | | | | |
| reference current into VREFP over whole frames (uA) | | 55.2 | 56.7 | 57.2 | 51.7 | extracted comparator |
| VCMT against 0.8 VREFP at the first sampling instant (mV) | 2 or less | 0.12 | 0.18 | 0.19 | 0.08 | extracted comparator |
| SNDR, 16 conversions, -0.5 dBFS at 7/16 fs, sine fit, picked set (dB) | 57 or more at tt | 60.7 | | | | extracted comparator |
| input-referred thermal noise (LSB rms) | 0.30 or less | 0.125 | 0.118 | 0.135 | 0.139 | model |
| SNDR, 4096 conversions, -0.5 dBFS near Nyquist, picked set (dB) | 57 or more (stretch 59 at slow) | 60.6 | 60.2 | 60.2 | 60.5 | model |
| SNDR of the binary set, same record (dB) | recorded at slow (stretch 57) | 60.6 | 45.2 | 46.3 | 60.5 | model |
| trim's tau against the transistor DAC's (%) | 20 or less | 1.1 | 0.5 | 0.9 | 1.6 | model and extracted comparator |
| DNL over 30 mismatch samples, worst set (LSB) | 0.5 or less | 0.29 worst sample | | | | schematic cdac |
| comparator input noise, estimate from .noise (uV rms) | 400 or less at slow_hot (stretch 250) | | | 238.1 | | extracted, `signoff run signoff/comparator.toml` |
| comparator input noise, estimate from .noise (uV rms) | 300 or less | 220 | 210 | 238 | 244 | extracted comparator |
| comparator offset sigma, 30 seeds (mV) | 0.9 or less | 1.33, unmet | | | | extracted comparator |
| comparator preamplifier gain when the latch fires | 10 or more | 2.02, unmet | 1.63, unmet | 1.76, unmet | 2.00, unmet | extracted comparator |
| comparator decision for 1 mV (ns) | 0.6 or less at slow | | 1.33, unmet | 1.25, unmet | | extracted comparator |
| comparator current, 13 decisions a frame (uA) | 20 or less at tt | 44.9, unmet | | | | extracted comparator |
| differential kick on the DAC top plates at full scale (mV) | 0.5 or less | 1.64, unmet | 1.20, unmet | 1.21, unmet | 1.62, unmet | extracted comparator |
| comparator clock to ready (ns) | 1.5 or less at slow | | 2.18, unmet | 2.17, unmet | | extracted comparator |
| DEC settled ahead of RDY (ns) | 0.25 or more (0.45 at slow) | 0.52 | 0.80 | 0.85 | 0.33 | extracted comparator |
| wrong 1 mV decisions after 0.4 V ones | 0 | 0 | 2, unmet | 1, unmet | 0 | extracted comparator |
| DAC half time constant (ns) | 1.25 or less | 0.44 | 0.66 | 0.66 | 0.27 | extracted comparator |
| switch gate drive from the first frame after reset (V) | 1.6 or more | | 1.70 | 1.60 | | extracted comparator |
| MSB switch Ron times C at VIN = 1.0 V (ns) | 0.5 or less at slow | | 0.38 | | | extracted comparator |
| largest thin-oxide node pair in the DAC half (V) | 1.32 or less | | | | 1.40, unmet | extracted comparator |
| largest thick-oxide node pair in the DAC half (V) | 3.3 or less | | | | 3.28 | extracted comparator |
| highest top plate, full scale and full-scale steps (V) | 1.32 or less | | | | 1.28 | extracted comparator |
| sampler HD3 held on the bottom plates (dBc) | -70 or less at slow | | -101.3 | | | extracted comparator |
| break-before-make gap, drive enable to tracking (ns) | 0.2 or more | 0.80 | 1.01 | 1.24 | 0.54 | schematic |
| VCMT against 0.8 VREFP, divider alone (mV) | 20 or less | 0.0003 | 0.0003 | 0.0003 | 0.0003 | schematic |
| reference decoupling and its Q against 1 nH | 200 pF or more, Q of 1 or less | 213 pF, 0.71 | 208 pF, 0.80 | 202 pF, 0.55 | 223 pF, 0.92 | schematic |
| comparator layout: DRC, LVS, area | clean, match | clean, match, 3944 um2 | | | | drawn, `signoff run signoff/comparator.toml` |
| LU.b tie distance and wide-metal spacing violations, our own check | 20 um or less, 0 | 7.68 um, 0 | | | | drawn |
| logic testbench failures, unknown outputs after reset | 0 | 0, 0 | | | | RTL |
| logic flow: routing and antenna violations | 0 | 0 | | | | flow layout |
| logic setup and hold slack with a 5% derate (ns) | 0 or more | | 0.009, 0.124 | | 0.061, 0.050 | flow layout, slow and fast Liberty |

The four planted faults (a capacitor bit built from the wrong unit group, clkgen's track request held off ahead of its delay line, the logic's step decode one index short, and the comparator's supply tracks widened past 0.39 um at the same pitch) are each caught by the fault check of `signoff run signoff/una_sarcode.toml`. The crossings of the ranges and the power-up from zero were run outside CI and are in doc/crossings.md: after power-up, RST_N must stay low for 3 us while VCMT charges.

One whole-ADC conversion takes about 103 s of CPU at tt on one thread of this 8-core machine (the ladder took 545 s for its 1060 ns, which hold 5.3 frames, `signoff sim ladder --corner tt` with the extracted comparator at commit 4f6aa61), against the 60 s aimed for. Every whole-ADC deck gives the transient a largest step of 200 ps and starts from the operating point in reset. The ladder and the sine bench simulate the blocks and run the trim on the model first, because benches share no results, and the sine bench runs its 16 conversions as four runs of four, each from reset, in parallel.

Every figure above that is unmet stands in signoff/pending with its reason, and CI prints that list at the end of every run. The datasheet is doc/datasheet.md.

No release is cut while signoff/pending holds a row. `signoff run signoff/comparator.toml --release` ends SIGNOFF PASS (commit b405958). `signoff run signoff/una_sarcode.toml --release` was started on the same commit and stopped after its lock check, before its benches, to leave the machine to the CI run. Under the release bars every open item fails, and signoff/pending holds model_agreement at slow and slow_hot, the comparator's budgets, lv_node_pairs and the goal on supply and logic current.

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

Three runs lie outside CI. Their results are in doc/crossings.md and doc/comparator.md: `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, `make powerup` starts the whole ADC from 0 V, and `make short-cycle` runs the comparator with the trim's shortened cycle at the four corners.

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
