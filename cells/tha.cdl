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

* SUM TO VSS, A B = 0 0, 1 2, 2 1
XMsum_down_zero_zero_nti_A S nti_A sum_down_zero_zero_first VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_down_zero_zero_nti_B sum_down_zero_zero_first nti_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_down_one_two_pti_b_B S pti_b_B sum_down_one_two_first VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_down_one_two_nti_b_A sum_down_one_two_first nti_b_A sum_down_one_two_second VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_down_one_two_pti_A sum_down_one_two_second pti_A VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_down_two_one_pti_b_A S pti_b_A sum_down_two_one_first VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_down_two_one_nti_b_B sum_down_two_one_first nti_b_B sum_down_two_one_second VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_down_two_one_pti_B sum_down_two_one_second pti_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1

* SUM TO VDD, A B = 0 2, 1 1, 2 0
* A = B = 1 takes both halves of both decodes, so this branch is four pfets long. Wider fingers
* here only load the weak NTI and PTI outputs further and slowed the cell in simulation.
XMsum_up_zero_two_nti_b_A S nti_b_A sum_up_zero_two_first VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_up_zero_two_pti_B sum_up_zero_two_first pti_B VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_up_one_one_nti_A S nti_A sum_up_one_one_first VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_up_one_one_pti_b_A sum_up_one_one_first pti_b_A sum_up_one_one_second VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_up_one_one_nti_B sum_up_one_one_second nti_B sum_up_one_one_third VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_up_one_one_pti_b_B sum_up_one_one_third pti_b_B VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_up_two_zero_pti_A S pti_A sum_up_two_zero_first VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_up_two_zero_nti_b_B sum_up_two_zero_first nti_b_B VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1

* SUM TO VMID, A B = 0 1, 1 0, 2 2
* The p chains for 0 1 and 1 0 take two fingers. They carry S down from 2 when an input leaves 1 for 0,
* while the slowly rising nti gate still holds the A = B = 1 pull-up on; with one finger S took 35 ns at
* ss to settle within 0.1% of VDD, longer than a truth-bench step.
XMsum_mid_n_zero_one_nti_A S nti_A sum_mid_n_zero_one_first VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_mid_n_zero_one_nti_b_B sum_mid_n_zero_one_first nti_b_B sum_mid_n_zero_one_second VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_mid_n_zero_one_pti_B sum_mid_n_zero_one_second pti_B VMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_mid_n_one_zero_nti_B S nti_B sum_mid_n_one_zero_first VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_mid_n_one_zero_nti_b_A sum_mid_n_one_zero_first nti_b_A sum_mid_n_one_zero_second VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_mid_n_one_zero_pti_A sum_mid_n_one_zero_second pti_A VMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_mid_n_two_two_pti_b_A S pti_b_A sum_mid_n_two_two_first VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_mid_n_two_two_pti_b_B sum_mid_n_two_two_first pti_b_B VMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMsum_mid_p_zero_one_nti_b_A S nti_b_A sum_mid_p_zero_one_first VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=2
XMsum_mid_p_zero_one_nti_B sum_mid_p_zero_one_first nti_B sum_mid_p_zero_one_second VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=2
XMsum_mid_p_zero_one_pti_b_B sum_mid_p_zero_one_second pti_b_B VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=2
XMsum_mid_p_one_zero_nti_b_B S nti_b_B sum_mid_p_one_zero_first VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=2
XMsum_mid_p_one_zero_nti_A sum_mid_p_one_zero_first nti_A sum_mid_p_one_zero_second VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=2
XMsum_mid_p_one_zero_pti_b_A sum_mid_p_one_zero_second pti_b_A VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=2
XMsum_mid_p_two_two_pti_A S pti_A sum_mid_p_two_two_first VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMsum_mid_p_two_two_pti_B sum_mid_p_two_two_first pti_B VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1

* CARRY TO VSS, A = 0 OR B = 0 OR (A = 1 AND B BELOW 2)
XMcarry_down_nti_A C nti_A VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMcarry_down_nti_B C nti_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMcarry_down_A_one_pti_B C pti_B carry_down_A_one_first VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMcarry_down_A_one_nti_b_A carry_down_A_one_first nti_b_A carry_down_A_one_second VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMcarry_down_A_one_pti_A carry_down_A_one_second pti_A VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1

* CARRY TO VMID, A = 2 AND B ABOVE 0, OR B = 2 AND A ABOVE 0
XMcarry_mid_n_A_two_pti_b_A C pti_b_A carry_mid_n_A_two_first VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMcarry_mid_n_A_two_nti_b_B carry_mid_n_A_two_first nti_b_B VMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMcarry_mid_n_B_two_pti_b_B C pti_b_B carry_mid_n_B_two_first VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMcarry_mid_n_B_two_nti_b_A carry_mid_n_B_two_first nti_b_A VMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMcarry_mid_p_A_two_pti_A C pti_A carry_mid_p_A_two_first VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMcarry_mid_p_A_two_nti_B carry_mid_p_A_two_first nti_B VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMcarry_mid_p_B_two_pti_B C pti_B carry_mid_p_B_two_first VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
XMcarry_mid_p_B_two_nti_A carry_mid_p_B_two_first nti_A VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=1
.ends
