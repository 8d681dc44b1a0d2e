.subckt buffer_latch D CLK CLK_B Q VDD VSS VMID VPB VNB
* DECODER OF THE STORAGE NODE
XMnti_n nti store VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=3
XMnti_p nti store VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 m=1
XMpti_n pti store VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1
XMpti_p pti store VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMnti_b_n nti_b nti VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMnti_b_p nti_b nti VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
XMpti_b_n pti_b pti VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMpti_b_p pti_b pti VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1

* BUFFER OUTPUT
XMup Q pti VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMdown Q nti VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMmid_n1 Q pti mid_n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMmid_n2 mid_n nti_b VMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMmid_p1 Q nti mid_p VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMmid_p2 mid_p pti_b VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1

* INPUT AND FEEDBACK TRANSMISSION GATES
XMpass_n D CLK store VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.75 m=1
XMpass_p D CLK_B store VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.75 m=1
XMhold_n Q CLK_B store VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMhold_p Q CLK store VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
.ends

.subckt sti_pair_latch D CLK CLK_B Q VDD VSS VMID VPB VNB
* CROSS-COUPLED STIS
Xfirst store inverted VDD VSS VMID VPB VNB sti
Xsecond inverted Q VDD VSS VMID VPB VNB sti

* INPUT AND FEEDBACK TRANSMISSION GATES
XMpass_n D CLK store VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.75 m=1
XMpass_p D CLK_B store VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.75 m=1
XMhold_n Q CLK_B store VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMhold_p Q CLK store VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
.ends
