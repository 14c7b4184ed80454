* comparator threshold on the DAC top plates across the code range
.include ../ip/comparator.spice
.include ../ip/cdac.spice
.include ../ip/dac_driver.spice
.include ../ip/bootstrap.spice
.include ../ip/sampler.spice
.include ../ip/dac_half.spice
.include ../ip/refcap.spice

.param vcmt={0.8*vref}
.param code=960
.param tper=5n
.param tstart=2n
.param cycles=18
.param width=30u  $ bracket at which the search ends

* SUPPLIES AND REFERENCE
* Regulator onto a 100 nF board capacitor, then 0.5 ohm and 1 nH of bond, and
* the macro's own decoupling.
vvdd vdd 0 {vdd}
vref ref_src 0 {vref}
rreg ref_src ref_board 1
cboard ref_board 0 100n
rbond ref_board ref_bond 0.5
lbond ref_bond vrefp 1n
vrefn vrefn 0 0
xrefcap vrefp vrefn 0 refcap

* PHASES
* Tracking is off and the drivers hold the code from the start. The top-plate
* switches open 0.5 ns before each clock edge and close again 3.4 ns later,
* after the decision, so every decision starts from the top plates at their
* own VCMT with the bottom plates held by the drivers.
vtrack tracks 0 0
rtrack tracks track 50
vtrackb trackbs 0 {vdd}
rtrackb trackbs trackb 50
vtopon topons 0 pulse({vdd} 0 {tstart-0.5n} 100p 100p {3.4n-100p} {tper})
rtopon topons topon 50
vtoponb toponbs 0 pulse(0 {vdd} {tstart-0.5n} 100p 100p {3.4n-100p} {tper})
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
+ vcmtp vrefp vrefn vdd 0 dac_half
xdacn vin topn cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0 ctn track trackb topon toponb drven drvenb clkd
+ vcmtn vrefp vrefn vdd 0 dac_half

* TOP-PLATE LEVEL
* The two top plates are reset to VCMT plus and minus half the differential
* level, which the control section sets after each decision. The threshold
* depends on the sources' impedance through what the reset leaves of the kick,
* so the RC stays at 0.4 ns (with 40 ps it moved by -0.07 mV at code 512 at
* slow).
vcmtn_src vcmtns 0 {vcmt}
vcmtp_src vcmtps 0 {vcmt}
rcmtn vcmtns vcmtn 200
rcmtp vcmtps vcmtp 200
ccmtn vcmtn 0 2p
ccmtp vcmtp 0 2p

* CLOCK
vclk clksrc 0 pulse(0 {vdd} {tstart-0.05n} 100p 100p {tper/2-100p} {tper} {cycles+1})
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
.csparam vcmt={vcmt}
.csparam tper={tper}
.csparam tstart={tstart}
.csparam cycles={cycles}
.csparam width={width}
.option method=gear reltol=1e-4 rshunt=1e12

.control
* THRESHOLD AT EACH CODE
* A binary search on the input, one decision a cycle, until the highest input
* known to be low and the lowest known to be high lie within WIDTH. DEC is
* read just before each falling clock edge, and the input of that decision is
* the differential top-plate voltage just before its rising edge. The
* comparator turns back over about 0.3 mV after a high decision, so only a
* decision that follows a low one counts, and every high one is followed by a
* decision below the highest input known to be low. The first decision, at
* the bottom of the span, must be low.
*
* Each reset leaves about 0.4 of the previous input on the top plates,
* and the kick of the previous decision adds an offset that depends on it.
* The next level is set so that the input lands on its aim, with the kept
* part and the two offsets fitted by least squares to the cycles so far.
*
* The first stop is reported as "Too many iterations without convergence", a
* message left over from the operating point's gmin stepping.
let half = supply/2
let first = -4m
let last = 4m
let tstop = tstart + (cycles - 1)*tper + tper/2 - 0.1n

foreach codeval 64 288 512 736 960
  alterparam code = $codeval
  reset
  save v(topp) v(topn) v(dec)
  let kept = 0.4
  let offset = vector(2)*0
  let count = vector(2)*0
  let sumx = vector(2)*0
  let sumy = vector(2)*0
  let sumxx = vector(2)*0
  let sumxy = vector(2)*0
  let lowest = last
  let highest = first
  let level = first
  let before = first
  let was = 0
  let highs = 0
  let counted = 0
  alter vcmtn_src dc = $&vcmt + $&level/2
  alter vcmtp_src dc = $&vcmt - $&level/2
  let cycle = 1
  while cycle < cycles
    let tread = tstart + (cycle - 1)*tper + tper/2 - 0.1n
    stop when time = $&tread
    let cycle = cycle + 1
  end
  tran 5p $&tstop 0 100p

  let cycle = 1
  while cycle <= cycles
    * DECISION
    let tedge = tstart + (cycle - 1)*tper
    let tbefore = tedge - 0.1n
    let tread = tedge + tper/2 - 0.1n
    let now = time[length(time) - 1]
    if abs(now - tread) > 1p
      echo error: the transient stopped at $&now s in cycle $&cycle at code $codeval, not at the decision
      quit
    end
    let vin = -1e30
    meas tran vin find v(topn) at=$&tbefore
    let vinn = vin
    let vin = -1e30
    meas tran vin find v(topp) at=$&tbefore
    if vinn <= -1e30 | vin <= -1e30
      echo error: the input of cycle $&cycle could not be read at code $codeval
      quit
    end
    let vin = vinn - vin
    let decided = v(dec)[length(v(dec)) - 1] gt half
    if cycle = 1 & decided
      echo error: DEC is high at the bottom of the span at code $codeval
      quit
    end

    * RESET FIT
    if cycle > 1
      let x = before - level
      let y = vin - level
      let count[$&was] = count[$&was] + 1
      let sumx[$&was] = sumx[$&was] + x
      let sumy[$&was] = sumy[$&was] + y
      let sumxx[$&was] = sumxx[$&was] + x*x
      let sumxy[$&was] = sumxy[$&was] + x*y
      let spread = 0
      let cross = 0
      foreach class 0 1
        if count[$class] > 0
          let spread = spread + sumxx[$class] - sumx[$class]*sumx[$class]/count[$class]
          let cross = cross + sumxy[$class] - sumx[$class]*sumy[$class]/count[$class]
        end
      end
      if spread > 0.25e-6
        let kept = cross/spread
      end
      foreach class 0 1
        if count[$class] > 0
          let offset[$class] = (sumy[$class] - kept*sumx[$class])/count[$class]
        end
      end
    end

    * BRACKET
    if counted
      echo point code $codeval vin $&vin high $&decided
      if decided & vin < lowest
        let lowest = vin
      end
      if (decided eq 0) & vin > highest
        let highest = vin
      end
    end

    if lowest - highest <= width
      break
    end

    * NEXT LEVEL
    if decided
      let highs = highs + 1
      let aim = highest - 50u*highs
    else
      let highs = 0
      let aim = (highest + lowest)/2
    end
    let level = (aim - offset[$&decided] - kept*vin)/(1 - kept)
    let before = vin
    let was = decided
    let counted = decided eq 0
    if cycle < cycles
      alter vcmtn_src dc = $&vcmt + $&level/2
      alter vcmtp_src dc = $&vcmt - $&level/2
      resume
    end
    let cycle = cycle + 1
  end
  delete all
end
.endc
.end
