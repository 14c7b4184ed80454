.subckt comparator INP INN CLKC DEC RDY VDD VSS

* CLOCK PHASES
xmcbp CLKCB CLKC VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xmcbn CLKCB CLKC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmclp CLKL CLKCB VDD VDD sg13_lv_pmos w=1u l=0.2u ng=2
xmcln CLKL CLKCB VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1

* PREAMPLIFIER
* Dynamic-bias integrator. RES is emptied in reset and takes the pair's charge
* when CLKC rises, so TAIL climbs back to cut-off and ends the integration
* without any charge of the pair's gate area being thrown away. Each input
* device is four units of a common-centroid quad.
* The reservoir is split into two capacitors from RES to the inputs. The charge
* that TAIL sheds into RES at the edge comes mostly from the pair's gates, and
* RES rising returns it to both top plates with the same time course, which
* cuts the common-mode kick about four times.
xmin1a DP INP TAIL VSS sg13_lv_nmos w=25u l=0.8u ng=4
xmin1b DP INP TAIL VSS sg13_lv_nmos w=25u l=0.8u ng=4
xmin1c DP INP TAIL VSS sg13_lv_nmos w=25u l=0.8u ng=4
xmin1d DP INP TAIL VSS sg13_lv_nmos w=25u l=0.8u ng=4
xmin2a DN INN TAIL VSS sg13_lv_nmos w=25u l=0.8u ng=4
xmin2b DN INN TAIL VSS sg13_lv_nmos w=25u l=0.8u ng=4
xmin2c DN INN TAIL VSS sg13_lv_nmos w=25u l=0.8u ng=4
xmin2d DN INN TAIL VSS sg13_lv_nmos w=25u l=0.8u ng=4
xmtail TAIL CLKC RES VSS sg13_lv_nmos w=8u l=0.13u ng=2
xmres RES CLKCB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xccp RES INP cap_cmim w=8u l=8u
xccn RES INN cap_cmim w=8u l=8u
xmpre1 DP CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmpre2 DN CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* LATCH
* StrongARM on DP and DN, clocked a slow inverter after CLKC so that the
* preamplifier gain has built up when it fires.
xmlt LT CLKL VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
xmli1 LA DP LT VSS sg13_lv_nmos w=12u l=0.3u ng=2
xmli2 LB DN LT VSS sg13_lv_nmos w=12u l=0.3u ng=2
xmln1 OUTP OUTN LA VSS sg13_lv_nmos w=8u l=0.13u ng=2
xmln2 OUTN OUTP LB VSS sg13_lv_nmos w=8u l=0.13u ng=2
xmlp1 OUTP OUTN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xmlp2 OUTN OUTP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xmrs1 OUTP CLKL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmrs2 OUTN CLKL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmrs3 LA CLKL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmrs4 LB CLKL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* OUTPUT BUFFERS
* The SR latch loads the latch outputs only through these inverters, whose state
* in reset never depends on the last decision.
xmobp1 SETN OUTP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xmobn1 SETN OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmobp2 SETP OUTN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xmobn2 SETP OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUT LATCH
* DEC is set straight from OUTN and cleared from the buffered OUTP, which saves
* a gate against an SR latch behind the buffers. DECB is its mirror, so both
* latch outputs carry the same gates. The keepers only hold the decision
* through reset. A set PMOS loads its latch output with a full channel while
* its drain is high, so each output also carries a gate-only dummy on the other
* side's node. Without them the latch leaned towards the opposite of the last
* decision, and the first decision after power-up was wrong at fast.
xmsp1 DEC OUTN VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2
xmsn1 DEC SETN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmsp2 DECB OUTP VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2
xmsn2 DECB SETP VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmsd1 DECB OUTN DECB VDD sg13_lv_pmos w=1.4u l=0.13u ng=1    $ dummy of xmsp1
xmsd2 DEC OUTP DEC VDD sg13_lv_pmos w=1.4u l=0.13u ng=1      $ dummy of xmsp2
xmkp1 DEC DECB VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
xmkn1 DEC DECB VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
xmkp2 DECB DEC VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
xmkn2 DECB DEC VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1

* READY DELAY
* V1 falls once either buffer output is high. The PMOS stack is doubled in both
* orders so that SETP and SETN see the same gates. Two inverters of 0.3/0.2 um
* follow, each driving about 8 fF of its drawn wiring, which sets most of its
* delay: the lead is 0.33 ns at fast and 0.8 ns at slow on the extracted layout.
xmv1 V1 SETP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmv2 V1 SETN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmv3 V2 SETP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmv4 V1 SETN V2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmv5 V3 SETN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmv6 V1 SETP V3 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmd1p D1 V1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1           $ L sets the DEC to RDY lead
xmd1n D1 V1 VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1
xmd2p D2 D1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
xmd2n D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1
xmrdyp RDY D2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmrdyn RDY D2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends comparator
