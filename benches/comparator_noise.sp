* comparator noise
.include ../ip/comparator.spice

.param vcmt={0.8*vref}
.param vstep=1m
.param tedge=1n

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figure is an estimate from .noise. A transient copy gives
* the integration window, the regeneration window and the preamplifier gain, and
* two biased copies give the densities, which tools/noise_integrate.py
* integrates.

* SUPPLIES
vvdd vdd 0 {vdd}
vvddclk vddclk 0 {vdd}

* TRANSIENT COPY
vsrcp srcp 0 {vcmt+vstep/2}
vsrcn srcn 0 {vcmt-vstep/2}
rsrcp srcp inp 50
rsrcn srcn inn 50
ctopp inp 0 5p
ctopn inn 0 5p
vclk clksrc 0 pulse(0 {vdd} {tedge-0.05n} 100p 100p 2.4n 5n)
rclk clksrc clkin 50
xclk1p clkb clkin vddclk vddclk sg13_lv_pmos w=2u l=0.13u ng=1
xclk1n clkb clkin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xclk2p clkc clkb vddclk vddclk sg13_lv_pmos w=6u l=0.13u ng=2
xclk2n clkc clkb 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
Cwire_clkc clkc 0 5f
xtran inp inn clkc dec rdy vdd 0 comparator
Cload_dec dec 0 15f
Cload_rdy rdy 0 15f

* PREAMPLIFIER COPY
* CLKC high, the tail held at its mid-integration voltage and both outputs held
* at theirs through inductors, which are noiseless and open at the frequencies
* of interest. The tail source only fixes the common mode, so the differential
* density is that of the pair. The latch outputs are held high as they are
* before the latch fires.
vinpre inpre 0 dc {vcmt} ac 1
vinnpre innpre 0 {vcmt}
xpre inpre innpre vdd decpre rdypre vdd 0 comparator
vholdpre holdpre 0 {vdd}
lholdp holdpre xpre.dp 1
lholdn holdpre xpre.dn 1
vtailpre xpre.tail 0 {vcmt/2}
vopre xpre.outp 0 {vdd}
vonpre xpre.outn 0 {vdd}

* LATCH COPY
* CLKC high, DP and DN driven at their level where the latch outputs leave
* reset, and both latch outputs held at their common mode there by sources
* whose currents are sensed by noiseless controlled sources. The density is
* the output noise current referred to DP through the latch input devices.
vinlat inlat 0 {vcmt}
xlat inlat inlat vdd declat rdylat vdd 0 comparator
vdplat xlat.dp 0 dc {vdd} ac 1
vdnlat xlat.dn 0 {vdd}
volp xlat.outp 0 {vdd}
voln xlat.outn 0 {vdd}
hsensep sensep 0 volp 1
hsensen sensen 0 voln 1

.csparam supply={vdd}
.csparam tedge={tedge}
.csparam vstep={vstep}
.option method=gear reltol=1e-4

.control
tran 2p 3n

let missing = -1e30
let half = 0.5*supply
let hi = 0.9*supply
foreach name tclk tfire tlat tdec
  let $name = missing
end

* WINDOWS
* The latch fires when its own clock crosses half the supply, and its outputs
* leave reset when their common mode has fallen by a tenth of the supply. The
* integration window runs from CLKC to that instant, and the regeneration
* window from there to a latch output difference of half the supply.
let lcm = (v(xtran.outp) + v(xtran.outn))/2
let dout = abs(v(xtran.outp) - v(xtran.outn))
let dpre = v(xtran.dn) - v(xtran.dp)
let cpre = (v(xtran.dp) + v(xtran.dn))/2
meas tran tclk when v(clkc)=half rise=1
meas tran tfire when v(xtran.clkl)=half rise=1
meas tran tlat when lcm=hi fall=1
meas tran tdec when dout=half rise=1
let failed = 0
foreach name tclk tfire tlat tdec
  if $name <= missing
    echo error: measurement $name failed
    let failed = failed + 1
  end
end
if failed > 0
  echo error: the transient copy did not decide, no figure printed
  quit
end

foreach name dfire dlat vtrip vlatch vtail
  let $name = missing
end
let tmid = (tclk + tlat)/2
meas tran dfire find dpre at=$&tfire
meas tran dlat find dpre at=$&tlat
meas tran vtrip find cpre at=$&tlat
meas tran vlatch find lcm at=$&tlat
meas tran vtail find v(xtran.tail) at=$&tmid
foreach name dfire dlat vtrip vlatch vtail
  if $name <= missing
    echo error: measurement $name failed
    quit
  end
end
let tint = tlat - tclk
let tregen = tdec - tlat
let gain_fire = dfire/vstep
let gain = dlat/vstep
if gain le 1
  echo error: preamplifier gain $&gain is not above 1
  quit
end

* BIAS THE NOISE COPIES
* The outputs start from the supply, so the mid-integration bias is taken half
* way between the supply and their level where the latch leaves reset.
let vmid = (supply + vtrip)/2
alter vholdpre dc = $&vmid
alter vtailpre dc = $&vtail
alter vdplat dc = $&vtrip
alter vdnlat dc = $&vtrip
alter volp dc = $&vlatch
alter voln dc = $&vlatch

* Vectors live in their own plot, so the windows and gains go to variables.
set tint = "$&tint"
set tregen = "$&tregen"
set gain = "$&gain"
set gainfire = "$&gain_fire"

* PREAMPLIFIER DENSITY
* Index 40 of 20 points a decade from 1 MHz is 100 MHz, above the flicker
* corner and below the poles of the biased copies.
noise v(xpre.dp, xpre.dn) vinpre dec 20 1e6 1e10
setplot noise1
let fwhite = frequency[40]
if abs(fwhite/1e8 - 1) gt 1e-6
  echo error: noise frequency grid is not as expected
  quit
end
let spre = inoise_spectrum[40]^2
print inoise_spectrum[20] inoise_spectrum[40] inoise_spectrum[60]

* LATCH DENSITY
noise v(sensep, sensen) vdplat dec 20 1e6 1e10
setplot noise3
let slat = inoise_spectrum[40]^2
print inoise_spectrum[20] inoise_spectrum[40] inoise_spectrum[60]

* INTEGRATION
* tools/noise_integrate.py reads these five figures from the log and
* integrates the densities over the two windows.
let preamp_density_v2hz = noise1.spre
let latch_density_v2hz = slat
let integration_window_s = $tint
let regeneration_window_s = $tregen
let preamp_gain = $gain
let preamp_gain_at_clock = $gainfire
print preamp_density_v2hz latch_density_v2hz integration_window_s regeneration_window_s preamp_gain preamp_gain_at_clock
.endc
