.subckt unknown_cell A Y VDD VSS VPB VNB
XMn Y A VSS VNB sky130_fd_pr__nfet_01v8_typo w=0.65 l=0.15 m=1
.ends
