.subckt inv_hvt_4 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strobe lines
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=11.2 l=0.15 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ high threshold against leakage, 1.4 times the width for the same pull-up
.ends inv_hvt_4
