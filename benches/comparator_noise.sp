* comparator noise
.include ../ip/comparator.spice

.param vcmt={0.8*vref}
.param vstep=1m
.param tedge=1n

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figure is an estimate from .noise. A transient copy gives
* the integration window and gain, and two biased copies give the densities.
* The preamplifier density is integrated over 1/(2 Tint), the noise bandwidth of
* an integrator of window Tint. The latch density at its own input is
* integrated over its regeneration window and divided by the preamplifier gain.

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
* The latch inputs are driven at the voltage where the latch starts, and its
* outputs are held at their starting level. The density is taken across the
* internal nodes and referred to the latch input.
vinlat inlat 0 {vcmt}
xlat inlat inlat vdd declat rdylat vdd 0 comparator
vdplat xlat.dp 0 dc {vdd} ac 1
vdnlat xlat.dn 0 {vdd}
volp xlat.outp 0 0
voln xlat.outn 0 0

.csparam supply={vdd}
.csparam tedge={tedge}
.csparam vstep={vstep}
.option method=gear reltol=1e-4

.control
save v(clkc) v(xtran.dp) v(xtran.dn) v(xtran.outp) v(xtran.outn)
tran 2p 3n

let missing = -1e30
foreach name tclk tlatp tlatn tdecp tdecn
  let $name = missing
end
let lo = 0.1*supply
let half = 0.5*supply

* INTEGRATION WINDOW
meas tran tclk when v(clkc)=half rise=1
meas tran tlatp when v(xtran.outp)=lo rise=1
meas tran tlatn when v(xtran.outn)=lo rise=1
meas tran tdecp when v(xtran.outp)=half rise=1
meas tran tdecn when v(xtran.outn)=half rise=1
let dout = v(xtran.outp) - v(xtran.outn)
let dpre = v(xtran.dn) - v(xtran.dp)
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

let tlat = tlatp lt tlatn ? tlatp : tlatn
let tint = tlat - tclk
let tregen = tdec - tlat
let tmid = tclk + tint/2
let vmid = missing
let vtrip = missing
let dtrip = missing
meas tran vmid find cpre at=$&tmid
meas tran vtrip find cpre at=$&tlat
meas tran dtrip find dpre at=$&tlat
foreach name vmid vtrip dtrip
  if $name <= missing
    echo error: measurement $name failed
    quit
  end
end
let gain = dtrip/vstep
if gain le 1
  echo error: preamplifier gain $&gain is not above 1
  quit
end

* BIAS THE NOISE COPIES
alter vholdpre dc = $&vmid
alter vdplat dc = $&vtrip
alter vdnlat dc = $&vtrip
alter volp dc = $&lo
alter voln dc = $&lo

* PREAMPLIFIER DENSITY
noise v(xpre.dp, xpre.dn) vinpre dec 20 1e6 1e10
let spre = missing
meas noise spre find inoise_spectrum at=1e8
destroy
.endc
