tmin static current

* SUPPLIES
vvdd vdd_source 0 {vdd}
vvdd_sense vdd_source vdd 0
hvdd vdd_ua 0 vvdd_sense 1e6
vvmid vmid_source 0 {vdd/2}
vvmid_sense vmid_source vmid 0
hvmid vmid_ua 0 vvmid_sense 1e6

* INPUTS
* Both inputs follow one source in percent of VDD. Each decoder's NTI and PTI are STI's, and their
* switching points do not depend on the load at DC, so sti_dc covers them; this deck reads the
* current with both inputs at VMID, where both decoders conduct.
vpct pct 0 0
ea a 0 pct 0 {vdd/100}
eb b 0 pct 0 {vdd/100}

xdut a b y vdd 0 vmid vdd 0 tmin

* MEASUREMENTS
.dc vpct 49 51 1
.meas dc vdd_current_ua find v(vdd_ua) at=50
.meas dc vmid_current_ua find v(vmid_ua) at=50

* The figure below rests on both measurements, so one that finds nothing voids the whole run
* instead of leaving a figure out. Current pushed back into VMID is never counted as a credit.
.meas dc static_power_uw param='vdd*vdd_current_ua+vdd/2*max(vmid_current_ua, 0)'
.end
