.subckt sti A Y VDD VSS VMID VPB VNB
* NTI
XMnti_n nti A VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=3
XMnti_p nti A VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 m=1

* PTI
XMpti_n pti A VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1
XMpti_p pti A VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1

* INVERTERS
XMnti_b_n nti_b nti VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMnti_b_p nti_b nti VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
XMpti_b_n pti_b pti VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMpti_b_p pti_b pti VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1

* OUTPUT STAGE
XMup Y nti_b VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMdown Y pti_b VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMmid_n1 Y nti_b mid_n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMmid_n2 mid_n pti VMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMmid_p1 Y pti_b mid_p VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMmid_p2 mid_p nti VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
.ends
