.subckt tdffrs D CLK SET_B RESET_B Q VDD VSS VMID VPB VNB
* MASTER, OPEN WHILE CLK IS LOW: DECODER OF THE STORAGE NODE
* Reset cuts each finger of the strong NTI pull-down and set cuts the strong PTI pull-up, so that
* the devices that force the decodes meet only the weak NTI pull-up and PTI pull-down.
XMnti_n1_master nti_master master_store nti_cut1_master VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=1
XMnti_n2_master nti_master master_store nti_cut2_master VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=1
XMnti_n3_master nti_master master_store nti_cut3_master VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=1
XMfooter1_master nti_cut1_master RESET_B VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=1
XMfooter2_master nti_cut2_master RESET_B VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=1
XMfooter3_master nti_cut3_master RESET_B VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=1
XMnti_p_master nti_master master_store VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 m=1
XMpti_n_master pti_master master_store VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1
XMpti_p_master pti_master master_store pti_cut_master VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMheader_master pti_cut_master set VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMnti_b_n_master nti_b_master nti_master VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMnti_b_p_master nti_b_master nti_master VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
XMpti_b_n_master pti_b_master pti_master VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMpti_b_p_master pti_b_master pti_master VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1

* MASTER, OPEN WHILE CLK IS LOW: SET FORCES THE DECODES OF 2, RESET THOSE OF 0
XMreset_nti_master nti_master RESET_B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMreset_pti_master pti_master RESET_B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMset_nti_master nti_master set VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMset_pti_master pti_master set VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1

* MASTER, OPEN WHILE CLK IS LOW: BUFFER OUTPUT, PTI LOW PULLS UP, NTI HIGH PULLS DOWN, VMID BETWEEN
XMup_master master_out pti_master VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMdown_master master_out nti_master VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMmid_n1_master master_out pti_master mid_n_master VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMmid_n2_master mid_n_master nti_b_master VMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMmid_p1_master master_out nti_master mid_p_master VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMmid_p2_master mid_p_master pti_b_master VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1

* MASTER, OPEN WHILE CLK IS LOW: INPUT AND FEEDBACK TRANSMISSION GATES
* The master's feedback gate and the slave's input gate are long. At the rising edge the slave's
* storage node, still at Q's old level, dumps its charge onto master_out just as the master's feedback
* closes; with short gates that kick carried a master storage node held at 65% of VDD past its PTI
* switching point at tt, and the master took 2.
XMpass_n_master D clk_b master_store VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMpass_p_master D CLK master_store VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
XMhold_n_master master_out CLK master_store VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.75 m=1
XMhold_p_master master_out clk_b master_store VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.75 m=1

* SLAVE, OPEN WHILE CLK IS HIGH: DECODER OF THE STORAGE NODE
* Reset cuts each finger of the strong NTI pull-down and set cuts the strong PTI pull-up, so that
* the devices that force the decodes meet only the weak NTI pull-up and PTI pull-down.
XMnti_n1_slave nti_slave slave_store nti_cut1_slave VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=1
XMnti_n2_slave nti_slave slave_store nti_cut2_slave VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=1
XMnti_n3_slave nti_slave slave_store nti_cut3_slave VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=1
XMfooter1_slave nti_cut1_slave RESET_B VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=1
XMfooter2_slave nti_cut2_slave RESET_B VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=1
XMfooter3_slave nti_cut3_slave RESET_B VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=1
XMnti_p_slave nti_slave slave_store VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 m=1
XMpti_n_slave pti_slave slave_store VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1
XMpti_p_slave pti_slave slave_store pti_cut_slave VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMheader_slave pti_cut_slave set VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMnti_b_n_slave nti_b_slave nti_slave VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMnti_b_p_slave nti_b_slave nti_slave VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
XMpti_b_n_slave pti_b_slave pti_slave VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMpti_b_p_slave pti_b_slave pti_slave VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1

* SLAVE, OPEN WHILE CLK IS HIGH: SET FORCES THE DECODES OF 2, RESET THOSE OF 0
XMreset_nti_slave nti_slave RESET_B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMreset_pti_slave pti_slave RESET_B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMset_nti_slave nti_slave set VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMset_pti_slave pti_slave set VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1

* SLAVE, OPEN WHILE CLK IS HIGH: BUFFER OUTPUT, PTI LOW PULLS UP, NTI HIGH PULLS DOWN, VMID BETWEEN
XMup_slave Q pti_slave VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMdown_slave Q nti_slave VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMmid_n1_slave Q pti_slave mid_n_slave VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMmid_n2_slave mid_n_slave nti_b_slave VMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMmid_p1_slave Q nti_slave mid_p_slave VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMmid_p2_slave mid_p_slave pti_b_slave VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1

* SLAVE, OPEN WHILE CLK IS HIGH: INPUT AND FEEDBACK TRANSMISSION GATES
XMpass_n_slave master_out CLK slave_store VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.75 m=1
XMpass_p_slave master_out clk_b slave_store VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.75 m=1
XMhold_n_slave Q clk_b slave_store VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMhold_p_slave Q CLK slave_store VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1

* CLOCK, RESET AND SET, WHICH RESET OVERRIDES
XMclk_b_n clk_b CLK VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMclk_b_p clk_b CLK VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
XMreset_n reset RESET_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMreset_p reset RESET_B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
XMset_n1 set SET_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMset_n2 set reset VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMset_p1 set_series SET_B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
XMset_p2 set reset set_series VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
.ends
