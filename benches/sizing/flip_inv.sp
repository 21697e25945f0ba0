* pulse-rails static flip: pr_2n2n2p_inv_1 as drawn, PC held at VDD
* point.spice sets the corner (.lib, .temp) and the parameters vdd, t_edge, t_window
* and rail_fraction.

.include point.spice
.include pr_2n2n2p_inv_1.spice

.param t_switch=1n t_level={t_switch+t_edge+t_window} t_stop={t_level+0.5n}

* supplies and inputs
Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vpc pc 0 {vdd}
Va a 0 pwl(0 {vdd} {t_switch} {vdd} {t_switch+t_edge} 0)
Van a_n 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})

Xcell a a_n y y_n pc vdd vss pr_2n2n2p_inv_1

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
