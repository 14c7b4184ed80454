# DAC half

Each side of the converter has one DAC half (`dac_half` in ip/dac_half.spice). It samples the input on the bottom plates of a 1024-unit cap_cmim array, holds the charge on the top plate, and drives the bottom plates to VREFP or VREFN from the code. The subcircuit is structural. It places the bootstrap, the sampler, the array and eleven bit drivers, and adds the estimated wire loads (`Cwire_...`).

## Ports

| pin | level | function |
|---|---|---|
| VIN | 0 to VREFP | this side's input |
| TOP | about 0.3 to 1.3 V | top plate, to the comparator |
| C9 to C0 | VDD logic | code bits, bit i drives 2^i units |
| CT | VDD logic | termination unit (VSS on the P side, VDD on the N side) |
| TRACK, TRACKB | VDD logic | bottom switches closed while TRACK is high |
| TOPON, TOPONB | VDD logic | top plate held at VCMT while TOPON is high |
| DRVEN, DRVENB | VDD logic | drivers enabled while DRVEN is high, three-stated otherwise |
| CLKD | VDD logic, 200 MHz | pump clock of the bootstrap doubler, running in reset too |
| VCMT | 0.8 VREFP | top-plate reset level |
| VREFP, VREFN | 1.0 V, 0 V | reference |
| VDD, VSS | 1.08 to 1.32 V | supply |

TOPON falls first (the sampling instant), TRACK falls half a cycle later, and DRVEN rises at the next rising edge. DRVEN must be low for at least 0.2 ns before TRACK rises.

## Blocks

- **bootstrap** (ip/bootstrap.spice). A doubler pumped by CLKD charges the bootstrap capacitor (0.8 pF) to VDD2, about 2 VDD, while TRACK is low. During tracking the capacitor sits between VIN and the switch gates, so the gates see about 1.6 VDD above the input. The pump clocks are non-overlapping. The pump nodes are refilled through LV PMOS switches whose gates follow the pump node while it is lifted. An HV NMOS refill, as in the usual cross-coupled doubler, has a threshold of about 0.9 V at slow with 1.08 V of source bias and did not charge the capacitor within the reset time. Devices with a node pair above 1.32 V are HV.
- **sampler** (ip/sampler.spice). Eleven HV NMOS bottom switches (20 um for bit 9, scaled by weight down to bit 4, 0.5 um below) and the top switch, a transmission gate to VCMT whose 80 um PMOS carries it at slow. The top switch is sized against the tracking path, so that a full-scale input step at the start of tracking cannot lift the top plate above 1.32 V.
- **cdac** (ip/cdac.spice). Binary groups of two (cdac_u1 to cdac_u512), so that every unit is its own 1.8 x 1.8 um cap_cmim instance with its own mismatch draw. PLUS goes to TOP.
- **dac_driver** (ip/dac_driver.spice). A NAND and a NOR from VDD drive an output PMOS from VREFP and an output NMOS to VREFN. The enable is part of the gate logic, so a disabled driver holds its PMOS gate at VDD and its NMOS gate at VSS, and stays off for any bottom-plate voltage from 0 to VREFP. Bits 9 to 4 scale with weight (16 um PMOS and 5 um NMOS on bit 9), lower bits and the termination unit use minimum devices.

Estimated wire loads are 130 fF on the top plate (the comparator input comes on top of that), 20 fF on the boosted gate, 30 fF on VIN and 2 to 30 fF on the bottom plates.

## Testbenches

Every bench feeds the input from 50 ohm, the clock and control lines from 50 ohm with 100 ps edges, VREFP from a 100 nF board capacitor through 1 nH and 0.5 ohm with 200 pF of damped on-chip decoupling, and VCMT from 2 kohm with 20 pF. The comparator input is an ideal 20 fF load until its netlist is placed in the benches. The benches set `rshunt=1e12` because the pump nodes float at DC and the operating point does not converge without it.

| bench | what it does | figures |
|---|---|---|
| dac_tau | reset, tracking at VIN = 0.5 V, sampling, code 512, then 512 to 768 | step_mv, vgs_track_v, and from tools/tau_fit.py tau_fit_ns, overshoot_pct, fit_rms_mv |
| sampler_ron | first frame after reset with an input staircase from 0 to 1.0 V and test currents on bottom plates 9 and 3, then a second frame at 1.0 V | ron9_vinK_ohm, ron3_vinK_ohm, vgs_vinK_v, rc9_max_ns, rc3_max_ns, vgs_min_v, gate_max, pair_..._v, lv_pair_max_v, hv_pair_max_v |
| dac_topplate | full scale with the common mode moved by 0.1 V at code 512, then a full-scale input step at the start of tracking in both directions | top_fs_low_v, top_fs_high_v, kick_up_peak_v, kick_down_min_v, top_max_v, top_min_v |

tools/tau_fit.py finds the code edge in the capture, skips the first 0.5 ns, and fits `v = final + a exp(-t/tau)` over the next 3.5 ns. It refuses to fit if the top plate overshoots its settled value by more than 1% of the step, and it fails on a missing, empty, truncated, garbled or unordered capture. The settling is not exactly first order, because the output PMOS starts in saturation, so the fitted tau depends on the window.

The pair figures are the largest range between the highest and lowest terminal of each device over the run. For the check we compare LV devices with 1.32 V and HV devices with 3.3 V.

## Results

Schematic with estimated wire loads, 20 ps time step.

| figure | tt | slow | slow_hot | fast | budget |
|---|---|---|---|---|---|
| DAC tau, 512 to 768, fitted (ns) | 0.43 | 0.64 | 0.63 | 0.26 | 1.25 or less at slow_hot |
| switch VGS at VIN = 0.5 V, first frame (V) | 1.85 | 1.68 | 1.67 | 1.96 | |
| switch VGS at VIN = 1.0 V, first frame (V) | | 1.67 | 1.66 | 1.95 | 1.6 or more |
| bit 9 Ron at VIN = 1.0 V (ohm) | | 137 | 251 | 87 | |
| bit 9 Ron C at VIN = 1.0 V (ns) | | 0.40 | 0.72 | 0.21 | 0.5 or less at slow |
| highest boosted gate (V) | | 2.70 | 2.67 | 2.96 | 3.3 or less |
| largest HV node pair (V) | | 2.87 | 2.85 | 3.13 | 3.3 or less |
| largest LV node pair (V) | | 1.29 | 1.25 | 1.52 | 1.32 or less |
| top plate at full scale, common mode moved by 0.1 V (V) | | | | 0.29 to 1.28 | 0 to 1.32 |
| top-plate peak on a 1 V input step at tracking start (V) | | | | 0.99 up, 0.56 down | 1.32 or less |

One 200 ns transient of a DAC half at tt takes 42 s of CPU with the 1024 units and 33 s with one capacitor a bit, so the transistors dominate.

## Open points

- LV devices see up to 1.52 V at fast. The refill PMOS of the doubler sees 1.44 V while its pump node falls before its gate follows, and the internal node of the termination driver's NAND stack dips below VSS when DRVEN falls. A delayed refill phase removed the first case but cut the switch VGS at slow to 1.27 V, so it was not kept.
- Bit 9 Ron C is 0.72 ns at slow_hot, above the 0.5 ns that holds at slow. The sampler distortion bench at 7/16 fs has not been written, so the HD3 budget of -70 dBc is not yet shown.
- The turn-off of the bootstrap discharges part of the bootstrap capacitor, because the gate pull-down fights the PMOS that connects the capacitor to the gate until the gate has fallen by a threshold. The doubler refills it before the next frame, at the cost of supply current.
- A full-scale input step at the start of tracking moves VCMT by about 0.16 V with 20 pF of decoupling, more than the top switch does, and VCMT then recovers with 2 kohm times 20 pF. The top plates of both sides share VCMT, so the two kicks largely cancel at the top level.
