* Stand-in for pr_2n2n2p_inv_1 in the static-flip bench tests. Each output switches its target
* when A crosses VDD/2 and settles to it with one time constant: tau_up or tau_down on Y, 10 ps
* on Y_N. y_high and y_low set the levels that Y settles to, as shares of VDD.
.subckt pr_2n2n2p_inv_1 A A_N Y Y_N PC VDD VSS
Cy Y VSS 1f
Cyn Y_N VSS 1f
By VSS Y I = 1f*(v(VDD)*(v(A) < v(VDD)/2 ? y_high : y_low) - v(Y))
+ / (v(VDD)*(v(A) < v(VDD)/2 ? y_high : y_low) > v(Y) ? tau_up : tau_down)
Byn VSS Y_N I = 1f*(v(VDD)*(v(A) > v(VDD)/2 ? 1 : 0) - v(Y_N))/10p
.ends
