.subckt refcap VREFP VREFN VSS

* DAMPING
* The board's 1 nH against 200 pF has a characteristic impedance of 2.2 ohm.
* About 3.5 ohm in series, with the caps' own channel resistance, holds Q near
* 0.6, so the recharge after a large code step has died down within 3 ns.
* rsil at 7 ohm per square, 0.5 square.
xrd VREFP damp VSS rsil w=20u l=10u

* DECOUPLING
* 200 pF or more of NMOS in inversion: 1.2 pF per 10 x 10 um device at 1 V.
xc1 VREFN damp VREFN VSS sg13_lv_nmos w=10u l=10u m=170
.ends refcap
