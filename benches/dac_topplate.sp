* dac_topplate: top-plate excursion at full scale and at the start of tracking
.include ../ip/cdac.spice
.include ../ip/dac_driver.spice
.include ../ip/sampler.spice
.include ../ip/bootstrap.spice
.include ../ip/dac_half.spice
.option method=gear reltol=1e-4
.option rshunt=1e12

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefn vrefn 0 0
vrefsrc vrefsrc 0 {vref}
rboard vrefsrc vboard 1
cboard vboard 0 100n
lpkg vboard vrefl 1n
rpkg vrefl vrefp 0.5
* stand-in for the on-chip reference decoupling
cref vrefp vrefd 200p
rrefdamp vrefd 0 2

* COMMON-MODE SOURCE
vcmsrc vcmsrc 0 {0.8*vref}
rcm vcmsrc vcmt 2k
ccm vcmt 0 20p

* INPUT
* Frames 1 and 2 sample full scale with the common mode moved by 0.1 V
* (1.1 V and -0.1 V) and convert at code 512. Frame 3 samples 0 V and holds
* code 0, then the input steps to 1.0 V as frame 4 starts tracking. Frame 4
* holds code 1023, then the input steps back to 0 V as frame 5 starts.
vin vinsrc 0 pwl(0 {vref+0.1} 90.2n {vref+0.1} 90.3n -0.1 140.2n -0.1 140.3n 0 190.2n 0 190.3n {vref} 240.2n {vref} 240.3n 0)
rin vinsrc vin 50

* CLOCK AND PHASES
* Frames of 50 ns. TOPON rises at a rising clock edge, DRVEN falls 0.3 ns
* later and TRACK 0.6 ns after that, as clkgen orders them. TOPON falls at a
* rising edge and TRACK 0.3 ns after the next falling edge, DRVEN rises at
* the following rising edge.
vclk clks 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclk clks clk 50
vtrack tracks 0 pwl(0 0 40.9n 0 41n {vdd} 72.8n {vdd} 72.9n 0 90.9n 0 91n {vdd} 122.8n {vdd} 122.9n 0 140.9n 0 141n {vdd} 172.8n {vdd} 172.9n 0 190.9n 0 191n {vdd} 222.8n {vdd} 222.9n 0 240.9n 0 241n {vdd})
rtrack tracks track 50
vtrackb trackbs 0 pwl(0 {vdd} 40.9n {vdd} 41n 0 72.8n 0 72.9n {vdd} 90.9n {vdd} 91n 0 122.8n 0 122.9n {vdd} 140.9n {vdd} 141n 0 172.8n 0 172.9n {vdd} 190.9n {vdd} 191n 0 222.8n 0 222.9n {vdd} 240.9n {vdd} 241n 0)
rtrackb trackbs trackb 50
vtopon topons 0 pwl(0 {vdd} 70n {vdd} 70.1n 0 89.9n 0 90n {vdd} 120n {vdd} 120.1n 0 139.9n 0 140n {vdd} 170n {vdd} 170.1n 0 189.9n 0 190n {vdd} 220n {vdd} 220.1n 0 239.9n 0 240n {vdd})
rtopon topons topon 50
vtoponb toponbs 0 pwl(0 0 70n 0 70.1n {vdd} 89.9n {vdd} 90n 0 120n 0 120.1n {vdd} 139.9n {vdd} 140n 0 170n 0 170.1n {vdd} 189.9n {vdd} 190n 0 220n 0 220.1n {vdd} 239.9n {vdd} 240n 0)
rtoponb toponbs toponb 50
vdrven drvens 0 pwl(0 {vdd} 40.3n {vdd} 40.4n 0 75n 0 75.1n {vdd} 90.3n {vdd} 90.4n 0 125n 0 125.1n {vdd} 140.3n {vdd} 140.4n 0 175n 0 175.1n {vdd} 190.3n {vdd} 190.4n 0 225n 0 225.1n {vdd} 240.3n {vdd} 240.4n 0)
rdrven drvens drven 50
vdrvenb drvenbs 0 pwl(0 0 40.3n 0 40.4n {vdd} 75n {vdd} 75.1n 0 90.3n 0 90.4n {vdd} 125n {vdd} 125.1n 0 140.3n 0 140.4n {vdd} 175n {vdd} 175.1n 0 190.3n 0 190.4n {vdd} 225n {vdd} 225.1n 0 240.3n 0 240.4n {vdd})
rdrvenb drvenbs drvenb 50

* PUMP CLOCK
* CLKD runs only while TRACK is low, as from the top level's clock gate.
vddl vddl 0 {vdd}
xclkd clkd clk trackb vddl 0 sg13g2_and2_1

* CODE
* 512 up to frame 3, 0 in frame 3, 1023 from frame 4 on
vc9 c9s 0 pwl(0 {vdd} 140.2n {vdd} 140.3n 0 222.5n 0 222.6n {vdd})
rc9 c9s c9 50
vclow clows 0 pwl(0 0 222.5n 0 222.6n {vdd})
rc8 clows c8 50
rc7 clows c7 50
rc6 clows c6 50
rc5 clows c5 50
rc4 clows c4 50
rc3 clows c3 50
rc2 clows c2 50
rc1 clows c1 50
rc0 clows c0 50
vct cts 0 0
rct cts ct 50

* DEVICE UNDER TEST
xdut vin top c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ct track trackb topon toponb drven drvenb clkd vcmt vrefp vrefn vdd 0 dac_half
* comparator input, ideal until the comparator netlist is placed here
ccomp top 0 20f

.control
save v(top) v(vin) v(vcmt)
tran 20p 265n
meas tran top_fs_low_v min v(top) from=76n to=90n
meas tran top_fs_high_v max v(top) from=126n to=140n
meas tran top_code0_v avg v(top) from=185n to=190n
meas tran kick_up_peak_v max v(top) from=190n to=215n
meas tran top_code1023_v avg v(top) from=235n to=240n
meas tran kick_down_min_v min v(top) from=240n to=265n
meas tran top_max_v max v(top) from=40n to=265n
meas tran top_min_v min v(top) from=40n to=265n
meas tran vcmt_max_v max v(vcmt) from=40n to=265n
.endc
.end
