.include clkgen.spice
.include vcm.spice
.include refcap.spice
.include comparator.spice
.include dac_half.spice
.include bootstrap.spice
.include sampler.spice
.include cdac.spice
.include dac_driver.spice

.subckt una_sarcode VDDA VDDD VSS VREFP VREFN INP INN CLK RST_N TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE SAMPLE DEC

* REFERENCE AND TOP-PLATE LEVEL
xrefcap VREFP VREFN VSS refcap
xvcm VREFP VCMT VSS vcm

* CLOCK AND PHASES
xclkgen CLK cmp_en track_req top_req drv_req clkl clkd clkc track trackb topon toponb drven drvenb VDDA VSS clkgen

* DAC HALVES
* The P half takes CODE and the N half its complement; the termination unit
* sits at VREFN on the P side and at VREFP on the N side.
xdacp INP topp codep9 codep8 codep7 codep6 codep5 codep4 codep3 codep2 codep1 codep0 VSS
+ track trackb topon toponb drven drvenb clkd VCMT VREFP VREFN VDDA VSS dac_half
xdacn INN topn coden9 coden8 coden7 coden6 coden5 coden4 coden3 coden2 coden1 coden0 VDDA
+ track trackb topon toponb drven drvenb clkd VCMT VREFP VREFN VDDA VSS dac_half

* COMPARATOR
* The P top plate falls as INP rises, so DEC = 1 (input above the DAC level)
* when the N top plate is the higher one.
xcmp topn topp clkc dec_cmp rdy_cmp VDDA VSS comparator

* LOGIC
* sar_logic runs in Verilator through d_cosim. The delays are those of the
* logic's layout from the stock flow (flow/report_delays.tcl on build/flow,
* kit Liberty without derate). d_cosim moves every output by RDY to CODE:
* 0.35 ns typical at 1.2 V, 0.55 ns slow at 1.08 V and 0.23 ns fast at
* 1.32 V. CLK reaches the phase outputs in 0.68, 1.07 and 0.45 ns, so it
* enters the logic later by the difference. DEC_OUT lags CODE by up to
* 0.23 ns, and DOUT settles 0.41 ns typical and 0.64 ns slow after DONE
* rises, which d_cosim does not show. The other input bridges add 1 ps
* alike, so the order of DEC and RDY at the logic is kept.
.param logic_delay = {vdd < 1.14 ? 0.55n : (vdd > 1.26 ? 0.23n : 0.35n)}
.param clock_lag = {vdd < 1.14 ? 0.52n : (vdd > 1.26 ? 0.22n : 0.33n)}
.model logic_clock_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay={clock_lag} fall_delay={clock_lag}
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=40p t_fall=40p input_load=1e-15
.model logic_model d_cosim simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay={logic_delay}

* Input pins are received by kit buffers, as at a standard-cell macro edge.
xrstin rst_n_buf RST_N VDDD VSS sg13g2_buf_1
xtrim1 trim1_buf TRIM1 VDDD VSS sg13g2_buf_1
xtrim0 trim0_buf TRIM0 VDDD VSS sg13g2_buf_1

abridge_clk [clkl] [d_clk] logic_clock_in
abridge_in [rst_n_buf trim1_buf trim0_buf dec_cmp rdy_cmp] [d_rst_n d_trim1 d_trim0 d_dec d_rdy] logic_in

* d_cosim takes each vector's most significant bit first.
alogic [d_rdy d_dec d_trim1 d_trim0 d_rst_n d_clk]
+ [d_dec_out d_sample d_done d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_drv_en d_top d_track d_cmp_en d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ logic_model

abridge_out [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_cmp_en d_track d_top d_drv_en
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_done d_sample d_dec_out]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ cmp_en_l track_l top_l drv_en_l
+ dout9_l dout8_l dout7_l dout6_l dout5_l dout4_l dout3_l dout2_l dout1_l dout0_l
+ done_l sample_l dec_out_l] logic_out

* BOUNDARY CELLS
* Every logic output enters the analog blocks through a kit standard cell, so
* the edges that reach them are real. The code cells are sized with the bit
* drivers' input load (bits 9, 8 and 7 take eight, four and two times that of
* the lower bits), so every bit's edge reaches its driver at the same time and
* a mixed step starts as one step.
xcodep9 codep9 code9 VDDD VSS sg13g2_buf_8
xcodep8 codep8 code8 VDDD VSS sg13g2_buf_4
xcodep7 codep7 code7 VDDD VSS sg13g2_buf_2
xcodep6 codep6 code6 VDDD VSS sg13g2_buf_1
xcodep5 codep5 code5 VDDD VSS sg13g2_buf_1
xcodep4 codep4 code4 VDDD VSS sg13g2_buf_1
xcodep3 codep3 code3 VDDD VSS sg13g2_buf_1
xcodep2 codep2 code2 VDDD VSS sg13g2_buf_1
xcodep1 codep1 code1 VDDD VSS sg13g2_buf_1
xcodep0 codep0 code0 VDDD VSS sg13g2_buf_1
xcoden9 coden9 code9 VDDD VSS sg13g2_inv_8
xcoden8 coden8 code8 VDDD VSS sg13g2_inv_4
xcoden7 coden7 code7 VDDD VSS sg13g2_inv_2
xcoden6 coden6 code6 VDDD VSS sg13g2_inv_1
xcoden5 coden5 code5 VDDD VSS sg13g2_inv_1
xcoden4 coden4 code4 VDDD VSS sg13g2_inv_1
xcoden3 coden3 code3 VDDD VSS sg13g2_inv_1
xcoden2 coden2 code2 VDDD VSS sg13g2_inv_1
xcoden1 coden1 code1 VDDD VSS sg13g2_inv_1
xcoden0 coden0 code0 VDDD VSS sg13g2_inv_1
xcmpen cmp_en cmp_en_l VDDD VSS sg13g2_buf_1
xtrack track_req track_l VDDD VSS sg13g2_buf_1
xtop top_req top_l VDDD VSS sg13g2_buf_1
xdrven drv_req drv_en_l VDDD VSS sg13g2_buf_1

xdout9 DOUT9 dout9_l VDDD VSS sg13g2_buf_2
xdout8 DOUT8 dout8_l VDDD VSS sg13g2_buf_2
xdout7 DOUT7 dout7_l VDDD VSS sg13g2_buf_2
xdout6 DOUT6 dout6_l VDDD VSS sg13g2_buf_2
xdout5 DOUT5 dout5_l VDDD VSS sg13g2_buf_2
xdout4 DOUT4 dout4_l VDDD VSS sg13g2_buf_2
xdout3 DOUT3 dout3_l VDDD VSS sg13g2_buf_2
xdout2 DOUT2 dout2_l VDDD VSS sg13g2_buf_2
xdout1 DOUT1 dout1_l VDDD VSS sg13g2_buf_2
xdout0 DOUT0 dout0_l VDDD VSS sg13g2_buf_2
xdone DONE done_l VDDD VSS sg13g2_buf_2
xsample SAMPLE sample_l VDDD VSS sg13g2_buf_2
xdecpin DEC dec_out_l VDDD VSS sg13g2_buf_2

* WIRE LOADS (estimated)
Cwire_topp topp VSS 20f
Cwire_topn topn VSS 20f
Cwire_dec dec_cmp VSS 3f
Cwire_rdy rdy_cmp VSS 3f
Cwire_clkl clkl VSS 3f
.ends una_sarcode

