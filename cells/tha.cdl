.subckt tha A B S C VDD VSS VMID VPB VNB
* DECODER OF A
XMnti_n_A nti_A A VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=3
XMnti_p_A nti_A A VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 m=1
XMpti_n_A pti_A A VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1
XMpti_p_A pti_A A VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMnti_b_n_A nti_b_A nti_A VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMnti_b_p_A nti_b_A nti_A VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
XMpti_b_n_A pti_b_A pti_A VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMpti_b_p_A pti_b_A pti_A VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1

* DECODER OF B
XMnti_n_B nti_B B VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=3
XMnti_p_B nti_B B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 m=1
XMpti_n_B pti_B B VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1
XMpti_p_B pti_B B VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMnti_b_n_B nti_b_B nti_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMnti_b_p_B nti_b_B nti_B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
XMpti_b_n_B pti_b_B pti_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMpti_b_p_B pti_b_B pti_B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1

* SUM, PULLED DOWN: A's decode from S to a node of its own, then B's decode to VSS or VMID
XMsum_n_a0 S nti_A sum_n_a0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_n_a0_b0 sum_n_a0 nti_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_n_a0_b1_first sum_n_a0 nti_b_B sum_n_a0_b1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_n_a0_b1_second sum_n_a0_b1 pti_B VMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_n_a1_first S nti_b_A sum_n_a1_inner VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_n_a1_second sum_n_a1_inner pti_A sum_n_a1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_n_a1_b2 sum_n_a1 pti_b_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_n_a1_b0 sum_n_a1 nti_B VMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_n_a2 S pti_b_A sum_n_a2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_n_a2_b1_first sum_n_a2 nti_b_B sum_n_a2_b1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_n_a2_b1_second sum_n_a2_b1 pti_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_n_a2_b2 sum_n_a2 pti_b_B VMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1

* SUM, PULLED UP: A's decode from S to a node of its own, then B's decode to VDD or VMID
XMsum_p_a0 S nti_b_A sum_p_a0 VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_p_a0_b2 sum_p_a0 pti_B VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_p_a0_b1_first sum_p_a0 nti_B sum_p_a0_b1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_p_a0_b1_second sum_p_a0_b1 pti_b_B VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_p_a1_first S nti_A sum_p_a1_inner VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_p_a1_second sum_p_a1_inner pti_b_A sum_p_a1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_p_a1_b1_first sum_p_a1 nti_B sum_p_a1_b1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_p_a1_b1_second sum_p_a1_b1 pti_b_B VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_p_a1_b0 sum_p_a1 nti_b_B VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_p_a2 S pti_A sum_p_a2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_p_a2_b0 sum_p_a2 nti_b_B VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_p_a2_b2 sum_p_a2 pti_B VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1

* CARRY, PULLED DOWN: to VSS for A = 0, for A = 1 with B below 2 and for A = 2 with B = 0, else to VMID
XMcarry_n_a0 C nti_A VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMcarry_n_a1_first C nti_b_A carry_n_a1_inner VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMcarry_n_a1_second carry_n_a1_inner pti_A carry_n_a1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMcarry_n_a1_b01 carry_n_a1 pti_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMcarry_n_a1_b2 carry_n_a1 pti_b_B VMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMcarry_n_a2 C pti_b_A carry_n_a2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMcarry_n_a2_b0 carry_n_a2 nti_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMcarry_n_a2_b12 carry_n_a2 nti_b_B VMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1

* CARRY, PULLED UP TO VMID: for A = 1 with B = 2 and for A = 2 with B above 0
XMcarry_p_a1_first C nti_A carry_p_a1_inner VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMcarry_p_a1_second carry_p_a1_inner pti_b_A carry_p_a1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMcarry_p_a1_b2 carry_p_a1 pti_B VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMcarry_p_a2 C pti_A carry_p_a2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMcarry_p_a2_b12 carry_p_a2 nti_B VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
.ends
