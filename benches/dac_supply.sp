* dac_supply: mean VDD current of a DAC half over whole frames
.include ../ip/cdac.spice
.include ../ip/dac_driver.spice
.include ../ip/sampler.spice
.include ../ip/bootstrap.spice
.include ../ip/dac_half.spice
.option method=gear reltol=1e-4
.option rshunt=1e12

* SUPPLIES AND REFERENCE
* The clock gate has its own supply, so that vdd carries the DAC half alone.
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
vin vinsrc 0 {0.5*vref}
rin vinsrc vin 50

* CLOCK AND PHASES
* Nine cycles of reset, then 200 ns frames from 45 ns with 24 tracking
* cycles and 16 hold cycles (13 steps). TOPON rises at the start of a frame,
* DRVEN falls 0.3 ns later and TRACK rises 0.6 ns after that. TOPON falls at
* cycle 24 and TRACK half a cycle later, DRVEN rises at cycle 25.
vclk clks 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclk clks clk 50
vtrack tracks 0 pulse(0 {vdd} 45.9n 100p 100p 121.8n 200n)
rtrack tracks track 50
vtrackb trackbs 0 pulse({vdd} 0 45.9n 100p 100p 121.8n 200n)
rtrackb trackbs trackb 50
vtopon topons 0 pulse({vdd} 0 165.1n 100p 100p 79.8n 200n)
rtopon topons topon 50
vtoponb toponbs 0 pulse(0 {vdd} 165.1n 100p 100p 79.8n 200n)
rtoponb toponbs toponb 50
vdrven drvens 0 pulse({vdd} 0 45.3n 100p 100p 124.6n 200n)
rdrven drvens drven 50
vdrvenb drvenbs 0 pulse(0 {vdd} 45.3n 100p 100p 124.6n 200n)
rdrvenb drvenbs drvenb 50

* PUMP CLOCK
* CLKD runs only while TRACK is low, as from the top level's clock gate.
xclkd clkd clk trackb vddl 0 sg13g2_and2_1

* CODE 512
vhigh highs 0 {vdd}
rc9 highs c9 50
vlow lows 0 0
rlow lows low 50

* DEVICE UNDER TEST
xdut vin top c9 low low low low low low low low low low track trackb topon toponb drven drvenb clkd vcmt vrefp vrefn vdd 0 dac_half
* comparator input, ideal until the comparator netlist is placed here
ccomp top 0 20f

.control
save v(xdut.gate) v(vin) i(vdd) v(clkd)
tran 20p 845n
meas tran idd_avg avg i(vdd) from=445n to=845n
meas tran gate_frame1 find v(xdut.gate) at=164n
meas tran gate_frame4 find v(xdut.gate) at=764n
meas tran vin_frame1 find v(vin) at=164n
meas tran vin_frame4 find v(vin) at=764n
let idd_ua = -1e6*idd_avg
if (idd_ua <= 0)
  echo "error: no current drawn from vdd"
  quit 1
end
let vgs_frame1 = gate_frame1 - vin_frame1
let vgs_frame4 = gate_frame4 - vin_frame4
echo "idd_ua = $&idd_ua"
echo "vgs_frame1_v = $&vgs_frame1"
echo "vgs_frame4_v = $&vgs_frame4"
.endc
.end
