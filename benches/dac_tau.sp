* dac_tau: DAC half settling on a 256 LSB code step
.include ../ip/cdac.spice
.include ../ip/dac_driver.spice
.include ../ip/sampler.spice
.include ../ip/bootstrap.spice
.include ../ip/dac_half.spice
.include ../ip/comparator.spice
.include ../ip/refcap.spice
.option method=gear reltol=1e-4
.option rshunt=1e12

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefn vrefn 0 0
vrefsrc vrefsrc 0 {vref}
rreg vrefsrc vboard 1
cboard vboard 0 100n
rbond vboard vbond 0.5
lbond vbond vrefp 1n
xrefcap vrefp vrefn 0 refcap

* COMMON-MODE SOURCE
vcmsrc vcmsrc 0 {0.8*vref}
rcm vcmsrc vcmt 2k
ccm vcmt 0 20p

* INPUT
vin vinsrc 0 {0.5*vref}
rin vinsrc vin 50

* CLOCK AND PHASES
* Reset state until 40 ns (TRACK low, drivers at 512), tracking to 102.8 ns,
* sampling at 100 ns, drivers on at 105 ns, code 512 -> 768 at 115 ns.
vclk clks 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclk clks clk 50
vtrack tracks 0 pwl(0 0 40.9n 0 41n {vdd} 102.8n {vdd} 102.9n 0)
rtrack tracks track 50
vtrackb trackbs 0 pwl(0 {vdd} 40.9n {vdd} 41n 0 102.8n 0 102.9n {vdd})
rtrackb trackbs trackb 50
vtopon topons 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rtopon topons topon 50
vtoponb toponbs 0 pwl(0 0 100n 0 100.1n {vdd})
rtoponb toponbs toponb 50
vdrven drvens 0 pwl(0 {vdd} 40.3n {vdd} 40.4n 0 105n 0 105.1n {vdd})
rdrven drvens drven 50
vdrvenb drvenbs 0 pwl(0 0 40.3n 0 40.4n {vdd} 105n {vdd} 105.1n 0)
rdrvenb drvenbs drvenb 50

* PUMP CLOCK
* CLKD runs only while TRACK is low, as from the top level's clock gate.
vddl vddl 0 {vdd}
xclkd clkd clk trackb vddl 0 sg13g2_and2_1

* CODE
vc9 c9s 0 {vdd}
rc9 c9s c9 50
vc8 c8s 0 pwl(0 0 115n 0 115.1n {vdd})
rc8 c8s c8 50
vlow lows 0 0
rlow lows low 50

* DEVICE UNDER TEST
xdut vin top c9 c8 low low low low low low low low low track trackb topon toponb drven drvenb clkd vcmt vrefp vrefn vdd 0 dac_half
* COMPARATOR LOAD
* In reset, as while the code moves; the other input sits at VCMT.
vclkc clkcs 0 0
rclkc clkcs clkc 50
xcmp top vcmt clkc dec rdy vdd 0 comparator

.csparam reference={vref}

.control
save v(top) v(c8) v(xdut.gate) v(vin)
tran 20p 125n
meas tran vtop_512 avg v(top) from=113n to=115n
meas tran vtop_768 avg v(top) from=124n to=125n
meas tran gate_track find v(xdut.gate) at=99n
meas tran vin_track find v(vin) at=99n
if (vtop_768 = vtop_512)
  echo "error: top plate did not step"
  quit 1
end
let step_mv = 1000*(vtop_768 - vtop_512)
* The code step moves the bottom plates of 256 of the 1024 units by VREF.
let attenuation = step_mv/(250*reference)
let vgs_track = gate_track - vin_track
echo "step_mv = $&step_mv"
echo "attenuation = $&attenuation"
echo "vgs_track_v = $&vgs_track"
set wr_singlescale
set wr_vecnames
linearize
wrdata dac_tau.dat v(top) v(c8)
.endc
.end
