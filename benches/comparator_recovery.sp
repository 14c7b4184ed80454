* comparator recovery after large inputs, with floating top plates
.include ../ip/comparator.spice

.param vcmt={0.8*vref}
.param vlarge=0.4
.param vsmall=1m

* SUPPLIES
vvdd vdd 0 {vdd}

* TOP PLATES
* Each input is a floating 5.5 pF top plate, 5 pF of it to a bottom plate that
* a 50 ohm source drives, as in the DAC. Kickback therefore stays on the top
* plate, as it does in the converter. The plates are set to VCMT through a
* transmission gate that opens at 3 ns, before the first decision.
vcm cm 0 {vcmt}
vset set 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
vsetb setb 0 pwl(0 0 3n 0 3.1n {vdd})
xtgpn cm set inp 0 sg13_lv_nmos w=4u l=0.13u
xtgpp cm setb inp vdd sg13_lv_pmos w=8u l=0.13u
xtgnn cm set inn 0 sg13_lv_nmos w=4u l=0.13u
xtgnp cm setb inn vdd sg13_lv_pmos w=8u l=0.13u
cdacp inp botp 5p
cdacn inn botn 5p
cparp inp 0 0.5p
cparn inn 0 0.5p

* BOTTOM PLATES
* Four decisions with 0.4 V across the inputs, as in the first steps of a
* conversion near full scale, then eight at 1 mV of the other sign, as in the
* last steps; then the same with both signs swapped. The bottom plates move
* 1.5 ns after each decision edge, as the DAC does, and the 1.1 scale makes up
* for the top-plate attenuation. A comparator that keeps a memory of the large
* decisions gets the small ones wrong.
vbotp botsp 0 pwl(0 0 3.5n 0 3.6n {1.1*vlarge/2} 21.5n {1.1*vlarge/2} 21.6n {-1.1*vsmall/2}
+ 61.5n {-1.1*vsmall/2} 61.6n {-1.1*vlarge/2} 81.5n {-1.1*vlarge/2} 81.6n {1.1*vsmall/2})
vbotn botsn 0 pwl(0 0 3.5n 0 3.6n {-1.1*vlarge/2} 21.5n {-1.1*vlarge/2} 21.6n {1.1*vsmall/2}
+ 61.5n {1.1*vsmall/2} 61.6n {1.1*vlarge/2} 81.5n {1.1*vlarge/2} 81.6n {-1.1*vsmall/2})
rbotp botsp botp 50
rbotn botsn botn 50

* CLOCK
* Rising edges at 5 ns and every 5 ns after, through two inverters.
vclk clksrc 0 pulse(0 {vdd} 4.95n 100p 100p 2.4n 5n)
rclk clksrc clkin 50
xclk1p clkb clkin vdd vdd sg13_lv_pmos w=2u l=0.13u
xclk1n clkb clkin 0 0 sg13_lv_nmos w=1u l=0.13u
xclk2p clkc clkb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xclk2n clkc clkb 0 0 sg13_lv_nmos w=3u l=0.13u ng=2

xcmp inp inn clkc dec rdy vdd 0 comparator
Cload_dec dec 0 15f
Cload_rdy rdy 0 15f

.option method=gear reltol=1e-4

.control
save v(dec) v(clkc) v(inp) v(inn)
tran 5p 123n
let half = 0.5*vecmax(v(clkc))
let recovery_errors = 0
let decided = 0
* Small decisions at the edges of 25 to 60 ns want DEC low, and those of
* 85 to 120 ns want it high; DEC is read 1.4 ns after each edge, before the
* bottom plates move.
let edge = 25n
repeat 8
  let when = edge + 1.4n
  meas tran level find v(dec) at=$&when
  if level > half
    let recovery_errors = recovery_errors + 1
  end
  let decided = decided + 1
  let edge = edge + 5n
end
let edge = 85n
repeat 8
  let when = edge + 1.4n
  meas tran level find v(dec) at=$&when
  if level < half
    let recovery_errors = recovery_errors + 1
  end
  let decided = decided + 1
  let edge = edge + 5n
end
if decided ne 16
  echo error: not every small decision was read
  quit
end
print recovery_errors
.endc
