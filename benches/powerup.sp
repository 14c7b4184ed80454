* whole ADC from zero, supplies and reference switched on with RST_N held low
.include ../ip/una_sarcode.spice

.csparam supply={vdd}
.csparam reference={vref}

* SUPPLIES AND REFERENCE
* Everything starts at 0 V and ramps in 100 ns; the reference comes through
* the board's regulator, capacitor and bond as in the other whole-ADC benches.
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vdd})
vss vss 0 0
vref ref_src 0 pwl(0 0 100n {vref})
rreg ref_src ref_board 1
cboard ref_board 0 100n
rbond ref_board ref_bond 0.5
lbond ref_bond vrefp 1n
vrefn vrefn 0 0

* CLOCK, RESET AND TRIM
vclk clk_src 0 pulse(0 {vdd} 100n 100p 100p 2.4n 5n)
rclk clk_src clk 50
vrst rst_src 0 0
rrst rst_src rst_n 50
vtrim trim_src 0 0
rtrim1 trim_src trim1 50
rtrim0 trim_src trim0 50

* INPUT AT MID-SCALE
vin in_src 0 pwl(0 0 100n 0.5)
rinp in_src inp 50
rinn in_src inn 50

xadc vdda vddd vss vrefp vrefn inp inn clk rst_n trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done sample dec una_sarcode

.option method=gear reltol=1e-3 rshunt=1e12
.save v(xadc.vcmt) v(vrefp) v(xadc.xdacp.xboot.vdd2) v(xadc.xdacn.xboot.vdd2)

.control
tran 1n 4u 0 1n uic
let band = 0.002
let tvcmt = -1
let tvrefp = -1
let tpump = -1
let vcmt_target = 0.8*reference - band
let vrefp_target = reference - band
meas tran tvcmt when v(xadc.vcmt)=$&vcmt_target rise=1
meas tran tvrefp when v(vrefp)=$&vrefp_target rise=1
let pump_end = -1
meas tran pump_end find v(xadc.xdacp.xboot.vdd2) at=4u
meas tran tpump when v(xadc.xdacp.xboot.vdd2)=$&pump_end*0.99 rise=1
if tvcmt < 0 | tvrefp < 0 | tpump < 0
  echo error: a node did not reach its level within the run
else
  let powerup_vcmt_us = 1e6*tvcmt
  let powerup_vrefp_us = 1e6*tvrefp
  let powerup_pump_us = 1e6*tpump
  print powerup_vcmt_us powerup_vrefp_us powerup_pump_us pump_end
end
.endc
