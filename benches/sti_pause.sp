sti 0-2 output pause at VMID

* SUPPLIES
vvdd vdd 0 {vdd}
vvmid vmid 0 {vdd/2}

* INPUT
* Full-swing steps with 120 ps from 20 to 80%, as the truth bench drives them
va a 0 pwl(0 0 2n 0 2.2n {vdd} 12n {vdd} 12.2n 0 22n 0)

xdut a y vdd 0 vmid vdd 0 sti
xload1 y y_load1 vdd 0 vmid vdd 0 sti
xload2 y y_load2 vdd 0 vmid vdd 0 sti

.tran 2p 22n 0 20p

* Y 2 to 0, then 0 to 2: time at VDD/2, as the plan's 0-2 arcs take it, and at the last crossing of
* the midpoint next to the final level
.meas tran fall_half when v(y)={vdd/2} fall=1 from=2n to=12n
.meas tran fall_final when v(y)={vdd/4} cross=last from=2n to=12n
.meas tran rise_half when v(y)={vdd/2} rise=1 from=12n
.meas tran rise_final when v(y)={3*vdd/4} cross=last from=12n
.meas tran fall_late_ps param='(fall_final-fall_half)*1e12'
.meas tran rise_late_ps param='(rise_final-rise_half)*1e12'
.end
