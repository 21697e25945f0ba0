* pulse-rails static flip: PFAL MUX2 (Y = S ? B : A), PC held at VDD
* point.spice sets the corner (.lib, .temp) and the parameters vdd, t_edge, t_window, rail_fraction,
* w_tree, w_latch_n, l_latch_n, w_latch_p, l_latch_p (widths and lengths in um)
* and c_load (fF on each output).

.include point.spice

.param t_switch=1n t_level={t_switch+t_edge+t_window} t_stop={t_level+0.5n}

* supplies and inputs
Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vpc pc 0 {vdd}
Vs s 0 {vdd}
Vsn s_n 0 0
Va a 0 0
Van a_n 0 {vdd}
Vb b 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
Vbn b_n 0 pwl(0 {vdd} {t_switch} {vdd} {t_switch+t_edge} 0)

* latch
XP1 y y_n pc vdd sg13_lv_pmos w={w_latch_p*1u} l={l_latch_p*1u} ng=1 m=1
XP2 y_n y pc vdd sg13_lv_pmos w={w_latch_p*1u} l={l_latch_p*1u} ng=1 m=1
XN1 y y_n vss vss sg13_lv_nmos w={w_latch_n*1u} l={l_latch_n*1u} ng=1 m=1
XN2 y_n y vss vss sg13_lv_nmos w={w_latch_n*1u} l={l_latch_n*1u} ng=1 m=1

* tree to Y: S.B || S_N.A
XT1 pc s t1 vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
XT2 t1 b y vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
XT3 pc s_n t2 vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
XT4 t2 a y vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1

* tree to Y_N: S.B_N || S_N.A_N
XF1 pc s f1 vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
XF2 f1 b_n y_n vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
XF3 pc s_n f2 vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
XF4 f2 a_n y_n vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1

* load on each output
Cy y vss {c_load*1f}
Cyn y_n vss {c_load*1f}

* start in the state that B = 0 held, so that the path S.B alone pulls Y up
.ic v(y)=0 v(y_n)={vdd}
.tran 2p {t_stop}

* levels a window after the input edge
.meas tran y_final find v(y) at={t_level}
.meas tran y_n_final find v(y_n) at={t_level}

* settle time from the input midpoint
.meas tran y_last max par('time*(v(y) < (1-rail_fraction)*vdd)') to={t_level}
.meas tran y_n_last max par('time*(v(y_n) > rail_fraction*vdd)') to={t_level}
.meas tran y_settle param='y_last-t_switch-t_edge/2'
.meas tran y_n_settle param='y_n_last-t_switch-t_edge/2'

.end
