* comparator kickback on the DAC top plates at full-scale codes
.include ../ip/comparator.spice
.include ../ip/cdac.spice
.include ../ip/dac_driver.spice
.include ../ip/bootstrap.spice
.include ../ip/sampler.spice
.include ../ip/dac_half.spice
.include ../ip/refcap.spice
.include ../ip/vcm.spice

.param vcmt={0.8*vref}
.param code=960
.param tper=5n
.param tstart=5n

* SUPPLIES AND REFERENCE
* Regulator onto a 100 nF board capacitor, then 0.5 ohm and 1 nH of bond, and
* the macro's own decoupling and VCMT divider.
vvdd vdd 0 {vdd}
vref ref_src 0 {vref}
rreg ref_src ref_board 1
cboard ref_board 0 100n
rbond ref_board ref_bond 0.5
lbond ref_bond vrefp 1n
vrefn vrefn 0 0
xrefcap vrefp vrefn 0 refcap
xvcm vrefp vcmt 0 vcm

* PHASES
* Tracking is off and the drivers hold the code from the start. The top-plate
* switches open at 3 ns, so both top plates float at VCMT, with the bottom
* plates held by the drivers, when the comparator is clocked.
vtrack tracks 0 0
rtrack tracks track 50
vtrackb trackbs 0 {vdd}
rtrackb trackbs trackb 50
vtopon topons 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
rtopon topons topon 50
vtoponb toponbs 0 pwl(0 0 3n 0 3.1n {vdd})
rtoponb toponbs toponb 50
vdrven drvens 0 {vdd}
rdrven drvens drven 50
vdrvenb drvenbs 0 0
rdrvenb drvenbs drvenb 50
vclkd clkds 0 0
rclkd clkds clkd 50
vin vins 0 {vcmt}
rin vins vin 50

* CODES
* The P array takes the code and the N array its complement, with the
* termination unit at VREFN on the P side and at VREFP on the N side.
.param b9={floor(code/512)-2*floor(code/1024)}
.param b8={floor(code/256)-2*floor(code/512)}
.param b7={floor(code/128)-2*floor(code/256)}
.param b6={floor(code/64)-2*floor(code/128)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
vcp9 cp9s 0 {vdd*b9}
vcp8 cp8s 0 {vdd*b8}
vcp7 cp7s 0 {vdd*b7}
vcp6 cp6s 0 {vdd*b6}
vcp5 cp5s 0 {vdd*b5}
vcp4 cp4s 0 {vdd*b4}
vcp3 cp3s 0 {vdd*b3}
vcp2 cp2s 0 {vdd*b2}
vcp1 cp1s 0 {vdd*b1}
vcp0 cp0s 0 {vdd*b0}
vcn9 cn9s 0 {vdd*(1-b9)}
vcn8 cn8s 0 {vdd*(1-b8)}
vcn7 cn7s 0 {vdd*(1-b7)}
vcn6 cn6s 0 {vdd*(1-b6)}
vcn5 cn5s 0 {vdd*(1-b5)}
vcn4 cn4s 0 {vdd*(1-b4)}
vcn3 cn3s 0 {vdd*(1-b3)}
vcn2 cn2s 0 {vdd*(1-b2)}
vcn1 cn1s 0 {vdd*(1-b1)}
vcn0 cn0s 0 {vdd*(1-b0)}
rcp9 cp9s cp9 50
rcp8 cp8s cp8 50
rcp7 cp7s cp7 50
rcp6 cp6s cp6 50
rcp5 cp5s cp5 50
rcp4 cp4s cp4 50
rcp3 cp3s cp3 50
rcp2 cp2s cp2 50
rcp1 cp1s cp1 50
rcp0 cp0s cp0 50
rcn9 cn9s cn9 50
rcn8 cn8s cn8 50
rcn7 cn7s cn7 50
rcn6 cn6s cn6 50
rcn5 cn5s cn5 50
rcn4 cn4s cn4 50
rcn3 cn3s cn3 50
rcn2 cn2s cn2 50
rcn1 cn1s cn1 50
rcn0 cn0s cn0 50
vctp ctps 0 0
rctp ctps ctp 50
vctn ctns 0 {vdd}
rctn ctns ctn 50

* DAC HALVES
xdacp vin topp cp9 cp8 cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0 ctp track trackb topon toponb drven drvenb clkd
+ vcmt vrefp vrefn vdd 0 dac_half
xdacn vin topn cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0 ctn track trackb topon toponb drven drvenb clkd
+ vcmt vrefp vrefn vdd 0 dac_half

* CLOCK
vclk clksrc 0 pulse(0 {vdd} {tstart-0.05n} 100p 100p {tper/2-100p} {tper} 3)
rclk clksrc clkin 50
xclk1p clkb clkin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xclk1n clkb clkin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xclk2p clkc clkb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xclk2n clkc clkb 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
Cwire_clkc clkc 0 5f

* DEVICE UNDER TEST
* Connected as in the macro, INP to the N top plate.
xcmp topn topp clkc dec rdy vdd 0 comparator
Cload_dec dec 0 15f
Cload_rdy rdy 0 15f

.csparam supply={vdd}
.csparam tper={tper}
.csparam tstart={tstart}
.option method=gear reltol=1e-4 rshunt=1e12

.control
* KICK AT EACH CODE
* The differential top-plate voltage is taken just before each of the second
* and third clock edges, and the kick is its largest departure from there
* until the latch outputs are half the supply apart, which is when the
* decision is made. The first edge is not read, because the top plates still
* settle from the opening of their switches. The worst figures live in shell
* variables because vectors stay in the plot of the transient that made them.
set kworst = 0
set cworst = 0
foreach codeval 960 64
  alterparam code = $codeval
  reset
  save v(topp) v(topn) v(clkc) v(xcmp.outp) v(xcmp.outn)
  tran 2p 17n 0 50p
  let missing = -1e30
  let half = supply/2
  let vdiff = v(topn) - v(topp)
  let vcm = (v(topn) + v(topp))/2
  let dout = abs(v(xcmp.outp) - v(xcmp.outn))
  let cycle = 1
  while cycle <= 2
    let tedge = missing
    let tdec = missing
    let vbefore = missing
    let cbefore = missing
    let kmax = missing
    let kmin = missing
    let cmax = missing
    let cmin = missing
    let tfrom = tstart + cycle*tper - 0.2n
    meas tran tedge when v(clkc)=half rise=1 from=$&tfrom
    meas tran tdec when dout=half rise=1 from=$&tedge
    let tbefore = tedge - 0.05n
    meas tran vbefore find vdiff at=$&tbefore
    meas tran cbefore find vcm at=$&tbefore
    meas tran kmax max vdiff from=$&tedge to=$&tdec
    meas tran kmin min vdiff from=$&tedge to=$&tdec
    meas tran cmax max vcm from=$&tedge to=$&tdec
    meas tran cmin min vcm from=$&tedge to=$&tdec
    foreach name tedge tdec vbefore cbefore kmax kmin cmax cmin
      if $name <= missing
        echo error: measurement $name failed at code $codeval in cycle $&cycle
        quit
      end
    end
    let k = abs(kmax - vbefore) gt abs(kmin - vbefore) ? abs(kmax - vbefore) : abs(kmin - vbefore)
    let c = abs(cmax - cbefore) gt abs(cmin - cbefore) ? abs(cmax - cbefore) : abs(cmin - cbefore)
    echo code $codeval cycle $&cycle differential kick $&k V, common-mode kick $&c V
    if k gt $kworst
      set kworst = "$&k"
    end
    if c gt $cworst
      set cworst = "$&c"
    end
    let cycle = cycle + 1
  end
end
let kick_diff_mv = 1e3*$kworst
let kick_cm_mv = 1e3*$cworst
print kick_diff_mv kick_cm_mv
.endc
