* CLOCKED DOUBLER AND BOOTSTRAP
* The bootstrap capacitor is charged to VDD2 (about 2 VDD) while TRACK is
* low, so the switches see about 1.6 VDD of gate drive during tracking.
.subckt bootstrap VIN GATE TRACK TRACKB CLKD VDD VSS

* PUMP CLOCK PHASES
* Non-overlapping, so that a pump node's refill switch is off before its
* capacitor is lifted. Each NOR takes the other phase from its final buffer.
xmck_p clkb CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u
xmck_n clkb CLKD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmna_p1 nam clkb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmna_p2 na ckb nam VDD sg13_lv_pmos w=1u l=0.13u
xmna_n1 na clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmna_n2 na ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmnb_p1 nbm CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u
xmnb_p2 nb cka nbm VDD sg13_lv_pmos w=1u l=0.13u
xmnb_n1 nb CLKD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmnb_n2 nb cka VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmia_p nai na VDD VDD sg13_lv_pmos w=2u l=0.13u
xmia_n nai na VSS VSS sg13_lv_nmos w=1u l=0.13u
xmib_p nbi nb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmib_n nbi nb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmca_p cka nai VDD VDD sg13_lv_pmos w=8u l=0.13u $ 0.8 pF pump cap in 0.2 ns at slow
xmca_n cka nai VSS VSS sg13_lv_nmos w=4u l=0.13u
xmcb_p ckb nbi VDD VDD sg13_lv_pmos w=8u l=0.13u
xmcb_n ckb nbi VSS VSS sg13_lv_nmos w=4u l=0.13u

* DOUBLER
* The pump nodes are refilled to VDD by PMOS switches, because an HV NMOS
* refill would need its 0.9 V threshold (at slow, with 1.08 V source bias)
* on top of VDD and starts far too slowly. Each refill gate follows its own
* pump node while the node is lifted and drops to VSS otherwise.
xcpa pa cka cap_cmim w=23u l=23u $ 0.8 pF, equal to the bootstrap capacitor for start-up within the reset time
xcpb pb ckb cap_cmim w=23u l=23u
xmra pa rga VDD pa sg13_lv_pmos w=6u l=0.13u $ LV for start-up at slow, an HV refill leaves VGS at 1.39 V
xmrb pb rgb VDD pb sg13_lv_pmos w=6u l=0.13u
xmga_p rga ckb pa pa sg13_hv_pmos w=1u l=0.45u
xmga_n rga ckb VSS VSS sg13_hv_nmos w=1u l=0.45u
xmgb_p rgb cka pb pb sg13_hv_pmos w=1u l=0.45u
xmgb_n rgb cka VSS VSS sg13_hv_nmos w=1u l=0.45u
xmpa vdd2 pb pa vdd2 sg13_hv_pmos w=16u l=0.45u $ transfer switch, VGS only -VDD
xmpb vdd2 pa pb vdd2 sg13_hv_pmos w=16u l=0.45u

* BOOTSTRAP CAPACITOR
xcb bt bb cap_cmim w=23u l=23u $ 0.8 pF, four times the gate load for VGS near 0.8 VDD2
xmchg vdd2 GATE bt bt sg13_hv_pmos w=4u l=0.45u $ charges bt to VDD2 while the gate is low
xmbb bb TRACKB VSS VSS sg13_hv_nmos w=2u l=0.45u $ HV because bb is kicked above 1.32 V at fast

* GATE CONTROL
* Turning on: xmx pulls x low, xmon connects bt to the gate, and xmin then
* lifts bb to VIN. Turning off: xmoff must overpower xmon until xmkeep has
* pulled x back up to bt.
xmin VIN GATE bb VSS sg13_hv_nmos w=4u l=0.45u
xmon GATE x bt bt sg13_hv_pmos w=4u l=0.45u
xmkeep x GATE bt bt sg13_hv_pmos w=2u l=0.45u $ quick release of xmon at turn-off, xmx still wins at turn-on
xmx x TRACK VSS VSS sg13_hv_nmos w=4u l=0.45u
xmoff GATE TRACKB VSS VSS sg13_hv_nmos w=6u l=0.45u $ stronger than xmon at turn-off
.ends bootstrap
