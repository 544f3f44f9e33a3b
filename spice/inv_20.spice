.subckt inv_20 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ phase lines, 1 pF each
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice wn for balanced edges
.ends inv_20
