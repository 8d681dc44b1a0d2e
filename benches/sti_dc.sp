sti dc transfer and static current

* SUPPLIES
vvdd vdd_source 0 {vdd}
vvdd_sense vdd_source vdd 0
hvdd vdd_ua 0 vvdd_sense 1e6
vvmid vmid_source 0 {vdd/2}
vvmid_sense vmid_source vmid 0
hvmid vmid_ua 0 vvmid_sense 1e6

* INPUT
* The sweep runs in percent of VDD, so the switching points come out in percent.
vpct pct 0 0
ea a 0 pct 0 {vdd/100}

xdut a y vdd 0 vmid vdd 0 sti

* MEASUREMENTS
.dc vpct 0 100 0.05
.meas dc nti_switch_pct when v(xdut.nti)={vdd/2} fall=1
.meas dc pti_switch_pct when v(xdut.pti)={vdd/2} fall=1
.meas dc vdd_current_ua find v(vdd_ua) at=50
.meas dc vmid_current_ua find v(vmid_ua) at=50

* Both figures below rest on every measurement above, so a measurement that
* finds nothing voids the whole run instead of leaving a figure out.
* Current pushed back into VMID is never counted as a credit.
.meas dc switch_gap_pct param='pti_switch_pct-nti_switch_pct'
.meas dc static_power_uw param='vdd*vdd_current_ua+vdd/2*max(vmid_current_ua, 0)'
.end
