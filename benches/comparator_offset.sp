* comparator offset
.include ../ip/comparator.spice

.param vcmt={0.8*vref}
.param vlow=-10m
.param vhigh=10m
.param tper=5n
.param tstart=5n
.param ncycle=9

* SUPPLIES
vvdd vdd 0 {vdd}
vvddclk vddclk 0 {vdd}

* INPUTS
* The differential input holds vlow for two warm-up decisions and the first
* counted one, then ramps to vhigh at the last, so every counted decision sees
* a slightly higher input. The warm-up decisions are not read, because the first
* decisions after the operating point start from a fully recharged tail.
vsrcp srcp 0 pwl(0 {vcmt+vlow/2} {tstart+2*tper} {vcmt+vlow/2} {tstart+(ncycle+1)*tper} {vcmt+vhigh/2})
vsrcn srcn 0 pwl(0 {vcmt-vlow/2} {tstart+2*tper} {vcmt-vlow/2} {tstart+(ncycle+1)*tper} {vcmt-vhigh/2})
rsrcp srcp inp 50
rsrcn srcn inn 50
ctopp inp 0 5p
ctopn inn 0 5p

* CLOCK
vclk clksrc 0 pulse(0 {vdd} {tstart-0.05n} 100p 100p {tper/2-100p} {tper})
rclk clksrc clkin 50
xclk1p clkb clkin vddclk vddclk sg13_lv_pmos w=2u l=0.13u ng=1
xclk1n clkb clkin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xclk2p clkc clkb vddclk vddclk sg13_lv_pmos w=6u l=0.13u ng=2
xclk2n clkc clkb 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
Cwire_clkc clkc 0 5f

* DEVICE UNDER TEST
xcmp inp inn clkc dec rdy vdd 0 comparator

* LOADS
Cload_dec dec 0 10f
Cwire_dec dec 0 5f
Cload_rdy rdy 0 10f
Cwire_rdy rdy 0 5f

.csparam supply={vdd}
.csparam tper={tper}
.csparam tstart={tstart}
.csparam ncycle={ncycle}
.csparam tstop={tstart+(ncycle+2)*tper}
.option method=gear reltol=1e-4

.control
* BRACKETING SEARCH
* Each pass ramps across the present bracket in eight steps and keeps the input
* just below the first 1 and the one just above the last 0, so the bracket
* shrinks eightfold a pass until it reaches any band in which the decision
* depends on the one before. The input is read from the simulation at each clock
* edge, which includes the lag of the source resistance and top-plate load.
* The bracket lives in shell variables because vectors stay in the plot of the
* transient that made them.
set lo = -10e-3
set hi = 10e-3
set found = 0
set pass = 0
repeat 5
  let pass = $pass + 1
  set pass = "$&pass"
  alterparam vlow = $lo
  alterparam vhigh = $hi
  reset
  save v(dec) v(inp) v(inn)
* A 50 ps largest step gives every sample's offset within 0.05 mV of the
* 5 ps step in a quarter of the CPU time.
  tran 5p $&tstop 0 50p
  let missing = -1e30
  let vdiff = v(inp) - v(inn)
  let half = supply/2
  let bad = 0
  let changes = 0
  let decfirst = -1
  let declast = -1
  let vbelow = missing
  let vabove = missing
  let vprev = missing
  let seenone = 0
  let cycle = 0
  while cycle < ncycle
    let tedge = tstart + (cycle + 2)*tper + 0.1n
    let tread = tstart + (cycle + 2)*tper + tper/2 - 0.1n
    let decread = missing
    let vread = missing
    meas tran decread find v(dec) at=$&tread
    meas tran vread find vdiff at=$&tedge
    if decread <= missing
      let bad = bad + 1
    end
    if vread <= missing
      let bad = bad + 1
    end
    let decnow = decread gt half ? 1 : 0
    if cycle = 0
      let decfirst = decnow
    else
      if decnow ne declast
        let changes = changes + 1
      end
      if decnow = 1 and seenone = 0
        let vbelow = vprev
        let seenone = 1
      end
      if decnow = 1 and declast = 0
        let vabove = vread
      end
    end
    let declast = decnow
    let vprev = vread
    let cycle = cycle + 1
  end
  if bad > 0
    echo error: $&bad readings failed in pass $pass
    quit
  end

  * DEC must be 0 at the bottom of the first ramp and 1 at its top. Later, a
  * ramp inside the band of history-dependent decisions ends the search.
  if decfirst ne 0 or declast ne 1
    if $pass = 1
      echo error: DEC does not change between -10 mV and 10 mV
      quit
    end
    echo note: DEC does not change once along the ramp in pass $pass
    break
  end
  if changes gt 1
    echo note: DEC changes $&changes times along the ramp in pass $pass
  end
  set lo = "$&vbelow"
  set hi = "$&vabove"
  echo pass $pass bracket $lo to $hi
  let width = vabove - vbelow
  if width < 0.1e-3
    set found = 1
    break
  end
end

if $found = 0
  echo note: the bracket stayed wider than 0.1 mV after 5 passes
end
* The signed figure feeds the spread over seeds, the magnitude the single run.
let offset_signed_mv = 1e3*($lo + $hi)/2
let offset_mv = abs(offset_signed_mv)
let resolution_mv = 1e3*($hi - $lo)/2
print offset_signed_mv offset_mv resolution_mv
.endc
