tdffrs static current at each stored level

* SUPPLIES
* One flip-flop for each stored level, each fed through sense sources of its own, so that one run
* reads all three.
vvdd vdd 0 {vdd}
vvmid vmid 0 {vdd/2}
vvdd_q0 vdd vdd_q0 0
vvdd_q1 vdd vdd_q1 0
vvdd_q2 vdd vdd_q2 0
vvmid_q0 vmid vmid_q0 0
vvmid_q1 vmid vmid_q1 0
vvmid_q2 vmid vmid_q2 0
hvdd_q0 vdd_ua_q0 0 vvdd_q0 1e6
hvdd_q1 vdd_ua_q1 0 vvdd_q1 1e6
hvdd_q2 vdd_ua_q2 0 vvdd_q2 1e6
hvmid_q0 vmid_ua_q0 0 vvmid_q0 1e6
hvmid_q1 vmid_ua_q1 0 vvmid_q1 1e6
hvmid_q2 vmid_ua_q2 0 vvmid_q2 1e6

* INPUTS
* CLK is parked low, so the slave holds Q on its own loop and the check below sees a stored level
* rather than one passed through. The master is open, and D sits at the stored level, so its decoder
* sees that level too.
vclk clk 0 0
vset_b set_b 0 {vdd}
vreset_b reset_b 0 {vdd}
vd_q0 d_q0 0 0
vd_q1 d_q1 0 {vdd/2}
vd_q2 d_q2 0 {vdd}

xq0 d_q0 clk set_b reset_b q0 vdd_q0 0 vmid_q0 vdd_q0 0 tdffrs
xq1 d_q1 clk set_b reset_b q1 vdd_q1 0 vmid_q1 vdd_q1 0 tdffrs
xq2 d_q2 clk set_b reset_b q2 vdd_q2 0 vmid_q2 vdd_q2 0 tdffrs

* STORED LEVELS
* A latch has an operating point at each level, so the storage nodes are held at the level for the
* operating point and then let go. The ic lines must run without uic to reach every piece of an
* extracted node.
.ic v(xq0.master_store)=0 v(xq0.slave_store)=0
.ic v(xq1.master_store)={vdd/2} v(xq1.slave_store)={vdd/2}
.ic v(xq2.master_store)={vdd} v(xq2.slave_store)={vdd}

* Q CHECK
* Each flag follows the ramp only while Q lies in the output band of its level, within 5% of VDD.
* The currents are read where a flag crosses half way up the ramp, so a Q that left its level or
* never reached it leaves a reading with nothing to find.
vread read 0 pwl(0 0 900n 0 1u 1)
bheld_q0 held_q0 0 v='abs(v(q0))<0.05*vdd ? v(read) : 0'
bheld_q1 held_q1 0 v='abs(v(q1)-vdd/2)<0.05*vdd ? v(read) : 0'
bheld_q2 held_q2 0 v='abs(v(q2)-vdd)<0.05*vdd ? v(read) : 0'

.tran 1n 1u

* STATIC CURRENT
.meas tran vdd_current_q0_ua find v(vdd_ua_q0) when v(held_q0)=0.5 rise=1
.meas tran vdd_current_q1_ua find v(vdd_ua_q1) when v(held_q1)=0.5 rise=1
.meas tran vdd_current_q2_ua find v(vdd_ua_q2) when v(held_q2)=0.5 rise=1
.meas tran vmid_current_q0_ua find v(vmid_ua_q0) when v(held_q0)=0.5 rise=1
.meas tran vmid_current_q1_ua find v(vmid_ua_q1) when v(held_q1)=0.5 rise=1
.meas tran vmid_current_q2_ua find v(vmid_ua_q2) when v(held_q2)=0.5 rise=1

.meas tran static_power_q0_uw param='vdd*vdd_current_q0_ua+vdd/2*max(vmid_current_q0_ua, 0)'
.meas tran static_power_q1_uw param='vdd*vdd_current_q1_ua+vdd/2*max(vmid_current_q1_ua, 0)'
.meas tran static_power_q2_uw param='vdd*vdd_current_q2_ua+vdd/2*max(vmid_current_q2_ua, 0)'

* SUMMARY
* The figure below rests on every measurement, so a reading that finds nothing voids the whole run
* instead of leaving a figure out. Current pushed back into VMID is never counted as a credit.
.meas tran static_power_max_uw param='max(max(static_power_q0_uw, static_power_q1_uw), static_power_q2_uw)'
.end
