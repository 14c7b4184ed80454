* sar_logic through d_cosim

* SOURCES
* 200 MHz clock and 50 ohm sources with 100 ps edges. RDY pulses 1 ns after
* every rising edge, which the logic ignores while its load is asserted.
vclk clk_src 0 pulse(0 1.2 2.45n 0.1n 0.1n 2.4n 5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 40.95n 0 41.05n 1.2)
rrst rst_src rst_n 50
vdec dec_src 0 pwl(0 1.2 500n 1.2 500.1n 0)
rdec dec_src dec 50
vrdy rdy_src 0 pulse(0 1.2 3.45n 0.1n 0.1n 0.9n 5n)
rrdy rdy_src rdy 50
vtrim trim 0 0

* LOGIC
abridge_in [clk rst_n trim trim dec rdy] [d_clk d_rst_n d_trim0 d_trim1 d_dec d_rdy] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* d_cosim takes the vector's most significant bit first
alogic [d_rdy d_dec d_trim1 d_trim0 d_rst_n d_clk]
+ [d_dec_out d_sample d_done d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_drv_en d_top d_track d_cmp_en d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ sar_logic
.model sar_logic d_cosim(simulation="build/cosim/sar_logic_cosim.so" delay=10p)

abridge_out [d_done d_track d_top d_drv_en d_cmp_en d_code9
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [done track top drv_en cmp_en code9 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=50p t_fall=50p)

.control
tran 10p 900n
let dout = (v(dout9)*512 + v(dout8)*256 + v(dout7)*128 + v(dout6)*64 + v(dout5)*32
+ + v(dout4)*16 + v(dout3)*8 + v(dout2)*4 + v(dout1)*2 + v(dout0)) / 1.2
* DOUT is read 2.5 ns after each DONE edge, where it has settled
meas tran done_rise_1 when v(done)=0.6 rise=1
meas tran done_rise_2 when v(done)=0.6 rise=2
meas tran done_rise_3 when v(done)=0.6 rise=3
let read_1 = done_rise_1 + 2.5n
let read_2 = done_rise_2 + 2.5n
let read_3 = done_rise_3 + 2.5n
meas tran dout_1 find dout at=$&read_1
meas tran dout_2 find dout at=$&read_2
meas tran dout_3 find dout at=$&read_3
meas tran track_rise_1 when v(track)=0.6 rise=1
meas tran sample_edge when v(top)=0.6 fall=1
meas tran drv_en_rise when v(drv_en)=0.6 rise=1
meas tran cmp_en_rise when v(cmp_en)=0.6 rise=1
meas tran reset_code9 find v(code9) at=20n
meas tran reset_drv_en find v(drv_en) at=20n
.endc
.end
