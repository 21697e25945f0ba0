* pr_pfal_mux2_1 schematic: PFAL multiplexer, Y = S ? B : A
.subckt pr_pfal_mux2_1 A A_N B B_N S S_N Y Y_N PC VDD VSS
* latch
XP1 Y Y_N PC VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XP2 Y_N Y PC VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN1 Y Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 m=1
XN2 Y_N Y VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 m=1
* tree to Y: S.B or S_N.A, pulled up from PC
XN3 PC S T1 VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1
XN4 T1 B Y VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1
XN5 PC S_N T2 VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1
XN6 T2 A Y VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1
* tree to Y_N: S.B_N or S_N.A_N
XN7 PC S F1 VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1
XN8 F1 B_N Y_N VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1
XN9 PC S_N F2 VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1
XN10 F2 A_N Y_N VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1
.ends
