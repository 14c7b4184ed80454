* clkgen break-before-make and clock paths
.include ../ip/clkgen.spice

vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK FROM THE BOARD
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk clk_src clk 50

* REQUESTS FROM THE LOGIC
* The requests switch together, as at frame start, and the top switch opens
* halfway through tracking.
vtrk trk_src 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
vdrv drv_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 20n 0 20.05n {vdd})
vtop top_src 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0)
vcmp cmp_src 0 pwl(0 0 2.6n 0 2.65n {vdd})
xbt trk_req_n trk_src vdd vss sg13g2_inv_1
xbt2 trk_req trk_req_n vdd vss sg13g2_inv_1
xbd drv_req_n drv_src vdd vss sg13g2_inv_1
xbd2 drv_req drv_req_n vdd vss sg13g2_inv_1
xbp top_req_n top_src vdd vss sg13g2_inv_1
xbp2 top_req top_req_n vdd vss sg13g2_inv_1
xbc cmp_en_n cmp_src vdd vss sg13g2_inv_1
xbc2 cmp_en cmp_en_n vdd vss sg13g2_inv_1

xdut clk cmp_en trk_req top_req drv_req clkl clkd clkc track trackb topon toponb drven drvenb vdd vss clkgen

* LOADS (estimated next stages)
cl_clkl clkl 0 3f
cl_clkd clkd 0 40f
cl_clkc clkc 0 30f
cl_track track 0 20f
cl_trackb trackb 0 20f
cl_topon topon 0 80f
cl_toponb toponb 0 380f
cl_drven drven 0 440f
cl_drvenb drvenb 0 730f

.control
tran 5p 30n
let half = v(vdd)[0]/2
meas tran drv_fall when v(drven)=$&half fall=1
meas tran top_close when v(toponb)=$&half fall=1
meas tran trk_rise when v(track)=$&half rise=1
meas tran trk_fall when v(track)=$&half fall=1
meas tran drv_rise when v(drven)=$&half rise=1 td=15n
meas tran clk_edge when v(clk)=$&half rise=3
meas tran clkc_edge when v(clkc)=$&half rise=3
meas tran idd avg i(vdd) from=23n to=28n
let gap_make = (trk_rise - drv_fall)*1e9
let gap_break = (drv_rise - trk_fall)*1e9
let bbm_gap_ns = min(gap_make, gap_break)
print gap_make gap_break bbm_gap_ns
let top_lead_ns = (drv_fall - top_close)*1e9
print top_lead_ns
let clkc_delay_ns = (clkc_edge - clk_edge)*1e9
print clkc_delay_ns
meas tran drvenb_tracking find v(drvenb) at=15n
meas tran drvenb_driving find v(drvenb) at=25n
let enable_complement_error_v = max(abs(v(vdd)[0] - drvenb_tracking), abs(drvenb_driving))
print enable_complement_error_v
let clkgen_current_ua = -idd*1e6
print clkgen_current_ua
.endc
