* pulse-rails hand check: node capacitance and net currents of pr_2n2n2p_inv_1 during a flip
* point.spice sets the corner (.lib, .temp) and the parameter vdd. The inputs sit at
* their new values (A = 0), the outputs are held by sources at the middle of each phase.

.include point.spice
.include pr_2n2n2p_inv_1.spice

* supplies and inputs
Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vpc pc 0 {vdd}
Va a 0 0
Van a_n 0 {vdd}

* phase 1, Y_N pulled from VDD to VDD/2 by its tree against the latch PMOS
Vy1 y1 0 0
Vyn1 yn1 0 dc {0.75*vdd} ac 1
X1 a a_n y1 yn1 pc vdd vss pr_2n2n2p_inv_1

* phase 2, Y charged from 0 to 0.9 VDD through its latch PMOS
Vy2 y2 0 dc {0.45*vdd} ac 1
Vyn2 yn2 0 0
X2 a a_n y2 yn2 pc vdd vss pr_2n2n2p_inv_1

.control
* middle of each phase
op
let supply = v(vdd)
let i_fall = -i(vyn1)
let i_rise = i(vy2)
echo "vdd = $&supply"
echo "i_fall = $&i_fall"
echo "i_rise = $&i_rise"

* node capacitance, from the current into each held output at 1 MHz
ac lin 1 1meg 1meg
let c_fall = -imag(i(vyn1))/(2*pi*1e6)
let c_rise = -imag(i(vy2))/(2*pi*1e6)
echo "c_fall = $&c_fall"
echo "c_rise = $&c_rise"

* each phase integrated over its swing, dt = C dV / I(V)
let fall_from = 0.5*op1.supply
let fall_step = 0.005*op1.supply
dc vyn1 $&fall_from $&op1.supply $&fall_step
let t_fall = vecmax(integ(ac1.c_fall/(-i(vyn1))))
echo "t_fall = $&t_fall"
let rise_to = 0.9*op1.supply
let rise_step = 0.005*op1.supply
dc vy2 0 $&rise_to $&rise_step
let t_rise = vecmax(integ(ac1.c_rise/i(vy2)))
echo "t_rise = $&t_rise"
.endc

.end
