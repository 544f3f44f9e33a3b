.subckt inv_5 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ middle of a phase driver
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice wn for balanced edges
.ends inv_5
