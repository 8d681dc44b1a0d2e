tdffrs master storage node pushed with 10 nA while the master holds

* SUPPLIES
vvdd vdd 0 {vdd}
vvmid vmid 0 {vdd/2}

* INPUTS
* One flip-flop for each stored level. CLK starts low with the master open onto D and rises at 20 ns,
* so the master holds from there on. D stays at the level, and SET_B and RESET_B stay high.
vclk clk 0 pwl(0 0 20n 0 20.2n {vdd})
vset_b set_b 0 {vdd}
vreset_b reset_b 0 {vdd}
vd_level0 d_level0 0 0
vd_level1 d_level1 0 {vdd/2}

xlevel0 d_level0 clk set_b reset_b q_level0 vdd 0 vmid vdd 0 tdffrs
xlevel1 d_level1 clk set_b reset_b q_level1 vdd 0 vmid vdd 0 tdffrs

* STORED LEVELS
* The slave's node starts at the level too, so that it has no charge to dump onto master_out at the edge
.ic v(xlevel0.master_store)=0 v(xlevel0.slave_store)=0
.ic v(xlevel1.master_store)={vdd/2} v(xlevel1.slave_store)={vdd/2}

* PUSHES
* The push starts 180 ns after the edge. With the feedback cut, the clock's kick on the floating node
* takes some tens of ns to die away. The 1 ns ramps make the charge between the samples exactly
* 10 nA for 2 us, 20 fC.
ilevel0 0 xlevel0.master_store pwl(0 0 200n 0 201n 10n 2200n 10n 2201n 0)
ilevel1 0 xlevel1.master_store pwl(0 0 200n 0 201n 10n 2200n 10n 2201n 0)

.tran 1n 2210n 0 1n

* MOVEMENT
.meas tran supply_v find v(vdd) at=200n
.meas tran start_level0_v find v(xlevel0.master_store) at=200n
.meas tran end_level0_v find v(xlevel0.master_store) at=2201n
.meas tran start_level1_v find v(xlevel1.master_store) at=200n
.meas tran end_level1_v find v(xlevel1.master_store) at=2201n
.meas tran moved_level0_v param='end_level0_v-start_level0_v'
.meas tran moved_level1_v param='end_level1_v-start_level1_v'

.end
