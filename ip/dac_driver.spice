* THREE-STATE BIT DRIVER
* The output pair sits between VREFP and VREFN, but its gates swing from VSS
* to VDD. A disabled driver holds its PMOS gate at VDD, above VREFP, and its
* NMOS gate at VSS, so it stays off for any bottom-plate voltage from 0 to
* VREFP. wp and wn set the output pair and wd the gate drive.
.subckt dac_driver CI OUT DRVEN DRVENB VREFP VREFN VDD VSS wp=0.3u wn=0.15u wd=0.3u

* PMOS GATE, NAND OF CI AND DRVEN
xmpg_p1 pg CI VDD VDD sg13_lv_pmos w={wd} l=0.13u
xmpg_p2 pg DRVEN VDD VDD sg13_lv_pmos w={wd} l=0.13u
xmpg_n1 pg CI pgm VSS sg13_lv_nmos w={2*wd} l=0.13u $ series pair sets the turn-on edge
xmpg_n2 pgm DRVEN VSS VSS sg13_lv_nmos w={2*wd} l=0.13u

* NMOS GATE, NOR OF CI AND DRVENB
xmng_p1 ngm CI VDD VDD sg13_lv_pmos w={2*wd} l=0.13u $ series pair sets the turn-on edge
xmng_p2 ng DRVENB ngm VDD sg13_lv_pmos w={2*wd} l=0.13u
xmng_n1 ng CI VSS VSS sg13_lv_nmos w={wd/2} l=0.13u
xmng_n2 ng DRVENB VSS VSS sg13_lv_nmos w={wd/2} l=0.13u

* OUTPUT PAIR
* The PMOS well is tied to VDD, not VREFP, so its drain junction never
* forward-biases when a tracked bottom plate goes above VREFP.
xmo_p OUT pg VREFP VDD sg13_lv_pmos w={wp} l=0.13u $ 3.3 kohm um at slow_hot, width from the bit's R C
xmo_n OUT ng VREFN VSS sg13_lv_nmos w={wn} l=0.13u $ 0.9 kohm um at slow_hot, matched to the PMOS
.ends dac_driver

* MINIMUM THREE-STATE DRIVER
* For the four lowest bits and the termination unit, where the output pair is
* minimum size anyway. The enable pair sits next to the output, so a disabled
* driver leaves its data devices only the internal nodes to see.
.subckt dac_driver_lsb CI OUT DRVEN DRVENB VREFP VREFN VDD VSS
xmi_p cin CI VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmi_n cin CI VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmd_p np cin VREFP VDD sg13_lv_pmos w=0.6u l=0.13u $ stacked, twice the width of the single minimum device
xme_p OUT DRVENB np VDD sg13_lv_pmos w=0.6u l=0.13u
xme_n OUT DRVEN nn VSS sg13_lv_nmos w=0.3u l=0.13u
xmd_n nn cin VREFN VSS sg13_lv_nmos w=0.3u l=0.13u
.ends dac_driver_lsb
