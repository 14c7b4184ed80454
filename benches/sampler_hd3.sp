* sampler_hd3: tracking distortion of both DAC halves at 7/16 of the sample rate
.include ../ip/cdac.spice
.include ../ip/dac_driver.spice
.include ../ip/sampler.spice
.include ../ip/bootstrap.spice
.include ../ip/dac_half.spice
.option method=gear reltol=1e-4
.option rshunt=1e12

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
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
* -0.5 dBFS differential (0.944 V peak of the 2 V full scale) at 2.1875 MHz,
* 0.5 V common mode, 50 ohm per side.
.param amplitude={0.944*vref/2}
vinp inpsrc 0 sin(0.5 {amplitude} 2.1875meg 0 0 0)
rinp inpsrc inp 50
vinn innsrc 0 sin(0.5 {-amplitude} 2.1875meg 0 0 0)
rinn innsrc inn 50

* CLOCK AND PHASES
* Nine cycles of reset charge the bootstrap capacitors, then both halves
* track for the rest of the run with the top plates held at VCMT. Tracking
* is periodic in the input, so 16 phases of one input period from 400 ns on
* give the held value at 16 distinct sample phases (tools/sampler_hd3.py).
vclk clks 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclk clks clk 50
vtrack tracks 0 pwl(0 0 45.9n 0 46n {vdd})
rtrack tracks track 50
vtrackb trackbs 0 pwl(0 {vdd} 45.9n {vdd} 46n 0)
rtrackb trackbs trackb 50
vtopon topons 0 {vdd}
rtopon topons topon 50
vtoponb toponbs 0 0
rtoponb toponbs toponb 50
vdrven drvens 0 pwl(0 {vdd} 45.3n {vdd} 45.4n 0)
rdrven drvens drven 50
vdrvenb drvenbs 0 pwl(0 0 45.3n 0 45.4n {vdd})
rdrvenb drvenbs drvenb 50

* PUMP CLOCK
xclkd clkd clk trackb vddl 0 sg13g2_and2_1

* CODE 512, complement on the N side
vhigh highs 0 {vdd}
rhigh highs high 50
vlow lows 0 0
rlow lows low 50

* DEVICES UNDER TEST
xp inp topp high low low low low low low low low low low track trackb topon toponb drven drvenb clkd vcmt vrefp vrefn vdd 0 dac_half
xn inn topn low high high high high high high high high high high track trackb topon toponb drven drvenb clkd vcmt vrefp vrefn vdd 0 dac_half
* comparator inputs, ideal until the comparator netlist is placed here
ccompp topp 0 20f
ccompn topn 0 20f

.control
save v(xp.b9) v(xp.b8) v(xp.b7) v(xp.b6) v(xp.b5) v(xp.b4) v(xp.b3) v(xp.b2) v(xp.b1) v(xp.b0) v(xp.bt)
save v(xn.b9) v(xn.b8) v(xn.b7) v(xn.b6) v(xn.b5) v(xn.b4) v(xn.b3) v(xn.b2) v(xn.b1) v(xn.b0) v(xn.bt)
save v(inp) v(inn)
tran 20p 870n 0 50p

* weighted bottom-plate voltage of each array, which the top plate samples
let held_p = (512*v(xp.b9)+256*v(xp.b8)+128*v(xp.b7)+64*v(xp.b6)+32*v(xp.b5)+16*v(xp.b4)+8*v(xp.b3)+4*v(xp.b2)+2*v(xp.b1)+v(xp.b0)+v(xp.bt))/1024
let held_n = (512*v(xn.b9)+256*v(xn.b8)+128*v(xn.b7)+64*v(xn.b6)+32*v(xn.b5)+16*v(xn.b4)+8*v(xn.b3)+4*v(xn.b2)+2*v(xn.b1)+v(xn.b0)+v(xn.bt))/1024
let held_diff = held_p - held_n
let input_diff = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata sampler_hd3.dat held_diff input_diff
.endc
.end
