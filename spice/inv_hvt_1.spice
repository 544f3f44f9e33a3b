.subckt inv_hvt_1 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage of a tapered driver
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ high threshold against leakage, 1.4 times the width for the same pull-up
.ends inv_hvt_1
