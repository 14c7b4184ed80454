.subckt comparator INP INN CLKC DEC RDY VDD VSS

* CLOCK PHASES
xmcbp CLKCB CLKC VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1     $ 2:1 for equal edges into the latch tail
xmcbn CLKCB CLKC VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1

* INTEGRATING PREAMPLIFIER
xmin1 DP INP TAIL VSS sg13_lv_nmos w=48u l=1.04u ng=8         $ 50 um2 for 0.55 mV sigma Vt, gm/ID 12 at 145 uA
xmin2 DN INN TAIL VSS sg13_lv_nmos w=48u l=1.04u ng=8         $ matched to xmin1
xmtail TAIL CLKC TAIL2 VSS sg13_lv_nmos w=3u l=0.13u ng=1     $ sets TAIL near 0.4 V at tt, keeps the pair in moderate inversion
xmstop TAIL2 V1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1        $ same size as xmtail, cuts the tail once the latch has decided
xmpre1 DP CLKC VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1       $ recharges DP in 0.3 ns, small for little feedthrough
xmpre2 DN CLKC VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* STRONGARM LATCH
* The PMOS input pair turns on as DP and DN fall, so the latch starts by itself
* once the preamplifier has integrated about a threshold voltage. XP and XN have
* no reset switch: they discharge through the cross-coupled PMOS to about one
* threshold, which starts the latch earlier than a reset to VSS.
xmltail LTAIL CLKCB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2    $ wide, under 30 mV drop
xmlin1 XP DP LTAIL VDD sg13_lv_pmos w=8u l=0.25u ng=2         $ 2 um2, 2.2 mV sigma pair divided by the preamplifier gain
xmlin2 XN DN LTAIL VDD sg13_lv_pmos w=8u l=0.25u ng=2
xmlcp1 OUTP OUTN XP VDD sg13_lv_pmos w=4u l=0.13u ng=1        $ regeneration
xmlcp2 OUTN OUTP XN VDD sg13_lv_pmos w=4u l=0.13u ng=1
xmlcn1 OUTP OUTN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1       $ regeneration, near threshold at the latch common mode
xmlcn2 OUTN OUTP VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmrsto1 OUTP CLKCB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ reset only, minimum load
xmrsto2 OUTN CLKCB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* SR LATCH
* NOR pair, so both latch outputs low in reset hold the last decision.
xmsq1 Q1 OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1          $ small to load OUTP and OUTN lightly
xmsq2 Q QB Q1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmsq3 Q OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsq4 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsqb1 QB1 OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmsqb2 QB Q QB1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmsqb3 QB OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsqb4 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* DEC DRIVER
xmdecp DEC QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1          $ 15 fF load in under 50 ps
xmdecn DEC QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* READY DELAY
* V1 falls once either latch output is high. Four long-channel inverters then
* hold RDY back by about 0.5 ns at tt, which tracks the logic delay over corners.
xmv1 V1 OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1         $ NOR, sized like the SR latch
xmv2 V1 OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmv3 V2 OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmv4 V1 OUTN V2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmd1p D1 V1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1           $ long channel for delay at low current
xmd1n D1 V1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xmd2p D2 D1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xmd2n D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xmd3p D3 D2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xmd3n D3 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xmd4p D4 D3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xmd4n D4 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xmrdyp RDY D4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1          $ 15 fF load in under 50 ps
xmrdyn RDY D4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends comparator
