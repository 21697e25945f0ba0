* pulse-rails tap and fill cells: DC supply current and power-clock load
* Each cell gets its own PC source, ramped once to the corner's supply; the charge
* that the ramp delivers is the load that the cell adds to its row's PC track.

.param width_tap=0.96 width_fill1=0.48 width_fill2=0.96 width_fill4=1.92

Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vpc1 pc1 0 pwl(0 0 0.5n 0 1.5n {vdd})
Vpc2 pc2 0 pwl(0 0 0.5n 0 1.5n {vdd})
Vpc3 pc3 0 pwl(0 0 0.5n 0 1.5n {vdd})
Vpc4 pc4 0 pwl(0 0 0.5n 0 1.5n {vdd})

Xtap pc1 vdd vss pr_tap_1
Xfill1 pc2 vdd vss pr_fill_1
Xfill2 pc3 vdd vss pr_fill_2
Xfill4 pc4 vdd vss pr_fill_4

.tran 5p 4n

* charge into each power clock
.meas tran q1 integ i(Vpc1) from=0 to=3n
.meas tran q2 integ i(Vpc2) from=0 to=3n
.meas tran q3 integ i(Vpc3) from=0 to=3n
.meas tran q4 integ i(Vpc4) from=0 to=3n
.meas tran pc_load_ff_per_um param='1e15/vdd*max(max(abs(q1)/width_tap, abs(q2)/width_fill1), max(abs(q3)/width_fill2, abs(q4)/width_fill4))'

* DC current once the ramp has settled
.meas tran idd find i(Vvdd) at=3.9n
.meas tran ip1 find i(Vpc1) at=3.9n
.meas tran ip2 find i(Vpc2) at=3.9n
.meas tran ip3 find i(Vpc3) at=3.9n
.meas tran ip4 find i(Vpc4) at=3.9n
.meas tran supply_current_na param='1e9*max(max(abs(idd), abs(ip1)), max(max(abs(ip2), abs(ip3)), abs(ip4)))'

.end
