.subckt inv_hvt_20 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ phase lines, 1 pF each
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=56 l=0.15 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ high threshold against leakage, 1.4 times the width for the same pull-up
.ends inv_hvt_20
