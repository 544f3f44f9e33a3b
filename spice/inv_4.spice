.subckt inv_4 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strobe lines and the ladder's top switch
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice wn for balanced edges
.ends inv_4
