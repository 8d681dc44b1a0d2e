sti dc transfer and static current

* SUPPLIES
vvdd vdd_source 0 {vdd}
vvdd_sense vdd_source vdd 0
hvdd vdd_ua 0 vvdd_sense 1e6
vvmid vmid_source 0 {vdd/2}
vvmid_sense vmid_source vmid 0
hvmid vmid_ua 0 vvmid_sense 1e6

* INPUT
* One DC sweep takes A up from 0 to 100% of VDD and back down to 0, so each point starts from the
* one before and a decoder with hysteresis switches late in both directions. The node pct holds A
* in percent of VDD, and the step is a power of two so that the sweep ends exactly on 200.
vstep step 0 0
bpct pct 0 v='min(v(step), 200-v(step))'
ea a 0 pct 0 {vdd/100}

xdut a y vdd 0 vmid vdd 0 sti

.dc vstep 0 200 0.0625

* SWITCHING POINTS
.meas dc nti_switch_up_pct find v(pct) when v(xdut.nti)={vdd/2} fall=1
.meas dc pti_switch_up_pct find v(pct) when v(xdut.pti)={vdd/2} fall=1
.meas dc nti_switch_down_pct find v(pct) when v(xdut.nti)={vdd/2} rise=1
.meas dc pti_switch_down_pct find v(pct) when v(xdut.pti)={vdd/2} rise=1

* Each switching point is printed again under one name for both sweeps, so one row judges both
.meas dc nti_switch_pct param='nti_switch_up_pct'
.meas dc nti_switch_pct param='nti_switch_down_pct'
.meas dc pti_switch_pct param='pti_switch_up_pct'
.meas dc pti_switch_pct param='pti_switch_down_pct'

* STATIC CURRENT
* Read on the rising half, at the nominal levels and the input band edges
.meas dc vdd_current_a0_ua find v(vdd_ua) at=0
.meas dc vdd_current_a15_ua find v(vdd_ua) at=15
.meas dc vdd_current_a35_ua find v(vdd_ua) at=35
.meas dc vdd_current_a50_ua find v(vdd_ua) at=50
.meas dc vdd_current_a65_ua find v(vdd_ua) at=65
.meas dc vdd_current_a85_ua find v(vdd_ua) at=85
.meas dc vdd_current_a100_ua find v(vdd_ua) at=100
.meas dc vmid_current_a0_ua find v(vmid_ua) at=0
.meas dc vmid_current_a15_ua find v(vmid_ua) at=15
.meas dc vmid_current_a35_ua find v(vmid_ua) at=35
.meas dc vmid_current_a50_ua find v(vmid_ua) at=50
.meas dc vmid_current_a65_ua find v(vmid_ua) at=65
.meas dc vmid_current_a85_ua find v(vmid_ua) at=85
.meas dc vmid_current_a100_ua find v(vmid_ua) at=100

.meas dc static_power_a0_uw param='vdd*vdd_current_a0_ua+vdd/2*max(vmid_current_a0_ua, 0)'
.meas dc static_power_a15_uw param='vdd*vdd_current_a15_ua+vdd/2*max(vmid_current_a15_ua, 0)'
.meas dc static_power_a35_uw param='vdd*vdd_current_a35_ua+vdd/2*max(vmid_current_a35_ua, 0)'
.meas dc static_power_a50_uw param='vdd*vdd_current_a50_ua+vdd/2*max(vmid_current_a50_ua, 0)'
.meas dc static_power_a65_uw param='vdd*vdd_current_a65_ua+vdd/2*max(vmid_current_a65_ua, 0)'
.meas dc static_power_a85_uw param='vdd*vdd_current_a85_ua+vdd/2*max(vmid_current_a85_ua, 0)'
.meas dc static_power_a100_uw param='vdd*vdd_current_a100_ua+vdd/2*max(vmid_current_a100_ua, 0)'

* SUMMARY
* Both figures below rest on every measurement above, so a measurement that
* finds nothing voids the whole run instead of leaving a figure out.
* Current pushed back into VMID is never counted as a credit.
.meas dc switch_gap_pct param='min(pti_switch_up_pct-nti_switch_up_pct, pti_switch_down_pct-nti_switch_down_pct)'
.meas dc static_power_max_uw param='max(max(max(static_power_a0_uw, static_power_a15_uw), max(static_power_a35_uw, static_power_a50_uw)), max(max(static_power_a65_uw, static_power_a85_uw), static_power_a100_uw))'
.end
