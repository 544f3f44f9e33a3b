.subckt inv_3 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ first stage of a complementary phase driver
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice wn for balanced edges
.ends inv_3
