* dac_mixed: DAC half settling on mixed code steps behind the board reference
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
* Regulator onto a 100 nF board capacitor, then 0.5 ohm and 1 nH of bond, and
* the macro's own decoupling.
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
* sampling at 100 ns, drivers on at 105 ns, first code edge at 115 ns.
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
* One source per bit through 50 ohm, 100 ps edges. The sequence starts at
* code 512 and is written in by tools/dac_mixed.py.
* BEGIN codes, written by tools/dac_mixed.py
.param tstop=125n
vc9 c9s 0 {vdd}
vc8 c8s 0 pwl(0 0 115n 0 115.1n {vdd})
vc7 c7s 0 0
vc6 c6s 0 0
vc5 c5s 0 0
vc4 c4s 0 0
vc3 c3s 0 0
vc2 c2s 0 0
vc1 c1s 0 0
vc0 c0s 0 0
* END codes
rc9 c9s c9 50
rc8 c8s c8 50
rc7 c7s c7 50
rc6 c6s c6 50
rc5 c5s c5 50
rc4 c4s c4 50
rc3 c3s c3 50
rc2 c2s c2 50
rc1 c1s c1 50
rc0 c0s c0 50
vct cts 0 0
rct cts ct 50

* DEVICE UNDER TEST
xdut vin top c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ct track trackb topon toponb drven drvenb clkd vcmt vrefp vrefn vdd 0
+ dac_half

* COMPARATOR LOAD
* In reset, as while the code moves; the other input sits at VCMT.
vclkc clkcs 0 0
rclkc clkcs clkc 50
xcmp top vcmt clkc dec rdy vdd 0 comparator

.csparam reference={vref}
.csparam stop={tstop}

.control
save v(top) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vrefp)
tran 20p $&stop
echo "vref_v = $&reference"
set wr_singlescale
set wr_vecnames
linearize
wrdata dac_mixed.dat v(top) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vrefp)
.endc
.end
