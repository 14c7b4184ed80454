* CLOCKED DOUBLER AND BOOTSTRAP
* The bootstrap capacitor is charged to VDD2 (about 2 VDD) while TRACK is
* low, so the switches see about 1.6 VDD of gate drive during tracking.
.subckt bootstrap VIN GATE TRACK TRACKB CLKD VDD VSS

* PUMP PHASES
* The cross-coupled NANDs drive the pump capacitors with phases that are
* never low together, so each transfer switch is turned off by the other
* phase before its own pump node falls.
* Their clock inputs come through a delay line, so that each refill enable
* (ra, rb) falls three gate delays before its pump node is lifted. The
* cross-coupled input sits next to the output in each NAND stack, so the
* stack node is charged up before its lower device turns off and the falling
* phase cannot pull it below VSS.
xmck_p clkb CLKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmck_n clkb CLKD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmd1_p d1 clkb VDD VDD sg13_lv_pmos w=0.9u l=0.13u $ three times minimum, also drives xcga
xmd1_n d1 clkb VSS VSS sg13_lv_nmos w=0.45u l=0.13u
xmd2_p d2 d1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u $ three times minimum, also drives xcgb
xmd2_n d2 d1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
xmd3_p d3 d2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmd3_n d3 d2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

xmna_p1 cka d2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ 3 kohm at slow, 0.27 pF share within the half cycle
xmna_p2 cka ckb VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xmna_n1 cka ckb nam VSS sg13_lv_nmos w=1.5u l=0.13u
xmna_n2 nam d2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xmnb_p1 ckb d3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xmnb_p2 ckb cka VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xmnb_n1 ckb cka nbm VSS sg13_lv_nmos w=1.5u l=0.13u
xmnb_n2 nbm d3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* refill enables, high only while the clock and the own phase are both low
* The device gated by the own phase is wide, because it alone holds the
* enable while the pump node falls and kicks it down through xmga_p or
* xmgb_p. The clock-gated device sets the fall at the end of the refill and
* stays minimum, because a faster fall kicks the refill gate further below VSS.
xmra_p1 ram CLKD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmra_p2 ra cka ram VDD sg13_lv_pmos w=0.6u l=0.13u
xmra_n1 ra CLKD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmra_n2 ra cka VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xmrb_p1 rbm clkb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmrb_p2 rb ckb rbm VDD sg13_lv_pmos w=0.6u l=0.13u
xmrb_n1 rb clkb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmrb_n2 rb ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* DOUBLER
* The pump nodes are refilled by LV PMOS switches, because an HV NMOS refill
* needs its 1 V threshold (at slow, with 1.08 V source bias) on top of VDD
* and never reaches VDD within the reset cycles. Each refill gate follows its
* own pump node and drops to VSS only while the refill enable is high.
xcpa pa cka cap_cmim w=16u l=16u $ 0.4 pF, VGS 1.6 V in the first frame at slow
xcpb pb ckb cap_cmim w=16u l=16u
xmla pa rga VDD pa sg13_lv_pmos w=2u l=0.13u $ 105 uA/um at slow, VGS = VDD
xmlb pb rgb VDD pb sg13_lv_pmos w=2u l=0.13u
xmga_p rga ra pa pa sg13_hv_pmos w=1u l=0.45u
xmga_n rga ra VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xmgb_p rgb rb pb pb sg13_hv_pmos w=1u l=0.45u
xmgb_n rgb rb VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* The fall of the refill enable kicks the refill gate below VSS through the
* HV inverter (0.17 V at fast). d1 and d2 rise on the same edges as ra and
* rb fall, so these capacitors cancel most of that kick.
xcga rga d1 cap_cmim w=1.14u l=1.14u
xcgb rgb d2 cap_cmim w=1.14u l=1.14u

* TRANSFER SWITCHES
* The gate of each transfer switch (ta, tb) is held between VDD and VDD2: it
* is pulled to VDD2 while its own pump node is down and to VDD while the
* other pump node is down, and the capacitor from the other pump node turns
* it off as soon as that node lifts, before its own node falls. Gated by the
* other pump node directly, the switch saw that node dip below VDD while its
* own was lifted (1.60 V at fast after each turn-off). xmta_l and xmtb_l sit
* in their own wells, tied to the gate node.
xmpa vdd2 ta pa vdd2 sg13_lv_pmos w=3u l=0.13u $ LV, an HV transfer at VGS = VDD passes 6 uA/um at slow
xmpb vdd2 tb pb vdd2 sg13_lv_pmos w=3u l=0.13u
xmta_h ta pa vdd2 vdd2 sg13_lv_pmos w=0.5u l=0.13u
xmta_l ta pb VDD ta sg13_lv_pmos w=1u l=0.13u
xmtb_h tb pb vdd2 vdd2 sg13_lv_pmos w=0.5u l=0.13u
xmtb_l tb pa VDD tb sg13_lv_pmos w=1u l=0.13u
xcta ta pb cap_cmim w=3.6u l=3.6u $ about 20 fF
xctb tb pa cap_cmim w=3.6u l=3.6u

* VDD2 RESERVOIR
* Takes part of the sag when the bootstrap capacitor is reconnected at
* turn-off, so the parked pump node dips less and the next lift raises VDD2
* less. Without it the transfer switches saw 1.55 V from drain to source at
* fast. It costs about 25 mV of first-frame gate drive at slow_hot.
xcv vdd2 VSS cap_cmim w=16u l=16u $ 0.4 pF

* BOOTSTRAP CAPACITOR
xcb bt bb cap_cmim w=23u l=23u $ 0.8 pF, four times the gate load for VGS near 0.8 VDD2
xmchg vdd2 GATE bt bt sg13_hv_pmos w=2u l=0.45u $ charges bt to VDD2 while the gate is low
xmbb bb TRACKB VSS VSS sg13_hv_nmos w=1u l=0.45u $ HV because bb is kicked above 1.32 V at fast

* GATE CONTROL
* Turning on: xmxs pulls x low, xmon connects bt to the gate, and xmin then
* lifts bb to VIN. Turning off: xmoff is four times xmon, so the gate falls
* away from bt at once and xmkeep pulls x back up to bt before bt loses much
* charge.
* At turn-off the falling TRACK edge pulls x below VSS through xmxs and the
* cascode while xmkeep is still off (0.14 V with ff devices and wcs
* capacitors, which put xmon and xmkeep at 3.36 V against bt). The wider
* cascode ties more of x to VDD, and the capacitor from TRACKB lifts x back
* as TRACKB rises.
xmin VIN GATE bb VSS sg13_hv_nmos w=2u l=0.45u
xmon GATE x bt bt sg13_hv_pmos w=2u l=0.45u
xmkeep x GATE bt bt sg13_hv_pmos w=1u l=0.45u $ releases xmon at turn-off, the pull-down pair wins at turn-on
xmx x VDD xm VSS sg13_hv_nmos w=8u l=0.45u $ cascode, twice xmxs so that its gate at VDD holds x
xmxs xm TRACK VSS VSS sg13_hv_nmos w=4u l=0.45u
xcx x TRACKB cap_cmim w=1.6u l=1.6u $ about 4 fF, returns the TRACK kick
xmoff GATE TRACKB VSS VSS sg13_hv_nmos w=8u l=0.45u
.ends bootstrap
