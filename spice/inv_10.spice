.subckt inv_10 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the CMFB hold line of four stages
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice wn for balanced edges
.ends inv_10
