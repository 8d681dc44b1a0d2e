tdffrs switching points of the master's decoder

* SUPPLIES AND CONTROLS
* CLK stays low, so the master is open and its storage node follows D through the input gate with
* no current, and its decoder reads D itself. Set and reset stay released.
vvdd vdd 0 {vdd}
vvmid vmid 0 {vdd/2}
vclk clk 0 0
vset set_b 0 {vdd}
vreset reset_b 0 {vdd}

* INPUT
* One DC sweep takes D up from 0 to 100% of VDD and back down to 0, as sti_dc does for A, so a
* decoder with hysteresis switches late in both directions
vstep step 0 0
bpct pct 0 v='min(v(step), 200-v(step))'
ed d 0 pct 0 {vdd/100}

xdut d clk set_b reset_b q vdd 0 vmid vdd 0 tdffrs

.dc vstep 0 200 0.0625

* SWITCHING POINTS
.meas dc nti_switch_up_pct find v(pct) when v(xdut.nti_master)={vdd/2} fall=1
.meas dc pti_switch_up_pct find v(pct) when v(xdut.pti_master)={vdd/2} fall=1
.meas dc nti_switch_down_pct find v(pct) when v(xdut.nti_master)={vdd/2} rise=1
.meas dc pti_switch_down_pct find v(pct) when v(xdut.pti_master)={vdd/2} rise=1

* Each switching point is printed again under one name for both sweeps, so one row judges both
.meas dc nti_switch_pct param='nti_switch_up_pct'
.meas dc nti_switch_pct param='nti_switch_down_pct'
.meas dc pti_switch_pct param='pti_switch_up_pct'
.meas dc pti_switch_pct param='pti_switch_down_pct'
.end
