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
| CLKD | VDD logic, 200 MHz | pump clock of the bootstrap doubler, running only while TRACK is low (reset and hold) |
| VCMT | 0.8 VREFP | top-plate reset level |
| VREFP, VREFN | 1.0 V, 0 V | reference |
| VDD, VSS | 1.08 to 1.32 V | supply |

TOPON falls first (the sampling instant), TRACK falls half a cycle later, and DRVEN rises at the next rising edge. DRVEN must be low for at least 0.2 ns before TRACK rises.

## Blocks

- **bootstrap** (ip/bootstrap.spice). A clocked doubler charges the bootstrap capacitor (0.8 pF) to VDD2, about 2 VDD, while TRACK is low. During tracking the capacitor sits between VIN and the switch gates, so the gates see about 1.6 VDD above the input.
  - CLKD is gated at the top level, so the pump runs only in reset and in the hold cycles. In steady state it only has to replace the charge that the switch gates take each frame, so every pump device is small.
  - The pump capacitors (0.4 pF each) are driven by cross-coupled NANDs, whose outputs are never low together. Each transfer switch is gated by the other pump node, so it is off whenever its own node is not lifted, and VDD2 never shares charge back into a pump node.
  - The pump nodes are refilled by LV PMOS switches. Their gates follow the pump node through an HV inverter, which pulls them to VSS only while a refill enable (a NOR of CLKD and the own phase) is high. A three-gate delay line in front of the NANDs makes each enable fall before its pump node is lifted. An HV NMOS refill needs about 1 V of threshold at slow and never reached VDD within the reset cycles.
  - At turn-off the gate pull-down is four times the switch from the capacitor to the gate, so the gate falls away from the capacitor at once and the capacitor keeps its charge. The gate of that switch is pulled low through a cascode, so the TRACK edge cannot kick it below VSS.
- **sampler** (ip/sampler.spice). Eleven HV NMOS bottom switches (20 um for bit 9, scaled by weight down to bit 4, 0.5 um below) and the top switch, a transmission gate to VCMT whose 80 um PMOS carries it at slow. The top switch is sized against the tracking path, so that a full-scale input step at the start of tracking cannot lift the top plate above 1.32 V.
- **cdac** (ip/cdac.spice). Binary groups of two (cdac_u1 to cdac_u512), so that every unit is its own 1.8 x 1.8 um cap_cmim instance with its own mismatch draw. PLUS goes to TOP.
- **dac_driver** (ip/dac_driver.spice). Bits 9 to 4 use `dac_driver`, where a NAND and a NOR from VDD drive an output PMOS from VREFP and an output NMOS to VREFN. The enable is part of the gate logic, so a disabled driver holds its PMOS gate at VDD and its NMOS gate at VSS, and stays off for any bottom-plate voltage from 0 to VREFP. These scale with weight (16 um PMOS and 5 um NMOS on bit 9). Bits 3 to 0 and the termination unit use `dac_driver_lsb`, a six-device three-state stage (an input inverter, then a stacked pair on each side with the enable devices next to the output).

Estimated wire loads are 130 fF on the top plate (the comparator input comes on top of that), 20 fF on the boosted gate, 30 fF on VIN and 2 to 30 fF on the bottom plates.

## Testbenches

Every bench feeds the input from 50 ohm, the clock and control lines from 50 ohm with 100 ps edges, VREFP from a 100 nF board capacitor through 1 nH and 0.5 ohm with 200 pF of damped on-chip decoupling, and VCMT from 2 kohm with 20 pF. CLKD comes from the kit's sg13g2_and2_1 of CLK and TRACKB on its own supply, as from the top level's clock gate. DRVEN falls 0.3 ns after a rising clock edge and TRACK rises 0.6 ns later, which cuts the last pump pulse before tracking to about 1 ns. The comparator input is an ideal 20 fF load until its netlist is placed in the benches. The benches set `rshunt=1e12` because the pump nodes float at DC and the operating point does not converge without it.

| bench | what it does | figures |
|---|---|---|
| dac_tau | reset, tracking at VIN = 0.5 V, sampling, code 512, then 512 to 768 | step_mv, vgs_track_v, and from tools/tau_fit.py tau_fit_ns, overshoot_pct, fit_rms_mv |
| sampler_ron | first frame after reset with an input staircase from 0 to 1.0 V and test currents on bottom plates 9 and 3, then a second frame at 1.0 V | ron9_vinK_ohm, ron3_vinK_ohm, vgs_vinK_v, rc9_max_ns, rc3_max_ns, vgs_min_v, gate_max, pair_..._v, lv_pair_max_v, hv_pair_max_v, lv_pair_run_max_v, hv_pair_run_max_v |
| sampler_hd3 | both halves track a -0.5 dBFS differential sine at 2.1875 MHz after reset, the weighted bottom-plate voltage of each array is written out | from tools/sampler_hd3.py hd3_dbc, held_amplitude_v, input_hd3_dbc |
| dac_supply | nine reset cycles, then four 200 ns frames with 16 hold cycles (13 steps) at code 512 | idd_ua over frames 3 and 4, vgs_frame1_v, vgs_frame4_v |
| dac_topplate | full scale with the common mode moved by 0.1 V at code 512, then a full-scale input step at the start of tracking in both directions | top_fs_low_v, top_fs_high_v, kick_up_peak_v, kick_down_min_v, top_max_v, top_min_v |

tools/tau_fit.py finds the code edge in the capture, skips the first 0.5 ns, and fits `v = final + a exp(-t/tau)` over the next 3.5 ns. It refuses to fit if the top plate overshoots its settled value by more than 1% of the step, and it fails on a missing, empty, truncated, garbled or unordered capture. The settling is not exactly first order, because the output PMOS starts in saturation, so the fitted tau depends on the window.

The tracking of the sampler_hd3 bench is periodic in the input. tools/sampler_hd3.py therefore reads the held differential voltage at 16 equally spaced instants over one input period from 400 ns on, which gives the held value at 16 distinct sample phases, and takes the third harmonic from their DFT. The held value is what the top plate captures when TOPON falls. The same is done on the input pins, whose figure shows the numerical floor.

The pair checks of sampler_ron are written into the bench by tools/pair_checks.py, between the marked lines, from the netlists that the bench includes. They must be regenerated after every device change (`python3 tools/pair_checks.py`), and `--check` fails on a stale bench. Each figure is the largest range between the highest and lowest terminal of one device. The pair figures and the *_pair_max figures start at the end of reset, and the *_pair_run_max figures include the power-up in reset. We compare LV devices with 1.32 V and HV devices with 3.3 V.

The supply figure is the whole VDD current of one half, so it holds the drivers' gate logic as well as the bootstrap. With a static code the drivers draw about 0.3 uA of it.

## Results

Schematic with estimated wire loads, 20 ps time step.

| figure | tt | slow | slow_hot | fast | budget |
|---|---|---|---|---|---|
| DAC tau, 512 to 768, fitted (ns) | 0.43 | 0.64 | 0.63 | 0.26 | 1.25 or less at slow_hot |
| switch VGS at VIN = 1.0 V, first frame (V) | | 1.68 | 1.63 | 2.14 | 1.6 or more |
| bit 9 Ron C at VIN = 1.0 V (ns) | | 0.39 | 0.74 | 0.19 | 0.5 or less at slow |
| highest boosted gate (V) | | 2.83 | 2.82 | 3.15 | 3.3 or less |
| largest HV node pair (V) | | 2.93 | 2.91 | 3.23 | 3.3 or less |
| largest LV node pair after reset (V) | | 1.34 | 1.34 | 1.60 | 1.32 or less |
| largest LV node pair with power-up (V) | | 1.86 | 1.73 | 2.04 | |
| HD3 of the held differential value (dBc) | -113.9 | -101.2 | -97.2 | -122.7 | -70 or less at slow |
| VDD current of one half, frames 3 and 4 (uA) | 15.9 | | | | 7.5 (15 for both halves) |

The supply current was 47.7 uA per half with the first doubler and the gated clock. One 200 ns transient of a DAC half at tt (gear, reltol 1e-3, 20 ps step) takes 24 s of CPU against 27 s for the first design on the same run. The 20 ps step sets 10500 time points, and loading the 143 PSP devices takes over 80% of the time, so the 1024 units cost little.

## Open points

- LV node pairs at fast exceed 1.32 V after reset in three places:
  - The LV transfer switches of the doubler see up to 1.60 V when VDD2 sags into the bootstrap capacitor at turn-off and the next lifted pump node is more than VDD above it. HV transfer switches were tried: gated by the other pump node they are too weak at slow (6 uA/um at VGS = VDD), and gated by the other side's refill gate they conduct back into the pump node at the end of each phase, which cost start-up and current.
  - The termination driver's enable PMOS sees 1.45 V when the top plate is reset at the start of tracking. TOPONB's edge on the 80 um top switch kicks the top plate down while the drivers are already disabled and the bottom switches not yet on, so a bottom plate at VREFN goes about 0.13 V below VSS. Every bottom plate held at VREFN meets the same kick. Raising TOPON before DRVEN falls would let the drivers absorb it, but that is a change in the clock generator.
  - Pump and driver logic nodes reach 1.33 to 1.52 V. The largest is the NAND stack node of the pump phases (1.52 V), kicked below VSS through the gate overlap. The rest are Miller overshoots of 10 to 60 mV at fast edges, which the kit's own sg13g2_and2_1 shows as well (1.37 V on CLKD).
- The supply current is about twice its budget. Smaller pump devices brought it to 12 uA per half, but then the first-frame VGS at slow fell to 1.55 V. Every pump node and logic node switches each hold cycle, so the cost scales with the 15.5 pump cycles of a frame rather than with the gate charge.
- One DAC half takes about 24 s of CPU for 200 ns, against the 12 s that the whole-ADC budget leaves it.
- Bit 9 Ron C is 0.74 ns at slow_hot, above the 0.5 ns that holds at slow. The held-value HD3 there is still -97 dBc.
- A full-scale input step at the start of tracking moves VCMT by about 0.16 V with 20 pF of decoupling, more than the top switch does, and VCMT then recovers with 2 kohm times 20 pF. The top plates of both sides share VCMT, so the two kicks largely cancel at the top level.
