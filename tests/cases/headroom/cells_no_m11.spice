* headroom measure test: sulva_ota with each role device, the pair in two pieces
.subckt sulva_ota VDD VSS INP INN OUT VBN VBNC VBP OUTEN OUTENB REL RELB
X0 tail1 cas tm1 VSS sg13_lv_nmos w=2u l=0.5u
X1 d1 INP fbr VSS sg13_lv_nmos w=16u l=0.25u
X2 fbr INP d1 VSS sg13_lv_nmos
+ w=16u l=0.25u
X3 g1 INN fbl VSS sg13_lv_nmos w=16u l=0.25u
X4 d1 g1 mr VDD sg13_lv_pmos w=3u l=0.5u
X5 tail2 VBP VDD VDD sg13_lv_pmos w=2u l=2u
X6 d2 nrep tail2 tail2 sg13_lv_pmos w=10u l=1u
X7 d2 g2 s78 VSS sg13_lv_nmos w=1u l=2u
X8 x10 n1 m10 VDD sg13_lv_pmos w=6u l=0.5u
X9 x11 n1 VSS VSS sg13_lv_nmos w=2u l=0.3u
X10 fbr INP tail1 VSS sg13_lv_nmos w=16u l=0.13u
X11 c2a c2b VSS rppd l=0.5u w=2u b=0
.ends
