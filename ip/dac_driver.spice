* THREE-STATE BIT DRIVER
* A NAND from VDD and a NOR from VREFP drive an output pair between VREFP and
* VREFN, and an rppd resistor joins the pair to the bottom plate. The
* resistor takes about nine tenths of the bit's R and the pair stays in
* triode, so every plate settles as a linear RC in both directions, also
* when the top plate pushes it past a rail in a mixed step. A driver of n
* units has n fingers of the unit pair and n resistor segments in parallel,
* so every bit has the same R per unit of capacitance. wd sets the gate
* drive, wl the NOR's pull-down and ls the segment length, which dac_half
* sets for the bit's whole plate capacitance. A disabled driver holds its
* PMOS gate at VDD, above VREFP, and its NMOS gate at VSS, so it stays off
* for any bottom-plate voltage from 0 to VREFP.
.subckt dac_driver CI OUT DRVEN DRVENB VREFP VREFN VDD VSS n=1 wd=0.45u wl=0.45u ls=17u

* PMOS GATE, NAND OF CI AND DRVEN
* The enable device sits next to the output in both gates. With CI low, a
* stack node below it would float at VSS and DRVEN's falling edge would pull
* it 0.2 V under VSS.
xmpg_p1 pg CI VDD VDD sg13_lv_pmos w={2*wd} l=0.13u
xmpg_p2 pg DRVEN VDD VDD sg13_lv_pmos w={wd} l=0.13u
xmpg_n1 pg DRVEN pgm VSS sg13_lv_nmos w={2*wd} l=0.13u $ series pair sets the PMOS turn-on
xmpg_n2 pgm CI VSS VSS sg13_lv_nmos w={2*wd} l=0.13u

* NMOS GATE, NOR OF CI AND DRVENB
* Its PMOS gates swing to VDD, above VREFP, so they turn fully off. The
* series pair from VREFP is 2.25 times the NAND's pull-down, so the NMOS of a
* falling bit turns on together with the PMOS of a rising one.
xmng_p1 ngm CI VREFP VDD sg13_lv_pmos w={4.5*wd} l=0.13u
xmng_p2 ng DRVENB ngm VDD sg13_lv_pmos w={4.5*wd} l=0.13u
xmng_n1 ng CI VSS VSS sg13_lv_nmos w={wl} l=0.13u
xmng_n2 ng DRVENB VSS VSS sg13_lv_nmos w={wl} l=0.13u

* ENABLE KICK CANCELLATION
* DRVENB's rising edge couples through the NOR into a high NMOS gate and lifts
* it above its rail at fast. Gate overlap from DRVEN, which falls on the same
* edge, takes that charge back out, and the PMOS does the same on pg.
xcn ng DRVEN ng VSS sg13_lv_nmos w={max(0.3u,wd)} l=0.13u
xcp pg DRVENB pg VDD sg13_lv_pmos w=0.6u l=0.13u

* OUTPUT PAIR
* The PMOS well is tied to VDD, not VREFP, so its drain junction never
* forward-biases when a tracked bottom plate goes above VREFP.
xmo_p mid pg VREFP VDD sg13_lv_pmos w={3.23u*n} l=0.13u ng={n} $ 1.1 kohm a unit at slow_hot
xmo_n mid ng VREFN VSS sg13_lv_nmos w={1.17u*n} l=0.13u ng={n} $ P to N 2.76 centres the residue of a mixed step between slow and fast

* SERIES RESISTOR
xrs mid OUT VSS rppd w=0.5u l={ls} m={n} $ 9.8 kohm a unit at 17 um, slow_hot
.ends dac_driver

* HALF DRIVER
* For bit 3, bits 2 to 0 and the termination unit: the gate and output
* devices at half a unit's width and two resistor segments in series, so R
* is twice a unit's. Bits 2 to 0 and the termination unit are brought to bit
* 3's eight array units with padding units to VSS in dac_half.
.subckt dac_driver_lsb CI OUT DRVEN DRVENB VREFP VREFN VDD VSS ls=32.3u
xmpg_p1 pg CI VDD VDD sg13_lv_pmos w=0.9u l=0.13u
xmpg_p2 pg DRVEN VDD VDD sg13_lv_pmos w=0.45u l=0.13u
xmpg_n1 pg DRVEN pgm VSS sg13_lv_nmos w=0.9u l=0.13u
xmpg_n2 pgm CI VSS VSS sg13_lv_nmos w=0.9u l=0.13u
xmng_p1 ngm CI VREFP VDD sg13_lv_pmos w=2.025u l=0.13u
xmng_p2 ng DRVENB ngm VDD sg13_lv_pmos w=2.025u l=0.13u
xmng_n1 ng CI VSS VSS sg13_lv_nmos w=0.45u l=0.13u
xmng_n2 ng DRVENB VSS VSS sg13_lv_nmos w=0.45u l=0.13u
xcn ng DRVEN ng VSS sg13_lv_nmos w=0.9u l=0.13u
xcp pg DRVENB pg VDD sg13_lv_pmos w=0.9u l=0.13u
xmo_p mid pg VREFP VDD sg13_lv_pmos w=1.615u l=0.13u
xmo_n mid ng VREFN VSS sg13_lv_nmos w=0.585u l=0.13u
xrs mid OUT VSS rppd w=0.5u l={ls}
.ends dac_driver_lsb
