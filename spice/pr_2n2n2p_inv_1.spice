* pr_2n2n2p_inv_1 schematic: 2N-2N2P inverter, Y = !A
.subckt pr_2n2n2p_inv_1 A A_N Y Y_N PC VDD VSS
* latch
XP1 Y Y_N PC VDD sg13_lv_pmos w=0.80u l=0.30u ng=1 m=1
XP2 Y_N Y PC VDD sg13_lv_pmos w=0.80u l=0.30u ng=1 m=1
XN1 Y Y_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN2 Y_N Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* trees
XN3 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN4 Y_N A_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends
