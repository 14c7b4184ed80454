* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* REFERENCE
* Regulator onto a 100 nF board capacitor, then 0.5 ohm and 1 nH of bond.
vref ref_src 0 {vref}
rreg ref_src ref_board 1
cboard ref_board 0 100n
rbond ref_board ref_bond 0.5
lbond ref_bond vrefp 1n
vrefn vrefn 0 0

* CLOCK
* 200 MHz through 50 ohm with 100 ps edges, first rising edge at 0.1 ns.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclk clk_src clk 50

* RESET AND TRIM
* Nine clock cycles of reset; the release at 42.6 ns lies mid-cycle.
vrst rst_src 0 pwl(0 0 42.5n 0 42.6n {vdd})
rrst rst_src rst_n 50
vtrim1 trim1_src 0 {trim1*vdd}
rtrim1 trim1_src trim1 50
vtrim0 trim0_src 0 {trim0*vdd}
rtrim0 trim0_src trim0 50

* INPUT
rinp inp_src inp 50
rinn inn_src inn 50

* MACRO
xadc vdda vddd vss vrefp vrefn inp inn clk rst_n trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done sample dec una_sarcode

* PIN LOADS (the microcontroller's inputs and wiring)
cdout9 dout9 0 10f
cdout8 dout8 0 10f
cdout7 dout7 0 10f
cdout6 dout6 0 10f
cdout5 dout5 0 10f
cdout4 dout4 0 10f
cdout3 dout3 0 10f
cdout2 dout2 0 10f
cdout1 dout1 0 10f
cdout0 dout0 0 10f
cdone done 0 10f
csample sample 0 10f
cdec dec 0 10f

