.subckt inv_2p5 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ first stage of the hold driver
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twice wn for balanced edges
.ends inv_2p5
