.subckt good A Y VDD VSS VPB VNB
XMn Y A VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMp Y A VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
.ends
