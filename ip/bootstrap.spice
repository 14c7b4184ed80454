* CLOCKED DOUBLER AND BOOTSTRAP
* The bootstrap capacitor is charged to VDD2 (about 2 VDD) while TRACK is
* low, so the switches see about 1.6 VDD of gate drive during tracking.
.subckt bootstrap VIN GATE TRACK TRACKB CLKD VDD VSS

* PUMP PHASES
* Cross-coupled NANDs give phases that are never low together, and drive the
* pump capacitors directly. Both pump nodes then never sit at VDD at once, so
* VDD2 cannot share charge back into them between phases.
xmck_p clkb CLKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmck_n clkb CLKD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmna_p1 cka clkb VDD VDD sg13_lv_pmos w=1u l=0.13u $ lifts the pump node, 0.2 pF share in 2 ns at slow
xmna_p2 cka ckb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmna_n1 cka clkb nam VSS sg13_lv_nmos w=1u l=0.13u
xmna_n2 nam ckb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmnb_p1 ckb CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u
xmnb_p2 ckb cka VDD VDD sg13_lv_pmos w=1u l=0.13u
xmnb_n1 ckb CLKD nbm VSS sg13_lv_nmos w=1u l=0.13u
xmnb_n2 nbm cka VSS VSS sg13_lv_nmos w=1u l=0.13u

* DOUBLER
* Cross-coupled: each pump node's refill and transfer switch are gated by the
* other pump node, so the two never conduct together. The refill is HV NMOS
* because its gate reaches 2 VDD.
xcpa pa cka cap_cmim w=16u l=16u $ 0.4 pF, start-up within the reset cycles
xcpb pb ckb cap_cmim w=16u l=16u
xmra VDD pb pa VSS sg13_hv_nmos w=2u l=0.45u
xmrb VDD pa pb VSS sg13_hv_nmos w=2u l=0.45u
xmpa vdd2 pb pa vdd2 sg13_lv_pmos w=2u l=0.13u $ LV, every node pair stays within VDD
xmpb vdd2 pa pb vdd2 sg13_lv_pmos w=2u l=0.13u

* BOOTSTRAP CAPACITOR
xcb bt bb cap_cmim w=23u l=23u $ 0.8 pF, four times the gate load for VGS near 0.8 VDD2
xmchg vdd2 GATE bt bt sg13_hv_pmos w=2u l=0.45u $ charges bt to VDD2 while the gate is low
xmbb bb TRACKB VSS VSS sg13_hv_nmos w=1u l=0.45u $ HV because bb is kicked above 1.32 V at fast

* GATE CONTROL
* Turning on: xmx pulls x low, xmon connects bt to the gate, and xmin then
* lifts bb to VIN. Turning off: xmoff must overpower xmon until xmkeep has
* pulled x back up to bt.
xmin VIN GATE bb VSS sg13_hv_nmos w=2u l=0.45u
xmon GATE x bt bt sg13_hv_pmos w=2u l=0.45u
xmkeep x GATE bt bt sg13_hv_pmos w=1u l=0.45u $ quick release of xmon at turn-off, xmx still wins at turn-on
xmx x TRACK VSS VSS sg13_hv_nmos w=2u l=0.45u
xmoff GATE TRACKB VSS VSS sg13_hv_nmos w=8u l=0.45u $ stronger than xmon at turn-off
.ends bootstrap
