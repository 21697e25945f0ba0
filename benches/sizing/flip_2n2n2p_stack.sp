* pulse-rails static flip: 2N-2N2P gate with an NMOS stack of 1 to 3 in each tree
* point.spice sets the corner (.lib, .temp) and the parameters vdd, t_edge, t_window, rail_fraction,
* height, w_tree, w_latch_n, l_latch_n, w_latch_p, l_latch_p (widths and lengths in um)
* and c_load (fF on each output).

.include point.spice

.param t_switch=1n t_level={t_switch+t_edge+t_window} t_stop={t_level+0.5n}

* supplies and inputs
Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vpc pc 0 {vdd}
Va a 0 pwl(0 {vdd} {t_switch} {vdd} {t_switch+t_edge} 0)
Van a_n 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})

* latch
XP1 y y_n pc vdd sg13_lv_pmos w={w_latch_p*1u} l={l_latch_p*1u} ng=1 m=1
XP2 y_n y pc vdd sg13_lv_pmos w={w_latch_p*1u} l={l_latch_p*1u} ng=1 m=1
XN1 y y_n vss vss sg13_lv_nmos w={w_latch_n*1u} l={l_latch_n*1u} ng=1 m=1
XN2 y_n y vss vss sg13_lv_nmos w={w_latch_n*1u} l={l_latch_n*1u} ng=1 m=1

* trees, every gate of a stack on the same input
.if (height == 1)
XT1 y a vss vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
XF1 y_n a_n vss vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
.elseif (height == 2)
XT1 y a t1 vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
XT2 t1 a vss vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
XF1 y_n a_n f1 vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
XF2 f1 a_n vss vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
.else
XT1 y a t1 vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
XT2 t1 a t2 vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
XT3 t2 a vss vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
XF1 y_n a_n f1 vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
XF2 f1 a_n f2 vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
XF3 f2 a_n vss vss sg13_lv_nmos w={w_tree*1u} l=0.13u ng=1 m=1
.endif

* load on each output
Cy y vss {c_load*1f}
Cyn y_n vss {c_load*1f}

* start in the state that the old input held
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
