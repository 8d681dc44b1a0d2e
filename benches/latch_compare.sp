latch comparison: static current at each stored level

* SUPPLIES
* Each latch at each level has sense sources of its own, so that one run reads all six.
vvdd vdd 0 {vdd}
vvmid vmid 0 {vdd/2}
vvdd_buffer_q0 vdd vdd_buffer_q0 0
vvdd_buffer_q1 vdd vdd_buffer_q1 0
vvdd_buffer_q2 vdd vdd_buffer_q2 0
vvdd_pair_q0 vdd vdd_pair_q0 0
vvdd_pair_q1 vdd vdd_pair_q1 0
vvdd_pair_q2 vdd vdd_pair_q2 0
vvmid_buffer_q0 vmid vmid_buffer_q0 0
vvmid_buffer_q1 vmid vmid_buffer_q1 0
vvmid_buffer_q2 vmid vmid_buffer_q2 0
vvmid_pair_q0 vmid vmid_pair_q0 0
vvmid_pair_q1 vmid vmid_pair_q1 0
vvmid_pair_q2 vmid vmid_pair_q2 0
hvdd_buffer_q0 vdd_ua_buffer_q0 0 vvdd_buffer_q0 1e6
hvdd_buffer_q1 vdd_ua_buffer_q1 0 vvdd_buffer_q1 1e6
hvdd_buffer_q2 vdd_ua_buffer_q2 0 vvdd_buffer_q2 1e6
hvdd_pair_q0 vdd_ua_pair_q0 0 vvdd_pair_q0 1e6
hvdd_pair_q1 vdd_ua_pair_q1 0 vvdd_pair_q1 1e6
hvdd_pair_q2 vdd_ua_pair_q2 0 vvdd_pair_q2 1e6
hvmid_buffer_q0 vmid_ua_buffer_q0 0 vvmid_buffer_q0 1e6
hvmid_buffer_q1 vmid_ua_buffer_q1 0 vvmid_buffer_q1 1e6
hvmid_buffer_q2 vmid_ua_buffer_q2 0 vvmid_buffer_q2 1e6
hvmid_pair_q0 vmid_ua_pair_q0 0 vvmid_pair_q0 1e6
hvmid_pair_q1 vmid_ua_pair_q1 0 vvmid_pair_q1 1e6
hvmid_pair_q2 vmid_ua_pair_q2 0 vvmid_pair_q2 1e6

* INPUTS
* Both latches are open while CLK is high. CLK is parked low, so each holds its level on its own loop
* with its input gate off, and D sits at that level.
vclk clk 0 0
vclk_b clk_b 0 {vdd}
vd_q0 d_q0 0 0
vd_q1 d_q1 0 {vdd/2}
vd_q2 d_q2 0 {vdd}

xbuffer_q0 d_q0 clk clk_b q_buffer_q0 vdd_buffer_q0 0 vmid_buffer_q0 vdd_buffer_q0 0 buffer_latch
xbuffer_q1 d_q1 clk clk_b q_buffer_q1 vdd_buffer_q1 0 vmid_buffer_q1 vdd_buffer_q1 0 buffer_latch
xbuffer_q2 d_q2 clk clk_b q_buffer_q2 vdd_buffer_q2 0 vmid_buffer_q2 vdd_buffer_q2 0 buffer_latch
xpair_q0 d_q0 clk clk_b q_pair_q0 vdd_pair_q0 0 vmid_pair_q0 vdd_pair_q0 0 sti_pair_latch
xpair_q1 d_q1 clk clk_b q_pair_q1 vdd_pair_q1 0 vmid_pair_q1 vdd_pair_q1 0 sti_pair_latch
xpair_q2 d_q2 clk clk_b q_pair_q2 vdd_pair_q2 0 vmid_pair_q2 vdd_pair_q2 0 sti_pair_latch

* STORED LEVELS
* A latch has an operating point at each level, so each storage node is held at its level for the
* operating point and then let go.
.ic v(xbuffer_q0.store)=0 v(xbuffer_q1.store)={vdd/2} v(xbuffer_q2.store)={vdd}
.ic v(xpair_q0.store)=0 v(xpair_q1.store)={vdd/2} v(xpair_q2.store)={vdd}

.tran 1n 1u

* STORED Q
.meas tran q_buffer_q0_pct find par('100*v(q_buffer_q0)/vdd') at=1u
.meas tran q_buffer_q1_pct find par('100*v(q_buffer_q1)/vdd') at=1u
.meas tran q_buffer_q2_pct find par('100*v(q_buffer_q2)/vdd') at=1u
.meas tran q_pair_q0_pct find par('100*v(q_pair_q0)/vdd') at=1u
.meas tran q_pair_q1_pct find par('100*v(q_pair_q1)/vdd') at=1u
.meas tran q_pair_q2_pct find par('100*v(q_pair_q2)/vdd') at=1u

* STATIC CURRENT
.meas tran vdd_current_buffer_q0_ua find v(vdd_ua_buffer_q0) at=1u
.meas tran vdd_current_buffer_q1_ua find v(vdd_ua_buffer_q1) at=1u
.meas tran vdd_current_buffer_q2_ua find v(vdd_ua_buffer_q2) at=1u
.meas tran vdd_current_pair_q0_ua find v(vdd_ua_pair_q0) at=1u
.meas tran vdd_current_pair_q1_ua find v(vdd_ua_pair_q1) at=1u
.meas tran vdd_current_pair_q2_ua find v(vdd_ua_pair_q2) at=1u
.meas tran vmid_current_buffer_q0_ua find v(vmid_ua_buffer_q0) at=1u
.meas tran vmid_current_buffer_q1_ua find v(vmid_ua_buffer_q1) at=1u
.meas tran vmid_current_buffer_q2_ua find v(vmid_ua_buffer_q2) at=1u
.meas tran vmid_current_pair_q0_ua find v(vmid_ua_pair_q0) at=1u
.meas tran vmid_current_pair_q1_ua find v(vmid_ua_pair_q1) at=1u
.meas tran vmid_current_pair_q2_ua find v(vmid_ua_pair_q2) at=1u
.end
