.subckt dac_half VIN TOP C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 CT TRACK TRACKB TOPON TOPONB DRVEN DRVENB CLKD VCMT VREFP VREFN VDD VSS

* SAMPLING
xboot VIN gate TRACK TRACKB CLKD VDD VSS bootstrap
xsamp VIN gate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt TOP VCMT TOPON TOPONB VDD VSS sampler

* ARRAY
xcdac TOP b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt cdac

* DRIVERS
* Units double with the weight from bit 4 up, one unit to 16 array units, and
* the gate drive with them down to bit 6. Each segment length sets the
* bit's R for its whole plate capacitance, so every plate settles with the
* same R C: bit 4's plate carries more wire and switch per unit, the half
* drivers' longer resistors add their own end capacitance, and bit 9 is set
* against the rest on the mixed steps, 3 ns after the edge at every corner.
xdrv9 C9 b9 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver n=32 wd=3.6u wl=1.8u ls=17.06u
xdrv8 C8 b8 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver n=16 wd=1.8u wl=0.9u
xdrv7 C7 b7 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver n=8 wd=0.9u
xdrv6 C6 b6 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver n=4
xdrv5 C5 b5 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver n=2
xdrv4 C4 b4 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver n=1 ls=16.83u
xdrv3 C3 b3 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver_lsb
xdrv2 C2 b2 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver_lsb
xdrv1 C1 b1 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver_lsb
xdrv0 C0 b0 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver_lsb
xdrvt CT bt DRVEN DRVENB VREFP VREFN VDD VSS dac_driver_lsb

* BOTTOM-PLATE PADDING
* Bits 2 to 0 and the termination unit are brought to bit 3's eight units,
* the load of the half driver, with units to VSS that track the array over
* the corners.
xpad2 b2 VSS cdac_u4
xpad1a b1 VSS cdac_u4
xpad1b b1 VSS cdac_u2
xpad0a b0 VSS cdac_u4
xpad0b b0 VSS cdac_u2
xpad0c b0 VSS cdac_u1
xpadta bt VSS cdac_u4
xpadtb bt VSS cdac_u2
xpadtc bt VSS cdac_u1

* BOTTOM-PLATE GROUND CAPACITANCE
* A fifth of each bit's array capacitance from its plate to VSS. The top
* plate settles with R C (1 + beta - a) and the plates among themselves with
* R C (1 + beta), so with beta = 0.2 their ratio is about 3.9 instead of 9,
* and an R C that differs by a percent between bits leaves a tail that has
* died away by the next decision. Each side is solved from the kit's
* 1.5 fF/um2 and 40 aF/um so that C follows the bit weight exactly.
xcg9 b9 VSS cap_cmim w=18.6934u l=18.6934u $ 527 fF
xcg8 b8 VSS cap_cmim w=13.2027u l=13.2027u
xcg7 b7 VSS cap_cmim w=9.3201u l=9.3201u
xcg6 b6 VSS cap_cmim w=6.5748u l=6.5748u
xcg5 b5 VSS cap_cmim w=4.6336u l=4.6336u
xcg4 b4 VSS cap_cmim w=3.2611u l=3.2611u
xcg3 b3 VSS cap_cmim w=2.2906u l=2.2906u $ 8.2 fF, eight array units of plate
xcg2 b2 VSS cap_cmim w=2.2906u l=2.2906u
xcg1 b1 VSS cap_cmim w=2.2906u l=2.2906u
xcg0 b0 VSS cap_cmim w=2.2906u l=2.2906u
xcgt bt VSS cap_cmim w=2.2906u l=2.2906u

* ESTIMATED WIRE LOADS
* Top plate at 2.5% of the array, the comparator input comes on top of it.
Cwire_top TOP VSS 130f
Cwire_gate gate VSS 20f
Cwire_vin VIN VSS 30f
Cwire_b9 b9 VSS 30f
Cwire_b8 b8 VSS 16f
Cwire_b7 b7 VSS 9f
Cwire_b6 b6 VSS 5f
Cwire_b5 b5 VSS 3f
Cwire_b4 b4 VSS 2f
Cwire_b3 b3 VSS 2f
Cwire_b2 b2 VSS 2f
Cwire_b1 b1 VSS 2f
Cwire_b0 b0 VSS 2f
Cwire_bt bt VSS 2f
.ends dac_half
