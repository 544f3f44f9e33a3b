.subckt inv_hvt_10 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the CMFB hold line of four stages
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ high threshold against leakage, 1.4 times the width for the same pull-up
.ends inv_hvt_10
