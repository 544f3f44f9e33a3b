.subckt inv_hvt_3 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ first stage of a complementary phase driver
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ high threshold against leakage, 1.4 times the width for the same pull-up
.ends inv_hvt_3
