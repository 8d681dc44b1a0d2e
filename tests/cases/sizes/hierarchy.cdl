.subckt inverter A Y VDD VSS VPB VNB
XMn Y A VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
.ends
.subckt buffer A Y VDD VSS VPB VNB
Xfirst A mid VDD VSS VPB VNB inverter
Xsecond mid Y VDD VSS VPB VNB inverter
XMextra Y A VSS VNB sky130_fd_pr__nfet_01v8
+ w=0.65 l=0.15 m=1
.ends
