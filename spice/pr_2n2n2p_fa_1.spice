* pr_2n2n2p_fa_1 schematic: 2N-2N2P full adder, S = A ^ B ^ CI, CO = maj(A, B, CI)
.subckt pr_2n2n2p_fa_1 A A_N B B_N CI CI_N S S_N CO CO_N PC VDD VSS
* sum latch
XP1 S S_N PC VDD sg13_lv_pmos w=0.80u l=0.30u ng=1 m=1
XP2 S_N S PC VDD sg13_lv_pmos w=0.80u l=0.30u ng=1 m=1
XN1 S S_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN2 S_N S VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* carry latch
XP3 CO CO_N PC VDD sg13_lv_pmos w=0.80u l=0.30u ng=1 m=1
XP4 CO_N CO PC VDD sg13_lv_pmos w=0.80u l=0.30u ng=1 m=1
XN3 CO CO_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN4 CO_N CO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* tree on S: pulls S to VSS when A ^ B ^ CI = 0
XN5 S CI n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN6 S CI_N n2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN7 n1 B n3 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN8 n1 B_N n4 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN9 n2 B n4 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN10 n2 B_N n3 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN11 n3 A_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN12 n4 A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* tree on S_N: pulls S_N to VSS when A ^ B ^ CI = 1
XN13 S_N CI n6 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN14 S_N CI_N n5 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN15 n6 B n7 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN16 n6 B_N n8 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN17 n5 B n8 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN18 n5 B_N n7 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN19 n7 A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN20 n8 A_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* tree on CO_N: pulls CO_N to VSS when A.B + CI.(A + B)
XN21 CO_N A m1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN22 m1 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN23 CO_N CI m2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN24 m2 A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN25 m2 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* tree on CO: the same of the complements
XN26 CO A_N m3 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN27 m3 B_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN28 CO CI_N m4 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN29 m4 A_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN30 m4 B_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ends
