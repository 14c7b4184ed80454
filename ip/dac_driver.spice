* THREE-STATE BIT DRIVER
* A NAND from VDD and a NOR from VREFP drive an output pair between VREFP and
* VREFN, and an rppd resistor joins the pair to the bottom plate. Both output
* devices see VREFP of gate drive, so their on-resistances follow each other
* over process, supply and temperature, and the resistor takes about half of
* the bit's R, so the swing is close to exponential both ways. A driver of n
* units has n fingers of the unit pair and n resistor segments in parallel,
* so every bit has the same R per unit of capacitance, the same resistor share
* and the same P to N ratio. wd sets the gate drive and wl the NOR's
* pull-down. A disabled driver holds its PMOS gate at VDD, above VREFP, and
* its NMOS gate at VSS, so it stays off for any bottom-plate voltage from 0
* to VREFP.
.subckt dac_driver CI OUT DRVEN DRVENB VREFP VREFN VDD VSS n=1 wd=0.15u wl=0.15u

* PMOS GATE, NAND OF CI AND DRVEN
* The enable device sits next to the output in both gates. With CI low, a
* stack node below it would float at VSS and DRVEN's falling edge would pull
* it 0.2 V under VSS.
xmpg_p1 pg CI VDD VDD sg13_lv_pmos w={2*wd} l=0.13u $ turns the output PMOS off ahead of the NMOS turning on
xmpg_p2 pg DRVEN VDD VDD sg13_lv_pmos w={wd} l=0.13u
xmpg_n1 pg DRVEN pgm VSS sg13_lv_nmos w={2*wd} l=0.13u $ series pair sets the turn-on edge
xmpg_n2 pgm CI VSS VSS sg13_lv_nmos w={2*wd} l=0.13u

* NMOS GATE, NOR OF CI AND DRVENB
* Its PMOS gates swing to VDD, above VREFP, so they turn fully off.
xmng_p1 ngm CI VREFP VDD sg13_lv_pmos w={2*wd} l=0.13u $ series pair sets the turn-on edge
xmng_p2 ng DRVENB ngm VDD sg13_lv_pmos w={2*wd} l=0.13u
xmng_n1 ng CI VSS VSS sg13_lv_nmos w={wl} l=0.13u
xmng_n2 ng DRVENB VSS VSS sg13_lv_nmos w={wl} l=0.13u

* ENABLE KICK CANCELLATION
* DRVENB's rising edge couples through the NOR into a high NMOS gate and lifts
* it above its rail at fast. Gate overlap from DRVEN, which falls on the same
* edge, takes that charge back out, and the PMOS does the same on pg.
xcn ng DRVEN ng VSS sg13_lv_nmos w={max(0.3u,wd)} l=0.13u
xcp pg DRVENB pg VDD sg13_lv_pmos w=0.3u l=0.13u

* OUTPUT PAIR
* The PMOS well is tied to VDD, not VREFP, so its drain junction never
* forward-biases when a tracked bottom plate goes above VREFP. Wide single
* fingers lose up to three times their drive in the kit's model, so the unit
* finger is kept narrow.
xmo_p mid pg VREFP VDD sg13_lv_pmos w={0.92u*n} l=0.13u ng={n} $ 3.9 kohm a unit at slow_hot
xmo_n mid ng VREFN VSS sg13_lv_nmos w={0.39u*n} l=0.13u ng={n} $ P to N 2.4 balances a step of every bit at tt and slow_hot

* SERIES RESISTOR
xrs mid OUT VSS rppd w=0.5u l=5.8u m={n} $ 3.4 kohm a unit at slow_hot, about half of the unit's R
.ends dac_driver

* HALF DRIVER
* For bit 3, bits 2 to 0 and the termination unit: the pair at minimum width
* in the upper bits' P to N ratio, which is half a unit, and two resistor
* segments in series, so R is twice a unit's. Bits 2 to 0 and the
* termination unit are brought to bit 3's eight array units with padding
* units to VSS in dac_half.
.subckt dac_driver_lsb CI OUT DRVEN DRVENB VREFP VREFN VDD VSS
xmpg_p1 pg CI VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmpg_p2 pg DRVEN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmpg_n1 pg DRVEN pgm VSS sg13_lv_nmos w=0.3u l=0.13u
xmpg_n2 pgm CI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmng_p1 ngm CI VREFP VDD sg13_lv_pmos w=0.3u l=0.13u
xmng_p2 ng DRVENB ngm VDD sg13_lv_pmos w=0.3u l=0.13u
xmng_n1 ng CI VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmng_n2 ng DRVENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xcn ng DRVEN ng VSS sg13_lv_nmos w=0.3u l=0.13u
xcp pg DRVENB pg VDD sg13_lv_pmos w=0.3u l=0.13u
xmo_p mid pg VREFP VDD sg13_lv_pmos w=0.46u l=0.13u
xmo_n mid ng VREFN VSS sg13_lv_nmos w=0.195u l=0.13u
xrs mid OUT VSS rppd w=0.5u l=11.6u
.ends dac_driver_lsb
