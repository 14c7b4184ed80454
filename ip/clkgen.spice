.subckt clkgen CLK CMP_EN TRACK_REQ TOP_REQ DRV_REQ CLKL CLKD CLKC TRACK TRACKB TOPON TOPONB DRVEN DRVENB VDD VSS

* CLOCK RECEIVER
* Kept at unit size: the receiver toggles every cycle, and every fF here
* costs 0.24 uA at 200 MHz and 1.2 V.
xrx1 CLK clk_n VDD VSS clkgen_inv1
xrx2 clk_n clk_i VDD VSS clkgen_inv2
xlg1 clk_i clkl_n VDD VSS clkgen_inv1
xlg2 clkl_n CLKL VDD VSS clkgen_inv1

* PUMP CLOCK
* The doublers pump only while TRACK is low (reset and hold). The gate opens
* while CLK is low, and closes about 1 ns into the cycle that starts
* tracking, which leaves a short last pulse.
xdb1 clk_i track_n clkd_n VDD VSS clkgen_nand2
xdb2 clkd_n CLKD VDD VSS clkgen_inv2

* COMPARATOR CLOCK
* CMP_EN changes only while CLK is low, so the AND never glitches.
xcg1 clk_i CMP_EN clkc_n VDD VSS clkgen_nand2
xcg2 clkc_n CLKC VDD VSS clkgen_inv4

* TOP SWITCH PHASE
* top_closed rises once TOPONB has fallen on its loaded net. The drivers turn
* off only after it, so the top plate is clamped to VCMT while the bottom
* plates are still driven and its reset kick cannot push a floating bottom
* plate below VSS.
xtp1 TOP_REQ top_n VDD VSS clkgen_inv1
xtp2 top_n TOPON VDD VSS clkgen_inv2
xtp3 TOPON TOPONB VDD VSS clkgen_inv2
xtp4 TOPONB top_closed VDD VSS clkgen_slow

* BREAK-BEFORE-MAKE TRACK AND DRIVE
* Each phase may rise only after the other's buffered output has been low
* for the whole feedback delay, taken from the loaded nets, so the drivers
* and the input switches never conduct together, reset included. While the
* top switch is requested but not yet closed, the drive enable is held as
* well, so at frame start the drivers turn off only after the top plate is
* clamped. The drive request passes two more inverters than the top request,
* so that the hold is in place before the request falls.
xtr1 TRACK_REQ track_req_n VDD VSS clkgen_inv1
xtr2 track_req_n drven_late track_nor VDD VSS clkgen_nor2
xtr3 track_nor track_n VDD VSS clkgen_inv1
xtr4 track_n TRACK VDD VSS clkgen_inv4
xtr5 TRACK TRACKB VDD VSS clkgen_inv2

xdr1 DRV_REQ drv_req_n VDD VSS clkgen_inv1
xdr1a drv_req_n drv_req_d VDD VSS clkgen_inv1
xdr1b drv_req_d drv_req_nd VDD VSS clkgen_inv1
xdr2a top_n top_closed drv_req_nd drv_hold_n VDD VSS clkgen_oai21
xdr2b drv_hold_n drv_off VDD VSS clkgen_inv1
xdr2 drv_off track_late drv_nor VDD VSS clkgen_nor2
xdr3 drv_nor drv_n VDD VSS clkgen_inv2
xdr4 drv_n DRVEN VDD VSS clkgen_inv8
xdr5 drv_n drvenb_n VDD VSS clkgen_inv2
xdr6 drvenb_n DRVENB VDD VSS clkgen_inv8

xtd1 TRACK track_d1 VDD VSS clkgen_slow
xtd2 track_d1 track_d2 VDD VSS clkgen_slow
xtd3 track_d2 track_d3 VDD VSS clkgen_slow
xtd4 track_d3 track_late VDD VSS clkgen_slow

xdd1 DRVEN drven_d1 VDD VSS clkgen_slow
xdd2 drven_d1 drven_d2 VDD VSS clkgen_slow
xdd3 drven_d2 drven_d3 VDD VSS clkgen_slow
xdd4 drven_d3 drven_late VDD VSS clkgen_slow

* WIRE LOADS (estimated)
Cwire_clk_i clk_i VSS 3f
Cwire_clkc_n clkc_n VSS 2f
Cwire_track TRACK VSS 8f
Cwire_drven DRVEN VSS 15f
Cwire_drvenb DRVENB VSS 15f
.ends clkgen

* GATES
* Unit size follows the kit's inv_1 (0.74/1.12 um at 0.13 um), balanced for
* equal rise and fall within 15% at typical.
.subckt clkgen_inv1 A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xmp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends clkgen_inv1

.subckt clkgen_inv2 A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
xmp Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends clkgen_inv2

* fanout of four from inv1 into the comparator's clock
.subckt clkgen_inv4 A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
xmp Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
.ends clkgen_inv4

* drives the 22 driver enables of both DAC halves
.subckt clkgen_inv8 A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8
xmp Y A VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8
.ends clkgen_inv8

* series NMOS doubled for the same pull-down as inv1
.subckt clkgen_nand2 A B Y VDD VSS
xmn1 Y A mid VSS sg13_lv_nmos w=1.48u l=0.13u
xmn2 mid B VSS VSS sg13_lv_nmos w=1.48u l=0.13u
xmp1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xmp2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends clkgen_nand2

* series PMOS doubled for the same pull-up as inv1
.subckt clkgen_nor2 A B Y VDD VSS
xmn1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xmn2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xmp1 Y A mid VDD sg13_lv_pmos w=2.24u l=0.13u
xmp2 mid B VDD VDD sg13_lv_pmos w=2.24u l=0.13u
.ends clkgen_nor2

* NOT((A OR B) AND C), stacks doubled as in nand2 and nor2
.subckt clkgen_oai21 A B C Y VDD VSS
xmn1 Y C mid VSS sg13_lv_nmos w=1.48u l=0.13u
xmn2 mid A VSS VSS sg13_lv_nmos w=1.48u l=0.13u
xmn3 mid B VSS VSS sg13_lv_nmos w=1.48u l=0.13u
xmp1 Y A up VDD sg13_lv_pmos w=2.24u l=0.13u
xmp2 up B VDD VDD sg13_lv_pmos w=2.24u l=0.13u
xmp3 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends clkgen_oai21

* Long-channel delay stage, about 80 ps at typical; four in series keep the
* break-before-make gap above 0.2 ns at the fast corner.
.subckt clkgen_slow A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xmp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.5u
.ends clkgen_slow
