.subckt five_nodes A Y VDD VSS VPB VNB
XMn Y A VSS VNB VPB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
.ends
