.subckt inv_hvt_2p5 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ first stage of the hold driver
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ high threshold against leakage, 1.4 times the width for the same pull-up
.ends inv_hvt_2p5
