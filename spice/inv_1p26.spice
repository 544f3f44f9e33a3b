.subckt inv_1p26 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ a row of switch gates
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice wn for balanced edges
.ends inv_1p26
