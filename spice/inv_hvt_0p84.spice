.subckt inv_hvt_0p84 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock buffers and flip-flop outputs
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ high threshold against leakage, 1.4 times the width for the same pull-up
.ends inv_hvt_0p84
