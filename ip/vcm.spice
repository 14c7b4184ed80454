.subckt vcm VREFP VCMT VSS

* DIVIDER
* Five equal rppd units, one above VCMT and four below, so 0.8 VREFP holds
* over process and temperature. About 2 kohm each: 0.1 mA from VREFP and
* 1.6 kohm at VCMT.
xr1 VREFP VCMT VSS rppd w=1u l=7.7u
xr2 VCMT div1 VSS rppd w=1u l=7.7u
xr3 div1 div2 VSS rppd w=1u l=7.7u
xr4 div2 div3 VSS rppd w=1u l=7.7u
xr5 div3 VSS VSS rppd w=1u l=7.7u

* DECOUPLING
* 24 pF of NMOS in inversion at 0.8 V (1.2 pF per 100 um2) holds VCMT while
* the two top plates draw their opposite tracking currents.
xc1 VSS VCMT VSS VSS sg13_lv_nmos w=10u l=10u m=20
.ends vcm
