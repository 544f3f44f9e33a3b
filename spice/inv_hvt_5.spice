.subckt inv_hvt_5 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ middle of a phase driver
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ high threshold against leakage, 1.4 times the width for the same pull-up
.ends inv_hvt_5
