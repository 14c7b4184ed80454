.subckt vcm VREFP VCMT VSS

* DIVIDER
* Five equal rppd units, one above VCMT and four below, so 0.8 VREFP holds
* over process and temperature. About 24 kohm each: 9 uA from VREFP and
* 19 kohm at VCMT.
xr1 VREFP VCMT VSS rppd w=0.5u l=46u
xr2 VCMT div1 VSS rppd w=0.5u l=46u
xr3 div1 div2 VSS rppd w=0.5u l=46u
xr4 div2 div3 VSS rppd w=0.5u l=46u
xr5 div3 VSS VSS rppd w=0.5u l=46u

* DECOUPLING
* MIM, because the gate leakage of a thin-oxide MOS capacitor of the same
* size pulls VCMT 2.5 mV low through the divider at fast. The two top plates
* draw opposite tracking currents, so only their common-mode charge lands here.
xc1 VCMT VSS cap_cmim w=80u l=80u $ 9.6 pF
.ends vcm
