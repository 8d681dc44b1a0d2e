.subckt tmin A B Y VDD VSS VMID VPB VNB
* DECODER OF A
XMnti_n_A nti_A A VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=3
XMnti_p_A nti_A A VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 m=1
XMpti_n_A pti_A A VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1
XMpti_p_A pti_A A VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1

* DECODER OF B
XMnti_n_B nti_B B VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=3
XMnti_p_B nti_B B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 m=1
XMpti_n_B pti_B B VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1
XMpti_p_B pti_B B VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1

* Y IS ZERO: zero_b = NOR(nti_A, nti_B)
XMzero_b_n_A zero_b nti_A VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMzero_b_n_B zero_b nti_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMzero_b_p_A zero_series nti_A VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
XMzero_b_p_B zero_b nti_B zero_series VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
XMzero_n zero zero_b VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMzero_p zero zero_b VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1

* Y IS TWO: two = NOR(pti_A, pti_B)
XMtwo_n_A two pti_A VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMtwo_n_B two pti_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMtwo_p_A two_series pti_A VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
XMtwo_p_B two pti_B two_series VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
XMtwo_b_n two_b two VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMtwo_b_p two_b two VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1

* OUTPUT STAGE: two_b pulls up, zero pulls down, and both pass pairs conduct to VMID for Y = 1
XMup Y two_b VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMdown Y zero VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMmid_n1 Y two_b mid_n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMmid_n2 mid_n zero_b VMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMmid_p1 Y zero mid_p VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMmid_p2 mid_p two VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
.ends
