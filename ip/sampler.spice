* BOTTOM-PLATE SWITCHES
* HV NMOS, gates from the bootstrap. Widths scale with the bit weight down to
* bit 4, so Ron C is the same on the upper bits. 2.5 kohm um at slow,
* VIN = 1.0 V, VGS = 1.73 V.
.subckt sampler VIN GATE B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT TOP VCMT TOPON TOPONB VDD VSS
xms9 VIN GATE B9 VSS sg13_hv_nmos w=20u l=0.45u ng=4 $ 125 ohm at slow, R C 0.36 ns on 2.9 pF
xms8 VIN GATE B8 VSS sg13_hv_nmos w=10u l=0.45u ng=2 $ half of bit 9
xms7 VIN GATE B7 VSS sg13_hv_nmos w=5u l=0.45u ng=1
xms6 VIN GATE B6 VSS sg13_hv_nmos w=2.5u l=0.45u ng=1
xms5 VIN GATE B5 VSS sg13_hv_nmos w=1.25u l=0.45u ng=1
xms4 VIN GATE B4 VSS sg13_hv_nmos w=0.64u l=0.45u ng=1
xms3 VIN GATE B3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum practical width, R C 0.23 ns
xms2 VIN GATE B2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xms1 VIN GATE B1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xms0 VIN GATE B0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xmst VIN GATE BT VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* TOP-PLATE SWITCH
* Transmission gate to VCMT. The PMOS carries it (6.1 kohm um at slow, VCMT
* 0.8 V), and its width keeps the switch below 0.8 times the tracking path,
* which holds the top plate under 1.32 V on a full-scale step at the start of
* tracking. The NMOS helps only at tt and fast.
xmtp TOP TOPONB VCMT VDD sg13_lv_pmos w=80u l=0.13u ng=16 $ 77 ohm at slow
xmtn TOP TOPON VCMT VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ weak near 0.8 V, for tt and fast
.ends sampler
