.subckt comparator INP INN CLKC DEC RDY VDD VSS

* CLOCK PHASES
xmcbp CLKCB CLKC VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2       $ drives both latch tails, 25 ps edge at tt
xmcbn CLKCB CLKC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* INTEGRATING PREAMPLIFIER
xmin1 DP INP TAIL VSS sg13_lv_nmos w=64u l=0.5u ng=8          $ 32 um2 for 0.7 mV pair sigma, gm/ID 10 at the 0.45 V peak VGS
xmin2 DN INN TAIL VSS sg13_lv_nmos w=64u l=0.5u ng=8          $ matched to xmin1
xmtail TAIL CLKC TAIL2 VSS sg13_lv_nmos w=8u l=0.13u ng=2     $ holds TAIL near 0.35 V so the pair stays in moderate inversion
xmstop TAIL2 V1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2        $ same as xmtail, cuts the tail once the latch has decided
xmpre1 DP CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1         $ DP back to VDD within 1 ns, no imbalance left from the last decision
xmpre2 DN CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* LATCH
* Double-tail latch. DP and DN at VDD hold both outputs low through xmlin1 and
* xmlin2, and the side whose preamplifier output falls first is released first.
xmltp XP CLKCB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2         $ clocked tail, one per side, 20 mV drop
xmltn XN CLKCB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xmlcp1 OUTP OUTN XP VDD sg13_lv_pmos w=4u l=0.13u ng=2        $ regeneration, strongly on while the outputs are low
xmlcp2 OUTN OUTP XN VDD sg13_lv_pmos w=4u l=0.13u ng=2
xmlcn1 OUTP OUTN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1       $ regeneration near the trip point, 33 ps time constant at tt
xmlcn2 OUTN OUTP VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmlin1 OUTP DP VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1       $ latch input and output reset, small to load OUTP lightly
xmlin2 OUTN DN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* OUTPUT BUFFERS
* The SR latch loads the latch outputs only through these inverters, whose state
* in reset never depends on the last decision.
xmobp1 OPB OUTP VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1      $ 12 fF of SR latch in 20 ps
xmobn1 OPB OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmobp2 ONB OUTN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xmobn2 ONB OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* SR LATCH
* NAND pair whose DEC side drives the pin. Both halves are the same size so
* that OPB and ONB carry equal loads.
xmsq1 DEC OPB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1          $ 15 fF on DEC in 35 ps
xmsq2 DEC QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1           $ holds DEC high through reset
xmsq3 DEC OPB Q1 VSS sg13_lv_nmos w=3u l=0.13u ng=1           $ stacked pull-down, 15 fF in 40 ps
xmsq4 Q1 QB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmsqb1 QB ONB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1          $ mirror of the DEC half
xmsqb2 QB DEC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmsqb3 QB ONB QB1 VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmsqb4 QB1 DEC VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1

* READY DELAY
* V1 falls once either latch output is high. The PMOS stack is doubled in both
* orders so that OUTP and OUTN see the same gates.
xmv1 V1 OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1           $ pulls the 20 fF stop gate down in 40 ps
xmv2 V1 OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmv3 V2 OUTP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1         $ V1 rises in reset, speed not needed
xmv4 V1 OUTN V2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmv5 V3 OUTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmv6 V1 OUTP V3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmd1p D1 V1 VDD VDD sg13_lv_pmos w=0.3u l=0.42u ng=1          $ L sets the DEC to RDY lead, 0.29 ns fast and 0.52 ns slow
xmd1n D1 V1 VSS VSS sg13_lv_nmos w=0.3u l=0.42u ng=1
xmd2p D2 D1 VDD VDD sg13_lv_pmos w=0.3u l=0.42u ng=1
xmd2n D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.42u ng=1
xmd3p D3 D2 VDD VDD sg13_lv_pmos w=0.3u l=0.42u ng=1
xmd3n D3 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.42u ng=1
xmd4p D4 D3 VDD VDD sg13_lv_pmos w=0.3u l=0.42u ng=1
xmd4n D4 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.42u ng=1
xmrdyp RDY D4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1          $ 15 fF load in under 50 ps
xmrdyn RDY D4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends comparator
