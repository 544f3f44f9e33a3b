.subckt inv_hvt A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, digital
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ high threshold against leakage, 1.4 times the width for the same pull-up
.ends inv_hvt
