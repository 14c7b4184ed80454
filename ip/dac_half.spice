.subckt dac_half VIN TOP C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 CT TRACK TRACKB TOPON TOPONB DRVEN DRVENB CLKD VCMT VREFP VREFN VDD VSS

* SAMPLING
xboot VIN gate TRACK TRACKB CLKD VDD VSS bootstrap
xsamp VIN gate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt TOP VCMT TOPON TOPONB VDD VSS sampler

* ARRAY
xcdac TOP b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt cdac

* DRIVERS
* Upper bits keep R C near 0.7 ns at slow_hot. Bits 3 to 0 and the
* termination unit use the minimum three-state stage.
xdrv9 C9 b9 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver wp=16u wn=5u wd=1u
xdrv8 C8 b8 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver wp=8u wn=2.5u wd=0.5u
xdrv7 C7 b7 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver wp=4u wn=1.25u wd=0.3u
xdrv6 C6 b6 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver wp=2u wn=0.64u wd=0.3u
xdrv5 C5 b5 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver wp=1u wn=0.32u wd=0.3u
xdrv4 C4 b4 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver wp=0.5u wn=0.16u wd=0.3u
xdrv3 C3 b3 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver_lsb
xdrv2 C2 b2 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver_lsb
xdrv1 C1 b1 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver_lsb
xdrv0 C0 b0 DRVEN DRVENB VREFP VREFN VDD VSS dac_driver_lsb
xdrvt CT bt DRVEN DRVENB VREFP VREFN VDD VSS dac_driver_lsb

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
