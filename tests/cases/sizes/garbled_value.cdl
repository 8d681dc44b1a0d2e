.subckt garbled_value A Y VDD VSS VPB VNB
XMn Y A VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=O.15 m=1
.ends
