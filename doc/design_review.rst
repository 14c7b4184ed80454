Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only. The first review found R1 to R11, and the plan already carried their fixes when the circuits were started. The second review found S1 to S4, and S5 and S6 were found while the circuits and sets were built. The review of the first circuit and of the revised plan found R12 to R22. The review of the built specification found R23 to R28, a reading of the plan revised for them found R29 to R37, a fresh-clone CI run on a busy machine found R38, the tester's procedure run on the built circuit found S7, and a reading of the documents found S8; rows that say "not built yet" stand in signoff/pending. Each row below gives the failing case, its severity, the fix, and the test or run that covers it with its result. A run named as a signoff row is part of every CI run; the others were run once outside CI with the deck named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R1
     - Slow corner, VIN = 1.0 V: a plain bootstrap leaves the HV switch with less gate drive than its threshold with 1 V of source-bulk bias.
     - serious
     - Bootstrap capacitor charged to about 2 VDD by a clocked doubler; HV devices on every node pair above 1.32 V.
     - Rows switch_drive, switch_ron_c, lv_node_pairs and hv_node_pairs from benches/sampler_ron.sp. CI run: gate drive 1.70 V at slow and 1.60 V at slow_hot, MSB Ron times C 0.47 ns at slow with the plate's ground capacitance, HV pairs 3.20 V at fast. Thin-oxide pairs reach 1.40 V at fast after three passes, which is open in signoff/pending.
   * - R2
     - VCMT of 0.5 V with a full-scale or shifted input puts a top plate near -0.1 V.
     - serious
     - VCMT = 0.8 VREFP, transmission-gate top switch, NMOS input pair.
     - Row top_plate_high at fast from benches/dac_topplate.sp: highest top plate 1.28 V in the sign-off run.
   * - R3
     - Power-up and reset: the first conversion samples nothing, and a reset mid-frame shorts VREFP to the input.
     - serious
     - Reset holds the conversion state, release on a CLK edge, break-before-make in clkgen.
     - The ladder counts the first conversion after reset (code error 1, 0, 0 and 1 LSB at tt, slow, slow_hot and fast in the CI run). The logic testbench resets mid-frame (0 failures). Rows break_before_make (0.54 ns or more) and drive_enable_complement from benches/clkgen_bbm.sp, with both requests switching together as at reset release.
   * - R4
     - DAC tau at ss, 1.08 V, 105 C grows past what a 13-step set can absorb.
     - serious
     - Corner slow_hot, DAC tau budget of 1.25 ns there.
     - Row dac_tau_budget from benches/dac_tau.sp: 0.44, 0.66, 0.66 and 0.27 ns at tt, slow, slow_hot and fast (signoff sim dac_tau at commit 4f6aa61, extracted comparator on the top plates).
   * - R5
     - Comparator offset sigma of 5 mV misses the ladder on most dice.
     - serious
     - About 50 um2 per input device, preamplifier gain over the latch.
     - Row comparator_offset over 30 seeds at tt: 1.19 mV sigma with the new comparator (4.7 mV before), open in signoff/pending with R14. One ladder run at tt with the kit's mismatch models and seed 7 (the ladder deck run by hand, schematic comparator) read codes 63, 287, 511, 734 and 958 for 64, 288, 512, 736 and 960, so 2 LSB: on such a die a code-centre level still misses 1 LSB.
   * - R6
     - DEC settles only 50 ps before RDY, so the register takes the wrong sum.
     - serious
     - RDY delayed inside the comparator to cover DEC's fan-out, select and setup with 30% margin.
     - Rows ready_lead and ready_lead_slow from benches/comparator_timing.sp on the extracted comparator: 0.33 ns at fast and 0.80 ns at slow (signoff sim comparator_timing at commit 4f6aa61). The ready delay that keeps this lead brings RDY 2.18 ns after the clock at slow, against 1.5 ns (row ready_time_slow, open in signoff/pending). The logic testbench checks alternating decisions for every set.
   * - R7
     - The logic's current is invisible to ngspice, so the supply row passes while the macro draws too much.
     - serious
     - The flow reports the logic's power; the sum is held to 100 uA as our own goal.
     - The flow bench prints logic_current_ua, and the goal supply_with_logic_ua adds it to the ladder's supply current: 129.5 uA and 87.8 uA at tt, 217.3 uA against 100 uA (CI run of commit 4331e59), open in signoff/pending with R19.
   * - R8
     - q(M-1) = 0 in every set, so a three-sigma margin at every step admits no set.
     - serious
     - The margin applies where e(k) exceeds 0.5 LSB, and a step with q(k) = 0 needs e(k) of 0.1 LSB or less.
     - tests/test_sets.py checks every set against this rule and the sum rule. See S5 for what the rule does at 1.4 ns.
   * - R9
     - The last ready takes CODE plus or minus p(M+1), which no set defines.
     - minor
     - p(M+1) stored as 0.
     - Icarus reset and run test (logic.reset_unknowns = 0) for every set.
   * - R10
     - Drivers switched on half a cycle early.
     - minor
     - Drivers on at the rising edge of cycle 38-M.
     - The logic testbench checks every phase edge.
   * - R11
     - A 15% limit on Ron variation cannot hold with the HV body effect.
     - minor
     - The sampler is budgeted by its HD3 at 7/16 fs, -70 dBc at slow.
     - See S1.
   * - S1
     - Slow corner: signal-dependent sampling error near VIN = 0.9 V lowers SNDR, while the ladder (DC) and the typical sine pass.
     - serious
     - Sampler distortion bench at the slow corner; its error enters the model when the model is built.
     - Row sampler_hd3 from benches/sampler_hd3.sp: -101.3 dBc at slow (CI run). The model bench runs the same deck at its corner and adds the error to the held input as a cubic term (-95.5 dBc at slow_hot, -101.3 dBc at slow, signoff sim model at commit 5cd8e08), so the model's SNDR includes it.
   * - S2
     - The code register's sum is captured by RDY while the step index changes at the CLK edge, which no zero-delay bench can show.
     - serious
     - The step index advances on RDY, after the capture, so the adders only change between captures.
     - rtl/sar_logic.sv and the logic testbench. The step index is now a ring on RDY that advances after the capture. flow/constraint.sdc times DEC against the RDY edge of the cycle that launched it, with RDY and DEC at the extracted comparator's earliest and latest arrivals of each corner: setup slack 0.009 ns at slow and 0.061 ns at fast with a 5% derate (python3 flow/run_flow.py, rows setup_slack_slow and setup_slack_fast).
   * - S3
     - A full-scale input step at the start of tracking kicks a top plate above 1.32 V.
     - serious
     - Top switch (0.8 VREFP from the divider) sized so its resistance stays at 0.8 times or less that of the tracking path.
     - Row top_plate_high at fast, with input steps of full scale both ways: the kick peaks at 0.99 V.
   * - S4
     - The trim procedure cannot read tau from decision thresholds on typical and fast dice, because almost no settling error is left.
     - serious
     - The tester advances decision 2's clock edge for the tau capture, and the model keeps noise and mismatch on.
     - model/trim.py shortens the cycle before decision 2 from 5 ns in 0.25 ns steps and fits tau and the update time to the residues of 1 to 64 LSB, with noise and mismatch on. Row tau_error: 1.1, 0.5, 0.9 and 1.6% at tt, slow, slow_hot and fast (signoff sim model at commit 5cd8e08). Model tests: a 1.1 ns DAC is estimated within 10%, and a ringing DAC is flagged.
   * - S5
     - Set C derived at 1.4 ns under the rule of R8: the trailing unit steps carry up to x/(1 - x) LSB with x = exp(-3 ns / tau), which exceeds 0.1 LSB for tau above 1.251 ns, so no set exists.
     - serious
     - Set C is derived at 1.25 ns, the DAC budget at slow_hot.
     - tests/test_sets.py records that 1.4 ns gives no set and that every committed set meets the rule.
   * - S6
     - Found in the first whole-ADC runs: the comparator's kickback lands on top plates whose impedance in the first 100 ps depends on the code, so the common-mode kick turns into a differential error that grows with the input (2 LSB at codes 64 and 960).
     - serious
     - 1 pF cap_cmim on each top plate at first; since R15 the comparator returns its kick through its reservoir and the capacitors are removed.
     - The ladder at every corner (ladder.code_error_lsb), and row comparator_recovery from benches/comparator_recovery.sp, whose top plates float as in the DAC.
   * - R12
     - Set C at tau = 1.4 ns: under the rule of R8 a step with q(k) = 0 may carry 0.1 LSB, but the trailing unit steps carry x/(1 - x) LSB, 0.13 LSB at 1.4 ns, so no set exists.
     - serious
     - A step with q(k) = 0 may carry 0.25 LSB. Every set is derived again under that rule, with the comparator noise and top-plate attenuation of the corners where it is used.
     - tests/test_sets.py: set C exists at 1.4 ns, every set meets the sum rule and its derivation rule, and no set exists at 1.9 ns. The logic testbench passes every set (logic.failures = 0). The static DNL of every set is in the mismatch bench (dnl row, 0.29 LSB worst sample). The model bench gives the SNDR of the picked set and of the binary set at every corner: 60.2 to 60.6 dB picked, and 45.2 and 46.3 dB for the binary set at slow and slow_hot (signoff sim model at commit 5cd8e08).
   * - R13
     - Cold slow corner: the comparator's .noise estimate of 568 uV, referred through a = 0.80, fails the model's thermal-noise row there while the locked row at slow_hot passes.
     - serious
     - Comparator noise of 300 uV or less at every corner, as row comparator_noise_every_corner.
     - Met at the CI corners by the extracted comparator's .noise estimate, which leaves out the reset noise of the precharged nodes (S8): 220, 210, 238 and 244 uV at tt, slow, slow_hot and fast (signoff sim comparator_noise at commit 4f6aa61), and 238.1 uV at slow_hot in `signoff run signoff/comparator.toml`. The schematic gave 217, 175, 239 and 238 uV. At the crossings it reaches 332 uV (ff, 1.32 V, 105 C), listed in signoff/pending with doc/crossings.md.
   * - R14
     - Offset sigma of 4.7 mV over 30 seeds, about 3 LSB at the input.
     - serious
     - Integrating preamplifier into a StrongARM latch, input devices of 80 um2 each.
     - Row comparator_offset over 30 fixed seeds at tt on the extracted comparator: 1.33 mV sigma against 0.9 mV, with a preamplifier gain of 1.63 to 2.02 when the latch fires against 10 (row comparator_preamp_gain; signoff sim at commit 4f6aa61). The schematic gave 1.24 mV. Open in signoff/pending.
   * - R15
     - The comparator's common-mode kick turns differential through the code-dependent bottom-plate impedance, and the 1 pF top-plate capacitors that cured it lowered a to 0.80.
     - serious
     - The preamplifier's reservoir is two MIM capacitors from its tail to the inputs, which return the input pair's clock-edge charge to the top plates. The top-plate capacitors are removed, and a is 0.95 (dac_tau).
     - Row comparator_kick (benches/comparator_kick.sp, the DAC top plates at codes 960 and 64): 1.64, 1.20, 1.21 and 1.62 mV at tt, slow, slow_hot and fast against 0.5 mV on the extracted comparator (1.09 to 1.23 mV on the schematic), open in signoff/pending. The ladder without top-plate capacitors reads 1, 0, 1 and 1 LSB at tt, slow, slow_hot and fast (signoff sim ladder at commit 4f6aa61, extracted comparator).
   * - R16
     - The VCMT divider draws 100 uA from VREFP at all times, as much as the macro draws from VDD.
     - minor
     - Divider units of about 24 kohm (9 uA), with a 9.6 pF MIM decoupling in place of the MOS capacitor, whose gate leakage would have pulled VCMT 2.5 mV low through the weaker divider.
     - Row vcm_level: 8.5 uA from VREFP and an error below 1 uV at every corner and at the crossings (signoff sim vcm_level). The ladder prints reference_current_ua, 56.3 uA at tt with the divider and the DAC switching (signoff sim ladder at commit 4f6aa61).
   * - R17
     - `tran 20p` also makes 20 ps the largest time step.
     - minor
     - Every whole-ADC deck gives the transient a largest step of 200 ps.
     - The ladder at tt took 333 s of CPU for its 1060 ns (63 s a conversion) against 799 s before (signoff sim ladder at tt, before the comparator was replaced).
   * - R18
     - Under uic the reference and VCMT networks start at 0 V, and VCMT is still 20 mV low at the first sampling instant.
     - serious
     - Every whole-ADC bench starts from the operating point in reset, with the boundary cells and the floating top and bottom plates held at their reset levels for it (benches/adc_start.inc). The power-up from zero is a bench of its own outside CI.
     - Row vcmt_start from the ladder: 0.11 mV at tt (signoff sim ladder at commit 4f6aa61). benches/powerup.sp (make powerup, tt): VCMT within 2 mV after 2.58 us, recorded in doc/crossings.md.
   * - R20
     - The kit's per-instance length and width errors do not shrink with area, so a 50 um2 pair drawn as one instance has about 1 mV of offset.
     - serious
     - Each input device is four instances of 25/0.8 um (80 um2 in all), the units of the common-centroid layout.
     - comparator_offset over 30 seeds at tt, before the latch was sized for its wiring: 1.19 mV sigma with four instances a side and 1.35 mV with the same pair as one instance (signoff sim comparator_offset --samples 30 on a copy). The CI run of commit 2570ade gave 1.24 mV with four on the schematic, and the extracted comparator of commit 4f6aa61 gives 1.33 mV. The remainder comes from the latch behind a preamplifier gain of about 2, open with R14.
   * - R19
     - The frame counter's six flip-flops on the 200 MHz clock and the RDY registers take 55 to 65 uA, so the logic and the transistors draw 125 to 155 uA against the 100 uA goal.
     - serious
     - A ripple frame counter (about 1.9 flip-flops a CLK edge), phase registers on one gated clock that passes only their six edges, DEC_OUT from the RDY domain, and the synchroniser, TRIM copy and DOUT on a second gate.
     - Flow bench: 129.5 uA for the logic at typical from the gate-level activity (python3 flow/run_flow.py), against about 158 uA that the review read for the logic before the rework. With the transistors' 87.8 uA (CI run of commit 4331e59) the sum is 217.3 uA against 100 uA, open in signoff/pending. About 69 uA is the RDY side, where every RDY clocks 18 registers.
   * - R21
     - Tau capture on a fast die: the shortened cycle before decision 2 can leave CLK low too short for the comparator's reset, and decision 1 is read twice.
     - minor
     - Both CLK edges of the shortened cycle move, CLK stays low for the comparator's reset, and the datasheet states the shortest cycle.
     - benches/comparator_short_cycle.sp (make short-cycle, outside CI, commit 73a7af2): 2.55 ns with CLK low for 1.10 ns is right at every corner, and the shortest cycles are 1.40, 2.35, 2.35 and 0.90 ns at tt, slow, slow_hot and fast (doc/comparator.md). The logic testbench runs 64 frames with a 2.7 ns cycle before decision 2 and 1.2 ns of CLK low, and reads decision 1 once in each (logic.failures = 0). The datasheet's tester procedure gives the cycle.
   * - R22
     - The model cannot take the mismatch bench's sample, so its SNDR would leave mismatch out.
     - minor
     - The model draws every unit capacitor from the kit's cap_cmim statistics (1% over the square root of the area in um2) with the fixed seed 2026, which the bench prints.
     - Model test: a weight set with the MSB 0.5% heavy lowers the model's SNDR by more than 1 dB (tests/test_model.py). The model bench prints the seed at every corner.
   * - R23
     - Mixed code steps at slow_hot: from 740 to 735 the low bits' minimum drivers lift the top plate at once while bit 5's NMOS slews, so the plate first moves 10 LSB the wrong way and is still 1.8 LSB off at 3 ns, where first order with the fitted 0.66 ns leaves 0.05 LSB. The model, which settles every step with one tau, misses the ladder by 1 LSB at slow and slow_hot.
     - serious
     - Every bit's driver is built from one unit of output pair and rppd segment, so R C is the same on every bit, the low bits padded to the same load. Both output gates are driven to VREFP, the resistor takes nine tenths of R and the pair stays in triode, so every plate settles as a linear R C both ways, and a fifth of each bit's capacitance from its plate to VSS keeps the plates' own settling within four times the top plate's (S7). The top-plate tau is 0.20 to 0.31 ns, long enough for the trim's capture, which steps the cycle by 0.1 ns.
     - Rows dac_mixed_error and dac_single_overshoot (benches/dac_mixed.sp, tools/dac_mixed.py): 0.044, 0.185, 0.045 and 0.162 LSB and at most 0.09% at tt, slow, slow_hot and fast, against 12.7 LSB at slow_hot with the first drivers. Row top_plate_residue from the ladder: 0.087, 0.069, 0.101 and 0.094 LSB, against 11.6 LSB at slow_hot with the first drivers. model_agreement is 0 at every corner, and tau_error at most 5.1% (CI run of commit 4331e59).
   * - R24
     - The decision cycle at slow: RDY 2.18 ns after CLK on the extracted comparator, CODE 0.55 ns later, and the code at the bottom plates 3.17 ns after the edge, which leaves the DAC 1.8 ns of the 3 ns that the sets assume. The trim passes set A over at slow for it.
     - serious
     - CLK edge to the code at the bottom plates 2.0 ns or less at slow and slow_hot, from a compact comparator (R25) and a code path that waits for no delayed ready and no reset flip-flop.
     - Not built yet. The whole-ADC update-time row and the flow's timing of the new path come with that work; listed in signoff/pending (code_update_slow, review_decision_cycle).
   * - R25
     - The comparator's layout script reads the netlist, searches mirrored pairs and packs routing channels, a general placer and router for one cell, whose 450 fF of wiring costs 44.9 uA a frame and RDY at 2.18 ns.
     - serious
     - The comparator drawn by hand, every device at explicit coordinates and the local wires written out.
     - Not built yet; listed in signoff/pending (review_comparator_drawing) with the comparator's extracted rows that it bears on.
   * - R26
     - Sets A, B and C hold 59 dB in the model up to 1.15, 1.32 and 1.53 ns, while other sets of the same step counts hold it 15 to 20% further.
     - minor
     - The derivation takes the sets with the longest tau at 59 dB, under the sum rule and the derivation rule.
     - Not built yet; the model bench's longest-tau figures come with it. Listed in signoff/pending (review_set_margin).
   * - R27
     - With the distribution's python3 first on PATH, `.ci/run` stops at its pip line, because the system refuses installs.
     - minor
     - `make venv` makes a virtual environment under build/ with numpy, pytest, gdstk and the klayout module, and `.ci/run` runs `make check` with it first on PATH.
     - `.ci/run` on a fresh clone of commit 8fee7af with PATH at /usr/local/bin:/usr/bin:/bin, an empty HOME and CI=true: the distribution's python3 made build/venv, pip installed the packages into it, 289 pytest tests passed, the comparator's configuration ended SIGNOFF PASS and the macro's SIGNOFF OPEN with every failure in signoff/pending, exit 0.
   * - R28
     - The coefficient register, per-die sets and the logic's current (129.5 uA against our 40 uA) are the next work beyond the specification.
     - minor
     - The plan's section on work beyond the specification.
     - Not built yet. The logic current stands in signoff/pending as the goal supply_with_logic_ua.
   * - R29
     - Two code registers on the comparator's rails with DEC selecting between them show the drivers the other register's stale code for about 0.25 ns at slow, which loses codes that the model keeps.
     - serious
     - CODE never shows a value other than the old or the new code for more than 50 ps.
     - Not built yet; it applies to the new code path of R24 (review_decision_cycle in signoff/pending).
   * - R30
     - The logic's 40 uA cannot close with standard cells by trimming flip-flops.
     - serious
     - The logic budgeted by energy, the 200 MHz prescaler in clkgen as dynamic transistor stages, the pin loads counted in the sum.
     - Not built yet; the goal supply_with_logic_ua and logic_pin_load stand in signoff/pending.
   * - R31
     - A coefficient register taken on CLK samples the shadow up to 200 ns after the strobe and can hand the converter an unchecked set.
     - serious
     - A hold register clocked by the strobe, a busy status, two-flop synchronisers on the frame clock, reset clearing a pending take.
     - Not built yet; it comes with the register (review_coefficient_register in signoff/pending).
   * - R32
     - A register check of M, p(k) of 1 or more and the sum lets sets with negative redundancy through.
     - serious
     - The check is q(k) of 0 or more at every step and the sum of 1023, and p(M+1) is stored as 0.
     - Not built yet; it comes with the register (review_coefficient_register).
   * - R33
     - With the clock stopped every frame state but reset is dynamic, so the first conversion after the clock returns is wrong.
     - serious
     - Standby is entered with RST_N low before the clock stops, and wake holds reset with the clock running.
     - Not built yet; a wake bench from leaked nodes at slow_hot is later work (review_standby in signoff/pending).
   * - R34
     - The low bits' drivers cannot shrink with their weight below the minimum width, and a longer L settles about twice slower.
     - minor
     - Bit 3 and below use a half unit at minimum width (L = 0.13 um) in the upper bits' P to N ratio with two resistor segments, and bits 2 to 0 and the termination unit are padded with cdac units to VSS to bit 3's eight units, so their R C is the upper bits'. The sampler switches and wire loads are in the DAC half's netlist.
     - The mixed-step bench, as R23: 740 to 735, which moves bits 5, 4, 3, 1 and 0, lands within 0.025 LSB of first order at every corner (CI run of commit 4331e59).
   * - R35
     - The tester's condition is not the slowest for every process: the fast process settles slower at 1.32 V and -40 C, and the slow process decides slower cold.
     - minor
     - The trim picks with margin, and each process's pick at the tester's condition is checked at its CI corners.
     - Not built yet; it comes with the per-die sets (review_coefficient_register).
   * - R36
     - The coefficient register cannot be read back, while every memory must write and read a pattern.
     - minor
     - A serial data-out reads back the shadow and the active set.
     - Not built yet; it comes with the register (review_coefficient_register).
   * - R37
     - The attenuation at the decision is about 0.85 where the input pair's channel adds its capacitance, against the 0.92 measured in reset that the sets and the noise referral use. A rail that fires near CLK's fall can leave a runt pulse.
     - minor
     - The model and the sets take the attenuation at the decision instant, and each rail holds through reset.
     - Not built yet; it comes with the new comparator and code path (review_decision_cycle).
   * - R38
     - CI on a busy machine: `.ci/run` took 52 minutes and failed, with the model bench at fast past its limit while the threshold deck ran, and about 16 processes on 8 cores.
     - serious
     - The threshold deck is a binary search, one transient a code, in about half the ramp deck's CPU. The sign-off runs one bench a core less one, every bench holds one simulation at a time but the sine bench, which runs two, and the flow runs on one core. Every time limit is at least twice the bench's wall time in a CI run. One conversion's CPU time is still open.
     - `.ci/run` on a fresh clone of commit 8fee7af with nothing else running: exit 0 in 35.6 minutes against the 30 aimed for, 230 minutes of CPU. On a fresh clone of commit 74a65f1 with three more whole-ADC ladders running beside it for its whole length: exit 0 in 43.4 minutes, the same verdicts, and every bench within half of its time limit but the sine bench (37.7 of 75 minutes), whose limit is now 90. Each bench's wall time in both runs is in the README. One conversion's CPU time (about 103 s against 60 s) and the 30 minutes stay open (conversion_cpu, ci_wall_time in signoff/pending).
   * - S7
     - Tester's capture, 1.08 V, 105 C: set C's falling decision-2 step overshot 15 to 35 LSB; every die flagged.
     - serious
     - Linear resistor-dominated drivers, plate ground capacitance, sized code cells.
     - trim_capture rows: no flag, tau within 3.4% (CI).
   * - S8
     - Comparator noise estimate omits precharge kT/C, yet the 250 uV stretch read as met; reference current lacked its input condition.
     - minor
     - Documents name both.
     - Reading only; no bench counts reset noise (comparator_reset_noise in signoff/pending).
