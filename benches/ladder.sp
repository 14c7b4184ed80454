* whole ADC from reset, five DC levels at code centres
.include ../ip/una_sarcode.spice
.include adc_board.inc

* Set B (TRIM = 01) until the trim procedure picks the set.
.param trim1=0 trim0=1

* Code centres 64, 288, 512, 736 and 960, one a frame. Frames start at
* 55.1 ns (two synchroniser edges after the release), and each level is
* applied 5 ns into its frame's tracking.
.param lsb={2*vref/1024}
.param vd0={(64-512+0.5)*lsb} vd1={(288-512+0.5)*lsb} vd2={(512-512+0.5)*lsb}
+ vd3={(736-512+0.5)*lsb} vd4={(960-512+0.5)*lsb}
vinp inp_src 0 pwl(0 {0.5+vd0/2} 260n {0.5+vd0/2} 261n {0.5+vd1/2} 460n {0.5+vd1/2} 461n {0.5+vd2/2}
+ 660n {0.5+vd2/2} 661n {0.5+vd3/2} 860n {0.5+vd3/2} 861n {0.5+vd4/2})
vinn inn_src 0 pwl(0 {0.5-vd0/2} 260n {0.5-vd0/2} 261n {0.5-vd1/2} 460n {0.5-vd1/2} 461n {0.5-vd2/2}
+ 660n {0.5-vd2/2} 661n {0.5-vd3/2} 860n {0.5-vd3/2} 861n {0.5-vd4/2})

.option method=gear reltol=1e-3 rshunt=1e12
* The run starts from the board's settled reference and top-plate level, as
* after power-up; no operating point is solved, because the bootstrap pump
* nodes have none.
.ic v(ref_board)={vref} v(ref_bond)={vref} v(vrefp)={vref} v(xadc.vcmt)={0.8*vref}
+ v(xadc.topp)={0.8*vref} v(xadc.topn)={0.8*vref}
.save v(sample) v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(inp_src) v(inn_src) i(vdda) i(vddd)

.control
tran 20p 1060n uic
set wr_singlescale
set wr_vecnames
rusage totcputime
wrdata adc.txt v(sample) v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(inp_src) v(inn_src) i(vdda) i(vddd)
.endc
