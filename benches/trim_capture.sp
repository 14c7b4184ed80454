* whole ADC from reset, set C, two conversions with a 20 ns cycle before decision 2
.include ../ip/una_sarcode.spice
.include adc_board.inc
.include adc_start.inc

.param trim1=0 trim0=0

* CLOCK
* tools/trim_capture.py replaces the board's pulse clock by a PWL clock. Frames
* start at 55 ns and 270 ns, and in each the cycle from decision 1 (frame cycle
* 27) to decision 2 lasts 20 ns, with CLK high for the first 2.5 ns of it.
* Every other cycle is the board's 5 ns cycle.

* INPUT
* Code centres 700 and 300, one a frame. The second level is applied 5 ns into
* frame 1's tracking.
.param lsb={2*vref/1024}
.param vd0={(700-512+0.5)*lsb} vd1={(300-512+0.5)*lsb}
vinp inp_src 0 pwl(0 {0.5+vd0/2} 275n {0.5+vd0/2} 276n {0.5+vd1/2})
vinn inn_src 0 pwl(0 {0.5-vd0/2} 275n {0.5-vd0/2} 276n {0.5-vd1/2})

.option method=gear reltol=1e-3 rshunt=1e12
.save v(sample) v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(inp_src) v(inn_src) v(xadc.topp) v(xadc.topn) v(xadc.clkc) v(xadc.codep9) v(xadc.codep8) v(xadc.codep7)

.control
* The second DONE rises at 485 ns.
tran 20p 490n 0 200p
set wr_singlescale
set wr_vecnames
wrdata adc.txt v(sample) v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(inp_src) v(inn_src) v(xadc.topp) v(xadc.topn) v(xadc.clkc) v(xadc.codep9) v(xadc.codep8) v(xadc.codep7)
.endc
