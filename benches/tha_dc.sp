tha static current at every pair of levels

* SUPPLIES
vvdd vdd_source 0 {vdd}
vvdd_sense vdd_source vdd 0
hvdd vdd_ua 0 vvdd_sense 1e6
vvmid vmid_source 0 {vdd/2}
vvmid_sense vmid_source vmid 0
hvmid vmid_ua 0 vvmid_sense 1e6

* INPUTS
* The sweep steps a state number k from 0 to 8, with A at level floor(k/3) and B at level k mod 3,
* so the nine pairs of nominal levels come in one DC run. Each decoder is STI's with its two
* inverters, and its switching points do not depend on the load at DC, so sti_dc covers them.
* The 0.001 keeps floor() off a sweep value that lands a hair under a whole number.
vstate state 0 0
ba a 0 v='vdd/2*floor(v(state)/3+0.001)'
bb b 0 v='vdd/2*(v(state)-3*floor(v(state)/3+0.001))'

xdut a b s c vdd 0 vmid vdd 0 tha

.dc vstate 0 8 1

* STATIC CURRENT
* Names give the levels of A and B
.meas dc vdd_current_a0b0_ua find v(vdd_ua) at=0
.meas dc vdd_current_a0b1_ua find v(vdd_ua) at=1
.meas dc vdd_current_a0b2_ua find v(vdd_ua) at=2
.meas dc vdd_current_a1b0_ua find v(vdd_ua) at=3
.meas dc vdd_current_a1b1_ua find v(vdd_ua) at=4
.meas dc vdd_current_a1b2_ua find v(vdd_ua) at=5
.meas dc vdd_current_a2b0_ua find v(vdd_ua) at=6
.meas dc vdd_current_a2b1_ua find v(vdd_ua) at=7
.meas dc vdd_current_a2b2_ua find v(vdd_ua) at=8
.meas dc vmid_current_a0b0_ua find v(vmid_ua) at=0
.meas dc vmid_current_a0b1_ua find v(vmid_ua) at=1
.meas dc vmid_current_a0b2_ua find v(vmid_ua) at=2
.meas dc vmid_current_a1b0_ua find v(vmid_ua) at=3
.meas dc vmid_current_a1b1_ua find v(vmid_ua) at=4
.meas dc vmid_current_a1b2_ua find v(vmid_ua) at=5
.meas dc vmid_current_a2b0_ua find v(vmid_ua) at=6
.meas dc vmid_current_a2b1_ua find v(vmid_ua) at=7
.meas dc vmid_current_a2b2_ua find v(vmid_ua) at=8

.meas dc static_power_a0b0_uw param='vdd*vdd_current_a0b0_ua+vdd/2*max(vmid_current_a0b0_ua, 0)'
.meas dc static_power_a0b1_uw param='vdd*vdd_current_a0b1_ua+vdd/2*max(vmid_current_a0b1_ua, 0)'
.meas dc static_power_a0b2_uw param='vdd*vdd_current_a0b2_ua+vdd/2*max(vmid_current_a0b2_ua, 0)'
.meas dc static_power_a1b0_uw param='vdd*vdd_current_a1b0_ua+vdd/2*max(vmid_current_a1b0_ua, 0)'
.meas dc static_power_a1b1_uw param='vdd*vdd_current_a1b1_ua+vdd/2*max(vmid_current_a1b1_ua, 0)'
.meas dc static_power_a1b2_uw param='vdd*vdd_current_a1b2_ua+vdd/2*max(vmid_current_a1b2_ua, 0)'
.meas dc static_power_a2b0_uw param='vdd*vdd_current_a2b0_ua+vdd/2*max(vmid_current_a2b0_ua, 0)'
.meas dc static_power_a2b1_uw param='vdd*vdd_current_a2b1_ua+vdd/2*max(vmid_current_a2b1_ua, 0)'
.meas dc static_power_a2b2_uw param='vdd*vdd_current_a2b2_ua+vdd/2*max(vmid_current_a2b2_ua, 0)'

* SUMMARY
* The figure below rests on every measurement, so one that finds nothing voids the whole run
* instead of leaving a figure out. Current pushed back into VMID is never counted as a credit.
.meas dc static_power_max_uw param='max(max(max(max(max(max(max(max(static_power_a0b0_uw, static_power_a0b1_uw), static_power_a0b2_uw), static_power_a1b0_uw), static_power_a1b1_uw), static_power_a1b2_uw), static_power_a2b0_uw), static_power_a2b1_uw), static_power_a2b2_uw)'
.end
