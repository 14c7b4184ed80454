.subckt comparator INP INN CLKC DEC RDY VDD VSS

* CLOCK PHASES
xmcbp CLKCB CLKC VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xmcbn CLKCB CLKC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* INTEGRATING PREAMPLIFIER
xmin1 DP INP TAIL VSS sg13_lv_nmos w=64u l=0.5u ng=8
xmin2 DN INN TAIL VSS sg13_lv_nmos w=64u l=0.5u ng=8
xmtail TAIL CLKC TAIL2 VSS sg13_lv_nmos w=8u l=0.13u ng=2
xmstop TAIL2 V1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
xmpre1 DP CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmpre2 DN CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* LATCH
xmltp XP CLKCB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xmltn XN CLKCB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xmlcp1 OUTP OUTN XP VDD sg13_lv_pmos w=4u l=0.13u ng=2
xmlcp2 OUTN OUTP XN VDD sg13_lv_pmos w=4u l=0.13u ng=2
xmlcn1 OUTP OUTN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmlcn2 OUTN OUTP VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmlin1 OUTP DP VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmlin2 OUTN DN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* OUTPUT BUFFERS
xmobp1 OPB OUTP VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xmobn1 OPB OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmobp2 ONB OUTN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xmobn2 ONB OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* SR LATCH
xmsq1 DEC OPB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xmsq2 DEC QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmsq3 DEC OPB Q1 VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmsq4 Q1 QB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmsqb1 QB ONB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xmsqb2 QB DEC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmsqb3 QB ONB QB1 VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmsqb4 QB1 DEC VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1

* READY DELAY
xmv1 V1 OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmv2 V1 OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmv3 V2 OUTP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmv4 V1 OUTN V2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmv5 V3 OUTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmv6 V1 OUTP V3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmd1p D1 V1 VDD VDD sg13_lv_pmos w=0.3u l=0.42u ng=1
xmd1n D1 V1 VSS VSS sg13_lv_nmos w=0.3u l=0.42u ng=1
xmd2p D2 D1 VDD VDD sg13_lv_pmos w=0.3u l=0.42u ng=1
xmd2n D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.42u ng=1
xmd3p D3 D2 VDD VDD sg13_lv_pmos w=0.3u l=0.42u ng=1
xmd3n D3 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.42u ng=1
xmd4p D4 D3 VDD VDD sg13_lv_pmos w=0.3u l=0.42u ng=1
xmd4n D4 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.42u ng=1
xmrdyp RDY D4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmrdyn RDY D4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends comparator
