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

Every figure below comes from the schematic with estimated wire loads, in ngspice, at the corner named. Nothing is extracted yet, and the Python model is not built yet. The run that made each figure is named beside it.

RESULTS_TABLE

The specification's rows that are not met or not built yet are listed, with their reasons, in signoff/pending, which CI prints at the end of every run.

## Step sets

| TRIM | set | steps | derived for DAC tau | p(k) |
|---|---|---|---|---|
| 00 | C (unprogrammed part) | 13 | 1.25 ns | 512 255 116 63 35 19 10 6 3 1 1 1 1 |
| 01 | B | 12 | 1.1 ns | 512 256 118 63 33 18 10 5 4 2 1 1 |
| 10 | A | 11 | 0.8 ns | 512 256 121 62 32 16 12 6 3 2 1 |
| 11 | binary | 10 | | 512 256 128 64 32 16 8 4 2 1 |

Set C cannot be derived at 1.4 ns under the derivation rule (doc/sar_logic.md gives the reason), so it is derived at 1.25 ns. Until the trim procedure exists, every bench runs set B.

## Ports

| pin | direction | function |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic 1.2 V, ground |
| VREFP, VREFN | reference | 1.0 V and 0 V |
| INP, INN | analog in | differential input, each 0 to VREFP |
| CLK | in | 200 MHz |
| RST_N | in | asynchronous assertion, released on CLK, active low; hold it for 8 clock cycles with the clock running |
| TRIM1, TRIM0 | in | set select, static, read at frame cycle 0 |
| DOUT9 to DOUT0 | out | code, valid while DONE is high |
| DONE | out | one cycle per conversion |
| SAMPLE | out | high during the sampling cycle |
| DEC | out | decision of the current step, valid one cycle after each decision edge |

## Use

The project needs these tools on PATH: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. The kit is read from `$PDK_ROOT/ihp-sg13g2`.

One conversion at the typical corner (the five-level ladder, which converts from reset):

    make conversion CORNER=tt

The tests (the project's own tests, the whole sign-off run, then the open items):

    make check

`.ci/run` installs what is missing and runs `make check`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending with its reason.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level ip/una_sarcode.spice |
| rtl/ | sar_logic.sv, its clock gate, the generated package of step sets and the d_cosim wrapper |
| model/ | sets.py, which derives the step sets and writes rtl/sar_sets_pkg.sv |
| benches/ | ngspice decks of the benches |
| tb/ | the logic testbenches and their runner |
| tools/ | measurement and run scripts, and the gm/ID sizing sweep (`make sizing`, into build/sizing/) |
| tests/ | pytest tests of the measurement scripts, the sets and the logic |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | block notes, the design review and the design failures |
