* comparator noise
.include ../ip/comparator.spice

.param vcmt={0.8*vref}
.param vstep=1m
.param tedge=1n

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figure is an estimate from .noise. A transient copy gives
* the integration window and gain, and two biased copies give the densities,
* which tools/noise_integrate.py integrates.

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
* Tail on and both outputs held at their mid-integration voltage through
* inductors, which are noiseless and open at the frequencies of interest. The
* latch outputs are held low as they are before the latch fires, so that the
* tail stop stays on.
vinpre inpre 0 dc {vcmt} ac 1
vinnpre innpre 0 {vcmt}
xpre inpre innpre vdd decpre rdypre vdd 0 comparator
vholdpre holdpre 0 {vdd}
lholdp holdpre xpre.dp 1
lholdn holdpre xpre.dn 1
vopre xpre.outp 0 0
vonpre xpre.outn 0 0

* LATCH COPY
* DP and DN are driven at the level where the latch starts to regenerate, and
* both latch outputs are held at their common mode by sources whose currents are
* sensed by noiseless controlled sources. The density is the output noise current
* referred to DP through the latch input devices.
vinlat inlat 0 {vcmt}
xlat inlat inlat vdd declat rdylat vdd 0 comparator
vdplat xlat.dp 0 dc {vdd} ac 1
vdnlat xlat.dn 0 {vdd}
volp xlat.outp 0 0
voln xlat.outn 0 0
hsensep sensep 0 volp 1
hsensen sensen 0 voln 1

.csparam supply={vdd}
.csparam tedge={tedge}
.csparam vstep={vstep}
.option method=gear reltol=1e-4

.control
tran 2p 3n

let missing = -1e30
foreach name tclk tlatp tlatn
  let $name = missing
end
let lo = 0.1*supply
let half = 0.5*supply

* INTEGRATION WINDOW
meas tran tclk when v(clkc)=half rise=1
meas tran tlatp when v(xtran.outp)=lo rise=1
meas tran tlatn when v(xtran.outn)=lo rise=1
let dout = abs(v(xtran.outp) - v(xtran.outn))
let dpre = abs(v(xtran.dn) - v(xtran.dp))
let cpre = (v(xtran.dp) + v(xtran.dn))/2
let tdec = missing
meas tran tdec when dout=half rise=1

let failed = 0
foreach name tclk tlatp tlatn tdec
  if $name <= missing
    echo error: measurement $name failed
    let failed = failed + 1
  end
end
if failed > 0
  echo error: the transient copy did not decide, no figure printed
  quit
end

* The preamplifier gain peaks once DP and DN have fallen far enough to release
* the latch, and that instant ends the integration window.
let lcm = (v(xtran.outp) + v(xtran.outn))/2
let dpeak = missing
let tpeak = missing
meas tran dpeak max dpre from=$&tclk to=$&tdec
let dnear = 0.99*dpeak
meas tran tpeak when dpre=$&dnear rise=1 from=$&tclk
foreach name dpeak tpeak
  if $name <= missing
    echo error: measurement $name failed
    quit
  end
end
let tint = tpeak - tclk
let tregen = tdec - tpeak
let vtrip = missing
let vlatch = missing
meas tran vtrip find cpre at=$&tpeak
meas tran vlatch find lcm at=$&tpeak
foreach name vtrip vlatch
  if $name <= missing
    echo error: measurement $name failed
    quit
  end
end
let gain = dpeak/vstep
if gain le 1
  echo error: preamplifier gain $&gain is not above 1
  quit
end

* BIAS THE NOISE COPIES
* The outputs start from the supply, so the mid-integration bias is taken half
* way between the supply and the trip level rather than at a time.
let vmid = (supply + vtrip)/2
alter vholdpre dc = $&vmid
alter vdplat dc = $&vtrip
alter vdnlat dc = $&vtrip
alter volp dc = $&vlatch
alter voln dc = $&vlatch

* Vectors live in their own plot, so the window and gain go to variables.
set tint = "$&tint"
set tregen = "$&tregen"
set gain = "$&gain"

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
print preamp_density_v2hz latch_density_v2hz integration_window_s regeneration_window_s preamp_gain
.endc
